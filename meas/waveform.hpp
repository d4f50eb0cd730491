#pragma once

#include <map>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

namespace meas {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
class Waveform {
public:
    static Waveform read(const std::string& path);
    static Waveform parse(std::istream& in, const std::string& origin);

    const std::vector<double>& time() const { return columns_.at(0); }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const { return index_.count(name) != 0; }

private:
    std::vector<std::string> names_;
    std::vector<std::vector<double>> columns_;
    std::map<std::string, std::size_t> index_;
};

enum class Edge { rising, falling };

// linear-interpolated crossings of a level, in time order
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double level, Edge edge);

// per-cycle error of a feedback edge against the reference edge one period earlier
struct PhaseErrors {
    std::vector<double> reference;  // reference crossing times that found a partner
    std::vector<double> error;      // feedback - reference - period
};
PhaseErrors pair_one_period(const std::vector<double>& reference, const std::vector<double>& feedback,
                            double period);

double mean(const std::vector<double>& values);
double peak_to_peak(const std::vector<double>& values);
double worst_magnitude(const std::vector<double>& values);

// mean of the last quarter of the last window values minus the mean of that window's first quarter
double window_drift(const std::vector<double>& values, std::size_t window);

// time interval error of rising edges against an ideal clock of the given period
std::vector<double> time_interval_error(const std::vector<double>& rising, double period);

// mean high time over period of the complete cycles inside [start, stop]
double duty_cycle(const std::vector<double>& rising, const std::vector<double>& falling, double start,
                  double stop);

// value at a time, linear between samples
double sample(const std::vector<double>& time, const std::vector<double>& value, double at);

// time average of a sampled signal over [start, stop], trapezoidal
double time_average(const std::vector<double>& time, const std::vector<double>& value, double start,
                    double stop);

// value of a numeric command-line option, finite and with nothing after it
double option_number(const std::string& text, const std::string& flag);

// command line of a measurement tool: --flag value pairs, bare switches and one positional argument
struct CommandLine {
    std::map<std::string, std::string> values;
    std::set<std::string> switches;
    std::string positional;

    bool has(const std::string& flag) const { return switches.count(flag) != 0; }
    double number(const std::string& flag, double fallback) const;
    std::string text(const std::string& flag, const std::string& fallback) const;
};

// A repeated flag or a second positional argument replaces the earlier one.
CommandLine parse_command_line(int argc, const char* const* argv, int first,
                               const std::set<std::string>& valued,
                               const std::set<std::string>& switches = {});

}  // namespace meas
