// ---------------------------------------------------------------------------
// test_arcs.cpp  side states, slowest state and non-unate arcs
// ---------------------------------------------------------------------------
#include "characterise/function.hpp"
#include "characterise/shard.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "direct.hpp"
#include "helpers.hpp"
#include "replay.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <unistd.h>

using namespace dapath;
using namespace dapath::characterise;
using namespace dapath::test_helpers;
using nlohmann::json;
namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// sg13g2_a221oi_1 side states
// ---------------------------------------------------------------------------

namespace {

const std::vector<std::string> kAoiInputs = {"A1", "A2", "B1", "B2", "C1"};
const char* const kAoiFunction = "!((A1*A2)+(B1*B2)+C1)";

std::vector<std::string> labels(const std::vector<SideState>& states)
{
    std::vector<std::string> text;
    for (const auto& state : states)
        text.push_back(state.label());
    return text;
}

}  // namespace

TEST(Aoi221States, CountPerRelatedPinAndInAll)
{
    Function aoi(kAoiFunction);
    const std::map<std::string, size_t> expected = {{"A1", 3}, {"A2", 3}, {"B1", 3}, {"B2", 3}, {"C1", 9}};
    size_t total = 0;
    for (const auto& [pin, count] : expected) {
        auto states = sensitising_states(aoi, kAoiInputs, pin);
        EXPECT_EQ(states.size(), count) << pin;
        for (const auto& state : states) {
            EXPECT_FALSE(state.output_rises_with_input) << pin << " " << state.label();
            EXPECT_EQ(state.side.size(), 4u) << pin;
            EXPECT_EQ(state.side.count(pin), 0u) << pin;
        }
        EXPECT_EQ(sense_of(states), "negative_unate") << pin;
        total += states.size();
    }
    EXPECT_EQ(total, 21u);
}

TEST(Aoi221States, A1StatesInAscendingOrder)
{
    auto states = sensitising_states(Function(kAoiFunction), kAoiInputs, "A1");
    EXPECT_EQ(labels(states), (std::vector<std::string>{"A2=1 B1=0 B2=0 C1=0", "A2=1 B1=0 B2=1 C1=0",
                                                        "A2=1 B1=1 B2=0 C1=0"}));
}

TEST(Aoi221States, EachKitWhenOfC1PicksOneState)
{
    auto all = sensitising_states(Function(kAoiFunction), kAoiInputs, "C1");
    const std::map<std::string, std::string> kit_when = {
        {"(A1 * !A2 * !B1 * !B2)", "A1=1 A2=0 B1=0 B2=0"},
        {"(!A1 * A2 * !B1 * !B2)", "A1=0 A2=1 B1=0 B2=0"},
        {"(!A1 * !A2 * B1 * !B2)", "A1=0 A2=0 B1=1 B2=0"},
        {"(!A1 * !A2 * !B1 * B2)", "A1=0 A2=0 B1=0 B2=1"},
        {"(!A1 * !A2 * !B1 * !B2)", "A1=0 A2=0 B1=0 B2=0"},
    };
    for (const auto& [when, label] : kit_when) {
        auto chosen = states_for_when(all, when, "a221oi_1 C1");
        ASSERT_EQ(chosen.size(), 1u) << when;
        EXPECT_EQ(chosen[0].label(), label) << when;
        EXPECT_EQ(sense_of(chosen), "negative_unate") << when;
    }
}

TEST(Aoi221States, KitWhensOfA1CoverItsThreeStates)
{
    auto all = sensitising_states(Function(kAoiFunction), kAoiInputs, "A1");
    std::set<std::string> covered;
    for (const char* when : {"(A2 * B1 * !B2 * !C1)", "(A2 * !B1 * B2 * !C1)", "(A2 * !B1 * !B2 * !C1)"}) {
        auto chosen = states_for_when(all, when, "a221oi_1 A1");
        ASSERT_EQ(chosen.size(), 1u) << when;
        covered.insert(chosen[0].label());
    }
    auto every = labels(all);
    EXPECT_EQ(covered, std::set<std::string>(every.begin(), every.end()));
}

