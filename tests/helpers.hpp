// ---------------------------------------------------------------------------
// helpers.hpp  small helpers shared by the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"

#include <functional>
#include <string>

namespace dapath::test_helpers {

// Message of the Error that `action` throws, or "no error".
inline std::string error_of(const std::function<void()>& action)
{
    try {
        action();
    } catch (const Error& error) {
        return error.what();
    }
    return "no error";
}

inline bool contains(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

}  // namespace dapath::test_helpers
