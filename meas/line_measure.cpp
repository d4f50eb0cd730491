#include "line_measure.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <sys/stat.h>

namespace line {

namespace {

double first_after(const std::vector<double>& times, double start) {
    auto found = std::upper_bound(times.begin(), times.end(), start);
    if (found == times.end()) throw meas::MeasureError("no edge after " + std::to_string(start * 1e9) + " ns");
    return *found;
}

const char* const level_names[] = {"window_low_v", "window_margin_low_v", "window_margin_high_v", "window_high_v"};

std::vector<double> level_values(const Levels& levels) {
    return {levels.low, levels.margin_low, levels.margin_high, levels.high};
}

}  // namespace

const std::vector<double> table_vctl = {0.45, 0.55, 0.85, 1.15, 1.25};

void check_order(const Levels& levels) {
    if (!(levels.low < levels.margin_low && levels.margin_low < levels.margin_high && levels.margin_high < levels.high))
        throw meas::MeasureError("window levels do not ascend: " + std::to_string(levels.low) + ", " +
                                 std::to_string(levels.margin_low) + ", " + std::to_string(levels.margin_high) +
                                 ", " + std::to_string(levels.high) + " V");
}

Levels window_levels(const meas::WindowSwitching& points) {
    Levels levels;
    levels.low = points.low.falling;
    levels.margin_low = points.margin_low.falling;
    levels.margin_high = points.margin_high.rising;
    levels.high = points.high.rising;
    check_order(levels);
    return levels;
}

void write_levels(const std::string& path, const Levels& levels) {
    std::ofstream out(path);
    auto values = level_values(levels);
    for (std::size_t k = 0; k < values.size(); ++k) {
        char text[64];
        std::snprintf(text, sizeof text, "%s = %.6g\n", level_names[k], values[k]);
        out << text;
    }
    if (!out) throw meas::MeasureError("cannot write " + path);
}

Levels read_levels(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw meas::MeasureError("cannot open " + path);
    std::map<std::string, double> found;
    std::string text;
    while (std::getline(in, text)) {
        auto at = text.find(" = ");
        std::string name = at == std::string::npos ? "" : text.substr(0, at);
        if (std::find(std::begin(level_names), std::end(level_names), name) == std::end(level_names))
            throw meas::MeasureError(path + ": not a window level: " + text);
        double value = meas::option_number(text.substr(at + 3), path + ": " + name);
        if (!found.emplace(name, value).second) throw meas::MeasureError(path + ": " + name + " is given twice");
    }
    for (auto name : level_names)
        if (!found.count(name)) throw meas::MeasureError(path + ": no " + name);
    Levels levels;
    levels.low = found[level_names[0]];
    levels.margin_low = found[level_names[1]];
    levels.margin_high = found[level_names[2]];
    levels.high = found[level_names[3]];
    check_order(levels);
    return levels;
}

std::vector<double> sweep_points(const Levels& levels) {
    auto points = table_vctl;
    for (double v : level_values(levels)) points.push_back(v);
    std::sort(points.begin(), points.end());
    return points;
}

Edge track_edge(const meas::Waveform& wave, const std::vector<std::string>& outputs, double level,
                std::size_t first_rise) {
    if (first_rise == 0) throw meas::MeasureError("edges count from 1");
    if (outputs.size() != taps) throw meas::MeasureError("an edge is tracked over nine outputs");
    const auto& time = wave.time();
    Edge edge;
    auto first = meas::crossings(time, wave.column(outputs[0]), level, meas::Edge::rising);
    if (first.size() < first_rise)
        throw meas::MeasureError(outputs[0] + " has " + std::to_string(first.size()) + " rising edges, " +
                                 std::to_string(first_rise) + " needed");
    edge.tap.push_back(first[first_rise - 1]);
    for (int k = 1; k < taps; ++k) {
        auto rising = meas::crossings(time, wave.column(outputs[k]), level, meas::Edge::rising);
        edge.tap.push_back(first_after(rising, edge.tap.back()));
        // a stage that lost the edge would hand the tracker the next one, a cycle later
        if (first.size() > first_rise && edge.tap.back() - edge.tap[k - 1] > first[first_rise] - first[first_rise - 1])
            throw meas::MeasureError(outputs[k] + " lags " + outputs[k - 1] + " by more than a cycle");
    }
    return edge;
}

std::vector<std::string> loop_outputs() {
    return {"ref", "tap1", "tap2", "tap3", "tap4", "tap5", "tap6", "tap7", "fb"};
}

std::vector<std::string> phase_outputs() {
    return {"ref", "phase1", "phase2", "phase3", "phase4", "phase5", "phase6", "phase7", "phase8"};
}

std::vector<std::string> tap_outputs() {
    return {"tap_out0", "tap_out1", "tap_out2", "tap_out3", "tap_out4", "tap_out5", "tap_out6", "tap_out7",
            "tap_out0"};
}

std::vector<double> spacing_errors(const Edge& edge, double period) {
    if (period <= 0) throw meas::MeasureError("period must be positive");
    if (edge.tap.size() != taps) throw meas::MeasureError("an edge needs nine tap times");
    double step = period / 8;
    std::vector<double> errors;
    for (int k = 0; k < 8; ++k) errors.push_back((edge.tap[k + 1] - edge.tap[k] - step) / step * 100);
    return errors;
}

double worst_signed(const std::vector<double>& values) {
    if (values.empty()) throw meas::MeasureError("worst of no values");
    double worst = values.front();
    for (double v : values)
        if (std::fabs(v) > std::fabs(worst)) worst = v;
    return worst;
}

double Band::at(double v) const {
    for (std::size_t i = 0; i < vctl.size(); ++i)
        if (std::fabs(vctl[i] - v) < 1e-6) return delay[i];
    throw meas::MeasureError("no point at vctl " + std::to_string(v));
}

double Band::gain(double from, double to) const {
    return -(at(to) - at(from)) / (to - from);
}

double Band::slope_at(double v, double low, double high) const {
    for (std::size_t i = 0; i + 1 < vctl.size(); ++i) {
        if (vctl[i] < low - 1e-6 || vctl[i + 1] > high + 1e-6) continue;
        if (v >= vctl[i] - 1e-9 && v <= vctl[i + 1] + 1e-9) return gain(vctl[i], vctl[i + 1]);
    }
    throw meas::MeasureError("vctl " + std::to_string(v) + " is outside the window");
}

bool Band::holds(double target, double low, double high) const {
    return at(high) <= target && target <= at(low);
}

double Band::vctl_for(double target, double low, double high) const {
    for (std::size_t i = 0; i + 1 < vctl.size(); ++i) {
        if (vctl[i] < low - 1e-6 || vctl[i + 1] > high + 1e-6) continue;
        double d0 = delay[i], d1 = delay[i + 1];
        if ((d0 - target) * (d1 - target) > 0) continue;
        if (d0 == d1) return vctl[i];
        return vctl[i] + (target - d0) / (d1 - d0) * (vctl[i + 1] - vctl[i]);
    }
    throw meas::MeasureError("the band does not hold the target delay");
}

Plan choose_band(const std::vector<Band>& bands, double target, double low, double high) {
    Plan plan;
    double middle = (low + high) / 2, best = 1e9;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        if (!bands[b].holds(target, low, high)) continue;
        double v = bands[b].vctl_for(target, low, high);
        if (std::fabs(v - middle) < best) {
            best = std::fabs(v - middle);
            plan.band = static_cast<int>(b);
            plan.vctl = v;
        }
    }
    if (plan.band < 0) throw meas::MeasureError("no band holds the target delay inside the window");
    return plan;
}

