#include "loop.hpp"

#include <algorithm>
#include <array>
#include <cmath>
#include <deque>
#include <limits>
#include <stdexcept>

#include "Vdll_ctrl.h"
#include "verilated.h"

namespace strobe {

namespace {

constexpr double none = std::numeric_limits<double>::infinity();
constexpr int taps = 9;

// how long a passed edge is kept for the guard's look back at fb
constexpr double history_ns = 5.0;

// an input edge in the line, at tap j when its progress is j/8
struct Edge {
    bool rising = true;
    double launch_ns = 0;
    double period_ns = 0;
    double progress = 0;
    double last_ns = 0;
    std::array<double, taps> crossed;
    bool retimed = false;
    bool compared = false;
};

}  // namespace

struct Loop::State {
    const Fit fit;
    VerilatedContext context;
    Vdll_ctrl logic_model{&context, "dll_ctrl"};

    double now = 0;

    // input clock
    double period = 0;
    bool running = true;
    bool clock_high = false;
    double next_rise = none;
    double next_fall = none;
    long rises = 0;
    // the pulse that the last rising edge began is lost in the line
    bool swallowing = false;
    long lost_pulses = 0;

    // line
    std::deque<Edge> edges;
    std::array<bool, taps> settled_level{};
    double vctl = 0;
    // the stages' bias trails vctl through two lags in cascade, as a vctl it has reached
    double bias_inner = 0;
    double bias_vctl = 0;
    std::function<Drift(double)> drift_source;
    Drift drift;

    // pfd and pump
    bool up = false;
    bool dn = false;
    bool hold = true;
    double reset_at = none;
    double pending_fc = 0;

    // canceller, enable retimed on tap7
    bool cancel_on = false;
    double packet_fc = 0;

    Guard guard;
    Window window;

    // div8 on the receiver, the fb divider and logic
    long divider_count = 0;
    long fb_divider_count = 0;
    bool fb_div = false;
    long logic_edges = 0;
    Logic outputs;
    std::optional<Override> override_controls;
    int port_address = 0;
    int port_data = 0;
    bool port_toggle = false;

    // trace
    long fb_edges = 0;
    Cycle last;
    bool recording = false;
    std::vector<Cycle> cycles;
    std::function<void(const Cycle&)> callback;
    std::function<void()> logic_callback;

    State(const Fit& source, const Start& start) : fit(source) {
        if (!(start.frequency_hz > 0)) throw std::invalid_argument("start frequency must be positive");
        if (start.clock_phase < 0) throw std::invalid_argument("start clock phase must not be negative");
        period = 1e9 / start.frequency_hz;
        next_rise = start.clock_phase * period;
        divider_count = ((start.divider_phase % fit.div8_ratio) + fit.div8_ratio) % fit.div8_ratio;
        vctl = start.vctl_v;
        hold_bias();
        window = Window{vctl < fit.window_low_v, vctl < fit.window_margin_low_v, vctl > fit.window_margin_high_v,
                        vctl > fit.window_high_v};
        last.period_ns = period;

        // power-on reset, released on the first clk_div edges
        logic_model.clk = 0;
        logic_model.rst_n = 0;
        drive_inputs();
        logic_model.eval();
        logic_model.rst_n = 1;
        logic_model.eval();
        read_outputs();
    }

    ~State() { logic_model.final(); }

    // controls seen by the analog blocks
    int band() const { return override_controls ? override_controls->band : outputs.band; }
    bool arm() const { return override_controls ? override_controls->arm : outputs.arm; }
    bool cancel_en() const { return override_controls ? override_controls->cancel_en : outputs.cancel_en; }
    bool line_reset() const { return override_controls ? override_controls->line_reset : outputs.line_reset; }

    double line_delay() const { return fit.delay_ns(band(), bias_vctl) * drift.delay_scale; }

    double crossing(const Edge& edge, int tap, double delay) const {
        if (!std::isnan(edge.crossed[tap])) return edge.crossed[tap];
        return edge.last_ns + (tap / 8.0 - edge.progress) * delay;
    }

    bool tap_level(int tap, double at) const {
        double delay = line_delay();
        for (auto edge = edges.rbegin(); edge != edges.rend(); ++edge)
            if (crossing(*edge, tap, delay) <= at) return edge->rising;
        return settled_level[tap];
    }

