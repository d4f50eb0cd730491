#include <algorithm>
#include <bitset>
#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "fit.hpp"
#include "loop.hpp"

using namespace strobe;

namespace {

constexpr double error_limit_ns = 0.050;
constexpr double lock_limit_us = 20;

// clk_div cycles that locked may stay high after the line leaves D = T
constexpr long detect_cycles = 8;

std::string cases_dir;

Fit load(const std::string& name) { return read_fit(cases_dir + "/" + name); }

int gray(int value) { return value ^ (value >> 1); }

std::string format(const char* pattern, double a, double b = 0, double c = 0) {
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

// Rules that hold on every clk_div cycle of every case, checked on each clk_div edge, so the
// cycles run inside Loop::write and Loop::read, and those while the line loses every pulse,
// are seen too. A rule is reported once, with the count of cycles that broke it.
class Monitor {
public:
    explicit Monitor(Loop& loop) : loop_(loop), previous_(loop.logic()), seen_(loop.logic_cycles()) {
        loop_.on_logic_cycle([this] {
            if (!active_ || loop_.logic_cycles() == seen_) return;
            seen_ = loop_.logic_cycles();
            step();
        });
    }
    ~Monitor() { loop_.on_logic_cycle(nullptr); }
    Monitor(const Monitor&) = delete;
    Monitor& operator=(const Monitor&) = delete;

    bool run_until(const std::function<bool()>& done, long limit_cycles) {
        for (long i = 0; i < limit_cycles && !done(); ++i) loop_.run_logic_cycles(1);
        return done();
    }

    void run(long logic_cycles) { loop_.run_logic_cycles(logic_cycles); }

    void report(std::vector<std::string>& problems) const {
        for (const auto& [rule, count] : broken_) problems.push_back(rule + " (" + std::to_string(count) + " cycles)");
    }

    bool ever_locked() const { return ever_locked_; }
    bool saw_line_reset() const { return saw_line_reset_; }
    int clk_en_rises() const { return clk_en_rises_; }

    // band after each change, in order
    const std::vector<int>& bands() const { return bands_; }
    bool band_after(int first, int then) const {
        auto at = std::find(bands_.begin(), bands_.end(), first);
        return at != bands_.end() && std::find(at + 1, bands_.end(), then) != bands_.end();
    }

    // Rules apply from the outputs left by Loop::reset(). The model starts with its registers
    // at 0 and not at their reset values, so the change at reset is not a step of the logic.
    void begin() {
        active_ = true;
        previous_ = loop_.logic();
        seen_ = loop_.logic_cycles();
        gated_ = 1000;
        off_lock_ = 0;
        bands_.assign(1, previous_.band);
        wgray_steps_.assign(1, previous_.wgray);
    }

    // wgray after each change, in order
    const std::vector<int>& wgray_steps() const { return wgray_steps_; }

    void forget() {
        ever_locked_ = false;
        saw_line_reset_ = false;
        clk_en_rises_ = 0;
        bands_.assign(1, loop_.logic().band);
    }

private:
    void step() {
        Logic now = loop_.logic();
        const Cycle& cycle = loop_.last_cycle();
        double ratio = cycle.period_ns > 0 ? cycle.delay_ns / cycle.period_ns : 0;

        if (now.clk_en && !now.locked) flag("clk_en high while locked is low");
        if (now.locked && now.cal_fail) flag("locked and cal_fail high together");
        if (now.line_reset && (now.arm || now.clk_en)) flag("line_reset high with arm or clk_en");
        bool disturbed = now.line_reset || now.band != previous_.band;
        if (disturbed && (now.clk_en || gated_ < 2))
            flag("line reset or band change less than two clk_div cycles after clk_en fell");
        if (std::bitset<6>(now.wgray ^ previous_.wgray).count() > 1) flag("wgray changed more than one bit in a cycle");
        if (std::bitset<6>(now.rgray ^ previous_.rgray).count() > 1) flag("rgray changed more than one bit in a cycle");
        if (now.clk_en && !previous_.clk_en && std::fabs(cycle.error_ns) > error_limit_ns)
            flag("clk_en rose with the phase error beyond 50 ps");
        Window window = loop_.window();
        if (now.locked && !previous_.locked && (window.vctl_low || window.vctl_high))
            flag("locked rose with vctl outside the control window");

        off_lock_ = (now.locked && std::fabs(ratio - 1) > 0.14) ? off_lock_ + 1 : 0;
        if (off_lock_ > detect_cycles) flag("locked held over 8 clk_div cycles with D far from T");

        if (now.locked) ever_locked_ = true;
        if (now.line_reset) saw_line_reset_ = true;
        if (now.clk_en && !previous_.clk_en) ++clk_en_rises_;
        if (bands_.empty() || bands_.back() != now.band) bands_.push_back(now.band);
        if (wgray_steps_.empty() || wgray_steps_.back() != now.wgray) wgray_steps_.push_back(now.wgray);
        gated_ = now.clk_en ? 0 : gated_ + 1;
        previous_ = now;
    }

    void flag(const std::string& rule) {
        for (auto& entry : broken_)
            if (entry.first == rule) {
                ++entry.second;
                return;
            }
        broken_.push_back({rule, 1});
    }

    Loop& loop_;
    Logic previous_;
    long seen_;
    bool active_ = false;
    long gated_ = 1000;
    long off_lock_ = 0;
    bool ever_locked_ = false;
    bool saw_line_reset_ = false;
    int clk_en_rises_ = 0;
    std::vector<int> bands_;
    std::vector<int> wgray_steps_;
    std::vector<std::pair<std::string, long>> broken_;
};

long logic_cycles_in(const Loop& loop, double us) {
    return static_cast<long>(std::ceil(us * 1e3 / (loop.period_ns() * loop.fit().div8_ratio)));
}

bool locked(const Loop& loop) { return loop.logic().locked; }

// Lock is taken as good when every fb edge of 512 input cycles has locked high, the mean
// error of the last 64 lies inside 50 ps and D is within 5 % of T.
void check_lock(Loop& loop, Monitor& monitor, bool canceller, const std::string& where,
                std::vector<std::string>& problems) {
    loop.clear_record();
    loop.set_recording(true);
    monitor.run(512 / loop.fit().div8_ratio);
    loop.set_recording(false);
    const auto& cycles = loop.record();
    if (cycles.size() < 64) {
        problems.push_back(where + ": fewer than 64 fb edges after lock");
        return;
    }
    long unlocked = std::count_if(cycles.begin(), cycles.end(), [](const Cycle& c) { return !c.logic.locked; });
    double error = 0;
    double ratio = 0;
    for (std::size_t i = cycles.size() - 64; i < cycles.size(); ++i) {
        error += cycles[i].error_ns / 64;
        ratio += cycles[i].delay_ns / cycles[i].period_ns / 64;
    }
    if (unlocked > 0) problems.push_back(where + ": locked fell on " + std::to_string(unlocked) + " fb edges after lock");
    if (std::fabs(error) > error_limit_ns) problems.push_back(where + format(": mean phase error %.1f ps", error * 1e3));
    if (std::fabs(ratio - 1) > 0.05) problems.push_back(where + format(": D/T = %.3f", ratio));
    if (loop.logic().cancel_en != canceller)
        problems.push_back(where + ": cancel_en " + (canceller ? "low" : "high") + " in TRACK");

    int status = loop.status();
    if (!(status & status::locked)) problems.push_back(where + ": STATUS.locked reads 0");
    if (((status & status::canceller_on) != 0) != canceller) problems.push_back(where + ": STATUS.canceller_on is wrong");
    if (status & status::cal_fail) problems.push_back(where + ": STATUS.cal_fail reads 1");
    if (status::band(status) != loop.band())
        problems.push_back(where + ": STATUS.band reads " + std::to_string(status::band(status)) + ", line band " +
                           std::to_string(loop.band()));
}

// Waits for a lock that holds through check_lock, inside the limit. A lock that falls again
// is counted and the wait goes on, so the case still reports when a lasting lock came.
bool wait_lasting_lock(Loop& loop, Monitor& monitor, bool canceller, double since_ns, const std::string& where,
                       std::vector<std::string>& problems) {
    int dropped = 0;
    long limit = logic_cycles_in(loop, lock_limit_us);
    while (true) {
        long left = limit - static_cast<long>((loop.time_ns() - since_ns) / (loop.period_ns() * loop.fit().div8_ratio));
        monitor.run_until([&] { return locked(loop) || loop.logic().cal_fail; }, std::max(left, 0L));
        double took_us = (loop.time_ns() - since_ns) * 1e-3;
        if (loop.logic().cal_fail) {
            problems.push_back(where + format(": cal_fail after %.2f us, band %.0f", took_us, loop.band()));
            break;
        }
        if (!locked(loop)) {
            problems.push_back(where + format(": no lasting lock within %.0f us, band %.0f", lock_limit_us, loop.band()));
            break;
        }
        int band = loop.band();
        double vctl = loop.vctl_v();
        std::vector<std::string> held;
        check_lock(loop, monitor, canceller, where, held);
        if (held.empty()) {
            if (took_us > lock_limit_us) problems.push_back(where + format(": lasting lock took %.2f us", took_us));
            if (dropped > 0)
                problems.push_back(where + format(": the lock that held came at %.2f us, in band %.0f", took_us, band));
            return true;
        }
        ++dropped;
        problems.push_back(where + format(": lock at %.2f us in band %.0f, vctl %.3f V, did not hold", took_us, band, vctl) +
                           " (" + held.front().substr(where.size() + 2) + ")");
        monitor.run_until([&] { return !locked(loop); }, limit);
    }
    return false;
}

// enable from reset and wait for a lasting lock inside the specification's 20 us
bool start_and_lock(Loop& loop, Monitor& monitor, int ctrl_value, const std::string& where,
                    std::vector<std::string>& problems) {
    loop.reset();
    monitor.begin();
    double written = loop.time_ns();
    loop.write(reg::ctrl, ctrl_value);
    return wait_lasting_lock(loop, monitor, !(ctrl_value & ctrl::cancel_bypass), written, where, problems);
}

// cases

std::vector<std::string> cold_start(double frequency_hz) {
    std::vector<std::string> problems;
    const std::pair<const char*, int> starts[] = {
        {"fit_tt.txt", 0}, {"fit_tt.txt", 5}, {"fit_ss_like.txt", 3}, {"fit_ff_like.txt", 6}};
    for (const auto& [set, phase] : starts) {
        Fit fit = load(set);
        Start start;
        start.frequency_hz = frequency_hz;
        start.clock_phase = phase / 8.0;
        start.divider_phase = phase;
        Loop loop(fit, start);
        Monitor monitor(loop);
        std::string where = fit.corner + ", phase " + std::to_string(phase);
        if (start_and_lock(loop, monitor, ctrl::enable, where, problems) &&
            (loop.status() & (status::lock_lost | status::harmonic)))
            problems.push_back(where + ": lock_lost or harmonic set by a plain cold start");
        if (loop.flags() & flags::fb_lost) problems.push_back(where + ": fb_lost set by a plain cold start");
        monitor.report(problems);
    }
    return problems;
}

// The period puts the lock point of band 1 between window.low and window.margin_low, so the
// search moves once to band 2, which must then hold lock through the drift ramp.
std::vector<std::string> edge_band_drift() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    double edge_vctl = 0.5 * (fit.window_low_v + fit.window_margin_low_v);
    Start start;
    start.frequency_hz = 1e9 / fit.delay_ns(1, edge_vctl);
    Loop loop(fit, start);
    Monitor monitor(loop);
    if (!start_and_lock(loop, monitor, ctrl::enable, "start", problems)) {
        monitor.report(problems);
        return problems;
    }
    if (!monitor.band_after(1, loop.band()))
        problems.push_back("the search did not pass band 1, whose lock point is at the edge");
    if (loop.band() == 1) problems.push_back("locked in band 1 at the window's edge");
    Window window = loop.window();
    if (window.margin_low || window.margin_high)
        problems.push_back(format("lock at vctl %.3f V is outside the inner window", loop.vctl_v()));
    int band = loop.band();

    // hot and low supply, then cold and high supply, 20 us a leg
    double begin = loop.time_ns();
    loop.set_drift([begin](double t) {
        double x = (t - begin) * 1e-3 / 20;
        auto between = [](double a, double b, double s) { return a + (b - a) * std::clamp(s, 0.0, 1.0); };
        Drift drift;
        if (x < 1) {
            drift.delay_scale = between(1.0, 1.08, x);
            drift.pump_scale = between(1.0, 0.9, x);
        } else {
            drift.delay_scale = between(1.08, 0.93, x - 1);
            drift.pump_scale = between(0.9, 1.1, x - 1);
        }
        return drift;
    });
    loop.clear_record();
    loop.set_recording(true);
    monitor.run(logic_cycles_in(loop, 45));
    loop.set_recording(false);
    long unlocked = 0;
    double worst = 0;
    for (const auto& cycle : loop.record()) {
        if (!cycle.logic.locked) ++unlocked;
        worst = std::max(worst, std::fabs(cycle.error_ns));
    }
    if (unlocked > 0) problems.push_back("locked fell on " + std::to_string(unlocked) + " fb edges of the drift");
    if (worst > error_limit_ns) problems.push_back(format("phase error reached %.1f ps during the drift", worst * 1e3));
    if (loop.band() != band) problems.push_back("the band changed during the drift");
    if (loop.status() & status::lock_lost) problems.push_back("lock_lost set by the drift");
    check_lock(loop, monitor, true, "after the drift", problems);
    monitor.report(problems);
    return problems;
}

std::vector<std::string> frequency_step() {
    std::vector<std::string> problems;
    Fit fit = load("fit_ff_like.txt");
    Start start;
    start.frequency_hz = 400e6;
    Loop loop(fit, start);
    Monitor monitor(loop);
    if (!start_and_lock(loop, monitor, ctrl::enable, "400 MHz", problems)) {
        monitor.report(problems);
        return problems;
    }

    loop.set_frequency(700e6);
    double stepped = loop.time_ns();
    monitor.run_until([&] { return !locked(loop); }, 64);
    if (locked(loop)) problems.push_back("locked still high 64 clk_div cycles after the step");
    wait_lasting_lock(loop, monitor, true, stepped, "700 MHz", problems);
    if (!(loop.status() & status::lock_lost)) problems.push_back("lock_lost not set by the step");
    monitor.report(problems);
    return problems;
}

// 800 to 600 MHz while locked in band 1, which cannot reach 1.67 ns inside the window
std::vector<std::string> gated_abort() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    Loop loop(fit);
    Monitor monitor(loop);
    if (!start_and_lock(loop, monitor, ctrl::enable, "800 MHz", problems)) {
        monitor.report(problems);
        return problems;
    }
    monitor.forget();

