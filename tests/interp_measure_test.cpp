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
    bool split_pairs = false;                // the write code steps alone into each new pair
    bool wrap = false;                       // and at last from its last code to the next
    int settle = 3;                          // settle cycles, written to the schedule when not 3
    double high = 0.5;                       // duty of both outputs
    std::map<int, double> write_error;       // extra phase of the write clock at a code
    std::map<int, double> strobe_by_pair;    // extra phase of the strobe while the write code is in a pair
    std::vector<std::vector<double>> tap_error;  // phase windows after the holds, extra phase of each tap
    double write_shift = 0;                  // extra shift past the new code on each step cycle
    double strobe_shift = 0;
    double runt_at = -1;                     // a 100 ps low pulse cut into the read strobe
    double power = 1.2e-3;
    int piece = 1;
    int pieces = 1;

    // kept with the fields it was made from, since a copy may change them
    mutable std::vector<int> made_from;
    mutable std::vector<std::pair<int, int>> made;

    const std::vector<std::pair<int, int>>& codes() const {
        std::vector<int> key = {first_write, first_strobe, steps, split_pairs, wrap};
        if (key == made_from) return made;
        std::vector<std::pair<int, int>> result = {{first_write, first_strobe}};
        int write = first_write;
        int strobe = first_strobe;
        for (int m = 1; m <= steps; ++m) {
            if (split_pairs && (write + 1) % 8 == 0) result.push_back({write + 1, strobe});
            result.push_back({++write, --strobe});
        }
        if (wrap) result.push_back({(write + 1) % 64, strobe});
        made = result;
        made_from = key;
        return made;
    }
    int holds() const { return static_cast<int>(codes().size()); }
    double hold_start(int m) const { return origin + (4 + hold * m) * period; }
    double holds_end() const { return hold_start(holds()); }
    double window_start(std::size_t n) const { return holds_end() + (1 + 6 * n) * period; }
    double stop() const { return holds_end() + 6 * tap_error.size() * period; }

    double phase_of(int m, bool strobe) const {
        const auto& code = codes()[m];
        double phase = origin + base + (strobe ? code.second : code.first) * period / 64;
        if (!strobe && write_error.count(code.first)) phase += write_error.at(code.first);
        if (strobe && strobe_by_pair.count(code.first / 8)) phase += strobe_by_pair.at(code.first / 8);
        return phase;
    }

    // tap k (column phase8 for tap 0) at k/8 of a period, shifted inside the phase windows
    double tap_phase(int k, double t) const {
        double phase = origin + 200 * ps + k * period / 8;
        for (std::size_t n = 0; n < tap_error.size(); ++n)
            if (t >= window_start(n) - period && t < window_start(n) + 5 * period) phase += tap_error[n][k];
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
        out << "piece " << piece << " " << pieces << "\nperiod " << period << "\norigin " << origin << "\nenable " << hold_start(0) << "\n";
        if (settle != 3) out << "settle " << settle << "\n";
        const auto& list = codes();
        for (std::size_t m = 0; m < list.size(); ++m)
            out << "hold " << hold_start(m) << " " << list[m].first << " " << list[m].second << "\n";
        for (std::size_t n = 0; n < tap_error.size(); ++n)
            out << "phases " << window_start(n) << " " << window_start(n) + 4 * period << " " << 16 * n << " " << 16 * n
                << "\n";
        out << "stop " << stop() << "\n";
        return out.str();
    }

    int hold_at(double t, bool strobe) const {
        int m = 0;
        while (m + 1 < holds() && t >= switch_time(m + 1, strobe)) ++m;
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
        out << "time wck dqs pint";
        if (!tap_error.empty())
            for (int k = 1; k <= 8; ++k) out << " phase" << k;
        out << "\n";
        for (double t = 0; t < stop(); t += 2.5 * ps) {
            out << t << " " << output(t, false) << " " << output(t, true) << " " << power;
            if (!tap_error.empty())
                for (int k = 1; k <= 8; ++k) out << " " << level(t, tap_phase(k % 8, t));
            out << "\n";
        }
        return out.str();
    }

    interp::Piece read() const {
        std::istringstream wave_text(waveform());
        return {meas::Waveform::parse(wave_text, "synthetic"), schedule_from(schedule())};
    }

    interp::Figures measure() const {
        auto run = read();
        return interp::measure_run(run.wave, run.schedule, vdd);
    }
};

