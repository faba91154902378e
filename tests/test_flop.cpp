// ---------------------------------------------------------------------------
// test_flop.cpp  flip-flop logic, sequences, searches and shards on stand-ins
// ---------------------------------------------------------------------------
#include "characterise/constraint.hpp"
#include "characterise/flop.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/search.hpp"
#include "characterise/shard.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "replay.hpp"
#include "spice/netlist.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <unistd.h>

using namespace dapath;
using namespace dapath::characterise;
using namespace dapath::test_helpers;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 1.2;

const FlopPins kPins = {"CLK", "D", "RESET_B", "Q", "Q_N"};

FlopState state_of(bool clock, bool data, bool clear, bool q)
{
    FlopState state;
    state.inputs = {{"CLK", clock}, {"D", data}, {"RESET_B", clear}};
    state.q = q;
    return state;
}

std::vector<FlopState> every_state(const FlopLogic& logic) { return logic.states_for("1"); }

}  // namespace

// ---------------------------------------------------------------------------
// logic
// ---------------------------------------------------------------------------

TEST(FlopLogic, ClearHoldsAndRisingClockCaptures)
{
    FlopLogic logic(kPins);
    FlopState start = logic.start();
    EXPECT_EQ(start, state_of(false, false, false, false));

    FlopState released = logic.apply(logic.apply(start, "D", true), "RESET_B", true);
    EXPECT_FALSE(released.q);
    FlopState captured = logic.apply(released, "CLK", true);
    EXPECT_TRUE(captured.q);
    EXPECT_TRUE(logic.apply(captured, "D", false).q) << "data moves while the clock is high";
    EXPECT_TRUE(logic.apply(logic.apply(captured, "CLK", false), "D", false).q) << "falling clock";
    EXPECT_FALSE(logic.apply(captured, "RESET_B", false).q) << "clear";

    // the clear released while the clock is high stores nothing
    FlopState cleared = logic.apply(captured, "RESET_B", false);
    EXPECT_FALSE(logic.apply(cleared, "RESET_B", true).q);
}

TEST(FlopLogic, EveryHeldStateIsReachedFromEveryOther)
{
    FlopLogic logic(kPins);
    std::vector<FlopState> states = every_state(logic);
    EXPECT_EQ(states.size(), 12u) << "eight with the clear released, four held clear";
    for (const auto& from : states)
        for (const auto& to : states) {
            FlopState walked = from;
            for (const auto& [pin, level] : logic.path(from, to))
                walked = logic.apply(walked, pin, level);
            EXPECT_EQ(walked, to) << logic.label(from) << " to " << logic.label(to);
        }
}

TEST(FlopLogic, StoredOneUnderClearIsRefused)
{
    FlopLogic logic(kPins);
    EXPECT_THROW(logic.path(logic.start(), state_of(false, true, false, true)), Error);
    EXPECT_TRUE(logic.states_for("!RESET_B & Q").empty());
    EXPECT_THROW(FlopLogic({"CLK", "D", "", "Q", "Q_N"}), Error);
    EXPECT_THROW(FlopLogic({"CLK", "CLK", "RESET_B", "Q", "Q_N"}), Error);
}

TEST(FlopLogic, EachKitLeakageStateIsOneState)
{
    FlopLogic logic(kPins);
    std::set<std::string> labels;
    for (const char* when :
         {"!CLK&!D&!RESET_B&!Q&Q_N", "!CLK&D&!RESET_B&!Q&Q_N", "CLK&!D&!RESET_B&!Q&Q_N", "CLK&D&!RESET_B&!Q&Q_N",
          "!CLK&!D&RESET_B&Q&!Q_N", "!CLK&!D&RESET_B&!Q*Q_N", "!CLK&D&RESET_B&Q&!Q_N", "!CLK&D&RESET_B&!Q*Q_N",
          "CLK&!D&RESET_B&Q*!Q_N", "CLK&!D&RESET_B&!Q&Q_N", "CLK&D&RESET_B&Q&!Q_N", "CLK&D&RESET_B&!Q&Q_N"}) {
        auto states = logic.states_for(when);
        ASSERT_EQ(states.size(), 1u) << when;
        labels.insert(logic.label(states[0]));
    }
    EXPECT_EQ(labels.size(), 12u);
    EXPECT_EQ(logic.label(logic.states_for("CLK&!D&RESET_B&Q*!Q_N")[0]), "CLK=1.D=0.RESET_B=1.Q=1");
    EXPECT_THROW(logic.states_for("CLK&(D"), Error);
}

TEST(FlopLogic, EdgesThatSwitchTheOutputs)
{
    FlopLogic logic(kPins);
    auto clock = switching_events(logic, "CLK");
    ASSERT_EQ(clock.size(), 2u);
    EXPECT_EQ(logic.label(clock[0].before), "CLK=0.D=0.RESET_B=1.Q=1");
    EXPECT_EQ(logic.label(clock[1].before), "CLK=0.D=1.RESET_B=1.Q=0");
    EXPECT_TRUE(clock[0].rising && clock[1].rising);

    auto clear = switching_events(logic, "RESET_B");
    ASSERT_EQ(clear.size(), 4u);
    for (const auto& event : clear) {
        EXPECT_FALSE(event.rising);
        EXPECT_TRUE(event.before.q);
    }
    EXPECT_TRUE(switching_events(logic, "D").empty());
}

TEST(FlopLogic, KitCellNodes)
{
    auto nodes = spice::read_subckt_nodes(kit::cell_netlist(), "sg13g2_dfrbp_1");
    EXPECT_EQ(nodes.size(), 15u);
    for (const char* inner : {"net5", "net6", "clkneg", "clkpos", "db"})
        EXPECT_NE(std::find(nodes.begin(), nodes.end(), inner), nodes.end()) << inner;
    for (const char* port : {"q", "q_n", "clk", "d", "reset_b", "vdd", "vss"})
        EXPECT_EQ(std::find(nodes.begin(), nodes.end(), port), nodes.end()) << port;
    EXPECT_THROW(spice::read_subckt_nodes(kit::cell_netlist(), "nokit_dff"), Error);
}

// ---------------------------------------------------------------------------
// input sequences
// ---------------------------------------------------------------------------