    loop.set_frequency(600e6);
    double stepped = loop.time_ns();
    monitor.run_until([&] { return !loop.logic().clk_en; }, 64);
    if (loop.logic().clk_en) problems.push_back("clk_en still high 64 clk_div cycles after the step");
    if (wait_lasting_lock(loop, monitor, true, stepped, "600 MHz", problems) && monitor.clk_en_rises() != 1)
        problems.push_back("clk_en rose " + std::to_string(monitor.clk_en_rises()) + " times through the abort");
    if (!monitor.saw_line_reset()) problems.push_back("no abort: line_reset never rose");
    monitor.report(problems);
    return problems;
}

// band_override at band 7, whose fastest delay is over 2T at 800 MHz
std::vector<std::string> harmonic_start() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    Loop loop(fit);
    Monitor monitor(loop);
    if (start_and_lock(loop, monitor, ctrl::enable | ctrl::band_override | ctrl::band(7), "start", problems) &&
        !monitor.band_after(7, 0))
        problems.push_back("the search did not restart at band 0 after band 7");
    if (!(loop.status() & status::harmonic)) problems.push_back("STATUS.harmonic not set");
    if (loop.flags() & flags::fb_lost) problems.push_back("fb_lost set by a harmonic start");
    monitor.report(problems);
    return problems;
}

