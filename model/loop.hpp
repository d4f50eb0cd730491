#pragma once

#include <functional>
#include <memory>
#include <optional>
#include <vector>

#include "fit.hpp"

namespace strobe {

// register addresses of dll_ctrl
namespace reg {
constexpr int ctrl = 0;
constexpr int wcode = 1;
constexpr int rcode = 2;
constexpr int status = 3;
constexpr int timing = 4;
constexpr int counts = 5;
constexpr int flags = 6;
}  // namespace reg

namespace ctrl {
constexpr int enable = 1 << 0;
constexpr int cancel_bypass = 1 << 1;
constexpr int band_override = 1 << 2;
constexpr int relock = 1 << 6;
constexpr int band(int value) { return (value & 7) << 3; }
}  // namespace ctrl

namespace status {
constexpr int locked = 1 << 0;
constexpr int lock_lost = 1 << 1;
constexpr int harmonic = 1 << 2;
constexpr int cal_fail = 1 << 3;
constexpr int canceller_on = 1 << 4;
constexpr int band(int value) { return (value >> 5) & 7; }
}  // namespace status

namespace flags {
constexpr int fb_lost = 1 << 0;
}  // namespace flags

// outputs of dll_ctrl as left by the last clk_div edge
struct Logic {
    bool locked = false;
    bool cal_fail = false;
    bool cancel_en = false;
    bool line_reset = false;
    bool arm = false;
    bool clk_en = false;
    int band = 0;
    int wgray = 0;
    int rgray = 0;
};

// guard flops as sampled on the last ref edge, coarse5 (tap1) down to coarse0 (tap7)
struct Guard {
    int coarse = 0;
    bool early = false;
    bool late = false;
};

struct Window {
    bool vctl_low = false;
    bool margin_low = false;
    bool margin_high = false;
    bool vctl_high = false;
};

// One record per fb edge: the delay of the edge that ref launched and the input period at its
// launch. The PFD sees the same error on the next ref edge unless the input's phase moved.
struct Cycle {
    long index = 0;
    double ref_ns = 0;
    double fb_ns = 0;
    double period_ns = 0;
    double delay_ns = 0;
    double error_ns = 0;
    double vctl_v = 0;
    int band = 0;
    bool canceller_on = false;
    Logic logic;
};

// scale factors against the fit, for temperature and supply ramps
struct Drift {
    double delay_scale = 1;
    double pump_scale = 1;
};

// analog controls taken from the caller in place of the logic's outputs
struct Override {
    int band = 0;
    bool arm = true;
    bool cancel_en = false;
    bool line_reset = false;
};

// power-up state
struct Start {
    double frequency_hz = 800e6;
    double clock_phase = 0;  // first input rising edge, in periods after time zero
    int divider_phase = 0;   // input edges already counted by div8
    double vctl_v = 0.45;
};

class Loop {
public:
    explicit Loop(const Fit& fit, const Start& start = Start());
    ~Loop();
    Loop(const Loop&) = delete;
    Loop& operator=(const Loop&) = delete;

    // Register port on the model's own clk_div. reset() pulses rst_n, returns the reg_write
    // toggle low and waits until the logic accepts writes. write() and read() hold the address
    // and data for 4 clk_div cycles. All three throw when clk_div does not run.
    void reset();
    void write(int address, int data);
    int read(int address);

    // write() without the wait: the address and data stay on the port until the next access
    void post_write(int address, int data);

    // cycles are input rising edges, or input periods of time while the clock is stopped
    void run_cycles(long cycles);
    void run_ns(double duration_ns);
    void run_logic_cycles(long cycles);
    bool run_until(const std::function<bool(const Loop&)>& done, long max_cycles);

    // input clock at 50 % duty, a new frequency applying from the next rising edge
    void set_frequency(double hz);
    void stop_clock();
    void start_clock();
    void shift_phase(double periods);

    // a held vctl, which the stages' bias has reached
    void set_vctl(double vctl_v);
    void set_drift(std::function<Drift(double time_ns)> drift);
    void set_override(std::optional<Override> controls);

    void on_cycle(std::function<void(const Cycle&)> callback);
    // after the logic's outputs change on each clk_div edge, fb edges or not
    void on_logic_cycle(std::function<void()> callback);
    void set_recording(bool on);
    const std::vector<Cycle>& record() const;
    void clear_record();

    double time_ns() const;
    long cycles() const;
    long logic_cycles() const;
    double frequency_hz() const;
    double period_ns() const;
    bool clock_running() const;

    double vctl_v() const;
    int band() const;
    double delay_ns() const;
    double error_ns() const;
    const Cycle& last_cycle() const;
    bool canceller_on() const;
    bool up() const;
    bool dn() const;
    Guard guard() const;
    Window window() const;

    Logic logic() const;
    int reg_rdata() const;
    int status();
    int flags();
    // input pulses that the line lost
    long lost_pulses() const;

    const Fit& fit() const;

private:
    struct State;
    std::unique_ptr<State> state_;
};

}  // namespace strobe
