// ---------------------------------------------------------------------------
// test_path_deck.cpp  path decks, their runs and one stage alone
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "characterise/point.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/numbers.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "liberty/library.hpp"
#include "paths/deck.hpp"
#include "spice/deck.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <functional>
#include <sys/wait.h>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();
const std::string kPaths = test_helpers::test_folder() + "/cases/paths/timed_paths_typ.txt";
const std::string kSpef = test_helpers::test_folder() + "/cases/spef/placed_typ.spef";
const std::string kLibrary = kSource + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib";

// the committed input model, a straight ramp
spice::Waveform straight()
{
    return spice::read_input_model(kSource + "/lib/input_model.toml", characterise::Thresholds()).waveform;
}

const TimedPath& path_through(const std::vector<TimedPath>& paths, const std::string& cell)
{
    for (const TimedPath& path : paths)
        for (size_t s = 1; s < path.stages.size(); ++s)
            if (path.stages[s].cell == cell && path.stages.size() == 3)
                return path;
    throw Error("no two-stage path through " + cell);
}

// ngspice stand-in: answers each launching run with the line that `answer`
// makes and each history run with the line that `history` makes, and keeps
// every command it was sent
class FakeSimulator : public spice::Simulator {
public:
    using Answer = std::function<std::vector<double>(const std::string& role, int run)>;
    explicit FakeSimulator(Answer answer, Answer history = quiet_history)
        : answer_(std::move(answer)), history_(std::move(history))
    {
    }

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        sent.insert(sent.end(), commands.begin(), commands.end());
        for (const auto& command : commands) {
            const bool launching = command.rfind("echo @@P ", 0) == 0;
            if (!launching && command.rfind("echo @@H ", 0) != 0)
                continue;
            std::string tag = command.substr(5, command.find(' ', 9) - 5);
            std::string role = tag.substr(tag.rfind('/') + 1);
            std::string line = tag;
            for (double value : launching ? answer_(role, runs_) : history_(role, histories_))
                line += fmt::format(" {:.9e}", value);
            ++(launching ? runs_ : histories_);
            return {line};
        }
        return {};
    }
    int transients() const override { return runs_ + histories_; }

    // both held nodes at 0 V, on the corner's supply and temperature
    static std::vector<double> quiet_history(const std::string&, int) { return {0.0, 0.0, 1.2, 25.0}; }

    std::vector<std::string> sent;

private:
    Answer answer_;
    Answer history_;
    int runs_ = 0;
    int histories_ = 0;
};

// A two-point path (Q rising, D rising) with one deck node a point
struct SmallPath {
    TimedPath path;
    PathDeck deck;
    characterise::CornerSetup corner;
    Launch launch;
};

SmallPath small_path()
{
    SmallPath small;
    small.path.points = {{"l/Q", "l", "Q", "output", "sg13g2_dfrbp_1", true, 0.2, 0.05},
                         {"c/D", "c", "D", "input", "sg13g2_dfrbp_1", true, 0.21, 0.05}};
    small.deck.nodes = {"q", "d"};
    small.deck.rises = {true, true};
    small.deck.held = {"q", "d"};
    small.deck.shortest_slew = 50e-12;
    small.deck.shortest_delay = 200e-12;
    small.deck.last_arrival = 210e-12;
    small.deck.largest_slew = 50e-12;
    small.corner.name = "typ_1p20V_25C";
    small.corner.conditions.vdd = 1.2;
    small.corner.conditions.temperature = 25;
    small.corner.switch_commands = {"alterparam vdd=1.2", "reset", "option temp=25"};
    small.launch = launch_sources(true, launch_gap(small.path), straight(), small.corner.thresholds, 1.2);
    return small;
}

// a good line: arrivals 200 and 210 ps after the launching edge
std::vector<double> good_line(const SmallPath& small, double scale = 1.0)
{
    const double reference = small.launch.reference;
    return {reference + 200e-12 * scale, 40e-12, 0.0, 1.2, reference + 210e-12 * scale, 41e-12, 0.0, 1.2, 1.2,
            25.0};
}

}  // namespace

