#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "waveform.hpp"

namespace interp {

using meas::MeasureError;

constexpr int codes = 64;
constexpr int taps = 8;
constexpr int pairs = 8;

// edges inside this many periods after a code change belong to the step, unless the schedule says
constexpr double step_cycles = 3;

struct Hold {
    double start = 0;
    int write_code = 0;
    int strobe_code = 0;
};

// a window with both codes held in which the phase outputs were written
struct PhaseWindow {
    double start = 0;
    double stop = 0;
    int write_code = 0;
    int strobe_code = 0;
};

struct Schedule {
    int piece = 0;
    int pieces = 0;
    double period = 0;
    double origin = 0;
    double enable = -1;
    double stop = -1;
    double settle = step_cycles;
    std::vector<Hold> holds;
    std::vector<std::pair<double, double>> disabled;
    std::vector<PhaseWindow> phases;
};

double field_number(std::istringstream& row, const std::string& where) {
    std::string text;
    if (!(row >> text)) throw MeasureError(where + ": missing number");
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(where + ": not a number: " + text);
    return value;
}

int field_code(std::istringstream& row, const std::string& where) {
    double value = field_number(row, where);
    if (value != std::floor(value) || value < 0 || value >= codes)
        throw MeasureError(where + ": code out of range");
    return static_cast<int>(value);
}

Schedule parse_schedule(std::istream& in, const std::string& origin) {
    Schedule schedule;
    std::string line;
    std::size_t number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream row(line);
        std::string key;
        if (!(row >> key)) continue;
        std::string where = origin + ":" + std::to_string(number);
        if (key == "piece") {
            double piece = field_number(row, where);
            double pieces = field_number(row, where);
            if (piece != std::floor(piece) || pieces != std::floor(pieces) || piece < 1 || piece > pieces ||
                pieces > 1000)
                throw MeasureError(where + ": piece number out of range");
            schedule.piece = static_cast<int>(piece);
            schedule.pieces = static_cast<int>(pieces);
        } else if (key == "period") schedule.period = field_number(row, where);
        else if (key == "origin") schedule.origin = field_number(row, where);
        else if (key == "enable") schedule.enable = field_number(row, where);
        else if (key == "stop") schedule.stop = field_number(row, where);
        else if (key == "settle") {
            schedule.settle = field_number(row, where);
            if (schedule.settle < 1 || schedule.settle > 16) throw MeasureError(where + ": settle out of range");
        } else if (key == "phases") {
            PhaseWindow window;
            window.start = field_number(row, where);
            window.stop = field_number(row, where);
            window.write_code = field_code(row, where);
            window.strobe_code = field_code(row, where);
            if (window.stop <= window.start) throw MeasureError(where + ": empty phase window");
            schedule.phases.push_back(window);
        }
        else if (key == "hold") {
            Hold hold;
            hold.start = field_number(row, where);
            hold.write_code = field_code(row, where);
            hold.strobe_code = field_code(row, where);
            if (!schedule.holds.empty() && hold.start <= schedule.holds.back().start)
                throw MeasureError(where + ": holds out of order");
            schedule.holds.push_back(hold);
        } else if (key == "disabled") {
            double start = field_number(row, where);
            double stop = field_number(row, where);
            if (stop <= start) throw MeasureError(where + ": empty disabled interval");
            schedule.disabled.emplace_back(start, stop);
        } else {
            throw MeasureError(where + ": unknown key " + key);
        }
        std::string extra;
        if (row >> extra) throw MeasureError(where + ": trailing field " + extra);
    }
    if (schedule.pieces == 0) throw MeasureError(origin + ": no piece number");
    if (schedule.period <= 0) throw MeasureError(origin + ": no period");
    if (schedule.enable < 0 || schedule.stop <= schedule.enable)
        throw MeasureError(origin + ": enable and stop missing or out of order");
    if (schedule.holds.empty()) throw MeasureError(origin + ": no hold");
    if (schedule.holds.front().start < schedule.enable)
        throw MeasureError(origin + ": first hold starts before the enable");
    return schedule;
}

Schedule read_schedule(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open " + path);
    return parse_schedule(in, path);
}

struct Edges {
    std::vector<double> rising;
    std::vector<double> falling;
};

