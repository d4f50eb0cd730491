#pragma once

#include <string>
#include <vector>

#include "line_measure.hpp"

namespace band_choice {

// line delay of every band over the vctl grid of the model bench's line fit
struct Table {
    std::vector<double> vctl;
    std::vector<std::vector<double>> delay;
};
Table read_table(const std::string& folder, double vdd);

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