// the sweep of a whole synthetic run cut into pieces that each start at the code the one before ended
std::vector<Synthetic> split(const Synthetic& whole, const std::vector<int>& steps) {
    std::vector<Synthetic> result;
    int done = 0;
    for (std::size_t n = 0; n < steps.size(); ++n) {
        Synthetic piece = whole;
        piece.first_write = whole.first_write + done;
        piece.first_strobe = whole.first_strobe - done;
        piece.steps = steps[n];
        piece.piece = static_cast<int>(n) + 1;
        piece.pieces = static_cast<int>(steps.size());
        if (n + 1 < steps.size()) {
            piece.wrap = false;
            piece.tap_error.clear();
        }
        done += steps[n];
        result.push_back(piece);
    }
    return result;
}

interp::Figures measure_split(const std::vector<Synthetic>& pieces, const std::vector<int>& order) {
    std::vector<interp::Piece> runs;
    for (int n : order) runs.push_back(pieces[n].read());
    return interp::measure_pieces(runs, vdd);
}

void test_schedule() {
    auto good = schedule_from("piece 2 3\nperiod 1.25e-9\norigin 1e-10\nenable 1e-9\nhold 1e-9 0 63\nhold 2e-8 1 62\n"
                              "disabled 3e-8 4e-8\nstop 5e-8\n");
    near(good.period, 1.25e-9, 1e-18, "period read");
    check(good.holds.size() == 2 && good.holds[1].write_code == 1 && good.holds[1].strobe_code == 62,
          "holds read with both codes in order");
    check(good.disabled.size() == 1, "disabled interval read");
    check(good.piece == 2 && good.pieces == 3, "piece number read");
    auto single = schedule_from("piece 1 1\nperiod 1.25e-9\norigin 0\nenable 1e-9\nhold 1e-9 63 0\nstop 3e-9\n");
    check(single.holds.size() == 1, "a piece may hold one code");
    near(single.settle, 3, 0, "three settle cycles unless the schedule says");
    auto windows = schedule_from("piece 1 1\nperiod 1.25e-9\nenable 1e-9\nsettle 2\nhold 1e-9 0 0\n"
                                 "phases 2e-9 3e-9 0 0\nphases 4e-9 5e-9 16 17\nstop 6e-9\n");
    near(windows.settle, 2, 0, "settle cycles read");
    check(windows.phases.size() == 2 && windows.phases[1].write_code == 16 && windows.phases[1].strobe_code == 17,
          "phase windows read with their codes");

    const std::vector<std::pair<std::string, std::string>> bad = {
        {"period 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 1 1\nstop 3e-9\n", "a schedule without a piece number fails"},
        {"piece 3 2\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nstop 3e-9\n", "a piece beyond the count fails"},
        {"piece 1.5 2\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nstop 3e-9\n", "a fractional piece number fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nstop 3e-9\n", "a piece without a hold fails"},
        {"piece 1 1\norigin 0\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 1 1\nstop 3e-9\n", "a schedule without a period fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 x 1\nstop 3e-9\n", "a garbled code fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 64 1\nstop 3e-9\n", "a code beyond 63 fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 2e-9 0 0\nhold 1e-9 1 1\nstop 3e-9\n", "holds out of order fail"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nhold 2e-9 1 1\nstop 3e-9\nband 2\n", "an unknown key fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0 7\nhold 2e-9 1 1\nstop 3e-9\n", "a trailing field fails"},
        {"", "an empty schedule fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nsettle 0\nhold 1e-9 0 0\nstop 3e-9\n", "no settle cycle fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nsettle x\nhold 1e-9 0 0\nstop 3e-9\n", "a garbled settle fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nphases 3e-9 2e-9 0 0\nstop 3e-9\n",
         "an empty phase window fails"},
        {"piece 1 1\nperiod 1.25e-9\nenable 1e-9\nhold 1e-9 0 0\nphases 2e-9 3e-9 0\nstop 3e-9\n",
         "a phase window without its strobe code fails"},
    };
    for (const auto& [text, what] : bad) throws([&] { schedule_from(text); }, what);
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

void test_monotonic() {
    std::vector<double> ramp(64);
    for (int c = 0; c < 64; ++c) ramp[c] = std::fmod(0.9e-9 + c * step, period);
    check(interp::nonmonotonic_steps(ramp, period) == 0, "a ramp wrapping the period steps forward");

    std::vector<double> double_slope(64);
    for (int c = 0; c < 64; ++c) double_slope[c] = c * 2 * step;
    check(interp::nonmonotonic_steps(double_slope, period) == 0, "a doubled slope still steps forward");

    std::vector<double> descending(64);
    for (int c = 0; c < 64; ++c) descending[c] = 0.9e-9 - c * step;
    check(interp::nonmonotonic_steps(descending, period) == 64, "a reversed ramp steps back at every code");

    // codes 8 to 15 retrace 7 to 0, as when bit 3 never loads
    auto retraced = ramp;
    for (int j = 0; j < 8; ++j) retraced[8 + j] = ramp[7 - j];
    check(interp::nonmonotonic_steps(retraced, period) == 8, "a stalled step and seven steps back count 8");

    // a twentieth of a step counts as stalled and a fifth does not, in both places
    for (int order = 0; order < 2; ++order) {
        auto small = ramp;
        for (int c = 21; c < 64; ++c) small[c] -= (order ? 0.95 : 0.8) * step;
        for (int c = 41; c < 64; ++c) small[c] -= (order ? 0.8 : 0.95) * step;
        check(interp::nonmonotonic_steps(small, period) == 1, "one step of 0.05 counts, order " + std::to_string(order));
    }

    throws([&] { interp::nonmonotonic_steps(std::vector<double>(63, 0), period); }, "fewer than 64 codes fail");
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

    check(figures.nonmonotonic == 0, "synthetic ramps step forward on both outputs");
    for (int order = 0; order < 2; ++order) {
        Synthetic stalled;
        stalled.write_error[order ? 40 : 8] = -step;
        stalled.write_error[order ? 8 : 40] = -0.5 * step;
        check(stalled.measure().nonmonotonic == 1, "a code that repeats the one before counts once, order " +
                                                       std::to_string(order));
    }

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

void test_other_code() {
    // the strobe moves 5 ps while the write code is in pair 3 and -8 ps in pair 5, in both orders
    for (int order = 0; order < 2; ++order) {
        Synthetic coupled;
        coupled.split_pairs = true;
        coupled.wrap = true;
        coupled.strobe_by_pair[3] = (order ? -8 : 5) * ps;
        coupled.strobe_by_pair[5] = (order ? 5 : -8) * ps;
        auto figures = coupled.measure();
        near(figures.strobe_on_write.shift / ps, 8, 0.1, "the strobe's largest move on a write step, order " +
                                                             std::to_string(order));
        check(figures.strobe_on_write.steps == 8, "eight write steps alone, order " + std::to_string(order));
        check(std::all_of(figures.strobe_on_write.crossed.begin(), figures.strobe_on_write.crossed.end(),
                          [](bool c) { return c; }),
              "the write steps alone cross every pair boundary, 63 to 0 included");
        near(figures.write_on_strobe.shift / ps, 0, 0.1, "the write clock stays on the strobe steps alone");
        check(figures.write_on_strobe.steps == 7, "seven strobe steps alone");
    }

    Synthetic plain;
    auto figures = plain.measure();
    check(figures.strobe_on_write.steps == 0 && !figures.strobe_on_write.crossed[0],
          "steps of both codes are no step of one alone");

    // two settle cycles with four-cycle holds read the same ramp
    Synthetic short_holds;
    short_holds.hold = 4;
    short_holds.settle = 2;
    short_holds.write_error[20] = 10 * ps;
    near(short_holds.measure().inl, 10.0 / 19.53125 - 10.0 / 19.53125 / 64, 0.02, "a bend reads with two settle cycles");
}

void test_phase_spacing() {
    // tap 0 10 ps late at the first codes and tap 2 4 ps early at the second, in both orders
    for (int order = 0; order < 2; ++order) {
        Synthetic loaded;
        loaded.steps = 4;
        loaded.tap_error = {std::vector<double>(8, 0), std::vector<double>(8, 0)};
        loaded.tap_error[order][0] = 10 * ps;
        loaded.tap_error[1 - order][2] = -4 * ps;
        auto run = loaded.read();
        auto spacing = interp::phase_spacing(run.wave, run.schedule, vdd);
        check(spacing.size() == 2 && spacing[1].write_code == 16, "two windows with their codes, order " + std::to_string(order));
        near(spacing[order].error_pct, 10 / 156.25 * 100, 0.05, "a tap 10 ps late reads in % of T/8");
        near(spacing[1 - order].error_pct, 4 / 156.25 * 100, 0.05, "a tap 4 ps early reads in % of T/8");
        near(interp::phase_shift(spacing[0], spacing[1], period) / ps, 10, 0.05,
             "the largest move of one tap between the windows, order " + std::to_string(order));
    }

    // phase1 and phase2 written in each other's place give gaps of two eighths and minus one
    Synthetic swapped;
    swapped.steps = 4;
    swapped.tap_error = {std::vector<double>(8, 0), std::vector<double>(8, 0)};
    std::string text = swapped.waveform();
    auto header_end = text.find('\n');
    std::string header = text.substr(0, header_end);
    header.replace(header.find("phase1"), 6, "phaseX");
    header.replace(header.find("phase2"), 6, "phase1");
    header.replace(header.find("phaseX"), 6, "phase2");
    std::istringstream swapped_text(header + text.substr(header_end));
    auto wave = meas::Waveform::parse(swapped_text, "swapped");
    auto spacing = interp::phase_spacing(wave, schedule_from(swapped.schedule()), vdd);
    near(spacing[0].error_pct, 200, 0.1, "swapped phase outputs read as a gap of minus one eighth");

    Synthetic missing;
    missing.steps = 4;
    std::string schedule = missing.schedule();
    schedule.insert(schedule.find("stop"), "phases 1e-8 2e-8 0 0\n");
    auto run = missing.read();
    throws([&] { interp::phase_spacing(run.wave, schedule_from(schedule), vdd); },
           "a phase window without phase outputs in the waveform fails");
}

void same_figures(const interp::Figures& a, const interp::Figures& b, double tolerance, const std::string& what) {
    near(a.inl, b.inl, tolerance, what + ": integral error");
    near(a.dnl, b.dnl, tolerance, what + ": differential error");
    check(a.glitches == b.glitches && a.stray == b.stray, what + ": pulse counts");
    near(a.displacement.rise / ps, b.displacement.rise / ps, tolerance, what + ": rising displacement");
    near(a.displacement.fall / ps, b.displacement.fall / ps, tolerance, what + ": falling displacement");
    near(a.strobe_duty_error, b.strobe_duty_error, tolerance, what + ": duty error");
    near(a.power * 1e3, b.power * 1e3, 1e-6, what + ": power");
}

void test_split_run() {
    // a 15 ps bend and an uneven step inside the middle piece, read alike whole and split
    Synthetic whole;
    whole.write_error[30] = 15 * ps;
    whole.write_error[31] = -4 * ps;
    auto reference = whole.measure();
    auto pieces = split(whole, {21, 21, 21});
    same_figures(measure_split(pieces, {0, 1, 2}), reference, 2e-3, "three pieces in order");
    same_figures(measure_split(pieces, {2, 0, 1}), reference, 2e-3, "three pieces out of order");
    near(reference.inl, 15.0 / 19.53125 - 11.0 / 19.53125 / 64, 0.02, "the bend reads in steps in the whole run");

    // a piece that holds one code and makes no step adds no step
    auto tail = split(whole, {21, 21, 21, 0});
    same_figures(measure_split(tail, {3, 1, 0, 2}), reference, 2e-3, "a last piece of one hold");

    // 6 ps past each step in one piece and 3 ps in another, in both assignments
    for (int order = 0; order < 2; ++order) {
        auto shifted = split(whole, {21, 21, 21});
        shifted[0].write_shift = (order ? 3 : 6) * ps;
        shifted[2].write_shift = (order ? 6 : 3) * ps;
        near(measure_split(shifted, {0, 1, 2}).displacement.rise / ps, 6, 0.1,
             "displacement is the worse piece's, order " + std::to_string(order));
        near(measure_split(shifted, {2, 1, 0}).displacement.rise / ps, 6, 0.1,
             "displacement is the worse piece's, pieces reversed, order " + std::to_string(order));
    }

    // 45 % in one piece, 48 % in another
    for (int order = 0; order < 2; ++order) {
        auto duty = split(whole, {21, 21, 21});
        duty[order ? 2 : 0].high = 0.45;
        duty[order ? 0 : 2].high = 0.48;
        near(measure_split(duty, {0, 1, 2}).strobe_duty_error, 5, 0.05,
             "duty error is the worse piece's, order " + std::to_string(order));
    }

    // power weighted by the time each piece holds its codes: 21 + 21 + 11 steps of equal length
    for (int order = 0; order < 2; ++order) {
        auto uneven = split(whole, {21, 21, 21});
        uneven[0].power = (order ? 2.0 : 1.0) * 1e-3;
        uneven[1].power = (order ? 1.0 : 2.0) * 1e-3;
        uneven[2].power = 1.0e-3;
        double expected = (order ? 2.0 + 1.0 + 1.0 : 1.0 + 2.0 + 1.0) / 3 * 1e-3;
        near(measure_split(uneven, {1, 2, 0}).power * 1e3, expected * 1e3, 1e-6,
             "power is the time average over the pieces, order " + std::to_string(order));
    }
    auto shorter = split(whole, {42, 21});
    shorter[0].power = 3.0e-3;
    near(measure_split(shorter, {0, 1}).power * 1e3, (3.0 * 42 + 1.2 * 21) / 63, 0.01,
         "a longer piece weighs more in the power");

    throws([&] { measure_split(pieces, {0, 2}); }, "a missing piece fails");
    throws([&] { measure_split(pieces, {0, 1, 1}); }, "a repeated piece fails");
    throws([&] { measure_split(pieces, {}); }, "no piece fails");
    auto gap = split(whole, {21, 21, 21});
    gap[2].first_write += 1;
    gap[2].steps -= 1;
    throws([&] { measure_split(gap, {0, 1, 2}); }, "a piece that does not start where the one before ended fails");
    auto moved = split(whole, {21, 21, 21});
    moved[1].origin += 10 * ps;
    throws([&] { measure_split(moved, {0, 1, 2}); }, "a piece on another clock origin fails");
    auto still = split(whole, {0, 0});
    throws([&] { measure_split(still, {0, 1}); }, "pieces without a code step fail");

    std::istringstream garbled_text("time wck dqs pint\n0 0 0 1\n1e-9 x 0 1\n");
    throws([&] { meas::Waveform::parse(garbled_text, "garbled"); }, "a garbled piece fails to read");
    std::vector<interp::Piece> short_piece = {pieces[0].read(), pieces[1].read(), pieces[2].read()};
    std::istringstream cut_text("time wck dqs pint\n0 0 0 1\n1e-9 1.8 0 1\n2e-9 0 0 1\n");
    short_piece[1].wave = meas::Waveform::parse(cut_text, "cut");
    throws([&] { interp::measure_pieces(short_piece, vdd); }, "a piece whose waveform ends early fails");
}

int run(const std::string& command) { return std::system((command + " > /dev/null 2>&1").c_str()); }

void test_command(const std::string& binary, const std::string& folder) {
    Synthetic fast;
    fast.split_pairs = true;
    fast.wrap = true;
    fast.tap_error = {std::vector<double>(8, 0), std::vector<double>(8, 0)};
    fast.tap_error[0][0] = 3 * ps;
    Synthetic slow;
    slow.period = 2.5e-9;
    slow.base = 600 * ps;
    slow.write_error[40] = 39.0625 * ps;
    auto write = [&](const std::string& name, const std::string& text) {
        std::ofstream(folder + "/" + name) << text;
        return folder + "/" + name;
    };
    auto write_run = [&](const std::string& name, const Synthetic& run) {
        return write(name + ".txt", run.waveform()) + " " + write(name + ".schedule", run.schedule());
    };
    std::vector<std::string> fast_pieces, slow_pieces;
    auto fast_split = split(fast, {16, 16, 16, 15, 0});
    for (std::size_t n = 0; n < fast_split.size(); ++n)
        fast_pieces.push_back(write_run("interp_fast_" + std::to_string(n + 1), fast_split[n]));
    auto slow_split = split(slow, {32, 31});
    for (std::size_t n = 0; n < slow_split.size(); ++n)
        slow_pieces.push_back(write_run("interp_slow_" + std::to_string(n + 1), slow_split[n]));
    auto join = [](const std::vector<std::string>& parts) {
        std::string text;
        for (const auto& part : parts) text += " " + part;
        return text;
    };
    std::string whole = write_run("interp_fast", fast) + " " + write_run("interp_slow", slow);
    std::string ordered = join(fast_pieces) + join(slow_pieces);
    std::vector<std::string> mixed = {slow_pieces[1], fast_pieces[3], fast_pieces[0], slow_pieces[0],
                                      fast_pieces[4], fast_pieces[2], fast_pieces[1]};

    auto printed = [&](const std::string& args) {
        std::string out = folder + "/interp_figures.txt";
        int status = std::system((binary + " 1.8" + args + " > " + out + " 2> /dev/null").c_str());
        std::ifstream in(out);
        std::stringstream text;
        text << in.rdbuf();
        return status == 0 ? text.str() : std::string();
    };
    std::string figures = printed(" " + whole);
    check(figures.find("inl_steps = 0.0") != std::string::npos, "the command prints inl_steps");
    check(figures.find("glitches = 0\n") != std::string::npos, "the command prints glitches");
    check(figures.find("interp_power_mw = 1.2000\n") != std::string::npos, "the command prints the power");
    check(figures.find("inl_400mhz_steps = 0.98") != std::string::npos, "the command prints the slow run's inl");
    check(figures.find("dnl_400mhz_steps = 1.000\n") != std::string::npos, "the command prints the slow run's dnl");
    check(figures.find("nonmonotonic_steps = 0\n") != std::string::npos, "the command prints the stalled steps");
    // the slow run's code 40 sits a whole step late, so the step after it stalls
    check(figures.find("nonmonotonic_400mhz_steps = 1\n") != std::string::npos,
          "the command prints the slow run's stalled steps");
    check(figures.find("dqs_shift_on_wcode_ps = 0.0") != std::string::npos, "the command prints the strobe's shift");
    check(figures.find("phase_spacing_error_code0_pct = 1.920\n") != std::string::npos &&
              figures.find("phase_spacing_error_code16_pct = 0.000\n") != std::string::npos,
          "the command prints the phase spacing at both settings");
    check(figures.find("phase_shift_by_code_ps = 3.000\n") != std::string::npos, "the command prints the phase shift");
    check(!figures.empty() && printed(ordered) == figures, "pieces in order print the figures of the whole runs");
    check(!figures.empty() && printed(join(mixed)) == figures, "pieces out of order print the same figures");

    check(run(binary + " 1.8 " + fast_pieces[0]) != 0, "one piece alone fails");
    check(run(binary + " 1.8" + join(fast_pieces)) != 0, "pieces of one rate alone fail");
    auto dropped = mixed;
    dropped.erase(dropped.begin() + 5);
    check(run(binary + " 1.8" + join(dropped)) != 0, "a missing piece fails");
    auto gone = fast_pieces;
    gone[2] = folder + "/none.txt " + folder + "/interp_fast_3.schedule";
    check(run(binary + " 1.8" + join(gone) + join(slow_pieces)) != 0, "a piece without its waveform fails");
    auto garbled = fast_pieces;
    garbled[1] = write("interp_garbled.txt", "time wck dqs pint\n0 0 0 1\n1e-9 x 0 1\n") + " " + folder +
                 "/interp_fast_2.schedule";
    check(run(binary + " 1.8" + join(garbled) + join(slow_pieces)) != 0, "a garbled piece fails");
    auto bad_schedule = slow_pieces;
    bad_schedule[0] = folder + "/interp_slow_1.txt " + write("interp_garbled.schedule", "piece 1 2\nperiod x\n");
    check(run(binary + " 1.8" + join(fast_pieces) + join(bad_schedule)) != 0, "a garbled schedule fails");
    check(run(binary + " 1.8" + join(fast_pieces) + join(slow_pieces) + " " + slow_pieces[0]) != 0,
          "a piece given twice fails");
    check(run(binary + " 1.8" + join(fast_pieces) + join(slow_pieces) + " " + folder + "/interp_slow_1.txt") != 0,
          "a waveform without its schedule fails");

    Synthetic half = fast;
    half.steps = 31;
    check(run(binary + " 1.8 " + write_run("interp_half", half) + join(slow_pieces)) != 0,
          "a fast run without all 64 codes fails");
    Synthetic slow_half = slow;
    slow_half.steps = 40;
    check(run(binary + " 1.8" + join(fast_pieces) + " " + write_run("interp_slow_half", slow_half)) != 0,
          "a slow run without all 64 codes fails");
    Synthetic unwrapped = fast;
    unwrapped.wrap = false;
    check(run(binary + " 1.8 " + write_run("interp_unwrapped", unwrapped) + join(slow_pieces)) != 0,
          "a fast run whose write code never steps alone from 63 to 0 fails");
    Synthetic unsplit = fast;
    unsplit.split_pairs = false;
    check(run(binary + " 1.8 " + write_run("interp_unsplit", unsplit) + join(slow_pieces)) != 0,
          "a fast run without write steps alone into each pair fails");
    Synthetic no_phases = fast;
    no_phases.tap_error.clear();
    check(run(binary + " 1.8 " + write_run("interp_no_phases", no_phases) + join(slow_pieces)) != 0,
          "a fast run without the phase windows fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: interp_measure_test INTERP_MEASURE FOLDER\n");
        return 2;
    }
    test_schedule();
    test_linearity();
    test_monotonic();
    test_pulses();
    test_displacement();
    test_synthetic_run();
    test_other_code();
    test_phase_spacing();
    test_split_run();
    test_command(argv[1], argv[2]);
    return finish("interp_measure_test");
}
