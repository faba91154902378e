// ---------------------------------------------------------------------------
// test_point.cpp  point commands under a ramp and a shaped input
// ---------------------------------------------------------------------------
#include "characterise/point.hpp"
#include "common/numbers.hpp"
#include "helpers.hpp"
#include "spice/waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <fmt/format.h>
#include <limits>
#include <set>

using namespace dapath;
using namespace dapath::characterise;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

using Pwl = std::vector<std::pair<double, double>>;

const double kNaN = std::numeric_limits<double>::quiet_NaN();
const Conditions kTypical{1.2, 25};
const Conditions kSlow{1.08, 125};
const Thresholds kUneven{0.5, 0.5, 0.5, 0.5, 0.3, 0.7, 0.25, 0.75, 0.8};

PointRequest nand_request()
{
    PointRequest request;
    request.tag = "typ_1p20V_25C/sg13g2_nand2_1/A/B=1/grid/0.0186ns/0.01pF";
    request.input_node = "A";
    request.output_node = "Y";
    request.slew = 18.6e-12;
    request.load = 10e-15;
    request.output_rises_first = false;
    request.timing = {0.5e-12, 400e-12, 350e-12};
    return request;
}

PointRequest buffer_request()
{
    PointRequest request;
    request.tag = "slow_1p08V_125C/sg13g2_buf_8/A/-/grid/0.2ns/0.6pF";
    request.input_node = "A";
    request.output_node = "X";
    request.slew = 0.2e-9;
    request.load = 0.6e-12;
    request.output_rises_first = true;
    request.timing = {2e-12, 1.5e-9, 1.25e-9};
    return request;
}

// Straight to 60% of the swing, then an exponential tail of the same slope
double tail_time(double share) { return share <= 0.6 ? share : 0.6 - 0.4 * std::log((1.0 - share) / 0.4); }

// tailed edge normalised at the rising thresholds, which lie on its points
spice::Waveform tailed(const Thresholds& thresholds)
{
    std::set<double> shares = {0.98, 0.99, 0.995, thresholds.slew_lower_rise, thresholds.slew_upper_rise,
                               thresholds.input_rise};
    for (int index = 0; index < 20; ++index)
        shares.insert(index / 20.0);
    const double origin = tail_time(thresholds.input_rise);
    const double window = tail_time(thresholds.slew_upper_rise) - tail_time(thresholds.slew_lower_rise);

    spice::Waveform waveform;
    for (double share : shares) {
        waveform.shares.push_back(share);
        waveform.times.push_back((tail_time(share) - origin) / window);
    }
    spice::validate(waveform, thresholds);
    return waveform;
}

InputShape shape_of(const spice::Waveform& waveform, const Thresholds& thresholds)
{
    InputShape shape;
    shape.thresholds = thresholds;
    for (size_t index = 0; index < waveform.times.size(); ++index)
        shape.points.emplace_back(waveform.times[index], waveform.shares[index]);
    return shape;
}

// points of one edge's `alter @VIN[pwl]` command, the rising input's
// transient first
Pwl pwl_of(const std::vector<std::string>& commands, bool rising)
{
    std::vector<std::string> sources;
    for (const auto& command : commands)
        if (command.rfind("alter @VIN[pwl] = [ ", 0) == 0)
            sources.push_back(command);
    if (sources.size() != 2)
        throw Error(fmt::format("{} PWL commands in a point", sources.size()));
    const std::string& command = sources[rising ? 0 : 1];
    const size_t open = command.find("= [");
    const size_t close = command.rfind(']');
    if (open == std::string::npos || close < open)
        throw Error("not a PWL command: " + command);
    std::vector<double> values = parse_numbers(command.substr(open + 3, close - open - 3), "pwl");
    if (values.size() % 2 != 0)
        throw Error("odd number of PWL values");
    Pwl pwl;
    for (size_t index = 0; index < values.size(); index += 2)
        pwl.emplace_back(values[index], values[index + 1]);
    return pwl;
}

