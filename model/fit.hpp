#pragma once

#include <array>
#include <istream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace strobe {

class FitError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

constexpr int band_count = 8;

// the specification's control window
constexpr double window_low_v = 0.55;
constexpr double window_high_v = 1.15;

// leaf cells of signoff/dll.toml [library], one area key each
extern const std::vector<std::string> leaf_cells;

// beyond the grid, the end segment is extended or the end value held
enum class Ends { extend, clamp };

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at, Ends ends);

// slope of the segment that holds at (end segments beyond the grid)
double slope(const std::vector<double>& x, const std::vector<double>& y, double at);

// monotone cubic through the points (Fritsch and Carlson), its value and slope, and straight
// beyond the grid along the end segments
struct Curve {
    double value = 0;
    double slope = 0;
};
Curve monotone_cubic(const std::vector<double>& x, const std::vector<double>& y, double at);

struct Fit {
    std::string corner;
    double vdd_v = 0;

    std::vector<double> line_vctl_v;
    std::array<std::vector<double>, band_count> line_delay_ns;
    double line_reset_vctl_v = 0;
    double line_reset_settle_ns = 0;
    // the stages' bias behind vctl as two lags in cascade, at vctl levels of the window
    std::vector<double> line_lag_vctl_v;
    std::vector<double> line_lag_short_ns;
    std::vector<double> line_lag_long_ns;
    // shortest input period that each band passes without losing a pulse, at vctl levels
    std::vector<double> line_survival_vctl_v;
    std::array<std::vector<double>, band_count> line_survival_period_ns;

    std::vector<double> pump_vctl_v;
    std::vector<double> pump_up_ua;
    std::vector<double> pump_dn_ua;
    std::vector<double> pump_zero_skew_fc;
    std::array<double, band_count> pump_scale_bypass{};
    std::array<double, band_count> pump_scale_on{};
    double pfd_reset_ps = 0;

    double cap_bypass_pf = 0;
    double cap_on_pf = 0;
    std::vector<double> canceller_vctl_v;
    std::vector<double> canceller_charge_gain;
    std::vector<double> canceller_settled_gain;
    // the same with fifteen pump units, whose current is full_pump_scale times the five's
    double canceller_full_pump_scale = 0;
    std::vector<double> canceller_full_vctl_v;
    std::vector<double> canceller_full_charge_gain;
    std::vector<double> canceller_full_settled_gain;
    std::vector<double> canceller_pedestal_fc;

    double guard_early_ps = 0;
    double guard_late_ps = 0;

    double window_low_v = 0;
    double window_margin_low_v = 0;
    double window_margin_high_v = 0;
    double window_high_v = 0;
    double window_hysteresis_mv = 0;

    int div8_ratio = 0;

    std::map<std::string, double> area_um2;
    double block_area_um2 = 0;

    // line, extended beyond the grid
    double delay_ns(int band, double vctl_v) const;
    double kdl_ns_per_v(int band, double vctl_v) const;
    // bias lags, clamped at the ends of their levels
    double lag_short_ns(double vctl_v) const;
    double lag_long_ns(double vctl_v) const;

    // Largest delay over the input period at which the line keeps every pulse, from the
    // survival periods against the line's delay at their levels, clamped at the levels' ends.
    // A pulse is lost where the delay over the period exceeds it.
    double survival_ratio(int band, double vctl_v) const;
    bool passes(int band, double vctl_v, double delay_ns, double period_ns) const;

    // pump and canceller, clamped at the grid ends
    double up_ua(double vctl_v) const;
    double dn_ua(double vctl_v) const;
    double zero_skew_fc(double vctl_v) const;
    // pump current of a band and canceller state over the swept one
    double pump_scale(int band, bool cancel_on) const;
    // share of a packet on vctl after its first phi4, and after every later one, at a pump
    // current of pump_scale times the five units', linear between five and fifteen units
    double charge_gain(double vctl_v, double pump_scale) const;
    double settled_gain(double vctl_v, double pump_scale) const;
    // share of the packet that the canceller still holds after a transfer
    double residue_share(double vctl_v, double pump_scale) const;
    double pedestal_fc(double vctl_v) const;

    // vctl inside the grid at which the band's delay equals delay_ns, NAN when out of reach
    double vctl_for_delay(int band, double delay_ns) const;
};

Fit parse_fit(std::istream& input, const std::string& name);
Fit read_fit(const std::string& path);

}  // namespace strobe