    // Move every edge in flight up to time t at the present delay. This runs before any change
    // of vctl, band or drift, so the rest of each edge's path is taken at the new delay.
    void freeze(double t) {
        double delay = line_delay();
        for (auto& edge : edges) {
            for (int tap = 1; tap < taps; ++tap) {
                if (!std::isnan(edge.crossed[tap])) continue;
                double when = crossing(edge, tap, delay);
                if (when <= t) edge.crossed[tap] = when;
            }
            edge.progress += (t - edge.last_ns) / delay;
            edge.last_ns = t;
        }
        while (edges.size() > 1 && !std::isnan(edges[1].crossed[8]) && edges[1].crossed[8] < t - history_ns) {
            settled_level.fill(edges.front().rising);
            edges.pop_front();
        }
    }

    // The fit's thresholds are the switch points for rising vctl. Falling ones sit one hysteresis lower.
    void update_window() {
        double hysteresis = fit.window_hysteresis_mv * 1e-3;
        auto below = [&](bool state, double threshold) {
            return state ? vctl < threshold : vctl < threshold - hysteresis;
        };
        auto above = [&](bool state, double threshold) {
            return state ? vctl > threshold - hysteresis : vctl > threshold;
        };
        window.vctl_low = below(window.vctl_low, fit.window_low_v);
        window.margin_low = below(window.margin_low, fit.window_margin_low_v);
        window.margin_high = above(window.margin_high, fit.window_margin_high_v);
        window.vctl_high = above(window.vctl_high, fit.window_high_v);
    }

    void hold_bias() {
        bias_inner = vctl;
        bias_vctl = vctl;
    }

    // without a lag the bias follows vctl at once
    void set_vctl(double value) {
        vctl = std::clamp(value, 0.0, fit.vdd_v);
        if (!(fit.lag_long_ns(vctl) > 0)) hold_bias();
        update_window();
    }

    // both lags over span with vctl held, exact for a step
    void follow_bias(double span) {
        double fast = fit.lag_short_ns(vctl), slow = fit.lag_long_ns(vctl);
        if (!(slow > 0)) {
            hold_bias();
            return;
        }
        double inner = bias_inner - vctl, outer = bias_vctl - vctl;
        double decay_slow = std::exp(-span / slow);
        if (!(fast > 0)) {
            outer *= decay_slow;
            inner = 0;
        } else if (slow - fast < 1e-6 * slow) {
            outer = (outer + inner * span / slow) * decay_slow;
            inner *= decay_slow;
        } else {
            double decay_fast = std::exp(-span / fast);
            outer = outer * decay_slow + inner * fast / (fast - slow) * (decay_fast - decay_slow);
            inner *= decay_fast;
        }
        bias_inner = vctl + inner;
        bias_vctl = vctl + outer;
    }

    // pump charge, line reset, bias lag and drift from now to t
    void advance(double t) {
        if (t < now) t = now;
        freeze(t);
        double span = t - now;
        follow_bias(span);
        double pump = drift.pump_scale * fit.pump_scale(band(), cancel_on);
        pending_fc += (fit.up_ua(vctl) * (up ? 1 : 0) - fit.dn_ua(vctl) * (dn ? 1 : 0)) * pump * span;
        now = t;

        double value = vctl;
        if (line_reset() && span > 0) {
            double target = fit.line_reset_vctl_v;
            double tau = fit.line_reset_settle_ns / std::log((target - 0.45) / 0.010);
            value = target + (value - target) * std::exp(-span / tau);
        }
        if (!cancel_on) {
            value += pending_fc / fit.cap_bypass_pf * 1e-3;
        } else {
            packet_fc += pending_fc;
        }
        pending_fc = 0;
        set_vctl(value);
        if (drift_source) drift = drift_source(now);
    }

    void drive_inputs() {
        logic_model.reg_addr = port_address & 7;
        logic_model.reg_wdata = port_data & 0xff;
        logic_model.reg_write = port_toggle;
        logic_model.coarse = guard.coarse & 0x3f;
        logic_model.early = guard.early;
        logic_model.late = guard.late;
        logic_model.vctl_low = window.vctl_low;
        logic_model.vctl_high = window.vctl_high;
        logic_model.margin_low = window.margin_low;
        logic_model.margin_high = window.margin_high;
        logic_model.fb_div = fb_div;
    }