std::vector<std::string> no_calibration(double frequency_hz) {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    Start start;
    start.frequency_hz = frequency_hz;
    Loop loop(fit, start);
    Monitor monitor(loop);
    loop.reset();
    monitor.begin();
    loop.write(reg::ctrl, ctrl::enable);

    // eight bands with every settle retry, twice over
    long limit = 2 * 8 * (16 + 5 * (32 + 8));
    monitor.run_until([&] { return loop.logic().cal_fail; }, limit);
    if (!loop.logic().cal_fail) {
        std::string path;
        for (int band : monitor.bands()) path += " " + std::to_string(band);
        problems.push_back("no cal_fail within " + std::to_string(limit) + " clk_div cycles; bands in order:" +
                           path.substr(0, 80) + (loop.status() & status::harmonic ? "; harmonic set" : ""));
    } else {
        monitor.run(64);
        if (!loop.logic().cal_fail) problems.push_back("cal_fail did not hold");
        if (!(loop.status() & status::cal_fail)) problems.push_back("STATUS.cal_fail reads 0");
        loop.write(reg::ctrl, 0);
        monitor.run(4);
        if (loop.logic().cal_fail) problems.push_back("cal_fail held after CTRL was written");
    }
    if (monitor.ever_locked()) problems.push_back("locked rose");
    monitor.report(problems);
    return problems;
}

