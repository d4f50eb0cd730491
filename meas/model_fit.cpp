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

namespace {

// delays of the edges of one polarity launched after the step, against the middle of their flight
struct Flights {
    std::vector<double> middle;
    std::vector<double> delay;
};

// sum of squares left by D = final + amplitude exp(-middle / lag), final and amplitude fitted
double lag_residual(const Flights& flights, double lag) {
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < flights.middle.size(); ++k) {
        double x = std::exp(-flights.middle[k] / lag), y = flights.delay[k];
        n += 1;
        sx += x;
        sy += y;
        sxx += x * x;
        sxy += x * y;
    }
    double determinant = n * sxx - sx * sx;
    if (!(determinant > 0)) return INFINITY;
    double amplitude = (n * sxy - sx * sy) / determinant;
    double final = (sy - amplitude * sx) / n;
    double sum = 0;
    for (std::size_t k = 0; k < flights.middle.size(); ++k) {
        double error = flights.delay[k] - final - amplitude * std::exp(-flights.middle[k] / lag);
        sum += error * error;
    }
    return sum;
}

}  // namespace

Lag line_lag(const Waveform& wave, double vdd) {
    const auto& time = wave.time();
    const auto& vctl = wave.column("vctl");
    double low = vctl.front(), high = vctl.back();
    if (!(std::fabs(high - low) > 1e-3)) throw MeasureError("vctl does not step");
    auto steps = meas::crossings(time, vctl, 0.5 * (low + high), high > low ? Edge::rising : Edge::falling);
    if (steps.size() != 1) throw MeasureError("vctl must cross its midpoint once");
    double step = steps.front();

    // Rising and falling edges keep their own final delay and amplitude, since the two may differ
    // by a few ps, and share the lag, which halves the time between samples.
    std::vector<Flights> polarities;
    for (Edge edge : {Edge::rising, Edge::falling}) {
        std::vector<std::vector<double>> taps;
        for (const char* name : {"tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "fb"})
            taps.push_back(meas::crossings(time, wave.column(name), vdd / 2, edge));

        // each ref edge followed to fb, as long as the record holds it
        Flights flights;
        int before = 0;
        for (double start : meas::crossings(time, wave.column("ref"), vdd / 2, edge)) {
            double at = start;
            bool reached = true;
            for (const auto& edges : taps) {
                auto next = std::upper_bound(edges.begin(), edges.end(), at);
                if (next == edges.end()) {
                    reached = false;
                    break;
                }
                at = *next;
            }
            if (!reached) break;
            if (at < step) ++before;
            if (start < step) continue;
            flights.middle.push_back(0.5 * (start + at) - step);
            flights.delay.push_back(at - start);
        }
        if (before < 2 || flights.middle.size() < 6)
            throw MeasureError("too few edges before or after the vctl step");
        // The bias may still drift from the start of switching when the step comes, so the move is
        // read after the step alone, against the last edge.
        double moved = 0;
        for (double delay : flights.delay) moved = std::max(moved, std::fabs(delay - flights.delay.back()));
        if (!(moved > 2e-12)) throw MeasureError("the line delay does not follow the vctl step");
        polarities.push_back(flights);
    }

    // the lag of least residual, on a logarithmic scan from 50 ps to 50 ns and then by golden section
    auto residual = [&](double lag) {
        double sum = 0;
        for (const auto& flights : polarities) sum += lag_residual(flights, lag);
        return sum;
    };
    double best = 50e-12, least = INFINITY;
    for (double lag = 50e-12; lag <= 50e-9; lag *= 1.05) {
        double value = residual(lag);
        if (value < least) {
            least = value;
            best = lag;
        }
    }
    if (best <= 50e-12 * 1.05 || best >= 50e-9 / 1.05) throw MeasureError("the delay's lag lies outside 50 ps to 50 ns");
    double a = best / 1.05, b = best * 1.05;
    const double ratio = 0.5 * (std::sqrt(5.0) - 1);
    for (int k = 0; k < 60; ++k) {
        double c = b - ratio * (b - a), d = a + ratio * (b - a);
        (residual(c) < residual(d) ? b : a) = (residual(c) < residual(d) ? d : c);
    }
    return Lag{0.5 * (a + b), 0.5 * (low + high)};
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

CancellerPoint canceller_point(const CancellerSteps& steps, double charge) {
    if (!(charge > 0)) throw MeasureError("the known charge must be positive");
    if (!(steps.direct_bypass > 0) || !(steps.direct_on > 0))
        throw MeasureError("the known charge did not raise vctl");
    if (!(steps.kick_bypass > 0)) throw MeasureError("the late fb kick did not raise vctl while bypassed");
    CancellerPoint point;
    point.level = steps.level;
    point.cap_bypass = charge / steps.direct_bypass;
    point.cap_on = charge / steps.direct_on;
    double packet = steps.kick_bypass * point.cap_bypass;
    point.charge_gain = steps.kick_on * point.cap_on / packet;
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
};

Options parse(int argc, char** argv) {
    if (argc < 2) throw MeasureError("usage: model_fit FOLDER --corner NAME --vdd V --period S --charge C "
                                     "--cycle N --cells A,B,... --netlist CELLS,HIERARCHY,... --out FILE");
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
        else throw MeasureError("unknown option " + flag);
    }
    if (options.corner.empty() || options.out.empty() || options.cells.empty() || options.netlists.empty() ||
        !(options.vdd > 0) || !(options.period > 0) || !(options.charge > 0) || !(options.cycle >= 2))
        throw MeasureError("--corner, --vdd, --period, --charge, --cycle, --cells, --netlist and --out are all needed");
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

    // lag of the delay behind vctl, at each level of the lag deck
    int lag_points = count_of(fit::read_figures(folder + "lag.log"), "lag_points", "lag.log");
    std::vector<double> lag_levels, lags;
    for (int point = 0; point < lag_points; ++point) {
        std::string name = "lag_" + std::to_string(100 + point);
        try {
            auto lag = fit::line_lag(meas::Waveform::read(folder + name), vdd);
            lag_levels.push_back(lag.level);
            lags.push_back(lag.lag);
        } catch (const MeasureError& error) {
            throw MeasureError(name + ": " + error.what());
        }
    }
    require_ascending(lag_levels, "lag vctl levels");
    out << "line.lag_vctl_v = " << list(lag_levels, 1) << "\n";
    out << "line.lag_ns = " << list(lags, 1e9) << "\n";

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

    // canceller and vctl, sampled before the kick cycle's edge and a quarter period into the next
    double before = options.cycle * period - 50e-12;
    double after = (options.cycle + 1) * period + period / 4;
    std::vector<fit::CancellerPoint> ends;
    for (int end = 0; end < 2; ++end) {
        auto step = [&](int state, int run) {
            std::string name = "vctl_" + std::to_string(1000 + 100 * end + 10 * state + run);
            auto wave = meas::Waveform::read(folder + name);
            const auto& vctl = wave.column("vctl");
            try {
                return std::make_pair(meas::sample(wave.time(), vctl, before),
                                      meas::sample(wave.time(), vctl, after) - meas::sample(wave.time(), vctl, before));
            } catch (const MeasureError& error) {
                throw MeasureError(name + ": " + error.what());
            }
        };
        fit::CancellerSteps steps;
        auto base_bypass = step(0, 1);
        auto base_on = step(1, 1);
        steps.level = base_bypass.first;
        steps.kick_bypass = step(0, 2).second - base_bypass.second;
        steps.direct_bypass = step(0, 3).second - base_bypass.second;
        steps.kick_on = step(1, 2).second - base_on.second;
        steps.direct_on = step(1, 3).second - base_on.second;
        steps.idle_drift = step(1, 4).second;
        ends.push_back(fit::canceller_point(steps, options.charge));
    }
    if (!(ends[1].level > ends[0].level)) throw MeasureError("canceller window ends are not ascending");
    line("vctl.cap_bypass_pf", 0.5 * (ends[0].cap_bypass + ends[1].cap_bypass) * 1e12);
    line("vctl.cap_on_pf", 0.5 * (ends[0].cap_on + ends[1].cap_on) * 1e12);
    std::vector<double> ratio;
    for (const auto& end : ends) ratio.push_back(end.charge_gain * end.cap_bypass / end.cap_on);
    out << "# one-cycle vctl step with the canceller on over the bypassed step: " << list(ratio, 1) << "\n";
    out << "canceller.vctl_v = " << list({ends[0].level, ends[1].level}, 1) << "\n";
    out << "canceller.charge_gain = " << list({ends[0].charge_gain, ends[1].charge_gain}, 1) << "\n";
    out << "canceller.pedestal_fc = " << list({ends[0].pedestal, ends[1].pedestal}, 1e15) << "\n";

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
