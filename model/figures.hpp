#pragma once

#include <cmath>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit.hpp"
#include "loop.hpp"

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
    double measured = 0;  // decay of the model's error
    double analytic = 0;  // settled per-cycle gain from the fit
    bool outside_window = false;  // settled beyond a window comparator, so no step was applied
};

// The loop is held at band with the logic's controls overridden, armed with D short of T, settled,
// and then given a phase step of step_ps by a vctl step.
Gain measure_gain(const Fit& fit, int band, double frequency_hz, bool canceller, double step_ps = 20);

// largest excursion of the error beyond its settled value, on the far side from the step's
// first deviation, in % of the step (0 when it never crosses)
double overshoot_pct(const std::vector<double>& error, double settled, double step);

// -3 dB frequency over the input frequency of the delay's response to a period step, from the
// per-cycle delays before (their first value) and after the step; the loop's transfer from the
// period to the delay is the difference of the normalised step response
double tracking_bandwidth(const std::vector<double>& delay);

struct StepResponse {
    int band = 0;
    double frequency_hz = 0;
    bool canceller = false;
    double vctl_v = 0;
    double overshoot_pct = 0;
    double bandwidth_ratio = 0;
    double settle_ns = 0;  // from the step into 10 % of the step around the settled error
    bool outside_window = false;  // settled beyond a window comparator, so no step was applied
};

// The loop is held at band with the logic's controls overridden and settled as for measure_gain,
// then the input period steps by the fraction given, up or down.
// With lock_vctl_v given, the band's delay is scaled so that the loop locks there, as the
// transistors do, and the step starts from the transistors' state.
StepResponse period_step(const Fit& fit, int band, double frequency_hz, bool canceller, double fraction = 0.015,
                         double lock_vctl_v = NAN);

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

// register write of a transistor run, taken on the model's port from time_ns on
struct RegisterWrite {
    double time_ns = 0;
    int address = 0;
    int data = 0;
};

// the start of a transistor run, as the model needs it
struct RunStart {
    double period_ns = 0;
    double vctl_v = 0;                // at time zero
    std::vector<RegisterWrite> writes;
    double arm_vctl_v = NAN;          // at the rise of arm, NAN keeps the model's own
    int arm_band = -1;                // at the rise of arm, -1 skips the check
    double span_ns = 0;               // from the rise of arm to the end of the run
};

struct Replay {
    double arm_ns = 0;
    double reset_vctl_v = 0;  // the model's own vctl at the rise of arm
    int band = 0;
    std::vector<Cycle> cycles;  // every cycle launched at or after the rise of arm
};

// The model from a transistor run's start: the same period, vctl and register writes, through
// RESET and SETTLE to the rise of arm, where vctl is set to the run's own, then span_ns on.
Replay replay_start(const Fit& fit, const RunStart& start);

}  // namespace strobe
