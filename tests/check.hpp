#pragma once

#include <sys/wait.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <string>

#include "../meas/waveform.hpp"

namespace checks {
inline int passed = 0;
inline int failed = 0;
}  // namespace checks

inline void check(bool condition, const std::string& what) {
    if (condition) {
        ++checks::passed;
    } else {
        ++checks::failed;
        std::printf("FAIL %s\n", what.c_str());
    }
}

inline void near(double value, double expected, double tolerance, const std::string& what) {
    check(std::fabs(value - expected) <= tolerance,
          what + ": got " + std::to_string(value) + ", expected " + std::to_string(expected));
}

inline void throws(const std::function<void()>& body, const std::string& what) {
    try {
        body();
        check(false, what + ": no error raised");
    } catch (const meas::MeasureError&) {
        check(true, what);
    }
}

// a measurement tool run as a command, standard error dropped
struct Result {
    int status;
    std::string output;
};

inline Result run(const std::string& tool, const std::string& arguments) {
    std::string command = tool + " " + arguments + " 2>/dev/null";
    Result result{0, ""};
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return {-1, ""};
    char buffer[256];
    while (std::fgets(buffer, sizeof buffer, pipe)) result.output += buffer;
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

// value of a "name = number" line, NAN where there is none
inline double figure(const std::string& output, const std::string& name) {
    auto at = output.find("\n" + name + " = ");
    if (at == std::string::npos && output.rfind(name + " = ", 0) == 0) at = 0;
    else if (at != std::string::npos) ++at;
    else return NAN;
    return std::strtod(output.c_str() + at + name.size() + 3, nullptr);
}

inline int finish(const char* name) {
    std::printf("%s: %d passed, %d failed\n", name, checks::passed, checks::failed);
    return checks::failed == 0 ? 0 : 1;
}
