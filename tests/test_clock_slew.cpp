// ---------------------------------------------------------------------------
// test_clock_slew.cpp  launching CLK to Q at the clock slew
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "common/numbers.hpp"
#include "correlate/clock_slew.hpp"
#include "helpers.hpp"
#include "liberty/library.hpp"
#include "place/place.hpp"

#include <gtest/gtest.h>

#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <regex>
#include <sstream>

using namespace dapath;
using namespace dapath::correlate;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kTests   = test_helpers::test_folder();
const std::string kRecord  = kTests + "/../lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib";
const std::string kReport  = kTests + "/cases/clock/dcalc_typ.txt";
const std::string kFlop    = "sg13g2_dfrbp_1";
constexpr double kColumnDClockSlew = 0.1;  // ns, as column D sets it

// ---------------------------------------------------------------------------
// synthetic flop
// ---------------------------------------------------------------------------

// cell_rise = 0.2 + slope x + 2 y + 3 x y and cell_fall 0.01 lower, on a
// grid whose corners all differ; the lookup is exact in x and y alone
liberty::Cell flop_with_slope(double slope)
{
    liberty::Arc arc;
    arc.pin = "Q";
    arc.related_pin = "CLK";
    arc.timing_type = "rising_edge";
    arc.timing_sense = "non_unate";
    for (const auto& [name, offset] : {std::pair<const char*, double>{"cell_rise", 0.0}, {"cell_fall", -0.01}}) {
        liberty::Table table;
        table.name = name;
        table.index_1 = {0.0186, 0.0966, 0.174, 0.3294};
        table.index_2 = {0.001, 0.0122, 0.039};
        for (double x : table.index_1) {
            std::vector<double> row;
            for (double y : table.index_2)
                row.push_back(0.2 + offset + slope * x + 2 * y + 3 * x * y);
            table.values.push_back(row);
        }
        arc.tables.push_back(table);
    }
    liberty::Cell cell;
    cell.name = kFlop;
    cell.arcs = {arc};
    return cell;
}

DcalcArc reported(double delay, double slew = kColumnDClockSlew, bool to_rise = true)
{
    return {"CLK", "Q", true, to_rise, slew, 0.025865, delay};
}

// the lookup of flop_with_slope at the clock slew and 0.025865 pF
double lookup(double slope, bool to_rise = true)
{
    const double x = kColumnDClockSlew, y = 0.025865;
    return 0.2 + (to_rise ? 0.0 : -0.01) + slope * x + 2 * y + 3 * x * y;
}

// ---------------------------------------------------------------------------
// OpenSTA
// ---------------------------------------------------------------------------

struct Probe {
    double arrival = 0.0;  // at Q on the slowest path launching the edge, ns
    std::string output;
};

Probe run_probe(const std::string& flop, bool rise, const std::string& clock_slew)
{
    fs::path folder = fresh_folder("clock_slew");
    const std::string command = fmt::format(
        "DAPATH_LIBERTY='{}' DAPATH_NETLIST='{}/cases/place/placed_typ.v' DAPATH_TOP=path_design "
        "DAPATH_SDC='{}/../designs/path_design.sdc' DAPATH_SPEF='{}/cases/spef/placed_typ.spef' DAPATH_FLOP={} "
        "DAPATH_EDGE={} DAPATH_CLOCK_SLEW={} timeout 60 sta -no_init -no_splash -exit '{}/../tcl/probes/clock_to_q.tcl' "
        "</dev/null",
        kRecord, kTests, kTests, kTests, flop, rise ? "rise" : "fall", clock_slew, kTests);
    Outcome outcome = run_in(folder, command);
    fs::remove_all(folder);
    if (outcome.status != 0)
        throw Error(fmt::format("clock_to_q.tcl exited with {}:\n{}", outcome.status, outcome.output));
    auto warnings = place::warnings_of(outcome.output);
    if (!warnings.empty())
        throw Error("clock_to_q.tcl: " + warnings.front());

    static const std::regex arrival_line(R"(dapath: arrival (\S+) (rise|fall) (\S+))");
    Probe probe;
    probe.output = outcome.output;
    int count = 0;
    std::istringstream stream(outcome.output);
    std::string line;
    while (std::getline(stream, line)) {
        if (line.rfind("dapath: arrival", 0) != 0)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, arrival_line) || match[1] != flop + "/Q" ||
            (match[2] == "rise") != rise || !parse_number(match[3], probe.arrival))
            throw Error("clock_to_q.tcl: unread line: " + line);
        ++count;
    }
    if (count != 1)
        throw Error(fmt::format("clock_to_q.tcl: {} arrival lines", count));
    return probe;
}

const liberty::Cell& committed_flop()
{
    static const liberty::Library library = liberty::read_library(kRecord, {kFlop});
    return *library.cell(kFlop);
}

