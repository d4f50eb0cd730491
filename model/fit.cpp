#include "fit.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

namespace strobe {

const std::vector<std::string> leaf_cells = {"rx",   "delay_stage", "replica_bias", "tap_buf",
                                             "pfd",  "pump",        "canceller",    "window",
                                             "interp", "div8",      "guard"};

namespace {

std::size_t segment(const std::vector<double>& x, double at) {
    std::size_t i = 0;
    while (i + 2 < x.size() && at > x[i + 1]) ++i;
    return i;
}

struct Entry {
    int line;
    std::vector<std::string> values;
};

class Reader {
public:
    Reader(std::istream& input, const std::string& name) : name_(name) {
        std::string text;
        int number = 0;
        while (std::getline(input, text)) {
            ++number;
            auto hash = text.find('#');
            if (hash != std::string::npos) text.erase(hash);
            std::istringstream words(text);
            std::string key, equals;
            if (!(words >> key)) continue;
            if (!(words >> equals) || equals != "=")
                fail(number, "expected 'key = value', got '" + trim(text) + "'");
            Entry entry{number, {}};
            std::string value;
            while (words >> value) entry.values.push_back(value);
            if (entry.values.empty()) fail(number, "key " + key + " has no value");
            if (entries_.count(key)) fail(number, "key " + key + " repeated (first on line " +
                                                      std::to_string(entries_[key].line) + ")");
            entries_[key] = entry;
        }
        if (input.bad()) throw FitError(name_ + ": read error");
    }

    const Entry& take(const std::string& key) {
        auto found = entries_.find(key);
        if (found == entries_.end()) throw FitError(name_ + ": missing key " + key);
        used_.insert(key);
        return found->second;
    }

    std::string text(const std::string& key) {
        const Entry& entry = take(key);
        if (entry.values.size() != 1) fail(entry.line, key + " takes one value");
        return entry.values[0];
    }

    double number(const std::string& key) {
        const Entry& entry = take(key);
        if (entry.values.size() != 1) fail(entry.line, key + " takes one value");
        return parse(entry, entry.values[0], key);
    }

    std::vector<double> list(const std::string& key, std::size_t length) {
        const Entry& entry = take(key);
        if (entry.values.size() != length)
            fail(entry.line, key + " has " + std::to_string(entry.values.size()) + " values, its grid " +
                                 std::to_string(length));
        return numbers(entry, key);
    }

    std::vector<double> grid(const std::string& key, std::size_t least) {
        const Entry& entry = take(key);
        auto values = numbers(entry, key);
        if (values.size() < least)
            fail(entry.line, key + " needs at least " + std::to_string(least) + " points");
        for (std::size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1])) fail(entry.line, key + " is not ascending");
        return values;
    }

    void require(bool condition, const std::string& key, const std::string& what) {
        if (!condition) fail(entries_.at(key).line, key + " " + what);
    }

    void finish() {
        for (const auto& [key, entry] : entries_)
            if (!used_.count(key)) fail(entry.line, "unknown key " + key);
    }

private:
    [[noreturn]] void fail(int line, const std::string& what) const {
        throw FitError(name_ + ":" + std::to_string(line) + ": " + what);
    }

    static std::string trim(const std::string& text) {
        auto first = text.find_first_not_of(" \t\r");
        auto last = text.find_last_not_of(" \t\r");
        return first == std::string::npos ? "" : text.substr(first, last - first + 1);
    }

