#define INTERP_MEASURE_LIBRARY
#include "../meas/interp_measure.cpp"
#include "check.hpp"

#include <functional>
#include <map>

namespace {


const double ps = 1e-12;
const double period = 1.25e-9;
const double step = period / 64;
const double vdd = 1.8;

interp::Schedule schedule_from(const std::string& text) {
    std::istringstream in(text);
    return interp::parse_schedule(in, "case");
}

// a synthetic run: codes step through holds, each output is a square wave at its code's phase
struct Synthetic {
    double period = 1.25e-9;
    double origin = 100 * ps;
    double base = 300 * ps;
    double hold = 5;                         // periods a code is held
    int first_write = 0;
    int first_strobe = 63;
    int steps = 63;
    double high = 0.5;                       // duty of both outputs
    std::map<int, double> write_error;       // extra phase of the write clock at a code
    double write_shift = 0;                  // extra shift past the new code on each step cycle
    double strobe_shift = 0;
    double runt_at = -1;                     // a 100 ps low pulse cut into the read strobe
    double power = 1.2e-3;

    double hold_start(int m) const { return origin + (4 + hold * m) * period; }
    double stop() const { return hold_start(steps + 1); }

    double phase_of(int m, bool strobe) const {
        int code = strobe ? first_strobe - m : first_write + m;
        double phase = origin + base + code * period / 64;
        if (!strobe && write_error.count(code)) phase += write_error.at(code);
        return phase;
    }

    // each output takes its new code a quarter period after a rising edge, as a register would
    double switch_time(int m, bool strobe) const {
        double old_phase = phase_of(m - 1, strobe);
        double t = hold_start(m);
        double into = std::fmod(t - old_phase - 0.25 * period + 1000 * period, period);
        return t + (period - into);
    }

    std::string schedule() const {
        std::ostringstream out;
        out.precision(12);
        out << "period " << period << "\norigin " << origin << "\nenable " << hold_start(0) << "\n";
        for (int m = 0; m <= steps; ++m)
            out << "hold " << hold_start(m) << " " << first_write + m << " " << first_strobe - m << "\n";
        out << "stop " << stop() << "\n";
        return out.str();
    }

    int hold_at(double t, bool strobe) const {
        int m = 0;
        while (m < steps && t >= switch_time(m + 1, strobe)) ++m;
        return m;
    }

    double level(double t, double phase) const {
        double edge = 20 * ps;
        double x = std::fmod(t - phase + 1000 * period, period);
        if (x < edge) return vdd * x / edge;
        if (x < high * period) return vdd;
        if (x < high * period + edge) return vdd * (1 - (x - high * period) / edge);
        return 0;
    }

    double output(double t, bool strobe) const {
        int m = hold_at(t, strobe);
        double phase = phase_of(m, strobe);
        // past the new code in the direction of the step, which is down for the strobe
        if (m > 0 && t > switch_time(m, strobe) && t < switch_time(m, strobe) + period)
            phase += strobe ? -strobe_shift : write_shift;
        double value = level(t, phase);
        if (strobe && runt_at > 0 && t > runt_at && t < runt_at + 100 * ps) value = 0;
        return value;
    }

    std::string waveform() const {
        std::ostringstream out;
        out.precision(12);
        out << "time wck dqs pint\n";
        for (double t = 0; t < stop(); t += 2.5 * ps)
            out << t << " " << output(t, false) << " " << output(t, true) << " " << power << "\n";
        return out.str();
    }