// first crossing of a level in one direction, by linear interpolation
double crossing(const Pwl& pwl, double volts, bool rising)
{
    for (size_t index = 1; index < pwl.size(); ++index) {
        const auto [before_time, before] = pwl[index - 1];
        const auto [after_time, after] = pwl[index];
        const bool crosses = rising ? before < volts && after >= volts : before > volts && after <= volts;
        if (crosses)
            return before_time + (volts - before) / (after - before) * (after_time - before_time);
    }
    throw Error("PWL never crosses the level");
}

}  // namespace

// ---------------------------------------------------------------------------
// straight ramp
// ---------------------------------------------------------------------------

TEST(PointCommands, RampCommandsAreUnchanged)
{
    // The library of record and the replayed recordings were made with these
    // commands, so they must not move by a byte. Each edge is a transient of
    // its own from the DC point of the level before it.
    const std::vector<std::string> nand = {
        "unset d0v s0v q0v c0v vsv tkv e0v",
        "alter @VIN[pwl] = [ 0 0 1.000000e-11 0 4.100000e-11 1.200000e+00 ]",
        "alter CL = 1.000000e-14",
        "tran 5.000000e-13 4.105000e-10 0 5.000000e-13",
        "meas tran d0 trig v(A) val=6.000000e-01 rise=1 targ v(Y) val=6.000000e-01 fall=1",
        "meas tran s0 trig v(Y) val=9.600000e-01 fall=1 targ v(Y) val=2.400000e-01 fall=1",
        "meas tran a0 find v(qsup) at=1.000000e-11",
        "meas tran b0 find v(qsup) at=4.100000e-10",
        "meas tran r0 integ v(qsup) from=1.000000e-11 to=4.100000e-10",
        "let q0 = -(1.000000e-09 * (b0 - a0) + r0 / 1.000000e+06)",
        "meas tran c0 integ i(VIN) from=1.000000e-11 to=4.100000e-10",
        "meas tran vs find v(VDD) at=1.000000e-11",
        "meas tran tk find v(tk) at=1.000000e-11",
        "meas tran e0 find v(Y) at=4.100000e-10",
        "set d0v = $&d0",
        "set s0v = $&s0",
        "set q0v = $&q0",
        "set c0v = $&c0",
        "set vsv = $&vs",
        "set tkv = $&tk",
        "set e0v = $&e0",
        "destroy all",
        "alter @VIN[pwl] = [ 0 1.200000e+00 1.000000e-11 1.200000e+00 4.100000e-11 0 ]",
        "tran 5.000000e-13 3.605000e-10 0 5.000000e-13",
        "meas tran d1 trig v(A) val=6.000000e-01 fall=1 targ v(Y) val=6.000000e-01 rise=1",
        "meas tran s1 trig v(Y) val=2.400000e-01 rise=1 targ v(Y) val=9.600000e-01 rise=1",
        "meas tran a1 find v(qsup) at=1.000000e-11",
        "meas tran b1 find v(qsup) at=3.600000e-10",
        "meas tran r1 integ v(qsup) from=1.000000e-11 to=3.600000e-10",
        "let q1 = -(1.000000e-09 * (b1 - a1) + r1 / 1.000000e+06)",
        "meas tran c1 integ i(VIN) from=1.000000e-11 to=3.600000e-10",
        "meas tran e1 find v(Y) at=3.600000e-10",
        "echo @@P typ_1p20V_25C/sg13g2_nand2_1/A/B=1/grid/0.0186ns/0.01pF $d0v $s0v $&d1 $&s1 $q0v $&q1 $c0v "
        "$&c1 $vsv $tkv $e0v $&e1 4.000000e-10 3.500000e-10",
        "destroy all",
    };
    EXPECT_EQ(point_commands(nand_request(), Thresholds{}, kTypical), nand);

    const Thresholds derated{0.5, 0.5, 0.5, 0.5, 0.3, 0.7, 0.3, 0.7, 0.8};
    const std::vector<std::string> buffer = {
        "unset d0v s0v q0v c0v vsv tkv e0v",
        "alter @VIN[pwl] = [ 0 0 1.000000e-11 0 4.100000e-10 1.080000e+00 ]",
        "alter CL = 6.000000e-13",
        "tran 2.000000e-12 1.512000e-09 0 2.000000e-12",
        "meas tran d0 trig v(A) val=5.400000e-01 rise=1 targ v(X) val=5.400000e-01 rise=1",
        "meas tran s0 trig v(X) val=3.240000e-01 rise=1 targ v(X) val=7.560000e-01 rise=1",
        "meas tran a0 find v(qsup) at=1.000000e-11",
        "meas tran b0 find v(qsup) at=1.510000e-09",
        "meas tran r0 integ v(qsup) from=1.000000e-11 to=1.510000e-09",
        "let q0 = -(1.000000e-09 * (b0 - a0) + r0 / 1.000000e+06)",
        "meas tran c0 integ i(VIN) from=1.000000e-11 to=1.510000e-09",
        "meas tran vs find v(VDD) at=1.000000e-11",
        "meas tran tk find v(tk) at=1.000000e-11",
        "meas tran e0 find v(X) at=1.510000e-09",
        "set d0v = $&d0",
        "set s0v = $&s0",
        "set q0v = $&q0",
        "set c0v = $&c0",
        "set vsv = $&vs",
        "set tkv = $&tk",
        "set e0v = $&e0",
        "destroy all",
        "alter @VIN[pwl] = [ 0 1.080000e+00 1.000000e-11 1.080000e+00 4.100000e-10 0 ]",
        "tran 2.000000e-12 1.262000e-09 0 2.000000e-12",
        "meas tran d1 trig v(A) val=5.400000e-01 fall=1 targ v(X) val=5.400000e-01 fall=1",
        "meas tran s1 trig v(X) val=7.560000e-01 fall=1 targ v(X) val=3.240000e-01 fall=1",
        "meas tran a1 find v(qsup) at=1.000000e-11",
        "meas tran b1 find v(qsup) at=1.260000e-09",
        "meas tran r1 integ v(qsup) from=1.000000e-11 to=1.260000e-09",
        "let q1 = -(1.000000e-09 * (b1 - a1) + r1 / 1.000000e+06)",
        "meas tran c1 integ i(VIN) from=1.000000e-11 to=1.260000e-09",
        "meas tran e1 find v(X) at=1.260000e-09",
        "echo @@P slow_1p08V_125C/sg13g2_buf_8/A/-/grid/0.2ns/0.6pF $d0v $s0v $&d1 $&s1 $q0v $&q1 $c0v $&c1 "
        "$vsv $tkv $e0v $&e1 1.500000e-09 1.250000e-09",
        "destroy all",
    };
    EXPECT_EQ(point_commands(buffer_request(), derated, kSlow), buffer);
}