TEST(Stimulus, EdgesApartGiveTheirOwnPoints)
{
    Thresholds thresholds;
    Stimulus stimulus({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    EXPECT_NEAR(stimulus.length(60e-12, true), 100e-12, 1e-18);
    EXPECT_NEAR(stimulus.to_threshold(60e-12, true), 50e-12, 1e-18);
    stimulus.add({"CLK", true, 60e-12, 1e-9});
    stimulus.add({"CLK", false, 60e-12, 2e-9});
    Pwl wave = stimulus.waveform("CLK");
    Pwl expected = {{0, 0}, {1e-9, 0}, {1.1e-9, kVdd}, {2e-9, kVdd}, {2.1e-9, 0}};
    ASSERT_EQ(wave.size(), expected.size());
    for (size_t k = 0; k < wave.size(); ++k) {
        EXPECT_NEAR(wave[k].first, expected[k].first, 1e-18) << k;
        EXPECT_NEAR(wave[k].second, expected[k].second, 1e-12) << k;
    }
}

TEST(Stimulus, PulseNarrowerThanItsEdgesHoldsTheLevelItReached)
{
    // edges of 100 ps starting 40 ps apart: flat at 40% of the swing until
    // the falling edge comes down to it, 60 ps into that edge
    Thresholds thresholds;
    Stimulus stimulus({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    stimulus.add({"CLK", true, 60e-12, 1e-9});
    stimulus.add({"CLK", false, 60e-12, 1.04e-9});
    Pwl wave = stimulus.waveform("CLK");
    Pwl expected = {{0, 0}, {1e-9, 0}, {1.04e-9, 0.4 * kVdd}, {1.1e-9, 0.4 * kVdd}, {1.14e-9, 0}};
    ASSERT_EQ(wave.size(), expected.size());
    for (size_t k = 0; k < wave.size(); ++k) {
        EXPECT_NEAR(wave[k].first, expected[k].first, 1e-21) << k;
        EXPECT_NEAR(wave[k].second, expected[k].second, 1e-12) << k;
    }

    // and a low pulse the other way up
    Stimulus low({{"CLK", true}}, thresholds, kVdd, std::nullopt);
    low.add({"CLK", false, 60e-12, 1e-9});
    low.add({"CLK", true, 60e-12, 1.07e-9});
    Pwl dip = low.waveform("CLK");
    double lowest = kVdd;
    for (const auto& point : dip)
        lowest = std::min(lowest, point.second);
    EXPECT_NEAR(lowest, 0.3 * kVdd, 1e-12);
    EXPECT_NEAR(dip.back().second, kVdd, 1e-12);
}

TEST(Stimulus, EdgesOutOfStepAreRefused)
{
    Thresholds thresholds;
    Stimulus stimulus({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    EXPECT_THROW(stimulus.add({"CLK", false, 60e-12, 1e-9}), Error) << "falls from low";
    EXPECT_THROW(stimulus.add({"D", true, 60e-12, 1e-9}), Error) << "no such source";
    stimulus.add({"CLK", true, 60e-12, 1e-9});
    EXPECT_THROW(stimulus.add({"CLK", true, 60e-12, 2e-9}), Error) << "rises twice";
    EXPECT_THROW(stimulus.add({"CLK", false, 60e-12, 0.5e-9}), Error) << "before the last edge";
    EXPECT_THROW(stimulus.add({"CLK", false, 0.0, 2e-9}), Error) << "no slew";
}

// ---------------------------------------------------------------------------
// result lines
// ---------------------------------------------------------------------------

namespace {

Recipe probe_recipe()
{
    Recipe recipe("@@C", "typ/flop/probe");
    recipe.measure("supply", "find v(VDD) at=1e-9");
    recipe.measure("end", "find v(Q) at=2e-9");
    recipe.optional("delay", "trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1");
    return recipe;
}

}  // namespace

TEST(FlopResultLine, ReadsAGoodLineAndAMissingOptionalValue)
{
    Recipe recipe = probe_recipe();
    auto commands = recipe.commands();
    ASSERT_EQ(commands.size(), 4u);
    EXPECT_EQ(commands[1], "meas tran m1 find v(Q) at=2e-9");
    EXPECT_EQ(commands.back(), "echo @@C typ/flop/probe $&m0 $&m1 $&m2");

    auto values = recipe.read({"noise", "@@C typ/flop/probe 1.2 1.19 1.5E-10"});
    EXPECT_DOUBLE_EQ(values.at("delay"), 1.5e-10);
    values = recipe.read({"@@C typ/flop/probe 1.2 0.001"});
    EXPECT_EQ(values.count("delay"), 0u);
    EXPECT_DOUBLE_EQ(values.at("end"), 0.001);
}

TEST(FlopResultLine, MissingGarbledShortOrDoubledLinesFail)
{
    Recipe recipe = probe_recipe();
    EXPECT_TRUE(contains(error_of([&] { recipe.read({"@@C typ/flop/other 1 2 3"}); }), "no result line"));
    EXPECT_THROW(recipe.read({"@@C typ/flop/probe 1.2 abc 1e-10"}), Error);
    EXPECT_THROW(recipe.read({"@@C typ/flop/probe 1.2 nan 1e-10"}), Error);
    EXPECT_THROW(recipe.read({"@@C typ/flop/probe 1.2"}), MeasurementFailed);
    EXPECT_THROW(recipe.read({"@@C typ/flop/probe 1.2 1.2 1e-10 5"}), MeasurementFailed);
    EXPECT_TRUE(contains(error_of([&] { recipe.read({"@@C typ/flop/probe 1 2", "@@C typ/flop/probe 1 2"}); }),
                         "two result lines"));

    // only the last measurement may be left out
    Recipe strict("@@C", "typ/flop/probe");
    strict.optional("delay", "trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1");
    EXPECT_THROW(strict.measure("end", "find v(Q) at=2e-9"), Error);
    EXPECT_THROW(Recipe("@@C", "tag with space"), Error);
}

TEST(FlopResultLine, RailsWithinTwoPercent)
{
    EXPECT_EQ(rail_of(0.0239, kVdd), std::optional<bool>(false));
    EXPECT_EQ(rail_of(0.0241, kVdd), std::nullopt);
    EXPECT_EQ(rail_of(1.1761, kVdd), std::optional<bool>(true));
    EXPECT_EQ(rail_of(1.1759, kVdd), std::nullopt);
    EXPECT_EQ(rail_of(0.6, kVdd), std::nullopt);
}

// ---------------------------------------------------------------------------
// bisection
// ---------------------------------------------------------------------------

namespace {

std::function<ProbeVerdict(double)> threshold_at(double threshold, std::vector<double>* order = nullptr)
{
    return [threshold, order](double offset) {
        if (order)
            order->push_back(offset);
        ProbeVerdict verdict;
        verdict.passes = offset >= threshold;
        return verdict;
    };
}

}  // namespace

TEST(ConstraintBisection, BothEndsFirstThenStepsToAnEighthOfTheBound)
{
    // 173 ps has a bound of 8.65 ps: 500 ps halved nine times is 0.98 ps,
    // inside 1.08 ps, and eight times is 1.95 ps, past it
    std::vector<double> order;
    SearchOutcome outcome = bisect(neighbour_window(100e-12), threshold_at(173e-12, &order));
    ASSERT_TRUE(outcome.ok) << outcome.failure;
    ASSERT_EQ(order.size(), 11u);
    EXPECT_DOUBLE_EQ(order[0], 350e-12);
    EXPECT_DOUBLE_EQ(order[1], -150e-12);
    EXPECT_GE(outcome.value, 173e-12);
    EXPECT_LE(outcome.value, 173e-12 + 500e-12 / 512);
}

TEST(ConstraintBisection, NearZeroTheSearchEndsAtAQuarterPicosecond)
{
    // the 2 ps bound governs: 500 ps / 2048 = 0.244 ps, inside 0.25 ps
    std::vector<double> order;
    SearchOutcome outcome = bisect(neighbour_window(0.0), threshold_at(3e-12, &order));
    ASSERT_TRUE(outcome.ok) << outcome.failure;
    EXPECT_EQ(order.size(), 13u);
    EXPECT_GE(outcome.value, 3e-12);
    EXPECT_LE(outcome.value, 3e-12 + 0.25e-12);
    EXPECT_DOUBLE_EQ(search_resolution(0.0), 0.25e-12);
    EXPECT_DOUBLE_EQ(search_resolution(-100e-12), 0.625e-12);
}

TEST(ConstraintBisection, ThirteenStepsOverTheWholeWindow)
{
    // -123 ps: 5 ns / 8192 = 0.61 ps, inside 0.77 ps
    std::vector<double> order;
    SearchOutcome outcome = bisect(whole_window(-2e-9, 3e-9), threshold_at(-123e-12, &order));
    ASSERT_TRUE(outcome.ok) << outcome.failure;
    EXPECT_EQ(order.size(), 15u);
    EXPECT_GE(outcome.value, -123e-12);
    EXPECT_LE(outcome.value, -123e-12 + 5e-9 / 8192);
}

TEST(ConstraintBisection, SearchStillWideAfterFortyStepsFails)
{
    // 2 s wide, which needs 43 halvings to reach 0.25 ps
    SearchOutcome outcome = bisect(whole_window(-1.0, 1.0), threshold_at(0.3e-12));
    EXPECT_FALSE(outcome.ok);
    EXPECT_TRUE(contains(outcome.failure, "after 40 steps")) << outcome.failure;
    EXPECT_EQ(outcome.probes.size(), 42u);
}

TEST(ConstraintBisection, PredictedWindowMovesOutwardInBothDirections)
{
    // 100 ps predicted: 1.5 bounds of 5 ps each side, six shifts of twice the width
    const SearchWindow window = predicted_window(100e-12);
    EXPECT_DOUBLE_EQ(window.low, 92.5e-12);
    EXPECT_DOUBLE_EQ(window.high, 107.5e-12);
    EXPECT_EQ(window.shifts, 6);
    EXPECT_DOUBLE_EQ(predicted_window(-200e-12).low, -215e-12);
    EXPECT_DOUBLE_EQ(predicted_window(1e-12).high, 4e-12);

    // the answer above: each failed safe end becomes the unsafe one
    std::vector<double> up;
    SearchOutcome above = bisect(window, threshold_at(190e-12, &up));
    ASSERT_TRUE(above.ok) << above.failure;
    ASSERT_GE(up.size(), 4u);
    EXPECT_DOUBLE_EQ(up[0], 107.5e-12);
    EXPECT_DOUBLE_EQ(up[1], 137.5e-12);
    EXPECT_DOUBLE_EQ(up[2], 197.5e-12);
    EXPECT_DOUBLE_EQ(up[3], 167.5e-12);
    EXPECT_GE(above.value, 190e-12);
    EXPECT_LE(above.value, 190e-12 + search_resolution(above.value));

    // the answer below: each passing unsafe end becomes the safe one
    std::vector<double> down;
    SearchOutcome below = bisect(window, threshold_at(10e-12, &down));
    ASSERT_TRUE(below.ok) << below.failure;
    ASSERT_GE(down.size(), 4u);
    EXPECT_DOUBLE_EQ(down[0], 107.5e-12);
    EXPECT_DOUBLE_EQ(down[1], 92.5e-12);
    EXPECT_DOUBLE_EQ(down[2], 62.5e-12);
    EXPECT_NEAR(down[3], 2.5e-12, 1e-18);
    EXPECT_GE(below.value, 10e-12);
    EXPECT_LE(below.value, 10e-12 + search_resolution(below.value));

    // the safe end moves to 137.5, 197.5, 317.5, 557.5, 1037.5 and 1997.5
    // ps, so 2 ns would need a seventh shift
    SearchOutcome far = bisect(window, threshold_at(2e-9));
    EXPECT_FALSE(far.ok);
    EXPECT_TRUE(contains(far.failure, "safe end fails")) << far.failure;
    EXPECT_EQ(far.probes.size(), 7u);
    EXPECT_TRUE(bisect(window, threshold_at(1.99e-9)).ok);
}

TEST(ConstraintBisection, FloorStopsTheWindowAndAPassingFloorFails)
{
    SearchWindow window = predicted_window(100e-12);
    window.floor = 95e-12;
    std::vector<double> order;
    SearchOutcome outcome = bisect(window, threshold_at(97e-12, &order));
    ASSERT_TRUE(outcome.ok) << outcome.failure;
    EXPECT_DOUBLE_EQ(order[1], 95e-12);

    // passing at the floor itself, with shifts left, is no bracket
    SearchOutcome floor = bisect(window, threshold_at(50e-12));
    EXPECT_FALSE(floor.ok);
    EXPECT_TRUE(contains(floor.failure, "unsafe end passes")) << floor.failure;
}

TEST(ConstraintBisection, WindowThatDoesNotBracketFailsAndGivesNoEnd)
{
    // every probe passes: the unsafe end passes
    SearchOutcome low = bisect(neighbour_window(0.0), threshold_at(-1e-9));
    EXPECT_FALSE(low.ok);
    EXPECT_TRUE(contains(low.failure, "unsafe end passes")) << low.failure;
    EXPECT_EQ(low.value, 0.0);
    EXPECT_EQ(low.probes.size(), 2u);

    // no probe passes, as when the flop never captures: the safe end fails
    SearchOutcome high = bisect(neighbour_window(0.0), threshold_at(1e-9));
    EXPECT_FALSE(high.ok);
    EXPECT_TRUE(contains(high.failure, "safe end fails")) << high.failure;
    EXPECT_EQ(high.probes.size(), 1u);
}

TEST(ConstraintBisection, ProbeErrorOrBadWindowFails)
{
    SearchOutcome outcome = bisect(whole_window(-1e-9, 1e-9), [](double offset) -> ProbeVerdict {
        if (offset < 0.5e-9 && offset > -0.5e-9)
            throw Error("Q at 0.6 V at the end of the probe, at neither rail");
        ProbeVerdict verdict;
        verdict.passes = offset > 0;
        return verdict;
    });
    EXPECT_FALSE(outcome.ok);
    EXPECT_TRUE(contains(outcome.failure, "neither rail")) << outcome.failure;
    EXPECT_THROW(bisect(whole_window(1e-9, -1e-9), threshold_at(0)), Error);
    EXPECT_THROW(bisect({0, std::nan(""), 0}, threshold_at(0)), Error);
    EXPECT_THROW(bisect({0, 1e-9, -1}, threshold_at(0)), Error);
}

TEST(PushOut, JustPastAndJustInsideTenPercent)
{
    EXPECT_FALSE(within_push_out(1.10011e-10, 1e-10));
    EXPECT_TRUE(within_push_out(1.09989e-10, 1e-10));
    EXPECT_THROW(within_push_out(std::nan(""), 1e-10), Error);
    EXPECT_THROW(within_push_out(1e-10, 0.0), Error);
}

// ---------------------------------------------------------------------------
// constraint cases
// ---------------------------------------------------------------------------

TEST(ConstraintCases, StatesEdgesAndStoredValues)
{
    FlopLogic logic(kPins);
    struct Expect {
        const char *type, *pin, *related, *table;
        std::vector<FlopState> states;
        const char *first, *second;
        int delay_from;
    };
    const FlopState clock_low_d_high = state_of(false, true, true, false);
    const std::vector<Expect> cases = {
        {"setup_rising", "D", "CLK", "rise_constraint", {state_of(false, false, true, false)}, "D", "CLK", 2},
        {"setup_rising", "D", "CLK", "fall_constraint", {state_of(false, true, true, true)}, "D", "CLK", 2},
        {"hold_rising", "D", "CLK", "rise_constraint", {state_of(false, false, true, true)}, "CLK", "D", 1},
        {"hold_rising", "D", "CLK", "fall_constraint", {state_of(false, true, true, false)}, "CLK", "D", 1},
        {"recovery_rising", "RESET_B", "CLK", "rise_constraint", {state_of(false, true, false, false)}, "RESET_B",
         "CLK", 2},
        {"removal_rising", "RESET_B", "CLK", "rise_constraint", {state_of(false, true, false, false)}, "CLK",
         "RESET_B", 0},
        {"min_pulse_width", "CLK", "CLK", "rise_constraint",
         {state_of(false, false, true, true), clock_low_d_high}, "CLK", "CLK", 1},
        {"min_pulse_width", "CLK", "CLK", "fall_constraint",
         {state_of(true, false, true, true), state_of(true, true, true, false)}, "CLK", "CLK", 2},
        {"min_pulse_width", "RESET_B", "RESET_B", "fall_constraint",
         {state_of(false, false, true, true), state_of(false, true, true, true), state_of(true, false, true, true),
          state_of(true, true, true, true)},
         "RESET_B", "RESET_B", 1},
    };
    for (const auto& expect : cases) {
        std::string what = fmt::format("{} {}", expect.type, expect.table);
        ConstraintCase found = constraint_case(logic, expect.type, expect.pin, expect.related, expect.table);
        ASSERT_EQ(found.states.size(), expect.states.size()) << what;
        for (size_t k = 0; k < found.states.size(); ++k) {
            EXPECT_EQ(found.states[k], expect.states[k]) << what << " " << k;
            bool stored = stored_after(logic, found, found.states[k]);
            EXPECT_EQ(stored != found.states[k].q, expect.delay_from != 0) << what << " " << k;
        }
        EXPECT_EQ(found.first.pin, expect.first) << what;
        EXPECT_EQ(found.second.pin, expect.second) << what;
        EXPECT_EQ(found.delay_from, expect.delay_from) << what;
        EXPECT_EQ(found.push_out, expect.delay_from != 0) << what;
    }

    // a setup probe stores the data edge, a hold probe the value before it
    ConstraintCase setup = constraint_case(logic, "setup_rising", "D", "CLK", "rise_constraint");
    EXPECT_TRUE(stored_after(logic, setup, setup.states[0]));
    ConstraintCase hold = constraint_case(logic, "hold_rising", "D", "CLK", "rise_constraint");
    EXPECT_FALSE(stored_after(logic, hold, hold.states[0]));

    EXPECT_THROW(constraint_case(logic, "setup_falling", "D", "CLK", "rise_constraint"), Error);
    EXPECT_THROW(constraint_case(logic, "removal_rising", "RESET_B", "CLK", "fall_constraint"), Error);
    EXPECT_THROW(constraint_case(logic, "min_pulse_width", "RESET_B", "RESET_B", "rise_constraint"), Error);
    EXPECT_THROW(constraint_case(logic, "setup_rising", "D", "CLK", "cell_rise"), Error);
}

TEST(ConstraintCases, LargestOverSideStatesInEitherOrder)
{
    EXPECT_EQ(largest({110e-12, 140e-12, 120e-12}), 1u);
    EXPECT_EQ(largest({140e-12, 110e-12, 120e-12}), 0u);
    EXPECT_EQ(largest({-20e-12, -40e-12}), 0u);
    EXPECT_EQ(largest({-40e-12, -20e-12}), 1u);
    EXPECT_THROW(largest({}), Error);
    EXPECT_THROW(largest({1e-12, std::nan("")}), Error);
}

// ---------------------------------------------------------------------------
// constraint shard on a stand-in
// ---------------------------------------------------------------------------

namespace {

ShardSpec flop_base()
{
    CornerSetup corner;
    corner.name = "typ_1p20V_25C";
    corner.conditions = {kVdd, 25};

    ShardSpec spec;
    spec.cell = "sg13g2_dfrbp_1";
    spec.ports = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"};
    spec.inputs = {"CLK", "D", "RESET_B"};
    spec.functions = {{"Q", "IQ"}, {"Q_N", "IQN"}};
    spec.corners = {corner};
    spec.seed = 5;
    spec.unseen_points = 5;
    spec.halving_every = 10;
    spec.input_run = "20261220T000000Z-test";
    spec.flop = FlopSpec{"CLK", "D", "RESET_B", "Q", "Q_N", 18.6e-12, 1e-15, {"net5", "net6"}};
    return spec;
}

// setup of D rising on a 1 by 2 grid
ShardSpec setup_shard()
{
    ShardSpec spec = flop_base();
    spec.name = "dfrbp_1_setup_synthetic";
    spec.kind = "constraint";
    spec.related = "CLK";
    spec.constraints = {{"D", "CLK", "setup_rising", {{"rise_constraint", {0.5e-9}, {0.02e-9, 0.5e-9}}}}};
    return spec;
}

// tag: corner/cell/type.pin/table/Xns/Yns/role/+OFFSETps[/step|/halved...]
struct ProbeTag {
    double related_slew = 0;
    std::string role;
    double offset = 0;
    double slew = 0;  // constrained pin
};

ProbeTag parse_probe(const std::string& tag)
{
    std::vector<std::string> parts;
    std::istringstream in(tag);
    for (std::string part; std::getline(in, part, '/');)
        parts.push_back(part);
    if (parts.size() < 8)
        throw Error("probe tag " + tag + ": too few parts");
    return {std::stod(parts[5]) * 1e-9, parts[6], std::stod(parts[7]) * 1e-12, std::stod(parts[4]) * 1e-9};
}

// A flop that stores D once it leads the clock by `capture`, with a CLK-to-Q
// delay of 150 ps pushed out by half as the lead shrinks to it. The push-out
// is 10% at capture + 20 ps * ln 5. The capture lead is straight in the
// clock slew, so that the table's bilinear interpolation holds between the
// two clock slews of setup_shard and its grid stays as it is.
struct SetupModel {
    double capture_fast = 100e-12;  // at the clock slew 0.02 ns
    double capture_slow = 60e-12;   // at 0.5 ns
    double reference = 150e-12;
    std::vector<std::pair<double, double>> by_slew;  // (D slew, capture) in place of the two above
    std::function<void(const ProbeTag&, std::vector<double>&)> edit = [](const ProbeTag&, std::vector<double>&) {};

    std::function<double(double)> bend = [](double) { return 0.0; };  // added to the line, by clock slew

    double capture(double related_slew) const
    {
        return capture_fast + (capture_slow - capture_fast) * (related_slew - 0.02e-9) / (0.48e-9) +
               bend(related_slew);
    }
    // added everywhere, by D slew and clock slew
    std::function<double(double, double)> surface = [](double, double) { return 0.0; };

    double capture(const ProbeTag& tag) const
    {
        if (by_slew.empty())
            return capture(tag.related_slew) + surface(tag.slew, tag.related_slew);
        return along_data(tag.slew) + bend(tag.related_slew) + surface(tag.slew, tag.related_slew);
    }
    double along_data(double slew) const
    {
        // straight between the listed D slews
        for (size_t k = 0; k + 1 < by_slew.size(); ++k) {
            const auto& [x0, lead0] = by_slew[k];
            const auto& [x1, lead1] = by_slew[k + 1];
            if (slew >= x0 - 1e-15 && slew <= x1 + 1e-15)
                return lead0 + (lead1 - lead0) * (slew - x0) / (x1 - x0);
        }
        throw Error(fmt::format("setup model: no capture at D slew {} s", slew));
    }
    double knee(double related_slew) const { return capture(related_slew) + 20e-12 * std::log(5.0); }

    Answer answer() const
    {
        SetupModel model = *this;
        return [model](const Request& request) {
            ProbeTag tag = parse_probe(request.tag);
            double capture = model.capture(tag);
            bool stored = tag.offset >= capture;
            std::vector<double> values = {kVdd, 25, 0.0, stored ? kVdd : 0.0};
            if (stored)
                values.push_back(model.reference * (1 + 0.5 * std::exp(-(tag.offset - capture) / 20e-12)));
            model.edit(tag, values);
            return values;
        };
    }
};

// the first corner of a shard on a stand-in that answers with `answer` alone
json run_flop_shard_as_is(const std::string& name, const ShardSpec& spec, const Answer& answer, Sent* sent = nullptr)
{
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_flop_{}_{}", name, getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/shard.json", to_json(spec).dump());
    int status = run_shard(dir, opener(answer, sent));
    json corner = json::parse(read_file(dir + "/result.json")).at("corners").at(0);
    EXPECT_EQ(status, corner.at("ok").get<bool>() ? 0 : 1);
    fs::remove_all(dir);
    return corner;
}

json run_flop_shard(const std::string& name, const ShardSpec& spec, const Answer& answer, Sent* sent = nullptr)
{
    return run_flop_shard_as_is(name, spec, with_held(answer, kVdd), sent);
}

const json& setup_point(const json& corner, size_t column)
{
    return corner.at("tables").at(0).at("points").at(column);
}

// the search of the point's one side state
const json& setup_search(const json& corner, size_t column) { return setup_point(corner, column).at("states").at(0); }

}  // namespace

TEST(ConstraintShard, FindsThePushOutKneeAtEveryPoint)
{
    SetupModel model;
    json corner = run_flop_shard("setup_clean", setup_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1).substr(0, 1200);
    const json& values = corner.at("tables").at(0).at("values").at(0);
    EXPECT_NEAR(values.at(0).get<double>(), model.knee(0.02e-9), 1e-12);
    EXPECT_NEAR(values.at(1).get<double>(), model.knee(0.5e-9), 1e-12);

    // the first point searches the whole window, the second around the first
    EXPECT_EQ(setup_search(corner, 0).at("start"), "whole");
    EXPECT_EQ(setup_search(corner, 1).at("start"), "neighbour");
    EXPECT_NEAR(setup_search(corner, 1).at("window").at(0).get<double>(), values.at(0).get<double>() - 250e-12, 1e-18);
    EXPECT_NEAR(setup_search(corner, 0).at("reference_delay").get<double>(), 150e-12, 1e-18);

    // A straight table keeps its grid. Its centre searches around the line
    // through the two points, 1.5 bounds each side, and may move.
    const json& table = corner.at("tables").at(0);
    EXPECT_EQ(table.at("index_2").size(), 2u);
    const json& centre = setup_point(corner, 2);
    EXPECT_EQ(centre.at("kind"), "probe");
    EXPECT_NEAR(centre.at("related_slew").get<double>(), 0.26e-9, 1e-18);
    const double line = 0.5 * (values.at(0).get<double>() + values.at(1).get<double>());
    const json& window = centre.at("states").at(0).at("window");
    EXPECT_NEAR(window.at(0).get<double>(), line - 1.5 * arc_bound(line), 1e-18);
    EXPECT_NEAR(window.at(1).get<double>(), line + 1.5 * arc_bound(line), 1e-18);
    EXPECT_EQ(window.at(2), 6);
    EXPECT_EQ(centre.at("states").at(0).at("start"), "predicted");
    EXPECT_NEAR(centre.at("value").get<double>(), model.knee(0.26e-9), 1e-12);

    // five unseen points of its own, all inside the bound
    ASSERT_EQ(table.at("unseen").size(), 5u);
    for (const auto& point : table.at("unseen"))
        EXPECT_TRUE(point.at("within").get<bool>()) << point.dump();
}

TEST(ConstraintShard, PushOutJustPastTenPercentFailsThePoint)
{
    // every probe but the reference stores, 10.01% late: the safe end fails
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        values = {kVdd, 25, 0.0, kVdd, 150e-12 * (tag.role == "reference" ? 1.0 : 1.1001)};
    };
    json corner = run_flop_shard("setup_push_past", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    std::string failure = corner.value("failure", "");
    EXPECT_TRUE(contains(failure, "does not bracket: its safe end fails (push-out +10.01%)")) << failure;
    EXPECT_FALSE(setup_point(corner, 0).contains("value"));
}

TEST(ConstraintShard, PushOutJustInsideTenPercentPasses)
{
    // 9.99% late everywhere: the stored value alone decides
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (values.size() == 5 && tag.role != "reference")
            values[4] = 150e-12 * 1.0999;
    };
    json corner = run_flop_shard("setup_push_inside", setup_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    double found = corner.at("tables").at(0).at("values").at(0).at(0);
    EXPECT_GE(found, model.capture_fast);
    EXPECT_LE(found, model.capture_fast + 1e-12);
}

TEST(ConstraintShard, ProbeThatNeverCapturesFailsThePoint)
{
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.role != "reference")
            values = {kVdd, 25, 0.0, 0.0};
    };
    json corner = run_flop_shard("setup_never", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "its safe end fails (Q stored 0)")) << corner.value("failure", "");
}

TEST(ConstraintShard, ReferenceThatDoesNotStoreFailsThePoint)
{
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.role == "reference")
            values = {kVdd, 25, 0.0, 0.0};
    };
    json corner = run_flop_shard("setup_no_reference", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "the reference probe")) << corner.value("failure", "");
}

