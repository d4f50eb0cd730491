#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>

#include "step_response.hpp"
#include "waveform.hpp"

namespace {

struct Options {
    std::string file;
    double period = 0;
    double vdd = 0;
    bool bypass = false;
    double lock_limit = 50e-12;
    double settle_limit = 2e-12;
    std::size_t figure_cycles = 64;
    std::size_t lock_cycles = 128;
    double step_time = 0;  // none when zero
    double step_ratio = 0;
    std::size_t pattern_cycles = 8;
    std::size_t final_cycles = 32;
    std::size_t step_cycles = 96;
    double model_settle = 0;  // the model's settling after the same step, none when zero
};

Options parse(int argc, char** argv) {
    auto line = meas::parse_command_line(
        argc, argv, 1,
        {"--period", "--vdd", "--lock-limit", "--settle-limit", "--figure-cycles", "--lock-cycles", "--step-time",
         "--step-ratio", "--model-settle-ns"},
        {"--bypass"});
    Options options;
    options.file = line.positional;
    options.bypass = line.has("--bypass");
    options.period = line.number("--period", options.period);
    options.vdd = line.number("--vdd", options.vdd);
    options.lock_limit = line.number("--lock-limit", options.lock_limit);
    options.settle_limit = line.number("--settle-limit", options.settle_limit);
    options.figure_cycles = static_cast<std::size_t>(line.number("--figure-cycles", options.figure_cycles));
    options.lock_cycles = static_cast<std::size_t>(line.number("--lock-cycles", options.lock_cycles));
    options.step_time = line.number("--step-time", options.step_time);
    options.step_ratio = line.number("--step-ratio", options.step_ratio);
    options.model_settle = line.number("--model-settle-ns", 0) * 1e-9;
    if (options.file.empty()) throw meas::MeasureError("no waveform file given");
    if (options.period <= 0) throw meas::MeasureError("--period must be positive");
    if (options.vdd <= 0) throw meas::MeasureError("--vdd must be positive");
    if (options.figure_cycles < 2 || options.lock_cycles < options.figure_cycles)
        throw meas::MeasureError("cycle counts must satisfy 2 <= figure cycles <= lock cycles");
    if (options.step_time < 0 || (options.step_time > 0) != (options.step_ratio != 0))
        throw meas::MeasureError("--step-time and --step-ratio come together, with a positive time");
    if (options.model_settle < 0 || (options.model_settle > 0 && options.step_time == 0))
        throw meas::MeasureError("--model-settle-ns must be positive and needs the period step");
    return options;
}

template <typename T>
std::vector<T> tail(const std::vector<T>& values, std::size_t count) {
    return std::vector<T>(values.end() - count, values.end());
}

// delay from each reference edge to the next edge of a tap, as a share of the period
std::vector<double> tap_phase(const std::vector<double>& reference, const std::vector<double>& tap,
                              double period) {
    std::vector<double> phase;
    for (double start : reference) {
        auto next = std::upper_bound(tap.begin(), tap.end(), start);
        if (next == tap.end()) throw meas::MeasureError("tap has no edge after a reference edge");
        phase.push_back(std::fmod(*next - start, period) / period);
    }
    return phase;
}

double worst_distance(const std::vector<double>& values, double target) {
    double worst = 0;
    for (double v : values) worst = std::max(worst, std::fabs(v - target));
    return worst;
}

// share of the samples inside [start, stop] at which a logic flag is high
double high_share(const std::vector<double>& time, const std::vector<double>& flag, double level, double start,
                  double stop) {
    std::size_t inside = 0, high = 0;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < start || time[i] > stop) continue;
        ++inside;
        if (flag[i] > level) ++high;
    }
    if (inside == 0) throw meas::MeasureError("no flag samples inside the lock window");
    return static_cast<double>(high) / inside;
}

// The input period steps at step_time, right after the lock window (BEFORE). Each error after
// the step is corrected by the error's own pattern over pattern_cycles (the divided clock's
// period), read across that window, and the overshoot is the largest excursion past the final
// error against the step.
struct StepFigures {
    double jump = 0;         // first error after the step less the mean before it
    double overshoot = 0;    // share of the step
    double settle_time = 0;  // into 10 % of the step around the final error
    double final_shift = 0;  // final error less the mean before the step
};