double band_overlap(const std::vector<Band>& bands, double low, double high) {
    if (bands.size() < 2) throw meas::MeasureError("overlap needs two bands");
    double least = 1e9;
    for (std::size_t b = 0; b + 1 < bands.size(); ++b) {
        double next_min = bands[b + 1].at(high);
        least = std::min(least, (bands[b].at(low) - next_min) / next_min * 100);
    }
    return least;
}

Search search_result(const std::vector<double>& vctl, const std::vector<double>& delay, double target) {
    if (vctl.size() != delay.size() || vctl.size() < 2)
        throw meas::MeasureError("a search result needs two iterations");
    // the two iterations nearest the target that differ in vctl
    std::vector<std::size_t> order(vctl.size());
    for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
    std::sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) {
        return std::fabs(delay[a] - target) < std::fabs(delay[b] - target);
    });
    std::size_t first = order[0];
    for (std::size_t n = 1; n < order.size(); ++n) {
        std::size_t other = order[n];
        if (std::fabs(vctl[other] - vctl[first]) < 0.5e-3) continue;
        Search result;
        result.gain = -(delay[other] - delay[first]) / (vctl[other] - vctl[first]);
        if (result.gain <= 0) throw meas::MeasureError("delay does not fall as vctl rises");
        result.vctl = vctl[first] + (delay[first] - target) / result.gain;
        return result;
    }
    throw meas::MeasureError("the search never moved vctl");
}