// A step of the supply and temperature to a line 20 % faster, held, takes the lock point of
// band 1 below the window. A kick of vctl alone does not lose lock, because the loop pulls
// it back within a few clk_div cycles.
void fast_step(Loop& loop) {
    loop.set_drift([](double) {
        Drift drift;
        drift.delay_scale = 0.8;
        return drift;
    });
}

std::vector<std::string> loss_and_relock() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    Loop loop(fit);
    Monitor monitor(loop);
    if (!start_and_lock(loop, monitor, ctrl::enable, "start", problems)) {
        monitor.report(problems);
        return problems;
    }
    int band = loop.band();

    fast_step(loop);
    double stepped = loop.time_ns();
    monitor.run_until([&] { return !locked(loop); }, 64);
    if (locked(loop)) problems.push_back("locked still high 64 clk_div cycles after the step");
    if (wait_lasting_lock(loop, monitor, true, stepped, "relock", problems) && loop.band() <= band)
        problems.push_back("relocked in band " + std::to_string(loop.band()) + ", not a slower band than " +
                           std::to_string(band));
    if (!(loop.status() & status::lock_lost)) problems.push_back("STATUS.lock_lost not set");
    monitor.report(problems);
    return problems;
}

// CTRL with relock and band_override goes from IDLE straight to LOCKING on the held vctl, with
// no line reset. A relock written at band 7, whose fastest delay is over 2T, must time out of
// LOCKING into the search and still lock.
std::vector<std::string> held_relock() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    for (bool harmonic : {false, true}) {
        Loop loop(fit);
        Monitor monitor(loop);
        std::string where = harmonic ? "relock at band 7" : "relock";
        if (!start_and_lock(loop, monitor, ctrl::enable, where + ", first lock", problems)) {
            monitor.report(problems);
            continue;
        }
        int band = harmonic ? 7 : loop.band();
        double held = loop.vctl_v();

        loop.write(reg::ctrl, 0);
        monitor.run(8);
        if (loop.logic().arm || locked(loop)) problems.push_back(where + ": the loop ran on after CTRL was cleared");
        // a phase error of about 50 ps at tt
        loop.set_vctl(held + 0.05);
        monitor.forget();
        double written = loop.time_ns();
        loop.write(reg::ctrl, ctrl::enable | ctrl::band_override | ctrl::band(band) | ctrl::relock);
        long cycles = 0;
        monitor.run_until([&] { return locked(loop) || ++cycles > 64; }, 65);
        if (!wait_lasting_lock(loop, monitor, true, written, where, problems)) {
            monitor.report(problems);
            continue;
        }
        if (!harmonic) {
            if (monitor.saw_line_reset()) problems.push_back(where + ": the line was reset");
            if (loop.band() != band) problems.push_back(where + ": locked in band " + std::to_string(loop.band()));
            if (cycles > 16) problems.push_back(where + ": locked rose " + std::to_string(cycles) + " clk_div cycles after the write");
        } else if (loop.band() == 7 || !monitor.saw_line_reset()) {
            problems.push_back(where + ": no search after the relock, band " + std::to_string(loop.band()));
        }
        monitor.report(problems);
    }
    return problems;
}

