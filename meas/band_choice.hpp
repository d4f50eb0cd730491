#pragma once

#include <string>
#include <vector>

#include "line_measure.hpp"

namespace band_choice {

// line delay of the fitted bands over the vctl grid of the line fit, a row a band
struct Table {
    std::vector<int> bands;
    std::vector<double> vctl;
    std::vector<std::vector<double>> delay;
};
Table read_table(const std::string& folder, double vdd, const std::vector<int>& bands = {0, 1, 2, 3, 4, 5, 6, 7});

// The bands whose delay at the scan's one vctl point lies nearest the period on either side: the
// fastest slower than it and the slowest faster, one band where the period lies beyond them all.
// The band nearest mid-window that holds the period is one of them when the scan sits near
// mid-window, since the lock point rises with the band.
std::vector<int> scan(const std::string& folder, double vdd, double period);

// band numbers from a comma-separated list, each 0 to 7, ascending, none repeated
std::vector<int> parse_bands(const std::string& text);

// each band cut to the window, with points at its two levels
std::vector<line::Band> window_bands(const Table& table, double low, double high);

struct Choice {
    int band = -1;
    double lock = 0;
    double start = 0;
    double late = 0;  // vctl of the offset start
};

// The band whose lock point for the period lies nearest mid-window, a start above the lock
// point by about `above`, rounded to `step` (no start while `above` is zero), and the vctl in
// that band whose delay is `late` periods over one period, or under it when `late` is
// negative (none while `late` is zero).
Choice choose(const Table& table, const line::Levels& levels, double period, double above, double step,
              double late = 0);

}  // namespace band_choice