TEST(ConstraintShard, UnsafeEndThatPassesFailsThePoint)
{
    // storing even when D follows the clock by the whole window
    SetupModel model;
    model.capture_fast = model.capture_slow = -10e-9;
    json corner = run_flop_shard("setup_unsafe", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "its unsafe end passes")) << corner.value("failure", "");
}

TEST(ConstraintShard, NeighbourWindowThatMissesFailsThePoint)
{
    // 300 ps between neighbours is past the 250 ps side of the window
    SetupModel model;
    model.capture_slow = model.capture_fast + 300e-12;
    json corner = run_flop_shard("setup_neighbour", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(setup_point(corner, 0).contains("value"));
    EXPECT_FALSE(setup_point(corner, 1).contains("value"));
    EXPECT_TRUE(contains(setup_search(corner, 1).value("failure", ""), "safe end fails"))
        << setup_point(corner, 1).dump();
}

TEST(ConstraintShard, QAtNeitherRailFailsThePoint)
{
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.role == "probe" && tag.offset > 0 && tag.offset < 200e-12)
            values[3] = 0.6;
    };
    json corner = run_flop_shard("setup_middle", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "at neither rail")) << corner.value("failure", "");
}

TEST(ConstraintShard, StoringProbeWithoutItsDelayFailsThePoint)
{
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.role == "probe" && values.size() == 5 && tag.offset < 300e-12)
            values.pop_back();
    };
    json corner = run_flop_shard("setup_no_delay", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "its delay was not measured")) << corner.value("failure", "");
}