TEST(Aoi221States, UnsatisfiableRelatedOrGarbledWhenFails)
{
    auto all = sensitising_states(Function(kAoiFunction), kAoiInputs, "A1");
    // B1 and B2 both high hold Y low whatever A1 does
    EXPECT_THROW(states_for_when(all, "(A2 * B1 * B2 * !C1)", "a221oi_1 A1"), Error);
    EXPECT_THROW(states_for_when(all, "(A1 * A2 * !B1 * !C1)", "a221oi_1 A1"), Error);
    EXPECT_THROW(states_for_when(all, "(A2 * B1 * !B2 * !C1", "a221oi_1 A1"), Error);
    EXPECT_THROW(states_for_when(all, "(A2 * B1 * !B2 * !D1)", "a221oi_1 A1"), Error);
}

// ---------------------------------------------------------------------------
// sg13g2_xor2_1 A on a stand-in simulator
// ---------------------------------------------------------------------------

namespace {

constexpr double kVdd = 1.2;

// Base delays in picoseconds by the value of B and the input edge (0 after
// the rising input, 1 after the falling one). Every surface is a plane, so
// bilinear interpolation is exact and no index value is added.
struct Bases {
    double delay[2][2];
};

double delay_of(const Bases& bases, int side, int edge, double x, double y)
{
    return bases.delay[side][edge] * 1e-12 + 0.02 * x + 100.0 * y;
}

double slew_of(const Bases& bases, int side, int edge, double x, double y)
{
    return (bases.delay[side][edge] - 6.0) * 1e-12 + 0.01 * x + 150.0 * y;
}

// corner/cell/pin/state/kind/Xns/YpF[/pilot|/halved]
struct Point {
    std::string state;
    double slew = 0;
    double load = 0;
};

Point parse_point(const std::string& tag)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(tag);
    while (std::getline(in, part, '/'))
        parts.push_back(part);
    if (parts.size() < 7)
        throw Error("tag " + tag + ": too few parts");
    return {parts[3], std::stod(parts[5]) * 1e-9, std::stod(parts[6]) * 1e-12};
}

int side_of(const std::string& state)
{
    if (state == "B=0")
        return 0;
    if (state == "B=1")
        return 1;
    throw Error("stand-in: unknown state " + state);
}

// With B low X follows A and with B high it is the inverse, which sets the
// rails at the end of each window. `rails_of` names the state whose rails
// each state reports.
Answer xor_stand_in(const Bases& bases, const std::function<int(int side)>& rails_of = [](int side) { return side; })
{
    return [bases, rails_of](const Request& request) {
        if (request.prefix == "@@Q")
            return std::vector<double>{-3.4e-11, kVdd, 25};
        Point point = parse_point(request.tag);
        int side = side_of(point.state);
        double x = point.slew, y = point.load;
        double first_window = std::stod(request.words.at(request.words.size() - 2));
        double second_window = std::stod(request.words.back());
        bool rises_first = rails_of(side) == 0;
        // the rising output's supply charge holds the load's C VDD
        const double load_charge = y * kVdd;
        return std::vector<double>{delay_of(bases, side, 0, x, y), slew_of(bases, side, 0, x, y),
                                   delay_of(bases, side, 1, x, y), slew_of(bases, side, 1, x, y),
                                   -2e-15 - (rises_first ? load_charge : 0.0),
                                   -6e-15 - (rises_first ? 0.0 : load_charge),
                                   -4.5e-15,                       4.5e-15,
                                   kVdd,                           25,
                                   rises_first ? kVdd : 0.0,       rises_first ? 0.0 : kVdd,
                                   first_window,                   second_window};
    };
}

KitArc xor_arc(const std::string& when, const std::string& sense, const std::string& sdf_cond)
{
    KitArc arc;
    arc.output = "X";
    arc.when = when;
    arc.sdf_cond = sdf_cond;
    arc.timing_sense = sense;
    arc.timing_type = "combinational";
    arc.index_1 = {0.02e-9, 0.2e-9, 0.6e-9};
    arc.index_2 = {0.001e-12, 0.04e-12, 0.1e-12};
    return arc;
}

// the kit's three arcs from A, in its order
enum XorArc { kWhenBLow, kUnconditional, kWhenBHigh };

