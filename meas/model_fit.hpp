#pragma once

#include <map>
#include <string>
#include <vector>

#include "waveform.hpp"

namespace fit {

// "name = number" lines of an ngspice log; a name that repeats or holds no number fails when asked for
std::map<std::string, double> read_figures(const std::string& path);
double figure(const std::map<std::string, double>& figures, const std::string& name,
              const std::string& origin);

// pump current of each band over the swept state, bypassed and with the canceller on, from the
// pump_dc_base_ua, pump_dc_bypass_ua_N and pump_dc_on_ua_N figures of the pump deck
struct PumpScales {
    std::vector<double> bypass;
    std::vector<double> on;
};
PumpScales pump_scales(const std::map<std::string, double>& figures, int bands, const std::string& origin);

// first rising edge of ref, then the first rising edge of fb after it
double line_delay(const meas::Waveform& wave, double vdd);

// Lag of the line's delay behind a vctl step: each ref edge is followed tap by tap to fb, in the
// stepped run and in a run held at the lower level, whose delay each edge's is read against.
// The move runs from zero before the step to a fitted settled move as the bias trails vctl
// through two lags in cascade, and each edge takes the time that it needs at the speed of the
// moment. The two lags of least squares are returned in seconds, the shorter first (zero for a
// single lag), with the settled move and the mean vctl of the step.
struct Lag {
    double short_lag = 0;
    double long_lag = 0;
    double move = 0;
    double level = 0;
};
Lag line_lag(const meas::Waveform& stepped, const meas::Waveform& held, double vdd);

// share of a unit step still ahead at time t through two lags in cascade (either may be zero)
double cascade_remaining(double t, double short_lag, double long_lag);

// net charge per cycle, from the current integrated over whole cycles from start
double charge_per_cycle(const std::vector<double>& time, const std::vector<double>& current, double start,
                        double period, int cycles);

// mean time that up and dn are both high, for the up pulses that start inside [start, stop]
double reset_overlap(const std::vector<double>& time, const std::vector<double>& up, const std::vector<double>& down,
                     double level, double start, double stop);

// linear in x over an ascending table, clamped at its ends
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// line reset: level reached and time to come within the band of it after line_reset rises
struct Reset {
    double level = 0;
    double settle = 0;
};
Reset reset_settling(const meas::Waveform& wave, double vdd, double band);

// one window end of the canceller runs: vctl steps over one cycle, each against the base run
// vctl of one run of the canceller deck before the kick cycle, and its steps from there to a
// quarter period after the first phi4 that follows the kick and to the record's last sample time
struct KickRecord {
    double level = 0;
    double first = 0;
    double settled = 0;
};
KickRecord kick_record(const meas::Waveform& wave, double before, double after, double last);

// The kick steps are read after the first phi4 that follows the kick and again at the record's
// end, after five more; the settled gain compares the two states at the end, where the pump's
// own response to the higher vctl has moved both alike.
struct CancellerSteps {
    double level = 0;              // vctl before the kick, base run bypassed
    double kick_bypass = 0;        // step of the 20 ps kick, bypassed
    double kick_bypass_end = 0;
    double direct_bypass = 0;      // step of the known charge, bypassed
    double kick_on = 0;
    double kick_on_end = 0;
    double direct_on = 0;
    double idle_drift = 0;         // vctl change per cycle with the pump idle, canceller on
};
struct CancellerPoint {
    double level = 0;
    double cap_bypass = 0;
    double cap_on = 0;
    double charge_gain = 0;   // share of the packet on vctl after the first phi4
    double settled_gain = 0;  // after every later one
    double pedestal = 0;
};
CancellerPoint canceller_point(const CancellerSteps& steps, double charge);

// vctl at which each comparator switches on the rising ramp, and the worst hysteresis
struct Window {
    double low = 0;
    double margin_low = 0;
    double margin_high = 0;
    double high = 0;
    double hysteresis = 0;
};
Window window_thresholds(const meas::Waveform& wave, double vdd);

// ref edges in each clk_div period after the first, which must all agree
int division_ratio(const meas::Waveform& wave, double vdd);

// Survival of the line's pulses under an input period that falls cycle by cycle: fb's k-th
// rising edge belongs to ref's k-th until a pulse is lost, after which fb lags by a further
// period. The shortest ref period whose pulse reached fb is returned, with the delay of the
// first edge, which must lie within a quarter of expected (the line fit's delay), so a lost
// first pulse fails. Where no pulse is lost, the shortest period of the record is returned and
// lost is false. The record ends where ref itself loses a pulse, since its period then grows.
struct Survival {
    double period = 0;
    double delay = 0;
    bool lost = false;
    int receiver_edges = 0;
    int ref_edges = 0;
};
Survival pulse_survival(const meas::Waveform& wave, double vdd, double expected);

// device area of every cell instantiated under the top, by leaf, in um2
// This is the sum of W*L over the devices, never the layout area.
struct Netlist {
    struct Instance {
        std::string model;
        std::map<std::string, double> parameters;
    };
    std::map<std::string, std::vector<Instance>> cells;
};
Netlist read_netlist(const std::vector<std::string>& paths);
double device_area(const Netlist& netlist, const std::string& cell);
std::map<std::string, int> leaf_counts(const Netlist& netlist, const std::string& top,
                                       const std::vector<std::string>& leaves);

}  // namespace fit