TEST(PointCommands, RampWindowShorterThanTheRampIsRefused)
{
    PointRequest request = nand_request();
    const double ramp = ramp_time(request.slew, Thresholds{});
    EXPECT_DOUBLE_EQ(edge_time(request, Thresholds{}, true), ramp);
    EXPECT_DOUBLE_EQ(edge_time(request, Thresholds{}, false), ramp);

    request.timing.settle_rise = ramp * (1 - 1e-9);
    std::string rising = error_of([&] { point_commands(request, Thresholds{}, kTypical); });
    EXPECT_TRUE(contains(rising, "rising window")) << rising;
    EXPECT_TRUE(contains(rising, nand_request().tag)) << rising;
    request.timing.settle_rise = ramp * (1 + 1e-9);
    EXPECT_EQ(error_of([&] { point_commands(request, Thresholds{}, kTypical); }), "no error");

    request.timing.settle_fall = ramp * (1 - 1e-9);
    std::string falling = error_of([&] { point_commands(request, Thresholds{}, kTypical); });
    EXPECT_TRUE(contains(falling, "falling window")) << falling;

    request.timing.settle_fall = kNaN;
    EXPECT_THROW(point_commands(request, Thresholds{}, kTypical), Error);
}

// ---------------------------------------------------------------------------
// shaped input
// ---------------------------------------------------------------------------