ShardSpec xor_shard()
{
    CornerSetup corner;
    corner.name = "typ_1p20V_25C";
    corner.conditions = {kVdd, 25};

    ShardSpec spec;
    spec.name = "xor2_1_synthetic";
    spec.kind = "arc";
    spec.cell = "sg13g2_xor2_1";
    spec.related = "A";
    spec.ports = {"X", "A", "B", "VDD", "VSS"};
    spec.inputs = {"A", "B"};
    spec.functions = {{"X", "(A^B)"}};
    spec.arcs = {xor_arc("!B", "positive_unate", "(B == 1'b0)"), xor_arc("", "non_unate", ""),
                 xor_arc("B", "negative_unate", "(B == 1'b1)")};
    spec.corners = {corner};
    spec.seed = 11;
    spec.unseen_points = 5;
    spec.halving_every = 10;
    spec.input_run = "20261220T000000Z-test";
    return spec;
}

// Runs the shard on the stand-in and returns its one corner.
json run_xor(const std::string& name, const ShardSpec& spec, const Answer& answer)
{
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_arcs_{}_{}", name, getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/shard.json", to_json(spec).dump());
    int status = run_shard(dir, opener(answer));
    json corner = json::parse(read_file(dir + "/result.json")).at("corners").at(0);
    EXPECT_EQ(status, corner.at("ok").get<bool>() ? 0 : 1);
    fs::remove_all(dir);
    return corner;
}

double entry(const json& corner, int arc, const std::string& table, size_t i, size_t j)
{
    return corner.at("arcs").at(arc).at("tables").at(table).at("values").at(i).at(j).get<double>();
}

// Expected values of all three arcs at every grid point. With B low a
// rising input gives the rising output, with B high the falling output.
void expect_xor_tables(const json& corner, const Bases& bases)
{
    const auto xs = corner.at("index_1").get<std::vector<double>>();
    const auto ys = corner.at("index_2").get<std::vector<double>>();
    ASSERT_EQ(xs.size(), 3u);
    ASSERT_EQ(ys.size(), 3u);
    const double tolerance = 1e-15;
    for (size_t i = 0; i < xs.size(); ++i)
        for (size_t j = 0; j < ys.size(); ++j) {
            double x = xs[i], y = ys[j];
            auto d = [&](int side, int edge) { return delay_of(bases, side, edge, x, y); };
            auto s = [&](int side, int edge) { return slew_of(bases, side, edge, x, y); };
            std::string where = fmt::format(" at ({}, {})", i, j);

            EXPECT_NEAR(entry(corner, kWhenBLow, "cell_rise", i, j), d(0, 0), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBLow, "rise_transition", i, j), s(0, 0), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBLow, "cell_fall", i, j), d(0, 1), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBLow, "fall_transition", i, j), s(0, 1), tolerance) << where;

            EXPECT_NEAR(entry(corner, kWhenBHigh, "cell_rise", i, j), d(1, 1), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBHigh, "rise_transition", i, j), s(1, 1), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBHigh, "cell_fall", i, j), d(1, 0), tolerance) << where;
            EXPECT_NEAR(entry(corner, kWhenBHigh, "fall_transition", i, j), s(1, 0), tolerance) << where;

            EXPECT_NEAR(entry(corner, kUnconditional, "cell_rise", i, j), std::max(d(0, 0), d(1, 1)), tolerance)
                << where;
            EXPECT_NEAR(entry(corner, kUnconditional, "rise_transition", i, j), std::max(s(0, 0), s(1, 1)),
                        tolerance)
                << where;
            EXPECT_NEAR(entry(corner, kUnconditional, "cell_fall", i, j), std::max(d(0, 1), d(1, 0)), tolerance)
                << where;
            EXPECT_NEAR(entry(corner, kUnconditional, "fall_transition", i, j), std::max(s(0, 1), s(1, 0)),
                        tolerance)
                << where;
        }
}

// true when `arc` equals `source` in both delay tables at every grid point
bool delays_follow(const json& corner, int arc, int source)
{
    for (const char* table : {"cell_rise", "cell_fall"})
        for (size_t i = 0; i < 3; ++i)
            for (size_t j = 0; j < 3; ++j)
                if (entry(corner, arc, table, i, j) != entry(corner, source, table, i, j))
                    return false;
    return true;
}

}  // namespace

// ---------------------------------------------------------------------------
// slowest state of the unconditional arc
// ---------------------------------------------------------------------------

