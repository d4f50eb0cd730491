#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <string>

#include "check.hpp"

namespace {


const double ps = 1e-12;
const double period = 1.25e-9;
const double vdd = 1.8;
const double enable_time = 100 * period + 0.5 * period;
const int cycles = 200;

double square(double t, double delay) {
    double phase = std::fmod(t - delay + 100 * period, period) / period;
    double edge = 40 * ps / period;
    if (phase < edge) return vdd * phase / edge;
    if (phase < 0.5) return vdd;
    if (phase < 0.5 + edge) return vdd * (1 - (phase - 0.5) / edge);
    return 0;
}

// one record of the loop deck: a triangle spike of the given height in each cycle of vctl
struct Record {
    double offset_off = 0;
    double offset_on = 0;
    std::function<double(int)> spike_off = [](int) { return 2e-3; };
    std::function<double(int)> spike_on = [](int) { return 0.5e-3; };
    double pump_power = 200e-6;
    bool with_enable = true;
    double enable_at = enable_time;
};

std::string write_record(const std::string& path, const Record& record) {
    std::ofstream out(path);
    out << "time control ref" << " fb" << (record.with_enable ? " enable" : "") << " p_pfd p_pump p_canceller\n";
    const double step = 5 * ps;
    for (double t = 0; t < cycles * period; t += step) {
        int cycle = static_cast<int>(std::floor((t - 0.3e-9) / period));
        bool enabled = t > record.enable_at;
        double spike = enabled ? record.spike_on(cycle) : record.spike_off(cycle);
        double into = std::fmod(t - 0.3e-9 + 100 * period, period);
        double control = 0.85 + (into < 100 * ps ? spike * into / (100 * ps) :
                                 into < 200 * ps ? spike * (200 * ps - into) / (100 * ps) : 0);
        double error = enabled ? record.offset_on : record.offset_off;
        out << t << " " << control << " " << square(t, 0.3e-9) << " " << square(t, 0.3e-9 + error);
        if (record.with_enable) out << " " << (enabled ? vdd : 0.0);
        out << " " << 100e-6 << " " << record.pump_power << " " << 50e-6 << "\n";
    }
    return path;
}

void test_tool(const std::string& tool, const std::string& folder) {
    char enable[64];
    std::snprintf(enable, sizeof enable, "%.6e", enable_time);
    std::string flags = std::string(" --period 1.25e-9 --vdd 1.8 --enable-time ") + enable;

    Record plain;
    plain.offset_off = 12 * ps;
    plain.offset_on = -7 * ps;
    auto base = run(tool, write_record(folder + "/pump_plain.txt", plain) + flags);
    check(base.status == 0, "tool runs on a plain record");
    near(figure(base.output, "ripple_off_mv"), 2, 0.01, "2 mV spikes while bypassed");
    near(figure(base.output, "ripple_on_mv"), 0.5, 0.01, "0.5 mV spikes while enabled");
    near(figure(base.output, "ripple_ratio"), 0.25, 0.002, "ratio of on over bypassed");
    near(figure(base.output, "static_offset_off_ps"), 12, 0.2, "late fb gives a positive offset");
    near(figure(base.output, "static_offset_on_ps"), -7, 0.2, "early fb gives a negative offset");
    near(figure(base.output, "offset_drift_on_ps"), 0, 0.2, "a constant offset does not drift");
    near(figure(base.output, "power_pump_mw"), 0.2, 1e-4, "pump power");
    near(figure(base.output, "power_mw"), 0.35, 1e-4, "sum of the three supplies");

    // the worst cycle must be found wherever it sits in the last 16
    Record early_worst;
    early_worst.spike_on = [](int cycle) { return cycle == 185 ? 0.9e-3 : cycle == 195 ? 0.6e-3 : 0.3e-3; };
    early_worst.spike_off = [](int cycle) { return cycle == 88 ? 3e-3 : cycle == 97 ? 2.5e-3 : 1e-3; };
    auto first = run(tool, write_record(folder + "/pump_early_worst.txt", early_worst) + flags);
    near(figure(first.output, "ripple_on_mv"), 0.9, 0.01, "larger spike first while enabled");
    near(figure(first.output, "ripple_off_mv"), 3, 0.01, "larger spike first while bypassed");
    Record late_worst;
    late_worst.spike_on = [](int cycle) { return cycle == 185 ? 0.6e-3 : cycle == 195 ? 0.9e-3 : 0.3e-3; };
    late_worst.spike_off = [](int cycle) { return cycle == 88 ? 2.5e-3 : cycle == 97 ? 3e-3 : 1e-3; };
    auto second = run(tool, write_record(folder + "/pump_late_worst.txt", late_worst) + flags);
    near(figure(second.output, "ripple_on_mv"), 0.9, 0.01, "larger spike last while enabled");
    near(figure(second.output, "ripple_off_mv"), 3, 0.01, "larger spike last while bypassed");

    // spikes before the last 16 cycles of a state do not count
    Record old_spike;
    old_spike.spike_on = [](int cycle) { return cycle == 150 ? 5e-3 : 0.4e-3; };
    auto old = run(tool, write_record(folder + "/pump_old_spike.txt", old_spike) + flags);
    near(figure(old.output, "ripple_on_mv"), 0.4, 0.01, "a spike before the window is left out");

    Record no_enable;
    no_enable.with_enable = false;
    check(run(tool, write_record(folder + "/pump_no_enable.txt", no_enable) + flags).status != 0,
          "record without cancel_en fails");
    Record enable_late;
    enable_late.enable_at = 190 * period;
    check(run(tool, write_record(folder + "/pump_enable_late.txt", enable_late) + flags).status != 0,
          "cancel_en low inside the enabled window fails");
    check(run(tool, folder + "/pump_plain.txt --vdd 1.8 --enable-time 1e-7").status != 0, "missing period fails");
    check(run(tool, folder + "/pump_absent.txt" + flags).status != 0, "missing file fails");
    std::ofstream(folder + "/pump_garbled.txt") << "time control ref fb enable p_pfd p_pump p_canceller\n0 0.8 x\n";
    check(run(tool, folder + "/pump_garbled.txt" + flags).status != 0, "garbled file fails");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::printf("usage: pump_measure_test PUMP_MEASURE SCRATCH_FOLDER\n");
        return 2;
    }
    test_tool(argv[1], argv[2]);
    return finish("pump_measure");
}
