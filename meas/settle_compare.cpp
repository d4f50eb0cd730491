#include <cmath>
#include <cstdio>
#include <iostream>
#include <string>

#include "settle.hpp"
#include "waveform.hpp"

namespace {

struct Options {
    std::string loop;
    std::string trace;
    std::string model;
    double period = 0;
    double vdd = 0;
    double settle_limit = 2e-12;
    std::size_t final_cycles = 64;
    std::size_t drift_cycles = 128;
};

Options parse(int argc, char** argv) {
    auto line = meas::parse_command_line(
        argc, argv, 1,
        {"--loop", "--trace", "--model", "--period", "--vdd", "--settle-limit", "--final-cycles", "--drift-cycles"});
    if (!line.positional.empty()) throw meas::MeasureError("unexpected argument " + line.positional);
    Options options;
    options.loop = line.text("--loop", "");
    options.trace = line.text("--trace", "");
    options.model = line.text("--model", "");
    options.period = line.number("--period", options.period);
    options.vdd = line.number("--vdd", options.vdd);
    options.settle_limit = line.number("--settle-limit", options.settle_limit);
    options.final_cycles = static_cast<std::size_t>(line.number("--final-cycles", options.final_cycles));
    options.drift_cycles = static_cast<std::size_t>(line.number("--drift-cycles", options.drift_cycles));
    if (options.loop.empty() || options.trace.empty() || options.model.empty())
        throw meas::MeasureError("--loop, --trace and --model are all needed");
    if (options.period <= 0) throw meas::MeasureError("--period must be positive");
    if (options.vdd <= 0) throw meas::MeasureError("--vdd must be positive");
    if (options.settle_limit <= 0) throw meas::MeasureError("--settle-limit must be positive");
    if (options.final_cycles < 1 || options.drift_cycles < 4)
        throw meas::MeasureError("--final-cycles must be at least 1 and --drift-cycles at least 4");
    return options;
}

void describe(const char* run, const meas::Settling& s) {
    std::fprintf(stderr, "settle_compare: %s: error %.2f ps at arm, %.2f ps at the end, band %.2f ps, ", run,
                 s.arm_error * 1e12, s.final_error * 1e12, s.bound * 1e12);
    if (s.inside)
        std::fprintf(stderr, "settled %.2f ns after arm", s.time * 1e9);
    else
        std::fprintf(stderr, "still outside the band at the end");
    std::fprintf(stderr, ", drift %.3f ps over the last cycles\n", s.drift * 1e12);
}

// A run has settled when it stays inside its band and no longer drifts (loop_measure's test).
bool settled(const char* run, const meas::Settling& s, const Options& options) {
    if (!s.inside) {
        std::fprintf(stderr, "settle_compare: the %s run leaves its settling band again before its end, "
                             "so no model_settle_error_pct is printed\n", run);
        return false;
    }
    if (std::fabs(s.drift) > options.settle_limit) {
        std::fprintf(stderr, "settle_compare: the %s run still drifts by %.3f ps across its last %zu cycles, "
                             "so it has not settled and no model_settle_error_pct is printed\n",
                     run, s.drift * 1e12, options.drift_cycles);
        return false;
    }
    return true;
}

// The canceller's enable moves the static error. When that move is larger than the settling
// band, the settling time measures the canceller's step rather than the start's.
void check_canceller(const meas::Waveform& trace, const meas::StepRecord& record, const meas::Settling& s,
                     const Options& options) {
    auto enable = meas::crossings(trace.time(), trace.column("cancel_en"), options.vdd / 2, meas::Edge::rising);
    if (enable.empty()) return;
    std::vector<double> before;
    for (std::size_t i = 1; i < record.time.size(); ++i)
        if (record.time[i] < enable.front() && record.time[i] >= enable.front() - 16 * options.period)
            before.push_back(record.error[i]);
    if (before.empty()) return;
    double move = s.final_error - meas::mean(before);
    std::fprintf(stderr, "settle_compare: transistor: cancel_en rises %.2f ns after arm and moves the error by %.2f ps\n",
                 (enable.front() - record.time[0]) * 1e9, move * 1e12);
    if (std::fabs(move) > s.bound)
        std::fprintf(stderr, "settle_compare: that move is beyond the settling band, so the settling time "
                             "includes the canceller's own step\n");
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        meas::Waveform loop = meas::Waveform::read(options.loop);
        meas::Waveform trace = meas::Waveform::read(options.trace);
        auto transistor = meas::transistor_step(loop, trace, options.period, options.vdd);
        auto model = meas::read_step(options.model);

        auto on_transistors = meas::settle(transistor, options.final_cycles, options.drift_cycles);
        auto on_model = meas::settle(model, options.final_cycles, options.drift_cycles);
        describe("transistors", on_transistors);
        describe("model", on_model);
        check_canceller(trace, transistor, on_transistors, options);

        // negative when fb is early at the rise of arm
        std::printf("transistor_step_ps = %.3f\n", (on_transistors.arm_error - on_transistors.final_error) * 1e12);
        std::printf("model_step_ps = %.3f\n", (on_model.arm_error - on_model.final_error) * 1e12);

        bool transistor_settled = settled("transistor", on_transistors, options);
        bool model_settled = settled("model", on_model, options);
        if (transistor_settled) std::printf("transistor_settle_ns = %.3f\n", on_transistors.time * 1e9);
        if (model_settled) std::printf("model_settle_ns = %.3f\n", on_model.time * 1e9);
        if (transistor_settled && model_settled)
            std::printf("model_settle_error_pct = %.3f\n",
                        100 * std::fabs(on_model.time - on_transistors.time) / on_transistors.time);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "settle_compare: " << error.what() << "\n";
        return 1;
    }
}
