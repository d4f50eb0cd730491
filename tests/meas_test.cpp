#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "../meas/step_response.hpp"
#include "../meas/waveform.hpp"
#include "check.hpp"

namespace {


const double ps = 1e-12;
const double period = 1.25e-9;

// a differential crossing signal: a sine whose rising zero crossings sit at the given times
struct Trace {
    std::vector<double> time, value;
};

Trace sampled(double stop, double step, const std::function<double(double)>& signal) {
    Trace trace;
    for (double t = 0; t <= stop; t += step) {
        trace.time.push_back(t);
        trace.value.push_back(signal(t));
    }
    return trace;
}

double square(double t, double delay, double high_fraction, double vdd) {
    double phase = std::fmod(t - delay + 100 * period, period) / period;
    double edge = 20 * ps / period;
    if (phase < edge) return vdd * phase / edge;
    if (phase < high_fraction) return vdd;
    if (phase < high_fraction + edge) return vdd * (1 - (phase - high_fraction) / edge);
    return 0;
}

void test_crossings() {
    auto trace = sampled(10 * period, 1 * ps, [](double t) { return std::sin(2 * M_PI * t / period); });
    auto rising = meas::crossings(trace.time, trace.value, 0.0, meas::Edge::rising);
    auto falling = meas::crossings(trace.time, trace.value, 0.0, meas::Edge::falling);
    check(rising.size() == 9, "sine gives one rising crossing a period");
    near(rising.at(0), period, 0.01 * ps, "first rising crossing at one period");
    near(falling.at(0), period / 2, 0.01 * ps, "first falling crossing at half a period");
    near(rising.at(1) - rising.at(0), period, 0.01 * ps, "rising crossings one period apart");

    auto shifted = meas::crossings(trace.time, trace.value, 0.5, meas::Edge::rising);
    near(shifted.at(0), period * std::asin(0.5) / (2 * M_PI), 0.05 * ps, "crossing of a raised level");
}

void test_pairing() {
    std::vector<double> reference, late, early;
    for (int n = 0; n < 20; ++n) {
        reference.push_back(n * period);
        late.push_back(n * period + 20 * ps);
        early.push_back(n * period - 35 * ps);
    }
    auto lag = meas::pair_one_period(reference, late, period);
    check(lag.error.size() == 19, "last reference edge has no partner");
    near(meas::mean(lag.error), 20 * ps, 1e-3 * ps, "feedback late by 20 ps");
    auto lead = meas::pair_one_period(reference, early, period);
    near(meas::mean(lead.error), -35 * ps, 1e-3 * ps, "feedback early by 35 ps has the opposite sign");
    check(meas::pair_one_period(reference, {}, period).error.empty(), "no feedback edges, no pairs");
    throws([&] { meas::pair_one_period(reference, late, 0); }, "zero period is refused");
}

void test_worst_and_spread() {
    near(meas::worst_magnitude({10 * ps, -70 * ps, 5 * ps}), 70 * ps, 1e-6 * ps, "worst negative after positive");
    near(meas::worst_magnitude({-70 * ps, 10 * ps}), 70 * ps, 1e-6 * ps, "worst negative first");
    near(meas::worst_magnitude({60 * ps, -10 * ps}), 60 * ps, 1e-6 * ps, "worst positive first");
    near(meas::worst_magnitude({-10 * ps, 60 * ps}), 60 * ps, 1e-6 * ps, "worst positive last");
    near(meas::peak_to_peak({3, -2, 7, 1}), 9, 1e-12, "peak to peak");
    near(meas::mean({1, 2, 3, 6}), 3, 1e-12, "mean");
    throws([] { meas::mean({}); }, "mean of nothing is refused");
    throws([] { meas::peak_to_peak({}); }, "peak to peak of nothing is refused");
}

void test_tie() {
    std::vector<double> edges;
    for (int n = 0; n < 64; ++n) edges.push_back(n * period + (n % 2 ? 5 : -5) * ps);
    near(meas::peak_to_peak(meas::time_interval_error(edges, period)), 10 * ps, 1e-3 * ps,
         "alternating 5 ps gives 10 ps peak to peak");
    std::vector<double> clean;
    for (int n = 0; n < 64; ++n) clean.push_back(0.3e-9 + n * period);
    near(meas::peak_to_peak(meas::time_interval_error(clean, period)), 0, 1e-3 * ps, "ideal clock has no error");
    throws([] { meas::time_interval_error({1.0}, period); }, "one edge is refused");
}

void test_duty_and_average() {
    auto trace = sampled(20 * period, 1 * ps, [](double t) { return square(t, 0.1e-9, 0.45, 1.8); });
    auto rise = meas::crossings(trace.time, trace.value, 0.9, meas::Edge::rising);
    auto fall = meas::crossings(trace.time, trace.value, 0.9, meas::Edge::falling);
    near(meas::duty_cycle(rise, fall, 2 * period, 18 * period), 0.45, 1e-4, "45 % duty cycle");
    throws([&] { meas::duty_cycle(rise, {}, 2 * period, 18 * period); }, "missing falling edges are refused");

    std::vector<double> time = {0, 1, 2, 3, 4};
    std::vector<double> ramp = {0, 1, 2, 3, 4};
    near(meas::time_average(time, ramp, 1, 3), 2, 1e-12, "average of a ramp");
    near(meas::time_average(time, {2e-3, 2e-3, 2e-3, 2e-3, 2e-3}, 0.5, 3.5), 2e-3, 1e-15, "average of a constant");
    throws([&] { meas::time_average(time, ramp, 3, 5); }, "window past the record is refused");
}

void test_parse() {
    std::istringstream good("time d0 d8\n0 1 2\n1e-9 3 4\n");
    auto wave = meas::Waveform::parse(good, "good");
    near(wave.column("d8").at(1), 4, 0, "column by name");
    check(wave.has("d0") && !wave.has("dqs"), "column presence");
    throws([&] { wave.column("dqs"); }, "missing column is refused");

    std::istringstream garbled("time d0\n0 1\n1e-9 x3\n");
    throws([&] { meas::Waveform::parse(garbled, "garbled"); }, "garbled number is refused");
    std::istringstream short_row("time d0 d8\n0 1 2\n1e-9 3\n");
    throws([&] { meas::Waveform::parse(short_row, "short"); }, "short row is refused");
    std::istringstream empty("");
    throws([&] { meas::Waveform::parse(empty, "empty"); }, "empty file is refused");
    std::istringstream backwards("time d0\n1e-9 1\n0 2\n");
    throws([&] { meas::Waveform::parse(backwards, "backwards"); }, "time running backwards is refused");
    std::istringstream nan_value("time d0\n0 1\n1e-9 nan\n");
    throws([&] { meas::Waveform::parse(nan_value, "nan"); }, "nan is refused");
    throws([] { meas::Waveform::read("/nonexistent/loop.txt"); }, "missing file is refused");
}

void test_option_number() {
    near(meas::option_number("1.25e-9", "--period"), 1.25e-9, 0, "option in exponent form");
    near(meas::option_number("-3", "--offset"), -3, 0, "negative option");
    throws([] { meas::option_number("", "--vdd"); }, "empty option is refused");
    throws([] { meas::option_number("1.8V", "--vdd"); }, "option with a trailing unit is refused");
    throws([] { meas::option_number("inf", "--vdd"); }, "infinite option is refused");
}

void test_command_line() {
    const std::set<std::string> valued = {"--period", "--vdd", "--start"};
    const std::set<std::string> switches = {"--bypass"};
    auto parse = [&](std::vector<const char*> words) {
        words.insert(words.begin(), "tool");
        return meas::parse_command_line(static_cast<int>(words.size()), words.data(), 1, valued, switches);
    };

    auto line = parse({"--period", "1.25e-9", "--bypass", "run/loop.txt", "--vdd", "-1.8", "--start", "plan.spice"});
    near(line.number("--period", 0), 1.25e-9, 0, "period from its pair");
    near(line.number("--vdd", 0), -1.8, 0, "negative value after its flag");
    check(line.text("--start", "") == "plan.spice", "text option kept as given");
    check(line.has("--bypass"), "switch seen");
    check(line.positional == "run/loop.txt", "positional argument between options");
    near(parse({"--vdd", "1.71"}).number("--period", 2.5e-9), 2.5e-9, 0, "absent flag keeps its default");
    check(!parse({"--vdd", "1.71"}).has("--bypass"), "absent switch is off");
    check(parse({"--bypass", "run"}).positional == "run", "switch leaves the next word alone");
    near(parse({"--vdd", "1.71", "--vdd", "1.89"}).number("--vdd", 0), 1.89, 0, "repeated flag keeps the last value");

    throws([&] { parse({"--period", "1e-9", "--cycles", "16", "run"}); }, "unknown flag is refused");
    throws([&] { parse({"run", "--period"}); }, "flag without its value at the end is refused");
    throws([&] { parse({"--period", "--vdd", "1.8", "run"}); }, "flag followed by another flag is refused");
    throws([&] { parse({"--vdd", "1.8V"}).number("--vdd", 0); }, "garbled value is refused when read");
}

// a whole loop record for the command-line tool
struct Record {
    double periods = 1;                          // line delay in input periods, before the error
    std::function<double(int)> error = [](int) { return 0.0; };
    std::function<bool(int)> locked = [](int) { return true; };
    std::function<bool(int)> cal_fail = [](int) { return false; };
    std::function<bool(int)> cancel_en = [](int) { return true; };
    std::function<double(int)> vctl = [](int cycle) { return cycle < 200 ? 0.7 : 0.9; };
    bool with_strobe = true;
    bool with_vctl = true;
};

std::string write_record(const std::string& path, const Record& record) {
    std::ofstream out(path);
    out << "time d0 d8 tap0 tap2 tap4 tap8" << (record.with_strobe ? " dqs" : "")
        << " psup locked cal_fail cancel_en" << (record.with_vctl ? " vctl" : "") << "\n";
    const int cycles = 300;
    const double step = 4 * ps;
    const double base = 0.2e-9;
    const double vdd = 1.8;
    auto level = [&](bool high) { return high ? vdd : 0.0; };
    for (double t = 0; t < cycles * period; t += step) {
        int cycle = static_cast<int>(t / period);
        double error = record.error(cycle);
        double delay = record.periods * period + error;
        out << t << " " << std::sin(2 * M_PI * t / period) << " " << std::sin(2 * M_PI * (t - error) / period);
        for (int tap : {0, 2, 4, 8}) out << " " << square(t, base + tap * delay / 8, 0.5, vdd);
        if (record.with_strobe) out << " " << square(t, 0.3e-9 + (cycle % 2 ? 3 : -3) * ps, 0.49, vdd);
        out << " " << 4.5e-3 << " " << level(record.locked(cycle)) << " " << level(record.cal_fail(cycle)) << " "
            << level(record.cancel_en(cycle));
        if (record.with_vctl) out << " " << record.vctl(cycle);
        out << "\n";
    }
    return path;
}

void test_tool(const std::string& tool, const std::string& folder) {
    std::string flags = " --period 1.25e-9 --vdd 1.8";
    auto measure = [&](const std::string& name, const Record& record, const std::string& extra = "") {
        return run(tool, write_record(folder + "/" + name + ".txt", record) + flags + extra);
    };
    auto constant = [](double value) { return [value](int) { return value; }; };

    Record late;
    late.error = constant(20 * ps);
    auto locked = measure("locked", late);
    check(locked.status == 0, "tool runs on a locked record");
    near(figure(locked.output, "locked"), 1, 0, "20 ps static error is locked");
    near(figure(locked.output, "static_phase_error_ps"), 20, 0.3, "static error of 20 ps");
    near(figure(locked.output, "static_phase_offset_ps"), 20, 0.3, "late feedback gives a positive offset");
    near(figure(locked.output, "static_phase_offset_differential_ps"), 20, 0.3, "differential offset beside it");
    near(figure(locked.output, "strobe_dj_pp_ps"), 6, 0.3, "strobe alternating 3 ps gives 6 ps");
    near(figure(locked.output, "strobe_duty_error_pct"), 1, 0.1, "49 % duty is 1 % off");
    near(figure(locked.output, "power_mw"), 4.5, 1e-3, "constant 4.5 mW");
    near(figure(locked.output, "tap4_phase_miss_deg"), 360.0 * 20 * ps / 2 / period, 0.2,
         "tap4 half a period and half the error after tap0");

    Record early;
    early.error = constant(-30 * ps);
    auto early_run = measure("early", early);
    near(figure(early_run.output, "static_phase_offset_ps"), -30, 0.3, "early feedback gives a negative offset");
    near(figure(early_run.output, "static_phase_error_ps"), 30, 0.3, "early feedback gives a 30 ps error");
    near(figure(early_run.output, "locked"), 1, 0, "30 ps early is locked");

    // harmonics: the tap0 to tap8 error is 5 ps, but the line holds two or three periods
    for (double periods : {2.0, 3.0}) {
        Record harmonic;
        harmonic.periods = periods;
        harmonic.error = constant(5 * ps);
        auto result = measure("harmonic" + std::to_string(static_cast<int>(periods)), harmonic);
        check(result.status == 0, "tool runs on a harmonic record");
        near(figure(result.output, "static_phase_error_ps"), 5, 0.3, "harmonic record has a 5 ps error");
        near(figure(result.output, "locked"), 0, 0, "a line holding " + std::to_string(periods) + " T is not locked");
    }

    Record slip;
    slip.error = [](int cycle) { return cycle == 250 ? 60 * ps : 0.0; };
    near(figure(measure("slip", slip).output, "locked"), 0, 0,
         "a 60 ps excursion inside the last 128 cycles is not locked");
    Record slip_negative;
    slip_negative.error = [](int cycle) { return cycle == 250 ? -60 * ps : 0.0; };
    near(figure(measure("slip_negative", slip_negative).output, "locked"), 0, 0, "a -60 ps excursion is not locked");
    Record old_slip;
    old_slip.error = [](int cycle) { return cycle == 50 ? 60 * ps : 0.0; };
    near(figure(measure("old_slip", old_slip).output, "locked"), 1, 0, "an excursion before the lock window is allowed");

    // still settling: inside 50 ps, but moving by about 5 ps across the window
    Record settling;
    settling.error = [](int cycle) { return -20 * ps * std::exp(-(cycle - 100) / 100.0); };
    auto settling_run = measure("settling", settling);
    near(figure(settling_run.output, "locked"), 0, 0, "an error still settling is not locked");
    check(figure(settling_run.output, "settle_drift_ps") > 2, "drift of a settling record is positive");
    Record settling_down;
    settling_down.error = [](int cycle) { return 20 * ps * std::exp(-(cycle - 100) / 100.0); };
    check(figure(measure("settling_down", settling_down).output, "settle_drift_ps") < -2,
          "drift of a record settling from above is negative");

    // the logic's own flags
    Record dropout;
    dropout.locked = [](int cycle) { return cycle != 260; };
    near(figure(measure("dropout", dropout).output, "locked"), 0, 0, "logic lock dropping once is not locked");
    Record failed_calibration;
    failed_calibration.cal_fail = [](int cycle) { return cycle > 280; };
    near(figure(measure("cal_fail", failed_calibration).output, "locked"), 0, 0, "cal_fail high is not locked");
    Record bypassed;
    bypassed.cancel_en = [](int) { return false; };
    near(figure(measure("bypassed", bypassed).output, "locked"), 0, 0, "canceller off without bypass is not locked");
    near(figure(measure("bypassed_written", bypassed, " --bypass").output, "locked"), 1, 0,
         "canceller off with bypass written is locked");
    near(figure(measure("bypass_ignored", Record(), " --bypass").output, "locked"), 0, 0,
         "canceller on where bypass was written is not locked");
    near(figure(measure("vctl", Record()).output, "lock_vctl_v"), 0.9, 1e-4, "vctl over the figure window");
    Record no_vctl;
    no_vctl.with_vctl = false;
    check(measure("no_vctl", no_vctl).status != 0, "a record without vctl fails");

    Record no_strobe;
    no_strobe.with_strobe = false;
    check(measure("no_strobe", no_strobe).status != 0, "record without the strobe fails");
    auto no_period = run(tool, folder + "/locked.txt --vdd 1.8");
    check(no_period.status != 0, "missing period fails");
    auto missing = run(tool, folder + "/absent.txt" + flags);
    check(missing.status != 0, "missing file fails");
    std::ofstream(folder + "/no_flags.txt") << "time d0 d8 tap0 tap2 tap4 tap8 dqs psup\n0 0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0 0 0\n";
    check(run(tool, folder + "/no_flags.txt" + flags).status != 0, "record without the logic's flags fails");
}

void test_settling() {
    // first order, a = 0.2, from 2 ps under 3 ps: 2 * 0.8^k lies over 0.2 up to k = 10
    std::vector<double> decay;
    for (int k = 0; k < 40; ++k) decay.push_back((3 - 2 * std::pow(0.8, k)) * ps);
    auto first_order = meas::settling(decay, 3 * ps, 2 * ps);
    near(first_order.overshoot, 0, 1e-12, "first-order decay does not overshoot");
    check(first_order.cycles == 11, "first-order decay settles in 11 cycles: got " + std::to_string(first_order.cycles));

    // 4 ps under 10 ps, then 1.4 ps past it, the last cycle beyond 0.4 ps at k = 5
    std::vector<double> ringing, mirrored;
    for (double value : {10.0, 6.0, 7.0, 9.2, 11.4, 10.6, 10.15, 9.7, 10.1, 10.0}) {
        ringing.push_back(value * ps);
        mirrored.push_back((20 - value) * ps);
    }
    auto rung = meas::settling(ringing, 10 * ps, 4 * ps);
    near(rung.overshoot, 0.35, 1e-9, "ringing overshoots by 35 % of the step");
    check(rung.cycles == 6, "ringing settles in 6 cycles: got " + std::to_string(rung.cycles));
    auto negative = meas::settling(mirrored, 10 * ps, -4 * ps);
    near(negative.overshoot, 0.35, 1e-9, "a negative step overshoots as the mirrored positive one");
    check(negative.cycles == 6, "a negative step settles as the mirrored positive one: got " +
                                    std::to_string(negative.cycles));

    // two swings past the settled value, the larger one first and then second
    auto swings = [](double first, double second) {
        return meas::settling({0, -4 * ps, first * ps, -1 * ps, second * ps, 0, 0}, 0, 4 * ps).overshoot;
    };
    near(swings(1.2, 0.8), 0.3, 1e-9, "overshoot from the larger swing first");
    near(swings(0.8, 1.2), 0.3, 1e-9, "overshoot from the larger swing second");
    near(meas::settling({0, 1.5 * ps, -4 * ps, 1 * ps, 0, 0}, 0, 4 * ps).overshoot, 0.25, 1e-9,
         "a swing under half the step does not set the side");

    throws([] { meas::settling({10 * ps, 6 * ps, NAN, 10 * ps}, 10 * ps, 4 * ps); }, "a NaN sample is refused");
    throws([&] { meas::settling(ringing, NAN, 4 * ps); }, "a NaN settled error is refused");
    throws([&] { meas::settling(ringing, 10 * ps, 0); }, "a zero step is refused");
    throws([] { meas::settling({10 * ps, 8.5 * ps, 10.5 * ps, 10 * ps}, 10 * ps, 4 * ps); },
           "an error that never moves by half the step is refused");
    throws([] { meas::settling({}, 0, 4 * ps); }, "an empty record is refused");
}

// a loop record with the input period stepped by RATIO after cycle 200, and the error after the
// step given by RESPONSE of the cycle count from the step; PATTERN adds an error of period 8
struct StepRecord {
    double ratio = 0.015;
    std::function<double(int)> response;
    std::function<double(int)> pattern = [](int) { return 0.0; };
    int cycles_after = 128;
};

std::string write_step_record(const std::string& path, const StepRecord& record) {
    const int before = 200;
    const double base = 0.45e-9;
    const double step = 4 * ps;
    const double vdd = 1.8;
    // rising and falling edges of tap0, tap2, tap4, tap8 and dqs by cycle
    std::vector<double> start, length, error;
    double t = 0;
    for (int cycle = 0; cycle < before + record.cycles_after + 2; ++cycle) {
        double cycle_length = cycle < before ? period : period * (1 + record.ratio);
        start.push_back(t);
        length.push_back(cycle_length);
        error.push_back(record.pattern(cycle) + (cycle < before ? 0.0 : record.response(cycle - before)));
        t += cycle_length;
    }
    auto clock = [&](double now, const std::function<double(std::size_t)>& rise, double high) {
        // level of a clock whose cycle k rises at rise(k) and stays high for high * period, 20 ps edges
        std::size_t k = static_cast<std::size_t>(std::upper_bound(start.begin(), start.end(), now) - start.begin());
        double level = 0;
        for (std::size_t j = (k > 3 ? k - 3 : 0); j < std::min(k + 1, start.size()); ++j) {
            double up = rise(j), down = up + high * length[j];
            double edge = 20 * ps;
            if (now >= up && now < up + edge) level = std::max(level, (now - up) / edge);
            else if (now >= up + edge && now < down) level = 1;
            else if (now >= down && now < down + edge) level = std::max(level, 1 - (now - down) / edge);
        }
        return level * vdd;
    };
    std::ofstream out(path);
    out << "time d0 d8 tap0 tap2 tap4 tap8 dqs psup locked cal_fail cancel_en vctl\n";
    double stop = start.back();
    for (double now = 0; now < stop; now += step) {
        auto tap = [&](int share) {
            return clock(now, [&](std::size_t j) { return start[j] + base + share * (length[j] + error[j]) / 8; }, 0.5);
        };
        double tap0 = tap(0), tap8 = tap(8);
        out << now << " " << tap0 - vdd / 2 << " " << tap8 - vdd / 2 << " " << tap0 << " " << tap(2) << " "
            << tap(4) << " " << tap8 << " " << clock(now, [&](std::size_t j) { return start[j] + 0.3e-9; }, 0.5)
            << " 4.5e-3 " << vdd << " 0 " << vdd << " " << (now < start[100] ? 0.7 : now < start[before + 2] ? 0.85 : 1.0)
            << "\n";
    }
    return path;
}

void test_step(const std::string& tool, const std::string& folder) {
    const double size = 0.015 * period;
    auto measure = [&](const std::string& name, const StepRecord& record, const std::string& flags) {
        return run(tool, write_step_record(folder + "/" + name + ".txt", record) + " --period 1.25e-9 --vdd 1.8" + flags);
    };
    std::string plus = " --step-time 250e-9 --step-ratio 0.015";

    // first order, a = 0.2: no overshoot, 10 % reached after ln 0.1 / ln 0.8 = 10.3 cycles
    StepRecord first_order;
    first_order.response = [=](int k) { return -size * std::pow(0.8, k); };
    auto result = measure("step_first_order", first_order, plus);
    check(result.status == 0, "tool runs on a period step");
    near(figure(result.output, "step_overshoot_pct"), 0, 0.5, "first-order response does not overshoot");
    near(figure(result.output, "step_jump_ps"), -size / ps, 0.3, "error jumps by minus the step");
    near(figure(result.output, "lock_vctl_v"), 0.85, 1e-4, "vctl over the figure window before the step");
    near(figure(result.output, "step_settle_ns"), 11 * period * 1.015 * 1e9, 0.05, "first order settles in 11 cycles");
    near(figure(result.output, "locked"), 1, 0, "lock window before the step is locked");

    // a ring of twelve cycles decaying to 0.3 in six: its largest swing past zero is cos(5 pi / 6) 0.3^(5/6)
    StepRecord ringing;
    ringing.response = [=](int k) { return -size * std::cos(M_PI * k / 6) * std::pow(0.3, k / 6.0); };
    near(figure(measure("step_ringing", ringing, plus).output, "step_overshoot_pct"),
         100 * std::cos(M_PI / 6) * std::pow(0.3, 5 / 6.0), 0.3, "ringing response overshoots by 31.7 %");

    // a shorter period: the error jumps up and swings down past zero by cos(5 pi / 6) 0.2^(5/6)
    StepRecord shorter;
    shorter.ratio = -0.015;
    shorter.response = [=](int k) { return size * std::cos(M_PI * k / 6) * std::pow(0.2, k / 6.0); };
    auto short_run = measure("step_shorter", shorter, " --step-time 250e-9 --step-ratio -0.015");
    near(figure(short_run.output, "step_overshoot_pct"), 100 * std::cos(M_PI / 6) * std::pow(0.2, 5 / 6.0), 0.3,
         "a shorter period overshoots by 22.7 %");
    near(figure(short_run.output, "step_jump_ps"), size / ps, 0.3, "error jumps up for a shorter period");

    // a relock transient long before the step leaves the figures alone
    StepRecord relock = first_order;
    relock.pattern = [](int cycle) { return cycle < 40 ? -40 * ps * std::pow(0.9, cycle) : 0.0; };
    auto relock_run = measure("step_relock", relock, plus);
    near(figure(relock_run.output, "step_jump_ps"), -size / ps, 0.3, "jump read against the lock window");
    near(figure(relock_run.output, "step_overshoot_pct"), 0, 0.5, "an early relock transient is no overshoot");

    // the divided clock's pattern of 3 ps on every eighth cycle is no overshoot
    StepRecord patterned = first_order;
    patterned.pattern = [](int cycle) { return cycle % 8 == 3 ? 3 * ps : 0.0; };
    near(figure(measure("step_pattern", patterned, plus).output, "step_overshoot_pct"), 0, 0.5,
         "a steady pattern is taken out of the response");

    // the model against the transistors: a model with half the transistors' gain settles in
    // ln 0.1 / ln 0.9 = 21.9 cycles against 10.3, so the comparison must fail the row's 20 %
    auto settle_at = [](double gain) { return (std::ceil(std::log(0.1) / std::log(1 - gain))) * period * 1.015; };
    double half_gain = settle_at(0.1);
    auto half = measure("step_half_gain", first_order, plus + " --model-settle-ns " + std::to_string(half_gain * 1e9));
    check(figure(half.output, "model_settle_error_pct") > 20,
          "a model with half the gain fails the comparison: " + std::to_string(figure(half.output, "model_settle_error_pct")) + " %");
    near(figure(half.output, "model_settle_error_pct"), 100, 1, "half the gain settles in twice the time");
    auto same = measure("step_same_gain", first_order, plus + " --model-settle-ns " + std::to_string(settle_at(0.2) * 1e9));
    near(figure(same.output, "model_settle_error_pct"), 0, 0.5, "a model with the same gain agrees");
    check(measure("step_model_alone", first_order, " --model-settle-ns 14").status != 0,
          "a model settling time without the step fails");
    check(measure("step_sign", first_order, " --step-time 250e-9 --step-ratio -0.015").status != 0,
          "a step of the wrong sign fails");
    StepRecord short_record = first_order;
    short_record.cycles_after = 60;
    check(measure("step_short", short_record, plus).status != 0, "too few cycles after the step fails");
    check(measure("step_no_ratio", first_order, " --step-time 250e-9").status != 0, "a step time alone fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::printf("usage: meas_test LOOP_MEASURE SCRATCH_FOLDER\n");
        return 2;
    }
    test_crossings();
    test_pairing();
    test_worst_and_spread();
    test_tie();
    test_duty_and_average();
    test_parse();
    test_option_number();
    test_command_line();
    test_settling();
    test_tool(argv[1], argv[2]);
    test_step(argv[1], argv[2]);
    return finish("meas");
}
