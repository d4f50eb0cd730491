#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"
#include "window.hpp"

namespace line {

constexpr int taps = 9;

// rising crossings of one edge at nine outputs, followed output by output from the given rise of
// the first
struct Edge {
    std::vector<double> tap;
    double delay() const { return tap.at(taps - 1) - tap.at(0); }
};

Edge track_edge(const meas::Waveform& wave, const std::vector<std::string>& outputs, double level,
                std::size_t first_rise);

// the loop's ref, taps 1 to 7 and fb, and the interpolator phases after ref
std::vector<std::string> loop_outputs();
std::vector<std::string> phase_outputs();

// the IP's tap outputs 0 to 7, then tap output 0 again, whose edge is then the next cycle's
std::vector<std::string> tap_outputs();

// error of the eight steps between the nine times of an edge, against period / 8, in percent
std::vector<double> spacing_errors(const Edge& edge, double period);

// the value of largest magnitude, with its sign
double worst_signed(const std::vector<double>& values);

// vctl at which each window flag asserts, on the way out of the window or past a margin
struct Levels {
    double low = 0;
    double margin_low = 0;
    double margin_high = 0;
    double high = 0;
};

// The flags below the window assert on falling vctl and those above on rising vctl, so their
// hysteresis lies inside the window. Both fail unless the levels ascend.
Levels window_levels(const meas::WindowSwitching& points);
void check_order(const Levels& levels);

// file of the four "window_..._v = value" lines that the window step prints
void write_levels(const std::string& path, const Levels& levels);
Levels read_levels(const std::string& path);

// vctl of the delay sweep: the fixed table and the four levels, ascending
extern const std::vector<double> table_vctl;
std::vector<double> sweep_points(const Levels& levels);

// delay of one band at a set of vctl values, sorted by vctl
struct Band {
    std::vector<double> vctl;
    std::vector<double> delay;
    double at(double v) const;                         // the point at exactly this vctl
    double gain(double from, double to) const;          // -(D(to) - D(from)) / (to - from)
    double slope_at(double v, double low, double high) const;  // gain of the window segment holding v
    bool holds(double target, double low, double high) const;
    double vctl_for(double target, double low, double high) const;  // piecewise linear
};

struct Plan {
    int band = -1;
    double vctl = 0;
};

// the band whose vctl for the target delay lies nearest the middle of the window
Plan choose_band(const std::vector<Band>& bands, double target, double low, double high);

// least overlap of adjacent bands, in percent of the faster band's slow end
double band_overlap(const std::vector<Band>& bands, double low, double high);

// vctl at the target delay from the iterations of a search, and the delay gain there
struct Search {
    double vctl = 0;
    double gain = 0;
};
Search search_result(const std::vector<double>& vctl, const std::vector<double>& delay, double target);

// delay from the rising edge of a stage output to the rising edge of a cmos output nearest a time,
// both at the same level
double buffer_delay(const meas::Waveform& wave, const std::string& input, const std::string& output,
                    double level, double near);

}  // namespace line
