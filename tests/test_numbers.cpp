// ---------------------------------------------------------------------------
// test_numbers.cpp  the one decimal rule of every reader
// ---------------------------------------------------------------------------
#include "common/numbers.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <cfloat>
#include <string>

using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

bool refused(const std::string& text)
{
    double value = 42.0;
    bool parsed = parse_number(text, value);
    return !parsed && value == 42.0;
}

}  // namespace

TEST(ParseNumber, DecimalForms)
{
    const std::pair<const char*, double> accepted[] = {
        {"1e-3", 1e-3}, {"-0.5", -0.5}, {".5", 0.5},   {"5.", 5.0},        {"+2", 2.0},
        {"0", 0.0},     {"-0", 0.0},    {"1E+3", 1e3}, {"1.25e-12", 1.25e-12}, {"007", 7.0},
    };
    for (const auto& [text, expected] : accepted) {
        double value = 0.0;
        EXPECT_TRUE(parse_number(text, value)) << text;
        EXPECT_DOUBLE_EQ(value, expected) << text;
    }
}

TEST(ParseNumber, AnythingElseIsRefused)
{
    for (const char* text : {"", "1e", "1e+", "0x1p-12", "0x10", " 1", "1 ", "\t1", "1\n", "inf", "-inf", "nan",
                             "infinity", "+", "-", ".", "-.", "e5", ".e5", "1.2.3", "1,5", "--1", "+-1", "1e5.0",
                             "1d3", "1f", "1e 3", "1_000"})
        EXPECT_TRUE(refused(text)) << "\"" << text << "\"";
}

TEST(ParseNumber, RangeOfADouble)
{
    double value = 0.0;
    EXPECT_TRUE(parse_number("1.7976931348623157e308", value));
    EXPECT_DOUBLE_EQ(value, DBL_MAX);
    EXPECT_TRUE(refused("1.8e308"));
    EXPECT_TRUE(refused("-1.8e308"));
    EXPECT_TRUE(refused("1e999"));

    // the least subnormal is kept, a value that would underflow to zero is not
    EXPECT_TRUE(parse_number("4.9e-324", value));
    EXPECT_GT(value, 0.0);
    EXPECT_TRUE(refused("1e-999"));
}

TEST(ParseNumbers, ListStopsAtTheFirstBadWord)
{
    std::vector<double> values = parse_numbers("  1.5e-12 -2  .5\n", "line 3");
    ASSERT_EQ(values.size(), 3u);
    EXPECT_DOUBLE_EQ(values[1], -2.0);
    std::string message = error_of([] { parse_numbers("1.0 0x1p-12 2.0", "deck.out:7"); });
    EXPECT_TRUE(contains(message, "deck.out:7: non-numeric value '0x1p-12'")) << message;
    EXPECT_TRUE(contains(error_of([] { parse_numbers("1.0 nan", "deck.out:8"); }), "'nan'"));
}
