// ---------------------------------------------------------------------------
// error.hpp  project error type with file and line
// ---------------------------------------------------------------------------
#pragma once

#include <stdexcept>
#include <string>

namespace dapath {

// bad input, failed runs and refused results
class Error : public std::runtime_error {
public:
    explicit Error(const std::string& message) : std::runtime_error(message) {}
};

struct Location {
    std::string file;
    int line = 0;

    std::string str() const { return file + ":" + std::to_string(line); }
};

}  // namespace dapath
