// ---------------------------------------------------------------------------
// numbers.cpp  strict number parsing
// ---------------------------------------------------------------------------
#include "common/numbers.hpp"
#include "common/error.hpp"

#include <charconv>
#include <fmt/format.h>
#include <cmath>
#include <sstream>

namespace dapath {

namespace {

bool is_digit(char c) { return c >= '0' && c <= '9'; }

size_t skip_digits(const std::string& text, size_t at)
{
    while (at < text.size() && is_digit(text[at]))
        ++at;
    return at;
}

size_t skip_sign(const std::string& text, size_t at)
{
    return at < text.size() && (text[at] == '+' || text[at] == '-') ? at + 1 : at;
}

}  // namespace

bool parse_number(const std::string& text, double& value)
{
    // mantissa
    size_t at = skip_sign(text, 0);
    const size_t integer = at;
    at = skip_digits(text, at);
    size_t digits = at - integer;
    if (at < text.size() && text[at] == '.') {
        const size_t fraction = ++at;
        at = skip_digits(text, at);
        digits += at - fraction;
    }
    if (digits == 0)
        return false;

    // exponent
    if (at < text.size() && (text[at] == 'e' || text[at] == 'E')) {
        const size_t exponent = skip_sign(text, at + 1);
        at = skip_digits(text, exponent);
        if (at == exponent)
            return false;
    }
    if (at != text.size())
        return false;

    // from_chars takes no plus sign, and it reports overflow and underflow
    // to zero as out of range.
    const char* first = text.data() + (text.front() == '+' ? 1 : 0);
    const char* last = text.data() + text.size();
    double parsed = 0.0;
    auto [stop, status] = std::from_chars(first, last, parsed);
    if (status != std::errc() || stop != last || !std::isfinite(parsed))
        return false;
    value = parsed;
    return true;
}

double number_at(const std::string& text, const Location& where, const char* what)
{
    double value = 0;
    if (!parse_number(text, value))
        throw Error(fmt::format("{}: {} is not a number: {}", where.str(), what, text));
    return value;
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