TEST(PointCommands, ShapedEdgesSpanTheSlewBetweenThresholds)
{
    for (const Thresholds& thresholds : {Thresholds{}, kUneven}) {
        PointRequest request = nand_request();
        request.slew = 50e-12;
        request.shape = shape_of(tailed(thresholds), thresholds);
        const auto commands = point_commands(request, thresholds, kTypical);
        const Pwl up = pwl_of(commands, true);
        const Pwl down = pwl_of(commands, false);
        const double vdd = kTypical.vdd;
        const double derate = thresholds.slew_derate;

        const double rising = crossing(up, thresholds.slew_upper_rise * vdd, true) -
                              crossing(up, thresholds.slew_lower_rise * vdd, true);
        const double falling = crossing(down, thresholds.slew_lower_fall * vdd, false) -
                               crossing(down, thresholds.slew_upper_fall * vdd, false);
        EXPECT_NEAR(rising / derate, request.slew, 1e-17) << derate;
        EXPECT_NEAR(falling / derate, request.slew, 1e-17) << derate;

        // each edge holds its level from the DC point, starts at 10 ps and
        // ends on the other rail
        EXPECT_EQ(up.front(), std::make_pair(0.0, 0.0));
        EXPECT_NEAR(up[1].first, 10e-12, 1e-21);
        EXPECT_EQ(up[1].second, 0.0);
        EXPECT_NEAR(up.back().second, vdd, 1e-12);
        EXPECT_NEAR(up.back().first, 10e-12 + edge_time(request, thresholds, true), 1e-19);
        EXPECT_EQ(down.front(), std::make_pair(0.0, vdd));
        EXPECT_NEAR(crossing(down, vdd * (1 - 1e-9), false), 10e-12, 1e-15);
        EXPECT_EQ(down.back().second, 0.0);
        EXPECT_NEAR(down.back().first, 10e-12 + edge_time(request, thresholds, false), 1e-19);

        // the leakage splits each window where the input crosses its threshold
        EXPECT_NEAR(input_crossing(request, thresholds, vdd, true), crossing(up, thresholds.input_rise * vdd, true),
                    1e-18);
        EXPECT_NEAR(input_crossing(request, thresholds, vdd, false),
                    crossing(down, thresholds.input_fall * vdd, false), 1e-18);
    }
}

TEST(PointCommands, ShapedEdgeIsTheStretchedWaveform)
{
    for (const Thresholds& thresholds : {Thresholds{}, kUneven}) {
        const spice::Waveform waveform = tailed(thresholds);
        const InputShape shape = shape_of(waveform, thresholds);
        for (bool rising : {true, false}) {
            const Pwl stretched = spice::stretch(waveform, 37e-12, 0.4e-9, 1.2, rising, thresholds);
            const Pwl edge = shaped_edge(shape, 37e-12, 0.4e-9, 1.2, rising, thresholds);
            ASSERT_EQ(edge.size(), stretched.size());
            for (size_t index = 0; index < edge.size(); ++index) {
                EXPECT_NEAR(edge[index].first, stretched[index].first, 1e-22) << index;
                EXPECT_DOUBLE_EQ(edge[index].second, stretched[index].second) << index;
            }
        }
    }
}