double buffer_delay(const meas::Waveform& wave, const std::string& input, const std::string& output,
                    double level, double near) {
    const auto& time = wave.time();
    auto out = meas::crossings(time, wave.column(output), level, meas::Edge::rising);
    auto in = meas::crossings(time, wave.column(input), level, meas::Edge::rising);
    if (out.empty() || in.empty()) throw meas::MeasureError("no rising edge on " + output + " or " + input);
    double best = out.front();
    for (double t : out)
        if (std::fabs(t - near) < std::fabs(best - near)) best = t;
    auto before = std::lower_bound(in.begin(), in.end(), best);
    if (before == in.begin()) throw meas::MeasureError(input + " has no crossing before " + output);
    return best - *(before - 1);
}

}  // namespace line

#ifndef LINE_MEASURE_NO_MAIN
namespace {

const double tolerance = 1e-3;

struct Options {
    std::string mode, folder, start, levels, points;
    double period = 0, vdd = 0;
    int conditions = 1;
    std::size_t edge = 6;
    bool spacing_only = false;
};

Options parse(int argc, char** argv) {
    Options options;
    if (argc < 2) throw meas::MeasureError("usage: line_measure window|sweep|lock --vdd V [options] FOLDER");
    options.mode = argv[1];
    if (options.mode != "window" && options.mode != "sweep" && options.mode != "lock")
        throw meas::MeasureError("unknown mode " + options.mode);
    auto line = meas::parse_command_line(argc, argv, 2,
                                         {"--period", "--vdd", "--conditions", "--edge", "--start", "--levels", "--points"},
                                         {"--spacing-only"});
    options.folder = line.positional;
    options.spacing_only = line.has("--spacing-only");
    options.period = line.number("--period", options.period);
    options.vdd = line.number("--vdd", options.vdd);
    options.conditions = static_cast<int>(line.number("--conditions", options.conditions));
    options.edge = static_cast<std::size_t>(line.number("--edge", options.edge));
    options.start = line.text("--start", options.start);
    options.levels = line.text("--levels", options.levels);
    options.points = line.text("--points", options.points);
    if (options.folder.empty()) throw meas::MeasureError("no run folder given");
    if (options.mode != "window" && options.period <= 0) throw meas::MeasureError("--period must be positive");
    if (options.mode != "lock" && options.levels.empty()) throw meas::MeasureError("--levels names no file");
    if (options.mode == "window" && options.points.empty()) throw meas::MeasureError("--points names no file");
    if (options.vdd <= 0) throw meas::MeasureError("--vdd must be positive");
    if (options.conditions < 1 || options.conditions > 9) throw meas::MeasureError("--conditions must be 1 to 9");
    if (options.edge < 1) throw meas::MeasureError("--edge counts from 1");
    return options;
}

bool exists(const std::string& path) {
    struct stat info;
    return stat(path.c_str(), &info) == 0;
}

void print(const std::string& name, double value) {
    std::printf("%s = %.6g\n", name.c_str(), value);
}

std::string label(double vctl) {
    char text[8];
    std::snprintf(text, sizeof text, "v%03d", static_cast<int>(std::lround(vctl * 100)));
    return text;
}

double constant(const meas::Waveform& wave, const std::string& name) {
    const auto& values = wave.column(name);
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    if (*high - *low > 1e-6) throw meas::MeasureError(name + " is not constant in the run");
    return values.front();
}

// the window's levels from its deck's record, with the sweep's vctl points for the line decks
void window(const Options& options) {
    auto record = meas::Waveform::read(options.folder + "/window");
    auto levels = line::window_levels(meas::window_switching(record, options.vdd));
    line::write_levels(options.levels, levels);
    std::ofstream out(options.points);
    auto points = line::sweep_points(levels);
    for (std::size_t k = 0; k < points.size(); ++k) {
        char text[64];
        std::snprintf(text, sizeof text, ".csparam point_%zu=%.6g\n", k, points[k]);
        out << text;
    }
    if (!out) throw meas::MeasureError("cannot write " + options.points);
    print("window_low_v", levels.low);
    print("window_margin_low_v", levels.margin_low);
    print("window_margin_high_v", levels.margin_high);
    print("window_high_v", levels.high);
}

void sweep(const Options& options) {
    auto levels = line::read_levels(options.levels);
    auto points = line::sweep_points(levels);
    std::vector<line::Band> bands;
    for (int b = 0; b < 8; ++b) {
        line::Band band;
        for (int p = 0; p < 10; ++p) {
            std::string path = options.folder + "/sweep_1" + std::to_string(b) + std::to_string(p);
            if (!exists(path)) continue;
            auto wave = meas::Waveform::read(path);
            auto edge = line::track_edge(wave, line::loop_outputs(), options.vdd / 2, 1);
            band.vctl.push_back(constant(wave, "vctl"));
            band.delay.push_back(edge.delay());
        }
        std::vector<std::size_t> order(band.vctl.size());
        for (std::size_t i = 0; i < order.size(); ++i) order[i] = i;
        std::sort(order.begin(), order.end(), [&](auto x, auto y) { return band.vctl[x] < band.vctl[y]; });
        // a level that rounds onto a table point is the same run twice, and a zero-width segment would break the gains
        line::Band sorted;
        for (auto i : order) {
            if (!sorted.vctl.empty() && std::fabs(band.vctl[i] - sorted.vctl.back()) < 1e-6) continue;
            sorted.vctl.push_back(band.vctl[i]);
            sorted.delay.push_back(band.delay[i]);
        }
        for (double v : points)
            if (std::none_of(sorted.vctl.begin(), sorted.vctl.end(), [&](double x) { return std::fabs(x - v) < 1e-6; }))
                throw meas::MeasureError("band " + std::to_string(b) + " has no sweep point at vctl " + std::to_string(v));
        bands.push_back(sorted);
    }

    double shortest = 1e9, longest = 0;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        std::string name = "b" + std::to_string(b);
        for (double v : line::table_vctl) print("d_" + name + "_" + label(v) + "_ns", bands[b].at(v) * 1e9);
        print("d_" + name + "_low_ns", bands[b].at(levels.low) * 1e9);
        print("d_" + name + "_high_ns", bands[b].at(levels.high) * 1e9);
        // each end's gain is taken across the strip between the window level and its margin
        print("kdl_" + name + "_low_ns_per_v", bands[b].gain(levels.low, levels.margin_low) * 1e9);
        print("kdl_" + name + "_high_ns_per_v", bands[b].gain(levels.margin_high, levels.high) * 1e9);
        shortest = std::min(shortest, bands[b].at(levels.high));
        longest = std::max(longest, bands[b].at(levels.low));
    }
    print("delay_min_ns", shortest * 1e9);
    print("delay_max_ns", longest * 1e9);
    print("band_overlap_pct", line::band_overlap(bands, levels.low, levels.high));
    // what a band keeps once the logic moves locks beyond the margins; no row judges it
    print("band_overlap_margin_pct", line::band_overlap(bands, levels.margin_low, levels.margin_high));

