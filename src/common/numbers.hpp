// ---------------------------------------------------------------------------
// numbers.hpp  strict number parsing
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath {

// The whole text as one finite number; false for empty text, trailing
// characters, nan or inf.
bool parse_number(const std::string& text, double& value);

// Whitespace-separated numbers; throws Error naming `context` and the
// offending word.
std::vector<double> parse_numbers(const std::string& text, const std::string& context);

}  // namespace dapath
