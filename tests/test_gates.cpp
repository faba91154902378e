// ---------------------------------------------------------------------------
// test_gates.cpp  deck-engine gates on replayed result lines
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "characterise/shard.hpp"
#include "common/config.hpp"
#include "common/files.hpp"
#include "helpers.hpp"
#include "replay.hpp"
#include "spice/waveform.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <unistd.h>

using namespace dapath;
using namespace dapath::characterise;
using namespace dapath::test_helpers;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kReplay = test_folder() + "/cases/replay/";
const std::string kInputModel = project_root() + "/lib/input_model.toml";

std::string scratch(const std::string& name)
{
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_gates_{}_{}", name, getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// ---------------------------------------------------------------------------
// synthetic inverter
// ---------------------------------------------------------------------------

// Parts of a point's tag: corner/cell/pin/state/kind/Xns/YpF[/pilot|/halved]
struct Tag {
    std::string kind;
    double slew = 0;
    double load = 0;
    std::string base;    // without the pilot or halved suffix
    std::string suffix;
};

Tag parse_tag(const std::string& tag)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(tag);
    while (std::getline(in, part, '/'))
        parts.push_back(part);
    if (parts.size() < 7)
        throw Error("tag " + tag + ": too few parts");
    Tag parsed;
    parsed.kind = parts[4];
    parsed.slew = std::stod(parts[5]) * 1e-9;
    parsed.load = std::stod(parts[6]) * 1e-12;
    parsed.suffix = parts.size() > 7 ? parts[7] : "";
    parsed.base = tag.substr(0, parsed.suffix.empty() ? tag.size() : tag.size() - parsed.suffix.size() - 1);
    return parsed;
}

using Surface = std::function<double(double slew, double load)>;

// Values small enough that the 2 ps and 0.2 ps bounds govern everywhere
double fall_delay(double x, double y) { return 5e-12 + 0.02 * x + 100.0 * y; }
double fall_slew(double x, double y) { return 4e-12 + 0.01 * x + 150.0 * y; }
double rise_delay(double x, double y) { return 6e-12 + 0.02 * x + 120.0 * y; }
double rise_slew(double x, double y) { return 5e-12 + 0.01 * x + 180.0 * y; }

// supply charge of the falling output's edge, coulombs: 2.4 fJ at 1.2 V
double fall_charge(double, double) { return -2e-15; }

// A result line of sg13g2_inv_1 at 1.2 V and 25 C: the input rises first, so
// edge 0 is the falling output. The rising output's charge holds the load's
// C VDD, so its internal energy is 7.2 fJ less the leakage.
std::vector<double> inverter_line(const Request& request, const Surface& delay_fall,
                                  const Surface& charge_fall = fall_charge)
{
    if (request.prefix == "@@Q")
        return {-3.4e-11, 1.2, 25};
    Tag tag = parse_tag(request.tag);
    double x = tag.slew, y = tag.load;
    double first_window = std::stod(request.words.at(request.words.size() - 2));
    double second_window = std::stod(request.words.back());
    return {delay_fall(x, y),  fall_slew(x, y), rise_delay(x, y), rise_slew(x, y),
            charge_fall(x, y), -6e-15 - 1.2 * y, -4.5e-15,        4.5e-15,
            1.2,               25,              0.0,              1.2,
            first_window,      second_window};
}

ShardSpec synthetic_shard()
{
    CornerSetup corner;
    corner.name = "typ_1p20V_25C";
    corner.conditions = {1.2, 25};

    KitArc arc;
    arc.output = "Y";
    arc.timing_sense = "negative_unate";
    arc.timing_type = "combinational";
    arc.index_1 = {0.02e-9, 0.2e-9, 0.6e-9};
    arc.index_2 = {0.001e-12, 0.04e-12, 0.1e-12};

    ShardSpec spec;
    spec.name = "inv_1_synthetic";
    spec.kind = "arc";
    spec.cell = "sg13g2_inv_1";
    spec.related = "A";
    spec.ports = {"Y", "A", "VDD", "VSS"};
    spec.inputs = {"A"};
    spec.functions = {{"Y", "!(A)"}};
    spec.arcs = {arc};
    spec.corners = {corner};
    spec.seed = 11;
    spec.unseen_points = 5;
    spec.halving_every = 10;
    spec.input_run = "20261220T000000Z-test";
    return spec;
}

// Runs the synthetic shard and returns its one corner.
json run_synthetic(const std::string& name, const Answer& answer)
{
    std::string dir = scratch(name);
    write_file(dir + "/shard.json", to_json(synthetic_shard()).dump());
    int status = run_shard(dir, opener(answer));
    json corner = json::parse(read_file(dir + "/result.json")).at("corners").at(0);
    EXPECT_EQ(status, corner.at("ok").get<bool>() ? 0 : 1);
    fs::remove_all(dir);
    return corner;
}

Answer plain(const Surface& delay_fall)
{
    return [delay_fall](const Request& request) { return inverter_line(request, delay_fall); };
}

