// Minimal checks for the measurement tests
#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>

namespace check {

inline int failures = 0;

inline std::string text(double value) {
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

inline void fail(const char* file, int line, const std::string& what) {
    ++failures;
    std::printf("FAIL %s:%d: %s\n", file, line, what.c_str());
}

inline std::map<std::string, std::function<void()>>& groups() {
    static std::map<std::string, std::function<void()>> all;
    return all;
}

struct Register {
    Register(const std::string& name, std::function<void()> body) { groups()[name] = body; }
};

inline void run_one(const std::string& name, const std::function<void()>& body) {
    try {
        body();
    } catch (const std::exception& error) {
        ++failures;
        std::printf("FAIL %s: stopped by an exception: %s\n", name.c_str(), error.what());
    }
}

// Runs the named group, or every group without an argument.
inline int run(int argc, char** argv) {
    if (argc > 1) {
        auto found = groups().find(argv[1]);
        if (found == groups().end()) {
            std::printf("FAIL no test group '%s'\n", argv[1]);
            return 1;
        }
        run_one(argv[1], found->second);
    } else {
        for (auto& [name, body] : groups()) run_one(name, body);
    }
    std::printf("%s: %d failure(s)\n", argc > 1 ? argv[1] : "all", failures);
    return failures == 0 ? 0 : 1;
}

}  // namespace check

#define CHECK(condition)                                                                  \
    do {                                                                                  \
        if (!(condition)) check::fail(__FILE__, __LINE__, #condition);                    \
    } while (0)

#define CHECK_NEAR(actual, expected, tolerance)                                            \
    do {                                                                                   \
        const double actual_ = (actual), expected_ = (expected);                           \
        if (!(std::fabs(actual_ - expected_) <= (tolerance)))                              \
            check::fail(__FILE__, __LINE__,                                                \
                        std::string(#actual) + " = " + check::text(actual_) +              \
                            ", expected " + check::text(expected_));                       \
    } while (0)

#define CHECK_THROWS(expression)                                                          \
    do {                                                                                  \
        bool thrown_ = false;                                                             \
        try {                                                                             \
            (void)(expression);                                                           \
        } catch (const tilesynth::MeasureError&) {                                        \
            thrown_ = true;                                                               \
        }                                                                                 \
        if (!thrown_) check::fail(__FILE__, __LINE__, "no error from " #expression);      \
    } while (0)
