#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "../meas/band_choice.hpp"
#include "check.hpp"
#include "window_record.hpp"

namespace {

const double ns = 1e-9;
const double vdd = 1.8;
const std::vector<double> grid = {0.35, 0.55, 0.7, 0.85, 1.0, 1.15, 1.4};

// window flags asserting at 0.55, 0.61, 1.09 and 1.15 V, so mid-window is 0.85 V
const double rising[4] = {0.567, 0.629, 1.09, 1.15};
const double falling[4] = {0.55, 0.61, 1.073, 1.133};

double step(double t, double at) {
    const double edge = 40e-12;
    if (t < at) return 0;
    if (t > at + edge) return vdd;
    return vdd * (t - at) / edge;
}

// line fit records of eight bands, each delay falling by 1 ns/V from its value at 0.85 V
void write_fit(const std::string& folder, const std::vector<double>& middle) {
    std::system(("rm -rf " + folder + " && mkdir -p " + folder).c_str());
    std::ofstream(folder + "/line.log") << "line_points = " << grid.size() << "\n";
    std::ofstream(folder + "/window") << window_record(rising, falling, vdd);
    for (std::size_t band = 0; band < middle.size(); ++band) {
        for (std::size_t point = 0; point < grid.size(); ++point) {
            double delay = (middle[band] - (grid[point] - 0.85)) * ns;
            std::ofstream record(folder + "/line_" + std::to_string(100 + 10 * band + point));
            record << "time ref fb vctl\n";
            for (double t = 0; t < 1.5 * ns + delay; t += 5e-12)
                record << t << " " << step(t, 1 * ns) << " " << step(t, 1 * ns + delay) << " " << grid[point] << "\n";
        }
    }
}

// a scan at 0.85 V: one record a band with the given delays
void write_scan(const std::string& folder, const std::vector<double>& delays) {
    std::system(("rm -rf " + folder + " && mkdir -p " + folder).c_str());
    std::ofstream(folder + "/line.log") << "line_points = 1\n";
    for (std::size_t band = 0; band < delays.size(); ++band) {
        std::ofstream record(folder + "/line_" + std::to_string(100 + 10 * band));
        record << "time ref fb vctl\n";
        for (double t = 0; t < 1.5 * ns + delays[band] * ns; t += 5e-12)
            record << t << " " << step(t, 1 * ns) << " " << step(t, (1 + delays[band]) * ns) << " 0.85\n";
    }
}

std::string flags(const std::string& folder, double period = 1.25 * ns) {
    char text[64];
    std::snprintf(text, sizeof text, " --period %g --vdd 1.8 ", period);
    return text + folder;
}

void test_cut() {
    band_choice::Table table;
    table.vctl = grid;
    for (double middle : {1.05, 1.3}) {
        std::vector<double> delay;
        for (double v : grid) delay.push_back((middle - (v - 0.85)) * ns);
        table.delay.push_back(delay);
    }
    auto bands = band_choice::window_bands(table, 0.6, 1.1);
    check(bands.size() == 2, "one cut band a band");
    check(bands[0].vctl.size() == 5 && std::fabs(bands[0].vctl.front() - 0.6) < 1e-12 &&
              std::fabs(bands[0].vctl.back() - 1.1) < 1e-12,
          "the cut runs from the low level through the grid inside to the high level");
    near(bands[1].at(0.6), 1.55 * ns, 1e-15, "delay at the low level, interpolated");
    throws([&] { band_choice::window_bands(table, 0.3, 1.1); }, "a window wider than the grid fails");
    throws([&] { band_choice::window_bands(table, 1.1, 0.6); }, "levels in the wrong order fail");
}

void test_tool(const std::string& tool, const std::string& base) {
    // band 1 locks at 0.90 V and band 0 at 0.65 V
    std::string folder = base + "/upper";
    write_fit(folder, {1.05, 1.30, 1.55, 1.80, 2.05, 2.30, 2.55, 2.80});
    auto upper = run(tool, flags(folder) + " --above 0.03");
    check(upper.status == 0, "a whole fit is read");
    near(figure(upper.output, "band"), 1, 0, "band nearest mid-window, the slower of two");
    near(figure(upper.output, "lock_vctl_v"), 0.90, 1e-3, "lock point of band 1");
    near(figure(upper.output, "start_vctl_v"), 0.93, 1e-9, "start 30 mV above the lock point, to 10 mV");
    check(std::isnan(figure(upper.output, "offset_vctl_v")), "no offset start without a fraction");
    auto late = run(tool, flags(folder) + " --late 0.1");
    near(figure(late.output, "offset_vctl_v"), 0.775, 1e-6, "band 1 at 1.375 ns, a tenth of a period late");
    auto early = run(tool, flags(folder) + " --early 0.1");
    near(figure(early.output, "offset_vctl_v"), 1.025, 1e-6, "band 1 at 1.125 ns, a tenth of a period early");
    check(run(tool, flags(folder) + " --late 0.5").status != 0, "a late start beyond the window's low level fails");
    check(run(tool, flags(folder) + " --early 0.5").status != 0, "an early start beyond the window's high level fails");
    check(run(tool, flags(folder) + " --late 0.1 --early 0.1").status != 0, "late and early together fail");

    // band 0 at 0.87 V and band 1 at 1.00 V
    folder = base + "/lower";
    write_fit(folder, {1.27, 1.40, 1.65, 1.90, 2.15, 2.40, 2.65, 2.90});
    auto lower = run(tool, flags(folder));
    near(figure(lower.output, "band"), 0, 0, "band nearest mid-window, the faster of two");
    near(figure(lower.output, "lock_vctl_v"), 0.87, 1e-3, "lock point of band 0");
    check(std::isnan(figure(lower.output, "start_vctl_v")), "no start without an offset");
    auto offset = run(tool, flags(folder) + " --above 0.04 --step 0.02");
    near(figure(offset.output, "start_vctl_v"), 0.92, 1e-9, "start with another offset and step");

    auto fast = run(tool, flags(folder, 0.5 * ns));
    check(fast.status != 0 && std::isnan(figure(fast.output, "band")), "a period that no band holds fails");
    check(run(tool, " --vdd 1.8 " + folder).status != 0, "a missing period fails");
    check(run(tool, flags(folder) + " --above -0.03").status != 0, "a negative offset fails");
    check(run(tool, flags(folder) + " --speed 2").status != 0, "an unknown option fails");

    std::ofstream(folder + "/line.log") << "line_points = seven\n";
    check(run(tool, flags(folder)).status != 0, "a garbled grid size fails");

    write_fit(folder, {1.27, 1.40, 1.65, 1.90, 2.15, 2.40, 2.65, 2.90});
    std::remove((folder + "/line_164").c_str());
    check(run(tool, flags(folder)).status != 0, "a missing record fails");

    write_fit(folder, {1.27, 1.40, 1.65, 1.90, 2.15, 2.40, 2.65, 2.90});
    std::ofstream(folder + "/line_123") << "time ref fb vctl\n0 0 0 0.85\n1e-9 1.8 0 0.85\n";
    check(run(tool, flags(folder)).status != 0, "a record without an fb edge fails");

    write_fit(folder, {1.27, 1.40, 1.65, 1.90, 2.15, 2.40, 2.65, 2.90});
    std::ofstream(folder + "/line_120") << "time ref fb vctl\n0 0 0 0.35\n1e-9 1.8 x 0.35\n";
    check(run(tool, flags(folder)).status != 0, "a garbled record fails");

    write_fit(folder, {1.27, 1.40, 1.65, 1.90, 2.15, 2.40, 2.65, 2.90});
    const double crossed[4] = {0.629, 0.567, 1.09, 1.15};
    const double crossed_falling[4] = {0.61, 0.55, 1.073, 1.133};
    std::ofstream(folder + "/window") << window_record(crossed, crossed_falling, vdd);
    check(run(tool, flags(folder)).status != 0, "window levels out of order fail");
}

void test_scan(const std::string& tool, const std::string& base) {
    std::string folder = base + "/scan";
    write_scan(folder, {1.05, 1.30, 1.55, 1.80, 2.05, 2.30, 2.55, 2.80});
    auto pair = run(tool, " --scan" + flags(folder));
    check(pair.status == 0 && pair.output.find("scan_bands = 0 1\n") != std::string::npos,
          "1.25 ns lies between bands 0 and 1 at the scan point");
    auto later = run(tool, " --scan" + flags(folder, 2.4 * ns));
    check(later.output.find("scan_bands = 5 6\n") != std::string::npos, "2.4 ns lies between bands 5 and 6");
    auto fast = run(tool, " --scan" + flags(folder, 0.9 * ns));
    check(fast.output.find("scan_bands = 0\n") != std::string::npos, "a period under every band gives band 0 alone");
    auto slow = run(tool, " --scan" + flags(folder, 3.0 * ns));
    check(slow.output.find("scan_bands = 7\n") != std::string::npos, "a period over every band gives band 7 alone");

    write_scan(folder, {1.05, 1.30, 1.25, 1.80, 2.05, 2.30, 2.55, 2.80});
    check(run(tool, " --scan" + flags(folder)).status != 0, "a scan whose delay falls from one band to the next fails");
    write_scan(folder, {1.05, 1.30, 1.55, 1.80, 2.05, 2.30, 2.55});
    check(run(tool, " --scan" + flags(folder)).status != 0, "a scan without band 7 fails");
    check(run(tool, " --scan --vdd 1.8 " + folder).status != 0, "a scan without a period fails");

    // bands 1 and 2 alone of the upper fit: 1.55 ns puts band 2 at 0.85 V and band 1 at 0.60 V
    folder = base + "/upper";
    write_fit(folder, {1.05, 1.30, 1.55, 1.80, 2.05, 2.30, 2.55, 2.80});
    auto some = run(tool, flags(folder, 1.55 * ns) + " --bands 1,2");
    check(some.status == 0, "a fit of two bands is read");
    near(figure(some.output, "band"), 2, 0, "the band number of the fitted row, not its index");
    near(figure(some.output, "lock_vctl_v"), 0.85, 1e-3, "lock point of band 2");
    auto all = run(tool, flags(folder, 1.55 * ns));
    near(figure(all.output, "band"), 2, 0, "the whole fit chooses the same band");
    std::remove((folder + "/line_122").c_str());
    check(run(tool, flags(folder, 1.55 * ns) + " --bands 1,2").status != 0, "a missing record of a listed band fails");
    check(run(tool, flags(folder, 1.55 * ns) + " --bands 0,1").status == 0, "a record of a band not listed is not read");
    for (const char* list : {"2,1", "1,1", "8", "1,,2", "", "one"})
        check(run(tool, flags(folder, 1.55 * ns) + " --bands '" + list + "'").status != 0,
              std::string("a garbled band list fails: '") + list + "'");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: band_choice_test BAND_CHOICE FOLDER\n");
        return 2;
    }
    test_cut();
    test_tool(argv[1], argv[2]);
    test_scan(argv[1], argv[2]);
    return finish("band_choice_test");
}
