#pragma once

#include <string>
#include <vector>

#include "waveform.hpp"

namespace meas {

// A phase step from the rise of arm. Row 0 is the rise itself and carries the error of the first
// cycle launched at or after it; the rows after it are every such cycle (ref edge time, error).
struct StepRecord {
    std::vector<double> time;
    std::vector<double> error;
};

StepRecord read_step(const std::string& path);
void write_step(const StepRecord& record, const std::string& path);

// the transistor run's record, from the CMOS tap0 and tap8 of loop.txt and arm in trace.txt
StepRecord transistor_step(const Waveform& loop, const Waveform& trace, double period, double vdd);

struct Settling {
    double arm_error = 0;
    double final_error = 0;
    double bound = 0;
    bool inside = false;  // inside the band from some cycle to the end of the record
    double time = 0;      // from the rise of arm, when inside
    double drift = 0;     // across the drift window at the end of the record
};

// Settling time into |e - e_final| <= share * |e_arm - e_final|, with e_final the mean of the
// last final_cycles, interpolated between the last cycle outside and the first inside.
Settling settle(const StepRecord& record, std::size_t final_cycles = 64, std::size_t drift_cycles = 128,
                double share = 0.1);

}  // namespace meas
