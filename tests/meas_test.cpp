#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>
#include <string>
#include <vector>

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
    bool with_strobe = true;
};

std::string write_record(const std::string& path, const Record& record) {
    std::ofstream out(path);
    out << "time d0 d8 tap0 tap2 tap4 tap8" << (record.with_strobe ? " dqs" : "")
        << " psup locked cal_fail cancel_en\n";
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
            << level(record.cancel_en(cycle)) << "\n";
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
    test_tool(argv[1], argv[2]);
    return finish("meas");
}
