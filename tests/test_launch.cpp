// ---------------------------------------------------------------------------
// test_launch.cpp  launch gap, quiet time and the long chain
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "liberty/library.hpp"
#include "paths/deck.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/waveform.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <limits>
#include <set>
#include <sstream>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();
const std::string kCases = test_helpers::test_folder() + "/cases";

std::string library_of(const std::string& corner)
{
    return kSource + "/lib/" + corner + "/dapath_sg13g2_" + corner + ".lib";
}

// Q, one cell's input and output, and D, arrivals in ns
TimedPath small_path(double arrival, double first_slew, double last_slew)
{
    TimedPath path;
    path.id = 4;
    path.points = {{"l/Q", "l", "Q", "output", "sg13g2_dfrbp_1", false, 0.2, first_slew},
                   {"g/A", "g", "A", "input", "sg13g2_nand2_1", false, 0.21, 0.05},
                   {"g/Y", "g", "Y", "output", "sg13g2_nand2_1", true, arrival - 0.01, 0.05},
                   {"c/D", "c", "D", "input", "sg13g2_dfrbp_1", true, arrival, last_slew}};
    return path;
}

// One corner's library, kit cells, placement and corner setup
struct Corner {
    liberty::Library library;
    spef::Spef spef;
    std::map<std::string, std::vector<std::string>> ports;
    double ohms = 0.0;
    characterise::CornerSetup setup;
    spice::Waveform waveform;
};

Corner corner_of(const std::string& name, const std::string& section, const std::string& spef)
{
    Corner corner;
    corner.library = liberty::read_library(library_of(name));
    corner.spef = spef::read_spef(spef);
    corner.ports = spice::read_subckt_ports(kit::cell_netlist());
    corner.ohms = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));
    auto sections = spice::read_model_sections(kit::corner_models());
    corner.setup = characterise::corner_setup(name, corner.library.header, sections.at(section));
    corner.waveform = spice::read_input_model(kSource + "/lib/input_model.toml", corner.setup.thresholds).waveform;
    return corner;
}

// The latest path from a falling Q into A1 or A2 of sg13g2_a221oi_1 alone.
// Its first clock edge turns off the pull-ups at the top of the cell's
// stack and leaves the two nodes below them floating.
const TimedPath& falling_into_a221oi(const std::vector<TimedPath>& paths)
{
    const TimedPath* latest = nullptr;
    for (const TimedPath& path : paths) {
        if (path.stages.size() != 2 || path.points.front().rise)
            continue;
        const TimedStage& stage = path.stages[1];
        if (stage.cell == "sg13g2_a221oi_1" && (stage.input == "A1" || stage.input == "A2") &&
            (!latest || path.points.back().arrival > latest->points.back().arrival))
            latest = &path;
    }
    if (!latest)
        throw Error("no path from a falling Q into A1 or A2 of sg13g2_a221oi_1 alone");
    return *latest;
}

PathTiming run_deck(const TimedPath& path, const Corner& corner, const std::string& name, double quiet)
{
    auto sides = sensitise_path(path, corner.library, corner.spef);
    PathDeck deck = path_deck(path, sides, corner.spef, corner.ohms, corner.ports, corner.library);
    fs::path dir = fresh_folder(name);
    spice::prepare_run_dir(dir.string());
    write_file((dir / "path.sp").string(), deck.text);
    PathTiming timing;
    {
        spice::Session session(dir.string(), "path.sp");
        timing = run_path(deck, path, corner.setup, corner.waveform, false, session, name, quiet);
    }
    fs::remove_all(dir);
    return timing;
}

// Runs the path at kQuietTime and at twice it and prints the largest move
void doubling_moves_nothing(const std::string& corner_name, const std::string& section, const std::string& suffix)
{
    Corner corner = corner_of(corner_name, section, kCases + "/spef/placed_" + suffix + ".spef");
    auto paths = flop_to_flop(read_timed_paths(kCases + "/paths/timed_paths_" + suffix + ".txt"));
    const TimedPath& path = falling_into_a221oi(paths);

    auto start = std::chrono::steady_clock::now();
    PathTiming once = run_deck(path, corner, "quiet_once", kQuietTime);
    PathTiming doubled = run_deck(path, corner, "quiet_doubled", 2 * kQuietTime);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    EXPECT_NEAR(doubled.gap - once.gap, kQuietTime, 1e-15);
    const double move = largest_move(once.arrivals, doubled.arrivals);
    std::cout << fmt::format("{} path {} ({} to {}): gap {:.1f} ns, doubled {:.1f} ns, largest move {:.3f} ps, "
                             "{:.0f} s\n",
                             corner_name, path.id, path.points[1].pin, path.capture, once.gap * 1e9,
                             doubled.gap * 1e9, move * 1e12, seconds);
    EXPECT_TRUE(quiet_agrees(once.arrivals, doubled.arrivals)) << move * 1e12 << " ps";
}

}  // namespace