TEST(ConstraintShard, MissingOrOffSupplyLineFailsThePoint)
{
    SetupModel model;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.role == "probe")
            values.clear();
    };
    json corner = run_flop_shard("setup_missing", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "no result line")) << corner.value("failure", "");

    model.edit = [](const ProbeTag&, std::vector<double>& values) { values[0] = 1.08; };
    corner = run_flop_shard("setup_supply", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "supply 1.08 V")) << corner.value("failure", "");
}

TEST(ConstraintRefinement, BendAlongTheClockSlewAddsAClockSlew)
{
    // 6 ps below the line at 0.26 ns, a parabola: the centre misses by 6
    // ps, past half of its 5.3 ps bound, and the centres of the two halves
    // by 1.5 ps, inside half of their 5.9 and 4.9 ps bounds
    SetupModel model;
    model.bend = [](double y) {
        double u = (y - 0.26e-9) / 0.24e-9;
        return -6e-12 * (1 - u * u);
    };
    json corner = run_flop_shard("setup_bend", setup_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& table = corner.at("tables").at(0);
    ASSERT_EQ(table.at("index_2").size(), 3u);
    EXPECT_NEAR(table.at("index_2").at(1).get<double>(), 0.26e-9, 1e-18);
    EXPECT_EQ(table.at("index_1").size(), 1u);
    EXPECT_NEAR(table.at("values").at(0).at(1).get<double>(), model.knee(0.26e-9), 1e-12);
    for (const auto& point : table.at("unseen"))
        EXPECT_TRUE(point.at("within").get<bool>()) << point.dump();
}

TEST(ConstraintRefinement, TableThatStillMissesAtThirteenFailsTheCorner)
{
    // a 40 ps step at 0.1 ns of clock slew, which no number of points straightens
    SetupModel model;
    model.bend = [](double y) { return y < 0.1e-9 ? 40e-12 : 0.0; };
    json corner = run_flop_shard("setup_step", setup_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_EQ(corner.at("tables").at(0).at("index_2").size(), 13u);
    EXPECT_FALSE(corner.at("tables").at(0).at("refinement_misses").empty());
    EXPECT_TRUE(contains(corner.value("failure", ""), "still misses by")) << corner.value("failure", "");
}

TEST(ConstraintRefinement, TableOfOnePointFailsTheCorner)
{
    ShardSpec spec = setup_shard();
    spec.constraints[0].tables[0].index_2 = {0.02e-9};
    json corner = run_flop_shard("setup_one_point", spec, SetupModel().answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "a table of one point")) << corner.value("failure", "");
    EXPECT_TRUE(setup_point(corner, 0).contains("value"));
}

TEST(ConstraintUnseenGate, BumpBetweenTheCentresFailsTheCornerInEitherSign)
{
    // a full sine wave between the two clock slews: zero at both ends and at
    // the centre, so the grid stays, and up to 30 ps off at unseen points
    for (double amplitude : {30e-12, -30e-12}) {
        SetupModel model;
        model.bend = [amplitude](double y) { return amplitude * std::sin(2 * M_PI * (y - 0.02e-9) / 0.48e-9); };
        json corner = run_flop_shard("setup_bump", setup_shard(), model.answer());
        EXPECT_FALSE(corner.at("ok").get<bool>()) << amplitude;
        const json& table = corner.at("tables").at(0);
        EXPECT_EQ(table.at("index_2").size(), 2u);
        EXPECT_EQ(table.at("unseen").size(), 5u);
        EXPECT_TRUE(contains(corner.value("failure", ""), "unseen-point error")) << corner.value("failure", "");
    }

    // a 1 ps wave stays inside at every unseen point
    SetupModel gentle;
    gentle.bend = [](double y) { return 1e-12 * std::sin(2 * M_PI * (y - 0.02e-9) / 0.48e-9); };
    json corner = run_flop_shard("setup_gentle", setup_shard(), gentle.answer());
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
}

namespace {

// Setup with no push-out, so that each answer sits on the capture edge. In
// probes at half the step the edge lies `move` later and a stored probe's
// 150 ps delay is `share` longer.
Answer setup_moved_at_half_step(double move, double share)
{
    SetupModel model;
    model.edit = [move, share](const ProbeTag& tag, std::vector<double>& values) {
        const bool halved = tag.role == "halved";
        const double capture = 100e-12 + (60e-12 - 100e-12) * (tag.related_slew - 0.02e-9) / 0.48e-9;
        const bool stored = tag.offset >= capture + (halved ? move : 0.0);
        values = {kVdd, 25, 0.0, stored ? kVdd : 0.0};
        if (stored)
            values.push_back(150e-12 * (halved ? 1 + share : 1.0));
    };
    return model.answer();
}

Answer setup_edge_moved(double move) { return setup_moved_at_half_step(move, 0.0); }

}  // namespace

TEST(ConstraintHalving, AnswerThatStoresTheOtherValueAtHalfTheStepIsJudgedByItsEdge)
{
    ShardSpec spec = setup_shard();
    spec.halving_every = 1;

    // 0.9 ps later at half the step: the answer's probe stores the other
    // value, and its edge moved past the 0.5% of about 100 ps
    json past = run_flop_shard("setup_edge_past", spec, setup_edge_moved(0.9e-12));
    EXPECT_FALSE(past.at("ok").get<bool>());
    EXPECT_TRUE(contains(past.value("failure", ""), "moved the pass/fail edge past 0.5% or 0.2 ps"))
        << past.value("failure", "");

    // 0.3 ps later: answers within 0.3 ps of their edge turn over and are
    // judged by it, the others by their delay
    json inside = run_flop_shard("setup_edge_inside", spec, setup_edge_moved(0.3e-12));
    ASSERT_TRUE(inside.at("ok").get<bool>()) << inside.value("failure", "");
    int by_edge = 0;
    for (const auto& check : inside.at("halving")) {
        EXPECT_TRUE(check.at("agrees").get<bool>()) << check.dump();
        if (check.contains("edge")) {
            ++by_edge;
            EXPECT_FALSE(check.at("stored_halved").get<bool>()) << check.dump();
            EXPECT_NEAR(check.at("edge_halved").get<double>() - check.at("edge").get<double>(), 0.3e-12, 0.1e-12);
        }
    }
    EXPECT_GT(by_edge, 0);

    // An edge 0.9 ps earlier at half the step leaves every answer storing,
    // with the same delay, so the check passes: it judges the answer, and
    // an edge that moves to the safe side is not seen.
    json earlier = run_flop_shard("setup_edge_earlier", spec, setup_edge_moved(-0.9e-12));
    EXPECT_TRUE(earlier.at("ok").get<bool>()) << earlier.value("failure", "");
}

// The halving bound of a 150 ps delay is 0.5% (0.75 ps): 0.6% either way
// fails the point, 0.4% either way passes.
TEST(ConstraintHalving, AnswerWhoseDelayMovesPastHalfAPercentAtHalfTheStepFailsThePoint)
{
    ShardSpec spec = setup_shard();
    spec.halving_every = 1;
    for (double share : {0.006, -0.006}) {
        json past = run_flop_shard(share > 0 ? "setup_delay_longer" : "setup_delay_shorter", spec,
                                   setup_moved_at_half_step(0.0, share));
        EXPECT_FALSE(past.at("ok").get<bool>()) << share;
        EXPECT_TRUE(contains(past.value("failure", ""), "moved the answer's delay past 0.5% or 0.2 ps"))
            << share << ": " << past.value("failure", "");
    }
    for (double share : {0.004, -0.004}) {
        json inside = run_flop_shard(share > 0 ? "setup_delay_inside_longer" : "setup_delay_inside_shorter", spec,
                                     setup_moved_at_half_step(0.0, share));
        ASSERT_TRUE(inside.at("ok").get<bool>()) << share << ": " << inside.value("failure", "");
        ASSERT_FALSE(inside.at("halving").empty());
        for (const auto& check : inside.at("halving")) {
            EXPECT_TRUE(check.at("agrees").get<bool>()) << check.dump();
            EXPECT_NEAR(check.at("delay_halved").get<double>(), 150e-12 * (1 + share), 1e-15) << check.dump();
        }
    }
}

namespace {

// removal of the clear on a 1 by 2 grid, every answer checked at half the step
ShardSpec removal_shard()
{
    ShardSpec spec = flop_base();
    spec.name = "dfrbp_1_removal_synthetic";
    spec.kind = "constraint";
    spec.related = "CLK";
    spec.halving_every = 1;
    spec.constraints = {{"RESET_B", "CLK", "removal_rising", {{"rise_constraint", {0.5e-9}, {0.02e-9, 0.5e-9}}}}};
    return spec;
}

// Q stays cleared once the clear is released `edge` or more after the clock;
// probes at half the step see the edge `move` later
Answer removal_answer(double edge, double move)
{
    return [edge, move](const Request& request) {
        ProbeTag tag = parse_probe(request.tag);
        double at = edge + (tag.role == "halved" ? move : 0.0);
        bool stored = tag.offset < at;
        return std::vector<double>{kVdd, 25, 0.0, stored ? kVdd : 0.0};
    };
}

}  // namespace

TEST(ConstraintHalving, RemovalEdgeMovedPastTheBoundAtHalfTheStepFailsThePoint)
{
    // at -40 ps the bound is 0.2 ps and each edge is found to 0.025 ps, so
    // the moves are 30% on either side of it
    json inside = run_flop_shard("removal_inside", removal_shard(), removal_answer(-40e-12, 0.14e-12));
    ASSERT_TRUE(inside.at("ok").get<bool>()) << inside.value("failure", "");
    ASSERT_FALSE(inside.at("halving").empty());
    for (const auto& check : inside.at("halving")) {
        EXPECT_TRUE(check.at("agrees").get<bool>()) << check.dump();
        EXPECT_NEAR(check.at("edge").get<double>(), -40e-12, 0.025e-12);
        EXPECT_NEAR(check.at("edge_halved").get<double>(), -39.86e-12, 0.025e-12);
    }

    json past = run_flop_shard("removal_past", removal_shard(), removal_answer(-40e-12, 0.26e-12));
    EXPECT_FALSE(past.at("ok").get<bool>());
    EXPECT_TRUE(contains(past.value("failure", ""), "moved the pass/fail edge past 0.5% or 0.2 ps"))
        << past.value("failure", "");

    json earlier = run_flop_shard("removal_earlier", removal_shard(), removal_answer(-40e-12, -0.26e-12));
    EXPECT_FALSE(earlier.at("ok").get<bool>());
}

namespace {

// the clear's low pulse on a 2-point grid
ShardSpec clear_pulse_shard()
{
    ShardSpec spec = flop_base();
    spec.name = "dfrbp_1_clear_pulse_synthetic";
    spec.kind = "constraint";
    spec.related = "RESET_B";
    spec.constraints = {{"RESET_B", "RESET_B", "min_pulse_width", {{"fall_constraint", {0.02e-9, 0.5e-9}, {}}}}};
    return spec;
}

// tag: corner/cell/type.pin/table/Xns/STATE/role/+OFFSETps; Q starts high and
// a pulse of `needs` or more clears it, 150 ps after the clear's edge. A
// pulse that stays above the input threshold has no delay word to answer.
Answer clear_pulse(const std::map<std::string, double>& needs)
{
    return [needs](const Request& request) {
        std::vector<std::string> parts;
        std::istringstream in(request.tag);
        for (std::string part; std::getline(in, part, '/');)
            parts.push_back(part);
        double need = needs.at(parts.at(5)), width = std::stod(parts.at(7)) * 1e-12;
        bool cleared = width >= need;
        std::vector<double> values = {kVdd, 25, kVdd, cleared ? 0.0 : kVdd};
        if (cleared && request.words.size() == 5)
            values.push_back(150e-12 * (1 + 0.5 * std::exp(-(width - need) / 20e-12)));
        return values;
    };
}

}  // namespace

TEST(ConstraintShard, PulseWidthTakesTheLargestSideStateInEitherOrder)
{
    const std::vector<std::string> states = {"CLK=0.D=0.RESET_B=1.Q=1", "CLK=0.D=1.RESET_B=1.Q=1",
                                             "CLK=1.D=0.RESET_B=1.Q=1", "CLK=1.D=1.RESET_B=1.Q=1"};
    for (size_t worst : {size_t(0), size_t(3)}) {
        std::map<std::string, double> needs;
        for (size_t k = 0; k < states.size(); ++k)
            needs[states[k]] = 100e-12 + 10e-12 * double(k == 3 - worst);
        needs[states[worst]] = 160e-12;
        json corner = run_flop_shard(fmt::format("clear_pulse_{}", worst), clear_pulse_shard(), clear_pulse(needs));
        ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
        const json& point = corner.at("tables").at(0).at("points").at(0);
        EXPECT_EQ(point.at("states").size(), 4u);
        EXPECT_EQ(point.at("from"), states[worst]);
        EXPECT_NEAR(point.at("value").get<double>(), 160e-12 + 20e-12 * std::log(5.0), 1e-12);
        EXPECT_TRUE(corner.at("tables").at(0).at("index_2").empty());

        // at 0.5 ns the pulse reaches the threshold only at half its 833 ps edge
        EXPECT_NEAR(corner.at("tables").at(0).at("index_1").back().get<double>(), 0.5e-9, 1e-18);
        EXPECT_NEAR(corner.at("tables").at(0).at("values").back().at(0).get<double>(), 0.5e-9 / 0.6 / 2, 1e-12);
        bool one_sided = false;
        for (const auto& probe : corner.at("tables").at(0).at("points").at(1).at("states").at(worst).at("probes"))
            one_sided = one_sided || probe.at(2) == "the pulse stays on one side of the input threshold";
        EXPECT_TRUE(one_sided);
    }
}

// ---------------------------------------------------------------------------
// sequential shard on a stand-in
// ---------------------------------------------------------------------------

namespace {

// Flat planes, so that bilinear interpolation is exact and the 2 by 2 grid
// stays as it is.
double plane(double base, double x, double y) { return base + 0.02 * x + 100.0 * y; }

// Answers the line of event k, the tag's last part: supply, temperature,
// the levels of Q and Q_N at its start and end, energy, leakage, charge,
// and the delay and slew of Q and Q_N. `delays[k]` is event k's base delay
// in seconds.
Answer sequence_answer(const std::vector<std::pair<bool, bool>>& q_edges, const std::vector<double>& delays)
{
    return [q_edges, delays](const Request& request) {
        std::vector<std::string> parts;
        std::istringstream in(request.tag);
        for (std::string part; std::getline(in, part, '/');)
            parts.push_back(part);
        double x = std::stod(parts[4]) * 1e-9, y = std::stod(parts[5]) * 1e-12;
        size_t k = std::stoul(parts.back());
        auto [before, after] = q_edges.at(k);
        std::vector<double> values = {kVdd, 25, before ? kVdd : 0.0, after ? kVdd : 0.0, before ? 0.0 : kVdd,
                                      after ? 0.0 : kVdd, -2e-14, -4e-10, -3e-15};
        double delay = plane(delays[k], x, y);
        values.insert(values.end(), {delay, plane(20e-12, x, y), delay + 7e-12, plane(25e-12, x, y)});
        return values;
    };
}

ShardSpec sequential_shard(const std::string& related)
{
    ShardSpec spec = flop_base();
    spec.name = "dfrbp_1_" + related + "_synthetic";
    spec.kind = "sequential";
    spec.related = related;
    std::vector<double> slews = {0.02e-9, 0.2e-9}, loads = {0.001e-12, 0.04e-12};
    if (related == "CLK")
        spec.arcs = {{"Q", "", "", "non_unate", "rising_edge", slews, loads, {}},
                     {"Q_N", "", "", "non_unate", "rising_edge", slews, loads, {}}};
    else
        spec.arcs = {{"Q", "", "", "positive_unate", "clear", slews, loads, {"cell_fall", "fall_transition"}},
                     {"Q_N", "", "", "negative_unate", "preset", slews, loads, {"cell_rise", "rise_transition"}}};
    return spec;
}

double table_entry(const json& corner, size_t arc, const std::string& table)
{
    return corner.at("arcs").at(arc).at("tables").at(table).at("values").at(1).at(1).get<double>();
}

}  // namespace

TEST(SequentialShard, ClockEdgesFillRiseAndFallOfBothOutputs)
{
    // event 0 stores 0 (Q falls), event 1 stores 1 (Q rises)
    json corner = run_flop_shard("clock", sequential_shard("CLK"),
                                 sequence_answer({{true, false}, {false, true}}, {150e-12, 170e-12}));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    double x = corner.at("index_1").at(1), y = corner.at("index_2").at(1);
    EXPECT_NEAR(table_entry(corner, 0, "cell_fall"), plane(150e-12, x, y), 1e-18);
    EXPECT_NEAR(table_entry(corner, 0, "cell_rise"), plane(170e-12, x, y), 1e-18);
    EXPECT_NEAR(table_entry(corner, 1, "cell_rise"), plane(150e-12, x, y) + 7e-12, 1e-18);
    EXPECT_NEAR(table_entry(corner, 1, "cell_fall"), plane(170e-12, x, y) + 7e-12, 1e-18);
    EXPECT_EQ(corner.at("arcs").at(0).at("tables").size(), 4u);

    // the whole cell's energy less leakage over the window, and CV^2 where Q rises
    const json& arc = corner.at("arcs").at(0);
    EXPECT_TRUE(arc.contains("rise_power") && arc.contains("fall_power"));
}

TEST(SequentialShard, ClearTakesTheSlowestSideStateInEitherOrder)
{
    // four clear edges, from CLK=0 D=0 to CLK=1 D=1
    const std::vector<std::pair<bool, bool>> clears(4, {true, false});
    for (size_t slow : {size_t(1), size_t(2)}) {
        std::vector<double> delays = {120e-12, 120e-12, 120e-12, 120e-12};
        delays[slow] = 160e-12;
        delays[3 - slow] = 140e-12;
        json corner = run_flop_shard(fmt::format("clear_{}", slow), sequential_shard("RESET_B"),
                                     sequence_answer(clears, delays));
        ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
        double x = corner.at("index_1").at(1), y = corner.at("index_2").at(1);
        EXPECT_NEAR(table_entry(corner, 0, "cell_fall"), plane(160e-12, x, y), 1e-18) << slow;
        EXPECT_NEAR(table_entry(corner, 1, "cell_rise"), plane(160e-12, x, y) + 7e-12, 1e-18) << slow;
        const json& clear = corner.at("arcs").at(0);
        EXPECT_EQ(clear.at("tables").size(), 2u);
        EXPECT_TRUE(clear.contains("fall_power"));
        EXPECT_FALSE(clear.contains("rise_power"));
        EXPECT_EQ(clear.at("states").size(), 4u);
    }
}

TEST(SequentialShard, WrongSenseOrMissingEdgeFails)
{
    ShardSpec spec = sequential_shard("RESET_B");
    spec.arcs[0].timing_sense = "negative_unate";
    const std::vector<std::pair<bool, bool>> clears(4, {true, false});
    json corner = run_flop_shard("clear_sense", spec, sequence_answer(clears, {1e-10, 1e-10, 1e-10, 1e-10}));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "kit sense negative_unate")) << corner.value("failure", "");

    spec = sequential_shard("RESET_B");
    spec.arcs[0].tables = {"cell_rise", "rise_transition"};
    corner = run_flop_shard("clear_rise", spec, sequence_answer(clears, {1e-10, 1e-10, 1e-10, 1e-10}));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "no edge that makes it")) << corner.value("failure", "");
}