// ---------------------------------------------------------------------------
// launching sources
// ---------------------------------------------------------------------------

TEST(LaunchSources, ClearAndFirstEdgeInTheHistoryThenDataAndTheLaunchingEdge)
{
    characterise::Thresholds t;
    const double gap = 2.2e-9;
    Launch rise = launch_sources(true, gap, straight(), t, 1.2);
    Launch fall = launch_sources(false, gap, straight(), t, 1.2);
    EXPECT_EQ(rise.gap, gap);

    // history: cleared, clocked once with D at the level before the launch
    EXPECT_NEAR(rise.history_end, kFirstClock + gap - kDataLead - kHandover, 1e-18);
    EXPECT_EQ(rise.history.clock.front().second, 0.0);
    EXPECT_EQ(rise.history.clock.back(), std::make_pair(rise.history_end, 0.0));
    EXPECT_EQ(rise.history.clear.front().second, 0.0);
    EXPECT_EQ(rise.history.clear.back(), std::make_pair(rise.history_end, 1.2));
    EXPECT_EQ(rise.history.data.front().second, 0.0);
    EXPECT_EQ(rise.history.data.back().second, 0.0);
    EXPECT_EQ(fall.history.data.front().second, 1.2);
    EXPECT_EQ(fall.history.data.back().second, 1.2);
    int rising_edges = 0;
    for (size_t k = 1; k < rise.history.clock.size(); ++k) {
        EXPECT_GT(rise.history.clock[k].first, rise.history.clock[k - 1].first);
        rising_edges += rise.history.clock[k - 1].second < 0.6 && rise.history.clock[k].second >= 0.6;
    }
    EXPECT_EQ(rising_edges, 1);

    // launching run from the history's last state: D moves, then the clock
    // rises; a straight 20-80% ramp crosses 50% half a full ramp in
    const double ramp = characterise::ramp_time(kClockSlew, t);
    EXPECT_NEAR(rise.edge_start, kHandover + kDataLead, 1e-18);
    EXPECT_NEAR(rise.reference, rise.edge_start + 0.5 * ramp, 1e-15);
    EXPECT_EQ(rise.launching.clock.front(), std::make_pair(0.0, 0.0));
    EXPECT_EQ(rise.launching.clock.back().second, 1.2);
    EXPECT_EQ(rise.launching.data.front(), std::make_pair(0.0, 0.0));
    EXPECT_NEAR(rise.launching.data[1].first, kHandover, 1e-18);
    EXPECT_EQ(rise.launching.data.back().second, 1.2);
    EXPECT_EQ(fall.launching.data.front(), std::make_pair(0.0, 1.2));
    EXPECT_EQ(fall.launching.data.back().second, 0.0);
    EXPECT_EQ(rise.launching.clear.front(), std::make_pair(0.0, 1.2));
    EXPECT_EQ(rise.launching.clear.back().second, 1.2);

    // at the shortest gap every edge still ends before the next starts
    EXPECT_LT(kClearEnd + ramp, kFirstClock);
    EXPECT_LT(kFirstClock + ramp, kFirstClock + kClockHigh);
    EXPECT_LT(kFirstClock + kClockHigh + ramp, kFirstClock + kShortestGap - kDataLead - kHandover);
    EXPECT_LT(kHandover + ramp, kHandover + kDataLead);
}

TEST(LaunchSources, GapJustBelowTheShortestIsRefused)
{
    characterise::Thresholds t;
    EXPECT_TRUE(contains(error_of([&] { launch_sources(true, kShortestGap * 0.999, straight(), t, 1.2); }),
                         "below"));
    EXPECT_EQ(launch_sources(true, kShortestGap, straight(), t, 1.2).gap, kShortestGap);
}

// ---------------------------------------------------------------------------
// decks
// ---------------------------------------------------------------------------