std::string edited(const std::string& from, const std::string& to)
{
    std::string text = read_file(kReport);
    size_t at = text.find(from);
    if (at == std::string::npos)
        throw Error("fixture has no " + from);
    return text.replace(at, from.size(), to);
}

}  // namespace

// ---------------------------------------------------------------------------
// report_dcalc text
// ---------------------------------------------------------------------------

TEST(ClockSlew, ReadsBothArcsOfTheCommittedReport)
{
    auto arcs = read_dcalc(read_file(kReport), kReport);
    ASSERT_EQ(arcs.size(), 2u);
    const DcalcArc& rise = dcalc_arc(arcs, true, true, kReport);
    EXPECT_EQ(rise.from, "CLK");
    EXPECT_EQ(rise.to, "Q");
    EXPECT_DOUBLE_EQ(rise.slew, 0.1);
    EXPECT_DOUBLE_EQ(rise.load, 0.025865);
    EXPECT_DOUBLE_EQ(rise.delay, 0.278619);
    const DcalcArc& fall = dcalc_arc(arcs, true, false, kReport);
    EXPECT_DOUBLE_EQ(fall.load, 0.025665);
    EXPECT_DOUBLE_EQ(fall.delay, 0.249690);
}

TEST(ClockSlew, GarbledOrMissingReportLinesFail)
{
    auto failure = [](const std::string& text) { return error_of([&] { read_dcalc(text, "dcalc"); }); };
    EXPECT_TRUE(contains(failure(edited("Delay = 0.278619", "Delay = 0.27861x")), "Delay is not a number"));
    EXPECT_TRUE(contains(failure(edited("Delay = 0.278619", "Delay: 0.278619")), "has no Delay line"));
    EXPECT_TRUE(contains(failure(edited("------- input_net_transition = 0.100000", "------- input_net_transition")),
                         "first axis is not input_net_transition"));
    EXPECT_TRUE(contains(failure(edited("------- input_net_transition = 0.100000",
                                        "------- total_output_net_capacitance = 0.025865")),
                         "first axis is not input_net_transition"));
    EXPECT_TRUE(contains(failure(edited("|       total_output_net_capacitance = 0.025865",
                                        "|       input_net_transition = 0.025865")),
                         "second axis is not total_output_net_capacitance"));
    EXPECT_TRUE(contains(failure(edited("|       total_output_net_capacitance = 0.025865", "|")),
                         "has no total_output_net_capacitance"));
    EXPECT_TRUE(contains(failure(edited("total_output_net_capacitance = 0.025865", "total_output_net_capacitance = -")),
                         "total_output_net_capacitance is not a number"));
    EXPECT_TRUE(contains(failure(edited("Ceff=0.025865", "Ceff=0.025867")), "not at its Ceff"));
    EXPECT_TRUE(contains(failure(edited("Ceff=0.025865", "Ceff=")), "unread line"));
    EXPECT_TRUE(contains(failure(""), "no arc"));
    EXPECT_TRUE(contains(failure("Delay = 0.2\n"), "Delay line outside an arc"));
    // the report cut after the first arc's tables
    std::string text = read_file(kReport);
    EXPECT_TRUE(contains(failure(text.substr(0, text.find("CLK ^ -> Q v") + 13)), "has no input_net_transition"));
}

TEST(ClockSlew, ArcIsPickedByBothEdges)
{
    auto arcs = read_dcalc(read_file(kReport), kReport);
    EXPECT_TRUE(contains(error_of([&] { dcalc_arc(arcs, false, true, "dcalc"); }), "0 arcs fall to rise"));
    arcs.push_back(arcs.front());
    EXPECT_TRUE(contains(error_of([&] { dcalc_arc(arcs, true, true, "dcalc"); }), "2 arcs rise to rise"));
}

// ---------------------------------------------------------------------------
// check limits
// ---------------------------------------------------------------------------

TEST(ClockSlew, DelayJustPastTheLookupEitherWayFails)
{
    const double slope = 0.4;
    liberty::Cell flop = flop_with_slope(slope);
    for (bool to_rise : {true, false}) {
        const double table = lookup(slope, to_rise);
        auto check = [&](double delay) {
            return check_clock_to_q(flop, reported(delay, kColumnDClockSlew, to_rise), kColumnDClockSlew);
        };
        EXPECT_NEAR(check(table).lookup, table, 1e-12);
        EXPECT_TRUE(check(table + 0.049e-3).failures.empty()) << to_rise;
        EXPECT_TRUE(check(table - 0.049e-3).failures.empty()) << to_rise;
        EXPECT_EQ(check(table + 0.051e-3).failures.size(), 1u) << to_rise;
        EXPECT_EQ(check(table - 0.051e-3).failures.size(), 1u) << to_rise;
    }
}