    void read_outputs() {
        outputs.locked = logic_model.locked;
        outputs.cal_fail = logic_model.cal_fail;
        outputs.cancel_en = logic_model.cancel_en;
        outputs.line_reset = logic_model.line_reset;
        outputs.arm = logic_model.arm;
        outputs.clk_en = logic_model.clk_en;
        outputs.band = logic_model.band;
        outputs.wgray = logic_model.wgray;
        outputs.rgray = logic_model.rgray;
    }

    void controls_changed(bool armed_before) {
        if (armed_before && !arm()) disarm();
    }

    // Low arm enters the PFD's reset path, so a pulse in flight still lasts one reset delay.
    void disarm() {
        hold = true;
        if ((up || dn) && reset_at == none) reset_at = now + fit.pfd_reset_ps * 1e-3;
    }

    void both_high() {
        if (up && dn && reset_at == none) reset_at = now + fit.pfd_reset_ps * 1e-3;
    }

    // events

    void on_pfd_reset() {
        double pump = drift.pump_scale * fit.pump_scale(band(), cancel_on);
        double overlap = (fit.up_ua(vctl) - fit.dn_ua(vctl)) * fit.pfd_reset_ps * 1e-3;
        pending_fc += (fit.zero_skew_fc(vctl) - overlap) * pump;
        up = false;
        dn = false;
        reset_at = none;
        advance(now);
    }

    void on_rise() {
        // guard flops on ref
        int coarse = 0;
        for (int tap : {1, 2, 3, 5, 6, 7}) coarse = (coarse << 1) | (tap_level(tap, now) ? 1 : 0);
        guard.coarse = coarse;
        guard.early = tap_level(8, now - fit.guard_early_ps * 1e-3);
        guard.late = !tap_level(8, now + fit.guard_late_ps * 1e-3);

        // ref into the pfd
        if (arm() && !hold && reset_at == none) up = true;
        both_high();

        clock_divider();
        clock_high = true;
        next_fall = now + 0.5 * period;
        next_rise = running ? now + period : none;
        ++rises;

        // A line slower than the survival limit loses the pulse, rising and falling edge alike.
        swallowing = !fit.passes(band(), bias_vctl, line_delay(), period);
        if (swallowing) {
            ++lost_pulses;
            return;
        }
        Edge edge;
        edge.rising = true;
        edge.launch_ns = now;
        edge.period_ns = period;
        edge.last_ns = now;
        edge.crossed.fill(NAN);
        edge.crossed[0] = now;
        edges.push_back(edge);
    }

    void on_fall() {
        clock_high = false;
        next_fall = none;
        if (swallowing) return;
        Edge edge;
        edge.rising = false;
        edge.launch_ns = now;
        edge.period_ns = period;
        edge.last_ns = now;
        edge.crossed.fill(NAN);
        edge.crossed[0] = now;
        edge.retimed = edge.compared = true;
        edges.push_back(edge);
    }

    void on_fb(Edge& edge) {
        edge.compared = true;
        // two div8 in series on tap8
        fb_divider_count = (fb_divider_count + 1) % (fit.div8_ratio * fit.div8_ratio / 2);
        if (fb_divider_count == 0) fb_div = !fb_div;
        if (arm() && reset_at == none) {
            dn = true;
            hold = false;
        }
        both_high();

        Cycle cycle;
        cycle.index = fb_edges++;
        cycle.ref_ns = edge.launch_ns;
        cycle.fb_ns = now;
        cycle.period_ns = edge.period_ns;
        cycle.delay_ns = now - edge.launch_ns;
        cycle.error_ns = cycle.delay_ns - edge.period_ns;
        cycle.vctl_v = vctl;
        cycle.band = band();
        cycle.canceller_on = cancel_on;
        cycle.logic = outputs;
        last = cycle;
        if (recording) cycles.push_back(cycle);
        if (callback) callback(cycle);
    }