// ---------------------------------------------------------------------------
// gap of a path
// ---------------------------------------------------------------------------

TEST(LaunchGap, IsTwiceTheArrivalAndFourLargestSlewsThenTheQuietTime)
{
    // the largest slew counts wherever it lies on the path
    const double expected = 2 * 1.46e-9 + 4 * 0.3e-9 + kQuietTime;
    EXPECT_NEAR(launch_gap(small_path(1.46, 0.3, 0.1)), expected, 1e-18);
    EXPECT_NEAR(launch_gap(small_path(1.46, 0.1, 0.3)), expected, 1e-18);
    EXPECT_NEAR(launch_gap(small_path(1.46, 0.1, 0.3), 2 * kQuietTime) - launch_gap(small_path(1.46, 0.1, 0.3)),
                kQuietTime, 1e-18);
}

TEST(LaunchGap, QuietTimeJustBelowTheMeasuredIsRefused)
{
    TimedPath path = small_path(0.5, 0.1, 0.1);
    const double below = kQuietTime * (1 - 1e-9);
    std::string message = error_of([&] { launch_gap(path, below); });
    EXPECT_TRUE(contains(message, "path 4: a quiet time of")) << message;
    EXPECT_TRUE(contains(message, "below the measured")) << message;
    EXPECT_NO_THROW(launch_gap(path, kQuietTime));
    EXPECT_TRUE(contains(error_of([&] { launch_gap(path, 0.0); }), "below the measured"));
    EXPECT_TRUE(contains(error_of([&] { launch_gap(path, std::nan("")); }), "below the measured"));
}

TEST(LaunchGap, PathWithoutAPositiveArrivalGivesNoGap)
{
    for (double arrival : {0.0, -0.2, std::nan(""), std::numeric_limits<double>::infinity()}) {
        std::string message = error_of([&] { launch_gap(small_path(arrival, 0.1, 0.1)); });
        EXPECT_TRUE(contains(message, "so no launch gap")) << arrival << ": " << message;
    }
    EXPECT_NO_THROW(launch_gap(small_path(1e-6, 0.1, 0.1)));

    TimedPath empty;
    EXPECT_TRUE(contains(error_of([&] { launch_gap(empty); }), "no points"));
}

TEST(LaunchGap, PathWithoutPositiveSlewsGivesNoGap)
{
    for (double slew : {0.0, -0.01, std::nan("")}) {
        std::string first = error_of([&] { launch_gap(small_path(0.5, slew, 0.1)); });
        EXPECT_TRUE(contains(first, "l/Q has slew")) << first;
        std::string last = error_of([&] { launch_gap(small_path(0.5, 0.1, slew)); });
        EXPECT_TRUE(contains(last, "c/D has slew")) << last;
    }
}

TEST(LaunchGap, TimedPathsWithoutAnArrivalAreRefused)
{
    // a point line one word short is refused by the reader, naming its line
    std::string missing = error_of([&] { read_timed_paths(kCases + "/chain/no_arrival.txt"); });
    EXPECT_TRUE(contains(missing, "no_arrival.txt:6")) << missing;

    // a negative last arrival reads, and no gap can be derived from it
    auto paths = read_timed_paths(kCases + "/chain/negative_arrival.txt");
    ASSERT_EQ(paths.size(), 1u);
    std::string message = error_of([&] { launch_gap(paths[0]); });
    EXPECT_TRUE(contains(message, "path 0: last arrival -0.4 ns, so no launch gap")) << message;
}

// ---------------------------------------------------------------------------
// comparison of two runs
// ---------------------------------------------------------------------------

TEST(QuietAgreement, JustPastTheBoundFailsInEitherOrder)
{
    const std::vector<double> base = {200e-12, 450e-12, 610e-12};
    auto moved = [&](size_t point, double by) {
        std::vector<double> other = base;
        other[point] += by;
        return other;
    };
    EXPECT_TRUE(quiet_agrees(base, moved(1, 0.1999e-12)));
    EXPECT_TRUE(quiet_agrees(moved(1, 0.1999e-12), base));
    EXPECT_FALSE(quiet_agrees(base, moved(1, 0.2001e-12)));
    EXPECT_FALSE(quiet_agrees(moved(1, 0.2001e-12), base));
    EXPECT_FALSE(quiet_agrees(base, moved(2, -0.2001e-12)));

    // the largest of two unequal moves, whichever point holds it
    std::vector<double> two = base;
    two[0] += 0.05e-12;
    two[2] -= 0.25e-12;
    EXPECT_NEAR(largest_move(base, two), 0.25e-12, 1e-18);
    std::vector<double> swapped = base;
    swapped[0] -= 0.25e-12;
    swapped[2] += 0.05e-12;
    EXPECT_NEAR(largest_move(base, swapped), 0.25e-12, 1e-18);
    EXPECT_FALSE(quiet_agrees(base, two));
    EXPECT_FALSE(quiet_agrees(swapped, base));
}

