#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "figures.hpp"
#include "fit.hpp"
#include "loop.hpp"

namespace {

constexpr int phases = 8;

void print(const std::string& name, double value) {
    if (!std::isfinite(value)) throw strobe::FigureError(name + " has no value");
    std::printf("%s = %.6g\n", name.c_str(), value);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: model_run FIT_FILE\n");
        return 2;
    }
    try {
        strobe::Fit fit = strobe::read_fit(argv[1]);
        std::fprintf(stderr, "model_run: fit %s, corner %s\n", argv[1], fit.corner.c_str());

        // cold start at 400 MHz
        auto cold = strobe::cold_start(fit, 400e6, 0, false);
        if (!cold.locked) throw strobe::FigureError("the cold start at 400 MHz does not lock within 20 us");
        std::fprintf(stderr, "lock_time_us: CTRL write to locked, 400 MHz, band %d\n", cold.band);
        print("lock_time_us", cold.lock_time_us);

        // loop gain over the sweep
        strobe::Gain worst;
        for (int step = 0; step <= 16; ++step) {
            double frequency = 400e6 + 25e6 * step;
            auto bands = strobe::bands_holding(fit, 1e9 / frequency);
            if (bands.empty())
                throw strobe::FigureError("no band holds the period at " + std::to_string(frequency * 1e-6) + " MHz");
            for (int band : bands)
                for (bool canceller : {false, true}) {
                    auto gain = strobe::measure_gain(fit, band, frequency, canceller);
                    if (gain.measured > worst.measured) worst = gain;
                }
        }
        std::fprintf(stderr, "bandwidth_ratio: largest a = %.4f (analytic %.4f) at band %d, %.0f MHz, canceller %s\n",
                     worst.measured, worst.analytic, worst.band, worst.frequency_hz * 1e-6,
                     worst.canceller ? "on" : "bypassed");
        print("bandwidth_ratio", worst.measured / (2 * M_PI));

        // cold starts over the sweep
        int runs = 0;
        int harmonic = 0;
        int failures = 0;
        int settled = 0;
        double worst_error = 0;
        for (int step = 0; step <= 16; ++step) {
            double frequency = 400e6 + 25e6 * step;
            for (int phase = 0; phase < phases; ++phase)
                for (bool bypass : {false, true}) {
                    auto run = strobe::cold_start(fit, frequency, phase, bypass);
                    ++runs;
                    if (!run.locked || run.cal_fail) {
                        ++failures;
                        std::fprintf(stderr, "lock_failures: %.0f MHz, phase %d, %s: %s, band %d\n", frequency * 1e-6,
                                     phase, bypass ? "bypassed" : "canceller on",
                                     run.cal_fail ? "cal_fail" : "no lock", run.band);
                        continue;
                    }
                    if (run.harmonic) {
                        ++harmonic;
                        std::fprintf(stderr, "harmonic_locks: %.0f MHz, phase %d, D = %.3f ns, T = %.3f ns\n",
                                     frequency * 1e-6, phase, run.delay_ns, run.period_ns);
                        continue;
                    }
                    ++settled;
                    worst_error = std::max(worst_error, std::fabs(run.settled_error_ps));
                }
        }
        if (settled == 0) throw strobe::FigureError("no start of the sweep settled in lock");
        std::fprintf(stderr, "sweep: %d starts, 400 to 800 MHz in 25 MHz steps, %d start phases, both canceller states\n",
                     runs, phases);
        print("harmonic_locks", harmonic);
        print("lock_failures", failures);
        print("static_phase_error_max_ps", worst_error);

        print("block_area_um2", fit.block_area_um2);
        for (const auto& cell : strobe::leaf_cells) print("area_" + cell + "_um2", fit.area_um2.at(cell));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_run: %s\n", error.what());
        return 1;
    }
    return 0;
}