    interp::Figures measure() const {
        std::istringstream wave_text(waveform());
        auto wave = meas::Waveform::parse(wave_text, "synthetic");
        return interp::measure_run(wave, schedule_from(schedule()), vdd);
    }
};

void test_schedule() {
    auto good = schedule_from("period 1.25e-9\norigin 1e-10\nenable 1e-9\nhold 1e-9 0 63\nhold 2e-8 1 62\n"
                              "disabled 3e-8 4e-8\nstop 5e-8\n");
    near(good.period, 1.25e-9, 1e-18, "period read");
    check(good.holds.size() == 2 && good.holds[1].write_code == 1 && good.holds[1].strobe_code == 62,
          "holds read with both codes in order");
    check(good.disabled.size() == 1, "disabled interval read");

    throws([] { schedule_from("origin 0\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 1 1\nstop 3e-9\n"); },
           "a schedule without a period fails");
    throws([] { schedule_from("period 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 x 1\nstop 3e-9\n"); },
           "a garbled code fails");
    throws([] { schedule_from("period 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 64 1\nstop 3e-9\n"); },
           "a code beyond 63 fails");
    throws([] { schedule_from("period 1.25e-9\nenable 1e-9\nhold 2e-9 0 0\nhold 1e-9 1 1\nstop 3e-9\n"); },
           "holds out of order fail");
    throws([] { schedule_from("period 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 1 1\nstop 3e-9\nband 2\n"); },
           "an unknown key fails");
    throws([] { schedule_from("period 1.25e-9\nenable 1e-9\nhold 1e-9 0 0 7\nhold 2e-9 1 1\nstop 3e-9\n"); },
           "a trailing field fails");
    throws([] { schedule_from(""); }, "an empty schedule fails");
}

void test_linearity() {
    std::vector<double> ramp(64);
    for (int c = 0; c < 64; ++c) ramp[c] = 0.9e-9 + c * step;
    auto flat = interp::linearity(ramp, period);
    near(flat.inl, 0, 1e-9, "an ideal ramp has no integral error");
    near(flat.dnl, 0, 1e-9, "an ideal ramp has no differential error");

    // the ramp wraps past the period, which must not count
    std::vector<double> wrapped(64);
    for (int c = 0; c < 64; ++c) wrapped[c] = std::fmod(0.9e-9 + c * step, period);
    near(interp::linearity(wrapped, period).inl, 0, 1e-9, "a ramp wrapping the period has no error");

    // +0.8 step at code 10 and -0.5 at code 40, in both orders
    for (int order = 0; order < 2; ++order) {
        auto bent = ramp;
        bent[10] += (order ? -0.5 : 0.8) * step;
        bent[40] += (order ? 0.8 : -0.5) * step;
        auto result = interp::linearity(bent, period);
        // the fitted offset is the mean, 0.3/64 of a step
        near(result.inl, 0.8 - 0.3 / 64, 1e-6, "integral error picks the larger bend, order " + std::to_string(order));
        near(result.dnl, 0.8, 1e-6, "differential error picks the larger step, order " + std::to_string(order));
    }

    // a slope of period/32 is twice the step and must show a large error
    std::vector<double> steep(64);
    for (int c = 0; c < 64; ++c) steep[c] = c * 2 * step;
    check(interp::linearity(steep, period).dnl > 0.9, "a doubled slope gives a differential error near 1");

    throws([&] { interp::linearity(std::vector<double>(63, 0), period); }, "fewer than 64 codes fail");
}

void test_pulses() {
    interp::Edges edges;
    edges.rising = {1.0e-9, 2.25e-9, 3.5e-9, 4.75e-9};
    edges.falling = {1.625e-9, 2.875e-9, 4.125e-9, 5.375e-9};
    check(interp::short_pulses(edges, 0, 6e-9, period / 3) == 0, "a steady clock has no short pulse");

    auto high = edges;
    high.falling[1] = 2.35e-9;  // 100 ps high
    check(interp::short_pulses(high, 0, 6e-9, period / 3) == 1, "a short high pulse counts");

    auto low = edges;
    low.rising[2] = 2.975e-9;  // 100 ps low after the second fall
    check(interp::short_pulses(low, 0, 6e-9, period / 3) == 1, "a short low pulse counts");

    auto doubled = edges;
    doubled.rising.push_back(1.1e-9);
    std::sort(doubled.rising.begin(), doubled.rising.end());
    throws([&] { interp::short_pulses(doubled, 0, 6e-9, period / 3); }, "two rising edges in a row fail");
}

void test_displacement() {
    interp::Schedule schedule;
    schedule.period = period;
    schedule.origin = 0;
    // old 100 ps, new 119.5 ps, step-cycle edges at the old place, 125 ps and the new place
    std::vector<double> times = {10 * period + 100 * ps, 11 * period + 125 * ps, 12 * period + 119.5 * ps};
    near(interp::displacement(times, {100 * ps}, {119.5 * ps}, {10 * period - 10 * ps}, schedule), 5.5 * ps,
         0.01 * ps, "an edge past the new code counts beyond the step");
    near(interp::displacement(times, {119.5 * ps}, {100 * ps}, {10 * period - 10 * ps}, schedule), 5.5 * ps,
         0.01 * ps, "the same edge counts in the other direction");
    std::vector<double> between = {10 * period + 100 * ps, 11 * period + 110 * ps, 12 * period + 119.5 * ps};
    near(interp::displacement(between, {100 * ps}, {119.5 * ps}, {10 * period - 10 * ps}, schedule), 0, 1e-15,
         "an edge between the two codes is no displacement");
    std::vector<double> early = {10 * period + 96 * ps};
    near(interp::displacement(early, {100 * ps}, {119.5 * ps}, {10 * period - 10 * ps}, schedule), 4 * ps,
         0.01 * ps, "an edge before the old code counts");
}

void test_synthetic_run() {
    Synthetic clean;
    auto figures = clean.measure();
    near(figures.inl, 0, 0.02, "synthetic ramp has no integral error");
    near(figures.dnl, 0, 0.02, "synthetic ramp has no differential error");
    check(figures.glitches == 0, "synthetic ramp has no glitch");
    near(figures.displacement.rise / ps, 0, 0.05, "synthetic steps move the rising edge by the step alone");
    near(figures.displacement.fall / ps, 0, 0.05, "synthetic steps move the falling edge by the step alone");
    near(figures.strobe_duty_error, 0, 0.05, "synthetic clocks have no duty error");
    near(figures.power, 1.2e-3, 1e-9, "power is the average of pint");

    Synthetic bent;
    bent.write_error[20] = 15 * ps;
    near(bent.measure().inl, 15.0 / 19.53125 - 15.0 / 19.53125 / 64, 0.02, "a 15 ps bend at one code reads in steps");

    Synthetic duty;
    duty.high = 0.45;
    near(duty.measure().strobe_duty_error, 5, 0.05, "a 45 % strobe reads 5 % duty error");

    Synthetic runt;
    runt.runt_at = runt.hold_start(10) + 2 * runt.period + 500 * ps;
    check(runt.measure().glitches >= 1, "a runt on the strobe counts as a glitch");

    // 6 ps past each step on one output and 3 ps on the other, in both assignments
    for (int order = 0; order < 2; ++order) {
        Synthetic shifted;
        shifted.write_shift = (order ? 3 : 6) * ps;
        shifted.strobe_shift = (order ? 6 : 3) * ps;
        auto moved = shifted.measure();
        near(moved.displacement.rise / ps, 6, 0.1, "rising displacement is the worse output's, order " + std::to_string(order));
        near(moved.displacement.fall / ps, 6, 0.1, "falling displacement is the worse output's, order " + std::to_string(order));
    }

    // the same shift against the direction of the step stays inside the step
    Synthetic inward;
    inward.write_shift = -6 * ps;
    inward.strobe_shift = -6 * ps;
    near(inward.measure().displacement.rise / ps, 0, 0.1, "a step-cycle edge short of the new code is no displacement");

    Synthetic missing;
    std::istringstream text("time wck pint\n0 0 1\n1e-9 1 1\n");
    auto wave = meas::Waveform::parse(text, "missing");
    throws([&] { interp::measure_run(wave, schedule_from(missing.schedule()), vdd); },
           "a waveform without the strobe column fails");
}

int run(const std::string& command) { return std::system((command + " > /dev/null 2>&1").c_str()); }

void test_command(const std::string& binary, const std::string& folder) {
    Synthetic fast;
    Synthetic slow;
    slow.period = 2.5e-9;
    slow.base = 600 * ps;
    slow.first_write = 12;
    slow.first_strobe = 36;
    slow.steps = 24;
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream(folder + "/" + name) << text;
        return folder + "/" + name;
    };
    auto fast_wave = write("interp_fast.txt", fast.waveform());
    auto fast_schedule = write("interp_fast.schedule", fast.schedule());
    auto slow_wave = write("interp_slow.txt", slow.waveform());
    auto slow_schedule = write("interp_slow.schedule", slow.schedule());
    std::string args = fast_wave + " " + fast_schedule + " " + slow_wave + " " + slow_schedule;
    check(run(binary + " 1.8 " + args) == 0, "the command accepts a complete pair of runs");