    auto plan = line::choose_band(bands, options.period, levels.low, levels.high);
    if (!options.start.empty()) {
        std::ofstream out(options.start);
        double gain = bands[plan.band].slope_at(plan.vctl, levels.low, levels.high);
        out << ".csparam start_band=" << plan.band << "\n.csparam start_vctl=" << plan.vctl
            << "\n.csparam start_gain=" << gain << "\n";
        if (!out) throw meas::MeasureError("cannot write " + options.start);
    }
}

void lock(const Options& options) {
    double level = options.vdd / 2;
    double worst = 0, worst_signed = 0;
    for (int c = 0; c < options.conditions; ++c) {
        std::vector<double> vctl, delay;
        std::string last;
        for (int i = 0; i < 10; ++i) {
            std::string path = options.folder + "/lock_1" + std::to_string(c) + std::to_string(i);
            if (!exists(path)) break;
            auto wave = meas::Waveform::read(path);
            vctl.push_back(constant(wave, "vctl"));
            delay.push_back(line::track_edge(wave, line::loop_outputs(), level, options.edge).delay());
            last = path;
        }
        if (last.empty()) throw meas::MeasureError("no search record for input " + std::to_string(c));
        auto wave = meas::Waveform::read(last);
        auto edge = line::track_edge(wave, line::loop_outputs(), level, options.edge);
        auto phases = line::track_edge(wave, line::phase_outputs(), level, options.edge);
        // the eighth step ends on tap output 0 of the next cycle, one input period after its own edge
        auto outputs = line::track_edge(wave, line::tap_outputs(), level, options.edge);
        if (std::fabs(edge.delay() - options.period) > tolerance * options.period)
            throw meas::MeasureError("the search ended " + std::to_string((edge.delay() - options.period) * 1e12) +
                                     " ps from one period for input " + std::to_string(c));
        auto errors = line::spacing_errors(outputs, options.period);
        double signed_error = line::worst_signed(errors);
        if (std::fabs(signed_error) > worst) {
            worst = std::fabs(signed_error);
            worst_signed = signed_error;
        }
        if (options.spacing_only) {
            if (c == 0) print("lock_vctl_v", vctl.back());
            continue;
        }
        print("tap_spacing_input" + std::to_string(c) + "_pct", signed_error);
        if (c != 0) continue;

        for (std::size_t k = 0; k < errors.size(); ++k) print("tap_step" + std::to_string(k) + "_error_pct", errors[k]);
        auto result = line::search_result(vctl, delay, options.period);
        print("lock_vctl_v", result.vctl);
        print("lock_delay_ns", edge.delay() * 1e9);
        print("kdl_lock_ns_per_v", result.gain * 1e9);
        double ref = line::buffer_delay(wave, "d0", "ref", level, edge.tap[0]);
        double fb = line::buffer_delay(wave, "d8", "fb", level, edge.tap[8]);
        print("buffer_delay_phase8_ps", line::buffer_delay(wave, "d8", "phase8", level, phases.tap[8]) * 1e12);
        print("buffer_delay_ref_ps", ref * 1e12);
        print("buffer_delay_fb_ps", fb * 1e12);
        print("buffer_skew_ps", (fb - ref) * 1e12);

        const auto& time = wave.time();
        const auto& supply = wave.column("supply");
        const auto& current = wave.column("current");
        std::vector<double> power(time.size());
        for (std::size_t n = 0; n < time.size(); ++n) power[n] = supply[n] * current[n];
        double stop = time.back();
        print("line_power_mw", meas::time_average(time, power, stop - 2 * options.period, stop) * 1e3);
    }
    print("tap_spacing_error_pct", worst);
    print("tap_spacing_signed_pct", worst_signed);
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto options = parse(argc, argv);
        if (options.mode == "window") window(options);
        else if (options.mode == "sweep") sweep(options);
        else lock(options);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "line_measure: %s\n", error.what());
        return 1;
    }
    return 0;
}
#endif