TEST(PathDeck, EveryCellNetAndOffPathLoadIsInTheDeck)
{
    auto paths = flop_to_flop(read_timed_paths(kPaths));
    spef::Spef spef = spef::read_spef(kSpef);
    liberty::Library library = liberty::read_library(kLibrary);
    const TimedPath& path = path_through(paths, "sg13g2_xor2_1");
    auto ports = spice::read_subckt_ports(kit::cell_netlist());
    const double ohms = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));

    PathDeck deck = path_deck(path, sensitise_path(path, library, spef), spef, ohms, ports, library);
    EXPECT_EQ(deck.nodes.size(), path.points.size());
    EXPECT_EQ(deck.nets.size(), path.stages.size());
    for (const TimedStage& stage : path.stages)
        EXPECT_TRUE(contains(deck.text, stage.cell)) << stage.cell;
    for (const NetPins& net : deck.nets)
        EXPECT_TRUE(contains(deck.text, "* " + net.net + "\n")) << net.net;
    // the capturing flop is a quiet load, not a path cell
    EXPECT_NE(std::find(deck.offpath.begin(), deck.offpath.end(), path.points.back().instance), deck.offpath.end());
    EXPECT_TRUE(contains(deck.text, "launch_clk launch_d launch_clear"));
}

TEST(PathDeck, NetThatReachesASideInputOfThePathIsRefused)
{
    auto paths = flop_to_flop(read_timed_paths(kPaths));
    const TimedPath& path = path_through(paths, "sg13g2_xor2_1");
    const TimedStage& stage = path.stages[1];

    // the launching Q net gains the xor's other input
    std::string text = read_file(kSpef);
    const spef::Spef original = spef::read_spef(kSpef);
    const spef::Net& q_net = net_of_pin(original, path.stages[0].instance + "/Q");
    const std::string other = stage.input == "A" ? "B" : "A";
    const std::string mark = "*D_NET " + q_net.name + " ";
    size_t at = text.find("*CONN\n", text.find(mark)) + 6;
    text.insert(at, "*I " + stage.instance + ":" + other + " I *D " + stage.cell + "\n");
    fs::path edited = fs::temp_directory_path() / "dapath_reconverge.spef";
    write_file(edited.string(), text);

    spef::Spef spef = spef::read_spef(edited.string());
    std::string reason = reconvergence(path, spef);
    EXPECT_TRUE(contains(reason, other + " of path cell " + stage.instance)) << reason;
    EXPECT_TRUE(reconvergence(path, original).empty());

    // the deck refuses it too
    liberty::Library library = liberty::read_library(kLibrary);
    auto ports = spice::read_subckt_ports(kit::cell_netlist());
    auto sides = sensitise_path(path, library, original);
    std::string refused = error_of([&] { path_deck(path, sides, spef, 0.515, ports, library); });
    EXPECT_TRUE(contains(refused, "of path cell " + stage.instance)) << refused;
}

TEST(PathDeck, SideLevelsMustMatchTheStages)
{
    auto paths = flop_to_flop(read_timed_paths(kPaths));
    spef::Spef spef = spef::read_spef(kSpef);
    const TimedPath& path = path_through(paths, "sg13g2_xor2_1");
    auto ports = spice::read_subckt_ports(kit::cell_netlist());
    liberty::Library library = liberty::read_library(kLibrary);
    EXPECT_TRUE(contains(error_of([&] { path_deck(path, {}, spef, 0.515, ports, library); }), "side settings"));
}

// ---------------------------------------------------------------------------
// runs against a stand-in simulator
// ---------------------------------------------------------------------------

TEST(PathRun, ArrivalsCountFromTheLaunchingEdge)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); });
    PathTiming timing = run_path(small.deck, small.path, small.corner, straight(), false, fake, "t");
    EXPECT_NEAR(timing.arrivals[0], 200e-12, 1e-16);
    EXPECT_NEAR(timing.arrivals[1], 210e-12, 1e-16);
    EXPECT_NEAR(timing.slews[1], 41e-12, 1e-16);
    EXPECT_EQ(timing.transients, 2);  // history and launching run
}