TEST(PointCommands, ShapeChangesOnlyTheSource)
{
    // The delay is still taken from the input's own threshold crossing,
    // which a tailed edge passes before the middle of its run.
    PointRequest request = nand_request();
    const auto ramp = point_commands(request, Thresholds{}, kTypical);
    request.shape = shape_of(tailed(Thresholds{}), Thresholds{});
    const auto shaped = point_commands(request, Thresholds{}, kTypical);

    ASSERT_EQ(shaped.size(), ramp.size());
    size_t sources = 0;
    for (size_t index = 0; index < ramp.size(); ++index) {
        if (ramp[index].rfind("alter @VIN[pwl]", 0) == 0) {
            EXPECT_NE(shaped[index], ramp[index]);
            ++sources;
        } else {
            EXPECT_EQ(shaped[index], ramp[index]);
        }
    }
    EXPECT_EQ(sources, 2u);

    const Pwl pwl = pwl_of(shaped, true);
    const double middle = crossing(pwl, 0.6, true) - 10e-12;
    EXPECT_LT(middle, 0.4 * edge_time(request, Thresholds{}, true));
}

TEST(PointCommands, StraightRampShapeGivesTheRamp)
{
    PointRequest request = nand_request();
    const double ramp = ramp_time(request.slew, Thresholds{});
    request.shape = shape_of(spice::straight_ramp(Thresholds{}), Thresholds{});
    EXPECT_NEAR(edge_time(request, Thresholds{}, true), ramp, 1e-12 * ramp);
    EXPECT_NEAR(edge_time(request, Thresholds{}, false), ramp, 1e-12 * ramp);

    const auto commands = point_commands(request, Thresholds{}, kTypical);
    for (bool rising : {true, false}) {
        const Pwl pwl = pwl_of(commands, rising);
        ASSERT_EQ(pwl.size(), 22u);
        for (const auto& [time, volts] : pwl) {
            const double share = time <= 10e-12 ? 0.0 : std::min(1.0, (time - 10e-12) / ramp);
            EXPECT_NEAR(volts, 1.2 * (rising ? share : 1.0 - share), 1e-9) << time;
        }
        EXPECT_NEAR(pwl.back().first, 10e-12 + ramp, 1e-21);
    }
    EXPECT_NEAR(input_crossing(request, Thresholds{}, 1.2, true), 10e-12 + 0.5 * ramp, 1e-21);
}

TEST(PointCommands, WindowShorterThanTheShapedEdgeIsRefused)
{
    PointRequest request = nand_request();
    request.slew = 50e-12;
    request.shape = shape_of(tailed(kUneven), kUneven);
    const double ramp = ramp_time(request.slew, kUneven);
    const double rise_edge = edge_time(request, kUneven, true);
    const double fall_edge = edge_time(request, kUneven, false);
    EXPECT_GT(rise_edge, 1.5 * ramp);
    EXPECT_GT(fall_edge, 1.5 * ramp);
    EXPECT_NE(rise_edge, fall_edge);

    auto failure = [&](double settle_rise, double settle_fall) {
        PointRequest sized = request;
        sized.timing.settle_rise = settle_rise;
        sized.timing.settle_fall = settle_fall;
        return error_of([&] { point_commands(sized, kUneven, kTypical); });
    };

    // just short, longer than the ramp but short of the tails, and exact
    EXPECT_TRUE(contains(failure(rise_edge * (1 - 1e-9), fall_edge), "rising window")) << rise_edge;
    EXPECT_TRUE(contains(failure(0.5 * (ramp + rise_edge), 1e-9), "rising window"));
    EXPECT_TRUE(contains(failure(rise_edge, fall_edge * (1 - 1e-9)), "falling window"));
    EXPECT_TRUE(contains(failure(1e-9, 0.5 * (ramp + fall_edge)), "falling window"));
    EXPECT_EQ(failure(rise_edge, fall_edge), "no error");

    // exact windows hold each edge without a step back in time
    request.timing.settle_rise = rise_edge;
    request.timing.settle_fall = fall_edge;
    const auto commands = point_commands(request, kUneven, kTypical);
    for (bool rising : {true, false}) {
        const Pwl pwl = pwl_of(commands, rising);
        for (size_t index = 1; index < pwl.size(); ++index)
            EXPECT_GE(pwl[index].first, pwl[index - 1].first) << index;
    }
}