Edges edges_of(const meas::Waveform& wave, const std::string& column, double level) {
    const auto& value = wave.column(column);
    return {meas::crossings(wave.time(), value, level, meas::Edge::rising),
            meas::crossings(wave.time(), value, level, meas::Edge::falling)};
}

std::vector<double> inside(const std::vector<double>& times, double start, double stop) {
    std::vector<double> result;
    for (double t : times)
        if (t >= start && t < stop) result.push_back(t);
    return result;
}

double wrap_near(double phase, double reference, double period) {
    return phase + period * std::round((reference - phase) / period);
}

// mean phase against the clock origin of the edges in a window, each wrapped onto the first
double settled_phase(const std::vector<double>& times, double start, double stop, const Schedule& schedule) {
    auto edges = inside(times, start, stop);
    if (edges.size() < 2)
        throw MeasureError("fewer than two settled edges between " + std::to_string(start * 1e9) + " and " +
                           std::to_string(stop * 1e9) + " ns");
    double first = edges.front() - schedule.origin;
    double sum = 0;
    for (double t : edges) sum += wrap_near(t - schedule.origin, first, schedule.period);
    return sum / edges.size();
}

// end of a hold: the next code change, a disabled interval or the end of the record
double hold_end(const Schedule& schedule, std::size_t index) {
    double end = index + 1 < schedule.holds.size() ? schedule.holds[index + 1].start : schedule.stop;
    for (const auto& interval : schedule.disabled)
        if (interval.first > schedule.holds[index].start) end = std::min(end, interval.first);
    return end;
}

struct Settled {
    double rise = 0;
    double fall = 0;
    double duty = 0;
};

double duty_in(const Edges& edges, double start, double stop, double period) {
    auto rising = inside(edges.rising, start, stop);
    double high = 0;
    int cycles = 0;
    for (std::size_t n = 0; n + 1 < rising.size(); ++n) {
        auto fall = std::upper_bound(edges.falling.begin(), edges.falling.end(), rising[n]);
        if (fall == edges.falling.end() || *fall > rising[n + 1]) throw MeasureError("cycle without a falling edge");
        high += *fall - rising[n];
        ++cycles;
    }
    if (cycles == 0) throw MeasureError("no complete settled cycle");
    return high / cycles / period;
}

std::vector<Settled> settle_holds(const Edges& edges, const Schedule& schedule) {
    std::vector<Settled> result;
    double settle = schedule.settle * schedule.period;
    for (std::size_t m = 0; m < schedule.holds.size(); ++m) {
        double start = schedule.holds[m].start + settle;
        double stop = hold_end(schedule, m);
        Settled settled;
        settled.rise = settled_phase(edges.rising, start, stop, schedule);
        settled.fall = settled_phase(edges.falling, start, stop, schedule);
        settled.duty = duty_in(edges, start, stop, schedule.period);
        result.push_back(settled);
    }
    return result;
}

struct Linearity {
    double inl = 0;
    double dnl = 0;
};

// phases by code, one period of codes, against a line of slope period/64 with a fitted offset
Linearity linearity(const std::vector<double>& phase_by_code, double period) {
    if (phase_by_code.size() != codes) throw MeasureError("linearity needs all 64 codes");
    double step = period / codes;
    std::vector<double> residual(codes);
    for (int c = 0; c < codes; ++c) {
        double phase = wrap_near(phase_by_code[c], phase_by_code[0] + c * step, period);
        residual[c] = phase - c * step;
    }
    double offset = meas::mean(residual);
    Linearity result;
    for (int c = 0; c < codes; ++c) {
        result.inl = std::max(result.inl, std::fabs(residual[c] - offset) / step);
        double next = c + 1 < codes ? residual[c + 1] : residual[0];
        // a plain difference of residuals is the step error, wrap included
        double error = next - residual[c];
        if (c + 1 == codes) error = wrap_near(error, 0, period);
        result.dnl = std::max(result.dnl, std::fabs(error) / step);
    }
    return result;
}

// Code steps, 63 to 0 included, that move the output back or by less than a tenth of a step. A
// code that never loads repeats the phase of another, so it reads as a stalled step.
int nonmonotonic_steps(const std::vector<double>& phase_by_code, double period) {
    if (phase_by_code.size() != codes) throw MeasureError("monotonic stepping needs all 64 codes");
    double step = period / codes;
    int count = 0;
    for (int c = 0; c < codes; ++c) {
        double move = wrap_near(phase_by_code[(c + 1) % codes] - phase_by_code[c], 0, period);
        if (move < 0.1 * step) ++count;
    }
    return count;
}

