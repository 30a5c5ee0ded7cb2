#pragma once

#include <exception>
#include <functional>

inline bool throws(const std::function<void()>& call)
{
    try {
        call();
    } catch (const std::exception&) {
        return true;
    }
    return false;
}
