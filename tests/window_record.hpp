#pragma once

#include <sstream>
#include <string>

// record of the window deck: vctl up from 0.4 to 1.3 V and back, flags switching at the given
// rising and falling levels (low, margin low, margin high, high)
inline std::string window_record(const double (&rising)[4], const double (&falling)[4], double vdd = 1.8) {
    std::ostringstream text;
    text << "time vctl vctl_low margin_low margin_high vctl_high\n";
    const double top = 1.3, bottom = 0.4, span = 10e-6;
    bool below[2] = {true, true};
    bool above[2] = {false, false};
    for (int i = 0; i <= 20000; ++i) {
        double t = span * i / 20000;
        bool up = t <= span / 2;
        double vctl = up ? bottom + (top - bottom) * t / (span / 2) : top - (top - bottom) * (t - span / 2) / (span / 2);
        for (int k = 0; k < 2; ++k) {
            if (up && vctl > rising[k]) below[k] = false;
            if (!up && vctl < falling[k]) below[k] = true;
            if (up && vctl > rising[k + 2]) above[k] = true;
            if (!up && vctl < falling[k + 2]) above[k] = false;
        }
        text << t << " " << vctl << " " << (below[0] ? vdd : 0) << " " << (below[1] ? vdd : 0) << " "
             << (above[0] ? vdd : 0) << " " << (above[1] ? vdd : 0) << "\n";
    }
    return text.str();
}