// After a slow band has swallowed the clock, the logic must restart the line at band 0 with the
// canceller bypassed and fb_lost set, then lock in a fast band. The monitor's rules run on fb
// edges, so the restart is looked for on every clk_div cycle here.
void recover(Loop& loop, Monitor& monitor, long lost_before, double since_ns, std::vector<std::string>& problems) {
    bool restarted = false;
    monitor.run_until(
        [&] {
            Logic now = loop.logic();
            restarted = now.line_reset && now.band == 0 && !now.cancel_en && (loop.flags() & flags::fb_lost);
            return restarted;
        },
        logic_cycles_in(loop, lock_limit_us));
    if (loop.lost_pulses() == lost_before) problems.push_back("the line lost no pulse");
    if (!restarted) {
        problems.push_back("no line reset at band 0 with fb_lost set, band " + std::to_string(loop.band()));
        return;
    }
    if (!wait_lasting_lock(loop, monitor, true, since_ns, "recovery", problems)) return;
    if (loop.band() > 2) problems.push_back("locked in band " + std::to_string(loop.band()) + ", not a fast band");
    if (!(loop.flags() & flags::fb_lost)) problems.push_back("FLAGS.fb_lost did not hold");
    loop.write(reg::flags, 0);
    if (!(loop.flags() & flags::fb_lost)) problems.push_back("FLAGS.fb_lost cleared by writing 0");
    loop.write(reg::flags, flags::fb_lost);
    if (loop.flags() & flags::fb_lost) problems.push_back("FLAGS.fb_lost not cleared by writing 1");
}