struct CodePhase {
    int code = 0;
    double phase = 0;
};

// settled rising phases of every hold in sweep order, a code held twice averaged
std::vector<double> phase_by_code(const std::vector<CodePhase>& held, double period) {
    std::vector<double> sum(codes, 0);
    std::vector<int> count(codes, 0);
    double reference = 0;
    bool first = true;
    for (const auto& entry : held) {
        double phase = entry.phase;
        if (first) {
            reference = phase - entry.code * period / codes;
            first = false;
        }
        phase = wrap_near(phase, reference + entry.code * period / codes, period);
        sum[entry.code] += phase;
        ++count[entry.code];
    }
    std::vector<double> result(codes);
    for (int c = 0; c < codes; ++c) {
        if (count[c] == 0) throw MeasureError("code " + std::to_string(c) + " never held");
        result[c] = sum[c] / count[c];
    }
    return result;
}

bool covers_all_codes(const std::vector<const Schedule*>& schedules, bool strobe) {
    std::vector<bool> seen(codes, false);
    for (const Schedule* schedule : schedules)
        for (const auto& hold : schedule->holds) seen[strobe ? hold.strobe_code : hold.write_code] = true;
    return std::all_of(seen.begin(), seen.end(), [](bool s) { return s; });
}

// distance of a step-cycle edge outside the span from the old to the new settled phase
double displacement(const std::vector<double>& times, const std::vector<double>& settled_old,
                    const std::vector<double>& settled_new, const std::vector<double>& step_start,
                    const Schedule& schedule) {
    double worst = 0;
    double window = schedule.settle * schedule.period;
    for (std::size_t m = 0; m < step_start.size(); ++m) {
        double old_phase = settled_old[m];
        double new_phase = wrap_near(settled_new[m], old_phase, schedule.period);
        double low = std::min(old_phase, new_phase);
        double high = std::max(old_phase, new_phase);
        for (double t : inside(times, step_start[m], step_start[m] + window)) {
            double phase = wrap_near(t - schedule.origin, old_phase, schedule.period);
            worst = std::max(worst, std::max(low - phase, phase - high));
        }
    }
    return worst;
}

struct Displacement {
    double rise = 0;
    double fall = 0;
    int steps = 0;
};

Displacement step_displacement(const Edges& edges, const std::vector<Settled>& settled, const Schedule& schedule) {
    std::vector<double> rise_old, rise_new, fall_old, fall_new, start;
    for (std::size_t m = 1; m < schedule.holds.size(); ++m) {
        const auto& before = schedule.holds[m - 1];
        const auto& after = schedule.holds[m];
        // a hold that starts a new enable interval is not a step
        if (hold_end(schedule, m - 1) < after.start) continue;
        if (before.write_code == after.write_code && before.strobe_code == after.strobe_code) continue;
        rise_old.push_back(settled[m - 1].rise);
        rise_new.push_back(settled[m].rise);
        fall_old.push_back(settled[m - 1].fall);
        fall_new.push_back(settled[m].fall);
        start.push_back(after.start);
    }
    return {displacement(edges.rising, rise_old, rise_new, start, schedule),
            displacement(edges.falling, fall_old, fall_new, start, schedule), static_cast<int>(start.size())};
}

// Largest move of one output's settled edges over the steps of the other output's code alone,
// and which pair boundaries those steps crossed; boundary k lies between codes 8k - 1 and 8k,
// and boundary 0 between 63 and 0.
struct Crosstalk {
    double shift = 0;
    int steps = 0;
    std::vector<bool> crossed = std::vector<bool>(pairs, false);
};