TEST(SequentialShard, MissingShortOrUnsettledLineFails)
{
    const std::vector<std::pair<bool, bool>> clears(4, {true, false});
    Answer full = sequence_answer(clears, {1e-10, 1e-10, 1e-10, 1e-10});

    json corner = run_flop_shard("clear_missing", sequential_shard("RESET_B"),
                                 [full](const Request& request) -> std::vector<double> {
                                     if (contains(request.tag, "/probe/"))
                                         return {};
                                     return full(request);
                                 });
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "no result line")) << corner.value("failure", "");

    corner = run_flop_shard("clear_short", sequential_shard("RESET_B"), [full](const Request& request) {
        std::vector<double> values = full(request);
        values.pop_back();
        return values;
    });
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "a measurement failed")) << corner.value("failure", "");

    // Q left high after the third clear in every run
    corner = run_flop_shard("clear_unsettled", sequential_shard("RESET_B"), [full](const Request& request) {
        std::vector<double> values = full(request);
        if (request.tag.size() > 2 && request.tag.substr(request.tag.size() - 2) == "/2")
            values[3] = kVdd;
        return values;
    });
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "did not settle")) << corner.value("failure", "");
}

// ---------------------------------------------------------------------------
// sent commands
// ---------------------------------------------------------------------------

namespace {

const std::string kClampsClosed = "alter @VHOLD[pwl] = [ 0 1 1e-12 1 2e-12 0 ]";
const std::string kClampsOpen   = "alter @VHOLD[pwl] = [ 0 0 1 0 ]";

bool starts_with(const std::string& text, const std::string& head) { return text.rfind(head, 0) == 0; }

std::vector<std::string> split(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::istringstream in(text);
    for (std::string part; std::getline(in, part, separator);)
        parts.push_back(part);
    return parts;
}

std::string last_part(const std::string& tag) { return tag.substr(tag.rfind('/') + 1); }

// tag of the batch's result line with `prefix`, or empty
std::string tag_of(const std::vector<std::string>& batch, const std::string& prefix)
{
    for (const auto& command : batch)
        if (starts_with(command, "echo " + prefix + " "))
            return split(command, ' ').at(2);
    return "";
}

size_t place_of(const std::vector<std::string>& batch, const std::string& command)
{
    auto found = std::find(batch.begin(), batch.end(), command);
    return found == batch.end() ? std::string::npos : size_t(found - batch.begin());
}

struct Tran {
    double step = 0;
    double stop = 0;
    size_t place = 0;
};

// the batch's one tran line
Tran tran_of(const std::vector<std::string>& batch)
{
    std::vector<Tran> found;
    for (size_t k = 0; k < batch.size(); ++k)
        if (starts_with(batch[k], "tran ")) {
            auto words = split(batch[k], ' ');
            found.push_back({std::stod(words.at(1)), std::stod(words.at(2)), k});
        }
    if (found.size() != 1)
        throw Error(fmt::format("{} tran lines in a batch", found.size()));
    return found.front();
}

// clamp voltages of a batch, VIC_0 first; every one before its tran line
std::vector<double> clamp_values(const std::vector<std::string>& batch)
{
    std::vector<double> values;
    for (size_t k = 0; k < batch.size(); ++k) {
        if (!starts_with(batch[k], "alter VIC_"))
            continue;
        auto words = split(batch[k], ' ');
        if (words.size() != 5 || words[2] != "dc" || std::stoul(words[1].substr(4)) != values.size() ||
            k > tran_of(batch).place)
            throw Error("clamp out of place: " + batch[k]);
        values.push_back(std::stod(words[4]));
    }
    return values;
}

Pwl pwl_of(const std::vector<std::string>& batch, const std::string& pin)
{
    const std::string head = "alter @" + side_source(pin) + "[pwl] = [";
    for (const auto& command : batch) {
        if (!starts_with(command, head))
            continue;
        std::istringstream words(command.substr(head.size()));
        Pwl wave;
        double time = 0, volts = 0;
        while (words >> time >> volts)
            wave.emplace_back(time, volts);
        return wave;
    }
    throw Error("no pwl of " + pin);
}

// first time the waveform passes `level`
double crossing(const Pwl& wave, double level)
{
    for (size_t k = 1; k < wave.size(); ++k) {
        auto [t0, v0] = wave[k - 1];
        auto [t1, v1] = wave[k];
        if ((v0 - level) * (v1 - level) <= 0 && v0 != v1)
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
    }
    throw Error("the waveform misses its threshold");
}

// a label's levels in order as bits, Q lowest
unsigned state_bits(const std::string& label)
{
    unsigned bits = 0;
    for (const auto& part : split(label, '.'))
        bits = 2 * bits + (split(part, '=').at(1) == "1" ? 1 : 0);
    return bits;
}

// node k of a held state at a voltage of its own
double node_voltage(const std::string& label, size_t k) { return 0.1 + 0.04 * state_bits(label) + 0.013 * double(k); }

using HeldEdit = std::function<void(const std::string& label, std::vector<double>& values)>;

// The reaching line of each held state ("@@H": supply, temperature, Q and
// Q_N at the rails of the label's Q, then node_voltage() of every node),
// passed through `edit`, and `answer` for every other line.
Answer with_nodes(const Answer& answer, const HeldEdit& edit = [](const std::string&, std::vector<double>&) {})
{
    return [answer, edit](const Request& request) -> std::vector<double> {
        if (request.prefix != "@@H" || !contains(request.tag, "/held/"))
            return answer(request);
        // the part after "held/", before a rerun's "/step"
        const std::string label = split(request.tag.substr(request.tag.find("/held/") + 6), '/').at(0);
        const bool q = state_bits(label) & 1;
        std::vector<double> values = {kVdd, 25, q ? kVdd : 0.0, q ? 0.0 : kVdd};
        for (size_t k = 0; values.size() < request.words.size(); ++k)
            values.push_back(node_voltage(label, k));
        edit(label, values);
        return values;
    };
}

Answer clock_events() { return sequence_answer({{true, false}, {false, true}}, {150e-12, 170e-12}); }

}  // namespace