TEST(QuietAgreement, RunsOfUnequalLengthOrWithoutAnArrivalAreRefused)
{
    const std::vector<double> base = {200e-12, 450e-12};
    EXPECT_TRUE(contains(error_of([&] { quiet_agrees(base, {200e-12}); }), "cannot be compared"));
    EXPECT_TRUE(contains(error_of([&] { quiet_agrees({}, {}); }), "cannot be compared"));
    EXPECT_TRUE(contains(error_of([&] { quiet_agrees(base, {200e-12, std::nan("")}); }), "point 1"));
}

// ---------------------------------------------------------------------------
// decks in ngspice
// ---------------------------------------------------------------------------

// Every node that ngspice solves in a path deck, less the ones sources
// drive and the devices' own, is handed from the history to the launching run.
TEST(PathDeck, HistoryHandsOverEveryNodeOfTheDeck)
{
    Corner corner = corner_of("typ_1p20V_25C", "mos_tt", kCases + "/spef/placed_typ.spef");
    auto paths = flop_to_flop(read_timed_paths(kCases + "/paths/timed_paths_typ.txt"));
    const TimedPath& path = falling_into_a221oi(paths);
    PathDeck deck = path_deck(path, sensitise_path(path, corner.library, corner.spef), corner.spef, corner.ohms,
                              corner.ports, corner.library);

    fs::path dir = fresh_folder("held_nodes");
    spice::prepare_run_dir(dir.string());
    std::string text = deck.text;
    text.insert(text.rfind(".end"), ".control\nop\ndisplay\nquit\n.endc\n");
    write_file((dir / "path.sp").string(), text);
    auto outcome = run_in(dir, "PDK=ihp-sg13g2 timeout 120 ngspice -b path.sp");
    ASSERT_EQ(outcome.status, 0) << outcome.output;

    // display lists "name : voltage, real, 1 long"
    std::set<std::string> solved;
    std::istringstream lines(outcome.output);
    for (std::string line; std::getline(lines, line);) {
        if (line.find(": voltage, real") == std::string::npos)
            continue;
        std::istringstream words(line);
        std::string name;
        words >> name;
        if (name.find('#') == std::string::npos && name != "vdd" && name != "tk" && name.rfind("launch_", 0) != 0)
            solved.insert(name);
    }
    std::set<std::string> held;
    for (std::string node : deck.held) {
        std::transform(node.begin(), node.end(), node.begin(), [](unsigned char c) { return std::tolower(c); });
        held.insert(node);
    }
    EXPECT_GT(held.size(), 50u);
    EXPECT_EQ(held.size(), deck.held.size());
    for (const auto& node : solved)
        EXPECT_TRUE(held.count(node)) << node << " is not handed over";
    for (const auto& node : held)
        EXPECT_TRUE(solved.count(node)) << node << " is not a node of the deck";
    fs::remove_all(dir);
}

TEST(PathQuiet, DoublingTheQuietTimeMovesNoArrivalAtSlow)
{
    doubling_moves_nothing("slow_1p08V_125C", "mos_ss", "slow");
}

TEST(PathQuiet, DoublingTheQuietTimeMovesNoArrivalAtFastAndCold)
{
    doubling_moves_nothing("fast_1p32V_m40C", "mos_ff", "fast_m40");
}

// Nine cells from a falling Q, 2.0 ns at slow_1p08V_125C in OpenSTA. The
// first edge must settle before the launching edge, and every point of the
// launched edge then switches.
TEST(LongChain, NineCellsSettleBeforeTheLaunchAtSlow)
{
    Corner corner = corner_of("slow_1p08V_125C", "mos_ss", kCases + "/chain/placed.spef");
    auto paths = flop_to_flop(read_timed_paths(kCases + "/chain/timed_path.txt"));
    ASSERT_EQ(paths.size(), 1u);
    const TimedPath& path = paths[0];
    ASSERT_GE(path.stages.size(), 9u);  // the launching flop and at least eight cells
    ASSERT_GT(path.points.back().arrival, 1.5);
    ASSERT_FALSE(path.points.front().rise);

    auto start = std::chrono::steady_clock::now();
    PathTiming timing = run_deck(path, corner, "long_chain", kQuietTime);
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    std::cout << fmt::format("long chain: {} cells, OpenSTA {:.4f} ns, deck {:.4f} ns, gap {:.1f} ns, {:.0f} s\n",
                             path.stages.size() - 1, path.points.back().arrival, timing.arrivals.back() * 1e9,
                             timing.gap * 1e9, seconds);
    ASSERT_EQ(timing.arrivals.size(), path.points.size());
    for (size_t k = 1; k < timing.arrivals.size(); ++k)
        EXPECT_GT(timing.arrivals[k], timing.arrivals[k - 1] - 1e-12) << path.points[k].pin;
    EXPECT_NEAR(timing.arrivals.back() * 1e9, path.points.back().arrival, 0.1 * path.points.back().arrival);
}
