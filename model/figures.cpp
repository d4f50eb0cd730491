#include "figures.hpp"

#include <algorithm>
#include <cmath>
#include <numeric>

#include "../meas/step_response.hpp"
#include "loop.hpp"

namespace strobe {

namespace {

double mean_error_ps(const std::vector<Cycle>& cycles, std::size_t from, std::size_t to) {
    double sum = 0;
    for (std::size_t i = from; i < to; ++i) sum += cycles[i].error_ns;
    return sum / (to - from) * 1e3;
}

}  // namespace

double decay_gain(const std::vector<double>& error, double settled) {
    std::size_t peak = 0;
    double largest = 0;
    for (std::size_t k = 0; k < error.size(); ++k) {
        if (!std::isfinite(error[k])) throw FigureError("decay: error sample " + std::to_string(k) + " is not finite");
        if (std::fabs(error[k] - settled) > largest) {
            largest = std::fabs(error[k] - settled);
            peak = k;
        }
    }
    if (largest == 0) throw FigureError("decay: the error never leaves its settled value");
    double sign = error[peak] > settled ? 1 : -1;

    std::vector<double> index, logarithm;
    for (std::size_t k = peak; k < error.size(); ++k) {
        double deviation = sign * (error[k] - settled);
        if (deviation < 0.05 * largest) break;
        if (deviation > 0.9 * largest) continue;
        index.push_back(static_cast<double>(k));
        logarithm.push_back(std::log(deviation));
    }
    if (index.size() < 4) {
        // A loop that falls under 5 % within a few cycles is timed from its first cycle after the peak.
        bool fell = false;
        for (std::size_t k = peak + 1; k < error.size() && !fell; ++k)
            fell = sign * (error[k] - settled) < 0.05 * largest;
        if (!fell || peak + 1 >= error.size())
            throw FigureError("decay: fewer than 4 cycles between 90 % and 5 % of the step");
        return 1 - sign * (error[peak + 1] - settled) / largest;
    }

    double n = static_cast<double>(index.size());
    double mean_index = std::accumulate(index.begin(), index.end(), 0.0) / n;
    double mean_log = std::accumulate(logarithm.begin(), logarithm.end(), 0.0) / n;
    double covariance = 0;
    double variance = 0;
    for (std::size_t i = 0; i < index.size(); ++i) {
        covariance += (index[i] - mean_index) * (logarithm[i] - mean_log);
        variance += (index[i] - mean_index) * (index[i] - mean_index);
    }
    double slope = covariance / variance;
    if (!(slope < 0)) throw FigureError("decay: the error does not decay");
    return 1 - std::exp(slope);
}

std::vector<int> bands_holding(const Fit& fit, double period_ns) {
    std::vector<int> bands;
    for (int band = 0; band < band_count; ++band)
        if (fit.delay_ns(band, window_high_v) <= period_ns && period_ns <= fit.delay_ns(band, window_low_v))
            bands.push_back(band);
    return bands;
}

double overshoot_pct(const std::vector<double>& error, double settled, double step) {
    if (!(step > 0)) throw FigureError("overshoot: the step must be positive");
    return meas::settling<FigureError>(error, settled, step).overshoot * 100;
}

double tracking_bandwidth(const std::vector<double>& delay) {
    if (delay.size() < 16) throw FigureError("bandwidth: fewer than 16 cycles of response");
    for (double value : delay)
        if (!std::isfinite(value)) throw FigureError("bandwidth: a delay sample is not finite");
    double first = delay.front();
    double last = 0;
    for (std::size_t k = delay.size() - 16; k < delay.size(); ++k) last += delay[k] / 16;
    if (!(std::fabs(last - first) > 0)) throw FigureError("bandwidth: the delay does not move");

    // impulse response of the normalised step response
    std::vector<double> impulse(delay.size());
    double previous = 0;
    for (std::size_t k = 0; k < delay.size(); ++k) {
        double response = (delay[k] - first) / (last - first);
        impulse[k] = response - previous;
        previous = response;
    }
    auto magnitude = [&](double ratio) {
        double real = 0, imaginary = 0;
        for (std::size_t k = 0; k < impulse.size(); ++k) {
            double angle = 2 * M_PI * ratio * static_cast<double>(k);
            real += impulse[k] * std::cos(angle);
            imaginary -= impulse[k] * std::sin(angle);
        }
        return std::hypot(real, imaginary);
    };
    // first fall under -3 dB, on a grid of 1e-4 of the input frequency, refined by bisection
    const double step = 1e-4;
    double low = 0;
    for (double ratio = step; ratio <= 0.5; ratio += step) {
        if (magnitude(ratio) < M_SQRT1_2) {
            double high = ratio;
            for (int k = 0; k < 30; ++k) {
                double middle = 0.5 * (low + high);
                (magnitude(middle) < M_SQRT1_2 ? high : low) = middle;
            }
            return 0.5 * (low + high);
        }
        low = ratio;
    }
    throw FigureError("bandwidth: the response stays above -3 dB up to half the input frequency");
}

namespace {

// Held at band with the logic's controls overridden, armed with D short of T as after RESET
// (the start gate pairs edges rightly only then), and run until the mean error of two 64-cycle
// halves agrees within 0.02 ps. Returns the settled error in ns.
double settle_held(Loop& loop, const Fit& fit, int band, bool canceller, const std::string& what) {
    if (std::isnan(fit.vctl_for_delay(band, loop.period_ns())))
        throw FigureError("band " + std::to_string(band) + " cannot hold " + std::to_string(loop.period_ns()) + " ns");
    double start_vctl = fit.vctl_for_delay(band, 0.8 * loop.period_ns());
    if (std::isnan(start_vctl)) start_vctl = fit.line_vctl_v.back();
    loop.set_vctl(start_vctl);
    loop.set_override(Override{band, true, canceller, false});

    loop.set_recording(true);
    bool settled = false;
    for (int round = 0; round < 20 && !settled; ++round) {
        loop.clear_record();
        loop.run_cycles(512);
        const auto& cycles = loop.record();
        std::size_t n = cycles.size();
        if (n < 128) throw FigureError(what + ": fewer fb edges than cycles while settling");
        settled = std::fabs(mean_error_ps(cycles, n - 64, n) - mean_error_ps(cycles, n - 128, n - 64)) < 0.02;
    }
    if (!settled) throw FigureError(what + ": the loop does not settle at band " + std::to_string(band));
    const auto& before = loop.record();
    return mean_error_ps(before, before.size() - 64, before.size()) * 1e-3;
}

bool outside(const Fit& fit, double vctl) { return vctl < fit.window_low_v || vctl > fit.window_high_v; }

}  // namespace

StepResponse period_step(const Fit& fit, int band, double frequency_hz, bool canceller, double fraction,
                         double lock_vctl_v) {
    if (!(std::fabs(fraction) < 0.2) || fraction == 0)
        throw FigureError("period step: the fraction must lie between -0.2 and 0.2 and not be zero");
    StepResponse response;
    response.band = band;
    response.frequency_hz = frequency_hz;
    response.canceller = canceller;

    Start start;
    start.frequency_hz = frequency_hz;
    Loop loop(fit, start);
    settle_held(loop, fit, band, canceller, "period step");

    // The model's static error moves its lock too, so the scale is corrected from each settled vctl.
    double scale = 1;
    for (int round = 0; round < 6 && !std::isnan(lock_vctl_v) && std::fabs(loop.vctl_v() - lock_vctl_v) > 0.5e-3;
         ++round) {
        scale *= fit.delay_ns(band, loop.vctl_v()) / fit.delay_ns(band, lock_vctl_v);
        if (!(scale > 0.8 && scale < 1.25))
            throw FigureError("period step: band " + std::to_string(band) + " is over a fifth away from the period at " +
                              std::to_string(lock_vctl_v) + " V");
        loop.set_drift([scale](double) { return Drift{scale, 1}; });
        settle_held(loop, fit, band, canceller, "period step");
    }
    response.vctl_v = loop.vctl_v();
    if (outside(fit, response.vctl_v)) {
        response.outside_window = true;
        return response;
    }

    double before = loop.last_cycle().delay_ns;
    loop.set_frequency(frequency_hz / (1 + fraction));
    loop.clear_record();
    loop.run_cycles(1500);
    std::vector<double> error;
    std::vector<double> delay{before};
    for (const auto& cycle : loop.record()) {
        // cycles launched before the step still carry the old period
        if (cycle.period_ns < loop.period_ns() - 1e-9) continue;
        error.push_back(cycle.error_ns);
        delay.push_back(cycle.delay_ns);
    }
    if (error.size() < 1024) throw FigureError("period step: fewer than 1024 cycles after the step");
    double settled = 0;
    for (std::size_t k = error.size() - 64; k < error.size(); ++k) settled += error[k] / 64;
    double step = loop.period_ns() - 1e9 / frequency_hz;
    auto settling = meas::settling<FigureError>(error, settled, step);
    response.overshoot_pct = settling.overshoot * 100;
    response.settle_ns = settling.cycles * loop.period_ns();
    response.bandwidth_ratio = tracking_bandwidth(delay);
    if (outside(fit, loop.vctl_v())) response.outside_window = true;
    return response;
}

Gain measure_gain(const Fit& fit, int band, double frequency_hz, bool canceller, double step_ps) {
    Gain gain;
    gain.band = band;
    gain.frequency_hz = frequency_hz;
    gain.canceller = canceller;

    Start start;
    start.frequency_hz = frequency_hz;
    Loop loop(fit, start);
    double settled_ns = settle_held(loop, fit, band, canceller, "gain");

    gain.vctl_v = loop.vctl_v();
    if (outside(fit, gain.vctl_v)) {
        gain.outside_window = true;
        return gain;
    }

    // phase step by a vctl step, fb late
    double kdl = fit.kdl_ns_per_v(band, gain.vctl_v);
    loop.set_vctl(gain.vctl_v - step_ps * 1e-3 / kdl);
    loop.clear_record();
    loop.run_cycles(1500);
    std::vector<double> error;
    for (const auto& cycle : loop.record()) error.push_back(cycle.error_ns);
    gain.measured = decay_gain(error, settled_ns);

    double charge_gain = canceller ? fit.settled_gain(gain.vctl_v, fit.pump_scale(band, true)) : 1.0;
    double capacitance = canceller ? fit.cap_on_pf : fit.cap_bypass_pf;
    gain.analytic = fit.up_ua(gain.vctl_v) * fit.pump_scale(band, canceller) * kdl * charge_gain / capacitance * 1e-3;
    return gain;
}

StartRun cold_start(const Fit& fit, double frequency_hz, int phase, bool bypass, long settle_cycles,
                    double limit_us) {
    StartRun run;
    run.frequency_hz = frequency_hz;
    run.phase = phase;
    run.bypass = bypass;

    Start start;
    start.frequency_hz = frequency_hz;
    start.clock_phase = phase / 8.0;
    start.divider_phase = phase;
    Loop loop(fit, start);
    loop.reset();

    long limit = static_cast<long>(std::ceil(limit_us * 1e-6 * frequency_hz));
    double written = loop.time_ns();
    long first = loop.cycles();
    loop.write(reg::ctrl, ctrl::enable | (bypass ? ctrl::cancel_bypass : 0));
    auto ended = [](const Loop& l) { return l.logic().locked || l.logic().cal_fail; };
    long left = limit - (loop.cycles() - first);
    bool reached = ended(loop) || (left > 0 && loop.run_until(ended, left));
    run.lock_time_us = (loop.time_ns() - written) * 1e-3;
    if (!reached || !loop.logic().locked) {
        run.cal_fail = loop.logic().cal_fail;
        run.band = loop.band();
        return run;
    }

    loop.set_recording(true);
    loop.run_cycles(settle_cycles);
    const auto& cycles = loop.record();
    if (cycles.size() < 64) throw FigureError("cold start: fewer than 64 fb edges after lock");
    run.locked = loop.logic().locked;
    run.cal_fail = loop.logic().cal_fail;
    run.band = loop.band();
    run.settled_error_ps = mean_error_ps(cycles, cycles.size() - 64, cycles.size());
    double delay = 0;
    for (std::size_t i = cycles.size() - 64; i < cycles.size(); ++i) delay += cycles[i].delay_ns;
    run.delay_ns = delay / 64;
    run.period_ns = loop.period_ns();
    run.harmonic = run.locked && std::lround(run.delay_ns / run.period_ns) >= 2;
    return run;
}

Replay replay_start(const Fit& fit, const RunStart& start) {
    if (!(start.period_ns > 0)) throw FigureError("replay: the period must be positive");
    if (!(start.span_ns > 0)) throw FigureError("replay: the run must go on after the rise of arm");
    Start power_up;
    power_up.frequency_hz = 1e9 / start.period_ns;
    power_up.vctl_v = start.vctl_v;
    Loop loop(fit, power_up);

    double last = 0;
    for (const auto& write : start.writes) {
        if (write.time_ns < last) throw FigureError("replay: register writes out of time order");
        last = write.time_ns;
        loop.run_ns(write.time_ns - loop.time_ns());
        if (loop.logic().arm) throw FigureError("replay: arm rises before the last register write");
        loop.post_write(write.address, write.data);
    }
    auto armed = [](const Loop& l) { return l.logic().arm; };
    if (!loop.run_until(armed, 4096)) throw FigureError("replay: arm does not rise within 4096 cycles");

    Replay replay;
    replay.arm_ns = loop.time_ns();
    replay.reset_vctl_v = loop.vctl_v();
    replay.band = loop.band();
    if (start.arm_band >= 0 && replay.band != start.arm_band)
        throw FigureError("replay: the model arms in band " + std::to_string(replay.band) + ", the run in band " +
                          std::to_string(start.arm_band));
    if (!std::isnan(start.arm_vctl_v)) loop.set_vctl(start.arm_vctl_v);

    loop.set_recording(true);
    loop.run_ns(start.span_ns);
    for (const auto& cycle : loop.record())
        if (cycle.ref_ns >= replay.arm_ns) replay.cycles.push_back(cycle);
    if (replay.cycles.empty()) throw FigureError("replay: no cycle after the rise of arm");
    return replay;
}

}  // namespace strobe