TEST(SlowestStatePick, StateWithBLowSlowerGivesItsValues)
{
    const Bases bases = {{{30, 26}, {18, 22}}};
    json corner = run_xor("slow_low", xor_shard(), xor_stand_in(bases));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1).substr(0, 800);
    expect_xor_tables(corner, bases);
    EXPECT_TRUE(delays_follow(corner, kUnconditional, kWhenBLow));
    EXPECT_FALSE(delays_follow(corner, kUnconditional, kWhenBHigh));
}

TEST(SlowestStatePick, StateWithBHighSlowerGivesItsValues)
{
    const Bases bases = {{{18, 22}, {30, 26}}};
    json corner = run_xor("slow_high", xor_shard(), xor_stand_in(bases));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1).substr(0, 800);
    expect_xor_tables(corner, bases);
    EXPECT_TRUE(delays_follow(corner, kUnconditional, kWhenBHigh));
    EXPECT_FALSE(delays_follow(corner, kUnconditional, kWhenBLow));
}

// ---------------------------------------------------------------------------
// non-unate edges
// ---------------------------------------------------------------------------

TEST(NonUnateEdges, EachOutputEdgeTakesItsOwnSlowerState)
{
    // cell_rise from B low with A rising (30 ps over 22 ps), cell_fall from
    // B high with A rising (34 ps over 18 ps)
    const Bases bases = {{{30, 18}, {34, 22}}};
    json corner = run_xor("edges", xor_shard(), xor_stand_in(bases));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1).substr(0, 800);
    expect_xor_tables(corner, bases);

    double x = corner.at("index_1").at(1), y = corner.at("index_2").at(1);
    EXPECT_NEAR(entry(corner, kUnconditional, "cell_rise", 1, 1), delay_of(bases, 0, 0, x, y), 1e-15);
    EXPECT_NEAR(entry(corner, kUnconditional, "cell_fall", 1, 1), delay_of(bases, 1, 0, x, y), 1e-15);

    const json& arcs = corner.at("arcs");
    EXPECT_EQ(arcs.at(kWhenBLow).at("timing_sense"), "positive_unate");
    EXPECT_EQ(arcs.at(kWhenBHigh).at("timing_sense"), "negative_unate");
    EXPECT_EQ(arcs.at(kUnconditional).at("timing_sense"), "non_unate");
    EXPECT_EQ(arcs.at(kWhenBLow).at("states"), json::array({"B=0"}));
    EXPECT_EQ(arcs.at(kWhenBHigh).at("states"), json::array({"B=1"}));
    EXPECT_EQ(arcs.at(kUnconditional).at("states"), json::array({"B=0", "B=1"}));
}

TEST(NonUnateEdges, StateWithBHighAtTheRailsOfBLowIsRefused)
{
    // the rising input must leave X low when B is high
    const Bases bases = {{{30, 18}, {34, 22}}};
    json corner = run_xor("wrong_rails", xor_shard(), xor_stand_in(bases, [](int) { return 0; }));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    std::string failure = corner.value("failure", "");
    EXPECT_TRUE(contains(failure, "B=1")) << failure;
    EXPECT_TRUE(contains(failure, "did not settle")) << failure;
}

// B high draws `factor` times the internal charge of B low on both edges,
// beside the load's
Answer charge_of_b_high(const Bases& bases, double factor)
{
    Answer base = xor_stand_in(bases);
    return [base, factor](const Request& request) {
        std::vector<double> values = base(request);
        if (request.prefix == "@@P" && parse_point(request.tag).state == "B=1") {
            values[4] += (factor - 1) * -2e-15;
            values[5] += (factor - 1) * -6e-15;
        }
        return values;
    };
}

