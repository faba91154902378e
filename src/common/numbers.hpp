// ---------------------------------------------------------------------------
// numbers.hpp  strict number parsing
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath {

// The whole text must be one finite decimal number: an optional sign, digits
// with an optional point, and an optional exponent (-0.5, .5, 5., 1e-3).
// Blanks, hex, inf, nan and a value outside the range of a double give
// false and leave `value` as it was.
bool parse_number(const std::string& text, double& value);

// whitespace-separated numbers
std::vector<double> parse_numbers(const std::string& text, const std::string& context);

}  // namespace dapath