void other_code_steps(Crosstalk& result, const std::vector<Settled>& settled, const Schedule& schedule,
                      bool strobe) {
    for (std::size_t m = 1; m < schedule.holds.size(); ++m) {
        const auto& before = schedule.holds[m - 1];
        const auto& after = schedule.holds[m];
        if (hold_end(schedule, m - 1) < after.start) continue;
        int own_before = strobe ? before.strobe_code : before.write_code;
        int own_after = strobe ? after.strobe_code : after.write_code;
        int other_before = strobe ? before.write_code : before.strobe_code;
        int other_after = strobe ? after.write_code : after.strobe_code;
        if (own_before != own_after || other_before == other_after) continue;
        double rise = wrap_near(settled[m].rise - settled[m - 1].rise, 0, schedule.period);
        double fall = wrap_near(settled[m].fall - settled[m - 1].fall, 0, schedule.period);
        result.shift = std::max({result.shift, std::fabs(rise), std::fabs(fall)});
        ++result.steps;
        int upper = other_after == (other_before + 1) % codes   ? other_after
                    : other_before == (other_after + 1) % codes ? other_before
                                                                 : -1;
        if (upper >= 0 && upper % 8 == 0) result.crossed[upper / 8] = true;
    }
}

struct PhaseSpacing {
    int write_code = 0;
    int strobe_code = 0;
    double error_pct = 0;
    std::vector<double> phase;  // phase8 (tap 0 of the interpolators) first, then phase1 to phase7
};

// spacing of the eight phase outputs in each window of a piece, against T/8
std::vector<PhaseSpacing> phase_spacing(const meas::Waveform& wave, const Schedule& schedule, double vdd) {
    std::vector<PhaseSpacing> result;
    double eighth = schedule.period / taps;
    for (const auto& window : schedule.phases) {
        PhaseSpacing spacing;
        spacing.write_code = window.write_code;
        spacing.strobe_code = window.strobe_code;
        for (int k = 0; k < taps; ++k) {
            std::string name = "phase" + std::to_string(k == 0 ? taps : k);
            auto rising = meas::crossings(wave.time(), wave.column(name), vdd / 2, meas::Edge::rising);
            spacing.phase.push_back(settled_phase(rising, window.start, window.stop, schedule));
        }
        for (int k = 0; k < taps; ++k) {
            double gap = spacing.phase[(k + 1) % taps] - spacing.phase[k];
            gap = wrap_near(gap, eighth, schedule.period);
            spacing.error_pct = std::max(spacing.error_pct, std::fabs(gap - eighth) / eighth * 100);
        }
        result.push_back(spacing);
    }
    return result;
}

// largest move of one phase output between two windows
double phase_shift(const PhaseSpacing& a, const PhaseSpacing& b, double period) {
    double worst = 0;
    for (int k = 0; k < taps; ++k) worst = std::max(worst, std::fabs(wrap_near(a.phase[k] - b.phase[k], 0, period)));
    return worst;
}

// complete high and low pulses inside [start, stop] shorter than the limit
int short_pulses(const Edges& edges, double start, double stop, double limit) {
    std::vector<std::pair<double, int>> transitions;
    for (double t : inside(edges.rising, start, stop)) transitions.emplace_back(t, 1);
    for (double t : inside(edges.falling, start, stop)) transitions.emplace_back(t, 0);
    std::sort(transitions.begin(), transitions.end());
    int count = 0;
    for (std::size_t n = 1; n < transitions.size(); ++n) {
        if (transitions[n].second == transitions[n - 1].second) throw MeasureError("two like edges in a row");
        if (transitions[n].first - transitions[n - 1].first < limit) ++count;
    }
    return count;
}

// rising edges after the output should have stopped
int stray_pulses(const Edges& edges, const Schedule& schedule) {
    int count = 0;
    for (const auto& interval : schedule.disabled)
        count += static_cast<int>(inside(edges.rising, interval.first + 2 * schedule.period, interval.second).size());
    return count;
}

struct Figures {
    double inl = -1;
    double dnl = -1;
    int nonmonotonic = -1;
    int glitches = 0;
    int stray = 0;
    Displacement displacement;
    double strobe_duty_error = 0;
    double power = -1;
    Crosstalk strobe_on_write;
    Crosstalk write_on_strobe;
    std::vector<PhaseSpacing> spacing;
};

struct Piece {
    meas::Waveform wave;
    Schedule schedule;
};

