CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
BUILD := build
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DEFAULT_GOAL := all

include benches/cosim/cosim.mk

.PHONY: all loop plots step-cases check test lint logic-cases logic-reset logic-bench measure interp-measure line-measure pump-measure band-choice recovery-measure model model-fit model-step headers crossings dev-behavioural clean

all: loop

# main job: the typical closed-loop run, printing its figures and the rows' state
# A missed row is not an error here, only a run that measured nothing; make check gives the verdict.
loop: measure cosim
	@signoff sim signoff/dll.toml loop --corner tt || \
	    { grep -q '^lock_typical,tt,' $(BUILD)/signoff/dll.sim.loop/spec/values.csv && \
	      echo "loop: not every row above is met; make check gives the verdict"; }

# committed plots, from the typical loop run and the typical line bench
LOOP_RUN := $(BUILD)/signoff/dll.sim.loop/spec/loop/tt
LINE_RUN := $(BUILD)/signoff/dll.sim.line/spec/line/tt
plots:
	python3 -m pip install --quiet matplotlib numpy || \
	    python3 -m pip install --quiet --break-system-packages matplotlib numpy
	test -f $(LOOP_RUN)/loop.txt || $(MAKE) loop
	test -f $(LINE_RUN)/command.log || signoff sim signoff/dll.toml line --corner tt --samples 0
	python3 doc/plots/plots.py $(LOOP_RUN) $(LINE_RUN)/command.log doc

# the loop's period step down and with the canceller bypassed at every corner, outside sign-off
step-cases: measure cosim
	bash benches/loop/step_cases.sh $(BUILD)/step_cases doc/step_cases.rst

check: test cosim measure
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

test: $(BUILD)/bin/meas_test $(BUILD)/bin/loop_measure $(BUILD)/bin/interp_measure_test $(BUILD)/bin/interp_measure \
      $(BUILD)/bin/line_measure_test $(BUILD)/bin/line_measure \
      $(BUILD)/bin/pump_measure_test $(BUILD)/bin/pump_measure $(BUILD)/bin/model_test $(BUILD)/bin/model_run $(BUILD)/bin/logic_bench \
      $(BUILD)/bin/model_fit_test $(BUILD)/bin/model_fit \
      $(BUILD)/bin/band_choice_test $(BUILD)/bin/band_choice \
      $(BUILD)/bin/recovery_measure_test $(BUILD)/bin/recovery_measure lint logic-cases logic-reset
	mkdir -p $(BUILD)/test $(BUILD)/test/line $(BUILD)/test/model $(BUILD)/test/model_fit \
	    $(BUILD)/test/band_choice
	$(BUILD)/bin/meas_test $(BUILD)/bin/loop_measure $(BUILD)/test
	$(BUILD)/bin/interp_measure_test $(BUILD)/bin/interp_measure $(BUILD)/test
	$(BUILD)/bin/line_measure_test $(BUILD)/bin/line_measure $(BUILD)/test/line
	$(BUILD)/bin/pump_measure_test $(BUILD)/bin/pump_measure $(BUILD)/test
	$(BUILD)/bin/model_test tests/cases/fit_tt.txt signoff/dll.toml $(BUILD)/bin/model_run $(BUILD)/test/model
	$(BUILD)/bin/model_fit_test $(BUILD)/bin/model_fit $(BUILD)/test/model_fit
	$(BUILD)/bin/band_choice_test $(BUILD)/bin/band_choice $(BUILD)/test/band_choice
	$(BUILD)/bin/recovery_measure_test $(BUILD)/bin/recovery_measure

lint:
	verilator --lint-only -Wall rtl/dll_ctrl.sv

# review cases of the control logic, in Icarus
logic-cases:
	mkdir -p $(BUILD)/lint
	iverilog -g2012 -I tests/logic -o $(BUILD)/lint/review_cases.vvp tests/logic/review_cases.sv rtl/dll_ctrl.sv
	vvp -n $(BUILD)/lint/review_cases.vvp

