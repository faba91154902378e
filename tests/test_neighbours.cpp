// ---------------------------------------------------------------------------
// test_neighbours.cpp  measured points around a new one
// ---------------------------------------------------------------------------
#include "characterise/neighbours.hpp"

#include <gtest/gtest.h>

#include <string>

using namespace dapath::characterise;

TEST(Neighbours, NoneOfferedIsEmpty)
{
    Neighbours<std::string> neighbours(100e-12, 10e-15);
    EXPECT_TRUE(neighbours.empty());
}

TEST(Neighbours, BelowAboveAndNearest)
{
    const std::string low = "low", high = "high", side = "side";
    Neighbours<std::string> neighbours(100e-12, 10e-15);
    neighbours.offer(50e-12, 5e-15, low);
    neighbours.offer(400e-12, 40e-15, high);
    neighbours.offer(105e-12, 6e-15, side);  // nearest, but above in one axis and below in the other
    ASSERT_FALSE(neighbours.empty());
    EXPECT_EQ(neighbours.for_step(), "low");
    const auto [window_from, scale] = neighbours.for_window();
    EXPECT_EQ(*window_from, "high");
    EXPECT_EQ(scale, 1.0);
}

TEST(Neighbours, NearestWinsInEitherOrder)
{
    const std::string near = "near", far = "far";
    for (bool near_first : {true, false}) {
        Neighbours<std::string> neighbours(100e-12, 10e-15);
        if (near_first)
            neighbours.offer(90e-12, 9e-15, near);
        neighbours.offer(20e-12, 2e-15, far);
        if (!near_first)
            neighbours.offer(90e-12, 9e-15, near);
        EXPECT_EQ(neighbours.for_step(), "near") << near_first;
        EXPECT_EQ(*neighbours.for_window().first, "near") << near_first;
    }
}

TEST(Neighbours, FirstOfEqualDistancesWins)
{
    const std::string first = "first", second = "second";
    Neighbours<std::string> neighbours(100e-12, 10e-15);
    neighbours.offer(100e-12, 10e-15, first);
    neighbours.offer(100e-12, 10e-15, second);
    EXPECT_EQ(neighbours.for_step(), "first");
    EXPECT_EQ(*neighbours.for_window().first, "first");
}

TEST(Neighbours, WindowScalesFromTheNearestWhenNothingLiesAbove)
{
    const std::string low = "low";
    Neighbours<std::string> neighbours(380e-12, 58e-15);
    neighbours.offer(180e-12, 28e-15, low);
    const auto [window_from, scale] = neighbours.for_window();
    EXPECT_EQ(*window_from, "low");
    EXPECT_DOUBLE_EQ(scale, (58e-15 + 2e-15) / (28e-15 + 2e-15) * ((380e-12 + 20e-12) / (180e-12 + 20e-12)));

    // a ratio below 1 counts as 1
    Neighbours<std::string> wider(100e-12, 10e-15);
    wider.offer(50e-12, 40e-15, low);
    EXPECT_DOUBLE_EQ(wider.for_window().second, (100e-12 + 20e-12) / (50e-12 + 20e-12));
}

TEST(Neighbours, PointWithinTheToleranceIsBothBelowAndAbove)
{
    const std::string same = "same", low = "low";
    Neighbours<std::string> neighbours(100e-12, 10e-15);
    neighbours.offer(50e-12, 5e-15, low);
    neighbours.offer(100e-12 * (1 + 0.5e-9), 10e-15 * (1 - 0.5e-9), same);
    EXPECT_EQ(neighbours.for_step(), "same");
    EXPECT_EQ(*neighbours.for_window().first, "same");
    EXPECT_EQ(neighbours.for_window().second, 1.0);
}
