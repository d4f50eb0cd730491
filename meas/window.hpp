#pragma once

#include "waveform.hpp"

namespace meas {

// vctl at which one comparator flag crosses half the supply on each ramp of the window deck
struct FlagSwitching {
    double rising = 0;
    double falling = 0;
};

// the four flags of the window on a slow vctl ramp up and back down (benches/model/window_fit.sp)
struct WindowSwitching {
    FlagSwitching low;
    FlagSwitching margin_low;
    FlagSwitching margin_high;
    FlagSwitching high;
};
WindowSwitching window_switching(const Waveform& wave, double vdd);

}  // namespace meas
