#include "recovery_measure.hpp"

#include <algorithm>
#include <cstdio>
#include <iostream>

namespace recovery {

namespace {

int count_between(const std::vector<double>& edges, double from, double to) {
    return static_cast<int>(std::count_if(edges.begin(), edges.end(), [&](double t) { return t >= from && t < to; }));
}

}  // namespace

Figures read(const meas::Waveform& trace, const meas::Waveform& edges, double vdd, double flags_from,
             int edges_needed) {
    const auto& time = trace.time();
    const auto& line_reset = trace.column("line_reset");
    const auto& cancel_en = trace.column("cancel_en");
    const auto& b0 = trace.column("b0");
    const auto& b1 = trace.column("b1");
    const auto& b2 = trace.column("b2");
    const auto& r0 = trace.column("r0");
    if (time.size() < 2) throw meas::MeasureError("the trace holds fewer than two samples");
    double half = vdd / 2;
    auto band = [&](std::size_t i) { return (b0[i] > half ? 1 : 0) | (b1[i] > half ? 2 : 0) | (b2[i] > half ? 4 : 0); };
    auto fb = meas::crossings(edges.time(), edges.column("tap8"), half, meas::Edge::rising);
    auto ref = meas::crossings(edges.time(), edges.column("tap0"), half, meas::Edge::rising);

    Figures figures;
    std::size_t i = 0;
    while (i < time.size() && band(i) != 7) ++i;
    if (i == time.size()) {
        figures.reason = "the band never read 7";
        return figures;
    }
    figures.band7_at = time[i];
    while (i < time.size() && !(line_reset[i] > half && band(i) == 0 && cancel_en[i] < half)) ++i;
    double end = time.back();
    double band7_end = i < time.size() ? time[i] : end;
    figures.fb_edges_band7 = count_between(fb, figures.band7_at + 10e-9, band7_end);
    figures.ref_edges_band7 = count_between(ref, figures.band7_at + 10e-9, band7_end);
    if (i == time.size()) {
        figures.reason = "no line reset at band 0 with the canceller bypassed after band 7";
        return figures;
    }
    figures.restart_at = time[i];

    // fb_lost is read once the address holds FLAGS
    figures.flag_clear_before =
        figures.restart_at <= flags_from || meas::sample(time, r0, std::min(figures.restart_at, end) - 1e-9) < half;
    figures.flag_set_after = r0.back() > half && flags_from < end;
    figures.fb_edges_after = count_between(fb, figures.restart_at, end + 1);

    if (figures.ref_edges_band7 == 0) figures.reason = "no ref edge in band 7";
    else if (4 * figures.fb_edges_band7 > figures.ref_edges_band7)
        figures.reason = "fb kept over a quarter of the edges in band 7, so the clock was not lost";
    else if (!figures.flag_clear_before) figures.reason = "fb_lost read 1 before the restart";
    else if (!figures.flag_set_after) figures.reason = "fb_lost reads 0 at the end";
    else if (figures.fb_edges_after < edges_needed) figures.reason = "too few fb edges after the restart";
    else figures.restored = true;
    return figures;
}

}  // namespace recovery

#ifndef RECOVERY_MEASURE_NO_MAIN
int main(int argc, char** argv) {
    try {
        auto line = meas::parse_command_line(argc, argv, 1, {"--vdd", "--flags-ns", "--edges", "--loop"});
        if (line.positional.empty()) throw meas::MeasureError("no trace file given");
        double vdd = line.number("--vdd", 0);
        double flags_from = line.number("--flags-ns", -1) * 1e-9;
        int edges_needed = static_cast<int>(line.number("--edges", 16));
        if (!(vdd > 0)) throw meas::MeasureError("--vdd must be positive");
        if (!(flags_from > 0)) throw meas::MeasureError("--flags-ns must be positive");
        if (edges_needed < 1) throw meas::MeasureError("--edges must be at least 1");
        auto trace = meas::Waveform::read(line.positional);
        auto loop_path = line.text("--loop", "");
        if (loop_path.empty()) throw meas::MeasureError("no --loop file given");
        auto edges = meas::Waveform::read(loop_path);
        auto figures = recovery::read(trace, edges, vdd, flags_from, edges_needed);
        if (!figures.restored) std::cerr << "recovery: " << figures.reason << "\n";
        std::printf("band7_ns = %.2f\n", figures.band7_at * 1e9);
        std::printf("ref_edges_band7 = %d\n", figures.ref_edges_band7);
        std::printf("fb_edges_band7 = %d\n", figures.fb_edges_band7);
        if (figures.restart_at >= 0) {
            std::printf("restart_ns = %.2f\n", (figures.restart_at - figures.band7_at) * 1e9);
            std::printf("fb_edges_after_restart = %d\n", figures.fb_edges_after);
        }
        std::printf("fb_restored = %d\n", figures.restored ? 1 : 0);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "recovery_measure: " << error.what() << "\n";
        return 1;
    }
}
#endif