    std::string out = folder + "/interp_figures.txt";
    std::system((binary + " 1.8 " + args + " > " + out).c_str());
    std::ifstream in(out);
    std::stringstream printed;
    printed << in.rdbuf();
    check(printed.str().find("inl_steps = 0.0") != std::string::npos, "the command prints inl_steps");
    check(printed.str().find("glitches = 0\n") != std::string::npos, "the command prints glitches");

    check(run(binary + " 1.8 " + fast_wave + " " + fast_schedule) != 0, "missing runs fail");
    check(run(binary + " 1.8 " + folder + "/none.txt " + fast_schedule + " " + slow_wave + " " + slow_schedule) != 0,
          "a missing waveform fails");
    auto garbled = write("interp_garbled.txt", "time wck dqs pint\n0 0 0 1\n1e-9 x 0 1\n");
    check(run(binary + " 1.8 " + garbled + " " + fast_schedule + " " + slow_wave + " " + slow_schedule) != 0,
          "a garbled waveform fails");
    check(run(binary + " 1.8 " + slow_wave + " " + slow_schedule + " " + fast_wave + " " + fast_schedule) != 0,
          "runs given in the wrong order fail");
    check(run(binary + " 1.8 " + slow_wave + " " + slow_schedule + " " + slow_wave + " " + slow_schedule) != 0,
          "a fast run without all 64 codes fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: interp_measure_test INTERP_MEASURE FOLDER\n");
        return 2;
    }
    test_schedule();
    test_linearity();
    test_pulses();
    test_displacement();
    test_synthetic_run();
    test_command(argv[1], argv[2]);
    return finish("interp_measure_test");
}