// band_override at band 7, which loses every pulse of an 800 MHz clock at the ss-like set
std::vector<std::string> swallowed_override() {
    std::vector<std::string> problems;
    Fit fit = load("fit_ss_like.txt");
    Loop loop(fit);
    Monitor monitor(loop);
    loop.reset();
    monitor.begin();
    double written = loop.time_ns();
    loop.write(reg::ctrl, ctrl::enable | ctrl::band_override | ctrl::band(7));
    recover(loop, monitor, 0, written, problems);
    monitor.report(problems);
    return problems;
}

// locked at 400 MHz in a slow band, whose delay is two 800 MHz periods, then stepped to 800 MHz
std::vector<std::string> swallowed_step() {
    std::vector<std::string> problems;
    Fit fit = load("fit_ss_like.txt");
    Start start;
    start.frequency_hz = 400e6;
    Loop loop(fit, start);
    Monitor monitor(loop);
    if (!start_and_lock(loop, monitor, ctrl::enable, "400 MHz", problems)) {
        monitor.report(problems);
        return problems;
    }
    if (loop.band() < 3) problems.push_back("locked at 400 MHz in band " + std::to_string(loop.band()) + ", not a slow band");
    if (loop.lost_pulses() > 0) problems.push_back("the line lost pulses at 400 MHz");

    loop.set_frequency(800e6);
    recover(loop, monitor, loop.lost_pulses(), loop.time_ns(), problems);
    if (!(loop.status() & status::lock_lost)) problems.push_back("STATUS.lock_lost not set by the step");
    monitor.report(problems);
    return problems;
}