// The arc without `when` holds the mean of its two states' energies, entry
// by entry, whichever state draws more
TEST(NonUnateEdges, ArcWithoutWhenHoldsTheMeanEnergyOfItsStates)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    for (double factor : {2.0, 0.5}) {
        json corner = run_xor(factor > 1 ? "mean_high" : "mean_low", xor_shard(), charge_of_b_high(bases, factor));
        ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
        std::map<std::string, const json*> by_when;
        for (const json& arc : corner.at("arcs"))
            by_when[arc.at("when").get<std::string>()] = &arc;
        ASSERT_EQ(by_when.size(), 3u);
        for (const char* table : {"rise_power", "fall_power"}) {
            const json& bare = by_when.at("")->at(table).at("values");
            const json& low = by_when.at("!B")->at(table).at("values");
            const json& high = by_when.at("B")->at(table).at("values");
            for (size_t i = 0; i < bare.size(); ++i)
                for (size_t j = 0; j < bare[i].size(); ++j) {
                    const double a = low[i][j], b = high[i][j];
                    EXPECT_GT(std::fabs(a - b), 1e-3 * std::max(std::fabs(a), std::fabs(b))) << table;
                    EXPECT_NEAR(bare[i][j].get<double>(), 0.5 * (a + b), 1e-9 * std::fabs(a + b)) << table;
                }
        }
        // off the grid only the leakage over the window bends, so the cycle
        // figure stays far inside 5%
        EXPECT_LT(std::fabs(by_when.at("")->at("cycle_unseen_worst_percent").get<double>()), 0.01);
    }
}

// A quiet operating point that gives no line, or one off the corner's
// supply, fails the corner
TEST(NonUnateEdges, MissingOrOffSupplyQuietPointFailsTheCorner)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    Answer full = xor_stand_in(bases);
    Answer missing = [full](const Request& request) {
        return request.prefix == "@@Q" && request.tag.find("B=1/quiet/high") != std::string::npos
                   ? std::vector<double>{}
                   : full(request);
    };
    json without = run_xor("quiet_missing", xor_shard(), missing);
    EXPECT_FALSE(without.at("ok").get<bool>());
    EXPECT_TRUE(contains(without.value("failure", ""), "B=1/quiet/high")) << without.value("failure", "");

    Answer off = [full](const Request& request) {
        std::vector<double> values = full(request);
        if (request.prefix == "@@Q")
            values[1] = 1.08;
        return values;
    };
    json off_supply = run_xor("quiet_off_supply", xor_shard(), off);
    EXPECT_FALSE(off_supply.at("ok").get<bool>());
    EXPECT_TRUE(contains(off_supply.value("failure", ""), "supply 1.08 V")) << off_supply.value("failure", "");
}

TEST(NonUnateEdges, MissingLineOfOneStateFailsTheCorner)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    Answer full = xor_stand_in(bases);
    Answer without_high = [full](const Request& request) {
        if (request.prefix == "@@Q")
            return full(request);
        return parse_point(request.tag).state == "B=1" ? std::vector<double>{} : full(request);
    };
    json corner = run_xor("missing_high", xor_shard(), without_high);
    EXPECT_FALSE(corner.at("ok").get<bool>());
    std::string failure = corner.value("failure", "");
    EXPECT_TRUE(contains(failure, "B=1")) << failure;
    EXPECT_TRUE(contains(failure, "no result line")) << failure;
}

TEST(NonUnateEdges, KitSenseAgainstTheFunctionFails)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    ShardSpec swapped = xor_shard();
    swapped.arcs[kWhenBLow].timing_sense = "negative_unate";
    json corner = run_xor("sense_low", swapped, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "kit sense negative_unate")) << corner.dump(1);

    swapped = xor_shard();
    swapped.arcs[kWhenBHigh].timing_sense = "positive_unate";
    corner = run_xor("sense_high", swapped, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "kit sense positive_unate")) << corner.dump(1);

    swapped = xor_shard();
    swapped.arcs[kUnconditional].timing_sense = "positive_unate";
    corner = run_xor("sense_whole", swapped, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "function gives non_unate")) << corner.dump(1);
}

// ---------------------------------------------------------------------------
// a when that no state satisfies
// ---------------------------------------------------------------------------

TEST(WhenWithoutState, ContradictionFailsTheCorner)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    ShardSpec spec = xor_shard();
    spec.arcs[kWhenBHigh].when = "B&!B";
    json corner = run_xor("when_none", spec, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "\"B&!B\"")) << corner.dump(1);
}

TEST(WhenWithoutState, RelatedPinInWhenFailsTheCorner)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    ShardSpec spec = xor_shard();
    spec.arcs[kWhenBLow].when = "A";
    json corner = run_xor("when_related", spec, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "when \"A\"")) << corner.dump(1);
}

TEST(WhenWithoutState, GarbledWhenFailsTheCorner)
{
    const Bases bases = {{{30, 18}, {34, 22}}};
    ShardSpec spec = xor_shard();
    spec.arcs[kWhenBHigh].when = "(B";
    json corner = run_xor("when_garbled", spec, xor_stand_in(bases));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "\"(B\"")) << corner.dump(1);
}

