#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <iostream>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace {

struct Options {
    std::string file;
    double period = 0;
    double vdd = 0;
    double enable_time = 0;
    std::size_t cycles = 16;
};

Options parse(int argc, char** argv) {
    auto line = meas::parse_command_line(argc, argv, 1, {"--period", "--vdd", "--enable-time", "--cycles"});
    Options options;
    options.file = line.positional;
    options.period = line.number("--period", options.period);
    options.vdd = line.number("--vdd", options.vdd);
    options.enable_time = line.number("--enable-time", options.enable_time);
    options.cycles = static_cast<std::size_t>(line.number("--cycles", options.cycles));
    if (options.file.empty()) throw meas::MeasureError("no waveform file given");
    if (options.period <= 0) throw meas::MeasureError("--period must be positive");
    if (options.vdd <= 0) throw meas::MeasureError("--vdd must be positive");
    if (options.enable_time <= 0) throw meas::MeasureError("--enable-time must be positive");
    if (options.cycles < 2) throw meas::MeasureError("--cycles must be at least 2");
    return options;
}

// cycles run from one ref edge to the next
struct Window {
    std::vector<double> start;
    std::vector<double> stop;
};

// the last count whole cycles that end by the given time and start after the given time
Window last_cycles(const std::vector<double>& reference, double after, double by, std::size_t count,
                   const std::string& name) {
    Window window;
    for (std::size_t k = 0; k + 1 < reference.size(); ++k) {
        if (reference[k] < after || reference[k + 1] > by) continue;
        window.start.push_back(reference[k]);
        window.stop.push_back(reference[k + 1]);
    }
    if (window.start.size() < count)
        throw meas::MeasureError(name + " state has " + std::to_string(window.start.size()) +
                                 " whole cycles, fewer than " + std::to_string(count));
    window.start.erase(window.start.begin(), window.start.end() - count);
    window.stop.erase(window.stop.begin(), window.stop.end() - count);
    return window;
}

// largest peak-to-peak of one cycle over the window
double worst_cycle_ripple(const std::vector<double>& time, const std::vector<double>& value,
                          const Window& window) {
    double worst = 0;
    for (std::size_t k = 0; k < window.start.size(); ++k) {
        auto first = std::lower_bound(time.begin(), time.end(), window.start[k]);
        auto last = std::upper_bound(time.begin(), time.end(), window.stop[k]);
        if (last - first < 2) throw meas::MeasureError("a cycle holds fewer than two samples");
        auto begin = value.begin() + (first - time.begin());
        auto end = value.begin() + (last - time.begin());
        auto range = std::minmax_element(begin, end);
        worst = std::max(worst, *range.second - *range.first);
    }
    return worst;
}

// mean phase error of the pairs whose ref edge starts a cycle of the window
double window_offset(const meas::PhaseErrors& phase, const Window& window, double period) {
    std::vector<double> errors;
    for (double start : window.start) {
        for (std::size_t k = 0; k < phase.reference.size(); ++k) {
            if (std::fabs(phase.reference[k] - start) < 1e-6 * period) {
                errors.push_back(phase.error[k]);
                break;
            }
        }
    }
    if (errors.size() != window.start.size())
        throw meas::MeasureError("fb has no partner edge in " +
                                 std::to_string(window.start.size() - errors.size()) + " cycles");
    return meas::mean(errors);
}

// cancel_en must sit on one side of half the supply through the whole window
void require_enable(const std::vector<double>& time, const std::vector<double>& enable, const Window& window,
                    bool high, double vdd, const std::string& name) {
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < window.start.front() || time[i] > window.stop.back()) continue;
        if ((enable[i] > vdd / 2) != high)
            throw meas::MeasureError("cancel_en is " + std::string(high ? "low" : "high") + " inside the " +
                                     name + " window");
    }
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        meas::Waveform wave = meas::Waveform::read(options.file);
        const auto& time = wave.time();
        const auto& control = wave.column("control");
        const auto& enable = wave.column("enable");
        double half = options.vdd / 2;

        auto reference = meas::crossings(time, wave.column("ref"), half, meas::Edge::rising);
        auto feedback = meas::crossings(time, wave.column("fb"), half, meas::Edge::rising);
        auto phase = meas::pair_one_period(reference, feedback, options.period);

        // bypassed cycles end before cancel_en starts to rise
        Window off = last_cycles(reference, 0, options.enable_time, options.cycles, "bypassed");
        Window on = last_cycles(reference, options.enable_time, time.back(), options.cycles, "enabled");
        require_enable(time, enable, off, false, options.vdd, "bypassed");
        require_enable(time, enable, on, true, options.vdd, "enabled");

        double ripple_off = worst_cycle_ripple(time, control, off);
        double ripple_on = worst_cycle_ripple(time, control, on);
        if (ripple_off <= 0) throw meas::MeasureError("vctl is flat while bypassed, so there is no ratio");

        double offset_off = window_offset(phase, off, options.period);
        double offset_on = window_offset(phase, on, options.period);

        // drift of the offset over the two windows before the last one, as a settling check
        Window on_before = last_cycles(reference, options.enable_time, on.start.front(), options.cycles, "enabled");
        double drift_on = offset_on - window_offset(phase, on_before, options.period);

        double start = on.start.front();
        double stop = on.stop.back();
        double pfd = meas::time_average(time, wave.column("p_pfd"), start, stop);
        double pump = meas::time_average(time, wave.column("p_pump"), start, stop);
        double canceller = meas::time_average(time, wave.column("p_canceller"), start, stop);

        std::printf("ripple_off_mv = %.4f\n", ripple_off * 1e3);
        std::printf("ripple_on_mv = %.4f\n", ripple_on * 1e3);
        std::printf("ripple_ratio = %.4f\n", ripple_on / ripple_off);
        std::printf("static_offset_off_ps = %.3f\n", offset_off * 1e12);
        std::printf("static_offset_on_ps = %.3f\n", offset_on * 1e12);
        std::printf("offset_drift_on_ps = %.3f\n", drift_on * 1e12);
        std::printf("power_pfd_mw = %.4f\n", pfd * 1e3);
        std::printf("power_pump_mw = %.4f\n", pump * 1e3);
        std::printf("power_canceller_mw = %.4f\n", canceller * 1e3);
        std::printf("power_mw = %.4f\n", (pfd + pump + canceller) * 1e3);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "pump_measure: " << error.what() << "\n";
        return 1;
    }
}
