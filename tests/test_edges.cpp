// ---------------------------------------------------------------------------
// test_edges.cpp  the step limit of edges and delays
// ---------------------------------------------------------------------------
#include "common/error.hpp"
#include "spice/edges.hpp"

#include <gtest/gtest.h>

using namespace dapath;
using namespace dapath::spice;

TEST(StepLimit, ShortestEdgeOrDelayInEitherOrder)
{
    // the edge governs
    EXPECT_DOUBLE_EQ(step_limit({30e-12, 20e-12}, {100e-12, 60e-12}), 2e-12);
    EXPECT_DOUBLE_EQ(step_limit({20e-12, 30e-12}, {60e-12, 100e-12}), 2e-12);

    // the delay governs, a negative one by its size
    EXPECT_DOUBLE_EQ(step_limit({100e-12}, {50e-12, 45e-12}), 2.25e-12);
    EXPECT_DOUBLE_EQ(step_limit({100e-12}, {45e-12, 50e-12}), 2.25e-12);
    EXPECT_DOUBLE_EQ(step_limit({100e-12}, {-50e-12, 60e-12}), 2.5e-12);

    // delays shorter than 40 ps count as 40 ps
    EXPECT_DOUBLE_EQ(step_limit({100e-12}, {10e-12}), 2e-12);
    EXPECT_DOUBLE_EQ(step_limit({100e-12}, {41e-12}), 2.05e-12);

    EXPECT_THROW(step_limit({}, {50e-12}), Error);
    EXPECT_THROW(step_limit({20e-12}, {}), Error);
    EXPECT_THROW(step_limit({20e-12, 0.0}, {50e-12}), Error);
}
