#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "fit.hpp"

namespace strobe {

class FigureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// per-cycle gain a from e_k - settled = A (1 - a)^k, fitted where the deviation lies between
// 5 % and 90 % of its largest value, or from the first cycle after the peak when it falls faster
double decay_gain(const std::vector<double>& error, double settled);

struct Gain {
    int band = 0;
    double frequency_hz = 0;
    bool canceller = false;
    double vctl_v = 0;
    double measured = 0;
    double analytic = 0;
    bool outside_window = false;  // settled beyond a window comparator, so no step was applied
};

// The loop is held at band with the logic's controls overridden, armed with D short of T, settled,
// and then given a phase step of step_ps by a vctl step.
Gain measure_gain(const Fit& fit, int band, double frequency_hz, bool canceller, double step_ps = 20);

// bands whose delay holds the period inside the control window
std::vector<int> bands_holding(const Fit& fit, double period_ns);

struct StartRun {
    double frequency_hz = 0;
    int phase = 0;
    bool bypass = false;
    bool locked = false;
    bool cal_fail = false;
    double lock_time_us = 0;
    int band = 0;
    double delay_ns = 0;
    double period_ns = 0;
    double settled_error_ps = 0;
    bool harmonic = false;
};

// Cold start from reset with the default registers and enable written (with cancel_bypass when
// bypass is set). The phase sets the input clock's first edge and the divider's first count. A start
// that has neither locked nor failed by limit_us ends there.
StartRun cold_start(const Fit& fit, double frequency_hz, int phase, bool bypass, long settle_cycles = 4096,
                    double limit_us = 20);

}  // namespace strobe