TEST(ClockSlew, SlewOtherThanTheClocksFails)
{
    liberty::Cell flop = flop_with_slope(0.4);
    const double table = lookup(0.4);
    EXPECT_TRUE(check_clock_to_q(flop, reported(table, 0.1 + 0.5e-6), 0.1).failures.empty());
    auto above = check_clock_to_q(flop, reported(table, 0.1 + 2e-6), 0.1);
    ASSERT_EQ(above.failures.size(), 1u);
    EXPECT_TRUE(contains(above.failures[0], "CLK slew"));
    EXPECT_EQ(check_clock_to_q(flop, reported(table, 0.1 - 2e-6), 0.1).failures.size(), 1u);
    EXPECT_EQ(check_clock_to_q(flop, reported(table, 0.0), 0.1).failures.size(), 1u);
}

TEST(ClockSlew, TableThatHardlyMovesWithSlewFails)
{
    // 0.1 ns of clock slew moves the lookup by 0.1 slope + 0.3 load
    const double effect = 0.3 * 0.025865;
    for (double sign : {1.0, -1.0}) {
        const double moves = sign * 1.01e-3;
        const double hardly = sign * 0.99e-3;
        for (auto [target, fails] : {std::pair<double, bool>{moves, false}, {hardly, true}}) {
            const double slope = (target - effect) / 0.1;
            liberty::Cell flop = flop_with_slope(slope);
            auto result = check_clock_to_q(flop, reported(lookup(slope)), kColumnDClockSlew);
            EXPECT_NEAR(result.lookup - result.lookup_at_zero, target, 1e-12);
            EXPECT_EQ(result.failures.size(), fails ? 1u : 0u) << target;
        }
    }
}

TEST(ClockSlew, FlopWithoutOneClockArcOrTableFails)
{
    liberty::Cell none = flop_with_slope(0.4);
    none.arcs[0].timing_type = "falling_edge";
    EXPECT_TRUE(contains(error_of([&] { check_clock_to_q(none, reported(0.3), 0.1); }), "0 rising_edge arcs"));
    liberty::Cell two = flop_with_slope(0.4);
    two.arcs.push_back(two.arcs[0]);
    EXPECT_TRUE(contains(error_of([&] { check_clock_to_q(two, reported(0.3), 0.1); }), "2 rising_edge arcs"));
    liberty::Cell rise_only = flop_with_slope(0.4);
    rise_only.arcs[0].tables.pop_back();
    EXPECT_TRUE(contains(error_of([&] { check_clock_to_q(rise_only, reported(0.3, 0.1, false), 0.1); }),
                         "no cell_fall"));
}

// ---------------------------------------------------------------------------
// OpenSTA on the placed design
// ---------------------------------------------------------------------------

// Path 2 of the typ_1p20V_25C listing launches from _090_ Q rise, path 6
// from its Q fall. With SPEF, OpenSTA looks CLK to Q up at the effective
// capacitance, so the lookup takes the load that report_dcalc prints.
TEST(ClockSlew, LaunchingFlopAtTypicalTakesTheClockSlew)
{
    for (bool rise : {true, false}) {
        Probe probe = run_probe("_090_", rise, fmt::format("{:.6f}", kColumnDClockSlew));
        auto arcs = read_dcalc(probe.output, "clock_to_q.tcl");
        const DcalcArc& arc = dcalc_arc(arcs, true, rise, "clock_to_q.tcl");
        EXPECT_NEAR(probe.arrival, arc.delay, kDcalcDigit) << rise;
        ClockToQ check = check_clock_to_q(committed_flop(), arc, kColumnDClockSlew);
        EXPECT_TRUE(check.failures.empty()) << (check.failures.empty() ? "" : check.failures[0]);
        std::printf("_090_ CLK rise to Q %s: OpenSTA %.3f ps at %.6f pF, lookup %.4f ps at %.1f ns, %.4f ps at 0 ns\n",
                    rise ? "rise" : "fall", arc.delay * 1e3, arc.load, check.lookup * 1e3, kColumnDClockSlew,
                    check.lookup_at_zero * 1e3);
    }
}

TEST(ClockSlew, ClockWithoutTransitionFailsTheCheck)
{
    Probe probe = run_probe("_090_", true, "");
    auto arcs = read_dcalc(probe.output, "clock_to_q.tcl");
    const DcalcArc& arc = dcalc_arc(arcs, true, true, "clock_to_q.tcl");
    EXPECT_DOUBLE_EQ(arc.slew, 0.0);
    ClockToQ check = check_clock_to_q(committed_flop(), arc, kColumnDClockSlew);
    ASSERT_EQ(check.failures.size(), 2u);
    EXPECT_TRUE(contains(check.failures[0], "CLK slew"));
    EXPECT_TRUE(contains(check.failures[1], "OpenSTA gives"));
}

TEST(ClockSlew, BrokenProbeRunFails)
{
    EXPECT_TRUE(contains(error_of([] { run_probe("_999_", true, "0.1"); }), "clock_to_q.tcl"));
}
