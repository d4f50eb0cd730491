#include <cmath>
#include <cstdio>
#include <sstream>
#include <string>

#include "../meas/recovery_measure.hpp"
#include "check.hpp"

namespace {

const double ns = 1e-9;
const double vdd = 1.8;

// A band 7 written at 120 ns swallows fb until the logic restarts at band 0 at 300 ns. r0 reads
// CTRL's enable until the address moves to FLAGS at 190 ns, then fb_lost.
struct Case {
    bool swallow = true;
    bool restart = true;
    bool bypassed = true;
    bool flag = true;
    bool flag_early = false;
    double fb_back = 305e-9;
    int stray = 0;  // pulses that still reach fb in band 7, one every 20 ns from 200 ns
    bool with_r0 = true;
};

double level(bool high) { return high ? vdd : 0; }

meas::Waveform parse(const std::string& text) {
    std::istringstream in(text);
    return meas::Waveform::parse(in, "test");
}

meas::Waveform trace(const Case& c) {
    std::ostringstream text;
    text << "time line_reset cancel_en b0 b1 b2" << (c.with_r0 ? " r0" : "") << "\n";
    for (double t = 0; t < 400 * ns; t += 0.5 * ns) {
        bool band7 = t >= 120 * ns && (!c.restart || t < 300 * ns);
        bool reset = (t >= 120 * ns && t < 140 * ns) || (c.restart && t >= 300 * ns && t < 320 * ns);
        bool fb_lost = c.flag && (c.restart ? t >= 300.2 * ns : false);
        if (c.flag_early && t >= 200 * ns) fb_lost = true;
        bool r0 = t < 190 * ns ? true : fb_lost;
        text << t << " " << level(reset) << " " << level(!c.bypassed && t >= 300 * ns) << " " << level(band7) << " "
             << level(band7) << " " << level(band7);
        if (c.with_r0) text << " " << level(r0);
        text << "\n";
    }
    return parse(text.str());
}

meas::Waveform edges(const Case& c) {
    std::ostringstream text;
    text << "time tap0 tap8\n";
    for (double t = 0; t < 400 * ns; t += 0.025 * ns) {
        bool quiet = c.swallow && t >= 125 * ns && t < c.fb_back;
        for (int k = 0; k < c.stray; ++k)
            if (t >= (200 + 20 * k) * ns && t < (200.6 + 20 * k) * ns) quiet = false;
        double phase = std::fmod(t, 1.25 * ns) / (1.25 * ns);
        text << t << " " << level(phase < 0.5) << " " << level(!quiet && phase < 0.5) << "\n";
    }
    return parse(text.str());
}

recovery::Figures measure(const Case& c) { return recovery::read(trace(c), edges(c), vdd, 190 * ns, 16); }

void test_recovery() {
    Case good;
    auto figures = measure(good);
    check(figures.restored, "a restart at band 0 with fb_lost and fb back is a recovery: " + figures.reason);
    near(figures.band7_at, 120 * ns, 0.6 * ns, "band 7 seen when written");
    near(figures.restart_at - figures.band7_at, 180 * ns, 0.6 * ns, "time from band 7 to the restart");
    check(figures.fb_edges_band7 == 0, "no fb edge in band 7");
    check(figures.ref_edges_band7 > 135 && figures.ref_edges_band7 < 140, "ref edges counted in band 7: " +
                                                                             std::to_string(figures.ref_edges_band7));

    Case stray = good;
    stray.stray = 3;
    figures = measure(stray);
    check(figures.restored && figures.fb_edges_band7 == 3, "three stray fb edges in band 7 still lose the clock");
    check(figures.fb_edges_after > 70 && figures.fb_edges_after < 80, "fb edges counted after the restart: " +
                                                                          std::to_string(figures.fb_edges_after));

    Case kept = good;
    kept.swallow = false;
    check(!measure(kept).restored, "fb that never stopped is no recovery");
    Case stuck = good;
    stuck.restart = false;
    figures = measure(stuck);
    check(!figures.restored && figures.restart_at < 0, "no restart at band 0 is no recovery");
    Case enabled = good;
    enabled.bypassed = false;
    check(!measure(enabled).restored, "a restart with the canceller on is not the one looked for");
    Case silent = good;
    silent.flag = false;
    check(!measure(silent).restored, "fb_lost low at the end is no recovery");
    Case early = good;
    early.flag_early = true;
    check(!measure(early).restored, "fb_lost high before the restart is no recovery");
    Case dead = good;
    dead.fb_back = 390e-9;
    check(!measure(dead).restored, "too few fb edges after the restart is no recovery");
    Case unread = good;
    unread.with_r0 = false;
    throws([&] { measure(unread); }, "a trace without r0 cannot be read");
}

void test_tool(const std::string& tool) {
    check(run(tool, "").status != 0, "the tool fails without a trace");
    check(run(tool, "/nonexistent/trace.txt --vdd 1.8 --flags-ns 190 --loop /nonexistent/loop.txt").status != 0,
          "the tool fails on a missing file");
    check(run(tool, "trace.txt --vdd 1.8 --loop loop.txt").status != 0, "the tool fails without --flags-ns");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::printf("usage: recovery_measure_test RECOVERY_MEASURE\n");
        return 2;
    }
    test_recovery();
    test_tool(argv[1]);
    return finish("recovery_measure_test");
}
