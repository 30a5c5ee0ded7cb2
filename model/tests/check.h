#pragma once

#include <cmath>
#include <cstdio>
#include <string>

inline int passed = 0, failed = 0;

inline void check(bool ok, const std::string& what)
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL %s\n", what.c_str());
}

inline void near(double got, double want, double tolerance, const std::string& what)
{
    char text[160];
    std::snprintf(text, sizeof text, ": got %.9g, want %.9g", got, want);
    check(std::abs(got - want) <= tolerance, what + text);
}
