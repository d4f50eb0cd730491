#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "../meas/line_measure.hpp"
#include "check.hpp"
#include "window_record.hpp"

namespace {

const double ps = 1e-12;
const double period = 1.25e-9;
const double vdd = 1.8;

// a 50 % clock with 40 ps linear edges whose first rising edge starts at delay
double clock(double t, double delay, double clock_period) {
    double phase = std::fmod(t - delay + 100 * clock_period, clock_period);
    double edge = 40 * ps;
    if (phase < edge) return vdd * phase / edge;
    if (phase < clock_period / 2) return vdd;
    if (phase < clock_period / 2 + edge) return vdd * (1 - (phase - clock_period / 2) / edge);
    return 0;
}

// output k (ref, tap1 to tap7, fb) rises at start + k * step + extra[k], phase k a further
// phase_delay + phase_extra[k] later and tap output k (0 to 7) out_delay + out_extra[k] later
// (half-level crossings 20 ps after the edge starts)
struct Record {
    double start = 1e-9;
    double step = period / 8;
    double clock_period = period;
    double vctl = 0.85;
    std::vector<double> extra = std::vector<double>(9, 0.0);
    std::vector<double> phase_extra = std::vector<double>(9, 0.0);
    double phase_delay = 30 * ps;
    std::vector<double> out_extra = std::vector<double>(8, 0.0);
    double out_delay = 25 * ps;
    bool with_outputs = true;
    double stop = 6e-9;
    double buffer = 0;   // stage outputs d0 and d8 this long before ref and fb
    double fb_skew = 0;  // and d8 this much earlier again
    double sample_step = 2 * ps;
};

std::string write(const std::string& path, const Record& r) {
    std::ofstream out(path);
    out << "time ref";
    for (int k = 1; k < 8; ++k) out << " tap" << k;
    out << " fb";
    for (int k = 1; k < 9; ++k) out << " phase" << k;
    if (r.with_outputs)
        for (int k = 0; k < 8; ++k) out << " tap_out" << k;
    out << " d0 d8 vctl supply current\n";
    for (double t = 0; t <= r.stop + 0.5 * ps; t += r.sample_step) {
        out << t;
        for (int k = 0; k < 9; ++k) out << " " << clock(t, r.start + k * r.step + r.extra[k], r.clock_period);
        for (int k = 1; k < 9; ++k)
            out << " " << clock(t, r.start + k * r.step + r.extra[k] + r.phase_delay + r.phase_extra[k], r.clock_period);
        for (int k = 0; k < 8 && r.with_outputs; ++k)
            out << " " << clock(t, r.start + k * r.step + r.extra[k] + r.out_delay + r.out_extra[k], r.clock_period);
        double d0 = clock(t + r.buffer, r.start + r.extra[0], r.clock_period);
        double d8 = clock(t + r.buffer + r.fb_skew, r.start + 8 * r.step + r.extra[8], r.clock_period);
        out << " " << d0 << " " << d8 << " " << r.vctl << " " << vdd << " " << 1e-3 << "\n";
    }
    return path;
}

std::map<std::string, double> run(const std::string& command, int& status) {
    std::map<std::string, double> figures;
    FILE* pipe = popen((command + " 2>/dev/null").c_str(), "r");
    if (!pipe) {
        status = -1;
        return figures;
    }
    char text[256];
    while (std::fgets(text, sizeof text, pipe)) {
        std::istringstream line(text);
        std::string name, equals;
        double value;
        if (line >> name >> equals >> value && equals == "=") figures[name] = value;
    }
    status = pclose(pipe);
    return figures;
}

void test_spacing(const std::string& base) {
    std::string folder = base + "/unit";
    std::system(("mkdir -p " + folder).c_str());
    auto loop = line::loop_outputs();
    auto outputs = line::tap_outputs();
    Record r;
    r.out_extra[3] = 10 * ps;  // tap output 3 late: step 2 is 10 ps long, step 3 10 ps short
    auto wave = meas::Waveform::read(write(folder + "/late3", r));
    auto edge = line::track_edge(wave, loop, vdd / 2, 1);
    near(edge.tap[0], r.start + 20 * ps, 0.1 * ps, "ref crosses half way up its edge");
    near(edge.delay(), period, 0.1 * ps, "delay of an even line is one period");
    auto output_edge = line::track_edge(wave, outputs, vdd / 2, 2);
    near(output_edge.tap[0], r.start + period + r.out_delay + 20 * ps, 0.1 * ps, "the second edge of tap output 0");
    near(output_edge.delay(), period, 0.1 * ps, "the last time is tap output 0 one period later");
    auto errors = line::spacing_errors(output_edge, period);
    check(errors.size() == 8, "eight steps, wrap included");
    near(errors[2], 10 * ps / (period / 8) * 100, 0.05, "a late output lengthens the step before it");
    near(errors[3], -10 * ps / (period / 8) * 100, 0.05, "and shortens the step after it");
    near(errors[0], 0, 0.05, "other steps are even");
    near(errors[7], 0, 0.05, "the wrap step is even");

    // tap output 0 starts the first step and ends the wrap step, so a late one shortens the first
    Record wrap;
    wrap.out_extra[0] = 30 * ps;
    auto wrapped = line::spacing_errors(
        line::track_edge(meas::Waveform::read(write(folder + "/wrap", wrap)), outputs, vdd / 2, 2), period);
    near(wrapped[0], -30 * ps / (period / 8) * 100, 0.05, "a late tap output 0 shortens the first step");
    near(wrapped[7], 30 * ps / (period / 8) * 100, 0.05, "and lengthens the wrap step");

    // a line longer than one period with the tap outputs following it: the wrap step takes up the rest
    Record long_line;
    long_line.step = 1.04 * period / 8;
    auto stretched = line::spacing_errors(
        line::track_edge(meas::Waveform::read(write(folder + "/long", long_line)), outputs, vdd / 2, 2), period);
    near(stretched[1], 4, 0.05, "a slow stage lengthens an inner step");
    near(stretched[7], -28, 0.05, "the wrap step is what is left of the period");
    throws([] { line::spacing_errors(line::Edge{{0, 1, 2}}, period); }, "an edge of three times fails");

    // a line slower than one period still pairs each tap with the same edge
    Record slow;
    slow.step = 1.5 * period / 8;
    slow.stop = 8e-9;
    auto slow_edge = line::track_edge(meas::Waveform::read(write(folder + "/slow", slow)), loop, vdd / 2, 2);
    near(slow_edge.delay(), 1.5 * period, 0.1 * ps, "delay beyond one period is tracked tap by tap");

    check(line::worst_signed({1.0, -3.0, 2.0}) == -3.0, "worst keeps a negative sign");
    check(line::worst_signed({-1.0, 3.0, -2.0}) == 3.0, "worst keeps a positive sign");
    check(line::worst_signed({4.0, -3.0}) == 4.0 && line::worst_signed({-3.0, 4.0}) == 4.0,
          "worst is found in either order");
    throws([] { line::worst_signed({}); }, "worst of nothing fails");

    Record short_record;
    short_record.stop = 1.1e-9;
    throws([&] { line::track_edge(meas::Waveform::read(write(folder + "/short", short_record)), loop, vdd / 2, 1); },
           "a record that ends before fb fails");
}

line::Band band_of(std::vector<double> delay) {
    line::Band band;
    band.vctl = {0.45, 0.55, 0.60, 0.85, 1.10, 1.15, 1.25};
    band.delay = delay;
    return band;
}

void test_bands() {
    // delays in ns, falling with vctl
    auto fast = band_of({1.6e-9, 1.4e-9, 1.3e-9, 1.0e-9, 0.8e-9, 0.75e-9, 0.7e-9});
    auto slow = band_of({2.4e-9, 2.1e-9, 1.95e-9, 1.5e-9, 1.2e-9, 1.1e-9, 1.0e-9});
    near(fast.gain(0.55, 0.60) * 1e9, 2.0, 1e-9, "gain at the low end is 0.1 ns over 50 mV");
    near(fast.gain(1.10, 1.15) * 1e9, 1.0, 1e-9, "gain at the high end is 0.05 ns over 50 mV");
    check(fast.gain(0.55, 0.60) > 0, "gain is positive when the line speeds up with vctl");
    near(line::band_overlap({fast, slow}, 0.55, 1.15), (1.4 - 1.1) / 1.1 * 100, 1e-9, "overlap of two bands");
    near(line::band_overlap({fast, slow, band_of({3e-9, 2.8e-9, 2.6e-9, 2.2e-9, 1.9e-9, 1.38e-9, 1.3e-9})}, 0.55, 1.15),
         (2.1 - 1.38) / 1.38 * 100 < (1.4 - 1.1) / 1.1 * 100 ? (2.1 - 1.38) / 1.38 * 100 : (1.4 - 1.1) / 1.1 * 100,
         1e-9, "least overlap is taken over every pair");
    auto gap = band_of({1.1e-9, 0.9e-9, 0.88e-9, 0.8e-9, 0.7e-9, 0.65e-9, 0.6e-9});
    check(line::band_overlap({gap, slow}, 0.55, 1.15) < 0, "bands that leave a gap give a negative overlap");

    auto plan = line::choose_band({fast, slow}, 1.25e-9, 0.55, 1.15);
    check(plan.band == 0, "1.25 ns sits nearer mid-window in the faster band");
    near(plan.vctl, 0.60 + (1.3 - 1.25) / (1.3 - 1.0) * 0.25, 1e-9, "vctl by interpolation");
    auto plan_slow = line::choose_band({slow, fast}, 1.25e-9, 0.55, 1.15);
    check(plan_slow.band == 1, "the choice follows the band, not its position");
    throws([&] { line::choose_band({fast, slow}, 3e-9, 0.55, 1.15); }, "no band holding the target fails");
    throws([&] { fast.at(0.7); }, "a vctl that was not swept fails");

    auto found = line::search_result({0.80, 0.86, 0.85}, {1.30e-9, 1.238e-9, 1.2505e-9}, 1.25e-9);
    near(found.gain * 1e9, (1.2505 - 1.238) / 0.01, 1e-6, "gain from the two iterations nearest the target");
    near(found.vctl, 0.85 + 0.0005e-9 / found.gain, 1e-9, "vctl moved by the residual over the gain");
    throws([] { line::search_result({0.85, 0.85}, {1.2e-9, 1.2e-9}, 1.25e-9); }, "a search that never moved fails");
    throws([] { line::search_result({0.80, 0.90}, {1.2e-9, 1.3e-9}, 1.25e-9); }, "a delay rising with vctl fails");
}

void test_levels(const std::string& base) {
    // each flag 20 mV of hysteresis, so a level read on the wrong ramp is 20 mV off
    const double rising[4] = {0.57, 0.63, 1.09, 1.15};
    const double falling[4] = {0.55, 0.61, 1.07, 1.13};
    std::istringstream record(window_record(rising, falling));
    auto switching = meas::window_switching(meas::Waveform::parse(record, "test"), vdd);
    auto levels = line::window_levels(switching);
    near(levels.low, 0.55, 1e-3, "vctl_low asserts on the falling ramp");
    near(levels.margin_low, 0.61, 1e-3, "margin_low asserts on the falling ramp");
    near(levels.margin_high, 1.09, 1e-3, "margin_high asserts on the rising ramp");
    near(levels.high, 1.15, 1e-3, "vctl_high asserts on the rising ramp");

    const double low_above_margin[4] = {0.57, 0.63, 1.09, 1.15};
    const double late_low[4] = {0.62, 0.61, 1.07, 1.13};
    std::istringstream crossed_low(window_record(low_above_margin, late_low));
    throws([&] { line::window_levels(meas::window_switching(meas::Waveform::parse(crossed_low, "test"), vdd)); },
           "vctl_low asserting above margin_low fails");
    const double margin_above_high[4] = {0.57, 0.63, 1.16, 1.15};
    std::istringstream crossed_high(window_record(margin_above_high, falling));
    throws([&] { line::window_levels(meas::window_switching(meas::Waveform::parse(crossed_high, "test"), vdd)); },
           "margin_high asserting above vctl_high fails");

    // level file written and read back
    std::string folder = base + "/levels";
    std::system(("rm -rf " + folder + " && mkdir -p " + folder).c_str());
    line::Levels slow{0.523456, 0.580123, 1.03612, 1.09321};
    line::write_levels(folder + "/levels.txt", slow);
    auto back = line::read_levels(folder + "/levels.txt");
    check(back.low == 0.523456 && back.margin_low == 0.580123 && back.margin_high == 1.03612 && back.high == 1.09321,
          "levels come back as written, each in its place");
    auto points = line::sweep_points(slow);
    check(points.size() == 9, "nine sweep points");
    check(std::is_sorted(points.begin(), points.end()), "sweep points ascend");
    check(points[1] == 0.523456 && points[2] == 0.55 && points[3] == 0.580123 && points[5] == 1.03612 &&
              points[6] == 1.09321 && points[7] == 1.15,
          "levels fall between the table's points");

    auto refused = [&](const std::string& text, const std::string& what) {
        std::ofstream(folder + "/bad.txt") << text;
        throws([&] { line::read_levels(folder + "/bad.txt"); }, what);
    };
    const std::string good = "window_low_v = 0.55\nwindow_margin_low_v = 0.61\nwindow_margin_high_v = 1.09\n";
    refused(good, "a missing level fails");
    refused(good + "window_high_v = 1.1x\n", "a garbled number fails");
    refused(good + "window_high_v =\n", "an empty number fails");
    refused(good + "window_high_v = 1.15\nwindow_high_v = 1.16\n", "a repeated level fails");
    refused(good + "window_high_v = 1.15\nwindow_top_v = 1.2\n", "an unknown name fails");
    refused(good + "window_high_v = 1.15\n\n", "a blank line fails");
    refused(good + "window_high 1.15\n", "a line without its equals sign fails");
    refused(good + "window_high_v = 1.05\n", "high below margin high fails");
    refused("window_low_v = 0.62\nwindow_margin_low_v = 0.61\nwindow_margin_high_v = 1.09\nwindow_high_v = 1.15\n",
            "low above margin low fails");
    refused("window_low_v = 0.55\nwindow_margin_low_v = 1.10\nwindow_margin_high_v = 1.09\nwindow_high_v = 1.15\n",
            "margin low above margin high fails");
    std::ofstream(folder + "/good.txt") << good << "window_high_v = 1.15\n";
    near(line::read_levels(folder + "/good.txt").high, 1.15, 1e-12, "a whole file reads");
    throws([&] { line::read_levels(folder + "/none.txt"); }, "a missing level file fails");
}

// sweep delay of band b at vctl in ns: 0.6 ns x 1.46^b x f(vctl), f curved so the two window ends differ in gain
double shape(double v) {
    return 3.2 - 3.4 * v + 1.2 * v * v;
}

double sweep_delay(int band, double v) {
    return 0.6 * std::pow(1.46, band) * shape(v);
}

// one record a band and point, as the sweep deck writes them
void write_sweep(const std::string& folder, const line::Levels& levels) {
    std::system(("rm -rf " + folder + " && mkdir -p " + folder).c_str());
    auto points = line::sweep_points(levels);
    for (int b = 0; b < 8; ++b) {
        for (std::size_t p = 0; p < points.size(); ++p) {
            Record r;
            r.clock_period = 20e-9;
            r.start = 0.5e-9;
            r.step = sweep_delay(b, points[p]) * 1e-9 / 8;
            r.vctl = points[p];
            r.stop = r.start + 8 * r.step + 0.1e-9;
            r.sample_step = 5 * ps;
            write(folder + "/sweep_1" + std::to_string(b) + std::to_string(p), r);
        }
    }
    line::write_levels(folder + "/levels.txt", levels);
}

// sweep figures against the known curve at the given levels
void check_sweep(const std::map<std::string, double>& figures, const line::Levels& at, const std::string& corner) {
    auto figure = [&](const std::string& name) {
        auto found = figures.find(name);
        return found == figures.end() ? NAN : found->second;
    };
    auto gain = [](int band, double from, double to) {
        return -(sweep_delay(band, to) - sweep_delay(band, from)) / (to - from);
    };
    near(figure("d_b0_v085_ns"), sweep_delay(0, 0.85), 1e-4, corner + ": band 0 mid-window delay");
    near(figure("d_b2_v055_ns"), sweep_delay(2, 0.55), 1e-4, corner + ": band 2 table point at 0.55 V");
    near(figure("d_b1_low_ns"), sweep_delay(1, at.low), 1e-4, corner + ": band 1 at the window's low level");
    near(figure("d_b1_high_ns"), sweep_delay(1, at.high), 1e-4, corner + ": band 1 at the window's high level");
    near(figure("kdl_b0_low_ns_per_v"), gain(0, at.low, at.margin_low), 2e-3,
         corner + ": gain from the low level to its margin");
    near(figure("kdl_b3_high_ns_per_v"), gain(3, at.margin_high, at.high), 2e-3,
         corner + ": gain from the high margin to the high level");
    near(figure("delay_min_ns"), sweep_delay(0, at.high), 1e-4, corner + ": fastest band at the high level");
    near(figure("delay_max_ns"), sweep_delay(7, at.low), 1e-3, corner + ": slowest band at the low level");
    near(figure("band_overlap_pct"), (shape(at.low) / (1.46 * shape(at.high)) - 1) * 100, 0.02,
         corner + ": overlap between the window levels");
    near(figure("band_overlap_margin_pct"), (shape(at.margin_low) / (1.46 * shape(at.margin_high)) - 1) * 100, 0.02,
         corner + ": overlap between the margins");
}

void test_tool(const std::string& tool, const std::string& base) {
    auto fast = band_of({1.6e-9, 1.4e-9, 1.3e-9, 1.0e-9, 0.8e-9, 0.75e-9, 0.7e-9});
    int status = 0;

    // window step: levels printed and written, and the sweep's points for the line decks
    std::string levels_folder = base + "/window";
    std::system(("rm -rf " + levels_folder + " && mkdir -p " + levels_folder).c_str());
    const double rising[4] = {0.57, 0.63, 1.09, 1.15};
    const double falling[4] = {0.55, 0.61, 1.07, 1.13};
    std::ofstream(levels_folder + "/window") << window_record(rising, falling);
    std::string window_command = tool + " window --vdd 1.8 --levels " + levels_folder + "/levels.txt --points " +
                                 levels_folder + "/points.spice " + levels_folder;
    auto figures = run(window_command, status);
    check(status == 0, "window runs");
    near(figures["window_low_v"], 0.55, 1e-3, "window_low_v is where vctl_low asserts");
    near(figures["window_margin_low_v"], 0.61, 1e-3, "window_margin_low_v is where margin_low asserts");
    near(figures["window_margin_high_v"], 1.09, 1e-3, "window_margin_high_v is where margin_high asserts");
    near(figures["window_high_v"], 1.15, 1e-3, "window_high_v is where vctl_high asserts");
    near(line::read_levels(levels_folder + "/levels.txt").margin_low, figures["window_margin_low_v"], 1e-6,
         "the level file holds the printed levels");
    {
        std::ifstream in(levels_folder + "/points.spice");
        std::string text((std::istreambuf_iterator<char>(in)), std::istreambuf_iterator<char>());
        check(text.find(".csparam point_0=0.45\n") != std::string::npos &&
                  text.find(".csparam point_8=1.25\n") != std::string::npos &&
                  text.find(".csparam point_9") == std::string::npos,
              "nine points from 0.45 to 1.25 V for the deck");
    }
    run(tool + " window --vdd 1.8 --levels " + levels_folder + "/levels.txt " + levels_folder, status);
    check(status != 0, "a window step without a points file fails");
    const double crossed[4] = {0.62, 0.61, 1.07, 1.13};
    std::ofstream(levels_folder + "/window") << window_record(rising, crossed);
    run(window_command, status);
    check(status != 0, "levels out of order fail the window step");
    std::system(("rm -f " + levels_folder + "/window").c_str());
    run(window_command, status);
    check(status != 0, "a missing window record fails");

    // sweep folders at the typical levels and at the slow corner's, band b scaled by 1.46^b
    line::Levels typical{0.55, 0.61, 1.09, 1.15};
    line::Levels slow_corner{0.523, 0.58, 1.036, 1.093};
    std::string sweep = base + "/sweep", sweep_slow = base + "/sweep_slow";
    write_sweep(sweep, typical);
    write_sweep(sweep_slow, slow_corner);
    std::string arguments = " --period 1.25e-9 --vdd 1.8 --levels ";
    figures = run(tool + " sweep" + arguments + sweep + "/levels.txt --start " + sweep + "/start.spice " + sweep, status);
    check(status == 0, "sweep runs");
    check_sweep(figures, typical, "typical levels");
    auto slow_figures = run(tool + " sweep" + arguments + sweep_slow + "/levels.txt " + sweep_slow, status);
    check(status == 0, "sweep at the slow corner's levels runs");
    check_sweep(slow_figures, slow_corner, "slow levels");
    near(slow_figures["delay_min_ns"] - figures["delay_min_ns"], sweep_delay(0, 1.093) - sweep_delay(0, 1.15), 2e-4,
         "a high level 57 mV lower lengthens the shortest delay by the curve's step");
    near(slow_figures["band_overlap_pct"] - figures["band_overlap_pct"],
         (shape(0.523) / shape(1.093) - shape(0.55) / shape(1.15)) / 1.46 * 100, 0.03,
         "the overlap follows both levels");

    run(tool + " sweep" + arguments + sweep_slow + "/levels.txt " + sweep, status);
    check(status != 0, "levels that the sweep did not run at fail");
    run(tool + " sweep --period 1.25e-9 --vdd 1.8 " + sweep, status);
    check(status != 0, "a sweep without levels fails");
    run(tool + " sweep" + arguments + sweep + "/none.txt " + sweep, status);
    check(status != 0, "a missing level file fails the sweep");
    std::ofstream(sweep + "/garbled.txt") << "window_low_v = 0.55\nwindow_margin_low_v = x\n";
    run(tool + " sweep" + arguments + sweep + "/garbled.txt " + sweep, status);
    check(status != 0, "a garbled level file fails the sweep");
    std::ofstream(sweep + "/crossed.txt")
        << "window_low_v = 0.55\nwindow_margin_low_v = 0.61\nwindow_margin_high_v = 1.15\nwindow_high_v = 1.09\n";
    run(tool + " sweep" + arguments + sweep + "/crossed.txt " + sweep, status);
    check(status != 0, "levels out of order fail the sweep");

    std::ifstream start(sweep + "/start.spice");
    std::string text((std::istreambuf_iterator<char>(start)), std::istreambuf_iterator<char>());
    check(text.find("start_band=1") != std::string::npos, "1.25 ns sits nearest mid-window in band 1");
    check(text.find("start_gain=") != std::string::npos, "the start point carries its delay gain");
    near(fast.slope_at(0.7, 0.55, 1.15) * 1e9, (1.3 - 1.0) / 0.25, 1e-9, "gain of the window segment");

    // lock folder: a search of three iterations ending on D = T, tap output 4 3 ps late and tap output 5
    // 8 ps early
    std::string lock = base + "/lock";
    std::system(("rm -rf " + lock + " && mkdir -p " + lock).c_str());
    std::vector<double> steps = {1.30e-9 / 8, 1.24e-9 / 8, period / 8};
    std::vector<double> levels = {0.80, 0.86, 0.852};
    for (int i = 0; i < 3; ++i) {
        Record r;
        r.step = steps[i];
        r.vctl = levels[i];
        r.out_extra[4] = 3 * ps;
        r.out_extra[5] = -8 * ps;
        r.phase_extra[4] = 12 * ps;
        r.buffer = 150 * ps;
        r.fb_skew = 4 * ps;
        r.stop = 9e-9;
        write(lock + "/lock_10" + std::to_string(i), r);
    }
    figures = run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 1 " + lock, status);
    check(status == 0, "lock runs");
    near(figures["tap_spacing_error_pct"], 11 * ps / (period / 8) * 100, 0.05, "worst step is a magnitude");
    near(figures["tap_spacing_signed_pct"], -11 * ps / (period / 8) * 100, 0.05, "the worst step is short");
    near(figures["tap_step3_error_pct"], 3 * ps / (period / 8) * 100, 0.05, "a late tap output 4 lengthens step 3");
    near(figures["tap_step5_error_pct"], 8 * ps / (period / 8) * 100, 0.05, "an early tap output 5 lengthens step 5");
    near(figures["lock_delay_ns"], 1.25, 0.0005, "delay at the end of the search");
    near(figures["kdl_lock_ns_per_v"], (1.24 - 1.25) / (0.852 - 0.86) , 0.01, "gain near the lock point");
    near(figures["buffer_delay_ref_ps"], 150, 0.5, "ref buffer delay");
    near(figures["buffer_delay_fb_ps"], 154, 0.5, "fb buffer delay");
    near(figures["buffer_skew_ps"], 4, 0.5, "a slower fb buffer gives a positive skew");
    near(figures["buffer_delay_phase8_ps"], 184, 0.5, "the phase output lags fb by the phase driver");
    near(figures["line_power_mw"], 1.8, 1e-6, "power from supply and current");

    // missing and garbled records
    figures = run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 2 " + lock, status);
    check(status != 0, "a missing input condition fails");
    {
        std::ofstream garbled(lock + "/lock_102");
        garbled << "time tap0 tap1\n0 0 x\n";
    }
    run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 1 " + lock, status);
    check(status != 0, "a garbled record fails");
    std::system(("rm -f " + lock + "/lock_102").c_str());
    std::string bare = base + "/bare";
    std::system(("rm -rf " + bare + " && mkdir -p " + bare).c_str());
    Record no_outputs;
    no_outputs.with_outputs = false;
    no_outputs.stop = 9e-9;
    write(bare + "/lock_100", no_outputs);
    run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 1 " + bare, status);
    check(status != 0, "a record without the tap outputs fails");
    run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 1 --spacing-only " + bare, status);
    check(status != 0, "and fails a mismatch sample too");
    run(tool + " lock --period 1.25e-9 --vdd 1.8 --conditions 1 " + base + "/nothing", status);
    check(status != 0, "an empty folder fails");
    run(tool + " lock --period 1.0e-9 --vdd 1.8 --conditions 1 " + lock, status);
    check(status != 0, "a search that did not reach one period fails");
    std::system(("rm -f " + sweep + "/sweep_135").c_str());
    run(tool + " sweep" + arguments + sweep + "/levels.txt " + sweep, status);
    check(status != 0, "a missing sweep point fails");
    run(tool + " sweep --vdd 1.8 --levels " + sweep + "/levels.txt " + sweep, status);
    check(status != 0, "a missing period fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: line_measure_test LINE_MEASURE FOLDER\n");
        return 2;
    }
    std::string base = argv[2];
    test_spacing(base);
    test_bands();
    test_levels(base);
    test_tool(argv[1], base);
    return finish("line_measure_test");
}
