#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "../meas/settle.hpp"
#include "check.hpp"

namespace {

const double ns = 1e-9;
const double ps = 1e-12;
const double period = 1.25 * ns;
const double vdd = 1.8;
const double log10 = std::log(10.0);

std::string compare_tool;
std::string model_tool;
std::string cases;
std::string scratch;

// error of a first-order step from arm on, e_arm before it
struct Step {
    double arm = 182 * ns;
    double arm_error = -160 * ps;
    double final_error = 14 * ps;
    double tau = 25 * ns;
    double drift_per_ns = 0;  // a ramp that starts 400 ns into the record
    double error(double t) const {
        double e = t < arm ? arm_error : final_error + (arm_error - final_error) * std::exp(-(t - arm) / tau);
        if (t > 400 * ns) e += drift_per_ns * (t - 400 * ns) / ns;
        return e;
    }
};

// settling time of a sampled exponential when the record's first cycle sits delta after arm
double expected_time(const Step& step, double delta) { return step.tau * log10 + delta; }

double first_cycle(const Step& step, double phase) {
    double k = std::ceil((step.arm - phase) / period);
    return phase + k * period;
}

meas::StepRecord sampled(const Step& step, double phase, double stop) {
    meas::StepRecord record;
    double first = first_cycle(step, phase);
    record.time.push_back(step.arm);
    record.error.push_back(step.error(first));
    for (double t = first; t < stop; t += period) {
        record.time.push_back(t);
        record.error.push_back(step.error(t));
    }
    return record;
}

// piecewise-linear logic signals with 40 ps edges, sampled at every corner so that crossings are exact
struct Signal {
    std::string name;
    std::vector<std::pair<double, bool>> edges;  // mid-swing time, rising
    double held = -1;                            // a level held throughout, when not negative
};

double level(const Signal& signal, double t) {
    if (signal.held >= 0) return signal.held;
    const double half_edge = 20 * ps;
    bool high = false;
    for (const auto& [at, rising] : signal.edges) {
        if (t < at - half_edge) break;
        if (t <= at + half_edge) {
            double share = (t - at + half_edge) / (2 * half_edge);
            return vdd * (rising ? share : 1 - share);
        }
        high = rising;
    }
    return high ? vdd : 0;
}

void write_signals(const std::string& path, const std::vector<Signal>& signals, double stop) {
    std::vector<double> corners = {0, stop};
    for (const auto& signal : signals)
        for (const auto& edge : signal.edges)
            if (edge.first + 20 * ps < stop) {
                corners.push_back(edge.first - 20 * ps);
                corners.push_back(edge.first + 20 * ps);
            }
    std::sort(corners.begin(), corners.end());
    corners.erase(std::unique(corners.begin(), corners.end()), corners.end());
    std::ofstream out(path);
    out << "time";
    for (const auto& signal : signals) out << " " << signal.name;
    out << "\n";
    char row[64];
    for (double t : corners) {
        std::snprintf(row, sizeof row, "%.15e", t);
        out << row;
        for (const auto& signal : signals) {
            std::snprintf(row, sizeof row, " %.9e", level(signal, t));
            out << row;
        }
        out << "\n";
    }
}

// loop.txt and trace.txt of a transistor run whose fb follows the step; ref edges at phase + k T
void write_run(const std::string& name, const Step& step, double phase, double stop, bool swap_taps = false) {
    Signal tap0{"tap0", {}}, tap8{"tap8", {}};
    for (double t = phase; t < stop; t += period) {
        tap0.edges.push_back({t, true});
        tap0.edges.push_back({t + period / 2, false});
    }
    // the edge launched at t - T reaches tap8 one delay later
    for (double t = phase; t + period < stop; t += period) {
        double at = t + period + step.error(t);
        tap8.edges.push_back({at, true});
        tap8.edges.push_back({at + period / 2, false});
    }
    if (swap_taps) std::swap(tap0.name, tap8.name);
    write_signals(scratch + "/" + name + "_loop.txt", {tap0, tap8}, stop);

    Signal arm{"arm", {{step.arm, true}}};
    Signal cancel{"cancel_en", {{step.arm + 180 * ns, true}}};
    Signal vctl{"v(xdll.vctl)", {}, 1.1};
    Signal b0{"b0", {{10 * ns, true}}}, b1{"b1", {}}, b2{"b2", {}};
    write_signals(scratch + "/" + name + "_trace.txt", {vctl, arm, cancel, b0, b1, b2}, stop);
}

void write_model(const std::string& name, const Step& step, double phase, double stop) {
    meas::write_step(sampled(step, phase, stop), scratch + "/" + name + "_model.txt");
}

Result compare(const std::string& transistor, const std::string& model, const std::string& extra = "") {
    return run(compare_tool, "--loop " + scratch + "/" + transistor + "_loop.txt --trace " + scratch + "/" +
                                 transistor + "_trace.txt --model " + scratch + "/" + model +
                                 "_model.txt --period 1.25e-9 --vdd 1.8 " + extra);
}

void test_settle() {
    Step step;
    double phase = 0.37 * ns;
    auto record = sampled(step, phase, 600 * ns);
    auto s = meas::settle(record);
    double delta = first_cycle(step, phase) - step.arm;
    check(s.inside, "exponential settles inside its band");
    near(s.time, expected_time(step, delta), 0.05 * ns, "settling time is tau ln 10 from the first cycle");
    near(s.final_error, step.final_error, 0.01 * ps, "final error");
    near(s.arm_error, step.error(step.arm + delta), 1e-6 * ps, "error at arm from the first cycle");
    near(s.bound, 0.1 * std::fabs(s.arm_error - s.final_error), 1e-6 * ps, "band of a tenth of the step");
    near(s.drift, 0, 0.01 * ps, "no drift");

    Step rising = step;
    rising.arm_error = 200 * ps;
    rising.tau = 12.5 * ns;
    auto r = meas::settle(sampled(rising, phase, 600 * ns));
    near(r.time, expected_time(rising, delta), 0.05 * ns, "a late start settles in tau ln 10 as well");

    Step drifting = step;
    drifting.drift_per_ns = 0.05 * ps;
    auto d = meas::settle(sampled(drifting, phase, 600 * ns));
    near(d.drift, 0.05 * ps / ns * 96 * period, 0.2 * ps, "drift across the last 128 cycles of a ramp");

    // error that rings beyond the band up to the end
    auto ringing = record;
    for (std::size_t i = 1; i < ringing.error.size(); i += 2) ringing.error[i] += 40 * ps;
    check(!meas::settle(ringing).inside, "ringing beyond the band never settles");

    // one late excursion puts the settling after it
    auto excursion = record;
    std::size_t late = 300;
    excursion.error[late] += 30 * ps;
    auto e = meas::settle(excursion);
    check(e.inside && e.time > excursion.time[late] - excursion.time[0], "a late excursion moves the settling after it");

    auto short_record = record;
    short_record.time.resize(100);
    short_record.error.resize(100);
    throws([&] { meas::settle(short_record); }, "a record shorter than its windows is refused");
    auto flat = record;
    std::fill(flat.error.begin(), flat.error.end(), 5 * ps);
    throws([&] { meas::settle(flat); }, "a record without a step is refused");
    auto unordered = record;
    std::swap(unordered.time[10], unordered.time[11]);
    throws([&] { meas::settle(unordered); }, "cycles out of order are refused");
    auto uneven = record;
    uneven.error.pop_back();
    throws([&] { meas::settle(uneven); }, "columns of unequal length are refused");
}

void test_transistor_step() {
    Step step;
    write_run("unit", step, 0.37 * ns, 600 * ns);
    auto record = meas::transistor_step(meas::Waveform::read(scratch + "/unit_loop.txt"),
                                        meas::Waveform::read(scratch + "/unit_trace.txt"), period, vdd);
    near(record.time.front(), step.arm, 0.01 * ps, "record starts at the rise of arm");
    double first = first_cycle(step, 0.37 * ns);
    near(record.time.at(1), first, 0.01 * ps, "first cycle is the first ref edge after arm");
    near(record.error.at(1), step.error(first), 0.01 * ps, "error of the first cycle, fb early");
    near(record.error.front(), record.error.at(1), 0, "arm row carries the first cycle's error");
    check(record.time.size() > 300, "every cycle after arm");
}

void test_tool() {
    Step transistor;
    Step model = transistor;
    model.tau = 35 * ns;
    model.final_error = 20 * ps;
    model.arm = 190 * ns;
    double phase = 0.37 * ns;
    double model_phase = 0.81 * ns;
    write_run("fast", transistor, phase, 600 * ns);
    write_model("slow", model, model_phase, 600 * ns);

    double t_fast = expected_time(transistor, first_cycle(transistor, phase) - transistor.arm);
    double t_slow = expected_time(model, first_cycle(model, model_phase) - model.arm);

    auto result = compare("fast", "slow");
    check(result.status == 0, "comparison runs");
    near(figure(result.output, "transistor_settle_ns"), t_fast / ns, 0.05, "transistor settling time");
    near(figure(result.output, "model_settle_ns"), t_slow / ns, 0.05, "model settling time");
    near(figure(result.output, "model_settle_error_pct"), 100 * (t_slow - t_fast) / t_fast, 0.3,
         "model slower than transistors");
    near(figure(result.output, "transistor_step_ps"), (transistor.error(first_cycle(transistor, phase)) -
                                                       transistor.final_error) / ps, 0.05,
         "step on transistors is negative with fb early");

    // the other order: model faster
    write_run("slow", model, model_phase, 600 * ns);
    write_model("fast", transistor, phase, 600 * ns);
    auto swapped = compare("slow", "fast");
    check(swapped.status == 0, "comparison in the other order runs");
    near(figure(swapped.output, "model_settle_error_pct"), 100 * (t_slow - t_fast) / t_slow, 0.3,
         "model faster than transistors");

    // tap0 and tap8 swapped turn the step's sign
    write_run("swapped", transistor, phase, 600 * ns, true);
    auto turned = compare("swapped", "slow");
    check(figure(turned.output, "transistor_step_ps") > 0, "swapped taps give a step of the other sign");

    // a transistor run still drifting gives no comparison, but exits 0
    Step drifting = transistor;
    drifting.drift_per_ns = 0.05 * ps;
    write_run("drifting", drifting, phase, 600 * ns);
    auto open = compare("drifting", "slow");
    check(open.status == 0, "a run that has not settled is a result, not an error");
    check(std::isnan(figure(open.output, "model_settle_error_pct")), "no comparison while the transistor run drifts");
    check(std::isnan(figure(open.output, "transistor_settle_ns")), "no transistor settling time while it drifts");
    check(!std::isnan(figure(open.output, "model_settle_ns")), "the model's own time is still printed");
    write_model("drifting", drifting, phase, 600 * ns);
    check(std::isnan(figure(compare("fast", "drifting").output, "model_settle_error_pct")),
          "no comparison while the model drifts");

    // inputs that must fail
    std::ofstream(scratch + "/empty_model.txt").close();
    std::ofstream(scratch + "/garbled_model.txt") << "time error\n1.82e-07 -1.6e-10\n1.83e-07 -1.6e-1O\n";
    std::ofstream(scratch + "/short_model.txt") << "time error\n1.82e-07 -1.6e-10\n1.83e-07 -1.6e-10\n";
    std::ofstream(scratch + "/noarm_trace.txt") << "time arm cancel_en\n0 0 0\n6e-07 0 0\n";
    check(compare("fast", "missing").status != 0, "missing model record fails");
    check(compare("fast", "empty").status != 0, "empty model record fails");
    check(compare("fast", "garbled").status != 0, "garbled model record fails");
    check(compare("fast", "short").status != 0, "model record shorter than its windows fails");
    check(run(compare_tool, "--loop " + scratch + "/fast_loop.txt --trace " + scratch + "/noarm_trace.txt --model " +
                                scratch + "/slow_model.txt --period 1.25e-9 --vdd 1.8")
                  .status != 0,
          "a trace without the rise of arm fails");
    check(run(compare_tool, "--loop " + scratch + "/missing_loop.txt --trace " + scratch + "/fast_trace.txt --model " +
                                scratch + "/slow_model.txt --period 1.25e-9 --vdd 1.8")
                  .status != 0,
          "missing loop record fails");
    check(compare("fast", "slow", "--period 0").status != 0, "zero period fails");
    check(run(compare_tool, "--trace " + scratch + "/fast_trace.txt --model " + scratch +
                                "/slow_model.txt --period 1.25e-9 --vdd 1.8")
                  .status != 0,
          "no loop record given fails");
}

// the model from a transistor run's start on the hand-made typical set
void test_model_tool() {
    Step step;
    write_run("start", step, 0.37 * ns, 600 * ns);
    std::string fit = cases + "/fit_tt.txt";
    std::string out = scratch + "/start_model.txt";
    std::string common = " --trace " + scratch + "/start_trace.txt --period 1.25e-9 --out " + out;
    auto result = run(model_tool, fit + " --writes " + cases + "/settle_writes.txt" + common);
    check(result.status == 0, "model_settle runs on the hand-made set");
    auto record = meas::read_step(out);
    auto s = meas::settle(record);
    check(s.arm_error < -50 * ps, "the model starts from RESET with fb early");
    check(s.inside && std::fabs(s.drift) < 2 * ps, "the model settles within the run");
    near(record.time.back() - record.time.front(), 600 * ns - step.arm, 2 * period,
         "the model runs as long after arm as the transistor run");

    check(run(model_tool, fit + " --writes " + cases + "/settle_writes_garbled.txt" + common).status != 0,
          "garbled register writes fail");
    check(run(model_tool, fit + " --writes " + scratch + "/no_writes.txt" + common).status != 0,
          "missing register writes fail");
    check(run(model_tool, scratch + "/no_fit.txt --writes " + cases + "/settle_writes.txt" + common).status != 0,
          "missing fit fails");
    check(run(model_tool, fit + " --writes " + cases + "/settle_writes.txt --trace " + scratch +
                              "/noarm_trace.txt --period 1.25e-9 --out " + out)
                  .status != 0,
          "a trace without the rise of arm fails");
    check(run(model_tool, fit + " --writes " + cases + "/settle_writes.txt --trace " + scratch +
                              "/start_trace.txt --out " + out)
                  .status != 0,
          "no period fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 5) {
        std::printf("usage: settle_test SETTLE_COMPARE MODEL_SETTLE CASES_FOLDER SCRATCH_FOLDER\n");
        return 2;
    }
    compare_tool = argv[1];
    model_tool = argv[2];
    cases = argv[3];
    scratch = argv[4];
    test_settle();
    test_transistor_step();
    test_tool();
    test_model_tool();
    return finish("settle");
}