TEST(PathRun, MissingMeasurementFailsThePath)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) {
        auto line = good_line(small);
        line.erase(line.begin() + 1);
        return line;
    });
    EXPECT_TRUE(contains(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, fake, "t"); }),
                         "a measurement failed"));
}

TEST(PathRun, PointAtTheWrongRailBeforeTheEdgeFails)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) {
        auto line = good_line(small);
        line[2] = 1.2;  // Q already high before it should rise
        return line;
    });
    std::string message = error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, fake, "t"); });
    EXPECT_TRUE(contains(message, "l/Q at 1.2 V before the launching edge")) << message;
    const std::string gap = fmt::format("gap of {:.4g} ns", launch_gap(small.path) * 1e9);
    EXPECT_TRUE(contains(message, gap + " after the first clock edge was too short for the path")) << message;

    // 2% of the supply from the rail it leaves is still settled, just past it is not
    FakeSimulator inside([&](const std::string&, int) {
        auto line = good_line(small);
        line[2] = 0.0239;
        return line;
    });
    EXPECT_NO_THROW(run_path(small.deck, small.path, small.corner, straight(), false, inside, "t"));
    FakeSimulator past([&](const std::string&, int) {
        auto line = good_line(small);
        line[2] = 0.0241;
        return line;
    });
    EXPECT_TRUE(contains(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, past, "t"); }),
                         "too short for the path"));
}

TEST(PathRun, UnsettledTwiceFailsAndOnceRunsLonger)
{
    SmallPath small = small_path();
    FakeSimulator twice([&](const std::string&, int) {
        auto line = good_line(small);
        line[7] = 0.9;  // D short of its rail
        return line;
    });
    EXPECT_TRUE(contains(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, twice, "t"); }),
                         "did not settle"));

    FakeSimulator once([&](const std::string&, int run) {
        auto line = good_line(small);
        if (run == 0)
            line[7] = 0.9;
        return line;
    });
    PathTiming timing = run_path(small.deck, small.path, small.corner, straight(), false, once, "t");
    EXPECT_EQ(timing.transients, 3);
    EXPECT_NEAR(timing.window, 3 * (2 * 210e-12 + 4 * 50e-12 + 1e-9), 1e-15);
}

TEST(PathRun, HalvingJustPastItsBoundFailsAndJustInsidePasses)
{
    SmallPath small = small_path();
    // 0.5% of 210 ps is 1.05 ps, past the 0.2 ps floor
    FakeSimulator past([&](const std::string& role, int) {
        return good_line(small, role == "halved" ? 1.0052 : 1.0);
    });
    EXPECT_TRUE(contains(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), true, past, "t"); }),
                         "timestep halving"));
    FakeSimulator inside([&](const std::string& role, int) {
        return good_line(small, role == "halved" ? 1.0048 : 1.0);
    });
    PathTiming timing = run_path(small.deck, small.path, small.corner, straight(), true, inside, "t");
    EXPECT_TRUE(timing.halved);
}

TEST(PathRun, GapIsThePathsSettlingAndTheQuietTime)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); });
    PathTiming timing = run_path(small.deck, small.path, small.corner, straight(), false, fake, "t");
    EXPECT_NEAR(timing.gap, 2 * 0.21e-9 + 4 * 0.05e-9 + kQuietTime, 1e-18);

    // the history ends kHandover before D moves, and the edge follows kDataLead after D
    const double history_end = kFirstClock + timing.gap - kDataLead - kHandover;
    bool history_tran = false;
    for (const auto& command : fake.sent)
        if (command.rfind("tran ", 0) == 0) {
            double step = 0, stop = 0;
            ASSERT_EQ(std::sscanf(command.c_str(), "tran %lf %lf", &step, &stop), 2) << command;
            if (!history_tran) {
                EXPECT_NEAR(step, history_end / kHistoryPoints, 1e-18);
                EXPECT_NEAR(stop, history_end + step, 1e-18);
                history_tran = true;
            }
        }
    EXPECT_TRUE(history_tran);
}

