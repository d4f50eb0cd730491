#include <cmath>
#include <cstdio>
#include <exception>
#include <fstream>
#include <sstream>
#include <string>

#include "../meas/settle.hpp"
#include "../meas/waveform.hpp"
#include "figures.hpp"
#include "fit.hpp"

namespace {

// one write a line: time in ns, address, data
std::vector<strobe::RegisterWrite> read_writes(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw meas::MeasureError("cannot open " + path);
    std::vector<strobe::RegisterWrite> writes;
    std::string line;
    int number = 0;
    while (std::getline(input, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        strobe::RegisterWrite write;
        std::string rest;
        if (!(fields >> write.time_ns >> write.address >> write.data) || (fields >> rest) || write.address < 0 ||
            write.address > 7 || write.data < 0 || write.data > 255)
            throw meas::MeasureError(path + ":" + std::to_string(number) + ": expected time_ns address data");
        writes.push_back(write);
    }
    if (writes.empty()) throw meas::MeasureError(path + ": no register writes");
    return writes;
}

double value_at(const meas::Waveform& wave, const std::string& name, double t) {
    const auto& time = wave.time();
    const auto& value = wave.column(name);
    std::size_t i = 1;
    while (i + 1 < time.size() && time[i] < t) ++i;
    double span = time[i] - time[i - 1];
    if (span <= 0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        auto line = meas::parse_command_line(argc, argv, 1, {"--trace", "--writes", "--period", "--out"});
        std::string trace_path = line.text("--trace", "");
        std::string writes_path = line.text("--writes", "");
        std::string out = line.text("--out", "");
        double period = line.number("--period", 0);
        if (line.positional.empty() || trace_path.empty() || writes_path.empty() || out.empty() || !(period > 0))
            throw meas::MeasureError(
                "usage: model_settle FIT_FILE --trace TRACE --writes WRITES --period SECONDS --out RECORD");

        strobe::Fit fit = strobe::read_fit(line.positional);
        meas::Waveform trace = meas::Waveform::read(trace_path);
        double half = fit.vdd_v / 2;
        auto arm = meas::crossings(trace.time(), trace.column("arm"), half, meas::Edge::rising);
        if (arm.empty()) throw meas::MeasureError(trace_path + ": arm never rises");

        strobe::RunStart start;
        start.period_ns = period * 1e9;
        start.vctl_v = trace.column("v(xdll.vctl)").front();
        start.writes = read_writes(writes_path);
        start.arm_vctl_v = value_at(trace, "v(xdll.vctl)", arm.front());
        // A relock sets the band on the clk_div edge that raises arm, so the bits are read 1 ns later.
        start.arm_band = 0;
        for (int bit = 0; bit < 3; ++bit)
            if (value_at(trace, "b" + std::to_string(bit), arm.front() + 1e-9) > half) start.arm_band |= 1 << bit;
        start.span_ns = (trace.time().back() - arm.front()) * 1e9;

        auto replay = strobe::replay_start(fit, start);
        std::fprintf(stderr,
                     "model_settle: fit %s at %s; arm at %.2f ns in the model, %.2f ns on transistors, band %d; "
                     "vctl %.4f V in the model at arm, set to the run's %.4f V\n",
                     line.positional.c_str(), fit.corner.c_str(), replay.arm_ns, arm.front() * 1e9, replay.band,
                     replay.reset_vctl_v, start.arm_vctl_v);

        meas::StepRecord record;
        record.time.push_back(replay.arm_ns * 1e-9);
        record.error.push_back(replay.cycles.front().error_ns * 1e-9);
        for (const auto& cycle : replay.cycles) {
            record.time.push_back(cycle.ref_ns * 1e-9);
            record.error.push_back(cycle.error_ns * 1e-9);
        }
        meas::write_step(record, out);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_settle: %s\n", error.what());
        return 1;
    }
}
