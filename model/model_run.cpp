#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "figures.hpp"
#include "fit.hpp"
#include "loop.hpp"

namespace {

constexpr int phases = 8;
constexpr double cold_start_limit_us = 200;

// the sweep of the specification's rows, 400 to 800 MHz in 25 MHz steps
constexpr int sweep_steps = 17;
double sweep_frequency(int step) { return 400e6 + 25e6 * step; }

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

        // cold start at 400 MHz, given ten times the specification's 20 us so that a slow lock is timed
        auto cold = strobe::cold_start(fit, 400e6, 0, false, 4096, cold_start_limit_us);
        if (cold.locked)
            std::fprintf(stderr, "lock_time_us: CTRL write to locked, 400 MHz, band %d\n", cold.band);
        else
            std::fprintf(stderr, "lock_time_us: no lock at 400 MHz within %.0f us (%s, band %d), so the time printed is a lower bound\n",
                         cold_start_limit_us, cold.cal_fail ? "cal_fail" : "still searching", cold.band);
        print("lock_time_us", cold.lock_time_us);

        // the canceller's charge gain after the first phi4 and once settled, at both window ends
        // with five and with fifteen pump units
        for (std::size_t end = 0; end < 2; ++end)
            for (bool full : {false, true}) {
                std::string name = std::string(full ? "fifteen_" : "five_") + (end == 0 ? "low" : "high");
                double vctl = (full ? fit.canceller_full_vctl_v : fit.canceller_vctl_v).at(end);
                double scale = full ? fit.canceller_full_pump_scale : 1.0;
                std::fprintf(stderr, "canceller_first_gain_%s: at %.3f V\n", name.c_str(), vctl);
                print("canceller_first_gain_" + name, fit.charge_gain(vctl, scale));
                print("canceller_settled_gain_" + name, fit.settled_gain(vctl, scale));
                print("canceller_first_share_" + name, fit.charge_gain(vctl, scale) / fit.settled_gain(vctl, scale));
            }

        // the stages' bias behind vctl, two lags in cascade at each level of the lag deck
        for (std::size_t level = 0; level < fit.line_lag_vctl_v.size(); ++level) {
            std::string at = std::to_string(static_cast<int>(std::lround(fit.line_lag_vctl_v[level] * 1e3))) + "mv";
            print("bias_lag_short_ns_" + at, fit.line_lag_short_ns[level]);
            print("bias_lag_long_ns_" + at, fit.line_lag_long_ns[level]);
        }

        // loop gain over the sweep: the settled per-cycle gain a, with the decay of the model's
        // error beside it; the bias lags are left out here and enter the period steps below
        strobe::Fit first_order = fit;
        first_order.line_lag_short_ns.assign(first_order.line_lag_short_ns.size(), 0.0);
        first_order.line_lag_long_ns.assign(first_order.line_lag_long_ns.size(), 0.0);
        strobe::Gain worst;
        strobe::Gain weakest;
        weakest.analytic = INFINITY;
        int outside = 0;
        for (int step = 0; step < sweep_steps; ++step) {
            double frequency = sweep_frequency(step);
            auto bands = strobe::bands_holding(fit, 1e9 / frequency);
            if (bands.empty())
                throw strobe::FigureError("no band holds the period at " + std::to_string(frequency * 1e-6) + " MHz");
            for (int band : bands)
                for (bool canceller : {false, true}) {
                    auto gain = strobe::measure_gain(first_order, band, frequency, canceller);
                    if (gain.outside_window) {
                        ++outside;
                        std::fprintf(stderr, "loop_gain: band %d at %.0f MHz, canceller %s, settles at %.3f V, beyond the window\n",
                                     band, frequency * 1e-6, canceller ? "on" : "bypassed", gain.vctl_v);
                        continue;
                    }
                    if (gain.analytic > worst.analytic) worst = gain;
                    // the logic moves a lock beyond the margin comparators to the next band
                    bool inside_margins = fit.window_margin_low_v <= gain.vctl_v && gain.vctl_v <= fit.window_margin_high_v;
                    if (inside_margins && gain.analytic < weakest.analytic) weakest = gain;
                }
        }
        if (worst.analytic == 0) throw strobe::FigureError("no band settles inside the window at any frequency");
        std::fprintf(stderr, "loop_gain_max: largest settled a = %.4f (decay of the model's error %.4f) at band %d, %.0f MHz, canceller %s\n",
                     worst.analytic, worst.measured, worst.band, worst.frequency_hz * 1e-6,
                     worst.canceller ? "on" : "bypassed");
        if (!std::isfinite(weakest.analytic)) throw strobe::FigureError("no band settles inside the margin comparators");
        std::fprintf(stderr, "loop_gain_min: smallest settled a = %.4f (decay %.4f) inside the margins at band %d, %.0f MHz, vctl %.3f V, canceller %s\n",
                     weakest.analytic, weakest.measured, weakest.band, weakest.frequency_hz * 1e-6, weakest.vctl_v,
                     weakest.canceller ? "on" : "bypassed");
        print("loop_gain_max", worst.analytic);
        print("loop_gain_min", weakest.analytic);
        print("gain_points_outside_window", outside);

