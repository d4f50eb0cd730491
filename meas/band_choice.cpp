#include "band_choice.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iostream>

#include "model_fit.hpp"
#include "window.hpp"

namespace band_choice {

constexpr int band_count = 8;

Table read_table(const std::string& folder, double vdd, const std::vector<int>& bands) {
    if (bands.empty()) throw meas::MeasureError("no band to read");
    double count = fit::figure(fit::read_figures(folder + "/line.log"), "line_points", "line.log");
    if (count < 2 || count > 10 || count != std::floor(count))
        throw meas::MeasureError("line.log: line_points must be 2 to 10");
    auto points = static_cast<int>(count);

    Table table;
    table.bands = bands;
    table.delay.assign(bands.size(), std::vector<double>(static_cast<std::size_t>(points)));
    table.vctl.resize(static_cast<std::size_t>(points));
    for (std::size_t row = 0; row < bands.size(); ++row) {
        for (int point = 0; point < points; ++point) {
            std::string name = "line_" + std::to_string(100 + 10 * bands[row] + point);
            auto wave = meas::Waveform::read(folder + "/" + name);
            double held = meas::mean(wave.column("vctl"));
            auto p = static_cast<std::size_t>(point);
            if (row == 0) table.vctl[p] = held;
            else if (std::fabs(held - table.vctl[p]) > 1e-3) throw meas::MeasureError(name + ": vctl differs from the first band's");
            try {
                table.delay[row][p] = fit::line_delay(wave, vdd);
            } catch (const meas::MeasureError& error) {
                throw meas::MeasureError(name + ": " + error.what());
            }
        }
    }

    for (std::size_t i = 1; i < table.vctl.size(); ++i)
        if (!(table.vctl[i] > table.vctl[i - 1])) throw meas::MeasureError("the line fit's vctl grid is not ascending");
    return table;
}

std::vector<int> scan(const std::string& folder, double vdd, double period) {
    if (!(period > 0)) throw meas::MeasureError("the period must be positive");
    std::vector<double> delay;
    for (int band = 0; band < band_count; ++band) {
        std::string name = "line_" + std::to_string(100 + 10 * band);
        try {
            delay.push_back(fit::line_delay(meas::Waveform::read(folder + "/" + name), vdd));
        } catch (const meas::MeasureError& error) {
            throw meas::MeasureError(name + ": " + error.what());
        }
        auto b = static_cast<std::size_t>(band);
        if (band > 0 && !(delay[b] > delay[b - 1]))
            throw meas::MeasureError("the scan's delay does not rise from band " + std::to_string(band - 1) + " to " +
                                     std::to_string(band));
    }
    std::vector<int> bracket;
    for (int band = band_count - 1; band >= 0; --band)
        if (delay[static_cast<std::size_t>(band)] <= period) {
            bracket.push_back(band);
            break;
        }
    for (int band = 0; band < band_count; ++band)
        if (delay[static_cast<std::size_t>(band)] > period) {
            bracket.push_back(band);
            break;
        }
    std::sort(bracket.begin(), bracket.end());
    return bracket;
}

std::vector<int> parse_bands(const std::string& text) {
    std::vector<int> list;
    std::size_t start = 0;
    while (start <= text.size()) {
        auto end = text.find(',', start);
        std::string item = text.substr(start, end == std::string::npos ? std::string::npos : end - start);
        if (item.size() != 1 || item[0] < '0' || item[0] > '7')
            throw meas::MeasureError("--bands takes band numbers 0 to 7 separated by commas");
        int band = item[0] - '0';
        if (!list.empty() && band <= list.back()) throw meas::MeasureError("--bands must ascend without repeats");
        list.push_back(band);
        if (end == std::string::npos) break;
        start = end + 1;
    }
    return list;
}

std::vector<line::Band> window_bands(const Table& table, double low, double high) {
    if (!(low < high)) throw meas::MeasureError("the window's low level is not under its high level");
    if (table.vctl.size() < 2 || !(table.vctl.front() <= low && table.vctl.back() >= high))
        throw meas::MeasureError("the line fit's grid does not span the window");
    std::vector<line::Band> cut;
    for (const auto& delay : table.delay) {
        line::Band band;
        band.vctl.push_back(low);
        band.delay.push_back(fit::interpolate(table.vctl, delay, low));
        for (std::size_t i = 0; i < table.vctl.size(); ++i) {
            if (table.vctl[i] <= low + 1e-6 || table.vctl[i] >= high - 1e-6) continue;
            band.vctl.push_back(table.vctl[i]);
            band.delay.push_back(delay[i]);
        }
        band.vctl.push_back(high);
        band.delay.push_back(fit::interpolate(table.vctl, delay, high));
        cut.push_back(band);
    }
    return cut;
}

Choice choose(const Table& table, const line::Levels& levels, double period, double above, double step,
              double late) {
    if (!(period > 0)) throw meas::MeasureError("the period must be positive");
    if (!(above >= 0) || !(step > 0)) throw meas::MeasureError("the start's offset must not be negative, nor its step");
    if (!(late > -1)) throw meas::MeasureError("the start must lie less than a period early");
    line::check_order(levels);
    auto bands = window_bands(table, levels.low, levels.high);
    auto plan = line::choose_band(bands, period, levels.low, levels.high);
    Choice choice;
    choice.band = table.bands[static_cast<std::size_t>(plan.band)];
    choice.lock = plan.vctl;
    if (above > 0) choice.start = step * std::round((plan.vctl + above) / step);
    if (late != 0) {
        const auto& band = bands[static_cast<std::size_t>(plan.band)];
        double target = period * (1 + late);
        if (!band.holds(target, levels.low, levels.high))
            throw meas::MeasureError("band " + std::to_string(choice.band) + " does not reach the offset start inside the window");
        choice.late = band.vctl_for(target, levels.low, levels.high);
    }
    return choice;
}

}  // namespace band_choice

