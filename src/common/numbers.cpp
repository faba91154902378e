// ---------------------------------------------------------------------------
// numbers.cpp  strict number parsing
// ---------------------------------------------------------------------------
#include "common/numbers.hpp"
#include "common/error.hpp"

#include <cmath>
#include <cstdlib>
#include <sstream>

namespace dapath {

bool parse_number(const std::string& text, double& value)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size() && std::isfinite(value);
}

std::vector<double> parse_numbers(const std::string& text, const std::string& context)
{
    std::istringstream words(text);
    std::vector<double> values;
    std::string word;
    while (words >> word) {
        double value = 0;
        if (!parse_number(word, value))
            throw Error(context + ": non-numeric value '" + word + "'");
        values.push_back(value);
    }
    return values;
}

}  // namespace dapath