// ---------------------------------------------------------------------------
// sg13g2_xor2_1 A in ngspice against a direct deck
// ---------------------------------------------------------------------------

namespace {

// sg13g2_xor2_1 A at typ_1p20V_25C on a 3 by 3 grid of kit index values.
// Neighbouring kit values are taken because the tables are then flat enough
// that refinement adds no value, which keeps the run near ten seconds.
ShardSpec xor_shard_in_ngspice()
{
    auto sections = spice::read_model_sections(kit::corner_models());
    ShardSpec spec = xor_shard();
    spec.name = "xor2_1_test";
    spec.ports = spice::read_subckt_ports(kit::cell_netlist()).at("sg13g2_xor2_1");
    spec.corners[0].switch_commands = spice::corner_switch(sections.at("mos_tt"), kVdd, 25);
    spec.seed = 3;
    for (auto& arc : spec.arcs) {
        arc.index_1 = {0.0966e-9, 0.174e-9, 0.3294e-9};
        arc.index_2 = {0.0234e-12, 0.039e-12, 0.0648e-12};
    }
    return spec;
}

size_t index_of(const json& axis, double value)
{
    for (size_t k = 0; k < axis.size(); ++k)
        if (std::fabs(axis.at(k).get<double>() - value) <= 1e-9 * value)
            return k;
    throw Error(fmt::format("index value {} not on the axis", value));
}

}  // namespace

TEST(Xor2InNgspice, SideValueSetsTheEdgeAndDelaysMatchADirectDeck)
{
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_arcs_xor2_{}", getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/shard.json", to_json(xor_shard_in_ngspice()).dump());
    ASSERT_EQ(run_shard(dir), 0) << read_file(dir + "/result.json");
    json corner = json::parse(read_file(dir + "/result.json")).at("corners").at(0);
    fs::remove_all(dir);
    ASSERT_TRUE(corner.at("ok").get<bool>());

    // the unconditional arc is the slower state at every point
    size_t columns = corner.at("index_2").size();
    for (size_t i = 0; i < corner.at("index_1").size(); ++i)
        for (size_t j = 0; j < columns; ++j) {
            EXPECT_EQ(entry(corner, kUnconditional, "cell_rise", i, j),
                      std::max(entry(corner, kWhenBLow, "cell_rise", i, j),
                               entry(corner, kWhenBHigh, "cell_rise", i, j)));
            EXPECT_EQ(entry(corner, kUnconditional, "cell_fall", i, j),
                      std::max(entry(corner, kWhenBLow, "cell_fall", i, j),
                               entry(corner, kWhenBHigh, "cell_fall", i, j)));
        }

    // A rising at 0.174 ns and 0.039 pF, with index slews 20 to 80% of the ramp
    const double slew = 0.174e-9, load = 0.039e-12;
    size_t i = index_of(corner.at("index_1"), slew), j = index_of(corner.at("index_2"), load);
    const direct::Corner typical{"mos_tt", kVdd, 25};
    direct::XorEdge low = direct::xor2_a_rising(typical, slew / 0.6, load, false);
    direct::XorEdge high = direct::xor2_a_rising(typical, slew / 0.6, load, true);

    EXPECT_LT(low.start, 0.5 * kVdd);
    EXPECT_GT(low.end, 0.5 * kVdd);
    EXPECT_GT(high.start, 0.5 * kVdd);
    EXPECT_LT(high.end, 0.5 * kVdd);

    double rise = entry(corner, kWhenBLow, "cell_rise", i, j);
    double fall = entry(corner, kWhenBHigh, "cell_fall", i, j);
    EXPECT_NEAR(rise, low.delay, std::max(0.02 * std::fabs(low.delay), 1e-12));
    EXPECT_NEAR(fall, high.delay, std::max(0.02 * std::fabs(high.delay), 1e-12));
    std::cout << fmt::format("xor2_1 A at {} ns, {} pF: B low rise {:.4f} ps (shard {:.4f} ps), "
                             "B high fall {:.4f} ps (shard {:.4f} ps)\n",
                             slew * 1e9, load * 1e12, low.delay * 1e12, rise * 1e12, high.delay * 1e12,
                             fall * 1e12);
}
