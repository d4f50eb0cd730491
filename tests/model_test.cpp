#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <memory>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "../model/figures.hpp"
#include "../model/fit.hpp"
#include "../model/loop.hpp"
#include "check.hpp"

namespace {

std::string fit_text;

std::string slurp(const std::string& path) {
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

strobe::Fit parse(const std::string& text) {
    std::istringstream input(text);
    return strobe::parse_fit(input, "case");
}

void refused(const std::string& text, const std::string& what) {
    try {
        parse(text);
        check(false, what + ": accepted");
    } catch (const strobe::FitError& error) {
        check(true, what);
    }
}

// the good file with the line that starts with key replaced
std::string replaced(const std::string& key, const std::string& line) {
    std::regex pattern("(^|\n)" + std::regex_replace(key, std::regex("\\."), "\\.") + " =[^\n]*");
    std::string result = std::regex_replace(fit_text, pattern, line.empty() ? "$1" : "$1" + line);
    check(result != fit_text, "mutation of " + key + " applies");
    return result;
}

// fit text with every line delay scaled
std::string scaled_line(double factor) {
    std::regex line_key("(line\\.delay_ns\\.b[0-7] =)([^\n]*)");
    std::string out;
    std::size_t last = 0;
    for (auto it = std::sregex_iterator(fit_text.begin(), fit_text.end(), line_key); it != std::sregex_iterator(); ++it) {
        out += fit_text.substr(last, it->position() - last) + (*it)[1].str();
        std::istringstream values((*it)[2].str());
        double value;
        while (values >> value) out += " " + std::to_string(factor * value);
        last = it->position() + it->length();
    }
    return out + fit_text.substr(last);
}

void test_fit_reader() {
    auto fit = parse(fit_text);
    check(fit.corner == "tt", "corner read");
    check(fit.line_vctl_v.size() == 9, "line grid of 9 points");
    near(fit.line_delay_ns[7][1], 3.7781, 1e-9, "band 7 delay at 0.55 V");
    near(fit.pump_up_ua[4], 76.9, 1e-9, "pump up current at 0.85 V");
    near(fit.cap_on_pf, 0.8, 1e-12, "capacitance with the canceller on");
    check(fit.div8_ratio == 8, "divider ratio");
    check(fit.area_um2.size() == strobe::leaf_cells.size(), "one area a leaf");
    near(fit.area_um2.at("canceller"), 768.0, 1e-9, "canceller area");
    near(fit.block_area_um2, 1993.0, 1e-9, "block area");

    near(fit.pump_scale(1, false), 1, 1e-12, "pump scale bypassed");
    near(fit.pump_scale(6, true), 1, 1e-12, "pump scale with the canceller on");
    try {
        fit.pump_scale(8, false);
        check(false, "pump scale of band 8 accepted");
    } catch (const strobe::FitError&) {
        check(true, "pump scale of band 8 refused");
    }
    auto scaled = parse(replaced("pump.scale_on", "pump.scale_on = 2.4 2.4 1.6 1.6 1.2 1.2 1.2 1.2"));
    near(scaled.pump_scale(0, true), 2.4, 1e-12, "band 0 scale with the canceller on");
    near(scaled.pump_scale(4, true), 1.2, 1e-12, "band 4 scale with the canceller on");
    near(scaled.pump_scale(0, false), 1, 1e-12, "bypassed scale kept apart");
    refused(replaced("pump.scale_on", ""), "missing pump scale");
    refused(replaced("pump.scale_bypass", "pump.scale_bypass = 1 1 1 1 1 1 1"), "pump scale one band short");
    refused(replaced("pump.scale_bypass", "pump.scale_bypass = 1 1 0 1 1 1 1 1"), "zero pump scale");
    refused(replaced("pump.dn_ua", ""), "missing key");
    refused(fit_text + "pfd.reset_ps = 170\n", "repeated key");
    refused(fit_text + "pfd.reset_width_ps = 170\n", "unknown key");
    refused(replaced("guard.late_ps", "guard.late_ps = 1O5"), "garbled number");
    refused(replaced("guard.late_ps", "guard.late_ps = 105ps"), "number with a unit glued on");
    refused(replaced("guard.late_ps", "guard.late_ps = nan"), "not-a-number");
    refused(replaced("guard.late_ps", "guard.late_ps ="), "key without a value");
    refused(replaced("guard.late_ps", "guard.late_ps 105"), "line without an equals sign");
    refused(replaced("pfd.reset_ps", "pfd.reset_ps = 180 190"), "two values for a scalar");
    refused(replaced("pump.up_ua", "pump.up_ua = 56.6 61.9 67.0 72.0 76.9 81.7 86.4 91.0"), "list one short");
    refused(replaced("line.delay_ns.b3", "line.delay_ns.b3 = 2.2646 2.0725 1.9138 1.7805 1.6669 1.5690 1.4838 1.4088 1.3425 1.3"),
            "list one long");
    refused(replaced("line.vctl_v", "line.vctl_v = 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.25 1.15"), "grid not ascending");
    refused(replaced("line.vctl_v", "line.vctl_v = 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35"),
            "grid that stops at the window");
    refused(replaced("area.block_um2", "area.block_um2 = 2093.0"), "block area not the sum of the leaves");
    refused(replaced("window.margin_high_v", "window.margin_high_v = 0.58"), "window thresholds out of order");
    refused("", "empty file");

    try {
        strobe::read_fit("tests/cases/no_such_fit.txt");
        check(false, "missing file accepted");
    } catch (const strobe::FitError&) {
        check(true, "missing file refused");
    }

    near(fit.lag_long_ns(0.825), 2.4, 1e-12, "bias lag at a level of the fit");
    near(fit.lag_long_ns(0.725), 2.3, 1e-12, "bias lag between levels");
    near(fit.lag_long_ns(0.3), 2.2, 1e-12, "bias lag held below the lowest level");
    near(fit.lag_short_ns(1.2), 0.6, 1e-12, "shorter bias lag held above the highest level");
    refused(replaced("line.lag_long_ns", ""), "missing bias lag");
    refused(replaced("line.lag_long_ns", "line.lag_long_ns = 2.2 2.4"), "bias lag one level short");
    refused(replaced("line.lag_short_ns", "line.lag_short_ns = 0.7 -0.7 0.6"), "negative bias lag");
    refused(replaced("line.lag_short_ns", "line.lag_short_ns = 0.7 2.5 0.6"), "shorter lag over the longer");

    near(fit.residue_share(0.55, 1), 1 - 0.78 / 0.95, 1e-12, "residue share at the window's low end");
    near(fit.settled_gain(0.85, 1), 0.935, 1e-12, "settled gain between the window ends");
    near(fit.charge_gain(0.8, 2.8), 0.56, 1e-12, "charge gain with fifteen units");
    near(fit.charge_gain(0.8, 5.0), 0.56, 1e-12, "charge gain held beyond fifteen units");
    near(fit.charge_gain(0.8, 1.9), 0.5 * (0.56 + 0.78 - 0.2 * 0.25 / 0.6), 1e-12, "charge gain between five and fifteen units");
    refused(replaced("canceller.full_pump_scale", "canceller.full_pump_scale = 1"), "fifteen units no stronger than five");
    refused(replaced("canceller.full_settled_gain", ""), "missing settled gain with fifteen units");
    refused(replaced("canceller.settled_gain", ""), "missing settled gain");
    refused(replaced("canceller.settled_gain", "canceller.settled_gain = 0.95 0"), "settled gain of zero");
    auto prompt = parse(replaced("canceller.settled_gain", "canceller.settled_gain = 0.7 0.5"));
    near(prompt.residue_share(0.55, 1), 0, 1e-12, "no residue where the settled gain is below the first");

    auto commented = parse("# header only\n\n" + fit_text + "   # trailing comment\n");
    near(commented.pfd_reset_ps, 180, 1e-12, "comments and blank lines skipped");
}

void test_interpolation() {
    std::vector<double> x = {0, 1, 3};
    std::vector<double> y = {10, 20, 0};
    using strobe::Ends;
    near(strobe::interpolate(x, y, 0.5, Ends::extend), 15, 1e-12, "inside the first segment");
    near(strobe::interpolate(x, y, 2, Ends::extend), 10, 1e-12, "inside the second segment");
    near(strobe::interpolate(x, y, 1, Ends::clamp), 20, 1e-12, "on a grid point");
    near(strobe::interpolate(x, y, -1, Ends::extend), 0, 1e-12, "extended below the grid");
    near(strobe::interpolate(x, y, 4, Ends::extend), -10, 1e-12, "extended above the grid");
    near(strobe::interpolate(x, y, -1, Ends::clamp), 10, 1e-12, "clamped below the grid");
    near(strobe::interpolate(x, y, 4, Ends::clamp), 0, 1e-12, "clamped above the grid");
    near(strobe::slope(x, y, 2.5), -10, 1e-12, "slope of the second segment");

    // x^3 on 0 to 3: the tangent at 2 is the mean of the secants, 13, and the one at 1, the mean
    // 4, is cut to 3 * 4 / sqrt(17) so that the first segment does not overshoot
    std::vector<double> cube_x = {0, 1, 2, 3}, cube_y = {0, 1, 8, 27};
    double cut = 12 / std::sqrt(17.0);
    near(strobe::monotone_cubic(cube_x, cube_y, 2).value, 8, 1e-12, "monotone cubic on a grid point");
    near(strobe::monotone_cubic(cube_x, cube_y, 2).slope, 13, 1e-12, "slope at a grid point");
    near(strobe::monotone_cubic(cube_x, cube_y, 1).slope, cut, 1e-12, "slope cut against overshoot");
    near(strobe::monotone_cubic(cube_x, cube_y, 1.5).value, 4.5 + 0.125 * (cut - 13), 1e-12,
         "monotone cubic between points");
    near(strobe::monotone_cubic(cube_x, cube_y, 1.5).slope, 10.5 - 0.25 * (cut + 13), 1e-12,
         "slope of the monotone cubic");
    near(strobe::monotone_cubic(cube_x, cube_y, 4).value, 46, 1e-12, "straight beyond the grid");
    std::vector<double> stair = {0, 0, 1, 1};
    for (double at : {1.1, 1.5, 1.9}) {
        double value = strobe::monotone_cubic(cube_x, stair, at).value;
        check(value >= 0 && value <= 1, "a step between flat segments does not overshoot at " + std::to_string(at));
    }
    near(strobe::monotone_cubic(cube_x, stair, 0.5).value, 0, 1e-12, "flat where the points are level");

    auto fit = parse(fit_text);
    near(fit.delay_ns(1, 0.85), 1.2346, 1e-12, "line delay on a grid point");
    double between = fit.delay_ns(1, 0.90);
    check(between < 1.2346 && between > 1.1621 && std::fabs(between - 0.5 * (1.2346 + 1.1621)) < 2e-3,
          "line delay between grid points: " + std::to_string(between));
    near(fit.delay_ns(0, 1.35), 0.8557 - (0.8980 - 0.8557), 1e-9, "line extended above its grid");
    near(fit.delay_ns(7, 0.35), 4.1283 + (4.1283 - 3.7781), 1e-9, "line extended below its grid");
    check(fit.delay_ns(0, 5.0) > 0, "line delay stays positive far above the grid");
    near(fit.kdl_ns_per_v(1, 0.85), 0.5 * (1.3187 - 1.1621) / 0.1, 1e-9, "delay gain is positive for a falling delay");
    near(fit.up_ua(0.2), 56.6, 1e-9, "pump clamped below its grid");
    near(fit.dn_ua(2.0), 91.4, 1e-9, "pump clamped above its grid");
    near(fit.charge_gain(0.85, 1), 0.68, 1e-9, "charge gain at mid-window");
    near(fit.pedestal_fc(0.40), 0.50, 1e-9, "pedestal clamped below its grid");
    double vctl = fit.vctl_for_delay(1, 1.25);
    near(fit.delay_ns(1, vctl), 1.25, 1e-9, "vctl search hits the delay");
    check(vctl > 0.75 && vctl < 0.85, "band 1 holds 1.25 ns near 0.8 V");
    check(std::isnan(fit.vctl_for_delay(0, 2.5)), "band 0 cannot hold 2.5 ns");
}

// the leaves of the fit are those of signoff/dll.toml
void test_leaf_list(const std::string& config) {
    std::string text = slurp(config);
    auto library = text.find("[library]");
    auto cells = text.find("cells", library);
    auto open = text.find('[', cells);
    auto close = text.find(']', open);
    check(library != std::string::npos && cells != std::string::npos && close != std::string::npos,
          "library cells found in " + config);
    std::vector<std::string> names;
    std::regex quoted("\"([a-z0-9_]+)\"");
    std::string list = text.substr(open, close - open);
    for (std::sregex_iterator it(list.begin(), list.end(), quoted), end; it != end; ++it)
        names.push_back((*it)[1]);
    check(names == strobe::leaf_cells, "area keys follow the library cells of " + config);
}


void test_decay_gain() {
    std::vector<double> rising, falling;
    for (int k = 0; k < 200; ++k) {
        rising.push_back(0.005 + 0.030 * std::pow(0.9, k));
        falling.push_back(-0.002 - 0.040 * std::pow(0.95, k));
    }
    near(strobe::decay_gain(rising, 0.005), 0.10, 1e-9, "decay of a late step");
    near(strobe::decay_gain(falling, -0.002), 0.05, 1e-9, "decay of an early step");

    auto refused_decay = [](const std::vector<double>& error, const std::string& what) {
        try {
            strobe::decay_gain(error, 0);
            check(false, what + ": accepted");
        } catch (const strobe::FigureError&) {
            check(true, what);
        }
    };
    refused_decay(std::vector<double>(50, 0.0), "no step");
    refused_decay({0.03, 0.02, 0.01}, "too few cycles");
    std::vector<double> fast, ringing;
    for (int k = 0; k < 20; ++k) {
        fast.push_back(0.001 + 0.050 * std::pow(0.3, k));
        ringing.push_back(-0.040 * std::pow(-0.2, k));
    }
    near(strobe::decay_gain(fast, 0.001), 0.7, 1e-9, "decay within a few cycles");
    near(strobe::decay_gain(ringing, 0), 1.2, 1e-9, "decay that overshoots");
    std::vector<double> growing;
    for (int k = 0; k < 50; ++k) growing.push_back(0.001 * std::pow(1.1, k));
    refused_decay(growing, "a growing error");
    auto broken = rising;
    broken[10] = NAN;
    refused_decay(broken, "a missing sample");
}

// line held at band 1 and 0.85 V (a grid point, 1.2346 ns) with the pump off
struct Held {
    strobe::Fit fit;
    std::unique_ptr<strobe::Loop> loop;

    Held(const strobe::Fit& source, double period_ns, bool armed) : fit(source) {
        strobe::Start start;
        start.frequency_hz = 1e9 / period_ns;
        start.vctl_v = 0.85;
        loop = std::make_unique<strobe::Loop>(fit, start);
        loop->set_override(strobe::Override{1, armed, false, false});
        loop->set_drift([](double) { return strobe::Drift{1, 0}; });
        loop->set_vctl(0.85);
    }
};

void test_guard() {
    auto fit = parse(fit_text);
    const double delay = 1.2346;
    struct Case {
        double ratio;
        std::vector<int> codes;
        const char* name;
    };
    for (const auto& item : std::vector<Case>{{0.5, {0b000000}, "D = 0.5 T"},
                                              {1.0, {0b000111}, "D = T"},
                                              {1.3, {0b000110}, "D = 1.3 T"},
                                              {2.0, {0b001001, 0b011011}, "D = 2 T"}}) {
        Held held(fit, delay / item.ratio, false);
        held.loop->run_cycles(40);
        near(held.loop->delay_ns(), delay, 1e-9, std::string("line held for ") + item.name);
        int coarse = held.loop->guard().coarse;
        check(std::find(item.codes.begin(), item.codes.end(), coarse) != item.codes.end(),
              std::string("coarse code at ") + item.name + ": got " + std::to_string(coarse));
        if (item.ratio == 1.0) check(!held.loop->guard().early && !held.loop->guard().late, "neither early nor late at D = T");
    }

    // fb 150 ps late, then 150 ps early, against windows of 100 and 105 ps
    Held late(fit, delay - 0.150, false);
    late.loop->run_cycles(40);
    check(late.loop->guard().late && !late.loop->guard().early, "fb late by 150 ps reads late");
    Held early(fit, delay + 0.150, false);
    early.loop->run_cycles(40);
    check(early.loop->guard().early && !early.loop->guard().late, "fb early by 150 ps reads early");
    Held inside(fit, delay - 0.090, false);
    inside.loop->run_cycles(40);
    check(!inside.loop->guard().late && !inside.loop->guard().early, "fb late by 90 ps reads neither");
}

struct Pulses {
    std::vector<double> up, dn;
    char first = 0;
};

// widths of the UP and DN pulses after arm rises
Pulses watch_pfd(strobe::Loop& loop, long cycles) {
    Pulses pulses;
    bool up = loop.up(), dn = loop.dn();
    double up_since = 0, dn_since = 0;
    loop.run_until(
        [&](const strobe::Loop& l) {
            if (l.up() != up) {
                if (l.up()) {
                    up_since = l.time_ns();
                    if (!pulses.first) pulses.first = 'u';
                } else {
                    pulses.up.push_back(l.time_ns() - up_since);
                }
                up = l.up();
            }
            if (l.dn() != dn) {
                if (l.dn()) {
                    dn_since = l.time_ns();
                    if (!pulses.first) pulses.first = 'd';
                } else {
                    pulses.dn.push_back(l.time_ns() - dn_since);
                }
                dn = l.dn();
            }
            return false;
        },
        cycles);
    return pulses;
}

void test_pfd() {
    auto fit = parse(fit_text);
    const double delay = 1.2346;
    for (double skew : {+0.030, -0.030}) {
        std::string name = skew > 0 ? "fb late by 30 ps" : "fb early by 30 ps";
        Held held(fit, delay - skew, false);
        held.loop->run_cycles(20);
        check(!held.loop->up() && !held.loop->dn(), name + ": both flops clear while arm is low");
        held.loop->set_override(strobe::Override{1, true, false, false});
        auto pulses = watch_pfd(*held.loop, 20);
        check(pulses.first == 'd', name + ": DN is released first after arm rises");
        check(pulses.up.size() >= 15 && pulses.dn.size() >= 15, name + ": one pulse pair a cycle");
        if (pulses.up.size() < 15 || pulses.dn.size() < 15) continue;
        double up = pulses.up.back() * 1e3, dn = pulses.dn.back() * 1e3;
        near(up, skew > 0 ? 210 : 180, 0.5, name + ": UP width in ps");
        near(dn, skew > 0 ? 180 : 210, 0.5, name + ": DN width in ps");
        // the first DN pulse runs from fb to the next ref edge
        double gap = skew > 0 ? delay - 2 * skew : -skew;
        near(pulses.dn.front() * 1e3, (gap + 0.180) * 1e3, 0.5, name + ": first DN pulse in ps");
    }
}


// vctl step of one pulse against Q(e) of the fit, vctl sampled 0.35 T after each ref edge, with
// a canceller that delivers each packet at its first transfer
void test_charge(const std::string& text) {
    auto fit = parse(text);
    fit.canceller_settled_gain = fit.canceller_charge_gain;
    fit.canceller_full_settled_gain = fit.canceller_full_charge_gain;
    const double delay = 1.2346;
    for (bool canceller : {false, true})
        for (double skew : {+0.050, -0.050}) {
            std::string name = std::string(canceller ? "canceller on" : "bypassed") + (skew > 0 ? ", fb late" : ", fb early");
            strobe::Start start;
            start.frequency_hz = 1e9 / (delay - skew);
            start.vctl_v = 0.85;
            strobe::Loop loop(fit, start);
            loop.set_override(strobe::Override{1, true, canceller, false});
            loop.run_cycles(4);
            check(loop.canceller_on() == canceller, name + ": canceller state taken on tap7");
            loop.set_vctl(0.85);
            loop.run_cycles(2);

            std::vector<double> vctl, error;
            for (int i = 0; i < 4; ++i) {
                loop.run_cycles(1);
                loop.run_ns(0.35 * loop.period_ns());
                vctl.push_back(loop.vctl_v());
                error.push_back(loop.error_ns());
            }
            // The canceller passes a pulse on at the end of phase 4, after the next sample.
            double e = canceller ? error[1] : error[2];
            double v = vctl[1];
            check((e > 0) == (skew > 0) && std::fabs(e) > 0.02, name + ": phase error seen " + std::to_string(e));
            double charge = (fit.zero_skew_fc(v) + (e > 0 ? fit.up_ua(v) : fit.dn_ua(v)) * e) * fit.pump_scale(1, canceller);
            double first = fit.charge_gain(v, fit.pump_scale(1, true));
            double expected = canceller ? (first * charge + fit.pedestal_fc(v)) / fit.cap_on_pf
                                        : charge / fit.cap_bypass_pf;
            double step = (vctl[2] - vctl[1]) * 1e3;
            check((step > 0) == (skew > 0), name + ": vctl moves " + (skew > 0 ? "up" : "down"));
            near(step, expected, 0.01 * std::fabs(expected), name + ": vctl step in mV");
        }
}

// The same pulse every cycle with vctl held: the canceller's step grows from the first share of
// the charge to the settled share as the residues of earlier packets arrive.
void test_residue(const std::string& text) {
    auto fit = parse(text);
    const double delay = 1.2346, skew = 0.050, vctl = 0.85;
    strobe::Start start;
    start.frequency_hz = 1e9 / (delay - skew);
    start.vctl_v = vctl;
    strobe::Loop loop(fit, start);
    loop.set_override(strobe::Override{1, true, true, false});
    loop.run_cycles(4);
    loop.set_vctl(vctl);

    std::vector<double> steps;
    for (int i = 0; i < 24; ++i) {
        loop.run_cycles(1);
        loop.run_ns(0.95 * loop.period_ns());
        steps.push_back((loop.vctl_v() - vctl) * 1e3);
        loop.set_vctl(vctl);
    }
    double e = loop.error_ns();
    double charge = (fit.zero_skew_fc(vctl) + fit.up_ua(vctl) * e) * fit.pump_scale(1, true);
    double scale = fit.pump_scale(1, true);
    double settled = (fit.settled_gain(vctl, scale) * charge + fit.pedestal_fc(vctl)) / fit.cap_on_pf;
    double first = (fit.charge_gain(vctl, scale) * charge + fit.pedestal_fc(vctl)) / fit.cap_on_pf;
    near(steps.back(), settled, 0.005 * settled, "steady step with the canceller's residues in mV");
    check(steps.back() > 1.2 * first, "the residues add to the first share: " + std::to_string(steps.back()) +
                                          " mV against " + std::to_string(first) + " mV");
}

void test_port() {
    auto fit = parse(fit_text);
    strobe::Loop loop(fit);
    loop.reset();
    check(loop.read(strobe::reg::rcode) == 16, "RCODE resets to 16");
    check(loop.read(strobe::reg::timing) == 0xf8, "TIMING resets to 0xf8");
    loop.write(strobe::reg::wcode, 37);
    check(loop.read(strobe::reg::wcode) == 37, "WCODE written and read back");
    check(loop.status() == 0, "STATUS clear in IDLE");
    check(!loop.logic().arm && !loop.logic().line_reset, "IDLE leaves arm and line_reset low");
    loop.stop_clock();
    loop.run_cycles(20);
    try {
        loop.write(strobe::reg::wcode, 5);
        check(false, "a write with the clock stopped returns");
    } catch (const std::runtime_error&) {
        check(true, "a write with the clock stopped throws");
    }
}

void test_lock_800() {
    auto fit = parse(fit_text);
    auto run = strobe::cold_start(fit, 800e6, 0, false);
    check(run.locked && !run.cal_fail, "cold start at 800 MHz locks with the logic's flag");
    check(run.lock_time_us > 0.3 && run.lock_time_us < 20, "lock at 800 MHz within 20 us: " + std::to_string(run.lock_time_us));
    near(run.delay_ns / run.period_ns, 1.0, 0.04, "locked D near T at 800 MHz");
    check(std::fabs(run.settled_error_ps) < 50, "settled error inside 50 ps: " + std::to_string(run.settled_error_ps));
    check(!run.harmonic, "no harmonic at 800 MHz");

    auto bypassed = strobe::cold_start(fit, 800e6, 3, true);
    check(bypassed.locked, "bypassed cold start at 800 MHz locks");
    // static error bypassed: zero-skew charge against the UP current
    double vctl = fit.vctl_for_delay(bypassed.band, bypassed.period_ns);
    near(bypassed.settled_error_ps, -fit.zero_skew_fc(vctl) / fit.up_ua(vctl) * 1e3, 1.0, "bypassed static error");
}

// the fit with the bias lag removed, for figures of a first-order loop
strobe::Fit without_lag() {
    auto fit = parse(fit_text);
    fit.line_lag_short_ns.assign(fit.line_lag_short_ns.size(), 0.0);
    fit.line_lag_long_ns.assign(fit.line_lag_long_ns.size(), 0.0);
    return fit;
}

// The decay of a first-order loop is its gain a, so the canceller here delivers each packet at
// its first transfer; the residue's own test is test_residue.
void test_gain() {
    auto fit = without_lag();
    fit.canceller_settled_gain = fit.canceller_charge_gain;
    fit.canceller_full_settled_gain = fit.canceller_full_charge_gain;
    for (bool canceller : {false, true})
        for (int band : {0, 1}) {
            auto gain = strobe::measure_gain(fit, band, 800e6, canceller);
            std::string name = std::string("a at 800 MHz, band ") + std::to_string(band) + (canceller ? ", canceller on" : ", bypassed");
            check(std::fabs(gain.measured / gain.analytic - 1) < 0.10,
                  name + ": measured " + std::to_string(gain.measured) + ", analytic " + std::to_string(gain.analytic));
        }
    auto bypassed = strobe::measure_gain(fit, 1, 800e6, false);
    check(bypassed.measured > 0.04 && bypassed.measured < 0.08, "a bypassed near 0.06 at 800 MHz");
    try {
        strobe::measure_gain(fit, 0, 400e6, false);
        check(false, "band 0 at 400 MHz accepted");
    } catch (const strobe::FigureError&) {
        check(true, "band 0 cannot hold 400 MHz");
    }
}

void figure_refused(const std::function<void()>& body, const std::string& what) {
    try {
        body();
        check(false, what + ": accepted");
    } catch (const strobe::FigureError&) {
        check(true, what);
    }
}

void test_overshoot() {
    // a step of 2 ps whose error returns past its settled value by 0.72 ps: 36 %
    std::vector<double> ringing{5, 3, 3.5, 4.5, 5.72, 5.3, 4.9, 5.05, 5};
    near(strobe::overshoot_pct(ringing, 5, 2), 36, 1e-9, "overshoot of a step down");
    std::vector<double> mirrored;
    for (double value : ringing) mirrored.push_back(10 - value);
    near(strobe::overshoot_pct(mirrored, 5, 2), 36, 1e-9, "overshoot of a step up");
    near(strobe::overshoot_pct(ringing, 5, 3), 24, 1e-9, "overshoot against a larger step");
    std::vector<double> smooth{5, 3, 3.5, 4, 4.5, 4.8, 4.95, 5};
    near(strobe::overshoot_pct(smooth, 5, 2), 0, 1e-12, "no overshoot from one side");
    figure_refused([&] { strobe::overshoot_pct({5, 4.5, 5}, 5, 2); }, "a step that never shows");
    figure_refused([&] { strobe::overshoot_pct({5, 3, NAN, 5}, 5, 2); }, "a garbled error sample");
    figure_refused([&] { strobe::overshoot_pct(ringing, 5, -2); }, "a negative step");
}

// first-order tracking D_k = D_(k-1) + a (D_final - D_(k-1)): -3 dB where cos w = 1 - a^2 / (2 (1 - a))
void test_tracking_bandwidth() {
    for (double a : {0.1, 0.05}) {
        std::vector<double> delay{1.25};
        for (int k = 0; k < 1500; ++k) delay.push_back(delay.back() + a * (1.26875 - delay.back()));
        double expected = std::acos(1 - a * a / (2 * (1 - a))) / (2 * M_PI);
        near(strobe::tracking_bandwidth(delay), expected, 0.01 * expected,
             "bandwidth of a first-order step response, a = " + std::to_string(a));
    }
    std::vector<double> falling{1.25};
    for (int k = 0; k < 1500; ++k) falling.push_back(falling.back() + 0.1 * (1.23 - falling.back()));
    near(strobe::tracking_bandwidth(falling), 0.016783, 2e-4, "a step down gives the same bandwidth");
    figure_refused([&] { strobe::tracking_bandwidth(std::vector<double>(100, 1.25)); }, "a delay that never moves");
    figure_refused([&] { strobe::tracking_bandwidth({1.25, 1.26, 1.27}); }, "too short a response");
}

void test_period_step() {
    auto first_order = strobe::period_step(without_lag(), 1, 800e6, true);
    check(!first_order.outside_window, "period step at band 1, 800 MHz settles inside the window");
    check(first_order.overshoot_pct < 1, "a loop without the bias lag hardly overshoots: " +
                                             std::to_string(first_order.overshoot_pct) + " %");
    auto gain = strobe::measure_gain(without_lag(), 1, 800e6, true);
    near(first_order.bandwidth_ratio, gain.measured / (2 * M_PI), 0.15 * gain.measured / (2 * M_PI),
         "without the lag the period step's bandwidth is a / 2 pi");
    // a first-order loop is inside 10 % after ln 0.1 / ln (1 - a) cycles, within three cycles of delay
    double cycles = std::log(0.1) / std::log(1 - gain.measured);
    double period_after = 1.25 * 1.015;
    check(first_order.settle_ns > cycles * period_after && first_order.settle_ns < (cycles + 3) * period_after,
          "first-order settling " + std::to_string(first_order.settle_ns) + " ns against " +
              std::to_string(cycles * period_after) + " ns from its gain");

    // the lag five times the fit's puts several cycles between pump and delay
    auto slow = parse(fit_text);
    for (auto& lag : slow.line_lag_short_ns) lag *= 5;
    for (auto& lag : slow.line_lag_long_ns) lag *= 5;
    auto lagging = strobe::period_step(slow, 1, 800e6, true);
    check(lagging.overshoot_pct > first_order.overshoot_pct + 5,
          "a longer bias lag overshoots: " + std::to_string(lagging.overshoot_pct) + " %");
    figure_refused([&] { strobe::period_step(parse(fit_text), 1, 800e6, true, 0.5); }, "a step of half the period");

    // started from a lock point 40 mV above the model's own
    auto own = strobe::period_step(parse(fit_text), 1, 800e6, true);
    auto moved = strobe::period_step(parse(fit_text), 1, 800e6, true, 0.015, own.vctl_v + 0.04);
    near(moved.vctl_v, own.vctl_v + 0.04, 1e-3, "the period step starts from the lock point given");
    auto down = strobe::period_step(parse(fit_text), 1, 800e6, true, -0.015);
    check(!down.outside_window && down.settle_ns > 0, "a step of the period down settles");
    figure_refused([&] { strobe::period_step(parse(fit_text), 1, 800e6, true, 0.015, 1.4); },
                   "a lock point that the band's delay misses by over a fifth");
}

// the loop run's start: TIMING with settle 8 and lock 2, COUNTS with reset 2, CTRL at band 1
strobe::RunStart loop_run_start(double arm_vctl_v) {
    strobe::RunStart start;
    start.period_ns = 1.25;
    start.vctl_v = 1.4;
    start.writes = {{50, strobe::reg::timing, (1 << 4) | 2},
                    {95, strobe::reg::counts, 1},
                    {140, strobe::reg::ctrl, strobe::ctrl::enable | strobe::ctrl::band_override | strobe::ctrl::band(1)}};
    start.arm_vctl_v = arm_vctl_v;
    start.arm_band = 1;
    start.span_ns = 420;
    return start;
}

void test_replay() {
    auto fit = parse(fit_text);
    auto own = strobe::replay_start(fit, loop_run_start(NAN));
    check(own.arm_ns > 160 && own.arm_ns < 200, "arm rises two RESET cycles after the CTRL write is taken: " +
                                                    std::to_string(own.arm_ns) + " ns");
    check(own.band == 1, "the model arms in the written band");
    near(own.reset_vctl_v, fit.line_reset_vctl_v, 0.01, "RESET leaves vctl at the line's reset level");
    near(own.cycles.front().error_ns, fit.delay_ns(1, own.reset_vctl_v) - 1.25, 0.015,
         "first cycle from the delay at the reset level");
    check(own.cycles.front().ref_ns >= own.arm_ns && own.cycles.front().ref_ns < own.arm_ns + 1.25,
          "first cycle is the first ref edge after arm");

    auto set = strobe::replay_start(fit, loop_run_start(1.0));
    near(set.arm_ns, own.arm_ns, 1e-9, "the run's vctl does not move the rise of arm");
    near(set.cycles.front().error_ns, fit.delay_ns(1, 1.0) - 1.25, 0.015, "first cycle from the delay at the run's vctl");

    // the short counts put the canceller's enable after SETTLE 8, DECIDE 8 and LOCKING 2 clk_div cycles
    auto enabled = std::find_if(set.cycles.begin(), set.cycles.end(), [](const strobe::Cycle& c) { return c.logic.cancel_en; });
    check(enabled != set.cycles.end(), "the canceller is enabled within the run");
    if (enabled != set.cycles.end())
        near(enabled->ref_ns - set.arm_ns, 180, 20, "canceller enabled about 18 clk_div cycles after arm");
    check(std::fabs(set.cycles.back().error_ns) < 0.05 && set.cycles.back().logic.locked, "the run ends locked");
    near(set.cycles.back().ref_ns - set.arm_ns, 420, 2.5, "the run goes on for the span after arm");

    auto wrong_band = loop_run_start(NAN);
    wrong_band.arm_band = 2;
    auto unordered = loop_run_start(NAN);
    std::swap(unordered.writes[0], unordered.writes[1]);
    auto never = loop_run_start(NAN);
    never.writes.pop_back();
    for (const auto& [start, what] : {std::pair{wrong_band, "a band other than the run's is refused"},
                                      std::pair{unordered, "register writes out of order are refused"},
                                      std::pair{never, "no CTRL enable, so arm never rises"}}) {
        try {
            strobe::replay_start(fit, start);
            check(false, what);
        } catch (const strobe::FigureError&) {
            check(true, what);
        }
    }
}

// band whose lock point lies nearest mid-window, as the loop bench chooses it
int bench_band(const strobe::Fit& fit, double period_ns) {
    double middle = (fit.window_low_v + fit.window_high_v) / 2;
    int chosen = -1;
    double nearest = 1e9;
    for (int band : strobe::bands_holding(fit, period_ns)) {
        double distance = std::fabs(fit.vctl_for_delay(band, period_ns) - middle);
        if (distance < nearest) {
            nearest = distance;
            chosen = band;
        }
    }
    return chosen;
}

// The loop run's relock from D = 1.1 T, with TIMING at lock count 4 and settle count 4 and then
// CTRL with relock. On transistors it locks before its lock window, the 128 cycles before the
// period step at 470 ns, and its first pump pulse is DN.
void test_relock() {
    auto fit = parse(fit_text);
    const double period = 1.25;
    const double step_ns = 470;
    int band = bench_band(fit, period);
    check(band == 1, "the loop bench's band at 800 MHz: got " + std::to_string(band));
    double late = fit.vctl_for_delay(band, 1.1 * period);
    check(!std::isnan(late), "the band reaches D = 1.1 T");
    if (band < 0 || std::isnan(late)) return;

    strobe::RunStart start;
    start.period_ns = period;
    start.vctl_v = late;
    int relock = strobe::ctrl::enable | strobe::ctrl::band_override | strobe::ctrl::band(band) | strobe::ctrl::relock;
    start.writes = {{50, strobe::reg::timing, (3 << 4) | 1}, {95, strobe::reg::ctrl, relock}};
    start.arm_band = band;
    start.span_ns = step_ns - 95;
    auto replay = strobe::replay_start(fit, start);
    near(replay.reset_vctl_v, late, 1e-3, "relock: vctl held at its preset up to arm");

    // lock and its error through the run's lock window
    double window_ns = step_ns - 128 * period;
    long to_lock = -1;
    bool held = true;
    double worst_ps = 0, worst_delay = 0;
    for (std::size_t k = 0; k < replay.cycles.size() && replay.cycles[k].ref_ns < step_ns; ++k) {
        const auto& cycle = replay.cycles[k];
        if (cycle.logic.locked && to_lock < 0) to_lock = static_cast<long>(k);
        if (cycle.ref_ns < window_ns) continue;
        held = held && cycle.logic.locked;
        worst_ps = std::max(worst_ps, std::fabs(cycle.error_ns) * 1e3);
        worst_delay = std::max(worst_delay, std::fabs(cycle.delay_ns / period - 1));
    }
    long bound = std::lround((window_ns - replay.arm_ns) / period);
    check(to_lock >= 0 && to_lock < bound, "relock: locked within " + std::to_string(bound) + " cycles of arm: after " +
                                               std::to_string(to_lock));
    check(held, "relock: locked through the lock window");
    check(worst_ps < 50, "relock: error inside 50 ps through the lock window: " + std::to_string(worst_ps) + " ps");
    check(worst_delay < 0.1, "relock: delay within a tenth of one period: " + std::to_string(worst_delay));

    // the same start by hand, watched from the rise of arm
    strobe::Start power_up;
    power_up.frequency_hz = 1e9 / period;
    power_up.vctl_v = late;
    strobe::Loop loop(fit, power_up);
    for (const auto& write : start.writes) {
        loop.run_ns(write.time_ns - loop.time_ns());
        loop.post_write(write.address, write.data);
    }
    check(loop.run_until([](const strobe::Loop& l) { return l.logic().arm; }, 4096), "relock: arm rises");
    near(loop.time_ns(), replay.arm_ns, 1e-9, "relock: arm rises as in the replay");
    auto pulses = watch_pfd(loop, 8);
    check(pulses.first == 'd', "relock: the first pump pulse after arm is DN");
}

void test_tool(const std::string& tool, const std::string& fit_path, const std::string& scratch) {
    auto result = run(tool, fit_path);
    check(result.status == 0, "model_run on the typical fit");
    for (const char* name : {"lock_time_us", "bandwidth_ratio", "step_overshoot_max_pct", "harmonic_locks", "lock_failures",
                             "static_phase_error_max_ps", "block_area_um2", "area_canceller_um2"})
        check(!std::isnan(figure(result.output, name)), std::string("model_run prints ") + name);
    near(figure(result.output, "block_area_um2"), 1993.0, 1e-6, "block area passed through");
    check(figure(result.output, "lock_time_us") < 20, "lock time inside the 20 us limit");
    check(figure(result.output, "bandwidth_ratio") > 0.005 && figure(result.output, "bandwidth_ratio") < 0.05,
          "bandwidth ratio between 0.005 and f/20");
    near(figure(result.output, "harmonic_locks"), 0, 0, "no harmonic locks");
    near(figure(result.output, "lock_failures"), 0, 0, "no lock failures");

    check(run(tool, scratch + "/no_such_fit.txt").status != 0, "model_run fails on a missing fit");
    check(run(tool, "").status != 0, "model_run fails without a fit");

    // a line three times too slow: no band holds 800 MHz
    std::string out = scaled_line(3.0);
    std::string slow_path = scratch + "/fit_slow.txt";
    std::ofstream(slow_path) << out;
    auto slow_result = run(tool, slow_path);
    check(slow_result.status != 0, "model_run fails when no band holds the period");
    check(std::isnan(figure(slow_result.output, "bandwidth_ratio")), "and prints no bandwidth ratio");

    std::string garbled_path = scratch + "/fit_garbled.txt";
    std::ofstream(garbled_path) << replaced("pfd.reset_ps", "pfd.reset_ps = 18O");
    check(run(tool, garbled_path).status != 0, "model_run fails on a garbled fit");
}


bool lock(strobe::Loop& loop) {
    loop.reset();
    loop.write(strobe::reg::ctrl, strobe::ctrl::enable);
    return loop.run_until([](const strobe::Loop& l) { return l.logic().locked; }, 20000);
}

double worst_error_ps(strobe::Loop& loop, long cycles) {
    double worst = 0;
    loop.on_cycle([&](const strobe::Cycle& cycle) { worst = std::max(worst, std::fabs(cycle.error_ns) * 1e3); });
    loop.run_cycles(cycles);
    loop.on_cycle(nullptr);
    return worst;
}

void test_tracking() {
    auto fit = parse(fit_text);

    // drift ramp: 4 % slower line and 20 % weaker pump over 8 us
    strobe::Loop drifting(fit);
    check(lock(drifting), "lock before the drift ramp");
    drifting.run_cycles(2000);
    double begin = drifting.time_ns();
    drifting.set_drift([begin](double t) {
        double ramp = std::clamp((t - begin) / 8000.0, 0.0, 1.0);
        return strobe::Drift{1 + 0.04 * ramp, 1 - 0.2 * ramp};
    });
    double vctl = drifting.vctl_v();
    double worst = worst_error_ps(drifting, 12000);
    check(drifting.logic().locked, "still locked after the drift ramp");
    check(worst < 50, "error inside 50 ps through the drift ramp: " + std::to_string(worst));
    check(drifting.vctl_v() > vctl + 0.02, "vctl rises to meet a slower line");

    // frequency step while locked
    strobe::Loop stepped(fit);
    check(lock(stepped), "lock before the frequency step");
    stepped.run_cycles(2000);
    stepped.set_frequency(790e6);
    stepped.run_cycles(2000);
    check(stepped.logic().locked, "locked after a 1.25 % frequency step");
    near(stepped.last_cycle().period_ns, 1e9 / 790e6, 1e-9, "new period in the record");
    check(std::fabs(stepped.error_ns()) < 0.05, "error settled after the frequency step");

    // stopped clock freezes the logic, restart resumes it
    strobe::Loop stopped(fit);
    check(lock(stopped), "lock before the clock stops");
    stopped.stop_clock();
    stopped.run_cycles(10);
    long edges = stopped.logic_cycles();
    double held = stopped.vctl_v();
    stopped.run_cycles(500);
    check(stopped.logic_cycles() == edges, "clk_div stops with the input clock");
    check(stopped.logic().locked, "status frozen while the clock is stopped");
    near(stopped.vctl_v(), held, 1e-12, "vctl held while the clock is stopped");
    stopped.start_clock();
    stopped.run_cycles(100);
    check(stopped.logic_cycles() > edges + 10, "clk_div runs again after the restart");

    // a phase shift of the input reaches the line only through one PFD pulse
    strobe::Loop shifted(fit);
    check(lock(shifted), "lock before the phase shift");
    shifted.run_cycles(2000);
    shifted.shift_phase(0.3);
    shifted.run_cycles(3);
    check(std::fabs(shifted.error_ns()) < 0.05, "error three cycles after a phase shift of the input");

    // reset from TRACK
    strobe::Loop restarted(fit);
    check(lock(restarted), "lock before reset");
    restarted.reset();
    check(!restarted.logic().locked && !restarted.logic().arm, "reset returns the logic to IDLE");
    check(restarted.read(strobe::reg::ctrl) == 0, "reset clears CTRL");
}


// band 0 slower than T at its fastest: the start gate pairs wrongly, the line runs to 2T and
// The tt set passes a pulse while the delay is at most 2.3 periods, so band 7 loses an 800 MHz
// clock at 0.6 V and keeps it at the line reset level.
void test_survival() {
    auto fit = parse(fit_text);
    near(fit.survival_ratio(7, 0.55), 3.7781 / 1.6427, 1e-9, "survival ratio at the low level");
    near(fit.survival_ratio(7, 0.85), 0.5 * (3.7781 / 1.6427 + 2.5683 / 1.1167), 1e-9, "survival ratio between levels");
    near(fit.survival_ratio(7, 0.3), fit.survival_ratio(7, 0.55), 1e-12, "survival ratio held below the lowest level");
    check(!fit.passes(7, 0.6, fit.delay_ns(7, 0.6), 1.25), "band 7 at 0.6 V loses an 800 MHz pulse");
    check(fit.passes(7, 1.15, fit.delay_ns(7, 1.15), 1.25), "band 7 at the line reset level keeps it");
    check(fit.passes(7, 0.6, fit.delay_ns(7, 0.6), 2.5), "band 7 at 0.6 V keeps a 400 MHz pulse");
    check(fit.passes(1, 0.85, fit.delay_ns(1, 0.85), 1.25), "band 1 keeps an 800 MHz pulse");
    refused(replaced("line.survival_period_ns.b4", ""), "missing survival period");
    refused(replaced("line.survival_period_ns.b4", "line.survival_period_ns.b4 = 1.0470 O.7117"), "garbled survival period");
    refused(replaced("line.survival_period_ns.b4", "line.survival_period_ns.b4 = 1.0470"), "survival period one level short");
    refused(replaced("line.survival_period_ns.b4", "line.survival_period_ns.b4 = 1.0470 0"), "zero survival period");
    refused(replaced("line.survival_vctl_v", ""), "missing survival levels");
    refused(replaced("line.survival_vctl_v", "line.survival_vctl_v = 1.15 0.55"), "survival levels not ascending");

    // the model's line, vctl held and the pfd off
    for (int band : {7, 1}) {
        strobe::Start start;
        start.vctl_v = 0.6;
        strobe::Loop loop(fit, start);
        strobe::Override controls;
        controls.band = band;
        controls.arm = false;
        loop.set_override(controls);
        long edges = 0;
        loop.on_cycle([&](const strobe::Cycle&) { ++edges; });
        loop.run_cycles(64);
        if (band == 7)
            check(edges == 0 && loop.lost_pulses() == 64, "band 7 at 0.6 V: no fb edge of 64 cycles, " +
                                                              std::to_string(edges) + " seen");
        else
            check(edges >= 60 && loop.lost_pulses() == 0, "band 1 at 0.6 V: every pulse reaches fb");
    }

    // A band 7 that loses 800 MHz at every vctl stops fb, and the logic restarts at band 0 with
    // fb_lost set.
    auto slow = parse(replaced("line.survival_period_ns.b7", "line.survival_period_ns.b7 = 2.0 2.0"));
    strobe::Loop loop(slow);
    loop.reset();
    check(loop.flags() == 0, "FLAGS clear after reset");
    loop.write(strobe::reg::ctrl, strobe::ctrl::enable | strobe::ctrl::band_override | strobe::ctrl::band(7));
    loop.run_logic_cycles(2);
    long waited = 0;
    while (!(loop.logic().line_reset && loop.logic().band == 0) && waited < 64) {
        loop.run_logic_cycles(1);
        ++waited;
    }
    check(waited < 30, "line reset at band 0 within 30 clk_div cycles of the write: " + std::to_string(waited));
    check(loop.lost_pulses() > 0, "band 7 lost pulses");
    check((loop.flags() & strobe::flags::fb_lost) != 0, "FLAGS.fb_lost set");
    check(!loop.logic().cancel_en, "canceller bypassed in the restart");
}

// the logic reads the harmonic pattern and never locks
void test_harmonic() {
    auto fit = parse(scaled_line(2.0));
    strobe::Loop loop(fit);
    check(!lock(loop), "no lock with band 0 beyond T");
    near(loop.last_cycle().delay_ns / loop.period_ns(), 2.0, 0.1, "line ends near 2T");
    check((loop.status() & strobe::status::harmonic) != 0, "the logic flags the harmonic");
    auto run = strobe::cold_start(fit, 800e6, 0, false);
    check(!run.locked && !run.harmonic, "the start counts as a lock failure, not a harmonic lock");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 5) {
        std::printf("usage: model_test FIT_FILE SIGNOFF_CONFIG MODEL_RUN SCRATCH_FOLDER\n");
        return 2;
    }
    fit_text = slurp(argv[1]);
    check(!fit_text.empty(), std::string("fit file ") + argv[1] + " read");
    test_fit_reader();
    test_interpolation();
    test_leaf_list(argv[2]);
    test_decay_gain();
    test_guard();
    test_pfd();
    test_charge(fit_text);
    test_residue(fit_text);
    {
        std::regex bypass("pump\\.scale_bypass =[^\n]*");
        std::regex on("pump\\.scale_on =[^\n]*");
        std::string text = std::regex_replace(fit_text, bypass, "pump.scale_bypass = 1 1.6 1 1 1 1 1 1");
        text = std::regex_replace(text, on, "pump.scale_on = 1 2.4 1 1 1 1 1 1");
        check(text != fit_text, "band 1 pump scales applied");
        test_charge(text);
    }
    test_port();
    test_lock_800();
    test_gain();
    test_overshoot();
    test_tracking_bandwidth();
    test_period_step();
    test_tracking();
    test_harmonic();
    test_survival();
    test_replay();
    test_relock();
    test_tool(argv[3], argv[1], argv[4]);
    return finish("model");
}
