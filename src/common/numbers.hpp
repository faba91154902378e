// ---------------------------------------------------------------------------
// numbers.hpp  strict number parsing
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"

#include <string>
#include <vector>

namespace dapath {

// The whole text must be one finite decimal number: an optional sign, digits
// with an optional point, and an optional exponent (-0.5, .5, 5., 1e-3).
// Blanks, hex, inf, nan and a value outside the range of a double give
// false and leave `value` as it was.
bool parse_number(const std::string& text, double& value);

// parse_number, or an error naming where the text stands and what it is
double number_at(const std::string& text, const Location& where, const char* what);

// whitespace-separated numbers
std::vector<double> parse_numbers(const std::string& text, const std::string& context);

}  // namespace dapath
