#include "model_fit.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <numeric>
#include <set>
#include <sstream>

#include "window.hpp"

namespace fit {

using meas::Edge;
using meas::MeasureError;
using meas::Waveform;

namespace {

std::string trim(const std::string& text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos) return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

double number(const std::string& text, const std::string& origin) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(origin + ": not a number: " + text);
    return value;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

std::map<std::string, double> read_figures(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError(path + ": cannot be read");
    std::map<std::string, double> figures;
    std::string line;
    while (std::getline(in, line)) {
        auto at = line.find(" = ");
        if (at == std::string::npos) continue;
        std::string name = trim(line.substr(0, at));
        if (name.empty() || name.find_first_of(" \t") != std::string::npos) continue;
        if (name.find_first_not_of("abcdefghijklmnopqrstuvwxyz0123456789_") != std::string::npos) continue;
        // ngspice's own measure lines repeat, so a repeated name fails only when it is asked for
        std::string text = trim(line.substr(at + 3));
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (text.empty() || end == text.c_str() || *end != '\0' || !std::isfinite(value)) value = NAN;
        if (!figures.emplace(name, value).second) figures[name] = NAN;
    }
    return figures;
}

double figure(const std::map<std::string, double>& figures, const std::string& name, const std::string& origin) {
    auto found = figures.find(name);
    if (found == figures.end()) throw MeasureError(origin + ": no " + name);
    if (std::isnan(found->second)) throw MeasureError(origin + ": " + name + " is repeated or not a number");
    return found->second;
}

PumpScales pump_scales(const std::map<std::string, double>& figures, int bands, const std::string& origin) {
    double base = figure(figures, "pump_dc_base_ua", origin);
    if (!(base > 0)) throw MeasureError(origin + ": pump_dc_base_ua is not positive");
    PumpScales scales;
    for (int band = 0; band < bands; ++band) {
        for (bool on : {false, true}) {
            std::string name = std::string(on ? "pump_dc_on_ua_" : "pump_dc_bypass_ua_") + std::to_string(band);
            double current = figure(figures, name, origin);
            if (!(current > 0)) throw MeasureError(origin + ": " + name + " is not positive");
            (on ? scales.on : scales.bypass).push_back(current / base);
        }
    }
    return scales;
}

double line_delay(const Waveform& wave, double vdd) {
    auto ref = meas::crossings(wave.time(), wave.column("ref"), vdd / 2, Edge::rising);
    if (ref.empty()) throw MeasureError("no rising edge of ref");
    auto fb = meas::crossings(wave.time(), wave.column("fb"), vdd / 2, Edge::rising);
    auto after = std::upper_bound(fb.begin(), fb.end(), ref.front());
    if (after == fb.end()) throw MeasureError("no rising edge of fb after ref");
    return *after - ref.front();
}

double cascade_remaining(double t, double short_lag, double long_lag) {
    if (t <= 0) return 1;
    if (!(long_lag > 0)) return 0;
    double slow = std::exp(-t / long_lag);
    if (!(short_lag > 0)) return slow;
    if (long_lag - short_lag < 1e-6 * long_lag) return (1 + t / long_lag) * slow;
    return (long_lag * slow - short_lag * std::exp(-t / short_lag)) / (long_lag - short_lag);
}

namespace {

// each ref edge of one polarity followed tap by tap to fb, as long as the record holds it
struct Flights {
    std::vector<double> start;
    std::vector<double> delay;
};

Flights follow_edges(const Waveform& wave, double vdd, Edge edge) {
    const auto& time = wave.time();
    std::vector<std::vector<double>> taps;
    for (const char* name : {"tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "fb"})
        taps.push_back(meas::crossings(time, wave.column(name), vdd / 2, edge));
    Flights flights;
    for (double start : meas::crossings(time, wave.column("ref"), vdd / 2, edge)) {
        double at = start;
        for (const auto& edges : taps) {
            auto next = std::upper_bound(edges.begin(), edges.end(), at);
            if (next == edges.end()) return flights;
            at = *next;
        }
        flights.start.push_back(start);
        flights.delay.push_back(at - start);
    }
    return flights;
}

// the moves of one polarity's edges against the held run, launched from start (against the step)
struct Moves {
    double held = 0;  // mean delay of the held run's edges
    std::vector<double> start;
    std::vector<double> move;
};

// move of an edge launched at start, at the speed of each moment by the midpoint rule, over the
// settled move taken (in ps); near that move the edge's own is close to proportional to it
double unit_move(double held, double settled, double start, double short_lag, double long_lag) {
    const int steps = 200;
    double dt = held / steps;
    double t = start, progress = 0;
    while (true) {
        double middle = t + 0.5 * dt;
        double delay = held + settled * 1e-12 * (1 - cascade_remaining(middle, short_lag, long_lag));
        double gained = dt / delay;
        if (progress + gained >= 1) return (t + (1 - progress) * delay - start - held) * 1e12 / settled;
        progress += gained;
        t += dt;
    }
}

// least squares of the moves over both polarities, each with its own settled move
struct LagFit {
    double residual = INFINITY;
    std::vector<double> settled;
};

LagFit fit_moves(const std::vector<Moves>& polarities, double short_lag, double long_lag) {
    LagFit fit;
    fit.residual = 0;
    for (const auto& moves : polarities) {
        double product = 0, norm = 0, squares = 0;
        for (std::size_t k = 0; k < moves.start.size(); ++k) {
            double unit = unit_move(moves.held, moves.move.back(), moves.start[k], short_lag, long_lag);
            product += unit * moves.move[k];
            norm += unit * unit;
            squares += moves.move[k] * moves.move[k];
        }
        if (!(norm > 0)) return LagFit{};
        fit.settled.push_back(product / norm);
        fit.residual += squares - product * product / norm;
    }
    return fit;
}

}  // namespace

Lag line_lag(const Waveform& stepped, const Waveform& held, double vdd) {
    const auto& time = stepped.time();
    const auto& vctl = stepped.column("vctl");
    double low = vctl.front(), high = vctl.back();
    if (!(std::fabs(high - low) > 1e-3)) throw MeasureError("vctl does not step");
    auto steps = meas::crossings(time, vctl, 0.5 * (low + high), high > low ? Edge::rising : Edge::falling);
    if (steps.size() != 1) throw MeasureError("vctl must cross its midpoint once");
    double step = steps.front();
    const auto& held_vctl = held.column("vctl");
    if (std::fabs(held_vctl.front() - low) > 1e-4 || std::fabs(held_vctl.back() - low) > 1e-4)
        throw MeasureError("the held run does not stay at the stepped run's lower level");

    // Rising and falling edges keep their own settled moves, since the two may differ by a few
    // ps, and share the lags, which halves the time between samples.
    std::vector<Moves> polarities;
    for (Edge edge : {Edge::rising, Edge::falling}) {
        auto moving = follow_edges(stepped, vdd, edge);
        auto still = follow_edges(held, vdd, edge);
        Moves moves;
        int before = 0;
        double largest = 0;
        // ref is stage0's tap and moves with the bias too, so the runs' edges pair by their count
        for (std::size_t k = 0; k < std::min(moving.start.size(), still.start.size()); ++k) {
            double apart = std::fabs(moving.start[k] - still.start[k]);
            if (apart > (moving.start[k] < step ? 0.05e-12 : 0.1e-9))
                throw MeasureError("the held run's edges do not launch with the stepped run's");
            double move = moving.delay[k] - still.delay[k];
            if (moving.start[k] + moving.delay[k] < step) {
                if (std::fabs(move) > 0.05e-12) throw MeasureError("the runs differ before the vctl step");
                ++before;
                continue;
            }
            moves.held += still.delay[k];
            moves.start.push_back(moving.start[k] - step);
            moves.move.push_back(move * 1e12);
            largest = std::max(largest, std::fabs(move));
        }
        if (before < 2 || moves.start.size() < 6) throw MeasureError("too few edges before or after the vctl step");
        if (!(largest > 2e-12)) throw MeasureError("the line delay does not follow the vctl step");
        moves.held /= static_cast<double>(moves.start.size());
        polarities.push_back(moves);
    }

    // a scan of both lags on a logarithmic grid from 10 ps to 50 ns, the shorter also at zero,
    // then two finer scans around the best pair
    const double floor = 10e-12, ceiling = 50e-9;
    double best_short = 0, best_long = floor;
    LagFit best;
    auto consider = [&](double short_lag, double long_lag) {
        if (short_lag > long_lag || long_lag < floor || long_lag > ceiling) return;
        auto candidate = fit_moves(polarities, short_lag, long_lag);
        if (candidate.residual < best.residual) {
            best = candidate;
            best_short = short_lag;
            best_long = long_lag;
        }
    };
    for (double long_lag = floor; long_lag <= ceiling; long_lag *= 1.1) {
        consider(0, long_lag);
        for (double short_lag = floor; short_lag <= long_lag; short_lag *= 1.1) consider(short_lag, long_lag);
    }
    for (double ratio : {1.01, 1.001}) {
        double centre_short = best_short, centre_long = best_long, span = std::pow(ratio, 10);
        for (int i = -10; i <= 10; ++i) {
            double long_lag = centre_long * std::pow(ratio, i);
            if (centre_short == 0) consider(0, long_lag);
            double first = centre_short == 0 ? floor : centre_short / span;
            for (int j = 0; j <= 20; ++j) consider(first * std::pow(ratio, j), long_lag);
        }
    }
    if (best_long <= floor * 1.1 || best_long >= ceiling / 1.1)
        throw MeasureError("the delay's lag lies outside 10 ps to 50 ns");
    double move = 0;
    for (double settled : best.settled) move += settled * 1e-12 / static_cast<double>(best.settled.size());
    return Lag{best_short < floor * 1.1 ? 0 : best_short, best_long, move, 0.5 * (low + high)};
}

double charge_per_cycle(const std::vector<double>& time, const std::vector<double>& current, double start,
                        double period, int cycles) {
    if (cycles < 1 || !(period > 0)) throw MeasureError("charge needs a period and at least one cycle");
    double stop = start + cycles * period;
    return meas::time_average(time, current, start, stop) * (stop - start) / cycles;
}

double reset_overlap(const std::vector<double>& time, const std::vector<double>& up, const std::vector<double>& down,
                     double level, double start, double stop) {
    auto up_rises = meas::crossings(time, up, level, Edge::rising);
    auto up_falls = meas::crossings(time, up, level, Edge::falling);
    auto down_rises = meas::crossings(time, down, level, Edge::rising);
    auto down_falls = meas::crossings(time, down, level, Edge::falling);
    auto next = [](const std::vector<double>& edges, double after) {
        auto found = std::upper_bound(edges.begin(), edges.end(), after);
        if (found == edges.end()) throw MeasureError("a pulse does not end inside the record");
        return *found;
    };
    double total = 0;
    int count = 0;
    for (double rise : up_rises) {
        if (rise < start || rise > stop) continue;
        // the dn pulse that overlaps this up pulse
        double up_fall = next(up_falls, rise);
        auto partner = std::upper_bound(down_rises.begin(), down_rises.end(), up_fall);
        if (partner == down_rises.begin()) throw MeasureError("no dn pulse before the end of an up pulse");
        double down_rise = *(partner - 1);
        double down_fall = next(down_falls, down_rise);
        double overlap = std::min(up_fall, down_fall) - std::max(rise, down_rise);
        if (!(overlap > 0)) throw MeasureError("up and dn pulses do not overlap");
        total += overlap;
        ++count;
    }
    if (count == 0) throw MeasureError("no up pulse inside the window");
    return total / count;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() != y.size() || x.size() < 2) throw MeasureError("interpolation needs a table");
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    auto upper = std::upper_bound(x.begin(), x.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - x.begin());
    return y[i - 1] + (y[i] - y[i - 1]) * (at - x[i - 1]) / (x[i] - x[i - 1]);
}

Reset reset_settling(const Waveform& wave, double vdd, double band) {
    const auto& time = wave.time();
    const auto& vctl = wave.column("vctl");
    auto rises = meas::crossings(time, wave.column("line_reset"), vdd / 2, Edge::rising);
    if (rises.empty()) throw MeasureError("line_reset never rises");
    double start = rises.front();

    // the level is the record's end, and the last quarter must already sit on it
    Reset reset;
    reset.level = vctl.back();
    double tail = time.back() - 0.25 * (time.back() - start);
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= tail && std::fabs(vctl[i] - reset.level) > 0.2 * band)
            throw MeasureError("vctl is still moving at the end of the reset record");
    if (std::fabs(meas::sample(time, vctl, start) - reset.level) <= band)
        throw MeasureError("vctl starts inside the settling band");