    double parse(const Entry& entry, const std::string& value, const std::string& key) const {
        errno = 0;
        char* end = nullptr;
        double result = std::strtod(value.c_str(), &end);
        if (value.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            fail(entry.line, key + ": '" + value + "' is not a number");
        return result;
    }

    std::vector<double> numbers(const Entry& entry, const std::string& key) const {
        std::vector<double> values;
        for (const auto& value : entry.values) values.push_back(parse(entry, value, key));
        return values;
    }

    std::string name_;
    std::map<std::string, Entry> entries_;
    std::set<std::string> used_;
};

}  // namespace

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at, Ends ends) {
    if (x.size() < 2 || x.size() != y.size()) throw FitError("interpolate: grid needs two points and equal lengths");
    if (ends == Ends::clamp) {
        if (at <= x.front()) return y.front();
        if (at >= x.back()) return y.back();
    }
    std::size_t i = segment(x, at);
    return y[i] + (y[i + 1] - y[i]) * (at - x[i]) / (x[i + 1] - x[i]);
}

double slope(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() < 2 || x.size() != y.size()) throw FitError("slope: grid needs two points and equal lengths");
    std::size_t i = segment(x, at);
    return (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
}

Curve monotone_cubic(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (x.size() < 2 || x.size() != y.size()) throw FitError("monotone cubic: grid needs two points and equal lengths");
    std::size_t n = x.size();
    if (at <= x.front() || at >= x.back()) {
        double end = slope(x, y, at);
        double from = at <= x.front() ? x.front() : x.back(), base = at <= x.front() ? y.front() : y.back();
        return Curve{base + end * (at - from), end};
    }

    // slopes at the points: the mean of the neighbouring secants, zero at a turn, and limited so
    // that no segment overshoots
    std::vector<double> secant(n - 1), tangent(n);
    for (std::size_t i = 0; i + 1 < n; ++i) secant[i] = (y[i + 1] - y[i]) / (x[i + 1] - x[i]);
    tangent.front() = secant.front();
    tangent.back() = secant.back();
    for (std::size_t i = 1; i + 1 < n; ++i)
        tangent[i] = secant[i - 1] * secant[i] <= 0 ? 0 : 0.5 * (secant[i - 1] + secant[i]);
    for (std::size_t i = 0; i + 1 < n; ++i) {
        if (secant[i] == 0) {
            tangent[i] = tangent[i + 1] = 0;
            continue;
        }
        double alpha = tangent[i] / secant[i], beta = tangent[i + 1] / secant[i], size = std::hypot(alpha, beta);
        if (size > 3) {
            tangent[i] = 3 * alpha / size * secant[i];
            tangent[i + 1] = 3 * beta / size * secant[i];
        }
    }

    std::size_t i = segment(x, at);
    double width = x[i + 1] - x[i], u = (at - x[i]) / width;
    double h00 = (1 + 2 * u) * (1 - u) * (1 - u), h10 = u * (1 - u) * (1 - u), h01 = u * u * (3 - 2 * u),
           h11 = u * u * (u - 1);
    double d00 = 6 * u * u - 6 * u, d10 = 3 * u * u - 4 * u + 1, d01 = 6 * u - 6 * u * u, d11 = 3 * u * u - 2 * u;
    return Curve{h00 * y[i] + h10 * width * tangent[i] + h01 * y[i + 1] + h11 * width * tangent[i + 1],
                 (d00 * y[i] + d01 * y[i + 1]) / width + d10 * tangent[i] + d11 * tangent[i + 1]};
}

double Fit::delay_ns(int band, double vctl_v) const {
    if (band < 0 || band >= band_count) throw FitError("band " + std::to_string(band) + " out of range");
    const auto& delay = line_delay_ns[band];
    // A straight extension above the grid would reach zero delay, so hold it at half the band's
    // smallest delay. The stage current saturates there in the circuit as well.
    double floor = 0.5 * *std::min_element(delay.begin(), delay.end());
    return std::max(floor, monotone_cubic(line_vctl_v, delay, vctl_v).value);
}

double Fit::kdl_ns_per_v(int band, double vctl_v) const {
    if (band < 0 || band >= band_count) throw FitError("band " + std::to_string(band) + " out of range");
    return -monotone_cubic(line_vctl_v, line_delay_ns[band], vctl_v).slope;
}

