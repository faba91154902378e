// ---------------------------------------------------------------------------
// test_characterise.cpp  deck engine checks and measurements
// ---------------------------------------------------------------------------
#include "characterise/function.hpp"
#include "characterise/point.hpp"
#include "characterise/shard.hpp"
#include "characterise/table.hpp"
#include "common/config.hpp"
#include "common/error.hpp"
#include "common/files.hpp"

#include <cmath>
#include <fmt/format.h>
#include <gtest/gtest.h>

using namespace dapath;
using namespace dapath::characterise;

// ---------------------------------------------------------------------------
// side states
// ---------------------------------------------------------------------------

TEST(SideStates, Nand2HasOneStatePerInput)
{
    Function nand("!(A*B)");
    auto states = sensitising_states(nand, {"A", "B"}, "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_TRUE(states[0].side.at("B"));
    EXPECT_FALSE(states[0].output_rises_with_input);
    EXPECT_EQ(sense_of(states), "negative_unate");
}

TEST(SideStates, BufferIsPositiveUnate)
{
    auto states = sensitising_states(Function("A"), {"A"}, "A");
    ASSERT_EQ(states.size(), 1u);
    EXPECT_EQ(states[0].label(), "-");
    EXPECT_EQ(sense_of(states), "positive_unate");
}

TEST(SideStates, XorEdgesFollowTheSideValue)
{
    auto states = sensitising_states(Function("(A^B)"), {"A", "B"}, "A");
    ASSERT_EQ(states.size(), 2u);
    EXPECT_FALSE(states[0].side.at("B"));
    EXPECT_TRUE(states[0].output_rises_with_input);
    EXPECT_TRUE(states[1].side.at("B"));
    EXPECT_FALSE(states[1].output_rises_with_input);
    EXPECT_EQ(sense_of(states), "non_unate");
}

TEST(SideStates, WhenPicksItsState)
{
    auto all = sensitising_states(Function("(A^B)"), {"A", "B"}, "A");
    auto chosen = states_for_when(all, "!B", "xor2 A");
    ASSERT_EQ(chosen.size(), 1u);
    EXPECT_EQ(sense_of(chosen), "positive_unate");
}

TEST(SideStates, WhenThatNoStateSatisfiesFails)
{
    auto all = sensitising_states(Function("!(A*B)"), {"A", "B"}, "A");
    EXPECT_THROW(states_for_when(all, "!B", "nand2 A"), Error);
}

TEST(SideStates, WhenNamingAnUnknownPinFails)
{
    auto all = sensitising_states(Function("!(A*B)"), {"A", "B"}, "A");
    EXPECT_THROW(states_for_when(all, "C", "nand2 A"), Error);
}

TEST(SideStates, GarbledFunctionFails)
{
    EXPECT_THROW(Function("!(A*B"), Error);
    EXPECT_THROW(Function("A + * B"), Error);
    EXPECT_THROW(Function("A").evaluate({}), Error);
}

TEST(SideStates, LibertyOperators)
{
    Function aoi("!((A1*A2)+(B1&B2)+C1)");
    EXPECT_TRUE(aoi.evaluate({{"A1", 0}, {"A2", 1}, {"B1", 1}, {"B2", 0}, {"C1", 0}}));
    EXPECT_FALSE(aoi.evaluate({{"A1", 0}, {"A2", 1}, {"B1", 1}, {"B2", 0}, {"C1", 1}}));
    Function primes("A' B");
    EXPECT_TRUE(primes.evaluate({{"A", 0}, {"B", 1}}));
    EXPECT_FALSE(primes.evaluate({{"A", 1}, {"B", 1}}));
}

// ---------------------------------------------------------------------------
// interpolation
// ---------------------------------------------------------------------------

namespace {

// corners all differ: v = 1 + 2x + 3y + 5xy on an uneven grid
const std::vector<double> kX = {0.1, 0.4, 1.0};
const std::vector<double> kY = {0.01, 0.05, 0.2, 0.3};

double plane(double x, double y) { return 1 + 2 * x + 3 * y + 5 * x * y; }

Grid plane_grid()
{
    Grid grid(kX.size(), std::vector<double>(kY.size()));
    for (size_t i = 0; i < kX.size(); ++i)
        for (size_t j = 0; j < kY.size(); ++j)
            grid[i][j] = plane(kX[i], kY[j]);
    return grid;
}

}  // namespace

TEST(Bilinear, OnTheGridReturnsTheEntry)
{
    Grid grid = plane_grid();
    EXPECT_DOUBLE_EQ(bilinear(kX, kY, grid, 0.4, 0.2), grid[1][2]);
    EXPECT_DOUBLE_EQ(bilinear(kX, kY, grid, 1.0, 0.3), grid[2][3]);
}

TEST(Bilinear, OffTheGridInBothAxes)
{
    // bilinear is exact for a + bx + cy + dxy inside each cell
    EXPECT_NEAR(bilinear(kX, kY, plane_grid(), 0.25, 0.03), plane(0.25, 0.03), 1e-12);
}

TEST(Bilinear, LastIntervalOfBothAxes)
{
    EXPECT_NEAR(bilinear(kX, kY, plane_grid(), 0.7, 0.27), plane(0.7, 0.27), 1e-12);
}

TEST(Bilinear, HandValueOnACurvedTable)
{
    // corners 1, 2, 4, 7 weighed 0.375, 0.125, 0.375, 0.125 at (0.25, 0.5)
    // of the cell give 0.375 + 0.25 + 1.5 + 0.875 = 3
    std::vector<double> x = {0, 1}, y = {0, 2};
    Grid grid = {{1, 4}, {2, 7}};
    EXPECT_DOUBLE_EQ(bilinear(x, y, grid, 0.25, 1.0), 3.0);
}

TEST(Bilinear, OutsideExtendsTheEndInterval)
{
    EXPECT_NEAR(bilinear(kX, kY, plane_grid(), 1.2, 0.35), plane(1.2, 0.35), 1e-12);
}

TEST(Bilinear, AxisOfOneValueTakesThatValueAlone)
{
    // a pulse width's table: index_1 alone, off the grid and in the last interval
    std::vector<double> x = {0.1, 0.5, 1.0}, one = {0.0};
    Grid column = {{1.0}, {3.0}, {4.0}};
    EXPECT_DOUBLE_EQ(bilinear(x, one, column, 0.3, 0.0), 2.0);
    EXPECT_DOUBLE_EQ(bilinear(x, one, column, 0.75, 7.0), 3.5);
    EXPECT_DOUBLE_EQ(bilinear(x, one, column, 1.5, 0.0), 5.0);

    // and index_2 alone
    Grid row = {{2.0, 6.0, 7.0}};
    EXPECT_DOUBLE_EQ(bilinear({0.2}, {0.1, 0.3, 0.5}, row, 9.0, 0.2), 4.0);
    EXPECT_DOUBLE_EQ(bilinear({0.2}, {0.1, 0.3, 0.5}, row, 0.2, 0.45), 6.75);
}

TEST(Bilinear, MalformedTableFails)
{
    Grid grid = plane_grid();
    grid[1].pop_back();
    EXPECT_THROW(bilinear(kX, kY, grid, 0.2, 0.02), Error);
    EXPECT_THROW(bilinear({0.1, 0.1, 1.0}, kY, plane_grid(), 0.2, 0.02), Error);
    EXPECT_THROW(bilinear({0.1}, {0.1}, {{1.0}}, 0.1, 0.1), Error);
}

// ---------------------------------------------------------------------------
// bounds
// ---------------------------------------------------------------------------

TEST(Bounds, UnseenPointJustPastFivePercent)
{
    EXPECT_TRUE(judge(104.99e-12, 100e-12).within);
    EXPECT_FALSE(judge(105.01e-12, 100e-12).within);
    EXPECT_FALSE(judge(94.99e-12, 100e-12).within);
}

TEST(Bounds, UnseenPointJustPastTwoPicoseconds)
{
    // 2 ps is larger than 5% below 40 ps
    EXPECT_TRUE(judge(21.99e-12, 20e-12).within);
    EXPECT_FALSE(judge(22.01e-12, 20e-12).within);
}

TEST(Bounds, HalvingJustPastTheLimits)
{
    EXPECT_TRUE(halving_agrees(100.49e-12, 100e-12));
    EXPECT_FALSE(halving_agrees(100.51e-12, 100e-12));
    EXPECT_TRUE(halving_agrees(10.19e-12, 10e-12));
    EXPECT_FALSE(halving_agrees(10.21e-12, 10e-12));
    EXPECT_FALSE(halving_agrees(NAN, 10e-12));
}

TEST(Bounds, JudgeRefusesNan)
{
    EXPECT_THROW(judge(NAN, 1e-12), Error);
}

// ---------------------------------------------------------------------------
// unseen points
// ---------------------------------------------------------------------------

TEST(UnseenPoints, OffTheGridAndFirstInTheLastInterval)
{
    std::vector<double> x = {0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074};
    std::vector<double> y = {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3};
    auto points = unseen_points(x, y, 5, 7);
    ASSERT_EQ(points.size(), 5u);
    EXPECT_GT(points[0].first, x[5]);
    EXPECT_LT(points[0].first, x[6]);
    EXPECT_GT(points[0].second, y[5]);
    EXPECT_LT(points[0].second, y[6]);
    for (const auto& [px, py] : points) {
        for (double grid : x)
            EXPECT_GT(std::fabs(px - grid), 1e-9);
        for (double grid : y)
            EXPECT_GT(std::fabs(py - grid), 1e-9);
    }
    EXPECT_EQ(points, unseen_points(x, y, 5, 7));
    EXPECT_NE(points, unseen_points(x, y, 5, 8));
}

TEST(UnseenPoints, AxisOfOneValueGivesThatValue)
{
    std::vector<double> x = {0.0186, 0.5164, 1.263, 2.5074};
    auto points = unseen_points(x, {0.0}, 5, 7);
    ASSERT_EQ(points.size(), 5u);
    EXPECT_GT(points[0].first, x[2]);
    for (const auto& [px, py] : points) {
        EXPECT_EQ(py, 0.0);
        for (double grid : x)
            EXPECT_GT(std::fabs(px - grid), 1e-9);
    }
    EXPECT_THROW(unseen_points({0.1}, {0.0}, 5, 7), Error);
    EXPECT_THROW(unseen_points({}, {0.0, 1.0}, 5, 7), Error);
}

TEST(Refinement, AxisOfOneValueTakesNoPointAndTheOtherSplits)
{
    // 100 ps + 100 ps x^2 along x: the centre misses by 25 ps
    std::vector<double> xs = {0.0, 1.0}, ys = {0.0};
    auto value = [](double x, double) { return 100e-12 + 100e-12 * x * x; };
    std::vector<std::pair<double, double>> simulated;
    nlohmann::json misses = refine_grid(
        xs, ys, [&](double x, double y, const std::string&) { simulated.emplace_back(x, y); },
        [&](const std::function<void(const TableValue&)>& visit) { visit(value); });
    EXPECT_TRUE(misses.empty());
    EXPECT_EQ(ys, std::vector<double>{0.0});
    ASSERT_GE(xs.size(), 3u);
    EXPECT_DOUBLE_EQ(xs[1], 0.25);
    for (const auto& [x, y] : simulated)
        EXPECT_EQ(y, 0.0);

    // a grid of one point refuses
    std::vector<double> one_x = {0.5}, one_y = {0.0};
    EXPECT_THROW(refine_grid(one_x, one_y, [](double, double, const std::string&) {},
                             [&](const std::function<void(const TableValue&)>& visit) { visit(value); }),
                 Error);
}

// ---------------------------------------------------------------------------
// result lines
// ---------------------------------------------------------------------------

namespace {

PointRequest request()
{
    PointRequest r;
    r.tag = "typ/inv/A/-/grid/1";
    r.input_node = "A";
    r.output_node = "Y";
    r.slew = 18.6e-12;
    r.load = 10e-15;
    r.output_rises_first = false;
    return r;
}

// d0 s0 d1 s1 q0 q1 c0 c1 vs tk e0 e1 window0 window1
std::string line(const std::string& supply = "1.2", const std::string& temperature = "25",
                 const std::string& delay = "3.9e-11")
{
    return "@@P typ/inv/A/-/grid/1 " + delay + " 2.1e-11 4.5e-11 2.8e-11 1e-16 -1.6e-14 -4.5e-15 4.5e-15 " + supply +
           " " + temperature + " 0.001 1.199 1e-9 2e-9";
}

}  // namespace

TEST(ResultLine, ReadsAGoodLine)
{
    Conditions conditions{1.2, 25};
    PointRequest asked = request();
    asked.quiet_supply = std::array<double, 2>{-4e-11, -5e-11};
    PointResult result = read_point({"@@other", line()}, asked, Thresholds{}, conditions);
    EXPECT_DOUBLE_EQ(result.delay[0], 3.9e-11);
    EXPECT_DOUBLE_EQ(result.slew[1], 2.8e-11);
    EXPECT_TRUE(result.settled);
    // hand values: the 31 ps ramp crosses 50% 15.5 ps after its start, so
    // the rising edge's 1 ns window holds 15.5 ps of the input-low current
    // and the rest of the input-high current, and the falling edge's 2 ns
    // window the other way round; the output rises on edge 1, so the load's
    // charge comes off that edge, C VDD times the 1.199 V reached
    double load = 10e-15 * 1.2 * 1.199;
    EXPECT_NEAR(result.internal_energy[0], -1e-16 * 1.2 - (4e-11 * 15.5e-12 + 5e-11 * 984.5e-12) * 1.2, 1e-22);
    EXPECT_NEAR(result.internal_energy[1], 1.6e-14 * 1.2 - (5e-11 * 15.5e-12 + 4e-11 * 1984.5e-12) * 1.2 - load,
                1e-22);
    EXPECT_NEAR(result.input_capacitance[0], 4.5e-15 / 1.2, 1e-21);

    // without the quiet currents no energy is measured
    PointResult bare = read_point({line()}, request(), Thresholds{}, conditions);
    EXPECT_TRUE(std::isnan(bare.internal_energy[0]) && std::isnan(bare.internal_energy[1]));
}

TEST(ResultLine, MissingLineFails)
{
    EXPECT_THROW(read_point({"@@P other 1 2 3"}, request(), Thresholds{}, {1.2, 25}), Error);
}

TEST(ResultLine, FailedMeasurementFails)
{
    // a failed meas leaves its field empty, so the line is short
    std::string text = line();
    text.replace(text.find("3.9e-11"), 8, "");
    EXPECT_THROW(read_point({text}, request(), Thresholds{}, {1.2, 25}), Error);
}

TEST(ResultLine, NonNumericValueFails)
{
    EXPECT_THROW(read_point({line("1.2", "25", "nan")}, request(), Thresholds{}, {1.2, 25}), Error);
    EXPECT_THROW(read_point({line("1.2", "25", "3.9e-11x")}, request(), Thresholds{}, {1.2, 25}), Error);
}

TEST(ResultLine, WrongSupplyFails)
{
    EXPECT_THROW(read_point({line("1.08")}, request(), Thresholds{}, {1.2, 25}), Error);
}

TEST(ResultLine, WrongTemperatureFails)
{
    // the temperature that `reset` restores when option temp is lost
    EXPECT_THROW(read_point({line("1.08", "27")}, request(), Thresholds{}, {1.08, 125}), Error);
    EXPECT_NO_THROW(read_point({line("1.08", "125")}, request(), Thresholds{}, {1.08, 125}));
}

TEST(ResultLine, UnsettledOutputIsFlagged)
{
    std::string text = line();
    text.replace(text.find(" 1.199 "), 7, " 1.100 ");
    PointResult result = read_point({text}, request(), Thresholds{}, {1.2, 25});
    EXPECT_FALSE(result.settled);
}

TEST(ResultLine, SettlingJustPastTwoPercent)
{
    // 2% of 1.2 V is 24 mV below the rail
    std::string at_limit = line(), past_limit = line();
    at_limit.replace(at_limit.find(" 1.199 "), 7, " 1.1761 ");
    past_limit.replace(past_limit.find(" 1.199 "), 7, " 1.1759 ");
    EXPECT_TRUE(read_point({at_limit}, request(), Thresholds{}, {1.2, 25}).settled);
    EXPECT_FALSE(read_point({past_limit}, request(), Thresholds{}, {1.2, 25}).settled);
}

TEST(ResultLine, RampSpansTheSlewThresholds)
{
    Thresholds thresholds;
    EXPECT_NEAR(ramp_time(18.6e-12, thresholds), 31e-12, 1e-18);
    thresholds.slew_upper_rise = 0.2;
    EXPECT_THROW(ramp_time(18.6e-12, thresholds), Error);
}

// ---------------------------------------------------------------------------
// run names
// ---------------------------------------------------------------------------

TEST(RunName, TimeAndDescription)
{
    std::string name = run_name();
    ASSERT_GT(name.size(), 18u);
    EXPECT_EQ(name[8], 'T');
    EXPECT_EQ(name[15], 'Z');
    EXPECT_EQ(name[16], '-');
    EXPECT_EQ(name, run_name());
}

// ---------------------------------------------------------------------------
// slowest side state
// ---------------------------------------------------------------------------

TEST(FarthestValue, PicksTheLargerMagnitudeInEitherOrderAndSign)
{
    EXPECT_EQ(farthest({3.9, -4.2}), 1u);
    EXPECT_EQ(farthest({-4.2, 3.9}), 0u);
    EXPECT_EQ(farthest({-1.0, 2.0}), 1u);
    EXPECT_EQ(farthest({2.0, -1.0}), 0u);
    EXPECT_EQ(farthest({-2.0, 2.0}), 0u);
    EXPECT_THROW(farthest({}), Error);
    EXPECT_THROW(farthest({1.0, std::nan("")}), Error);
}

TEST(SlowestState, PicksTheLargerInEitherOrder)
{
    EXPECT_EQ(slowest({60e-12, 75e-12}), 1u);
    EXPECT_EQ(slowest({75e-12, 60e-12}), 0u);
    EXPECT_EQ(slowest({60e-12, 75e-12, 70e-12}), 1u);
    EXPECT_EQ(slowest({-5e-12, -2e-12}), 1u);
}

TEST(SlowestState, EmptyOrNanFails)
{
    EXPECT_THROW(slowest({}), Error);
    EXPECT_THROW(slowest({1e-12, NAN}), Error);
}