// Moves cell_fall of the first unseen point, and of its halved twin, by
// `shift` seconds.
Answer first_unseen_moved(double shift)
{
    auto first = std::make_shared<std::string>();
    return [first, shift](const Request& request) {
        std::vector<double> values = inverter_line(request, fall_delay);
        if (request.prefix == "@@Q")
            return values;
        Tag tag = parse_tag(request.tag);
        if (tag.kind == "unseen" && first->empty())
            *first = tag.base;
        if (tag.base == *first)
            values[0] += shift;
        return values;
    };
}

std::vector<double> axis_ns(const json& values, double scale)
{
    std::vector<double> axis;
    for (double value : values)
        axis.push_back(std::round(value * scale * 1e6) / 1e6);
    return axis;
}

}  // namespace

// ---------------------------------------------------------------------------
// unseen-point gate, 2 ps side
// ---------------------------------------------------------------------------

TEST(UnseenGate, JustPastTwoPicosecondsFailsTheCorner)
{
    json corner = run_synthetic("unseen_past", first_unseen_moved(2.002e-12));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    const json& arc = corner.at("arcs").at(0);
    EXPECT_FALSE(arc.at("unseen_passes").get<bool>());
    EXPECT_NEAR(arc.at("unseen_worst_seconds").get<double>(), -2.002e-12, 1e-16);
    EXPECT_EQ(arc.at("unseen_worst_over_bound_at").at("table"), "cell_fall");
}

TEST(UnseenGate, JustInsideTwoPicosecondsPasses)
{
    json corner = run_synthetic("unseen_inside", first_unseen_moved(1.998e-12));
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_TRUE(corner.at("arcs").at(0).at("unseen_passes").get<bool>());
}

// ---------------------------------------------------------------------------
// timestep-halving refusal, 0.2 ps side
// ---------------------------------------------------------------------------

Answer halved_moved(double shift)
{
    return [shift](const Request& request) {
        std::vector<double> values = inverter_line(request, fall_delay);
        if (request.prefix == "@@Q")
            return values;
        if (parse_tag(request.tag).suffix == "halved")
            values[0] -= shift;
        return values;
    };
}

TEST(HalvingGate, JustPastPointTwoPicosecondsFailsThePoint)
{
    json corner = run_synthetic("halving_past", halved_moved(0.2002e-12));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "timestep halving")) << corner.dump(1);
}

TEST(HalvingGate, JustInsidePointTwoPicosecondsPasses)
{
    json corner = run_synthetic("halving_inside", halved_moved(0.1998e-12));
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_GT(corner.at("counts").at("halving").get<int>(), 0);
}

// ---------------------------------------------------------------------------
// grid refinement
// ---------------------------------------------------------------------------