double Fit::lag_short_ns(double vctl_v) const {
    if (line_lag_short_ns.size() == 1) return line_lag_short_ns.front();
    return interpolate(line_lag_vctl_v, line_lag_short_ns, vctl_v, Ends::clamp);
}

double Fit::lag_long_ns(double vctl_v) const {
    if (line_lag_long_ns.size() == 1) return line_lag_long_ns.front();
    return interpolate(line_lag_vctl_v, line_lag_long_ns, vctl_v, Ends::clamp);
}

double Fit::survival_ratio(int band, double vctl_v) const {
    if (band < 0 || band >= band_count) throw FitError("band " + std::to_string(band) + " out of range");
    std::vector<double> ratio;
    for (std::size_t i = 0; i < line_survival_vctl_v.size(); ++i)
        ratio.push_back(delay_ns(band, line_survival_vctl_v[i]) / line_survival_period_ns[band][i]);
    if (ratio.size() == 1) return ratio.front();
    return interpolate(line_survival_vctl_v, ratio, vctl_v, Ends::clamp);
}

bool Fit::passes(int band, double vctl_v, double delay_ns, double period_ns) const {
    return delay_ns <= survival_ratio(band, vctl_v) * period_ns;
}

double Fit::up_ua(double vctl_v) const { return interpolate(pump_vctl_v, pump_up_ua, vctl_v, Ends::clamp); }
double Fit::dn_ua(double vctl_v) const { return interpolate(pump_vctl_v, pump_dn_ua, vctl_v, Ends::clamp); }

double Fit::zero_skew_fc(double vctl_v) const {
    return interpolate(pump_vctl_v, pump_zero_skew_fc, vctl_v, Ends::clamp);
}

double Fit::pump_scale(int band, bool cancel_on) const {
    if (band < 0 || band >= band_count) throw FitError("band " + std::to_string(band) + " out of range");
    return cancel_on ? pump_scale_on[band] : pump_scale_bypass[band];
}

namespace {

// linear between the five-unit and the fifteen-unit tables, held beyond them
double between_units(const Fit& fit, const std::vector<double>& five, const std::vector<double>& fifteen,
                     double vctl_v, double pump_scale) {
    double low = interpolate(fit.canceller_vctl_v, five, vctl_v, Ends::clamp);
    double high = interpolate(fit.canceller_full_vctl_v, fifteen, vctl_v, Ends::clamp);
    double share = std::clamp((pump_scale - 1) / (fit.canceller_full_pump_scale - 1), 0.0, 1.0);
    return low + (high - low) * share;
}

}  // namespace

double Fit::charge_gain(double vctl_v, double pump_scale) const {
    return between_units(*this, canceller_charge_gain, canceller_full_charge_gain, vctl_v, pump_scale);
}

double Fit::settled_gain(double vctl_v, double pump_scale) const {
    return between_units(*this, canceller_settled_gain, canceller_full_settled_gain, vctl_v, pump_scale);
}

// A transfer moves the first share of what the canceller holds and leaves the residue for the
// next, so a packet reaches vctl in shares first, first r, first r^2 ... that add up to settled.
double Fit::residue_share(double vctl_v, double pump_scale) const {
    return std::max(0.0, 1 - charge_gain(vctl_v, pump_scale) / settled_gain(vctl_v, pump_scale));
}

double Fit::pedestal_fc(double vctl_v) const {
    return interpolate(canceller_vctl_v, canceller_pedestal_fc, vctl_v, Ends::clamp);
}

