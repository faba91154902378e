// ---------------------------------------------------------------------------
// numbers.hpp  strict number parsing
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath {

// The whole text must be one finite number, so nan, inf and trailing
// characters give false.
bool parse_number(const std::string& text, double& value);

// whitespace-separated numbers
std::vector<double> parse_numbers(const std::string& text, const std::string& context);

}  // namespace dapath
