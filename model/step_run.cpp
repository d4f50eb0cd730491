#include <cmath>
#include <cstdio>
#include <exception>
#include <string>

#include "../meas/waveform.hpp"
#include "figures.hpp"
#include "fit.hpp"

int main(int argc, char** argv) {
    try {
        auto line = meas::parse_command_line(argc, argv, 1, {"--band", "--period", "--fraction", "--vctl"}, {"--bypass"});
        double band = line.number("--band", -1);
        double period = line.number("--period", 0);
        double fraction = line.number("--fraction", 0);
        double vctl = line.number("--vctl", NAN);
        if (line.positional.empty() || band < 0 || band > 7 || band != std::floor(band) || !(period > 0) ||
            fraction == 0)
            throw meas::MeasureError(
                "usage: model_step FIT_FILE --band BAND --period SECONDS --fraction STEP [--vctl V] [--bypass]");

        strobe::Fit fit = strobe::read_fit(line.positional);
        bool canceller = !line.has("--bypass");
        auto response = strobe::period_step(fit, static_cast<int>(band), 1 / period, canceller, fraction, vctl);
        if (response.outside_window)
            throw meas::MeasureError("the model settles beyond the window at band " + std::to_string(response.band));
        std::fprintf(stderr, "model_step: fit %s at %s, band %d, %.4f V, canceller %s\n", line.positional.c_str(),
                     fit.corner.c_str(), response.band, response.vctl_v, canceller ? "on" : "bypassed");
        std::printf("model_step_vctl_v = %.4f\n", response.vctl_v);
        std::printf("model_step_overshoot_pct = %.2f\n", response.overshoot_pct);
        std::printf("model_step_settle_ns = %.3f\n", response.settle_ns);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "model_step: %s\n", error.what());
        return 1;
    }
}