    // The canceller hands the first share of what it holds to the loop capacitor and keeps the
    // residue for the next transfer. The transfer switch settles late in phase 4 (tap4 to tap7),
    // so the packet is taken to arrive at its end.
    void transfer() {
        if (!cancel_on) return;
        double pump = drift.pump_scale * fit.pump_scale(band(), true);
        double charge = fit.charge_gain(vctl, pump) * packet_fc + fit.pedestal_fc(vctl);
        packet_fc *= fit.residue_share(vctl, pump);
        set_vctl(vctl + charge / fit.cap_on_pf * 1e-3);
    }

    // cancel_en takes effect at the end of phase 4
    void on_tap7(Edge& edge) {
        edge.retimed = true;
        transfer();
        if (cancel_en() == cancel_on) return;
        if (cancel_on && packet_fc != 0) {
            set_vctl(vctl + packet_fc / fit.cap_bypass_pf * 1e-3);
            packet_fc = 0;
        }
        cancel_on = cancel_en();
    }

    void clock_divider() {
        divider_count = (divider_count + 1) % fit.div8_ratio;
        if (divider_count == 0) {
            bool armed = arm();
            drive_inputs();
            logic_model.clk = 1;
            logic_model.eval();
            read_outputs();
            ++logic_edges;
            controls_changed(armed);
            if (logic_callback) logic_callback();
        }
        if (divider_count == fit.div8_ratio / 2) {
            logic_model.clk = 0;
            logic_model.eval();
        }
    }

    // runs the next event before limit, or up to limit when there is none
    bool step(double limit) {
        enum Kind { nothing, pfd_reset, rise, fall, fb, tap7 } kind = nothing;
        double when = limit;
        Edge* target = nullptr;
        auto consider = [&](double t, Kind k, Edge* edge) {
            if (t < when || (t == when && kind != nothing && k < kind)) {
                when = t;
                kind = k;
                target = edge;
            }
        };
        consider(reset_at, pfd_reset, nullptr);
        consider(next_rise, rise, nullptr);
        consider(next_fall, fall, nullptr);
        double delay = line_delay();
        for (auto& edge : edges) {
            if (!edge.rising) continue;
            if (!edge.compared) consider(crossing(edge, 8, delay), fb, &edge);
            if (!edge.retimed) consider(crossing(edge, 7, delay), tap7, &edge);
        }
        if (kind == nothing || when > limit) {
            if (limit == none) throw std::runtime_error("the model has no event left to run");
            advance(limit);
            return false;
        }
        advance(when);
        switch (kind) {
            case pfd_reset: on_pfd_reset(); break;
            case rise: on_rise(); break;
            case fall: on_fall(); break;
            case fb: on_fb(*target); break;
            case tap7: on_tap7(*target); break;
            case nothing: break;
        }
        return true;
    }