TEST(PathRun, QuietTimeBelowTheMeasuredIsRefusedBeforeAnyRun)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); });
    std::string message = error_of(
        [&] { run_path(small.deck, small.path, small.corner, straight(), false, fake, "t", kQuietTime * 0.999); });
    EXPECT_TRUE(contains(message, "below the measured")) << message;
    EXPECT_EQ(fake.transients(), 0);

    PathTiming doubled = run_path(small.deck, small.path, small.corner, straight(), false, fake, "t", 2 * kQuietTime);
    EXPECT_NEAR(doubled.gap, launch_gap(small.path) + kQuietTime, 1e-18);
}

TEST(PathRun, HistoryStateIsTheLaunchingRunsInitialCondition)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); },
                       [](const std::string&, int) { return std::vector<double>{0.125, 1.1875, 1.2, 25.0}; });
    run_path(small.deck, small.path, small.corner, straight(), false, fake, "t");

    auto at = [&](const std::string& command, size_t from = 0) {
        auto found = std::find(fake.sent.begin() + from, fake.sent.end(), command);
        return static_cast<size_t>(found - fake.sent.begin());
    };
    const size_t end = fake.sent.size();
    const size_t released = at("alterparam hold=0");
    const size_t held = at("alterparam hold=1");
    const size_t first = at("alterparam ic_0=1.250000000e-01");
    const size_t second = at("alterparam ic_1=1.187500000e+00");
    ASSERT_LT(released, end);
    ASSERT_LT(held, end);
    ASSERT_LT(first, end);
    ASSERT_LT(second, end);
    EXPECT_LT(released, held);

    // the values take effect at the reset before the launching run
    const size_t reset = at("reset", second);
    ASSERT_LT(reset, end);
    size_t launching = end;
    for (size_t k = reset; k < end; ++k)
        if (fake.sent[k].rfind("tran ", 0) == 0) {
            launching = k;
            break;
        }
    EXPECT_LT(launching, end);
}

TEST(PathRun, MissingHistoryMeasurementFailsThePath)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); },
                       [](const std::string&, int) { return std::vector<double>{0.0, 1.2, 25.0}; });
    EXPECT_TRUE(contains(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, fake, "t"); }),
                         "t/history: 3 values on the result line, 4 expected"));
}

TEST(PathRun, HistoryOffTheCornerFails)
{
    SmallPath small = small_path();
    FakeSimulator supply([&](const std::string&, int) { return good_line(small); },
                         [](const std::string&, int) { return std::vector<double>{0.0, 0.0, 1.1, 25.0}; });
    EXPECT_NE(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, supply, "t"); }),
              "no error");
    FakeSimulator temperature([&](const std::string&, int) { return good_line(small); },
                              [](const std::string&, int) { return std::vector<double>{0.0, 0.0, 1.2, 125.0}; });
    EXPECT_NE(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, temperature, "t"); }),
              "no error");
}

TEST(PathRun, HalvingRunsTheHistoryAgainAtHalfItsStep)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) { return good_line(small); });
    PathTiming timing = run_path(small.deck, small.path, small.corner, straight(), true, fake, "t");
    EXPECT_EQ(timing.transients, 4);

    std::vector<double> history_steps;
    for (size_t k = 0; k < fake.sent.size(); ++k)
        if (fake.sent[k].rfind("echo @@H ", 0) == 0) {
            for (size_t j = k; j-- > 0;)
                if (fake.sent[j].rfind("tran ", 0) == 0) {
                    double step = 0;
                    ASSERT_EQ(std::sscanf(fake.sent[j].c_str(), "tran %lf", &step), 1);
                    history_steps.push_back(step);
                    break;
                }
        }
    ASSERT_EQ(history_steps.size(), 2u);
    EXPECT_NEAR(history_steps[1], history_steps[0] / 2, 1e-20);
}