// pieces of one rate in their order, each numbered once out of the same count, on one clock
std::vector<const Piece*> in_order(const std::vector<Piece>& pieces) {
    if (pieces.empty()) throw MeasureError("no piece");
    std::vector<const Piece*> order;
    for (const auto& piece : pieces) order.push_back(&piece);
    std::sort(order.begin(), order.end(),
              [](const Piece* a, const Piece* b) { return a->schedule.piece < b->schedule.piece; });
    const Schedule& first = order.front()->schedule;
    if (static_cast<int>(order.size()) != first.pieces)
        throw MeasureError(std::to_string(order.size()) + " pieces given of " + std::to_string(first.pieces));
    for (std::size_t n = 0; n < order.size(); ++n) {
        const Schedule& schedule = order[n]->schedule;
        std::string name = "piece " + std::to_string(schedule.piece);
        if (schedule.piece != static_cast<int>(n) + 1 || schedule.pieces != first.pieces)
            throw MeasureError(name + " of " + std::to_string(schedule.pieces) + " is repeated or out of the count");
        if (schedule.period != first.period || schedule.origin != first.origin)
            throw MeasureError(name + " has another period or clock origin");
        if (n == 0) continue;
        const Hold& before = order[n - 1]->schedule.holds.back();
        const Hold& after = schedule.holds.front();
        if (before.write_code != after.write_code || before.strobe_code != after.strobe_code)
            throw MeasureError(name + " does not start at the codes where the piece before ends");
    }
    return order;
}

Figures measure_pieces(const std::vector<Piece>& pieces, double vdd) {
    if (!(vdd > 0)) throw MeasureError("vdd must be positive");
    auto order = in_order(pieces);
    double period = order.front()->schedule.period;
    Figures figures;
    double half = vdd / 2;
    int steps = 0;
    std::vector<const Schedule*> schedules;
    for (const Piece* piece : order) schedules.push_back(&piece->schedule);
    bool linear = covers_all_codes(schedules, false) && covers_all_codes(schedules, true);
    for (const std::string output : {"wck", "dqs"}) {
        bool strobe = output == "dqs";
        std::vector<CodePhase> held;
        for (const Piece* piece : order) {
            const Schedule& schedule = piece->schedule;
            Edges edges = edges_of(piece->wave, output, half);
            auto settled = settle_holds(edges, schedule);
            for (std::size_t m = 0; m < settled.size(); ++m)
                held.push_back({strobe ? schedule.holds[m].strobe_code : schedule.holds[m].write_code, settled[m].rise});
            other_code_steps(strobe ? figures.strobe_on_write : figures.write_on_strobe, settled, schedule, strobe);
            auto moved = step_displacement(edges, settled, schedule);
            figures.displacement.rise = std::max(figures.displacement.rise, moved.rise);
            figures.displacement.fall = std::max(figures.displacement.fall, moved.fall);
            steps += moved.steps;
            figures.glitches += short_pulses(edges, piece->wave.time().front(), schedule.stop, period / 3);
            figures.stray += stray_pulses(edges, schedule);
            if (strobe)
                for (const auto& s : settled)
                    figures.strobe_duty_error = std::max(figures.strobe_duty_error, std::fabs(s.duty - 0.5) * 100);
        }
        if (linear) {
            auto phases = phase_by_code(held, period);
            auto result = linearity(phases, period);
            figures.inl = std::max(figures.inl, result.inl);
            figures.dnl = std::max(figures.dnl, result.dnl);
            figures.nonmonotonic = std::max(figures.nonmonotonic, 0) + nonmonotonic_steps(phases, period);
        }
    }
    if (steps == 0) throw MeasureError("no code step in the schedules");
    for (const Piece* piece : order)
        for (auto& spacing : phase_spacing(piece->wave, piece->schedule, vdd)) figures.spacing.push_back(spacing);

    // time average over the holds of every piece
    double energy = 0;
    double duration = 0;
    for (const Piece* piece : order) {
        const Schedule& schedule = piece->schedule;
        const auto& time = piece->wave.time();
        double start = schedule.holds.front().start;
        double end = std::min(hold_end(schedule, schedule.holds.size() - 1), time.back());
        if (!(end > start)) throw MeasureError("piece " + std::to_string(schedule.piece) + " ends before its holds");
        energy += meas::time_average(time, piece->wave.column("pint"), start, end) * (end - start);
        duration += end - start;
    }
    figures.power = energy / duration;
    if (!(figures.power > 0)) throw MeasureError("interpolator power is not positive");
    return figures;
}

Figures measure_run(const meas::Waveform& wave, const Schedule& schedule, double vdd) {
    Schedule single = schedule;
    single.piece = 1;
    single.pieces = 1;
    return measure_pieces({{wave, single}}, vdd);
}

}  // namespace interp

