#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace meas {

Waveform Waveform::read(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw MeasureError("cannot open " + path);
    return parse(in, path);
}

Waveform Waveform::parse(std::istream& in, const std::string& origin) {
    Waveform wave;
    std::string line;
    if (!std::getline(in, line)) throw MeasureError(origin + ": empty file");
    std::istringstream header(line);
    std::string name;
    while (header >> name) wave.names_.push_back(name);
    if (wave.names_.size() < 2) throw MeasureError(origin + ": header names fewer than two columns");
    for (std::size_t i = 0; i < wave.names_.size(); ++i) {
        if (!wave.index_.emplace(wave.names_[i], i).second)
            throw MeasureError(origin + ": column " + wave.names_[i] + " appears twice");
    }
    wave.columns_.resize(wave.names_.size());

    std::size_t number = 1;
    while (std::getline(in, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream row(line);
        std::vector<double> values;
        std::string field;
        while (row >> field) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end == field.c_str() || *end != '\0' || !std::isfinite(value))
                throw MeasureError(origin + ":" + std::to_string(number) + ": not a number: " + field);
            values.push_back(value);
        }
        if (values.size() != wave.names_.size())
            throw MeasureError(origin + ":" + std::to_string(number) + ": expected " +
                               std::to_string(wave.names_.size()) + " fields");
        if (!wave.columns_[0].empty() && values[0] < wave.columns_[0].back())
            throw MeasureError(origin + ":" + std::to_string(number) + ": time runs backwards");
        for (std::size_t i = 0; i < values.size(); ++i) wave.columns_[i].push_back(values[i]);
    }
    if (wave.columns_[0].size() < 2) throw MeasureError(origin + ": fewer than two rows");
    return wave;
}

const std::vector<double>& Waveform::column(const std::string& name) const {
    auto found = index_.find(name);
    if (found == index_.end()) throw MeasureError("no column named " + name);
    return columns_[found->second];
}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    std::vector<double> result;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double before = value[i - 1] - level;
        double after = value[i] - level;
        bool hit = edge == Edge::rising ? (before < 0 && after >= 0) : (before > 0 && after <= 0);
        if (!hit) continue;
        double fraction = before / (before - after);
        result.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return result;
}

PhaseErrors pair_one_period(const std::vector<double>& reference, const std::vector<double>& feedback,
                            double period) {
    if (period <= 0) throw MeasureError("period must be positive");
    PhaseErrors result;
    std::size_t next = 0;
    for (double start : reference) {
        double target = start + period;
        while (next + 1 < feedback.size() && std::fabs(feedback[next + 1] - target) <=
                                                 std::fabs(feedback[next] - target))
            ++next;
        if (next >= feedback.size()) break;
        double error = feedback[next] - target;
        // an edge past the end of the record has no partner yet
        if (std::fabs(error) > period / 2) continue;
        result.reference.push_back(start);
        result.error.push_back(error);
    }
    return result;
}

double mean(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("mean of no values");
    double sum = 0;
    for (double v : values) sum += v;
    return sum / values.size();
}

double window_drift(const std::vector<double>& values, std::size_t window) {
    if (window < 4 || values.size() < window) throw MeasureError("fewer values than the drift window");
    std::size_t quarter = window / 4;
    auto first = values.end() - window;
    return mean(std::vector<double>(values.end() - quarter, values.end())) -
           mean(std::vector<double>(first, first + quarter));
}

double peak_to_peak(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("peak to peak of no values");
    auto [low, high] = std::minmax_element(values.begin(), values.end());
    return *high - *low;
}

double worst_magnitude(const std::vector<double>& values) {
    if (values.empty()) throw MeasureError("worst of no values");
    double worst = 0;
    for (double v : values) worst = std::max(worst, std::fabs(v));
    return worst;
}

std::vector<double> time_interval_error(const std::vector<double>& rising, double period) {
    if (rising.size() < 2) throw MeasureError("time interval error needs two edges");
    std::vector<double> error;
    for (std::size_t n = 0; n < rising.size(); ++n) error.push_back(rising[n] - rising[0] - n * period);
    double offset = mean(error);
    for (double& e : error) e -= offset;
    return error;
}

double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double start,
                  double stop) {
    double high = 0, total = 0;
    for (std::size_t n = 0; n + 1 < rising.size(); ++n) {
        if (rising[n] < start || rising[n + 1] > stop) continue;
        auto fall = std::upper_bound(falling.begin(), falling.end(), rising[n]);
        if (fall == falling.end() || *fall > rising[n + 1])
            throw MeasureError("cycle without a falling edge");
        high += *fall - rising[n];
        total += rising[n + 1] - rising[n];
    }
    if (total <= 0) throw MeasureError("no complete cycle for the duty cycle");
    return high / total;
}

double sample(const std::vector<double>& time, const std::vector<double>& value, double at) {
    if (time.size() != value.size() || time.size() < 2) throw MeasureError("sample needs a record");
    if (at < time.front() || at > time.back()) throw MeasureError("sample time outside the record");
    auto upper = std::lower_bound(time.begin(), time.end(), at);
    std::size_t i = static_cast<std::size_t>(upper - time.begin());
    if (i == 0) return value[0];
    double span = time[i] - time[i - 1];
    if (span <= 0) return value[i];
    return value[i - 1] + (value[i] - value[i - 1]) * (at - time[i - 1]) / span;
}

double time_average(const std::vector<double>& time, const std::vector<double>& value, double start,
                    double stop) {
    if (time.size() != value.size()) throw MeasureError("time and value differ in length");
    if (!(stop > start) || start < time.front() || stop > time.back())
        throw MeasureError("average window outside the record");
    double area = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double left = std::max(time[i - 1], start);
        double right = std::min(time[i], stop);
        if (right <= left) continue;
        double span = time[i] - time[i - 1];
        auto at = [&](double t) { return value[i - 1] + (value[i] - value[i - 1]) * (t - time[i - 1]) / span; };
        area += 0.5 * (at(left) + at(right)) * (right - left);
    }
    return area / (stop - start);
}

double option_number(const std::string& text, const std::string& flag) {
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
        throw MeasureError(flag + " needs a number, got " + text);
    return value;
}

double CommandLine::number(const std::string& flag, double fallback) const {
    auto found = values.find(flag);
    return found == values.end() ? fallback : option_number(found->second, flag);
}

std::string CommandLine::text(const std::string& flag, const std::string& fallback) const {
    auto found = values.find(flag);
    return found == values.end() ? fallback : found->second;
}

CommandLine parse_command_line(int argc, const char* const* argv, int first,
                               const std::set<std::string>& valued,
                               const std::set<std::string>& switches) {
    CommandLine line;
    for (int i = first; i < argc; ++i) {
        std::string flag = argv[i];
        if (flag.rfind("--", 0) != 0) {
            line.positional = flag;
            continue;
        }
        if (switches.count(flag)) {
            line.switches.insert(flag);
            continue;
        }
        if (!valued.count(flag)) throw MeasureError("unknown option " + flag);
        if (i + 1 >= argc || std::string(argv[i + 1]).rfind("--", 0) == 0)
            throw MeasureError(flag + " needs a value");
        line.values[flag] = argv[++i];
    }
    return line;
}

}  // namespace meas