// ---------------------------------------------------------------------------
// held states on a stand-in
// ---------------------------------------------------------------------------

TEST(HeldStates, EachStateIsReachedOnceAndClampedInEveryTransient)
{
    FlopLogic logic(kPins);
    const std::vector<Event> events = switching_events(logic, "CLK");
    Sent sent;
    json corner = run_flop_shard_as_is("held_clamps", sequential_shard("CLK"), with_nodes(clock_events()), &sent);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");

    std::map<std::string, int> reached;
    int held = 0;
    for (const auto& batch : sent) {
        std::string tag = tag_of(batch, "@@H");
        if (contains(tag, "/held/")) {
            ++reached[last_part(tag)];
            EXPECT_TRUE(clamp_values(batch).empty()) << tag;
            EXPECT_LT(place_of(batch, kClampsOpen), tran_of(batch).place) << tag;
            EXPECT_EQ(place_of(batch, kClampsClosed), std::string::npos) << tag;
            continue;
        }
        tag = tag_of(batch, "@@F");
        if (tag.empty())
            continue;
        ++held;
        const std::string label = logic.label(events.at(std::stoul(last_part(tag))).before);
        ASSERT_EQ(reached.count(label), 1u) << tag << ": held before its state was reached";
        std::vector<double> clamps = clamp_values(batch);
        ASSERT_EQ(clamps.size(), 2u) << tag;
        for (size_t k = 0; k < clamps.size(); ++k)
            EXPECT_NEAR(clamps[k], node_voltage(label, k), 1e-12) << tag << " node " << k;
        EXPECT_LT(place_of(batch, kClampsClosed), tran_of(batch).place) << tag;
        EXPECT_EQ(place_of(batch, kClampsOpen), std::string::npos) << tag;
    }
    EXPECT_GE(held, 8) << "pilot and four points, two events each";
    std::map<std::string, int> once = {{"CLK=0.D=0.RESET_B=1.Q=1", 1}, {"CLK=0.D=1.RESET_B=1.Q=0", 1}};
    EXPECT_EQ(reached, once);
    EXPECT_EQ(corner.at("counts").at("held_states").get<int>(), 2);
}

TEST(HeldStates, ReachingLineOffItsRailMissingOrShortFails)
{
    // Q of the Q=1 state just inside and just past 2% of the supply
    for (double volts : {1.1761, 1.1759}) {
        json corner = run_flop_shard_as_is(
            "held_rail", sequential_shard("CLK"),
            with_nodes(clock_events(), [volts](const std::string& label, std::vector<double>& values) {
                if (state_bits(label) & 1)
                    values[2] = volts;
            }));
        EXPECT_EQ(corner.at("ok").get<bool>(), volts > 1.176) << volts << " " << corner.value("failure", "");
        if (volts < 1.176) {
            EXPECT_TRUE(contains(corner.value("failure", ""),
                                 "held/CLK=0.D=0.RESET_B=1.Q=1: Q at 1.176 V after the edges that set the state"))
                << corner.value("failure", "");
        }
    }

    // Q_N of the Q=0 state just past its rail
    json corner = run_flop_shard_as_is("held_rail_qn", sequential_shard("CLK"),
                                       with_nodes(clock_events(), [](const std::string& label, std::vector<double>& values) {
                                           if (!(state_bits(label) & 1))
                                               values[3] = 1.1759;
                                       }));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "Q=0: Q_N at 1.176 V after the edges that set the state"))
        << corner.value("failure", "");

    const std::vector<std::pair<std::string, HeldEdit>> broken = {
        {"no result line", [](const std::string&, std::vector<double>& values) { values.clear(); }},
        {"a measurement failed", [](const std::string&, std::vector<double>& values) { values.pop_back(); }},
        {"non-numeric value 'nan'", [](const std::string&, std::vector<double>& values) { values[4] = std::nan(""); }},
    };
    for (const auto& [expected, edit] : broken) {
        corner = run_flop_shard_as_is("held_broken", sequential_shard("CLK"), with_nodes(clock_events(), edit));
        EXPECT_FALSE(corner.at("ok").get<bool>()) << expected;
        EXPECT_TRUE(contains(corner.value("failure", ""), expected)) << corner.value("failure", "");
    }
}

TEST(HeldStates, ReachingLineCutShortRunsOnceMoreAtASmallerStep)
{
    // every first reaching line short, every rerun whole
    Answer whole = with_nodes(clock_events());
    int reruns = 0;
    json corner = run_flop_shard_as_is("held_rerun", sequential_shard("CLK"),
                                       [&whole, &reruns](const Request& request) -> std::vector<double> {
                                           std::vector<double> values = whole(request);
                                           if (request.prefix == "@@H" && contains(request.tag, "/held/")) {
                                               if (contains(request.tag, "/step"))
                                                   ++reruns;
                                               else
                                                   values.pop_back();
                                           }
                                           return values;
                                       });
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    EXPECT_EQ(reruns, 2);  // the two CLK side states

    // short again on the rerun
    corner = run_flop_shard_as_is("held_rerun_short", sequential_shard("CLK"), [&whole](const Request& request) {
        std::vector<double> values = whole(request);
        if (request.prefix == "@@H" && contains(request.tag, "/held/"))
            values.pop_back();
        return values;
    });
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "/step")) << corner.value("failure", "");
}