#ifndef INTERP_MEASURE_LIBRARY
int main(int argc, char** argv) {
    try {
        if (argc < 6 || argc % 2 != 0)
            throw meas::MeasureError("usage: interp_measure VDD WAVEFORM SCHEDULE [WAVEFORM SCHEDULE ...], "
                                     "the pieces of both rates in any order");
        char* end = nullptr;
        double vdd = std::strtod(argv[1], &end);
        if (end == argv[1] || *end != '\0') throw meas::MeasureError("VDD is not a number");

        // pieces of a rate share its period
        std::map<double, std::vector<interp::Piece>> rates;
        for (int n = 2; n + 1 < argc; n += 2) {
            auto schedule = interp::read_schedule(argv[n + 1]);
            rates[schedule.period].push_back({meas::Waveform::read(argv[n]), schedule});
        }
        if (rates.size() != 2) throw meas::MeasureError("the pieces must be of two rates, not " + std::to_string(rates.size()));
        auto fast = interp::measure_pieces(rates.begin()->second, vdd);
        auto slow = interp::measure_pieces(rates.rbegin()->second, vdd);
        if (fast.inl < 0) throw meas::MeasureError("the fast run does not hold all 64 codes on both outputs");
        if (slow.inl < 0) throw meas::MeasureError("the slow run does not hold all 64 codes on both outputs");
        for (int k = 0; k < interp::pairs; ++k)
            if (!fast.strobe_on_write.crossed[k])
                throw meas::MeasureError("the fast run does not step the write code alone across pair boundary " +
                                         std::to_string(k));
        if (fast.write_on_strobe.steps == 0)
            throw meas::MeasureError("the fast run does not step the strobe code alone");
        if (fast.spacing.size() != 2 || !slow.spacing.empty())
            throw meas::MeasureError("the fast run must hold two phase windows and the slow run none");

        double worst = std::max({fast.displacement.rise, fast.displacement.fall, slow.displacement.rise,
                                 slow.displacement.fall});
        std::printf("inl_steps = %.3f\n", fast.inl);
        std::printf("dnl_steps = %.3f\n", fast.dnl);
        std::printf("inl_400mhz_steps = %.3f\n", slow.inl);
        std::printf("dnl_400mhz_steps = %.3f\n", slow.dnl);
        std::printf("nonmonotonic_steps = %d\n", fast.nonmonotonic);
        std::printf("nonmonotonic_400mhz_steps = %d\n", slow.nonmonotonic);
        std::printf("glitches = %d\n", fast.glitches + slow.glitches);
        std::printf("pulses_while_disabled = %d\n", fast.stray + slow.stray);
        std::printf("edge_displacement_ps = %.3f\n", worst * 1e12);
        std::printf("edge_displacement_rise_800_ps = %.3f\n", fast.displacement.rise * 1e12);
        std::printf("edge_displacement_fall_800_ps = %.3f\n", fast.displacement.fall * 1e12);
        std::printf("edge_displacement_rise_400_ps = %.3f\n", slow.displacement.rise * 1e12);
        std::printf("edge_displacement_fall_400_ps = %.3f\n", slow.displacement.fall * 1e12);
        std::printf("dqs_shift_on_wcode_ps = %.3f\n", fast.strobe_on_write.shift * 1e12);
        std::printf("wck_shift_on_rcode_ps = %.3f\n", fast.write_on_strobe.shift * 1e12);
        for (const auto& spacing : fast.spacing) {
            std::string codes = spacing.write_code == spacing.strobe_code
                                    ? std::to_string(spacing.write_code)
                                    : std::to_string(spacing.write_code) + "_" + std::to_string(spacing.strobe_code);
            std::printf("phase_spacing_error_code%s_pct = %.3f\n", codes.c_str(), spacing.error_pct);
        }
        std::printf("phase_shift_by_code_ps = %.3f\n",
                    interp::phase_shift(fast.spacing[0], fast.spacing[1], rates.begin()->first) * 1e12);
        std::printf("duty_error_pct = %.3f\n", fast.strobe_duty_error);
        std::printf("duty_error_400_pct = %.3f\n", slow.strobe_duty_error);
        std::printf("interp_power_mw = %.4f\n", fast.power * 1e3);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "interp_measure: " << error.what() << "\n";
        return 1;
    }
}
#endif