    void run_logic(long count) {
        long goal = logic_edges + count;
        double bound = now + count * fit.div8_ratio * period * 4 + 1000;
        while (logic_edges < goal) {
            if (!running && next_fall == none && edges.empty())
                throw std::runtime_error("clk_div does not run: the input clock is stopped");
            if (now >= bound) throw std::runtime_error("clk_div does not run");
            step(bound);
        }
    }
};

Loop::Loop(const Fit& fit, const Start& start) : state_(std::make_unique<State>(fit, start)) {}

Loop::~Loop() = default;

void Loop::reset() {
    auto& s = *state_;
    s.port_toggle = false;
    s.logic_model.rst_n = 0;
    s.drive_inputs();
    s.logic_model.eval();
    bool armed = s.arm();
    s.read_outputs();
    s.controls_changed(armed);
    s.run_logic(2);
    s.logic_model.rst_n = 1;
    s.logic_model.eval();
    s.run_logic(4);
}

void Loop::write(int address, int data) {
    post_write(address, data);
    state_->run_logic(4);
}

void Loop::post_write(int address, int data) {
    auto& s = *state_;
    s.port_address = address;
    s.port_data = data;
    s.port_toggle = !s.port_toggle;
}

int Loop::read(int address) {
    auto& s = *state_;
    s.port_address = address;
    s.run_logic(4);
    s.drive_inputs();
    s.logic_model.eval();
    return s.logic_model.reg_rdata;
}

void Loop::run_cycles(long count) {
    auto& s = *state_;
    long goal = s.rises + count;
    double end = s.now + count * s.period;
    while (s.rises < goal) {
        if (!s.running && s.next_rise == none) {
            while (s.step(end)) {
            }
            return;
        }
        s.step(none);
    }
}

void Loop::run_ns(double duration) {
    auto& s = *state_;
    double end = s.now + duration;
    while (s.step(end)) {
    }
}

void Loop::run_logic_cycles(long count) { state_->run_logic(count); }

bool Loop::run_until(const std::function<bool(const Loop&)>& done, long max_cycles) {
    auto& s = *state_;
    long goal = s.rises + max_cycles;
    double end = s.now + max_cycles * s.period;
    while (!done(*this)) {
        if (s.rises >= goal) return false;
        if (!s.running && s.next_rise == none) {
            if (s.now >= end) return false;
            s.step(end);
        } else {
            s.step(none);
        }
    }
    return true;
}

void Loop::set_frequency(double hz) {
    if (!(hz > 0)) throw std::invalid_argument("frequency must be positive");
    state_->period = 1e9 / hz;
}

void Loop::stop_clock() {
    state_->running = false;
    state_->next_rise = none;
}

void Loop::start_clock() {
    auto& s = *state_;
    if (s.running) return;
    s.running = true;
    s.next_rise = s.clock_high ? s.next_fall + 0.5 * s.period : s.now;
}

void Loop::shift_phase(double periods) {
    auto& s = *state_;
    if (periods < 0) throw std::invalid_argument("a phase shift delays the next rising edge, so it must not be negative");
    if (s.next_rise != none) s.next_rise += periods * s.period;
}

void Loop::set_vctl(double vctl_v) {
    auto& s = *state_;
    s.advance(s.now);
    s.set_vctl(vctl_v);
    s.hold_bias();
}

void Loop::set_drift(std::function<Drift(double)> drift) {
    auto& s = *state_;
    s.advance(s.now);
    s.drift_source = std::move(drift);
    s.drift = s.drift_source ? s.drift_source(s.now) : Drift();
}

void Loop::set_override(std::optional<Override> controls) {
    auto& s = *state_;
    s.advance(s.now);
    bool armed = s.arm();
    s.override_controls = controls;
    s.controls_changed(armed);
}

void Loop::on_cycle(std::function<void(const Cycle&)> callback) { state_->callback = std::move(callback); }
void Loop::on_logic_cycle(std::function<void()> callback) { state_->logic_callback = std::move(callback); }
void Loop::set_recording(bool on) { state_->recording = on; }
const std::vector<Cycle>& Loop::record() const { return state_->cycles; }
void Loop::clear_record() { state_->cycles.clear(); }

double Loop::time_ns() const { return state_->now; }
long Loop::cycles() const { return state_->rises; }
long Loop::logic_cycles() const { return state_->logic_edges; }
double Loop::frequency_hz() const { return 1e9 / state_->period; }
double Loop::period_ns() const { return state_->period; }
bool Loop::clock_running() const { return state_->running; }

double Loop::vctl_v() const { return state_->vctl; }
int Loop::band() const { return state_->band(); }
double Loop::delay_ns() const { return state_->line_delay(); }
double Loop::error_ns() const { return state_->last.error_ns; }
const Cycle& Loop::last_cycle() const { return state_->last; }
bool Loop::canceller_on() const { return state_->cancel_on; }
bool Loop::up() const { return state_->up; }
bool Loop::dn() const { return state_->dn; }
Guard Loop::guard() const { return state_->guard; }
Window Loop::window() const { return state_->window; }

Logic Loop::logic() const { return state_->outputs; }
int Loop::reg_rdata() const { return state_->logic_model.reg_rdata; }

int Loop::status() {
    auto& s = *state_;
    s.logic_model.reg_addr = reg::status;
    s.logic_model.eval();
    int value = s.logic_model.reg_rdata;
    s.drive_inputs();
    s.logic_model.eval();
    return value;
}

int Loop::flags() {
    auto& s = *state_;
    s.logic_model.reg_addr = reg::flags;
    s.logic_model.eval();
    int value = s.logic_model.reg_rdata;
    s.drive_inputs();
    s.logic_model.eval();
    return value;
}

long Loop::lost_pulses() const { return state_->lost_pulses; }

const Fit& Loop::fit() const { return state_->fit; }

}  // namespace strobe