std::vector<std::string> registers() {
    std::vector<std::string> problems;
    Fit fit = load("fit_tt.txt");
    Loop loop(fit);
    Monitor monitor(loop);
    loop.reset();
    monitor.begin();
    auto expect = [&](int address, int wanted, const std::string& what) {
        int value = loop.read(address);
        if (value != wanted) {
            char text[160];
            std::snprintf(text, sizeof text, "%s: address %d reads 0x%02x, not 0x%02x", what.c_str(), address, value,
                          wanted);
            problems.push_back(text);
        }
    };

    // reset values, then write and read back with unused bits dropped, CTRL last and without enable
    const int reset_values[8] = {0x00, 0x00, 0x10, 0x00, 0xf8, 0x08, 0x00, 0x00};
    for (int address = 0; address < 8; ++address) expect(address, reset_values[address], "reset");
    const int written[8][2] = {{0xfa, 0x7a}, {0xff, 0x3f}, {0x55, 0x15}, {0xff, 0x00},
                               {0xa5, 0xa5}, {0x37, 0x07}, {0xff, 0x00}, {0xff, 0x00}};
    for (int address = 7; address >= 0; --address) {
        loop.write(address, written[address][0]);
        expect(address, written[address][1], "write");
    }
    if (loop.logic().line_reset || loop.logic().arm) problems.push_back("a CTRL write without enable started the logic");
    loop.write(reg::ctrl, 0);
    loop.write(reg::timing, 0xf8);
    loop.write(reg::counts, 0x08);
    loop.write(reg::wcode, 0);
    loop.write(reg::rcode, 16);

    // lock, then move the codes: 0 to 40 goes down through 63, 16 to 10 down
    double written_ns = loop.time_ns();
    loop.write(reg::ctrl, ctrl::enable);
    if (!wait_lasting_lock(loop, monitor, true, written_ns, "start", problems)) {
        monitor.report(problems);
        return problems;
    }
    loop.write(reg::wcode, 40);
    loop.write(reg::rcode, 10);
    monitor.run(40);
    std::vector<int> wanted_steps;
    for (int code = 0;; code = (code + 63) % 64) {
        wanted_steps.push_back(gray(code));
        if (code == 40) break;
    }
    const auto& wsteps = monitor.wgray_steps();
    auto first = std::search(wsteps.begin(), wsteps.end(), wanted_steps.begin(), wanted_steps.end());
    if (first == wsteps.end() || first + wanted_steps.size() != wsteps.end())
        problems.push_back("wgray did not step one code at a time from 0 down through 63 to 40");
    if (loop.logic().rgray != gray(10)) problems.push_back("rgray did not reach the Gray code of 10");

    // lock_lost: set by the fast step, held after relock, cleared only by a 1 in bit 1
    fast_step(loop);
    double stepped = loop.time_ns();
    monitor.run_until([&] { return !locked(loop); }, 64);
    if (wait_lasting_lock(loop, monitor, true, stepped, "after the fast step", problems)) {
        if (!(loop.status() & status::lock_lost)) problems.push_back("lock_lost not set or not held after relock");
        loop.write(reg::status, status::harmonic);
        if (!(loop.status() & status::lock_lost)) problems.push_back("writing 1 to STATUS bit 2 cleared lock_lost");
        loop.write(reg::status, 0);
        if (!(loop.status() & status::lock_lost)) problems.push_back("writing 0 to STATUS cleared lock_lost");
        loop.write(reg::status, status::lock_lost);
        if (loop.status() & status::lock_lost) problems.push_back("writing 1 to STATUS bit 1 left lock_lost set");
    }

    // harmonic: set by a start at band 7, held after lock, cleared only by a 1 in bit 2
    loop.set_drift(nullptr);
    loop.write(reg::ctrl, 0);
    monitor.run(8);
    written_ns = loop.time_ns();
    loop.write(reg::ctrl, ctrl::enable | ctrl::band_override | ctrl::band(7));
    if (wait_lasting_lock(loop, monitor, true, written_ns, "harmonic start", problems)) {
        if (!(loop.status() & status::harmonic)) problems.push_back("harmonic not set or not held after lock");
        loop.write(reg::status, status::lock_lost);
        if (!(loop.status() & status::harmonic)) problems.push_back("writing 1 to STATUS bit 1 cleared harmonic");
        loop.write(reg::status, status::harmonic);
        if (loop.status() & status::harmonic) problems.push_back("writing 1 to STATUS bit 2 left harmonic set");
    }

    // bypass keeps the canceller off in TRACK
    loop.write(reg::ctrl, 0);
    monitor.run(8);
    written_ns = loop.time_ns();
    loop.write(reg::ctrl, ctrl::enable | ctrl::cancel_bypass);
    wait_lasting_lock(loop, monitor, false, written_ns, "bypassed", problems);
    monitor.report(problems);
    return problems;
}

struct Case {
    std::string name;
    std::function<std::vector<std::string>()> run;
};

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench CASES_DIR\n");
        return 2;
    }
    cases_dir = argv[1];
    try {
        for (const char* name : {"fit_tt.txt", "fit_ss_like.txt", "fit_ff_like.txt"}) load(name);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 1;
    }

    const std::vector<Case> cases = {
        {"cold_start_400mhz", [] { return cold_start(400e6); }},
        {"cold_start_600mhz", [] { return cold_start(600e6); }},
        {"cold_start_800mhz", [] { return cold_start(800e6); }},
        {"edge_band_drift", edge_band_drift},
        {"frequency_step_400_700mhz_ff", frequency_step},
        {"clk_en_gated_through_abort", gated_abort},
        {"harmonic_start_aborts", harmonic_start},
        {"no_calibration_200mhz", [] { return no_calibration(200e6); }},
        {"no_calibration_1500mhz", [] { return no_calibration(1.5e9); }},
        {"loss_of_lock_relock", loss_and_relock},
        {"held_vctl_relock", held_relock},
        {"swallowed_band_override_800mhz_ss", swallowed_override},
        {"swallowed_frequency_step_400_800mhz_ss", swallowed_step},
        {"registers_and_sticky_bits", registers},
    };

    int failures = 0;
    for (const auto& entry : cases) {
        std::vector<std::string> problems;
        try {
            problems = entry.run();
        } catch (const std::exception& error) {
            problems.push_back(std::string("stopped: ") + error.what());
        }
        if (problems.empty()) {
            std::fprintf(stderr, "%s: pass\n", entry.name.c_str());
            continue;
        }
        ++failures;
        std::fprintf(stderr, "%s: MISS\n", entry.name.c_str());
        for (const auto& problem : problems) std::fprintf(stderr, "    %s\n", problem.c_str());
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
