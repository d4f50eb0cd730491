#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>
#include <vector>

#include "../model/fit.hpp"
#include "check.hpp"

namespace {

std::string fit_text;

std::string slurp(const std::string& path) {
    std::ifstream input(path);
    std::stringstream text;
    text << input.rdbuf();
    return text.str();
}

strobe::Fit parse(const std::string& text) {
    std::istringstream input(text);
    return strobe::parse_fit(input, "case");
}

void refused(const std::string& text, const std::string& what) {
    try {
        parse(text);
        check(false, what + ": accepted");
    } catch (const strobe::FitError& error) {
        check(true, what);
    }
}

// the good file with the line that starts with key replaced
std::string replaced(const std::string& key, const std::string& line) {
    std::regex pattern("(^|\n)" + std::regex_replace(key, std::regex("\\."), "\\.") + " =[^\n]*");
    std::string result = std::regex_replace(fit_text, pattern, line.empty() ? "$1" : "$1" + line);
    check(result != fit_text, "mutation of " + key + " applies");
    return result;
}

void test_fit_reader() {
    auto fit = parse(fit_text);
    check(fit.corner == "tt", "corner read");
    check(fit.line_vctl_v.size() == 9, "line grid of 9 points");
    near(fit.line_delay_ns[7][1], 3.7781, 1e-9, "band 7 delay at 0.55 V");
    near(fit.pump_up_ua[4], 76.9, 1e-9, "pump up current at 0.85 V");
    near(fit.cap_on_pf, 0.8, 1e-12, "capacitance with the canceller on");
    check(fit.div8_ratio == 8, "divider ratio");
    check(fit.area_um2.size() == strobe::leaf_cells.size(), "one area a leaf");
    near(fit.area_um2.at("canceller"), 768.0, 1e-9, "canceller area");
    near(fit.block_area_um2, 1993.0, 1e-9, "block area");

    refused(replaced("pump.dn_ua", ""), "missing key");
    refused(fit_text + "pfd.reset_ps = 170\n", "repeated key");
    refused(fit_text + "pfd.reset_width_ps = 170\n", "unknown key");
    refused(replaced("guard.late_ps", "guard.late_ps = 1O5"), "garbled number");
    refused(replaced("guard.late_ps", "guard.late_ps = 105ps"), "number with a unit glued on");
    refused(replaced("guard.late_ps", "guard.late_ps = nan"), "not-a-number");
    refused(replaced("guard.late_ps", "guard.late_ps ="), "key without a value");
    refused(replaced("guard.late_ps", "guard.late_ps 105"), "line without an equals sign");
    refused(replaced("pfd.reset_ps", "pfd.reset_ps = 180 190"), "two values for a scalar");
    refused(replaced("pump.up_ua", "pump.up_ua = 56.6 61.9 67.0 72.0 76.9 81.7 86.4 91.0"), "list one short");
    refused(replaced("line.delay_ns.b3", "line.delay_ns.b3 = 2.2646 2.0725 1.9138 1.7805 1.6669 1.5690 1.4838 1.4088 1.3425 1.3"),
            "list one long");
    refused(replaced("line.vctl_v", "line.vctl_v = 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.25 1.15"), "grid not ascending");
    refused(replaced("line.vctl_v", "line.vctl_v = 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35"),
            "grid that stops at the window");
    refused(replaced("area.block_um2", "area.block_um2 = 2093.0"), "block area not the sum of the leaves");
    refused(replaced("window.margin_high_v", "window.margin_high_v = 0.58"), "window thresholds out of order");
    refused("", "empty file");

    try {
        strobe::read_fit("tests/cases/no_such_fit.txt");
        check(false, "missing file accepted");
    } catch (const strobe::FitError&) {
        check(true, "missing file refused");
    }

    auto commented = parse("# header only\n\n" + fit_text + "   # trailing comment\n");
    near(commented.pfd_reset_ps, 180, 1e-12, "comments and blank lines skipped");
}

void test_interpolation() {
    std::vector<double> x = {0, 1, 3};
    std::vector<double> y = {10, 20, 0};
    using strobe::Ends;
    near(strobe::interpolate(x, y, 0.5, Ends::extend), 15, 1e-12, "inside the first segment");
    near(strobe::interpolate(x, y, 2, Ends::extend), 10, 1e-12, "inside the second segment");
    near(strobe::interpolate(x, y, 1, Ends::clamp), 20, 1e-12, "on a grid point");
    near(strobe::interpolate(x, y, -1, Ends::extend), 0, 1e-12, "extended below the grid");
    near(strobe::interpolate(x, y, 4, Ends::extend), -10, 1e-12, "extended above the grid");
    near(strobe::interpolate(x, y, -1, Ends::clamp), 10, 1e-12, "clamped below the grid");
    near(strobe::interpolate(x, y, 4, Ends::clamp), 0, 1e-12, "clamped above the grid");
    near(strobe::slope(x, y, 2.5), -10, 1e-12, "slope of the second segment");

    auto fit = parse(fit_text);
    near(fit.delay_ns(1, 0.90), 0.5 * (1.2346 + 1.1621), 1e-9, "line delay between grid points");
    near(fit.delay_ns(0, 1.35), 0.8557 - (0.8980 - 0.8557), 1e-9, "line extended above its grid");
    near(fit.delay_ns(7, 0.35), 4.1283 + (4.1283 - 3.7781), 1e-9, "line extended below its grid");
    check(fit.delay_ns(0, 5.0) > 0, "line delay stays positive far above the grid");
    near(fit.kdl_ns_per_v(1, 0.80), (1.3187 - 1.2346) / 0.1, 1e-9, "delay gain is positive for a falling delay");
    near(fit.up_ua(0.2), 56.6, 1e-9, "pump clamped below its grid");
    near(fit.dn_ua(2.0), 91.4, 1e-9, "pump clamped above its grid");
    near(fit.charge_gain(0.85), 0.68, 1e-9, "charge gain at mid-window");
    near(fit.pedestal_fc(0.40), 0.50, 1e-9, "pedestal clamped below its grid");
    double vctl = fit.vctl_for_delay(1, 1.25);
    near(fit.delay_ns(1, vctl), 1.25, 1e-9, "vctl search hits the delay");
    check(vctl > 0.75 && vctl < 0.85, "band 1 holds 1.25 ns near 0.8 V");
    check(std::isnan(fit.vctl_for_delay(0, 2.5)), "band 0 cannot hold 2.5 ns");
}

// the leaves of the fit are those of signoff/dll.toml
void test_leaf_list(const std::string& config) {
    std::string text = slurp(config);
    auto library = text.find("[library]");
    auto cells = text.find("cells", library);
    auto open = text.find('[', cells);
    auto close = text.find(']', open);
    check(library != std::string::npos && cells != std::string::npos && close != std::string::npos,
          "library cells found in " + config);
    std::vector<std::string> names;
    std::regex quoted("\"([a-z0-9_]+)\"");
    std::string list = text.substr(open, close - open);
    for (std::sregex_iterator it(list.begin(), list.end(), quoted), end; it != end; ++it)
        names.push_back((*it)[1]);
    check(names == strobe::leaf_cells, "area keys follow the library cells of " + config);
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 3) {
        std::printf("usage: model_test FIT_FILE SIGNOFF_CONFIG\n");
        return 2;
    }
    fit_text = slurp(argv[1]);
    check(!fit_text.empty(), std::string("fit file ") + argv[1] + " read");
    test_fit_reader();
    test_interpolation();
    test_leaf_list(argv[2]);
    return finish("model");
}
