#pragma once

#include <algorithm>
#include <cmath>
#include <cstddef>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace meas {

struct Settling {
    double overshoot = 0;    // share of the step's size
    std::size_t cycles = 0;  // up to the last one outside 10 % of the step
};

// The error's first deviation of over half the step from its settled value gives the side of the
// step, whose sign does not matter. The overshoot is the largest excursion past the settled value
// on the other side, and settling takes until the last cycle more than 10 % of the step from it.
// Callers outside meas pass their own error type.
template <typename Error = MeasureError>
Settling settling(const std::vector<double>& error, double settled, double step) {
    if (!std::isfinite(step) || step == 0) throw Error("step response: the step must be finite and not zero");
    if (!std::isfinite(settled)) throw Error("step response: the settled error is not finite");
    double size = std::fabs(step);
    double side = 0;
    double largest = 0;
    std::size_t last_outside = 0;
    for (std::size_t k = 0; k < error.size(); ++k) {
        if (!std::isfinite(error[k]))
            throw Error("step response: error sample " + std::to_string(k) + " is not finite");
        double deviation = error[k] - settled;
        if (std::fabs(deviation) > 0.1 * size) last_outside = k;
        if (side != 0) largest = std::max(largest, -side * deviation);
        else if (std::fabs(deviation) > 0.5 * size) side = deviation > 0 ? 1 : -1;
    }
    if (side == 0) throw Error("step response: the error never moves by half the step");

    Settling result;
    result.overshoot = largest / size;
    result.cycles = last_outside + 1;
    return result;
}

}  // namespace meas