TEST(HeldStates, ArcEventAwayFromItsStateOrWithoutItsLineFails)
{
    // one word of event `event`'s line set to `volts`, or the line left out
    auto edited = [](size_t event, size_t word, double volts) -> Answer {
        Answer full = clock_events();
        return [=](const Request& request) {
            std::vector<double> values = full(request);
            if (last_part(request.tag) != std::to_string(event))
                return values;
            if (word >= values.size())
                return std::vector<double>{};
            values[word] = volts;
            return values;
        };
    };

    // event 1 starts from Q=0: Q just inside and just past its rail
    json corner = run_flop_shard("event_inside", sequential_shard("CLK"), edited(1, 2, 0.0239));
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    corner = run_flop_shard("event_past", sequential_shard("CLK"), edited(1, 2, 0.0241));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""),
                         "/1: Q at 0.0241 V before the edge of CLK, not at the rail of CLK=0.D=1.RESET_B=1.Q=0"))
        << corner.value("failure", "");

    // event 0 starts from Q=1: Q_N just past its rail
    corner = run_flop_shard("event_past_qn", sequential_shard("CLK"), edited(0, 4, 0.0241));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "/0: Q_N at 0.0241 V before the edge of CLK"))
        << corner.value("failure", "");

    // no line for event 1 alone
    corner = run_flop_shard("event_missing", sequential_shard("CLK"), edited(1, 99, 0.0));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "/1: no result line")) << corner.value("failure", "");
}

// ---------------------------------------------------------------------------
// arc windows
// ---------------------------------------------------------------------------

