#include "settle.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>

namespace meas {

StepRecord read_step(const std::string& path) {
    Waveform wave = Waveform::read(path);
    StepRecord record{wave.time(), wave.column("error")};
    return record;
}

void write_step(const StepRecord& record, const std::string& path) {
    if (record.time.size() != record.error.size()) throw MeasureError("step record columns differ in length");
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file) throw MeasureError("cannot write " + path);
    std::fprintf(file, "time error\n");
    for (std::size_t i = 0; i < record.time.size(); ++i)
        std::fprintf(file, "%.12e %.6e\n", record.time[i], record.error[i]);
    if (std::fclose(file) != 0) throw MeasureError("cannot write " + path);
}

StepRecord transistor_step(const Waveform& loop, const Waveform& trace, double period, double vdd) {
    auto arm = crossings(trace.time(), trace.column("arm"), vdd / 2, Edge::rising);
    if (arm.empty()) throw MeasureError("arm never rises in the trace");
    const auto& time = loop.time();
    auto phase = pair_one_period(crossings(time, loop.column("tap0"), vdd / 2, Edge::rising),
                                 crossings(time, loop.column("tap8"), vdd / 2, Edge::rising), period);

    StepRecord record;
    for (std::size_t i = 0; i < phase.reference.size(); ++i) {
        if (phase.reference[i] < arm.front()) continue;
        if (record.time.empty()) {
            record.time.push_back(arm.front());
            record.error.push_back(phase.error[i]);
        }
        record.time.push_back(phase.reference[i]);
        record.error.push_back(phase.error[i]);
    }
    if (record.time.empty()) throw MeasureError("no paired cycle after the rise of arm");
    return record;
}

Settling settle(const StepRecord& record, std::size_t final_cycles, std::size_t drift_cycles, double share) {
    const auto& time = record.time;
    const auto& error = record.error;
    if (time.size() != error.size()) throw MeasureError("step record columns differ in length");
    if (final_cycles < 1 || share <= 0 || share >= 1) throw MeasureError("bad settling window");
    std::size_t cycles = time.size() - (time.empty() ? 0 : 1);
    if (cycles < final_cycles || cycles < drift_cycles)
        throw MeasureError("step record holds " + std::to_string(cycles) + " cycles, fewer than its windows");
    for (std::size_t i = 2; i < time.size(); ++i)
        if (!(time[i] > time[i - 1])) throw MeasureError("step record cycles are not in time order");
    if (time[1] < time[0]) throw MeasureError("step record has a cycle before the rise of arm");

    Settling result;
    result.arm_error = error[0];
    result.final_error = mean(std::vector<double>(error.end() - final_cycles, error.end()));
    result.drift = window_drift(std::vector<double>(error.begin() + 1, error.end()), drift_cycles);
    result.bound = share * std::fabs(result.arm_error - result.final_error);
    // a step below a femtosecond is taken as none
    if (result.bound < 0.1e-15) throw MeasureError("the record holds no step");

    std::size_t last = 0;
    for (std::size_t i = 1; i < error.size(); ++i)
        if (std::fabs(error[i] - result.final_error) > result.bound) last = i;
    if (last + 1 >= error.size()) return result;
    result.inside = true;

    // where the error crosses the band's edge on the side it left from
    double side = error[last] > result.final_error ? 1 : -1;
    double edge = result.final_error + side * result.bound;
    double fraction = (error[last] - edge) / (error[last] - error[last + 1]);
    double crossed = time[last] + fraction * (time[last + 1] - time[last]);
    result.time = crossed - time[0];
    return result;
}

}  // namespace meas
