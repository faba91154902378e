// ---------------------------------------------------------------------------
// test_result_line.cpp  the one reader of tagged result lines
// ---------------------------------------------------------------------------
#include "spice/result_line.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <string>
#include <vector>

using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

TEST(TaggedLine, GoodLineGivesItsNumbers)
{
    const std::vector<std::string> lines = {"@@P typ/inv/0 9.5e-12", "@@P typ/inv/1 1.5e-11 -2 3e+00",
                                            "@@L typ/inv/1 7"};
    EXPECT_EQ(spice::result_values(lines, "@@P", "typ/inv/1"), (std::vector<double>{1.5e-11, -2, 3}));
}

TEST(TaggedLine, LongerTagIsAnotherLine)
{
    const std::vector<std::string> lines = {"@@P typ/inv/1/step 4", "@@P typ/inv/10 5", "@@P typ/inv/1 6"};
    EXPECT_EQ(spice::result_values(lines, "@@P", "typ/inv/1"), std::vector<double>{6});
}

TEST(TaggedLine, LineWithoutValuesGivesNone)
{
    EXPECT_TRUE(spice::result_values({"@@F typ/dff/q"}, "@@F", "typ/dff/q").empty());
}

TEST(TaggedLine, RepeatedTagFails)
{
    const std::vector<std::string> lines = {"@@L typ/inv/leakage/0 1e-9 1.2 25", "@@L typ/inv/leakage/0 2e-9 1.2 25"};
    const std::string failure = error_of([&] { spice::result_values(lines, "@@L", "typ/inv/leakage/0"); });
    EXPECT_TRUE(contains(failure, "typ/inv/leakage/0: two result lines")) << failure;

    // the same line twice is refused too
    const std::string twice =
        error_of([&] { spice::result_values({lines[0], lines[0]}, "@@L", "typ/inv/leakage/0", "sample"); });
    EXPECT_TRUE(contains(twice, "typ/inv/leakage/0: two sample lines")) << twice;
}

TEST(TaggedLine, MissingTagFails)
{
    const std::vector<std::string> lines = {"@@P typ/inv/1 1", "@@L typ/inv/2 1"};
    const std::string other_tag = error_of([&] { spice::result_values(lines, "@@P", "typ/inv/2"); });
    EXPECT_TRUE(contains(other_tag, "typ/inv/2: no result line")) << other_tag;
    const std::string other_marker = error_of([&] { spice::result_values(lines, "@@L", "typ/inv/1", "sample"); });
    EXPECT_TRUE(contains(other_marker, "typ/inv/1: no sample line")) << other_marker;
    const std::string none = error_of([&] { spice::result_values({}, "@@P", "typ/inv/1"); });
    EXPECT_TRUE(contains(none, "typ/inv/1: no result line")) << none;
}

TEST(TaggedLine, GarbledNumberFails)
{
    for (const char* word : {"1.2.3", "nan", "inf", "$&m3", "1e"}) {
        const std::vector<std::string> lines = {std::string("@@P typ/inv/1 1e-12 ") + word + " 25"};
        const std::string failure = error_of([&] { spice::result_values(lines, "@@P", "typ/inv/1"); });
        EXPECT_TRUE(contains(failure, std::string("typ/inv/1: non-numeric value '") + word + "'")) << failure;
    }
}