TEST(PathRun, LineOffTheCornerSupplyFails)
{
    SmallPath small = small_path();
    FakeSimulator fake([&](const std::string&, int) {
        auto line = good_line(small);
        line[8] = 1.5;
        return line;
    });
    EXPECT_NE(error_of([&] { run_path(small.deck, small.path, small.corner, straight(), false, fake, "t"); }),
              "no error");
}

// ---------------------------------------------------------------------------
// second simulation: one stage alone
// ---------------------------------------------------------------------------

namespace {

// The stage driven by a straight ramp at `slew`, loaded by its placed net
// and every pin on it held quiet, the next path cell at its side levels.
// Returns the delay from the ramp to the stage's output pin, s.
double stage_alone(const TimedPath& path, size_t s, const std::vector<Sensitisation>& sides, const spef::Spef& spef,
                   double ohms, const std::map<std::string, std::vector<std::string>>& ports,
                   const liberty::Library& library, double slew, const characterise::CornerSetup& corner,
                   const std::string& dir)
{
    const TimedStage& stage = path.stages[s];
    const double vdd = corner.conditions.vdd;
    SpiceNames names;
    NetModel model = model_net(net_of_pin(spef, stage.instance + "/" + stage.output), ohms);
    SpiceNet net = spice_net(model, names);
    const std::string out = net.pins.at(stage.instance + ":" + stage.output);

    std::map<std::string, std::string> pins = {{stage.input, "stage_in"}, {stage.output, out}};
    for (const auto& [pin, high] : sides[s - 1].side)
        pins[pin] = high ? "VDD" : "0";
    std::string cells = spice::instance_line("Xstage", stage.cell, ports.at(stage.cell), pins, "open_stage") + "\n";
    int count = 0;
    for (const auto& connection : net_of_pin(spef, stage.instance + "/" + stage.output).connections) {
        if (connection.port || connection.direction != 'I')
            continue;
        const std::string instance = connection.name.substr(0, connection.name.rfind(':'));
        const std::string port = connection.name.substr(connection.name.rfind(':') + 1);
        std::map<std::string, std::string> load = {{port, net.pins.at(connection.name)}};
        if (s + 1 < path.stages.size() && instance == path.stages[s + 1].instance)
            for (const auto& [pin, high] : sides[s].side)
                load[pin] = high ? "VDD" : "0";
        for (const auto& other : library.cell(connection.cell)->inputs())
            if (!load.count(other))
                load[other] = other == "RESET_B" ? "VDD" : "0";
        cells += spice::instance_line(fmt::format("Xload{}", count), connection.cell, ports.at(connection.cell),
                                      load, fmt::format("open_load{}", count)) +
                 "\n";
        ++count;
    }
    std::string deck = "* stage alone\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n"
                       ".param vdd=1.2\nVDD VDD 0 {vdd}\nV_IN stage_in 0 pwl(0 0 1n 0)\n" +
                       cells + net.elements + "BTEMP tk 0 V=temper\nRTEMP tk 0 1meg\n.end\n";
    spice::prepare_run_dir(dir);
    write_file(dir + "/alone.sp", deck);
    spice::Session session(dir, "alone.sp");
    session.run(corner.switch_commands);

    const bool rises = stage.input_rise, out_rises = stage.output_rise;
    const double ramp = characterise::ramp_time(slew, corner.thresholds), start = 0.1e-9;
    const double from = rises ? 0.0 : vdd, to = rises ? vdd : 0.0;
    auto lines = session.run(
        {fmt::format("alter @V_IN[pwl] = [ 0 {} {:.9e} {} {:.9e} {} ]", from, start, from, start + ramp, to),
         "tran 0.5p 2n 0 0.5p",
         fmt::format("meas tran d trig v(stage_in) val={} {}=1 targ v({}) val={} {}=1", 0.5 * vdd,
                     rises ? "rise" : "fall", out, 0.5 * vdd, out_rises ? "rise" : "fall"),
         "echo @@S alone $&d"});
    for (const auto& line : lines)
        if (line.rfind("@@S alone ", 0) == 0)
            return parse_numbers(line.substr(10), "alone").at(0);
    throw Error("stage alone: no result line");
}

}  // namespace