        // a +1.5 % step of the input period over the same sweep, with the bias lag and the loop's delays;
        // a point whose step response cannot be read leaves both figures unmeasured
        strobe::StepResponse widest, ringing;
        int unread = 0;
        for (int step = 0; step < sweep_steps; ++step) {
            double frequency = sweep_frequency(step);
            for (int band : strobe::bands_holding(fit, 1e9 / frequency))
                for (bool canceller : {false, true}) {
                    strobe::StepResponse response;
                    try {
                        response = strobe::period_step(fit, band, frequency, canceller);
                    } catch (const strobe::FigureError& error) {
                        ++unread;
                        std::fprintf(stderr, "period step: band %d, %.0f MHz, canceller %s: %s\n", band,
                                     frequency * 1e-6, canceller ? "on" : "bypassed", error.what());
                        continue;
                    }
                    if (response.outside_window) continue;
                    if (response.bandwidth_ratio > widest.bandwidth_ratio) widest = response;
                    if (response.overshoot_pct > ringing.overshoot_pct || ringing.frequency_hz == 0) ringing = response;
                }
        }
        if (unread > 0 || ringing.frequency_hz == 0) {
            std::fprintf(stderr, "bandwidth_ratio, step_overshoot_max_pct: %d period steps could not be read and %s, "
                                 "so neither is printed\n",
                         unread, ringing.frequency_hz == 0 ? "none stays inside the window" : "the others do");
        } else {
            std::fprintf(stderr, "bandwidth_ratio: -3 dB of the period step's response, widest at band %d, %.0f MHz, canceller %s\n",
                         widest.band, widest.frequency_hz * 1e-6, widest.canceller ? "on" : "bypassed");
            std::fprintf(stderr, "step_overshoot_max_pct: largest at band %d, %.0f MHz, vctl %.3f V, canceller %s\n",
                         ringing.band, ringing.frequency_hz * 1e-6, ringing.vctl_v, ringing.canceller ? "on" : "bypassed");
            print("bandwidth_ratio", widest.bandwidth_ratio);
            print("step_overshoot_max_pct", ringing.overshoot_pct);
        }

        // cold starts over the sweep
        int runs = 0;
        int harmonic = 0;
        int failures = 0;
        int settled = 0;
        double worst_error = 0;
        for (int step = 0; step < sweep_steps; ++step) {
            double frequency = sweep_frequency(step);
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
        std::fprintf(stderr, "sweep: %d starts, 400 to 800 MHz in 25 MHz steps, %d start phases, both canceller states\n",
                     runs, phases);
        print("harmonic_locks", harmonic);
        print("lock_failures", failures);
        // with no start in lock there is no static error to print, and its row is left unmeasured
        if (settled > 0)
            print("static_phase_error_max_ps", worst_error);
        else
            std::fprintf(stderr, "static_phase_error_max_ps: no start of the sweep settled in lock, so none is printed\n");

        print("block_area_um2", fit.block_area_um2);
        for (const auto& cell : strobe::leaf_cells) print("area_" + cell + "_um2", fit.area_um2.at(cell));
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_run: %s\n", error.what());
        return 1;
    }
    return 0;
}