StepFigures step_response(const std::vector<double>& before, const std::vector<double>& after, double step,
                          double period_after, const Options& options) {
    if (after.size() < options.step_cycles)
        throw meas::MeasureError("only " + std::to_string(after.size()) + " cycles after the period step, fewer than " +
                                 std::to_string(options.step_cycles));
    if (before.size() < options.pattern_cycles) throw meas::MeasureError("too few cycles before the period step");
    double level = meas::mean(before);
    std::vector<double> pattern(options.pattern_cycles, 0.0);
    std::vector<std::size_t> count(options.pattern_cycles, 0);
    std::size_t first = before.size() - before.size() / options.pattern_cycles * options.pattern_cycles;
    for (std::size_t i = first; i < before.size(); ++i) {
        pattern[(i - first) % options.pattern_cycles] += before[i] - level;
        ++count[(i - first) % options.pattern_cycles];
    }
    for (std::size_t j = 0; j < pattern.size(); ++j) pattern[j] /= count[j];

    // the first cycle after the step follows the last one before it in the pattern
    std::vector<double> corrected;
    for (std::size_t k = 0; k < after.size(); ++k) corrected.push_back(after[k] - pattern[k % options.pattern_cycles]);
    double final_error = meas::mean(tail(corrected, options.final_cycles));

    StepFigures figures;
    figures.jump = corrected.front() - level;
    // a longer period leaves the line short, so the error first jumps by minus the step
    if (std::fabs(figures.jump + step) > 0.5 * std::fabs(step))
        throw meas::MeasureError("the error jumped by " + std::to_string(figures.jump * 1e12) +
                                 " ps at the period step, not by about " + std::to_string(-step * 1e12) + " ps");
    auto settling = meas::settling(corrected, final_error, step);
    figures.overshoot = settling.overshoot;
    figures.settle_time = settling.cycles * period_after;
    figures.final_shift = final_error - level;
    return figures;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        meas::Waveform wave = meas::Waveform::read(options.file);
        const auto& time = wave.time();
        double half = options.vdd / 2;
        auto rising = [&](const std::string& name, double level) {
            return meas::crossings(time, wave.column(name), level, meas::Edge::rising);
        };

        // phase error at the CMOS taps that the PFD and the interpolators use; with a period step, the
        // lock and figure windows end at the step and the cycles after it are paired at the new period
        auto tap0 = rising("tap0", half);
        auto tap8 = rising("tap8", half);
        std::vector<double> tap0_before = tap0, tap0_after;
        double step = options.period * options.step_ratio;
        if (options.step_time > 0) {
            // Each tap0 edge is taken for the cycle of the input edge before it, so a tap0 delay
            // of less than a period is assumed; the error's jump at the step checks it.
            std::vector<double> offsets;
            for (double t : tap0)
                if (t < options.step_time) offsets.push_back(std::fmod(t, options.period));
            if (offsets.empty()) throw meas::MeasureError("no tap0 edge before the period step");
            std::nth_element(offsets.begin(), offsets.begin() + offsets.size() / 2, offsets.end());
            double boundary = options.step_time + offsets[offsets.size() / 2] - options.period / 2;
            tap0_before.clear();
            for (double t : tap0) (t < boundary ? tap0_before : tap0_after).push_back(t);
        }
        auto phase = meas::pair_one_period(tap0_before, tap8, options.period);
        if (phase.error.size() < options.lock_cycles)
            throw meas::MeasureError("only " + std::to_string(phase.error.size()) +
                                     " paired cycles, fewer than the lock window");
        auto lock_window = tail(phase.error, options.lock_cycles);
        auto lock_reference = tail(phase.reference, options.lock_cycles);
        auto figure_window = tail(phase.error, options.figure_cycles);
        double lock_start = lock_reference.front();
        double start = phase.reference[phase.reference.size() - options.figure_cycles];
        double stop = std::min(phase.reference.back() + options.period, time.back());

        // the same at the differential outputs of stage0 and stage8
        auto d0 = rising("d0", 0.0);
        if (options.step_time > 0) {
            double last = phase.reference.back();
            d0.erase(std::remove_if(d0.begin(), d0.end(), [&](double t) { return t > last; }), d0.end());
        }
        auto differential = meas::pair_one_period(d0, rising("d8", 0.0), options.period);
        if (differential.error.size() < options.figure_cycles)
            throw meas::MeasureError("too few paired differential cycles");
        double differential_offset = meas::mean(tail(differential.error, options.figure_cycles));

        // D near one period: tap2 a quarter and tap4 half a period after tap0
        double tap2_miss = worst_distance(tap_phase(lock_reference, rising("tap2", half), options.period), 0.25);
        double tap4_miss = worst_distance(tap_phase(lock_reference, rising("tap4", half), options.period), 0.5);
        bool one_period = tap2_miss <= 1.0 / 16 && tap4_miss <= 1.0 / 16;

        // the logic's own view through the whole lock window
        double logic_locked = high_share(time, wave.column("locked"), half, lock_start, stop);
        double cal_fail = high_share(time, wave.column("cal_fail"), half, lock_start, stop);
        double canceller_on = high_share(time, wave.column("cancel_en"), half, lock_start, stop);
        bool logic_good = logic_locked == 1 && cal_fail == 0 && canceller_on == (options.bypass ? 0 : 1);

        // settled: the error no longer drifts across the lock window
        double drift = meas::window_drift(lock_window, options.lock_cycles);
        bool settled = std::fabs(drift) <= options.settle_limit;

        double worst = meas::worst_magnitude(lock_window);
        bool inside = worst <= options.lock_limit;

        // read strobe over the figure window
        auto strobe_rise = rising("dqs", half);
        auto strobe_fall = meas::crossings(time, wave.column("dqs"), half, meas::Edge::falling);
        std::vector<double> strobe_window;
        for (double t : strobe_rise)
            if (t >= start && t <= stop) strobe_window.push_back(t);
        if (strobe_window.size() + 1 < options.figure_cycles)
            throw meas::MeasureError("read strobe has " + std::to_string(strobe_window.size()) +
                                     " rising edges in the figure window");
        auto tie = meas::time_interval_error(strobe_window, options.period);
        double duty = meas::duty_cycle(strobe_rise, strobe_fall, start, stop);
        double power = meas::time_average(time, wave.column("psup"), start, stop);
        double lock_vctl = meas::time_average(time, wave.column("vctl"), start, stop);

        std::printf("locked = %d\n", inside && one_period && logic_good && settled ? 1 : 0);
        std::printf("lock_error_max_ps = %.3f\n", worst * 1e12);
        std::printf("settle_drift_ps = %.3f\n", drift * 1e12);
        std::printf("tap2_phase_miss_deg = %.2f\n", tap2_miss * 360);
        std::printf("tap4_phase_miss_deg = %.2f\n", tap4_miss * 360);
        std::printf("logic_locked_share = %.4f\n", logic_locked);
        std::printf("logic_cal_fail_share = %.4f\n", cal_fail);
        std::printf("canceller_on_share = %.4f\n", canceller_on);
        // the row bounds the size of the error; its sign is printed apart (negative: fb early)
        double offset = meas::mean(figure_window);
        std::printf("static_phase_error_ps = %.3f\n", std::fabs(offset) * 1e12);
        std::printf("static_phase_offset_ps = %.3f\n", offset * 1e12);
        std::printf("static_phase_offset_differential_ps = %.3f\n", differential_offset * 1e12);
        std::printf("strobe_dj_pp_ps = %.3f\n", meas::peak_to_peak(tie) * 1e12);
        std::printf("strobe_duty_error_pct = %.3f\n", std::fabs(duty - 0.5) * 100);
        std::printf("power_mw = %.4f\n", power * 1e3);
        std::printf("lock_vctl_v = %.4f\n", lock_vctl);

        if (options.step_time > 0) {
            double period_after = options.period + step;
            auto response = meas::pair_one_period(tap0_after, tap8, period_after);
            for (std::size_t k = 1; k < response.reference.size(); ++k)
                if (std::fabs(response.reference[k] - response.reference[k - 1] - period_after) > period_after / 4)
                    throw meas::MeasureError("a cycle after the period step found no partner");
            if (response.reference.size() < 2) throw meas::MeasureError("no cycles after the period step");
            double spacing = (response.reference.back() - response.reference.front()) / (response.reference.size() - 1);
            if (std::fabs(spacing - period_after) > std::fabs(step) / 4)
                throw meas::MeasureError("tap0 runs at " + std::to_string(spacing * 1e9) + " ns after the step, not " +
                                         std::to_string(period_after * 1e9) + " ns");
            auto figures = step_response(lock_window, response.error, step, period_after, options);
            std::printf("step_size_ps = %.3f\n", step * 1e12);
            std::printf("step_jump_ps = %.3f\n", figures.jump * 1e12);
            std::printf("step_overshoot_pct = %.2f\n", figures.overshoot * 100);
            std::printf("step_settle_ns = %.2f\n", figures.settle_time * 1e9);
            std::printf("step_final_shift_ps = %.3f\n", figures.final_shift * 1e12);
            if (options.model_settle > 0)
                std::printf("model_settle_error_pct = %.2f\n",
                            100 * std::fabs(options.model_settle - figures.settle_time) / figures.settle_time);
        }
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "loop_measure: " << error.what() << "\n";
        return 1;
    }
}
