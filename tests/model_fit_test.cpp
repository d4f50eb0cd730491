#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "../meas/model_fit.hpp"
#include "check.hpp"
#include "window_record.hpp"

namespace {

const double ps = 1e-12;
const double ns = 1e-9;
const double vdd = 1.8;

meas::Waveform wave(const std::string& text) {
    std::istringstream in(text);
    return meas::Waveform::parse(in, "test");
}

// a 0 to vdd step of 40 ps at the given time
double step(double t, double at) {
    if (t < at) return 0;
    if (t > at + 40 * ps) return vdd;
    return vdd * (t - at) / (40 * ps);
}

void test_line_delay() {
    std::ostringstream text;
    text << "time ref fb vctl\n";
    for (double t = 0; t < 5 * ns; t += 5 * ps) {
        // an fb pulse before ref must be skipped
        double fb = step(t, 0.5 * ns) - step(t, 0.7 * ns) + step(t, 3.2 * ns);
        text << t << " " << step(t, 1 * ns) << " " << fb << " 0.85\n";
    }
    near(fit::line_delay(wave(text.str()), vdd), 2.2 * ns, 0.5 * ps, "delay from ref to the fb edge after it");

    std::ostringstream falling;
    falling << "time ref fb\n";
    for (double t = 0; t < 5 * ns; t += 5 * ps)
        falling << t << " " << step(t, 1 * ns) << " " << vdd - step(t, 3.2 * ns) << "\n";
    throws([&] { fit::line_delay(wave(falling.str()), vdd); }, "a falling fb is no delay");
}

// A line at 800 MHz whose delay settles from 1.31 ns towards 1.30 ns after its start and moves
// to 1.25 ns after vctl steps at 15 ns, as its bias trails vctl through lags of first and second
// (second zero for one lag). A held record keeps vctl and the delay's start drift alone. Each
// edge runs at the speed of the moment in 0.1 ps steps. Rising and falling edges alternate every
// half period, and tap k is crossed when the edge has gone k/8 of the way.
struct LagCase {
    double first = 2.5e-9;
    double second = 0;
    bool stepped = true;
    bool moving = true;
    bool with_tap3 = true;
    double drift = 10e-12;
};

std::string lag_record(const LagCase& record) {
    const double period = 1.25 * ns, at = 15 * ns, dt = 0.1 * ps;
    auto delay_at = [&](double t) {
        double delay = 1.30 * ns + record.drift * std::exp(-t / (4 * ns));
        if (!record.moving || !record.stepped || t < at) return delay;
        double x = (t - at) / record.first, remaining = std::exp(-x);
        if (record.second > 0) {
            double y = (t - at) / record.second;
            remaining = record.first == record.second
                            ? (1 + x) * std::exp(-x)
                            : (record.first * std::exp(-x) - record.second * std::exp(-y)) / (record.first - record.second);
        }
        return delay - 0.05 * ns * (1 - remaining);
    };
    std::vector<std::array<double, 9>> crossed;
    for (double launch = 0.2 * ns; launch < 28 * ns; launch += 0.5 * period) {
        std::array<double, 9> taps{};
        taps[0] = launch;
        double progress = 0, t = launch;
        for (std::size_t tap = 1; tap <= 8; ++tap) {
            while (progress < tap / 8.0) {
                progress += dt / delay_at(t + 0.5 * dt);
                t += dt;
            }
            taps[tap] = t;
        }
        crossed.push_back(taps);
    }
    auto level = [&](double t, std::size_t tap) {
        double value = 0;
        for (std::size_t k = 0; k < crossed.size(); ++k) value += (k % 2 == 0 ? 1 : -1) * step(t, crossed[k][tap]);
        return value;
    };
    std::ostringstream text;
    text << "time ref tap1 tap2 " << (record.with_tap3 ? "tap3 " : "") << "tap4 tap5 tap6 tap7 fb vctl\n";
    for (double t = 0; t < 28 * ns; t += 2 * ps) {
        text << t;
        for (std::size_t tap = 0; tap <= 8; ++tap)
            if (tap != 3 || record.with_tap3) text << " " << level(t, tap);
        text << " " << (record.stepped && t > at ? 0.85 : 0.80) << "\n";
    }
    return text.str();
}

fit::Lag lag_of(const LagCase& record) {
    LagCase held = record;
    held.stepped = false;
    return fit::line_lag(wave(lag_record(record)), wave(lag_record(held)), vdd);
}

void test_line_lag() {
    LagCase two;
    two.first = 1.5 * ns;
    two.second = 2.3 * ns;
    auto cascade = lag_of(two);
    near(cascade.short_lag, 1.5 * ns, 0.15 * ns, "shorter of two lags in cascade");
    near(cascade.long_lag, 2.3 * ns, 0.23 * ns, "longer of two lags in cascade");
    near(cascade.move, -50 * ps, 1 * ps, "settled move of the delay");
    near(cascade.level, 0.825, 1e-6, "level of the lag is the step's middle");
    std::swap(two.first, two.second);
    auto swapped = lag_of(two);
    near(swapped.short_lag, 1.5 * ns, 0.15 * ns, "the shorter lag first whatever the order of the cascade");
    near(swapped.long_lag, 2.3 * ns, 0.23 * ns, "the longer lag second whatever the order of the cascade");

    LagCase one;
    auto single = lag_of(one);
    near(single.long_lag, 2.5 * ns, 0.1 * ns, "a single lag");
    check(single.short_lag < 0.1 * ns, "a single lag comes back as one: " + std::to_string(single.short_lag * 1e9) + " ns");
    one.first = 1.2 * ns;
    near(lag_of(one).long_lag, 1.2 * ns, 0.06 * ns, "a lag shorter than a period");
    one.first = 5 * ns;
    near(lag_of(one).long_lag, 5 * ns, 0.25 * ns, "a lag longer than the record's settling");

    LagCase flat;
    flat.stepped = false;
    throws([&] { lag_of(flat); }, "a record whose vctl does not step");
    LagCase still;
    still.moving = false;
    throws([&] { lag_of(still); }, "a delay that does not follow vctl");
    LagCase short_of_tap;
    short_of_tap.with_tap3 = false;
    throws([&] { lag_of(short_of_tap); }, "a record without tap3");
    LagCase other = one;
    other.stepped = false;
    other.drift = 20 * ps;
    throws([&] { fit::line_lag(wave(lag_record(one)), wave(lag_record(other)), vdd); },
           "a held run that differs before the step");
}

void test_charge() {
    // each cycle 50 uA for 100 ps up, then 20 uA for 50 ps down: 4 fC
    const double period = 1.25 * ns;
    std::vector<double> time, current;
    for (double t = 0; t < 10 * period; t += 1 * ps) {
        double into = std::fmod(t, period);
        time.push_back(t);
        current.push_back(into < 100 * ps ? 50e-6 : into < 150 * ps ? -20e-6 : 0);
    }
    near(fit::charge_per_cycle(time, current, 2.5 * period, period, 4), 4e-15, 0.02e-15, "net charge per cycle");
    for (auto& value : current) value = -value;
    near(fit::charge_per_cycle(time, current, 2.5 * period, period, 4), -4e-15, 0.02e-15, "sign of the charge");
    throws([&] { fit::charge_per_cycle(time, current, 8.5 * period, period, 4); }, "window past the record");
}

// up from 100 to 300 ps and dn from the given start to 350 ps in every cycle
std::vector<double> pulses(const std::vector<double>& time, double rise, double fall) {
    const double period = 1.25 * ns;
    std::vector<double> value;
    for (double t : time) {
        double into = std::fmod(t, period);
        value.push_back(step(into, rise) - step(into, fall));
    }
    return value;
}

void test_reset_overlap() {
    const double period = 1.25 * ns;
    std::vector<double> time;
    for (double t = 0; t < 8 * period; t += 2 * ps) time.push_back(t);
    auto up = pulses(time, 100 * ps, 300 * ps);
    auto late_down = pulses(time, 120 * ps, 350 * ps);
    auto early_down = pulses(time, 40 * ps, 350 * ps);
    near(fit::reset_overlap(time, up, late_down, vdd / 2, 2 * period, 6 * period), 180 * ps, 0.5 * ps,
         "overlap with dn late");
    near(fit::reset_overlap(time, up, early_down, vdd / 2, 2 * period, 6 * period), 200 * ps, 0.5 * ps,
         "overlap with dn early");
    near(fit::reset_overlap(time, late_down, up, vdd / 2, 2 * period, 6 * period), 180 * ps, 0.5 * ps,
         "overlap with the pulses swapped");
    auto apart = pulses(time, 400 * ps, 500 * ps);
    throws([&] { fit::reset_overlap(time, up, apart, vdd / 2, 2 * period, 6 * period); }, "pulses apart");
    throws([&] { fit::reset_overlap(time, up, late_down, 2 * vdd, 0, 8 * period); }, "no pulse above the supply");
}

void test_reset() {
    // from 0.45 V to 1.12 V with 2 ns, released at 2 ns: 10 mV is reached after 2 ns * ln(67)
    std::ostringstream text;
    text << "time vctl line_reset\n";
    for (double t = 0; t < 40 * ns; t += 10 * ps) {
        double vctl = t < 2 * ns ? 0.45 : 1.12 - 0.67 * std::exp(-(t - 2 * ns) / (2 * ns));
        text << t << " " << vctl << " " << step(t, 2 * ns - 20 * ps) << "\n";
    }
    auto reset = fit::reset_settling(wave(text.str()), vdd, 10e-3);
    near(reset.level, 1.12, 1e-4, "reset level");
    near(reset.settle, 2 * ns * std::log(67.0), 20 * ps, "reset settling time");

    std::ostringstream ramp;
    ramp << "time vctl line_reset\n";
    for (double t = 0; t < 40 * ns; t += 10 * ps)
        ramp << t << " " << 0.45 + 0.02 * t / ns << " " << step(t, 2 * ns) << "\n";
    throws([&] { fit::reset_settling(wave(ramp.str()), vdd, 10e-3); }, "a vctl still moving has not settled");
}

// vctl of a canceller run at 800 MHz: 0.55 V, then a step of first at 8.5 periods and of first
// times share^k at each later period, to 15 periods
std::string kick_wave(double first, double share, double start = 8.5) {
    const double period = 1.25 * ns;
    std::ostringstream text;
    text.precision(12);
    text << "time vctl\n";
    for (double t = 0; t < 15 * period; t += 5 * ps) {
        double vctl = 0.55, part = first;
        for (double edge = start * period; edge < t; edge += period, part *= share) vctl += part;
        text << t << " " << vctl << "\n";
    }
    return text.str();
}

void test_canceller() {
    // 10 fC on 1 pF bypassed and 0.8 pF on, a 1 fC packet of which 0.7 arrives, 0.08 fC of pedestal
    fit::CancellerSteps steps;
    steps.level = 0.55;
    steps.direct_bypass = 10e-3;
    steps.direct_on = 12.5e-3;
    steps.kick_bypass = 1e-3;
    steps.kick_bypass_end = 1e-3;
    steps.kick_on = 0.875e-3;
    steps.kick_on_end = 0.875e-3;
    steps.idle_drift = 0.1e-3;
    auto point = fit::canceller_point(steps, 10e-15);
    near(point.cap_bypass, 1e-12, 1e-16, "bypassed capacitance");
    near(point.cap_on, 0.8e-12, 1e-16, "capacitance with the canceller on");
    near(point.charge_gain, 0.7, 1e-6, "charge gain");
    near(point.settled_gain, 0.7, 1e-6, "a packet that arrives at once settles at its first share");
    near(point.pedestal, 0.08e-15, 1e-19, "pedestal");
    steps.direct_on = -12.5e-3;
    throws([&] { fit::canceller_point(steps, 10e-15); }, "a known charge that lowers vctl");

    // the packet of 1 fC in shares of 0.56 and 0.3 of each rest on 0.8 pF, bypassed at once on 1 pF
    const double period = 1.25 * ns, before = 8 * period - 50 * ps, after = 9.25 * period, last = 14.25 * period;
    auto base = fit::kick_record(wave(kick_wave(0, 0)), before, after, last);
    auto bypassed = fit::kick_record(wave(kick_wave(1e-3, 0, 8.2)), before, after, last);
    auto trailing = fit::kick_record(wave(kick_wave(0.7e-3, 0.3)), before, after, last);
    auto at_once = fit::kick_record(wave(kick_wave(0.7e-3, 0)), before, after, last);
    near(base.level, 0.55, 1e-9, "level before the kick");
    near(bypassed.first, 1e-3, 1e-9, "bypassed step after the first phi4");
    near(trailing.first, 0.7e-3, 1e-9, "first share of the packet");
    near(trailing.settled, 1e-3 * (1 - std::pow(0.3, 6)), 1e-9, "six shares of the packet");
    steps.direct_on = 12.5e-3;
    steps.kick_bypass = bypassed.first - base.first;
    steps.kick_bypass_end = bypassed.settled - base.settled;
    steps.kick_on = trailing.first - base.first;
    steps.kick_on_end = trailing.settled - base.settled;
    auto rising = fit::canceller_point(steps, 10e-15);
    near(rising.charge_gain, 0.56, 1e-6, "first-transfer gain of a vctl that keeps rising");
    near(rising.settled_gain, 0.8, 1e-3, "settled gain of a vctl that keeps rising");
    steps.kick_on = at_once.first - base.first;
    steps.kick_on_end = at_once.settled - base.settled;
    auto settled = fit::canceller_point(steps, 10e-15);
    near(settled.settled_gain, settled.charge_gain, 1e-9, "a record that settles at once has equal gains");
    throws([&] { fit::kick_record(wave(kick_wave(0.7e-3, 0.3)), before, after, 16 * period); },
           "a record that ends before its last transfer");
}

void test_window() {
    const double rising[4] = {0.57, 0.63, 1.09, 1.15};
    const double high_worst[4] = {0.55, 0.62, 1.08, 1.12};
    auto window = fit::window_thresholds(wave(window_record(rising, high_worst)), vdd);
    near(window.low, 0.57, 1e-3, "vctl_low releases on the rising ramp");
    near(window.margin_low, 0.63, 1e-3, "margin_low releases on the rising ramp");
    near(window.margin_high, 1.09, 1e-3, "margin_high asserts on the rising ramp");
    near(window.high, 1.15, 1e-3, "vctl_high asserts on the rising ramp");
    near(window.hysteresis, 0.03, 1e-3, "worst hysteresis at vctl_high");

    const double low_worst[4] = {0.53, 0.62, 1.08, 1.12};
    near(fit::window_thresholds(wave(window_record(rising, low_worst)), vdd).hysteresis, 0.04, 1e-3,
         "worst hysteresis at vctl_low");

    const double never[4] = {0.57, 0.63, 1.09, 1.4};
    throws([&] { fit::window_thresholds(wave(window_record(never, high_worst)), vdd); },
           "vctl_high that never asserts");
}

std::string divider_record(int ratio, int slip_cycle) {
    const double period = 1.25 * ns;
    std::ostringstream text;
    text << "time ref clk_div\n";
    for (double t = 0; t < 60 * period; t += 10 * ps) {
        int cycle = static_cast<int>(std::floor(t / period));
        double ref = std::fmod(t, period) < period / 2 ? vdd : 0;
        int count = cycle >= slip_cycle ? cycle + 1 : cycle;
        double divided = (count / (ratio / 2)) % 2 ? vdd : 0;
        text << t << " " << ref << " " << divided << "\n";
    }
    return text.str();
}

void test_divider() {
    check(fit::division_ratio(wave(divider_record(8, 1000)), vdd) == 8, "divide by 8");
    check(fit::division_ratio(wave(divider_record(4, 1000)), vdd) == 4, "divide by 4");
    throws([&] { fit::division_ratio(wave(divider_record(8, 29)), vdd); }, "a slipped divider is not a ratio");
}

// A chirped input as in the survival deck, a first pulse 2.5 ns high and 1.5 ns low, then
// periods falling by 6 % a cycle from 3.0 ns, through a line of the given
// delay whose pulses are lost from the given cycle on (none when negative). The receiver's
// clock keeps every edge unless told to lose one, and ref loses its pulses from cycle ref_lost.
struct ChirpCase {
    double delay = 2.0e-9;
    int lost = -1;
    int ref_lost = -1;
    bool receiver_slip = false;
    bool with_fb = true;
};

std::string chirp_record(const ChirpCase& c) {
    std::vector<double> starts;
    std::vector<double> highs;
    double t = 1e-9;
    for (int k = 0; k < 20; ++k) {
        double period = k == 0 ? 4.0e-9 : 3.0e-9 * std::pow(0.94, k - 1);
        starts.push_back(t);
        highs.push_back(k == 0 ? 2.5e-9 : period / 2);
        t += period;
    }
    double stop = t + 5e-9;
    auto pulse = [&](double at, int first_lost, double shift) {
        double level = 0;
        for (std::size_t k = 0; k < starts.size(); ++k) {
            if (first_lost >= 0 && static_cast<int>(k) >= first_lost) break;
            level += step(at, starts[k] + shift) - step(at, starts[k] + shift + highs[k]);
        }
        return level;
    };
    std::ostringstream text;
    text << "time ref " << (c.with_fb ? "fb " : "") << "logic_clk vctl\n";
    for (double at = 0; at < stop; at += 5 * ps) {
        text << at << " " << pulse(at, c.ref_lost, 0);
        if (c.with_fb) text << " " << pulse(at, c.lost, c.delay);
        text << " " << pulse(at, c.receiver_slip ? 3 : -1, -20 * ps) << " 0.55\n";
    }
    return text.str();
}

void test_survival() {
    // periods of the chirp, cycle k after the first lasting 3.0 ns x 0.94^(k - 1)
    auto period = [](int k) { return k == 0 ? 4.0e-9 : 3.0e-9 * std::pow(0.94, k - 1); };

    ChirpCase lost;
    lost.lost = 9;
    auto result = fit::pulse_survival(wave(chirp_record(lost)), vdd, 2.1e-9);
    check(result.lost, "a lost pulse is found");
    near(result.period, period(8), 2 * ps, "the shortest period passed is the one before the loss");
    near(result.delay, 2.0e-9, 1 * ps, "delay of the first edge");

    ChirpCase early = lost;
    early.lost = 4;
    near(fit::pulse_survival(wave(chirp_record(early)), vdd, 2.1e-9).period, period(3), 2 * ps,
         "an earlier loss gives a longer period");

    ChirpCase second = lost;
    second.lost = 1;
    result = fit::pulse_survival(wave(chirp_record(second)), vdd, 2.1e-9);
    check(result.lost, "a loss at the second pulse is found");
    near(result.period, period(0), 2 * ps, "a loss at the second pulse leaves the first period");

    ChirpCase kept;
    result = fit::pulse_survival(wave(chirp_record(kept)), vdd, 2.1e-9);
    check(!result.lost, "a line that keeps every pulse loses none");
    near(result.period, period(18), 2 * ps, "the record's shortest whole period when none is lost");
    check(result.receiver_edges == 20 && result.ref_edges == 20, "every edge counted at ref and the receiver");

    ChirpCase ref_first = kept;
    ref_first.ref_lost = 12;
    ref_first.lost = 12;
    result = fit::pulse_survival(wave(chirp_record(ref_first)), vdd, 2.1e-9);
    check(!result.lost, "a loss at ref ends the record without a loss at fb");

    ChirpCase slow = lost;
    slow.delay = 3.3e-9;
    throws([&] { fit::pulse_survival(wave(chirp_record(slow)), vdd, 2.1e-9); },
           "a first fb edge far from the expected delay");
    ChirpCase slip = kept;
    slip.receiver_slip = true;
    check(fit::pulse_survival(wave(chirp_record(slip)), vdd, 2.1e-9).receiver_edges < 20,
          "a receiver clock that loses pulses counts fewer edges");
    ChirpCase no_fb = kept;
    no_fb.with_fb = false;
    throws([&] { fit::pulse_survival(wave(chirp_record(no_fb)), vdd, 2.1e-9); }, "a record without fb");
    ChirpCase none = kept;
    none.lost = 0;
    throws([&] { fit::pulse_survival(wave(chirp_record(none)), vdd, 2.1e-9); }, "fb without a rising edge");
}

void test_area(const std::string& cases) {
    auto netlist = fit::read_netlist({cases + "/model_fit_area.spice"});
    near(fit::device_area(netlist, "pair"), 104.5, 1e-9, "nfet, mim and resistor area");
    near(fit::device_area(netlist, "doubled"), 0.3, 1e-9, "m multiplies a device");
    auto counts = fit::leaf_counts(netlist, "top", {"pair", "doubled"});
    check(counts["pair"] == 3, "pair counted through the middle level");
    check(counts["doubled"] == 1, "doubled counted once");
    throws([&] { fit::leaf_counts(netlist, "top", {"pair", "absent"}); }, "a leaf that is not instantiated");
    throws([&] { fit::device_area(netlist, "absent"); }, "a cell that is not defined");
    throws([] { fit::read_netlist({"/nonexistent/cells.spice"}); }, "a missing netlist");
}

void test_figures(const std::string& folder) {
    std::string path = folder + "/figures.log";
    std::ofstream(path) << "guard_early_ps = 130.2\nguard_late_ps = 8x7\ntk = 1\ntk = 2\n";
    auto figures = fit::read_figures(path);
    near(fit::figure(figures, "guard_early_ps", "log"), 130.2, 1e-9, "figure read");
    throws([&] { fit::figure(figures, "guard_late_ps", "log"); }, "garbled number");
    throws([&] { fit::figure(figures, "tk", "log"); }, "repeated name");
    throws([&] { fit::figure(figures, "pfd_reset_ps", "log"); }, "missing name");
    throws([&] { fit::read_figures(folder + "/absent.log"); }, "missing log");
}

void test_pump_scales(const std::string& folder) {
    std::string path = folder + "/pump.log";
    auto write = [&](const std::string& base, const std::string& on1) {
        std::ofstream log(path);
        log << "pump_dc_base_ua = " << base << "\n";
        for (int band = 0; band < 2; ++band) {
            log << "pump_dc_bypass_ua_" << band << " = " << (band == 0 ? 100 : 60) << "\n";
            log << "pump_dc_on_ua_" << band << " = " << (band == 0 ? "150" : on1) << "\n";
        }
    };
    write("60", "72");
    auto scales = fit::pump_scales(fit::read_figures(path), 2, "log");
    check(scales.bypass.size() == 2 && scales.on.size() == 2, "one scale a band and state");
    near(scales.bypass[0], 100.0 / 60, 1e-9, "band 0 bypassed over the base");
    near(scales.on[0], 2.5, 1e-9, "band 0 on over the base");
    near(scales.bypass[1], 1, 1e-9, "band 1 bypassed at the base");
    near(scales.on[1], 1.2, 1e-9, "band 1 on over the base");
    throws([&] { fit::pump_scales(fit::read_figures(path), 3, "log"); }, "a band without figures");
    write("0", "72");
    throws([&] { fit::pump_scales(fit::read_figures(path), 2, "log"); }, "zero base current");
    write("60", "-72");
    throws([&] { fit::pump_scales(fit::read_figures(path), 2, "log"); }, "negative current");
    write("60", "7z");
    throws([&] { fit::pump_scales(fit::read_figures(path), 2, "log"); }, "garbled current");
}

void test_tool(const std::string& tool, const std::string& folder) {
    std::string flags = " --corner tt --vdd 1.8 --period 1.25e-9 --charge 1e-14 --cycle 5 --transfers 6 --cells pair"
                        " --netlist tests/cases/model_fit_area.spice --top top --out " + folder + "/fit.txt";
    auto empty = run(tool, folder + "/empty" + flags);
    check(empty.status != 0, "a folder without the decks' output fails");
    std::ifstream written(folder + "/fit.txt");
    check(!written, "no fit file is left after a failure");

    std::ofstream(folder + "/line.log") << "line_points = seven\n";
    auto garbled = run(tool, folder + flags);
    check(garbled.status != 0, "a garbled grid size fails");
    auto unknown = run(tool, folder + flags + " --speed 2");
    check(unknown.status != 0, "an unknown option fails");
    auto missing = run(tool, folder + " --corner tt");
    check(missing.status != 0, "missing options fail");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::printf("usage: model_fit_test MODEL_FIT FOLDER\n");
        return 2;
    }
    test_line_delay();
    test_line_lag();
    test_charge();
    test_reset_overlap();
    test_reset();
    test_canceller();
    test_window();
    test_divider();
    test_survival();
    test_area("tests/cases");
    test_figures(argv[2]);
    test_pump_scales(argv[2]);
    test_tool(argv[1], argv[2]);
    return finish("model_fit_test");
}