# reset test of the control logic, in Icarus; fails on any unknown output bit or wrong reset value
logic-reset:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -I tests/logic -o $(BUILD)/logic/reset_test.vvp tests/logic/reset_test.sv rtl/dll_ctrl.sv
	vvp -n $(BUILD)/logic/reset_test.vvp | tee $(BUILD)/logic/reset_test.log
	grep -qx 'unknown_outputs = 0' $(BUILD)/logic/reset_test.log
	grep -qx 'reset_failures = 0' $(BUILD)/logic/reset_test.log

measure: $(BUILD)/bin/loop_measure

pump-measure: $(BUILD)/bin/pump_measure

MEAS_SOURCES := meas/waveform.cpp meas/window.cpp
MEAS_HEADERS := meas/waveform.hpp meas/window.hpp meas/step_response.hpp

$(BUILD)/bin/loop_measure: meas/loop_measure.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/loop_measure.cpp $(MEAS_SOURCES)

interp-measure: $(BUILD)/bin/interp_measure

$(BUILD)/bin/interp_measure: meas/interp_measure.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/interp_measure.cpp $(MEAS_SOURCES)

$(BUILD)/bin/interp_measure_test: tests/interp_measure_test.cpp tests/check.hpp meas/interp_measure.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/interp_measure_test.cpp $(MEAS_SOURCES)
line-measure: $(BUILD)/bin/line_measure

$(BUILD)/bin/line_measure: meas/line_measure.cpp meas/line_measure.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/line_measure.cpp $(MEAS_SOURCES)

$(BUILD)/bin/line_measure_test: tests/line_measure_test.cpp tests/check.hpp tests/window_record.hpp meas/line_measure.cpp meas/line_measure.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DLINE_MEASURE_NO_MAIN -o $@ tests/line_measure_test.cpp meas/line_measure.cpp $(MEAS_SOURCES)

pump-measure: $(BUILD)/bin/pump_measure

$(BUILD)/bin/pump_measure: meas/pump_measure.cpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/pump_measure.cpp $(MEAS_SOURCES)

$(BUILD)/bin/pump_measure_test: tests/pump_measure_test.cpp tests/check.hpp
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/pump_measure_test.cpp

band-choice: $(BUILD)/bin/band_choice

# the recovery run's figures, from the logic's outputs and the fb edges
recovery-measure: $(BUILD)/bin/recovery_measure

$(BUILD)/bin/recovery_measure: meas/recovery_measure.cpp meas/recovery_measure.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/recovery_measure.cpp $(MEAS_SOURCES)

$(BUILD)/bin/recovery_measure_test: tests/recovery_measure_test.cpp tests/check.hpp meas/recovery_measure.cpp meas/recovery_measure.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DRECOVERY_MEASURE_NO_MAIN -o $@ tests/recovery_measure_test.cpp meas/recovery_measure.cpp $(MEAS_SOURCES)

# the band and start of the pump and loop benches, from the line fit and the window levels
BAND_SOURCES := meas/band_choice.cpp meas/line_measure.cpp meas/model_fit.cpp $(MEAS_SOURCES)
BAND_HEADERS := meas/band_choice.hpp meas/line_measure.hpp meas/model_fit.hpp $(MEAS_HEADERS)
BAND_FLAGS := -DLINE_MEASURE_NO_MAIN -DMODEL_FIT_NO_MAIN