TEST(PointCommands, GarbledShapeIsRefused)
{
    const InputShape good = shape_of(tailed(Thresholds{}), Thresholds{});
    auto failure = [](const InputShape& shape, double slew = 50e-12) {
        PointRequest request = nand_request();
        request.slew = slew;
        request.shape = shape;
        return error_of([&] { point_commands(request, Thresholds{}, kTypical); });
    };
    auto changed = [&](size_t index, double time, double share) {
        InputShape shape = good;
        shape.points.at(index) = {time, share};
        return failure(shape);
    };
    ASSERT_EQ(failure(good), "no error");

    // form
    const auto& [time_4, share_4] = good.points[4];
    const auto& [time_5, share_5] = good.points[5];
    EXPECT_TRUE(contains(failure(InputShape{{}, Thresholds{}}), "has 0 points"));
    EXPECT_TRUE(contains(failure(InputShape{{{0.0, 0.0}}, Thresholds{}}), "has 1 points"));
    EXPECT_TRUE(contains(changed(4, kNaN, share_4), "point 5 is not finite"));
    EXPECT_TRUE(contains(changed(4, time_4, INFINITY), "point 5 is not finite"));
    EXPECT_TRUE(contains(changed(5, time_4, share_5), "times do not rise strictly at point 6"));
    EXPECT_TRUE(contains(changed(5, good.points[3].first, share_5), "times do not rise strictly at point 6"));
    EXPECT_TRUE(contains(changed(5, time_5, share_4), "shares do not rise strictly at point 6"));

    // range and thresholds
    EXPECT_TRUE(contains(changed(0, good.points[0].first, -0.01), "outside 0 to 1"));
    EXPECT_TRUE(contains(changed(good.points.size() - 1, good.points.back().first, 1.01), "outside 0 to 1"));
    InputShape late = good;
    late.points.erase(late.points.begin(), late.points.begin() + 3);
    ASSERT_EQ(late.points.front().second, 0.15);
    EXPECT_EQ(failure(late), "no error");
    late.points.erase(late.points.begin());
    EXPECT_TRUE(contains(failure(late), "misses the rising slew thresholds")) << failure(late);

    InputShape early = good;
    while (early.points.back().second > 0.8)
        early.points.pop_back();
    EXPECT_EQ(failure(early), "no error");
    early.points.pop_back();
    EXPECT_TRUE(contains(failure(early), "misses the rising slew thresholds")) << failure(early);

    // The falling edge needs its own thresholds inside the shape.
    Thresholds wide;
    wide.slew_lower_fall = 0.1;
    InputShape short_fall = shape_of(tailed(Thresholds{}), wide);
    while (short_fall.points.back().second > 0.85)
        short_fall.points.pop_back();
    PointRequest request = nand_request();
    request.shape = short_fall;
    std::string falling = error_of([&] { point_commands(request, wide, kTypical); });
    EXPECT_TRUE(contains(falling, "misses the falling slew thresholds")) << falling;

    // normalised at other thresholds, either way round
    InputShape derated = good;
    derated.thresholds.slew_derate = 0.999;
    EXPECT_TRUE(contains(failure(derated), "other thresholds")) << failure(derated);
    InputShape shifted = good;
    shifted.thresholds.input_rise = 0.51;
    EXPECT_TRUE(contains(failure(shifted), "other thresholds"));
    PointRequest plain = nand_request();
    plain.shape = good;
    EXPECT_TRUE(contains(error_of([&] { point_commands(plain, kUneven, kTypical); }), "other thresholds"));

    // slew
    EXPECT_TRUE(contains(failure(good, 0.0), "slew 0 is not a positive number"));
    EXPECT_TRUE(contains(failure(good, -1e-12), "is not a positive number"));
    EXPECT_TRUE(contains(failure(good, kNaN), "is not a positive number"));
}