    double last = start;
    for (std::size_t i = 1; i < time.size(); ++i) {
        if (time[i] <= start) continue;
        double before = std::fabs(vctl[i - 1] - reset.level) - band;
        double after = std::fabs(vctl[i] - reset.level) - band;
        if (before > 0 && after <= 0) last = time[i - 1] + (time[i] - time[i - 1]) * before / (before - after);
    }
    reset.settle = last - start;
    return reset;
}

KickRecord kick_record(const Waveform& wave, double before, double after, double last) {
    const auto& vctl = wave.column("vctl");
    if (wave.time().back() < last) throw MeasureError("the record ends before its last transfer");
    double level = meas::sample(wave.time(), vctl, before);
    return KickRecord{level, meas::sample(wave.time(), vctl, after) - level,
                      meas::sample(wave.time(), vctl, last) - level};
}

CancellerPoint canceller_point(const CancellerSteps& steps, double charge) {
    if (!(charge > 0)) throw MeasureError("the known charge must be positive");
    if (!(steps.direct_bypass > 0) || !(steps.direct_on > 0))
        throw MeasureError("the known charge did not raise vctl");
    if (!(steps.kick_bypass > 0) || !(steps.kick_bypass_end > 0))
        throw MeasureError("the late fb kick did not raise vctl while bypassed");
    CancellerPoint point;
    point.level = steps.level;
    point.cap_bypass = charge / steps.direct_bypass;
    point.cap_on = charge / steps.direct_on;
    point.charge_gain = steps.kick_on * point.cap_on / (steps.kick_bypass * point.cap_bypass);
    point.settled_gain = steps.kick_on_end * point.cap_on / (steps.kick_bypass_end * point.cap_bypass);
    point.pedestal = steps.idle_drift * point.cap_on;
    return point;
}

Window window_thresholds(const Waveform& wave, double vdd) {
    auto points = meas::window_switching(wave, vdd);
    Window window;
    window.low = points.low.rising;
    window.margin_low = points.margin_low.rising;
    window.margin_high = points.margin_high.rising;
    window.high = points.high.rising;
    window.hysteresis = std::max({points.low.rising - points.low.falling,
                                  points.margin_low.rising - points.margin_low.falling,
                                  points.margin_high.rising - points.margin_high.falling,
                                  points.high.rising - points.high.falling});
    return window;
}

int division_ratio(const Waveform& wave, double vdd) {
    auto ref = meas::crossings(wave.time(), wave.column("ref"), vdd / 2, Edge::rising);
    auto divided = meas::crossings(wave.time(), wave.column("clk_div"), vdd / 2, Edge::rising);
    if (divided.size() < 3) throw MeasureError("fewer than two whole clk_div periods");
    int ratio = -1;
    for (std::size_t k = 1; k + 1 < divided.size(); ++k) {
        auto first = std::lower_bound(ref.begin(), ref.end(), divided[k]);
        auto last = std::lower_bound(ref.begin(), ref.end(), divided[k + 1]);
        int count = static_cast<int>(last - first);
        if (ratio >= 0 && count != ratio) throw MeasureError("clk_div periods hold unequal numbers of ref edges");
        ratio = count;
    }
    return ratio;
}

Survival pulse_survival(const Waveform& wave, double vdd, double expected) {
    auto ref = meas::crossings(wave.time(), wave.column("ref"), vdd / 2, Edge::rising);
    auto fb = meas::crossings(wave.time(), wave.column("fb"), vdd / 2, Edge::rising);
    auto receiver = meas::crossings(wave.time(), wave.column("logic_clk"), vdd / 2, Edge::rising);
    if (ref.size() < 4) throw MeasureError("fewer than four rising edges of ref");
    if (fb.empty()) throw MeasureError("no rising edge of fb");
    if (!(expected > 0)) throw MeasureError("the expected delay is not positive");

    Survival result;
    result.receiver_edges = static_cast<int>(receiver.size());
    result.ref_edges = static_cast<int>(ref.size());
    result.delay = fb.front() - ref.front();
    if (std::fabs(result.delay - expected) > 0.25 * expected)
        throw MeasureError("the first fb edge is not the first pulse's (delay " + std::to_string(result.delay * 1e9) +
                           " ns against " + std::to_string(expected * 1e9) + " ns)");

    // ref's last whole period before its own first loss
    std::size_t usable = 1;
    while (usable + 1 < ref.size() && ref[usable + 1] - ref[usable] < 1.01 * (ref[usable] - ref[usable - 1]))
        ++usable;

    double last_delay = result.delay;
    result.period = ref[1] - ref[0];
    for (std::size_t k = 1; k < usable; ++k) {
        double period = ref[k + 1] - ref[k];
        bool arrived = k < fb.size() && std::fabs(fb[k] - ref[k] - last_delay) < period / 3;
        if (!arrived) {
            // a pulse launched so late that the record ends before it could land is no loss
            if (k >= fb.size() && ref[k] + last_delay + period / 3 > wave.time().back()) break;
            result.lost = true;
            return result;
        }
        last_delay = fb[k] - ref[k];
        result.period = period;
    }
    return result;
}

Netlist read_netlist(const std::vector<std::string>& paths) {
    Netlist netlist;
    for (const auto& path : paths) {
        std::ifstream in(path);
        if (!in) throw MeasureError(path + ": cannot be read");
        std::vector<std::string> lines;
        std::string line;
        while (std::getline(in, line)) {
            auto comment = line.find('$');
            if (comment != std::string::npos) line.erase(comment);
            line = lower(trim(line));
            if (line.empty() || line[0] == '*') continue;
            if (line[0] == '+') {
                if (lines.empty()) throw MeasureError(path + ": continuation without a line");
                lines.back() += " " + line.substr(1);
            } else {
                lines.push_back(line);
            }
        }

        std::string cell;
        for (const auto& text : lines) {
            std::istringstream words(text);
            std::vector<std::string> tokens;
            std::string word;
            while (words >> word) tokens.push_back(word);
            if (tokens[0] == ".subckt") {
                if (tokens.size() < 2 || !cell.empty()) throw MeasureError(path + ": bad .subckt line: " + text);
                cell = tokens[1];
                if (netlist.cells.count(cell)) throw MeasureError(path + ": " + cell + " defined twice");
                netlist.cells[cell];
            } else if (tokens[0] == ".ends") {
                if (cell.empty()) throw MeasureError(path + ": .ends outside a subcircuit");
                cell.clear();
            } else if (tokens[0][0] == 'x' && !cell.empty()) {
                Netlist::Instance instance;
                for (std::size_t i = 1; i < tokens.size(); ++i) {
                    auto equal = tokens[i].find('=');
                    if (equal == std::string::npos) {
                        if (!instance.parameters.empty())
                            throw MeasureError(path + ": node after a parameter: " + text);
                        instance.model = tokens[i];
                    } else {
                        instance.parameters[tokens[i].substr(0, equal)] =
                            number(tokens[i].substr(equal + 1), path + ": " + tokens[0]);
                    }
                }
                netlist.cells[cell].push_back(instance);
            } else if (!cell.empty() && tokens[0][0] != '.') {
                throw MeasureError(path + ": element outside the kit's devices: " + text);
            }
        }
        if (!cell.empty()) throw MeasureError(path + ": " + cell + " has no .ends");
    }
    return netlist;
}

namespace {

double parameter(const Netlist::Instance& instance, const std::string& name) {
    auto found = instance.parameters.find(name);
    if (found == instance.parameters.end()) throw MeasureError(instance.model + " without " + name);
    return found->second;
}

// width of a kit resistor from its name, sky130_fd_pr__res_high_po_0p35 being 0.35 um wide
double resistor_width(const Netlist::Instance& instance) {
    if (instance.parameters.count("w")) return instance.parameters.at("w");
    auto at = instance.model.rfind('_');
    std::string tail = instance.model.substr(at + 1);
    auto p = tail.find('p');
    if (p == std::string::npos || p == 0) throw MeasureError(instance.model + " has no width");
    return number(tail.substr(0, p) + "." + tail.substr(p + 1), instance.model);
}

double area_of(const Netlist& netlist, const std::string& cell, std::set<std::string>& open) {
    auto found = netlist.cells.find(cell);
    if (found == netlist.cells.end()) throw MeasureError("no subcircuit " + cell);
    if (!open.insert(cell).second) throw MeasureError(cell + " contains itself");
    double area = 0;
    for (const auto& instance : found->second) {
        double count = instance.parameters.count("m") ? instance.parameters.at("m") : 1;
        const std::string& model = instance.model;
        if (model.rfind("sky130_fd_pr__", 0) == 0) {
            // w is the total width of all fingers in the kit's models, so nf does not multiply
            if (model.find("fet") != std::string::npos || model.find("cap_mim") != std::string::npos)
                area += count * parameter(instance, "w") * parameter(instance, "l");
            else if (model.find("res_") != std::string::npos)
                area += count * resistor_width(instance) * parameter(instance, "l");
            else
                throw MeasureError("no area rule for " + model);
        } else {
            area += count * area_of(netlist, model, open);
        }
    }
    open.erase(cell);
    return area;
}

void count_leaves(const Netlist& netlist, const std::string& cell, const std::set<std::string>& leaves,
                  std::map<std::string, int>& counts, int depth) {
    if (depth > 20) throw MeasureError(cell + " nests too deep");
    auto found = netlist.cells.find(cell);
    if (found == netlist.cells.end()) throw MeasureError("no subcircuit " + cell);
    for (const auto& instance : found->second) {
        if (instance.model.rfind("sky130_fd_pr__", 0) == 0) continue;
        if (instance.parameters.count("m")) throw MeasureError(cell + ": m on a subcircuit instance");
        if (leaves.count(instance.model)) ++counts[instance.model];
        else count_leaves(netlist, instance.model, leaves, counts, depth + 1);
    }
}

}  // namespace

double device_area(const Netlist& netlist, const std::string& cell) {
    std::set<std::string> open;
    return area_of(netlist, cell, open);
}

std::map<std::string, int> leaf_counts(const Netlist& netlist, const std::string& top,
                                       const std::vector<std::string>& leaves) {
    std::set<std::string> wanted(leaves.begin(), leaves.end());
    std::map<std::string, int> counts;
    count_leaves(netlist, top, wanted, counts, 0);
    for (const auto& leaf : leaves)
        if (!counts.count(leaf)) throw MeasureError(leaf + " is not instantiated under " + top);
    return counts;
}

}  // namespace fit

#ifndef MODEL_FIT_NO_MAIN

namespace {

using fit::MeasureError;

std::vector<std::string> split(const std::string& text, char separator) {
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(text);
    while (std::getline(in, part, separator))
        if (!part.empty()) parts.push_back(part);
    return parts;
}

struct Options {
    std::string folder;
    std::string corner;
    std::string out;
    std::string top = "strobe_dll";
    std::vector<std::string> cells;
    std::vector<std::string> netlists;
    double vdd = NAN;
    double period = NAN;
    double charge = NAN;
    double cycle = NAN;
    double transfers = NAN;
};

Options parse(int argc, char** argv) {
    if (argc < 2) throw MeasureError("usage: model_fit FOLDER --corner NAME --vdd V --period S --charge C "
                                     "--cycle N --transfers N --cells A,B,... --netlist CELLS,HIERARCHY,... --out FILE");
    Options options;
    options.folder = argv[1];
    for (int i = 2; i < argc; ++i) {
        std::string flag = argv[i];
        if (i + 1 >= argc) throw MeasureError(flag + " needs a value");
        std::string value = argv[++i];
        if (flag == "--corner") options.corner = value;
        else if (flag == "--out") options.out = value;
        else if (flag == "--top") options.top = value;
        else if (flag == "--cells") options.cells = split(value, ',');
        else if (flag == "--netlist") options.netlists = split(value, ',');
        else if (flag == "--vdd") options.vdd = meas::option_number(value, flag);
        else if (flag == "--period") options.period = meas::option_number(value, flag);
        else if (flag == "--charge") options.charge = meas::option_number(value, flag);
        else if (flag == "--cycle") options.cycle = meas::option_number(value, flag);
        else if (flag == "--transfers") options.transfers = meas::option_number(value, flag);
        else throw MeasureError("unknown option " + flag);
    }
    if (options.corner.empty() || options.out.empty() || options.cells.empty() || options.netlists.empty() ||
        !(options.vdd > 0) || !(options.period > 0) || !(options.charge > 0) || !(options.cycle >= 2) ||
        !(options.transfers >= 2) || options.transfers != std::floor(options.transfers))
        throw MeasureError("--corner, --vdd, --period, --charge, --cycle, --transfers, --cells, --netlist and --out "
                           "are all needed");
    return options;
}

int count_of(const std::map<std::string, double>& figures, const std::string& name, const std::string& origin) {
    double value = fit::figure(figures, name, origin);
    if (value < 1 || value != std::floor(value)) throw MeasureError(origin + ": " + name + " is not a count");
    return static_cast<int>(value);
}

std::string list(const std::vector<double>& values, double scale) {
    std::string text;
    char buffer[32];
    for (double value : values) {
        std::snprintf(buffer, sizeof buffer, "%s%.6g", text.empty() ? "" : " ", value * scale);
        text += buffer;
    }
    return text;
}

void require_ascending(const std::vector<double>& values, const std::string& what) {
    for (std::size_t i = 1; i < values.size(); ++i)
        if (!(values[i] > values[i - 1])) throw MeasureError(what + " is not ascending");
}

int run(const Options& options) {
    const std::string folder = options.folder + "/";
    const double vdd = options.vdd;
    const double period = options.period;
    std::ostringstream out;
    char buffer[64];
    auto line = [&](const std::string& key, double value) {
        std::snprintf(buffer, sizeof buffer, "%.6g", value);
        out << key << " = " << buffer << "\n";
    };

    out << "# model fit at corner " << options.corner << ", made by build/bin/model_fit from the decks of "
        << "benches/model at this corner\n";
    out << "corner = " << options.corner << "\n";
    line("vdd_v", vdd);

    // line
    int points = count_of(fit::read_figures(folder + "line.log"), "line_points", "line.log");
    if (points < 5) throw MeasureError("line.log: fewer than five vctl points");
    std::vector<double> grid(static_cast<std::size_t>(points));
    std::vector<std::vector<double>> delays(8, std::vector<double>(grid.size()));
    for (int band = 0; band < 8; ++band) {
        for (int point = 0; point < points; ++point) {
            std::string name = "line_" + std::to_string(100 + 10 * band + point);
            auto wave = meas::Waveform::read(folder + name);
            double held = meas::mean(wave.column("vctl"));
            auto p = static_cast<std::size_t>(point);
            if (band == 0) grid[p] = held;
            else if (std::fabs(held - grid[p]) > 1e-3) throw MeasureError(name + ": vctl differs from band 0");
            try {
                delays[static_cast<std::size_t>(band)][p] = fit::line_delay(wave, vdd);
            } catch (const MeasureError& error) {
                throw MeasureError(name + ": " + error.what());
            }
        }
    }
    require_ascending(grid, "line vctl grid");
    if (!(grid.front() < 0.55 && grid.back() > 1.15)) throw MeasureError("line grid does not span the window");
    out << "line.vctl_v = " << list(grid, 1) << "\n";
    for (int band = 0; band < 8; ++band)
        out << "line.delay_ns.b" << band << " = " << list(delays[static_cast<std::size_t>(band)], 1e9) << "\n";

    // shortest input period that the line passes, a band a run at each level
    int survival_points = count_of(fit::read_figures(folder + "survival.log"), "survival_points", "survival.log");
    if (survival_points < 1) throw MeasureError("survival.log: no vctl level");
    std::vector<double> survival_levels(static_cast<std::size_t>(survival_points));
    std::vector<std::vector<double>> survival(8);
    int receiver_least = -1;
    for (int band = 0; band < 8; ++band) {
        for (int point = 0; point < survival_points; ++point) {
            std::string name = "survival_" + std::to_string(100 + 10 * band + point);
            try {
                auto wave = meas::Waveform::read(folder + name);
                double held = meas::mean(wave.column("vctl"));
                auto p = static_cast<std::size_t>(point);
                if (band == 0) survival_levels[p] = held;
                else if (std::fabs(held - survival_levels[p]) > 1e-3) throw MeasureError("vctl differs from band 0");
                double expected = fit::interpolate(grid, delays[static_cast<std::size_t>(band)], held);
                auto result = fit::pulse_survival(wave, vdd, expected);
                if (result.receiver_edges < result.ref_edges)
                    throw MeasureError("the receiver's logic clock lost an edge that ref kept");
                if (receiver_least < 0 || result.receiver_edges < receiver_least) receiver_least = result.receiver_edges;
                survival[static_cast<std::size_t>(band)].push_back(result.period);
            } catch (const MeasureError& error) {
                throw MeasureError(name + ": " + error.what());
            }
        }
    }
    require_ascending(survival_levels, "survival vctl levels");
    out << "# the receiver's logic clock kept every input edge, at least " << receiver_least << " a run\n";
    out << "line.survival_vctl_v = " << list(survival_levels, 1) << "\n";
    for (int band = 0; band < 8; ++band)
        out << "line.survival_period_ns.b" << band << " = " << list(survival[static_cast<std::size_t>(band)], 1e9)
            << "\n";

    // lag of the delay behind vctl, at each level of the lag deck
    int lag_points = count_of(fit::read_figures(folder + "lag.log"), "lag_points", "lag.log");
    std::vector<double> lag_levels, short_lags, long_lags;
    for (int point = 0; point < lag_points; ++point) {
        std::string name = "lag_" + std::to_string(100 + point);
        try {
            auto lag = fit::line_lag(meas::Waveform::read(folder + name),
                                     meas::Waveform::read(folder + "lag_held_" + std::to_string(100 + point)), vdd);
            lag_levels.push_back(lag.level);
            short_lags.push_back(lag.short_lag);
            long_lags.push_back(lag.long_lag);
        } catch (const MeasureError& error) {
            throw MeasureError(name + ": " + error.what());
        }
    }
    require_ascending(lag_levels, "lag vctl levels");
    out << "line.lag_vctl_v = " << list(lag_levels, 1) << "\n";
    out << "line.lag_short_ns = " << list(short_lags, 1e9) << "\n";
    out << "line.lag_long_ns = " << list(long_lags, 1e9) << "\n";

    auto reset = fit::reset_settling(meas::Waveform::read(folder + "line_reset"), vdd, 10e-3);
    line("line.reset_vctl_v", reset.level);
    line("line.reset_settle_ns", reset.settle * 1e9);

    // pump, from the static sweep and the aligned-edge runs
    // The zero-skew charge drifts for about ten cycles after arm while the pump's bias settles,
    // so it is taken over cycles 12 to 16.
    auto sweep = meas::Waveform::read(folder + "pump_dc");
    auto pump_figures = fit::read_figures(folder + "pump.log");
    int pump_points = count_of(pump_figures, "zero_skew_points", "pump.log");
    if (pump_points < 5) throw MeasureError("pump.log: fewer than five vctl points");
    std::vector<double> pump_grid, up, down, zero;
    double reset_width = 0;
    for (int point = 0; point < pump_points; ++point) {
        std::string name = "zero_" + std::to_string(100 + point);
        auto wave = meas::Waveform::read(folder + name);
        double held = meas::mean(wave.column("vctl"));
        pump_grid.push_back(held);
        if (held < sweep.time().front() || held > sweep.time().back())
            throw MeasureError(name + ": vctl outside the static sweep");
        up.push_back(fit::interpolate(sweep.time(), sweep.column("i_up"), held));
        down.push_back(fit::interpolate(sweep.time(), sweep.column("i_dn"), held));
        if (!(up.back() > 0) || !(down.back() > 0)) throw MeasureError("pump_dc: a pump current is not positive");
        double start = 12.5 * period;
        zero.push_back(fit::charge_per_cycle(wave.time(), wave.column("charge_current"), start, period, 4));
        if (point == pump_points / 2) {
            double stop = start + 4 * period;
            reset_width = fit::reset_overlap(wave.time(), wave.column("up"), wave.column("dn"), vdd / 2, start, stop);
        }
    }
    require_ascending(pump_grid, "pump vctl grid");
    out << "pump.vctl_v = " << list(pump_grid, 1) << "\n";
    out << "pump.up_ua = " << list(up, 1e6) << "\n";
    out << "pump.dn_ua = " << list(down, 1e6) << "\n";
    out << "pump.zero_skew_fc = " << list(zero, 1e15) << "\n";
    auto scales = fit::pump_scales(pump_figures, 8, "pump.log");
    out << "pump.scale_bypass = " << list(scales.bypass, 1) << "\n";
    out << "pump.scale_on = " << list(scales.on, 1) << "\n";
    line("pfd.reset_ps", reset_width * 1e12);

    // canceller and vctl, sampled before the kick cycle's edge, a quarter period into the next
    // and a quarter period into the last cycle of the record
    double before = options.cycle * period - 50e-12;
    double after = (options.cycle + 1) * period + period / 4;
    double last = (options.cycle + options.transfers) * period + period / 4;
    // five units at both window ends, then fifteen with the capacitances of the five
    std::vector<fit::CancellerPoint> ends, full;
    for (int units : {1, 2})
        for (int end = 0; end < 2; ++end) {
            auto step = [&](int state, int run) {
                std::string name = "vctl_" + std::to_string(1000 * units + 100 * end + 10 * state + run);
                try {
                    // the direct and idle runs stop after the first transfer
                    return fit::kick_record(meas::Waveform::read(folder + name), before, after,
                                            run <= 2 ? last : after);
                } catch (const MeasureError& error) {
                    throw MeasureError(name + ": " + error.what());
                }
            };
            fit::CancellerSteps steps;
            auto base_bypass = step(0, 1);
            auto base_on = step(1, 1);
            auto kick_bypass = step(0, 2);
            auto kick_on = step(1, 2);
            steps.level = base_bypass.level;
            steps.kick_bypass = kick_bypass.first - base_bypass.first;
            steps.kick_bypass_end = kick_bypass.settled - base_bypass.settled;
            steps.kick_on = kick_on.first - base_on.first;
            steps.kick_on_end = kick_on.settled - base_on.settled;
            if (units == 1) {
                steps.direct_bypass = step(0, 3).first - base_bypass.first;
                steps.direct_on = step(1, 3).first - base_on.first;
                steps.idle_drift = step(1, 4).first;
                ends.push_back(fit::canceller_point(steps, options.charge));
            } else {
                steps.direct_bypass = options.charge / ends[static_cast<std::size_t>(end)].cap_bypass;
                steps.direct_on = options.charge / ends[static_cast<std::size_t>(end)].cap_on;
                full.push_back(fit::canceller_point(steps, options.charge));
            }
        }
    for (const auto* points : {&ends, &full})
        if (!((*points)[1].level > (*points)[0].level)) throw MeasureError("canceller window ends are not ascending");
    line("vctl.cap_bypass_pf", 0.5 * (ends[0].cap_bypass + ends[1].cap_bypass) * 1e12);
    line("vctl.cap_on_pf", 0.5 * (ends[0].cap_on + ends[1].cap_on) * 1e12);
    std::vector<double> ratio;
    for (const auto& end : ends) ratio.push_back(end.charge_gain * end.cap_bypass / end.cap_on);
    out << "# one-cycle vctl step with the canceller on over the bypassed step: " << list(ratio, 1) << "\n";
    out << "canceller.vctl_v = " << list({ends[0].level, ends[1].level}, 1) << "\n";
    out << "canceller.charge_gain = " << list({ends[0].charge_gain, ends[1].charge_gain}, 1) << "\n";
    out << "canceller.settled_gain = " << list({ends[0].settled_gain, ends[1].settled_gain}, 1) << "\n";
    out << "canceller.pedestal_fc = " << list({ends[0].pedestal, ends[1].pedestal}, 1e15) << "\n";
    line("canceller.full_pump_scale", scales.on[0]);
    out << "canceller.full_vctl_v = " << list({full[0].level, full[1].level}, 1) << "\n";
    out << "canceller.full_charge_gain = " << list({full[0].charge_gain, full[1].charge_gain}, 1) << "\n";
    out << "canceller.full_settled_gain = " << list({full[0].settled_gain, full[1].settled_gain}, 1) << "\n";

    // guard
    auto guard = fit::read_figures(folder + "guard.log");
    for (std::string side : {"early", "late"}) {
        double value = fit::figure(guard, "guard_" + side + "_ps", "guard.log");
        if (!(value > 0 && value < 295)) throw MeasureError("guard.log: the " + side + " search hit its bound");
        line("guard." + side + "_ps", value);
    }

    // window and divider
    auto window = fit::window_thresholds(meas::Waveform::read(folder + "window"), vdd);
    line("window.low_v", window.low);
    line("window.margin_low_v", window.margin_low);
    line("window.margin_high_v", window.margin_high);
    line("window.high_v", window.high);
    line("window.hysteresis_mv", window.hysteresis * 1e3);
    line("div8.ratio", fit::division_ratio(meas::Waveform::read(folder + "div8"), vdd));

    // device area, not layout area
    auto netlist = fit::read_netlist(options.netlists);
    auto counts = fit::leaf_counts(netlist, options.top, options.cells);
    double block = 0;
    for (const auto& cell : options.cells) {
        double area = counts.at(cell) * fit::device_area(netlist, cell);
        block += area;
        line("area." + cell + "_um2", area);
    }
    line("area.block_um2", block);

    std::string temporary = options.out + ".part";
    {
        std::ofstream file(temporary);
        file << out.str();
        if (!file) throw MeasureError(temporary + ": cannot be written");
    }
    if (std::rename(temporary.c_str(), options.out.c_str()) != 0)
        throw MeasureError(options.out + ": cannot be written");
    return 0;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        return run(parse(argc, argv));
    } catch (const std::exception& error) {
        std::cerr << "model_fit: " << error.what() << "\n";
        return 1;
    }
}

#endif
