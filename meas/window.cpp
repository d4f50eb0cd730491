#include "window.hpp"

#include <algorithm>

namespace meas {

WindowSwitching window_switching(const Waveform& wave, double vdd) {
    const auto& time = wave.time();
    const auto& vctl = wave.column("vctl");
    if (vctl.empty()) throw MeasureError("the window record is empty");
    auto top = std::max_element(vctl.begin(), vctl.end()) - vctl.begin();
    double turn = time[static_cast<std::size_t>(top)];

    // vctl where a flag first crosses in the given direction on one side of the turn
    auto at = [&](const std::string& flag, Edge edge, bool rising_ramp) {
        for (double t : crossings(time, wave.column(flag), vdd / 2, edge))
            if ((t <= turn) == rising_ramp) return sample(time, vctl, t);
        throw MeasureError(flag + " does not switch on the " + (rising_ramp ? "rising" : "falling") + " ramp");
    };

    // the flags below the window are high while vctl is under their level, those above while it is over
    WindowSwitching points;
    points.low = {at("vctl_low", Edge::falling, true), at("vctl_low", Edge::rising, false)};
    points.margin_low = {at("margin_low", Edge::falling, true), at("margin_low", Edge::rising, false)};
    points.margin_high = {at("margin_high", Edge::rising, true), at("margin_high", Edge::falling, false)};
    points.high = {at("vctl_high", Edge::rising, true), at("vctl_high", Edge::falling, false)};
    return points;
}

}  // namespace meas