$(BUILD)/bin/band_choice: $(BAND_SOURCES) $(BAND_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(BAND_FLAGS) -o $@ $(BAND_SOURCES)

$(BUILD)/bin/band_choice_test: tests/band_choice_test.cpp tests/check.hpp tests/window_record.hpp $(BAND_SOURCES) $(BAND_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(BAND_FLAGS) -DBAND_CHOICE_NO_MAIN -o $@ tests/band_choice_test.cpp $(BAND_SOURCES)

model-fit: $(BUILD)/bin/model_fit

$(BUILD)/bin/model_fit: meas/model_fit.cpp meas/model_fit.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ meas/model_fit.cpp $(MEAS_SOURCES)

$(BUILD)/bin/model_fit_test: tests/model_fit_test.cpp tests/check.hpp tests/window_record.hpp meas/model_fit.cpp meas/model_fit.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -DMODEL_FIT_NO_MAIN -o $@ tests/model_fit_test.cpp meas/model_fit.cpp $(MEAS_SOURCES)

$(BUILD)/bin/meas_test: tests/meas_test.cpp tests/check.hpp $(MEAS_SOURCES) $(MEAS_HEADERS)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tests/meas_test.cpp $(MEAS_SOURCES)

# event model of the loop around the Verilated dll_ctrl
VERILATOR ?= verilator
MODEL_OBJ := $(BUILD)/model/obj
MODEL_LOGIC := $(MODEL_OBJ)/libVdll_ctrl.a $(MODEL_OBJ)/libverilated.a
MODEL_SOURCES := model/fit.cpp model/loop.cpp model/figures.cpp
MODEL_HEADERS := model/fit.hpp model/loop.hpp model/figures.hpp meas/step_response.hpp meas/waveform.hpp
MODEL_FLAGS = -isystem $(MODEL_OBJ) -isystem $(shell $(VERILATOR) --getenv VERILATOR_ROOT)/include

model: $(BUILD)/bin/model_run

$(MODEL_LOGIC) &: rtl/dll_ctrl.sv
	rm -rf $(MODEL_OBJ)
	mkdir -p $(MODEL_OBJ)
	$(VERILATOR) --cc --build -j 2 --Mdir $(MODEL_OBJ) rtl/dll_ctrl.sv

$(BUILD)/bin/model_run: model/model_run.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_LOGIC)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ model/model_run.cpp $(MODEL_SOURCES) $(MODEL_LOGIC) -pthread

model-step: $(BUILD)/bin/model_step

$(BUILD)/bin/model_step: model/step_run.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MEAS_SOURCES) $(MEAS_HEADERS) $(MODEL_LOGIC)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ model/step_run.cpp $(MODEL_SOURCES) $(MEAS_SOURCES) $(MODEL_LOGIC) -pthread

# logic bench around the model
logic-bench: $(BUILD)/bin/logic_bench

$(BUILD)/bin/logic_bench: benches/logic/logic_bench.cpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_LOGIC)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -Imodel -o $@ benches/logic/logic_bench.cpp $(MODEL_SOURCES) $(MODEL_LOGIC) -pthread

$(BUILD)/bin/model_test: tests/model_test.cpp tests/check.hpp $(MODEL_SOURCES) $(MODEL_HEADERS) $(MODEL_LOGIC)
	mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(MODEL_FLAGS) -o $@ tests/model_test.cpp $(MODEL_SOURCES) $(MODEL_LOGIC) -pthread

# line, interp and pump benches once at each crossing of the specification's ranges, outside sign-off
# A bench that stops is a row of doc/crossings.rst, so only a crash of the runner or the table fails here.
CROSSINGS := ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES := line interp pump

crossings:
	bash benches/crossings/crossings.sh $(BUILD)/crossings "$(CROSSINGS)" "$(CROSSING_BENCHES)"
	python3 benches/crossings/table.py $(BUILD)/crossings doc/crossings.rst

# corner headers for the block decks under benches/block
headers: $(BUILD)/corner/tt.spice $(BUILD)/corner/ss.spice $(BUILD)/corner/ff.spice $(BUILD)/corner/ss_cold.spice

$(BUILD)/corner/%.spice: benches/corner.sh
	mkdir -p $(@D)
	bash benches/corner.sh $* > $@

dev-behavioural:
	mkdir -p $(BUILD)/dev
	cd $(BUILD)/dev && ngspice -b ../../benches/dev/loop_behavioural.sp

clean:
	rm -rf $(BUILD)