#ifndef BAND_CHOICE_NO_MAIN
int main(int argc, char** argv) {
    try {
        auto line = meas::parse_command_line(argc, argv, 1,
                                             {"--period", "--vdd", "--above", "--step", "--late", "--early", "--bands"},
                                             {"--scan"});
        if (line.positional.empty())
            throw meas::MeasureError(
                "usage: band_choice --period S --vdd V [--bands LIST] [--above V] [--step V] [--late F | --early F] FOLDER\n"
                "       band_choice --scan --period S --vdd V FOLDER");
        double period = line.number("--period", 0);
        double vdd = line.number("--vdd", 0);
        if (!(vdd > 0)) throw meas::MeasureError("--vdd must be positive");
        const auto& folder = line.positional;

        if (line.has("--scan")) {
            auto bracket = band_choice::scan(folder, vdd, period);
            std::printf("scan_bands =");
            for (int band : bracket) std::printf(" %d", band);
            std::printf("\n");
            return 0;
        }

        auto levels = line::window_levels(meas::window_switching(meas::Waveform::read(folder + "/window"), vdd));
        auto table = band_choice::read_table(folder, vdd, band_choice::parse_bands(line.text("--bands", "0,1,2,3,4,5,6,7")));
        double above = line.number("--above", 0);
        double late = line.number("--late", 0), early = line.number("--early", 0);
        if (!(late >= 0) || !(early >= 0) || (late > 0 && early > 0))
            throw meas::MeasureError("--late and --early take one fraction of a period, not both, and neither negative");
        late -= early;
        auto choice = band_choice::choose(table, levels, period, above, line.number("--step", 0.01), late);
        std::printf("band = %d\nlock_vctl_v = %.6g\n", choice.band, choice.lock);
        if (above > 0) std::printf("start_vctl_v = %.6g\n", choice.start);
        if (late != 0) std::printf("offset_vctl_v = %.6g\n", choice.late);
        return 0;
    } catch (const std::exception& error) {
        std::cerr << "band_choice: " << error.what() << "\n";
        return 1;
    }
}
#endif