double Fit::vctl_for_delay(int band, double target_ns) const {
    double low = line_vctl_v.front();
    double high = line_vctl_v.back();
    double slow = delay_ns(band, low);
    double fast = delay_ns(band, high);
    if (target_ns > slow || target_ns < fast) return NAN;
    for (int step = 0; step < 80; ++step) {
        double middle = 0.5 * (low + high);
        if (delay_ns(band, middle) > target_ns) low = middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

Fit parse_fit(std::istream& input, const std::string& name) {
    Reader reader(input, name);
    Fit fit;

    fit.corner = reader.text("corner");
    fit.vdd_v = reader.number("vdd_v");
    reader.require(fit.vdd_v > 0, "vdd_v", "must be positive");

    fit.line_vctl_v = reader.grid("line.vctl_v", 5);
    reader.require(fit.line_vctl_v.front() < window_low_v && fit.line_vctl_v.back() > window_high_v,
                   "line.vctl_v", "must reach beyond the control window on both sides");
    for (int band = 0; band < band_count; ++band) {
        std::string key = "line.delay_ns.b" + std::to_string(band);
        fit.line_delay_ns[band] = reader.list(key, fit.line_vctl_v.size());
        for (double delay : fit.line_delay_ns[band]) reader.require(delay > 0, key, "must be positive");
    }
    fit.line_reset_vctl_v = reader.number("line.reset_vctl_v");
    fit.line_reset_settle_ns = reader.number("line.reset_settle_ns");
    reader.require(fit.line_reset_vctl_v > 0.47, "line.reset_vctl_v", "must lie above the 0.45 V start of its settling");
    reader.require(fit.line_reset_settle_ns > 0, "line.reset_settle_ns", "must be positive");
    fit.line_lag_vctl_v = reader.grid("line.lag_vctl_v", 1);
    fit.line_lag_short_ns = reader.list("line.lag_short_ns", fit.line_lag_vctl_v.size());
    fit.line_lag_long_ns = reader.list("line.lag_long_ns", fit.line_lag_vctl_v.size());
    for (std::size_t i = 0; i < fit.line_lag_vctl_v.size(); ++i) {
        reader.require(fit.line_lag_short_ns[i] >= 0, "line.lag_short_ns", "must not be negative");
        reader.require(fit.line_lag_long_ns[i] >= fit.line_lag_short_ns[i], "line.lag_long_ns",
                       "must not be shorter than line.lag_short_ns");
    }

    fit.line_survival_vctl_v = reader.grid("line.survival_vctl_v", 1);
    for (int band = 0; band < band_count; ++band) {
        std::string key = "line.survival_period_ns.b" + std::to_string(band);
        fit.line_survival_period_ns[band] = reader.list(key, fit.line_survival_vctl_v.size());
        for (double period : fit.line_survival_period_ns[band]) reader.require(period > 0, key, "must be positive");
    }

    fit.pump_vctl_v = reader.grid("pump.vctl_v", 5);
    std::size_t points = fit.pump_vctl_v.size();
    fit.pump_up_ua = reader.list("pump.up_ua", points);
    fit.pump_dn_ua = reader.list("pump.dn_ua", points);
    fit.pump_zero_skew_fc = reader.list("pump.zero_skew_fc", points);
    for (std::size_t i = 0; i < points; ++i) {
        reader.require(fit.pump_up_ua[i] > 0, "pump.up_ua", "must be positive");
        reader.require(fit.pump_dn_ua[i] > 0, "pump.dn_ua", "must be positive (a magnitude)");
    }
    auto bypass = reader.list("pump.scale_bypass", band_count);
    auto on = reader.list("pump.scale_on", band_count);
    for (int band = 0; band < band_count; ++band) {
        reader.require(bypass[band] > 0, "pump.scale_bypass", "must be positive");
        reader.require(on[band] > 0, "pump.scale_on", "must be positive");
        fit.pump_scale_bypass[band] = bypass[band];
        fit.pump_scale_on[band] = on[band];
    }
    fit.pfd_reset_ps = reader.number("pfd.reset_ps");
    reader.require(fit.pfd_reset_ps > 0, "pfd.reset_ps", "must be positive");

    fit.cap_bypass_pf = reader.number("vctl.cap_bypass_pf");
    fit.cap_on_pf = reader.number("vctl.cap_on_pf");
    reader.require(fit.cap_bypass_pf > 0, "vctl.cap_bypass_pf", "must be positive");
    reader.require(fit.cap_on_pf > 0, "vctl.cap_on_pf", "must be positive");

    fit.canceller_vctl_v = reader.grid("canceller.vctl_v", 2);
    fit.canceller_charge_gain = reader.list("canceller.charge_gain", fit.canceller_vctl_v.size());
    fit.canceller_settled_gain = reader.list("canceller.settled_gain", fit.canceller_vctl_v.size());
    fit.canceller_pedestal_fc = reader.list("canceller.pedestal_fc", fit.canceller_vctl_v.size());
    for (std::size_t i = 0; i < fit.canceller_vctl_v.size(); ++i) {
        reader.require(fit.canceller_charge_gain[i] > 0, "canceller.charge_gain", "must be positive");
        reader.require(fit.canceller_settled_gain[i] > 0, "canceller.settled_gain", "must be positive");
    }
    fit.canceller_full_pump_scale = reader.number("canceller.full_pump_scale");
    reader.require(fit.canceller_full_pump_scale > 1, "canceller.full_pump_scale", "must exceed one");
    fit.canceller_full_vctl_v = reader.grid("canceller.full_vctl_v", 2);
    fit.canceller_full_charge_gain = reader.list("canceller.full_charge_gain", fit.canceller_full_vctl_v.size());
    fit.canceller_full_settled_gain = reader.list("canceller.full_settled_gain", fit.canceller_full_vctl_v.size());
    for (std::size_t i = 0; i < fit.canceller_full_vctl_v.size(); ++i) {
        reader.require(fit.canceller_full_charge_gain[i] > 0, "canceller.full_charge_gain", "must be positive");
        reader.require(fit.canceller_full_settled_gain[i] > 0, "canceller.full_settled_gain", "must be positive");
    }

    fit.guard_early_ps = reader.number("guard.early_ps");
    fit.guard_late_ps = reader.number("guard.late_ps");
    reader.require(fit.guard_early_ps > 0, "guard.early_ps", "must be positive");
    reader.require(fit.guard_late_ps > 0, "guard.late_ps", "must be positive");

    fit.window_low_v = reader.number("window.low_v");
    fit.window_margin_low_v = reader.number("window.margin_low_v");
    fit.window_margin_high_v = reader.number("window.margin_high_v");
    fit.window_high_v = reader.number("window.high_v");
    fit.window_hysteresis_mv = reader.number("window.hysteresis_mv");
    reader.require(fit.window_low_v < fit.window_margin_low_v && fit.window_margin_low_v < fit.window_margin_high_v &&
                       fit.window_margin_high_v < fit.window_high_v,
                   "window.high_v", "thresholds must ascend from low_v through margin_low_v and margin_high_v");
    reader.require(fit.window_hysteresis_mv >= 0, "window.hysteresis_mv", "must not be negative");

    double ratio = reader.number("div8.ratio");
    reader.require(ratio >= 1 && ratio == std::floor(ratio) && ratio <= 64, "div8.ratio", "must be a whole number");
    fit.div8_ratio = static_cast<int>(ratio);

    double sum = 0;
    for (const auto& cell : leaf_cells) {
        std::string key = "area." + cell + "_um2";
        double area = reader.number(key);
        reader.require(area > 0, key, "must be positive");
        fit.area_um2[cell] = area;
        sum += area;
    }
    fit.block_area_um2 = reader.number("area.block_um2");
    reader.require(std::fabs(fit.block_area_um2 - sum) <= 1e-3 * sum, "area.block_um2",
                   "differs from the sum of the leaves (" + std::to_string(sum) + ")");

    reader.finish();
    return fit;
}

Fit read_fit(const std::string& path) {
    std::ifstream input(path);
    if (!input) throw FitError(path + ": cannot open");
    return parse_fit(input, path);
}

}  // namespace strobe