TEST(PathSecondSimulation, StageAloneAgreesWithItsPathDeck)
{
    auto paths = flop_to_flop(read_timed_paths(kPaths));
    spef::Spef spef = spef::read_spef(kSpef);
    liberty::Library library = liberty::read_library(kLibrary);
    const TimedPath& path = path_through(paths, "sg13g2_xor2_1");
    auto ports = spice::read_subckt_ports(kit::cell_netlist());
    const double ohms = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));
    auto sections = spice::read_model_sections(kit::corner_models());
    characterise::CornerSetup corner =
        characterise::corner_setup("typ_1p20V_25C", library.header, sections.at("mos_tt"));
    auto sides = sensitise_path(path, library, spef);

    fs::path dir = fs::temp_directory_path() / "dapath_path_deck";
    fs::remove_all(dir);
    PathDeck deck = path_deck(path, sides, spef, ohms, ports, library);
    spice::prepare_run_dir((dir / "path").string());
    write_file((dir / "path" / "path.sp").string(), deck.text);
    PathTiming timing;
    {
        spice::Session session((dir / "path").string(), "path.sp");
        timing = run_path(deck, path, corner, straight(), false, session, "second");
    }

    // stage 1: input point 1, output point 2
    const double in_deck = timing.arrivals[2] - timing.arrivals[1];
    const double alone = stage_alone(path, 1, sides, spef, ohms, ports, library, timing.slews[1], corner,
                                     (dir / "alone").string());
    std::cout << fmt::format("{} {} {} to {}: {:.2f} ps in the path deck, {:.2f} ps alone\n",
                             path.stages[1].instance, path.stages[1].cell, path.stages[1].input,
                             path.stages[1].output, in_deck * 1e12, alone * 1e12);
    EXPECT_NEAR(alone, in_deck, 0.10 * in_deck);
    fs::remove_all(dir);
}

// ---------------------------------------------------------------------------
// command errors
// ---------------------------------------------------------------------------

TEST(PathsCommand, MissingPlacementOrToolIsNamed)
{
    fs::path folder = fs::temp_directory_path() / "dapath_paths_command";
    fs::remove_all(folder);
    fs::create_directories(folder / "bin");
    auto run = [&](const std::string& environment) {
        std::string line = "cd '" + folder.string() + "' && timeout 60 env " + environment + " '" +
                           test_helpers::dapath_binary() + "' paths --config '" + kSource + "/dapath.toml' --sdc '" +
                           kSource + "/designs/path_design.sdc' --library '" + kSource +
                           "/lib' --corners typ_1p20V_25C > output.txt 2>&1";
        int raw = std::system(line.c_str());
        return std::make_pair(WIFEXITED(raw) ? WEXITSTATUS(raw) : -1, read_file((folder / "output.txt").string()));
    };

    // no dapath place before
    fs::create_directories(folder / "lib");
    fs::copy(kSource + "/lib/input_model.toml", folder / "lib" / "input_model.toml");
    auto [status, output] = run("");
    EXPECT_EQ(status, 2);
    EXPECT_TRUE(contains(output, "placed netlist (run dapath place first)")) << output;

    // ngspice off the PATH
    int found = std::system(("ln -s \"$(command -v sta)\" '" + (folder / "bin" / "sta").string() + "'").c_str());
    ASSERT_EQ(found, 0);
    auto [tool_status, tool_output] = run("PATH='" + (folder / "bin").string() + "'");
    EXPECT_EQ(tool_status, 2);
    EXPECT_TRUE(contains(tool_output, "missing tool ngspice")) << tool_output;
    fs::remove_all(folder);
}