TEST(Refinement, StraightSurfaceKeepsTheKitGrid)
{
    json corner = run_synthetic("refine_none", plain(fall_delay));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_EQ(axis_ns(corner.at("index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(corner.at("index_2"), 1e12), (std::vector<double>{0.001, 0.04, 0.1}));
}

TEST(Refinement, TimingBendLeavesThePowerGridOnTheKitIndex)
{
    auto ridge = [](double x, double y) {
        return fall_delay(x, y) + 10e-12 * std::max(0.0, 1.0 - std::fabs(x - 0.11e-9) / 0.09e-9);
    };
    json corner = run_synthetic("refine_timing_only", plain(ridge));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_EQ(axis_ns(corner.at("index_1"), 1e9), (std::vector<double>{0.02, 0.11, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(corner.at("power_index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(corner.at("power_index_2"), 1e12), (std::vector<double>{0.001, 0.04, 0.1}));
}

TEST(Refinement, BendAlongSlewAddsASlewValue)
{
    // a ridge across the first slew interval, straight along the load
    auto ridge = [](double x, double y) {
        return fall_delay(x, y) + 10e-12 * std::max(0.0, 1.0 - std::fabs(x - 0.11e-9) / 0.09e-9);
    };
    json corner = run_synthetic("refine_slew", plain(ridge));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_EQ(axis_ns(corner.at("index_1"), 1e9), (std::vector<double>{0.02, 0.11, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(corner.at("index_2"), 1e12), (std::vector<double>{0.001, 0.04, 0.1}));
}

namespace {

// a ridge across the first slew interval whose top lies `height` above the
// plane at the centre of the first cells
json ridge_run(const std::string& name, double height)
{
    auto ridge = [height](double x, double y) {
        return fall_delay(x, y) + height * std::max(0.0, 1.0 - std::fabs(x - 0.11e-9) / 0.09e-9);
    };
    return run_synthetic(name, plain(ridge));
}

}  // namespace

TEST(Refinement, CentreJustPastHalfTheBoundSplitsTheCell)
{
    // values stay under 40 ps, so the bound is 2 ps and half of it 1 ps
    json past = ridge_run("refine_half_past", 1.002e-12);
    ASSERT_TRUE(past.at("ok").get<bool>()) << past.dump(1);
    EXPECT_EQ(axis_ns(past.at("index_1"), 1e9), (std::vector<double>{0.02, 0.11, 0.2, 0.6}));

    json inside = ridge_run("refine_half_inside", 0.998e-12);
    ASSERT_TRUE(inside.at("ok").get<bool>()) << inside.dump(1);
    EXPECT_EQ(axis_ns(inside.at("index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
}

TEST(Refinement, BendAlongLoadAddsALoadValue)
{
    auto ridge = [](double x, double y) {
        return fall_delay(x, y) + 10e-12 * std::max(0.0, 1.0 - std::fabs(y - 0.0205e-12) / 0.0195e-12);
    };
    json corner = run_synthetic("refine_load", plain(ridge));
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_EQ(axis_ns(corner.at("index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(corner.at("index_2"), 1e12), (std::vector<double>{0.001, 0.0205, 0.04, 0.1}));
}

TEST(Refinement, TableThatStillMissesAtThirteenIsLeftOut)
{
    // a ripple far finer than 13 points can follow
    auto ripple = [](double x, double y) {
        return fall_delay(x, y) + 100e-12 * std::fabs(std::sin(2 * M_PI * x / 0.007e-9));
    };
    json corner = run_synthetic("refine_limit", plain(ripple));
    EXPECT_FALSE(corner.at("ok").get<bool>()) << corner.dump().substr(0, 600);
    EXPECT_EQ(corner.at("index_1").size(), 13u);
    EXPECT_EQ(corner.at("index_2").size(), 3u);
    ASSERT_FALSE(corner.at("refinement_misses").empty());
    EXPECT_EQ(corner.at("refinement_misses").at(0).at("axis"), "slew");
}

// ---------------------------------------------------------------------------
// cycle energy: refinement and the unseen-point gate
// ---------------------------------------------------------------------------

namespace {

// The falling output's charge with a ridge across the first slew interval,
// whose top lies `share` of the plane's cycle above it. The plane's cycle is
// 9.6 fJ less the leakage, and the timing tables stay straight.
json energy_ridge_run(const std::string& name, double share)
{
    auto ridge = [share](double x, double) {
        const double plane = 2.4e-15 + 7.2e-15;
        return -2e-15 - share * plane / 1.2 * std::max(0.0, 1.0 - std::fabs(x - 0.11e-9) / 0.09e-9);
    };
    return run_synthetic(name, [ridge](const Request& request) { return inverter_line(request, fall_delay, ridge); });
}

// The first unseen point's falling-output charge moved so that its cycle
// changes by `share` of itself.
Answer first_unseen_cycle_moved(double share)
{
    auto first = std::make_shared<std::string>();
    return [first, share](const Request& request) {
        std::vector<double> values = inverter_line(request, fall_delay);
        if (request.prefix == "@@Q")
            return values;
        Tag tag = parse_tag(request.tag);
        if (tag.kind == "power_unseen" && first->empty())
            *first = tag.base;
        if (tag.base == *first) {
            const double window[2] = {values[12], values[13]};
            const double leakage = 3.4e-11 * 1.2 * (window[0] + window[1]);
            const double cycle = 2.4e-15 + 7.2e-15 - leakage;
            values[4] -= share * cycle / 1.2;
        }
        return values;
    };
}

}  // namespace

TEST(Refinement, CycleCentreJustPastHalfTheBoundSplitsTheCell)
{
    // The 5% bound of a cycle has no floor, so half of it is 2.5% of the
    // centre's own cycle, which the ridge raises by `share` of the plane.
    auto share_for = [](double over_bound) { return 0.025 * over_bound / (1 - 0.025 * over_bound); };
    // The split goes to the power tables' own grid, and the timing tables
    // keep the kit's.
    json past = energy_ridge_run("cycle_half_past", share_for(1.002));
    ASSERT_TRUE(past.at("ok").get<bool>()) << past.dump(1).substr(0, 2000);
    EXPECT_EQ(axis_ns(past.at("power_index_1"), 1e9), (std::vector<double>{0.02, 0.11, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(past.at("power_index_2"), 1e12), (std::vector<double>{0.001, 0.04, 0.1}));
    EXPECT_EQ(axis_ns(past.at("index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(past.at("arcs").at(0).at("rise_power").at("index_1"), 1e9),
              (std::vector<double>{0.02, 0.11, 0.2, 0.6}));
    EXPECT_EQ(axis_ns(past.at("arcs").at(0).at("tables").at("cell_fall").at("index_1"), 1e9),
              (std::vector<double>{0.02, 0.2, 0.6}));

    json inside = energy_ridge_run("cycle_half_inside", share_for(0.998));
    ASSERT_TRUE(inside.at("ok").get<bool>()) << inside.dump(1).substr(0, 2000);
    EXPECT_EQ(axis_ns(inside.at("power_index_1"), 1e9), (std::vector<double>{0.02, 0.2, 0.6}));
}

namespace {

// the share by which to move the measured cycle so that the table, which
// stays on the plane, is off by `error` of the new cycle
double moved_for(double error) { return 1.0 / (1.0 + error) - 1.0; }

}  // namespace

TEST(UnseenGate, CycleJustPastFivePercentFailsTheCorner)
{
    for (double error : {0.05005, -0.05005}) {
        json corner = run_synthetic("cycle_past", first_unseen_cycle_moved(moved_for(error)));
        EXPECT_FALSE(corner.at("ok").get<bool>()) << error;
        const json& arc = corner.at("arcs").at(0);
        EXPECT_TRUE(arc.at("unseen_passes").get<bool>());
        EXPECT_FALSE(arc.at("cycle_unseen_passes").get<bool>());
        EXPECT_NEAR(arc.at("cycle_unseen_worst_percent").get<double>(), 100 * error, 1e-3) << error;
    }
}

TEST(UnseenGate, CycleJustInsideFivePercentPasses)
{
    for (double error : {0.04995, -0.04995}) {
        json corner = run_synthetic("cycle_inside", first_unseen_cycle_moved(moved_for(error)));
        EXPECT_TRUE(corner.at("ok").get<bool>()) << error;
        const json& arc = corner.at("arcs").at(0);
        EXPECT_TRUE(arc.at("cycle_unseen_passes").get<bool>());
        EXPECT_NEAR(arc.at("cycle_unseen_worst_percent").get<double>(), 100 * error, 1e-3) << error;
    }
}

TEST(Bounds, CycleEnergyJustPastFivePercent)
{
    EXPECT_FALSE(judge_energy(10.501e-15, 10e-15).within);
    EXPECT_TRUE(judge_energy(10.499e-15, 10e-15).within);
    EXPECT_FALSE(judge_energy(9.4999e-15, 10e-15).within);
    EXPECT_TRUE(judge_energy(9.5001e-15, 10e-15).within);
    // no absolute floor: 2 ps of judge() would pass every energy
    EXPECT_FALSE(judge_energy(2e-15, 1e-15).within);
    EXPECT_THROW(judge_energy(1e-15, 0.0), Error);
    EXPECT_THROW(judge_energy(1e-15, -1e-15), Error);
    EXPECT_THROW(judge_energy(std::nan(""), 1e-15), Error);
    EXPECT_THROW(judge_energy(1e-15, std::nan("")), Error);
}

// ---------------------------------------------------------------------------
// worst picks
// ---------------------------------------------------------------------------

TEST(WorstPick, UnseenPointsInBothOrders)
{
    // 3 ps off 20 ps is past the 2 ps bound; 4 ps off 100 ps is the larger
    // error but inside its 5 ps bound
    Judgement short_stage = judge(23e-12, 20e-12);
    Judgement long_stage = judge(104e-12, 100e-12);
    Worst forward = worst_of({short_stage, long_stage});
    EXPECT_EQ(forward.by_bound, 0u);
    EXPECT_EQ(forward.by_percent, 0u);
    Worst backward = worst_of({long_stage, short_stage});
    EXPECT_EQ(backward.by_bound, 1u);
    EXPECT_EQ(backward.by_percent, 1u);

    // the largest percent and the largest ratio on different points
    Judgement tiny = judge(1.9e-12, 1.0e-12);   // 90%, 0.45 of the 2 ps bound
    Judgement large = judge(210e-12, 200e-12);  // 5%, 1.0 of the bound
    Worst split = worst_of({tiny, large});
    EXPECT_EQ(split.by_bound, 1u);
    EXPECT_EQ(split.by_percent, 0u);
    split = worst_of({large, tiny});
    EXPECT_EQ(split.by_bound, 0u);
    EXPECT_EQ(split.by_percent, 1u);
    EXPECT_THROW(worst_of({}), Error);
}

TEST(WorstPick, CellSummaryInBothOrders)
{
    UnseenFigure near_bound{0.98, 1.2, 1.96e-12, "A->Y cell_fall"};
    UnseenFigure large_percent{0.62, -4.64, -1.2e-12, "A->Y fall_transition"};
    CellWorst forward = cell_worst({near_bound, large_percent});
    EXPECT_EQ(forward.by_bound.where, "A->Y cell_fall");
    EXPECT_EQ(forward.by_percent.where, "A->Y fall_transition");
    CellWorst backward = cell_worst({large_percent, near_bound});
    EXPECT_EQ(backward.by_bound.where, "A->Y cell_fall");
    EXPECT_EQ(backward.by_percent.where, "A->Y fall_transition");
    EXPECT_DOUBLE_EQ(backward.by_percent.percent, -4.64);
    EXPECT_THROW(cell_worst({}), Error);
}

// ---------------------------------------------------------------------------
// the command: replayed sg13g2_inv_1 at typ_1p20V_25C
// ---------------------------------------------------------------------------

namespace {

struct Replayed {
    int status = -1;
    json summary;
    std::string left_out;
    bool cell_file = false;
    std::string first_unseen;
    std::string first_power_unseen;
    std::vector<std::string> halved;
    json arc;  // the arc shard's corner result
    std::string cell_text;
};

using Edit = std::function<void(const Request& request, std::vector<double>& values)>;

// Plans the shards with a jobs file, runs each on its recorded lines with
// the edit applied, then collects them as `characterise --collect` does.
// The answer of each shard folder by its name
using Answers = std::function<Answer(const std::string& shard, Replayed& replayed)>;

Replayed command_run(const std::string& name, const Answers& answers, bool confirmed);

Replayed replay_command(const std::string& name, const Edit& edit, bool confirmed = true)
{
    return command_run(
        name,
        [edit](const std::string& shard, Replayed& replayed) -> Answer {
            auto recording = std::make_shared<Recording>(kReplay + shard + ".out");
            return [&replayed, recording, edit](const Request& request) {
                std::vector<double> values = recording->next(request);
                if (request.prefix == "@@P") {
                    Tag tag = parse_tag(request.tag);
                    if (tag.kind == "unseen" && replayed.first_unseen.empty())
                        replayed.first_unseen = tag.base;
                    if (tag.kind == "power_unseen" && replayed.first_power_unseen.empty())
                        replayed.first_power_unseen = tag.base;
                    if (tag.suffix == "halved")
                        replayed.halved.push_back(tag.base);
                }
                if (!values.empty())
                    edit(request, values);
                return values;
            };
        },
        confirmed);
}

Replayed command_run(const std::string& name, const Answers& answers, bool confirmed)
{
    std::string root = scratch(name);
    Options options;
    options.config = read_config(kReplay + "inv_1.toml");
    options.input_model = kInputModel;
    options.config.build_dir = root + "/build";
    std::string pairing = read_file(kReplay + "pairing.csv");
    if (!confirmed) {
        auto at = pairing.find(",confirmed,");
        EXPECT_NE(at, std::string::npos);
        pairing.replace(at, 11, ",unconfirmed,");
    }
    write_file(root + "/build/corners/pairing.csv", pairing);
    options.jobs_file = root + "/jobs.txt";
    EXPECT_EQ(run(options), 0);

    Replayed replayed;
    for (const auto& entry : fs::directory_iterator(root + "/build/runs/characterise")) {
        std::string shard = entry.path().filename().string();
        run_shard(entry.path().string(), opener(answers(shard, replayed)));
    }

    options.jobs_file.clear();
    options.collect = true;
    replayed.status = run(options);
    replayed.summary = json::parse(read_file(root + "/build/lib/summary.json"));
    replayed.left_out = read_file(root + "/build/lib/left_out.txt");
    replayed.cell_file = fs::exists(root + "/build/lib/typ_1p20V_25C/cells/sg13g2_inv_1.lib");
    if (replayed.cell_file)
        replayed.cell_text = read_file(root + "/build/lib/typ_1p20V_25C/cells/sg13g2_inv_1.lib");
    replayed.arc = json::parse(read_file(root + "/build/runs/characterise/sg13g2_inv_1__A__typ_1p20V_25C/result.json"))
                       .at("corners")
                       .at(0);
    fs::remove_all(root);
    return replayed;
}

const json& inverter_row(const Replayed& replayed) { return replayed.summary.at("cells").at(0); }

}  // namespace

TEST(CommandGates, CleanReplayWritesTheCell)
{
    Replayed replayed = replay_command("clean", [](const Request&, std::vector<double>&) {});
    EXPECT_EQ(replayed.status, 0) << replayed.left_out;
    EXPECT_TRUE(replayed.cell_file);
    EXPECT_TRUE(inverter_row(replayed).at("written").get<bool>());
    EXPECT_LE(inverter_row(replayed).at("worst_unseen_over_bound").get<double>(), 1.0);
}

namespace {

// cell_fall of the first unseen point set so that the table is off by
// `over` times 5% of the new ngspice value
Replayed unseen_off_by(const std::string& name, double over)
{
    Replayed clean = replay_command(name + "_clean", [](const Request&, std::vector<double>&) {});
    const json& first = clean.arc.at("arcs").at(0).at("unseen").at(2);
    EXPECT_EQ(first.at("table"), "cell_fall");
    double model = first.at("model");

    // error = model - reference = 0.05 * over * reference
    double reference = model / (1 + 0.05 * over);
    EXPECT_GT(reference, 40e-12) << "the 5% side needs a value above 40 ps";
    std::string target = clean.first_unseen;
    return replay_command(name, [target, reference](const Request& request, std::vector<double>& values) {
        if (request.prefix == "@@P" && parse_tag(request.tag).base == target)
            values[0] = reference;
    });
}

}  // namespace

TEST(CommandGates, UnseenPointJustPastFivePercentLeavesTheCellOut)
{
    Replayed replayed = unseen_off_by("unseen_five_past", 1.002);
    EXPECT_EQ(replayed.status, 1);
    EXPECT_FALSE(replayed.cell_file);
    EXPECT_FALSE(inverter_row(replayed).at("written").get<bool>());
    EXPECT_TRUE(contains(replayed.left_out, "sg13g2_inv_1/typ_1p20V_25C")) << replayed.left_out;
    EXPECT_TRUE(contains(replayed.left_out, "unseen-point error +5.01%")) << replayed.left_out;
}

namespace {

// the first unseen point's falling-output charge set so that the cycle
// tables are off by `error` of the new cycle there
Replayed cycle_off_by(const std::string& name, double error)
{
    Replayed clean = replay_command(name + "_clean", [](const Request&, std::vector<double>&) {});
    const json& first = clean.arc.at("arcs").at(0).at("cycle_unseen").at(0);
    const double model = first.at("model"), measured = first.at("states_mean");
    const double change = model / (1 + error) - measured;
    std::string target = clean.first_power_unseen;
    return replay_command(name, [target, change](const Request& request, std::vector<double>& values) {
        if (request.prefix == "@@P" && parse_tag(request.tag).base == target)
            values[4] -= change / 1.2;
    });
}

}  // namespace

TEST(CommandGates, CycleJustPastFivePercentLeavesTheCellOut)
{
    Replayed replayed = cycle_off_by("cycle_five_past", -0.05005);
    EXPECT_EQ(replayed.status, 1);
    EXPECT_FALSE(replayed.cell_file);
    EXPECT_FALSE(inverter_row(replayed).at("written").get<bool>());
    EXPECT_TRUE(contains(replayed.left_out, "sg13g2_inv_1/typ_1p20V_25C")) << replayed.left_out;
    EXPECT_TRUE(contains(replayed.left_out, "cycle energy -5.00% past 5%")) << replayed.left_out;
}

TEST(CommandGates, CycleJustInsideFivePercentIsWritten)
{
    Replayed replayed = cycle_off_by("cycle_five_inside", -0.04995);
    EXPECT_EQ(replayed.status, 0) << replayed.left_out;
    EXPECT_TRUE(replayed.cell_file);
    EXPECT_NEAR(inverter_row(replayed).at("worst_group_cycle_percent").get<double>(), -4.995, 1e-3);
}

TEST(CommandGates, UnseenPointJustInsideFivePercentIsWritten)
{
    Replayed replayed = unseen_off_by("unseen_five_inside", 0.998);
    EXPECT_EQ(replayed.status, 0) << replayed.left_out;
    EXPECT_TRUE(replayed.cell_file);
    EXPECT_NEAR(inverter_row(replayed).at("worst_unseen_over_bound").get<double>(), 0.998, 1e-6);
}

namespace {

// the halved delay of the first halved point above 40 ps set `over` times
// 0.5% of itself away from the first run
Replayed halving_off_by(const std::string& name, double over)
{
    Recording recording(kReplay + "sg13g2_inv_1__A__typ_1p20V_25C.out");
    Replayed clean = replay_command(name + "_clean", [](const Request&, std::vector<double>&) {});
    std::string target;
    double coarse = 0;
    for (const auto& tag : clean.halved) {
        std::vector<double> values = recording.next({"@@P", tag, {}});
        if (!values.empty() && values[0] > 40e-12) {
            target = tag;
            coarse = values[0];
            break;
        }
    }
    EXPECT_FALSE(target.empty()) << "no halved point above 40 ps in the recording";
    double fine = coarse / (1 + 0.005 * over);
    return replay_command(name, [target, fine](const Request& request, std::vector<double>& values) {
        if (request.prefix != "@@P")
            return;
        Tag tag = parse_tag(request.tag);
        if (tag.base == target && tag.suffix == "halved")
            values[0] = fine;
    });
}

}  // namespace

TEST(CommandGates, HalvingJustPastHalfAPercentLeavesTheCellOut)
{
    Replayed replayed = halving_off_by("halving_past", 1.002);
    EXPECT_EQ(replayed.status, 1);
    EXPECT_FALSE(replayed.cell_file);
    EXPECT_TRUE(contains(replayed.left_out, "sg13g2_inv_1/typ_1p20V_25C")) << replayed.left_out;
    EXPECT_TRUE(contains(replayed.left_out, "timestep halving")) << replayed.left_out;
}

TEST(CommandGates, HalvingJustInsideHalfAPercentIsWritten)
{
    Replayed replayed = halving_off_by("halving_inside", 0.998);
    EXPECT_EQ(replayed.status, 0) << replayed.left_out;
    EXPECT_TRUE(replayed.cell_file);
}

TEST(CommandGates, MissingResultLineLeavesTheCellOut)
{
    Replayed replayed = replay_command("missing_line", [](const Request& request, std::vector<double>& values) {
        if (request.prefix == "@@P" && parse_tag(request.tag).kind == "probe")
            values.pop_back();
    });
    EXPECT_EQ(replayed.status, 1);
    EXPECT_FALSE(replayed.cell_file);
    EXPECT_TRUE(contains(replayed.left_out, "/step: no result line")) << replayed.left_out;
}

// ---------------------------------------------------------------------------
// a transient that ngspice stops early
// ---------------------------------------------------------------------------

namespace {

// the first probe's line loses its last measurement, as when ngspice stops
// the transient; its rerun at a smaller step answers as `rerun_answers`
Answer first_probe_stopped(bool rerun_answers)
{
    auto first = std::make_shared<std::string>();
    return [first, rerun_answers](const Request& request) {
        std::vector<double> values = inverter_line(request, fall_delay);
        if (request.prefix == "@@Q")
            return values;
        Tag tag = parse_tag(request.tag);
        if (tag.kind == "probe" && first->empty())
            *first = tag.base;
        if (tag.base == *first && (tag.suffix.empty() || (tag.suffix == "step" && !rerun_answers)))
            values.erase(values.begin() + 11);
        return values;
    };
}

}  // namespace

TEST(StoppedTransient, RerunAtASmallerStepKeepsThePoint)
{
    json corner = run_synthetic("stopped_once", first_probe_stopped(true));
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.dump(1);
    EXPECT_EQ(corner.at("counts").at("rerun_step"), 1);
}

TEST(StoppedTransient, SecondStopFailsThePoint)
{
    json corner = run_synthetic("stopped_twice", first_probe_stopped(false));
    EXPECT_FALSE(corner.at("ok").get<bool>());
    EXPECT_TRUE(contains(corner.value("failure", ""), "/step: 13 values on the result line")) << corner.dump(1);
}

TEST(CommandGates, UnconfirmedCornerIsMarkedInLibertyAndSummary)
{
    Replayed replayed = replay_command("unconfirmed", [](const Request&, std::vector<double>&) {}, false);
    EXPECT_EQ(replayed.status, 2);
    EXPECT_EQ(inverter_row(replayed).at("pairing"), "unconfirmed");
    ASSERT_TRUE(replayed.cell_file);
    EXPECT_TRUE(contains(replayed.cell_text, ", pairing unconfirmed\";")) << replayed.cell_text.substr(0, 600);
    EXPECT_TRUE(contains(replayed.cell_text, "Marked: pairing unconfirmed.")) << replayed.cell_text.substr(0, 600);

    Replayed clean = replay_command("confirmed", [](const Request&, std::vector<double>&) {});
    EXPECT_EQ(inverter_row(clean).at("pairing"), "confirmed");
    EXPECT_FALSE(contains(clean.cell_text, "unconfirmed"));
}

// ---------------------------------------------------------------------------
// maximum timestep
// ---------------------------------------------------------------------------

TEST(TimeStep, DelaySetsTheStepOfASlowRampIntoALightLoad)
{
    // a221oi_1 C1 at 2.2 ns and 3.8 fF: a tenth of the edges would be 29 ps
    PointResult slow;
    slow.delay[0] = 227e-12;
    slow.delay[1] = 440e-12;
    slow.slew[0] = 368e-12;
    slow.slew[1] = 373e-12;
    EXPECT_NEAR(step_for(3.67e-9, slow), 227e-12 / 20, 1e-18);
    std::swap(slow.delay[0], slow.delay[1]);
    EXPECT_NEAR(step_for(3.67e-9, slow), 227e-12 / 20, 1e-18);
}

TEST(TimeStep, EdgesSetTheStepOfAFastPoint)
{
    PointResult fast;
    fast.delay[0] = 18e-12;
    fast.delay[1] = 19e-12;
    fast.slew[0] = 8e-12;
    fast.slew[1] = 11e-12;
    EXPECT_NEAR(step_for(31e-12, fast), 0.8e-12, 1e-18);
    EXPECT_NEAR(step_for(5e-12, fast), 0.5e-12, 1e-18);
}

TEST(TimeStep, ShortOrNegativeDelaysStopAtFortyPicoseconds)
{
    PointResult negative;
    negative.delay[0] = -11e-12;
    negative.delay[1] = 1e-12;
    negative.slew[0] = 300e-12;
    negative.slew[1] = 300e-12;
    EXPECT_NEAR(step_for(4e-9, negative), 2e-12, 1e-18);
}

TEST(CommandGates, TableThatStillMissesAtThirteenLeavesTheCellOut)
{
    // the synthetic ripple of the shard test on the kit's own inv_1 grid
    Answers ripple = [](const std::string&, Replayed&) -> Answer {
        return [](const Request& request) -> std::vector<double> {
            if (request.prefix == "@@L")
                return {4e-11, 1.2, 25};
            return inverter_line(request, [](double x, double y) {
                return fall_delay(x, y) + 100e-12 * std::fabs(std::sin(2 * M_PI * x / 0.007e-9));
            });
        };
    };
    Replayed replayed = command_run("refine_limit", ripple, true);
    EXPECT_EQ(replayed.status, 1);
    EXPECT_FALSE(replayed.cell_file);
    EXPECT_TRUE(contains(replayed.left_out, "sg13g2_inv_1/typ_1p20V_25C")) << replayed.left_out;
    EXPECT_TRUE(contains(replayed.left_out, "with 13 points along slew")) << replayed.left_out;
    EXPECT_EQ(replayed.arc.at("index_1").size(), 13u);
}

// ---------------------------------------------------------------------------
// the rendered deck
// ---------------------------------------------------------------------------

TEST(ArcDeck, GroundPinIsNodeZeroWithNoSource)
{
    std::string dir = scratch("deck");
    write_file(dir + "/shard.json", to_json(synthetic_shard()).dump());
    run_shard(dir, opener(plain(fall_delay)));
    std::string deck = read_file(dir + "/arc.sp");
    fs::remove_all(dir);
    EXPECT_TRUE(contains(deck, "XDUT  Y A VDD 0  sg13g2_inv_1")) << deck;
    EXPECT_FALSE(contains(deck, "\nVSS")) << deck;
}

TEST(ArcDeck, SupplyChargeIntegratorMatchesThePointCommands)
{
    std::string dir = scratch("integrator");
    write_file(dir + "/shard.json", to_json(synthetic_shard()).dump());
    run_shard(dir, opener(plain(fall_delay)));
    std::string deck = read_file(dir + "/arc.sp");
    fs::remove_all(dir);
    EXPECT_TRUE(contains(deck, "BQ    0 qsup I = -i(VDD)\n")) << deck;
    EXPECT_TRUE(contains(deck, "CQ    qsup 0 1e-09\n")) << deck;
    EXPECT_TRUE(contains(deck, "RQ    qsup 0 1e+06\n")) << deck;
    EXPECT_DOUBLE_EQ(kChargeFarads, 1e-9);
    EXPECT_DOUBLE_EQ(kChargeOhms, 1e6);
}

// ---------------------------------------------------------------------------
// counts that a shard file cannot lower
// ---------------------------------------------------------------------------

TEST(ShardSpec, CountsBelowTheSpecificationAreRefused)
{
    auto refusal = [](int unseen, int halving) {
        ShardSpec spec = synthetic_shard();
        spec.unseen_points = unseen;
        spec.halving_every = halving;
        return error_of([&] { shard_from_json(to_json(spec)); });
    };
    EXPECT_EQ(refusal(5, 10), "no error");
    EXPECT_EQ(refusal(5, 1), "no error");
    EXPECT_TRUE(contains(refusal(4, 10), "unseen_points 4 is below 5"));
    EXPECT_TRUE(contains(refusal(0, 10), "unseen_points 0 is below 5"));
    EXPECT_TRUE(contains(refusal(5, 0), "halving_every 0 is outside 1 to 10"));
    EXPECT_TRUE(contains(refusal(5, 11), "halving_every 11 is outside 1 to 10"));
}

TEST(SampleRun, CornerWithoutASampleListIsRefused)
{
    Options options;
    options.config = read_config(kReplay + "inv_1.toml");
    options.input_model = kInputModel;
    options.config.build_dir = scratch("sample") + "/build";
    options.sample = true;
    std::string message = error_of([&] { run(options); });
    fs::remove_all(fs::path(options.config.build_dir).parent_path());
    EXPECT_TRUE(contains(message, "typ_1p20V_25C has no [sample] list")) << message;
}

// ---------------------------------------------------------------------------
// input model
// ---------------------------------------------------------------------------

// The command stops before any shard folder is written when the committed
// input model is missing or names a capacitance the decks do not measure.
TEST(InputModelGate, MissingOrUnmeasuredModelStopsTheCommand)
{
    const std::string root = scratch("input_model");
    write_file(root + "/build/corners/pairing.csv", read_file(kReplay + "pairing.csv"));
    std::string unmeasured = read_file(kInputModel);
    const auto at = unmeasured.find("\"charge_over_swing\"");
    ASSERT_NE(at, std::string::npos);
    unmeasured.replace(at, 19, "\"delay_equivalent\"");
    write_file(root + "/delay_equivalent.toml", unmeasured);

    for (const auto& [model, expected] :
         {std::pair{root + "/missing.toml", std::string("input model file is missing")},
          std::pair{root + "/delay_equivalent.toml", std::string("capacitance delay_equivalent is not measured")}}) {
        Options options;
        options.config = read_config(kReplay + "inv_1.toml");
        options.config.build_dir = root + "/build";
        options.input_model = model;
        options.jobs_file = root + "/jobs.txt";
        const std::string message = error_of([&] { run(options); });
        EXPECT_TRUE(contains(message, expected)) << message;
        EXPECT_FALSE(fs::exists(root + "/build/runs/characterise")) << model;
        EXPECT_FALSE(fs::exists(root + "/jobs.txt")) << model;
    }
    fs::remove_all(root);
}

// The committed model reaches every shard, a straight one as the decks'
// two-point ramp.
TEST(InputModelGate, CommittedModelReachesEveryShard)
{
    const std::string root = scratch("input_shards");
    write_file(root + "/build/corners/pairing.csv", read_file(kReplay + "pairing.csv"));
    Options options;
    options.config = read_config(kReplay + "inv_1.toml");
    options.config.build_dir = root + "/build";
    options.input_model = kInputModel;
    options.jobs_file = root + "/jobs.txt";
    ASSERT_EQ(run(options), 0);
    int shards = 0;
    for (const auto& entry : fs::directory_iterator(root + "/build/runs/characterise")) {
        const ShardSpec spec = shard_from_json(json::parse(read_file(entry.path().string() + "/shard.json")));
        EXPECT_FALSE(spec.input_run.empty()) << spec.name;
        const auto model = spice::read_input_model(kInputModel, spec.corners.at(0).thresholds);
        EXPECT_EQ(spec.waveform.empty(), spice::is_straight(model.waveform)) << spec.name;
        EXPECT_EQ(spec.input_run, model.run) << spec.name;
        ++shards;
    }
    EXPECT_GT(shards, 0);
    fs::remove_all(root);
}