TEST(SequentialShard, WindowAfterThePilotIsTheLaterOfEdgeEndAndDelayPastThreshold)
{
    Thresholds thresholds;
    Stimulus ruler({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    for (bool slow : {false, true}) {
        ShardSpec spec = sequential_shard("CLK");
        if (slow)
            for (auto& arc : spec.arcs)
                arc.index_1 = {2e-9, 3e-9};
        std::map<std::string, std::vector<double>> answered;
        Answer full = clock_events();
        Sent sent;
        json corner = run_flop_shard(slow ? "window_edge" : "window_delay", spec,
                                     [&answered, full](const Request& request) {
                                         return answered[request.tag] = full(request);
                                     },
                                     &sent);
        ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");

        int checked = 0;
        for (size_t b = 0; b < sent.size(); ++b) {
            const std::string pilot = tag_of(sent[b], "@@F");
            const size_t at = pilot.find("/pilot/");
            if (at == std::string::npos)
                continue;
            const std::string measured = pilot.substr(0, at) + pilot.substr(at + 6);
            const double x = std::stod(split(pilot, '/').at(4)) * 1e-9;

            // Q's and Q_N's delay and four slews, past the input threshold
            const std::vector<double>& line = answered.at(pilot);
            const double reach = std::max(line.at(9) + 4 * line.at(10), line.at(11) + 4 * line.at(12));
            const double edge = ruler.length(x, true), past = ruler.to_threshold(x, true) + reach;
            EXPECT_EQ(edge > past, slow) << pilot;
            for (size_t c = b + 1; c < sent.size(); ++c)
                if (tag_of(sent[c], "@@F") == measured) {
                    EXPECT_NEAR(tran_of(sent[c]).stop, 110e-12 + std::max(edge, past) + 20e-12, 1e-17) << measured;
                    ++checked;
                    break;
                }
        }
        EXPECT_EQ(checked, 2) << "both events of the first point";
    }
}

// ---------------------------------------------------------------------------
// constraint search starts and probe stops
// ---------------------------------------------------------------------------

namespace {

// setup of D rising over three D slews and two clock slews
ShardSpec setup_grid_shard()
{
    ShardSpec spec = setup_shard();
    spec.name = "dfrbp_1_setup_grid_synthetic";
    spec.constraints = {
        {"D", "CLK", "setup_rising", {{"rise_constraint", {0.02e-9, 0.2e-9, 0.5e-9}, {0.02e-9, 0.5e-9}}}}};
    return spec;
}

const json& grid_search(const json& corner, size_t i, size_t j)
{
    return corner.at("tables").at(0).at("points").at(2 * i + j).at("states").at(0);
}

// the clock's high pulse over three slews, from its two side states
ShardSpec clock_pulse_shard()
{
    ShardSpec spec = flop_base();
    spec.name = "dfrbp_1_clock_pulse_synthetic";
    spec.kind = "constraint";
    spec.related = "CLK";
    spec.constraints = {{"CLK", "CLK", "min_pulse_width", {{"rise_constraint", {0.02e-9, 0.04e-9, 0.5e-9}, {}}}}};
    return spec;
}

// tag: corner/cell/type.pin/table/Xns/STATE/role/+OFFSETps; Q starts at the
// state's own level and a pulse of `needs` or more flips it, 150 ps after
// the clock's edge
Answer clock_pulse(const std::map<std::string, double>& needs)
{
    return [needs](const Request& request) {
        auto parts = split(request.tag, '/');
        const bool q = state_bits(parts.at(5)) & 1;
        double need = needs.at(parts.at(5)), width = std::stod(parts.at(7)) * 1e-12;
        bool flipped = width >= need;
        std::vector<double> values = {kVdd, 25, q ? kVdd : 0.0, flipped != q ? kVdd : 0.0};
        if (flipped && request.words.size() == 5)
            values.push_back(150e-12 * (1 + 0.5 * std::exp(-(width - need) / 20e-12)));
        return values;
    };
}

}  // namespace

TEST(ConstraintSearchStart, ColumnLineThroughTheTwoPointsBefore)
{
    SetupModel model;
    model.by_slew = {{0.02e-9, 100e-12}, {0.2e-9, 160e-12}, {0.5e-9, 240e-12}};
    json corner = run_flop_shard("setup_grid", setup_grid_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& values = corner.at("tables").at(0).at("values");
    const double first = values.at(0).at(0), second = values.at(1).at(0);
    ASSERT_GT(second - first, 50e-12) << "the two must differ for an exchange to move the line";

    EXPECT_EQ(grid_search(corner, 0, 0).at("start"), "whole");
    EXPECT_EQ(grid_search(corner, 1, 0).at("start"), "whole") << "one point before in the column";
    const json& window = grid_search(corner, 2, 0).at("window");
    EXPECT_EQ(grid_search(corner, 2, 0).at("start"), "neighbour");
    EXPECT_NEAR(window.at(0).get<double>(), 2 * second - first - 250e-12, 1e-18);
    EXPECT_NEAR(window.at(1).get<double>(), 2 * second - first + 250e-12, 1e-18);
    EXPECT_NEAR(values.at(2).at(0).get<double>(), 240e-12 + 20e-12 * std::log(5.0), 1e-12);

    // the point before in the row still comes first
    EXPECT_NEAR(grid_search(corner, 2, 1).at("window").at(0).get<double>(),
                values.at(2).at(0).get<double>() - 250e-12, 1e-18);
}

TEST(ConstraintRefinement, CentreWithinHalfTheBoundStopsAtTwoProbes)
{
    // straight in each cell: both centres lie on their corners' mean
    SetupModel model;
    model.by_slew = {{0.02e-9, 100e-12}, {0.2e-9, 160e-12}, {0.5e-9, 240e-12}};
    json corner = run_flop_shard("setup_centre_within", setup_grid_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& table = corner.at("tables").at(0);
    EXPECT_EQ(table.at("index_1").size(), 3u);
    EXPECT_EQ(table.at("index_2").size(), 2u);
    int centres = 0;
    for (const auto& point : table.at("points")) {
        if (point.at("kind") != "probe")
            continue;
        ++centres;
        const json& state = point.at("states").at(0);
        EXPECT_EQ(state.at("start"), "centre");
        EXPECT_FALSE(point.contains("value"));
        ASSERT_TRUE(point.contains("within")) << point.dump();
        EXPECT_EQ(state.at("probes").size(), 2u);

        // the mean of its corners less and plus half the bound of the
        // least value between them
        const size_t i = point.at("slew").get<double>() < 0.2e-9 ? 0 : 1;
        const json& values = table.at("values");
        const double mean = 0.25 * (values.at(i).at(0).get<double>() + values.at(i).at(1).get<double>() +
                                    values.at(i + 1).at(0).get<double>() + values.at(i + 1).at(1).get<double>());
        const double side = 0.5 * arc_bound(mean - 0.5 * arc_bound(mean));
        EXPECT_NEAR(point.at("within").at(0).get<double>(), mean - side, 1e-18);
        EXPECT_NEAR(point.at("within").at(1).get<double>(), mean + side, 1e-18);
        const double knee = model.along_data(point.at("slew").get<double>()) + 20e-12 * std::log(5.0);
        EXPECT_GT(knee, mean - side);
        EXPECT_LE(knee, mean + side);
    }
    EXPECT_EQ(centres, 2);
}

TEST(ConstraintRefinement, CentrePastHalfTheBoundIsSearchedWhole)
{
    // 8 ps below the line at 0.26 ns of clock slew: the centres miss
    SetupModel model;
    model.by_slew = {{0.02e-9, 100e-12}, {0.2e-9, 160e-12}, {0.5e-9, 240e-12}};
    model.bend = [](double y) {
        double u = (y - 0.26e-9) / 0.24e-9;
        return -8e-12 * (1 - u * u);
    };
    json corner = run_flop_shard("setup_centre_past", setup_grid_shard(), model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& table = corner.at("tables").at(0);
    EXPECT_GT(table.at("index_2").size(), 2u);
    const json& first_centre = table.at("points").at(6);
    ASSERT_EQ(first_centre.at("kind"), "probe");
    EXPECT_NEAR(first_centre.at("related_slew").get<double>(), 0.26e-9, 1e-18);
    EXPECT_EQ(first_centre.at("states").at(0).at("start"), "centre");
    EXPECT_FALSE(first_centre.contains("within"));
    ASSERT_TRUE(first_centre.contains("value"));
    EXPECT_GT(first_centre.at("states").at(0).at("probes").size(), 2u);
    const double knee = model.along_data(first_centre.at("slew").get<double>()) - 8e-12 + 20e-12 * std::log(5.0);
    EXPECT_GE(first_centre.at("value").get<double>(), knee);
    EXPECT_LE(first_centre.at("value").get<double>(), knee + search_resolution(knee));
}

TEST(ConstraintRefinement, CentreHeldWithinIsSearchedWholeWhenAnEdgeNeedsIt)
{
    // D slew 0.02 and 0.5 ns by clock slew 0.02, 0.26 and 0.5 ns. A bend
    // along D slew below 0.26 ns of clock slew splits the lower cell at
    // 0.26 ns of D slew. The upper cell's centre, (0.26, 0.38), lies on its
    // corners' mean and is held within; a smooth dip at (0.38, 0.38) then
    // fails the new upper right cell, whose edge midpoint it is.
    ShardSpec spec = setup_shard();
    spec.constraints[0].tables[0].index_1 = {0.02e-9, 0.5e-9};
    spec.constraints[0].tables[0].index_2 = {0.02e-9, 0.26e-9, 0.5e-9};
    SetupModel model;
    model.capture_slow = model.capture_fast;
    model.surface = [](double x, double y) {
        const double u = (x - 0.26e-9) / 0.24e-9;
        const double lower = -20e-12 * (1 - u * u) * std::max(0.0, (0.26e-9 - y) / 0.24e-9);
        const double r = std::hypot(x - 0.38e-9, y - 0.38e-9) / 0.08e-9;
        const double dip = r < 1 ? -20e-12 * std::pow(std::cos(M_PI * r / 2), 2) : 0.0;
        return lower + dip;
    };
    json corner = run_flop_shard("setup_resumed", spec, model.answer());
    const json& table = corner.at("tables").at(0);
    const json* resumed = nullptr;
    for (const auto& point : table.at("points"))
        if (std::fabs(point.at("slew").get<double>() - 0.26e-9) < 1e-18 &&
            std::fabs(point.at("related_slew").get<double>() - 0.38e-9) < 1e-18)
            resumed = &point;
    ASSERT_NE(resumed, nullptr);
    EXPECT_EQ(resumed->at("states").at(0).at("start"), "resumed") << resumed->dump();
    EXPECT_FALSE(resumed->contains("within"));
    ASSERT_TRUE(resumed->contains("value"));
    const double knee = model.capture_fast + 20e-12 * std::log(5.0);
    EXPECT_GE(resumed->at("value").get<double>(), knee);
    EXPECT_LE(resumed->at("value").get<double>(), knee + search_resolution(knee));

    // every other record keeps its own place
    const json& first = table.at("points").at(0);
    EXPECT_NEAR(first.at("slew").get<double>(), 0.02e-9, 1e-18);
    EXPECT_NEAR(first.at("related_slew").get<double>(), 0.02e-9, 1e-18);
    EXPECT_EQ(first.at("kind"), "grid");
    std::set<std::pair<double, double>> places;
    for (const auto& point : table.at("points"))
        EXPECT_TRUE(places.insert({point.at("slew").get<double>(), point.at("related_slew").get<double>()}).second)
            << point.dump();
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
}

TEST(ConstraintRefinement, EdgeMidpointThatMissesTheFinalTableAddsItsSlew)
{
    // A 20 ps bend along D slew splits the one cell along D slew until its
    // centres hold. An 8 ps bend along clock slew, only where D slew is
    // below 0.08 ns, leaves every centre alone, but the first cell's edge
    // midpoint at (0.02, 0.26) misses the table by 1.29 of its bound.
    ShardSpec spec = setup_shard();
    spec.constraints[0].tables[0].index_1 = {0.02e-9, 0.5e-9};
    SetupModel model;
    model.capture_slow = model.capture_fast;
    model.surface = [](double x, double y) {
        const double u = (x - 0.26e-9) / 0.24e-9, w = (y - 0.26e-9) / 0.24e-9;
        return -20e-12 * (1 - u * u) - 8e-12 * (1 - w * w) * std::max(0.0, 1 - (x - 0.02e-9) / 0.06e-9);
    };
    json corner = run_flop_shard("setup_edge_midpoint", spec, model.answer());
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& table = corner.at("tables").at(0);
    EXPECT_EQ(table.at("index_1").size(), 5u);
    ASSERT_EQ(table.at("index_2").size(), 3u);
    EXPECT_NEAR(table.at("index_2").at(1).get<double>(), 0.26e-9, 1e-18);
    const double knee = model.capture_fast - 8e-12 + 20e-12 * std::log(5.0);
    EXPECT_GE(table.at("values").at(0).at(1).get<double>(), knee);
    EXPECT_LE(table.at("values").at(0).at(1).get<double>(), knee + search_resolution(knee));
}

TEST(ConstraintSearchStart, FailedPointBeforeInTheColumnGivesTheWholeWindow)
{
    SetupModel model;
    model.by_slew = {{0.02e-9, 100e-12}, {0.2e-9, 10e-9}, {0.5e-9, 240e-12}};
    json corner = run_flop_shard("setup_grid_gap", setup_grid_shard(), model.answer());
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(grid_search(corner, 1, 0).contains("failure"));
    EXPECT_EQ(grid_search(corner, 2, 0).at("start"), "whole");
    EXPECT_NEAR(corner.at("tables").at(0).at("values").at(2).at(0).get<double>(),
                240e-12 + 20e-12 * std::log(5.0), 1e-12);
}

TEST(ConstraintSearchStart, SecondSideStateStartsFromTheFirstsAnswer)
{
    // A falling threshold of 30% puts the least pulse at a fifth of the edge.
    const std::string first = "CLK=0.D=0.RESET_B=1.Q=1", second = "CLK=0.D=1.RESET_B=1.Q=0";
    ShardSpec spec = clock_pulse_shard();
    spec.corners[0].thresholds.input_fall = 0.3;
    Stimulus ruler({{"CLK", false}}, spec.corners[0].thresholds, kVdd, std::nullopt);
    auto least = [&](double x) { return ruler.to_threshold(x, false) - ruler.to_threshold(x, true); };

    json corner = run_flop_shard("clock_pulse", spec, clock_pulse({{first, 100e-12}, {second, 120e-12}}));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    auto states = [&](size_t i) -> const json& { return corner.at("tables").at(0).at("points").at(i).at("states"); };
    for (size_t i = 0; i < 3; ++i) {
        ASSERT_EQ(states(i).at(0).at("state"), first);
        EXPECT_EQ(states(i).at(0).at("start"), "whole") << "a pulse takes no other slew's answer, " << i;
        EXPECT_EQ(states(i).at(1).at("start"), "neighbour") << i;
    }

    // 0.02 ns: 250 ps below the first state's answer is short of the least pulse
    double answer = states(0).at(0).at("value");
    ASSERT_LT(answer - 250e-12, least(0.02e-9));
    EXPECT_NEAR(states(0).at(1).at("window").at(0).get<double>(), least(0.02e-9), 1e-18);
    EXPECT_NEAR(states(0).at(1).at("window").at(1).get<double>(), answer + 250e-12, 1e-18);

    // 0.5 ns: it is not
    answer = states(2).at(0).at("value");
    ASSERT_GT(answer - 250e-12, least(0.5e-9));
    EXPECT_NEAR(states(2).at(1).at("window").at(0).get<double>(), answer - 250e-12, 1e-18);
    EXPECT_NEAR(states(2).at(1).at("window").at(1).get<double>(), answer + 250e-12, 1e-18);

    // the first state failing at every point
    corner = run_flop_shard("clock_pulse_gap", spec, clock_pulse({{first, 10e-9}, {second, 120e-12}}));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(states(0).at(0).contains("failure"));
    EXPECT_EQ(states(0).at(1).at("start"), "whole");
    EXPECT_NEAR(states(0).at(1).at("window").at(0).get<double>(), least(0.02e-9), 1e-18);
    EXPECT_TRUE(states(0).at(1).contains("value"));
}

TEST(ConstraintProbes, RemovalStepsASixthOfTheEdgeAndItsHalvingATwelfth)
{
    // clock edges of 0.02 and 0.5 ns against the 18.6 ps kit slew's edge,
    // which wins: 31 ps / 6, and half of that for the check
    Sent sent;
    json corner = run_flop_shard("removal_step", removal_shard(), removal_answer(-40e-12, 0.0), &sent);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    Thresholds thresholds;
    Stimulus ruler({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    const double ramp = ruler.length(18.6e-12, true) / 6;
    int probes = 0, halved = 0;
    for (const auto& batch : sent) {
        const std::string tag = tag_of(batch, "@@C");
        if (tag.empty())
            continue;
        const ProbeTag probe = parse_probe(tag);
        const double step = tran_of(batch).step;
        if (probe.role == "halved") {
            EXPECT_NEAR(step, ramp / 2, 1e-5 * step) << tag;
            ++halved;
        } else {
            EXPECT_NEAR(step, ramp, 1e-5 * step) << tag;
            ++probes;
        }
    }
    EXPECT_GT(probes, 0);
    EXPECT_GT(halved, 0);
}

TEST(ConstraintProbes, StopAtTheLaterThresholdPlusSettleAndPushOutStep)
{
    // A push-out probe steps the least of a sixth of its own edges, a sixth
    // of the 18.6 ps kit slew's edge (5.17 ps) and a twentieth of the
    // reference. Clock edges of 0.01, 0.02 and 0.5 ns with references of
    // 300, 300 and 60 ps let each of the three win once.
    SetupModel model;
    model.reference = 300e-12;
    model.edit = [](const ProbeTag& tag, std::vector<double>& values) {
        if (tag.related_slew > 0.1e-9 && values.size() == 5)
            values[4] *= 0.2;
    };
    ShardSpec spec = setup_shard();
    spec.constraints[0].tables[0].index_2 = {0.01e-9, 0.02e-9, 0.5e-9};
    Sent sent;
    json corner = run_flop_shard("setup_stop", spec, model.answer(), &sent);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");

    Thresholds thresholds;
    Stimulus ruler({{"CLK", false}}, thresholds, kVdd, std::nullopt);
    const double kit = ruler.length(18.6e-12, true) / 6;
    int data_later = 0, clock_later = 0;
    std::set<std::string> winners;
    for (const auto& batch : sent) {
        const std::string tag = tag_of(batch, "@@C");
        if (tag.empty())
            continue;
        ProbeTag probe = parse_probe(tag);
        const double reference = probe.related_slew > 0.1e-9 ? 60e-12 : 300e-12;
        const double data = crossing(pwl_of(batch, "D"), 0.5 * kVdd);
        const double clock = crossing(pwl_of(batch, "CLK"), 0.5 * kVdd);
        ++(data > clock ? data_later : clock_later);

        const Tran tran = tran_of(batch);
        const double settle = probe.role == "reference" ? 3e-9 : 1e-9 + 4 * reference;
        EXPECT_NEAR(tran.stop, std::max(data, clock) + settle, 1e-17) << tag;

        // the tag gives slews to six digits
        const double edges = std::min(ruler.length(probe.slew, true), ruler.length(probe.related_slew, true)) / 6;
        if (probe.role == "reference") {
            EXPECT_NEAR(tran.step, std::min(edges, kit), 1e-5 * tran.step) << tag;
            continue;
        }
        const double least = std::min({edges, kit, reference / 20});
        if (probe.role == "halved") {
            EXPECT_NEAR(tran.step, least / 2, 1e-5 * tran.step) << tag;
            continue;
        }
        EXPECT_NEAR(tran.step, least, 1e-5 * tran.step) << tag;
        winners.insert(least == edges ? "edges" : least == kit ? "kit" : "reference");
    }
    EXPECT_GT(data_later, 0);
    EXPECT_GT(clock_later, 0);
    EXPECT_EQ(winners, (std::set<std::string>{"edges", "kit", "reference"}));
}
