// ---------------------------------------------------------------------------
// test_column_d.cpp  column D against the path decks
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "correlate/column_d.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fmt/format.h>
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

const std::string kCases = test_helpers::test_folder() + "/cases/paths/";

// OpenSTA's points of every path, each arrival the deck's times `scale`
std::map<int, std::vector<Point>> points_like(const std::map<int, std::vector<StageRow>>& stages, double scale)
{
    std::map<int, std::vector<Point>> points;
    for (const auto& [id, list] : stages) {
        auto& out = points[id];
        for (size_t s = 0; s + 1 < list.size(); ++s) {
            if (s > 0)
                out.push_back({list[s].instance + "/" + list[s].input, list[s].input_rise, 0.0, 0.0});
            out.push_back({list[s].instance + "/" + list[s].output, list[s].output_rise, list[s].s_arrival * scale,
                           list[s].s_slew});
        }
        out.push_back({list.back().instance + "/" + list.back().input, list.back().input_rise,
                       list.back().s_arrival * scale, list.back().s_slew});
    }
    return points;
}

std::string written(const std::string& name, const std::string& text)
{
    fs::path path = fs::temp_directory_path() / ("dapath_column_d_" + name);
    write_file(path.string(), text);
    return path.string();
}

}  // namespace

TEST(ColumnD, StageBoundJustPastEitherLimitInBothDirections)
{
    // 10% of 100 ps, and the 2 ps floor under 20 ps
    EXPECT_FALSE(past_stage_bound(0.100, 0.1099));
    EXPECT_TRUE(past_stage_bound(0.100, 0.1101));
    EXPECT_TRUE(past_stage_bound(0.100, 0.0899));
    EXPECT_FALSE(past_stage_bound(0.010, 0.0119));
    EXPECT_TRUE(past_stage_bound(0.010, 0.0121));
    EXPECT_TRUE(past_stage_bound(0.010, 0.0079));
}

TEST(ColumnD, WholePathBoundJustPastInBothDirections)
{
    EXPECT_FALSE(past_path_bound(0.5, 0.5499));
    EXPECT_TRUE(past_path_bound(0.5, 0.5501));
    EXPECT_TRUE(past_path_bound(0.5, 0.4499));
    EXPECT_FALSE(past_path_bound(0.5, 0.4501));
    EXPECT_NE(error_of([] { past_path_bound(0.0, 0.1); }), "no error");
}

TEST(ColumnD, PathPastTenPercentFailsAndInsidePasses)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    Comparison inside = compare(stages, points_like(stages, 1.099), "typ_1p20V_25C", 0.1);
    EXPECT_TRUE(inside.failures.empty());
    Comparison past = compare(stages, points_like(stages, 1.101), "typ_1p20V_25C", 0.1);
    EXPECT_EQ(past.failures.size(), stages.size());
    Comparison early = compare(stages, points_like(stages, 0.899), "typ_1p20V_25C", 0.1);
    EXPECT_EQ(early.failures.size(), stages.size());
}

TEST(ColumnD, OtherPinOrEdgeInOpenStaFails)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    auto points = points_like(stages, 1.0);
    points.begin()->second.back().rise = !points.begin()->second.back().rise;
    EXPECT_TRUE(contains(error_of([&] { compare(stages, points, "typ", 0.1); }), "in OpenSTA"));
    auto missing = points_like(stages, 1.0);
    missing.erase(missing.begin());
    EXPECT_TRUE(contains(error_of([&] { compare(stages, missing, "typ", 0.1); }), "no points for path"));
}

TEST(ColumnD, GarbledOrMissingInputsFail)
{
    std::string stages = read_file(kCases + "stages_typ.csv");
    std::string garbled = stages;
    garbled.replace(garbled.find(",rise,rise,"), 11, ",up,rise,");
    EXPECT_TRUE(contains(error_of([&] { read_stages(written("edge.csv", garbled)); }), "edge up"));
    std::string no_column = stages;
    no_column.replace(no_column.find("spice_arrival_ns"), 16, "spice_arrival");
    EXPECT_TRUE(contains(error_of([&] { read_stages(written("column.csv", no_column)); }),
                         "no column spice_arrival_ns"));
    EXPECT_TRUE(contains(error_of([&] { read_points("dapath: path 0 point a/Y rise 0.1x 0.02\n", "log"); }),
                         "arrival is not a number"));
    EXPECT_TRUE(contains(error_of([&] { read_points("dapath: path 0 point a/Y up 0.1 0.02\n", "log"); }),
                         "unread line"));
    EXPECT_TRUE(contains(error_of([&] { read_points("nothing\n", "log"); }), "no path point"));
    EXPECT_NE(error_of([&] { read_sides(kCases + "no_such_sides.csv"); }), "no error");
}

TEST(ColumnD, CasesAndDisablesOfEveryPathForOpenSta)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    auto sides = read_sides(kCases + "sides_typ.csv");
    std::string text = paths_tcl(stages, sides);
    EXPECT_EQ(text.rfind("set paths {", 0), 0u);
    // every side level is a case setting and disables its arc to the output
    for (const SideRow& side : sides) {
        EXPECT_TRUE(contains(text, fmt::format("{}/{} {}", side.instance, side.pin, side.level ? 1 : 0)))
            << side.instance;
        EXPECT_TRUE(contains(text, side.instance + " " + side.pin + " ")) << side.instance;
    }
}

// the rule of tcl/side_states.tcl in OpenSTA's own Tcl
TEST(ColumnD, ConditionsAreJudgedByTheCaseLevels)
{
    fs::path dir = fresh_folder("side_states");
    write_file((dir / "check.tcl").string(),
               "source " + project_root() + "/tcl/side_states.tcl\n"
               "set levels [dict create u1/A2 1 u1/B1 0 u1/B2 0 u1/C1 0]\n"
               "foreach condition {((A2*!B1)*!B2)*!C1 ((A2*B1)*!B2)*!C1 ((A2*!B1)*B2)*!C1 !A2 A2 {(A2 * !C1)}} {\n"
               "    puts \"holds $condition [condition_holds u1 $condition $levels]\"\n"
               "}\n"
               "foreach condition {A2+B1 {A2 & B1} A2^B1 {} D*A2} {\n"
               "    if {[catch {condition_holds u1 $condition $levels} message]} { puts \"refused $message\" }\n"
               "}\n");
    Outcome outcome = run_in(dir, "sta -no_init -no_splash -exit check.tcl");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    for (const char* line : {"holds ((A2*!B1)*!B2)*!C1 1", "holds ((A2*B1)*!B2)*!C1 0", "holds ((A2*!B1)*B2)*!C1 0",
                             "holds !A2 0", "holds A2 1", "holds (A2 * !C1) 1"})
        EXPECT_TRUE(contains(outcome.output, line)) << line << "\n" << outcome.output;
    for (const char* condition : {"A2+B1", "A2 & B1", "A2^B1"})
        EXPECT_TRUE(contains(outcome.output, fmt::format("condition {} is not a product of pins", condition)))
            << condition << "\n" << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "condition  is not a product of pins")) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "condition D*A2 names D, which has no case level")) << outcome.output;
    fs::remove_all(dir);
}

TEST(ColumnD, EveryStageIsComparedAndOnlyThePastOneIsAFinding)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    auto points = points_like(stages, 1.0);
    Comparison clean = compare(stages, points, "typ_1p20V_25C", 0.1);
    size_t rows = 0;
    for (const auto& [id, list] : stages)
        rows += list.size();
    ASSERT_EQ(clean.stages.size(), rows);
    for (const StageResult& stage : clean.stages)
        EXPECT_FALSE(stage.finding) << stage.path << " " << stage.stage;

    // path 0 stage 2 (mux2_2 S to X) late, then early, by just over and
    // just under its allowance, with D moved alike
    const auto& list = stages.at(0);
    const double delay = list[2].s_arrival - list[1].s_arrival;
    const double allowance = std::max(0.10 * delay, 2e-3);
    for (double sign : {1.0, -1.0})
        for (double share : {0.99, 1.01}) {
            auto moved = points;
            moved.at(0)[4].arrival += sign * share * allowance;
            moved.at(0)[5].arrival += sign * share * allowance;
            Comparison result = compare(stages, moved, "typ_1p20V_25C", 0.1);
            std::vector<int> found;
            for (const StageResult& stage : result.stages)
                if (stage.finding)
                    found.push_back(stage.path * 100 + stage.stage);
            if (share < 1)
                EXPECT_TRUE(found.empty()) << sign;
            else
                EXPECT_EQ(found, (std::vector<int>{2})) << sign;
        }
}

TEST(ColumnD, StagesCarryTheirInputSlewsAndTheLastRowIsTheNetIntoD)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    auto points = points_like(stages, 1.0);
    points.at(0)[1].slew = 0.0321;  // max_cap1/A
    Comparison result = compare(stages, points, "typ_1p20V_25C", 0.1);
    const StageResult& clock = result.stages[0];
    EXPECT_EQ(clock.arc(), "CLK rise to Q rise");
    EXPECT_DOUBLE_EQ(clock.d_input_slew, 0.1);
    EXPECT_DOUBLE_EQ(clock.s_input_slew, 0.1);
    EXPECT_DOUBLE_EQ(result.stages[1].d_input_slew, 0.0321);
    EXPECT_DOUBLE_EQ(result.stages[1].s_input_slew, stages.at(0)[1].s_input_slew);
    const StageResult& last = result.stages[3];
    EXPECT_EQ(last.arc(), "net to D fall");
    EXPECT_EQ(last.net, stages.at(0)[2].net);
    EXPECT_DOUBLE_EQ(last.net_um, stages.at(0)[2].net_um);
}

TEST(ColumnD, WorstPathIsTheLargestErrorOfEitherSignInEitherOrder)
{
    std::vector<PathError> paths = {{0, 0.5, 0.49, -0.02}, {1, 0.4, 0.412, 0.03}};
    EXPECT_DOUBLE_EQ(worst_share(paths), 0.03);
    std::swap(paths[0], paths[1]);
    EXPECT_DOUBLE_EQ(worst_share(paths), 0.03);
    paths[1].share = -0.031;
    EXPECT_DOUBLE_EQ(worst_share(paths), -0.031);
    std::swap(paths[0], paths[1]);
    EXPECT_DOUBLE_EQ(worst_share(paths), -0.031);
    EXPECT_DOUBLE_EQ(worst_share({}), 0.0);
}

TEST(ColumnD, FindingLineNamesCellArcSlewLoadNetAndModel)
{
    StageResult stage;
    stage.path = 6;
    stage.stage = 1;
    stage.instance = "_056_";
    stage.cell = "sg13g2_a221oi_1";
    stage.input = "B2";
    stage.output = "Y";
    stage.input_rise = false;
    stage.output_rise = true;
    stage.net = "_003_[1]";
    stage.net_um = 10.438;
    stage.s_input_slew = 0.0784;
    stage.d_input_slew = 0.0845;
    stage.s_delay = 0.1000;
    stage.d_delay = 0.1150;
    std::string line = finding_line("typ_1p20V_25C", stage, 0.00095, 0.00248, "straight ramp of 21 points");
    for (const char* part : {"typ_1p20V_25C path 6 stage 1", "_056_ (sg13g2_a221oi_1) B2 fall to Y rise",
                             "input slew S 78.40 ps D 84.50 ps", "load 3.43 fF (wire 0.95, pins 2.48)",
                             "net _003_[1] 10.4 um", "input model straight ramp of 21 points",
                             "S 100.00 ps, D 115.00 ps, +15.00 ps (+15.0%, 1.50 of its allowance)"})
        EXPECT_TRUE(contains(line, part)) << part << "\n" << line;
}

TEST(ColumnD, MissingInputSlewColumnFails)
{
    std::string stages = read_file(kCases + "stages_typ.csv");
    stages.replace(stages.find("spice_input_slew_ns"), 19, "spice_input_slew");
    EXPECT_TRUE(contains(error_of([&] { read_stages(written("input_slew.csv", stages)); }),
                         "no column spice_input_slew_ns"));
}

// ---------------------------------------------------------------------------
// the command
// ---------------------------------------------------------------------------

namespace {

const std::string kSource = project_root();
const std::string kFixture = test_helpers::test_folder() + "/cases/column_d/";

// A project root of its own: the committed library, design and
// configuration, and paths 0, 2 and 6 of a typ_1p20V_25C run under build/
fs::path correlate_root(const std::string& name)
{
    fs::path root = fresh_folder("correlate_" + name);
    for (const char* entry : {"dapath.toml", "lib", "designs"})
        fs::create_symlink(fs::path(kSource) / entry, root / entry);
    fs::path placed = root / "build" / "place" / "typ_1p20V_25C";
    fs::path paths = root / "build" / "paths" / "typ_1p20V_25C";
    fs::create_directories(placed);
    fs::create_directories(paths);
    fs::copy(test_helpers::test_folder() + "/cases/place/placed_typ.v", placed / "placed.v");
    for (const char* file : {"stages.csv", "sides.csv", "paths.spef", "selection.txt"})
        fs::copy(kFixture + file, paths / file);
    return root;
}

Outcome run_correlate(const fs::path& root, const std::string& arguments = "")
{
    return run_in(root, "timeout 120 '" + test_helpers::dapath_binary() + "' correlate --corners typ_1p20V_25C " +
                            arguments);
}

std::string column_d(const fs::path& root, const std::string& file)
{
    return read_file((root / "build" / "paths" / "typ_1p20V_25C" / "column_d" / file).string());
}

// lines of a result file after its run line
std::vector<std::string> result_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    std::string line;
    while (std::getline(stream, line))
        if (!line.empty() && line[0] != '#')
            lines.push_back(line);
    return lines;
}

// the stages.csv of the root with one deck arrival replaced
void set_arrival(const fs::path& root, int path, int stage, double arrival)
{
    const std::string file = (root / "build" / "paths" / "typ_1p20V_25C" / "stages.csv").string();
    std::istringstream stream(read_file(file));
    std::string line, text;
    const std::string key = fmt::format("{},{},", path, stage);
    bool done = false;
    while (std::getline(stream, line)) {
        if (line.rfind(key, 0) == 0) {
            std::vector<std::string> fields;
            std::string field;
            std::istringstream cells(line);
            while (std::getline(cells, field, ','))
                fields.push_back(field);
            fields.resize(18);
            fields[14] = fmt::format("{:.6f}", arrival);  // spice_arrival_ns
            line.clear();
            for (size_t k = 0; k < fields.size(); ++k)
                line += (k ? "," : "") + fields[k];
            done = true;
        }
        text += line + "\n";
    }
    ASSERT_TRUE(done) << key;
    write_file(file, text);
}

double arrival_in(const std::string& csv, int path, int column)
{
    for (const std::string& line : result_lines(csv))
        if (line.rfind(std::to_string(path) + ",", 0) == 0) {
            std::vector<std::string> fields;
            std::string field;
            std::istringstream cells(line);
            while (std::getline(cells, field, ','))
                fields.push_back(field);
            return std::stod(fields.at(column));
        }
    ADD_FAILURE() << "no path " << path;
    return 0;
}

}  // namespace

TEST(CorrelateCommand, CleanPathsPassWithEveryStageWritten)
{
    fs::path root = correlate_root("clean");
    Outcome outcome = run_correlate(root);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(result_lines(column_d(root, "stages.csv")).size(), 1u + 11u);  // header and eleven stages
    EXPECT_EQ(result_lines(column_d(root, "paths.csv")).size(), 1u + 3u);
    EXPECT_TRUE(result_lines(column_d(root, "findings.txt")).empty()) << column_d(root, "findings.txt");
    EXPECT_TRUE(result_lines(column_d(root, "sdf_misses.txt")).empty()) << column_d(root, "sdf_misses.txt");
    EXPECT_TRUE(contains(column_d(root, "summary.txt"), "input_model straight ramp of 21 points"));
    EXPECT_FALSE(fs::exists(root / "build" / "paths" / "typ_1p20V_25C" / "column_d.new"));
    fs::remove_all(root);
}

TEST(CorrelateCommand, StagePastItsAllowanceIsListedInFindings)
{
    // path 6: the a221oi_1 output and D 20 ps earlier in the deck, so that
    // stage is about 15% late in column D and the path about 5%
    fs::path root = correlate_root("finding");
    auto stages = read_stages(kFixture + "stages.csv");
    set_arrival(root, 6, 1, stages.at(6)[1].s_arrival - 0.020);
    set_arrival(root, 6, 2, stages.at(6)[2].s_arrival - 0.020);
    Outcome outcome = run_correlate(root);
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto findings = result_lines(column_d(root, "findings.txt"));
    ASSERT_EQ(findings.size(), 1u) << column_d(root, "findings.txt");
    for (const char* part : {"typ_1p20V_25C path 6 stage 1: _056_ (sg13g2_a221oi_1) B2 fall to Y rise", "input slew S",
                             "load ", "(wire ", "net _003_[1] 10.4 um", "input model straight ramp"})
        EXPECT_TRUE(contains(findings[0], part)) << part << "\n" << findings[0];
    EXPECT_TRUE(contains(column_d(root, "stages.csv"), "6,1,_056_,sg13g2_a221oi_1,B2 fall to Y rise"));
    EXPECT_TRUE(contains(column_d(root, "summary.txt"), "findings 1"));
    fs::remove_all(root);
}

TEST(CorrelateCommand, WholePathJustPastTenPercentFailsAndJustInsidePasses)
{
    fs::path root = correlate_root("whole");
    ASSERT_EQ(run_correlate(root).status, 0);
    const double d = arrival_in(column_d(root, "paths.csv"), 6, 2);
    const auto stages = read_stages(kFixture + "stages.csv");
    const auto& list = stages.at(6);

    // every deck arrival of path 6 scaled so that D lies 9.9% over S, then
    // 10.1% over and 10.1% under
    auto scale_to = [&](double share) {
        const double factor = d / share / list.back().s_arrival;
        for (const StageRow& row : list)
            set_arrival(root, 6, row.stage, row.s_arrival * factor);
        return list.back().s_arrival * factor;
    };
    scale_to(1.099);
    Outcome inside = run_correlate(root);
    EXPECT_EQ(inside.status, 0) << inside.output;
    for (double share : {1.101, 0.899}) {
        const double s = scale_to(share);
        Outcome past = run_correlate(root);
        EXPECT_EQ(past.status, 2) << share;
        EXPECT_TRUE(contains(past.output, "typ_1p20V_25C path 6: D")) << past.output;
        // the judged result is written whole
        EXPECT_NEAR(arrival_in(column_d(root, "paths.csv"), 6, 1), s, 1e-6);
    }
    fs::remove_all(root);
}

TEST(CorrelateCommand, BadInputLeavesTheOldResultWhole)
{
    fs::path root = correlate_root("whole_result");
    ASSERT_EQ(run_correlate(root).status, 0);
    const std::string stages = column_d(root, "stages.csv"), summary = column_d(root, "summary.txt");
    fs::path paths = root / "build" / "paths" / "typ_1p20V_25C";

    // a unit word the SPEF reader does not know
    std::string spef = read_file((paths / "paths.spef").string());
    std::string garbled = spef;
    garbled.replace(garbled.find("*C_UNIT 1 FF"), 12, "*C_UNIT 1 XF");
    write_file((paths / "paths.spef").string(), garbled);
    Outcome bad_unit = run_correlate(root);
    EXPECT_EQ(bad_unit.status, 2);
    EXPECT_TRUE(contains(bad_unit.output, "paths.spef")) << bad_unit.output;
    EXPECT_EQ(column_d(root, "stages.csv"), stages);
    EXPECT_EQ(column_d(root, "summary.txt"), summary);
    write_file((paths / "paths.spef").string(), spef);

    // a deck arrival that is not a number
    std::string csv = read_file((paths / "stages.csv").string());
    std::string broken = csv;
    broken.replace(broken.find("0.386457"), 8, "0.38x457");
    write_file((paths / "stages.csv").string(), broken);
    Outcome bad_number = run_correlate(root);
    EXPECT_EQ(bad_number.status, 2);
    EXPECT_TRUE(contains(bad_number.output, "spice_arrival_ns is not a number")) << bad_number.output;
    EXPECT_EQ(column_d(root, "stages.csv"), stages);
    write_file((paths / "stages.csv").string(), csv);

    // no side levels
    fs::remove(paths / "sides.csv");
    Outcome missing = run_correlate(root);
    EXPECT_EQ(missing.status, 2);
    EXPECT_TRUE(contains(missing.output, "sides.csv")) << missing.output;
    EXPECT_EQ(column_d(root, "summary.txt"), summary);
    fs::remove_all(root);
}

TEST(CorrelateCommand, NarrowedOrIncompleteSetIsJudgedOnlyWhenAskedFor)
{
    fs::path root = correlate_root("selection");
    fs::path complete = root / "build" / "paths" / "typ_1p20V_25C";
    const std::string run_line = "# run 20261220T175320Z-9471a6e-dirty\n";

    // a narrowed set where the complete one belongs
    write_file((complete / "selection.txt").string(), run_line + "through sg13g2_a221oi_1\nlisted 10\ndecks 3\npairing confirmed\n");
    Outcome narrowed = run_correlate(root);
    EXPECT_EQ(narrowed.status, 2);
    EXPECT_TRUE(contains(narrowed.output, "are narrowed to sg13g2_a221oi_1, not all listed paths")) << narrowed.output;

    // decks for one path fewer than listed
    write_file((complete / "selection.txt").string(), run_line + "through all\nlisted 4\ndecks 3\npairing confirmed\n");
    Outcome short_set = run_correlate(root);
    EXPECT_EQ(short_set.status, 2);
    EXPECT_TRUE(contains(short_set.output, "decks for 3 of 4 listed paths")) << short_set.output;

    // stages.csv with one path more than its selection says
    write_file((complete / "selection.txt").string(), run_line + "through all\nlisted 2\ndecks 2\npairing confirmed\n");
    Outcome more = run_correlate(root);
    EXPECT_EQ(more.status, 2);
    EXPECT_TRUE(contains(more.output, "stages.csv holds 3 paths, selection.txt 2 decks")) << more.output;
    EXPECT_FALSE(fs::exists(complete / "column_d"));

    // the same narrowed set in its own folder, asked for by name
    fs::path own = root / "build" / "paths_through_sg13g2_a221oi_1" / "typ_1p20V_25C";
    fs::create_directories(own.parent_path());
    fs::rename(complete, own);
    write_file((own / "selection.txt").string(), run_line + "through sg13g2_a221oi_1\nlisted 10\ndecks 3\npairing confirmed\n");
    Outcome asked = run_correlate(root, "--through sg13g2_a221oi_1");
    EXPECT_EQ(asked.status, 0) << asked.output;
    EXPECT_TRUE(contains(asked.output, "3 of 10 listed paths, narrowed to those through sg13g2_a221oi_1"))
        << asked.output;
    EXPECT_TRUE(contains(read_file((own / "column_d" / "summary.txt").string()),
                         "judged 3 of 10 listed paths, narrowed to those through sg13g2_a221oi_1"));

    // asked for another cell, or for none
    Outcome other = run_correlate(root, "--through sg13g2_xor2_1");
    EXPECT_EQ(other.status, 2);
    EXPECT_TRUE(contains(other.output, "selection.txt")) << other.output;
    Outcome none = run_correlate(root);
    EXPECT_EQ(none.status, 2);
    EXPECT_TRUE(contains(none.output, "missing")) << none.output;
    fs::remove_all(root);
}

TEST(CorrelateCommand, PathWhoseSdfReadsBackOffFails)
{
    // The committed library with sg13g2_xor2_1 in the arc order written
    // before the arc without when went last: OpenSTA reads path 2's xor2
    // stage back from its own SDF at the bare arc's delay.
    fs::path root = correlate_root("sdf");
    const std::string library = read_file(kSource + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib");
    const std::string old_order = read_file(test_helpers::test_folder() + "/cases/sdf/xor_record_order.lib");
    auto cell_group = [](const std::string& text) {
        size_t start = text.find("cell (sg13g2_xor2_1)");
        if (start == std::string::npos)
            return std::make_pair(start, start);
        size_t at = text.find('{', start);
        int depth = 0;
        for (; at < text.size(); ++at) {
            depth += text[at] == '{' ? 1 : text[at] == '}' ? -1 : 0;
            if (depth == 0)
                break;
        }
        return std::make_pair(start, at + 1);
    };
    auto [start, end] = cell_group(library);
    auto [old_start, old_end] = cell_group(old_order);
    ASSERT_NE(start, std::string::npos);
    ASSERT_NE(old_start, std::string::npos);
    std::string spliced = library;
    spliced.replace(start, end - start, old_order.substr(old_start, old_end - old_start));

    // the old cell's table templates that the library of record lacks
    std::string templates;
    for (const char* kind : {"lu_table_template (", "power_lut_template ("})
        for (size_t at = old_order.find(kind); at != std::string::npos; at = old_order.find(kind, at + 1)) {
            const size_t name_end = old_order.find(')', at);
            const std::string head = old_order.substr(at, name_end + 1 - at);
            if (library.find(head) != std::string::npos)
                continue;
            size_t close = old_order.find('{', at);
            for (int depth = 0; close < old_order.size(); ++close) {
                depth += old_order[close] == '{' ? 1 : old_order[close] == '}' ? -1 : 0;
                if (depth == 0)
                    break;
            }
            templates += old_order.substr(at, close + 1 - at) + "\n";
        }
    spliced.insert(spliced.find("cell ("), templates);
    fs::path corner = root / "old_order" / "typ_1p20V_25C";
    fs::create_directories(corner);
    write_file((corner / "dapath_sg13g2_typ_1p20V_25C.lib").string(), spliced);
    fs::create_symlink(fs::path(kSource) / "lib" / "input_model.toml", root / "old_order" / "input_model.toml");

    Outcome old = run_correlate(root, "--library old_order");
    EXPECT_EQ(old.status, 2) << old.output;
    EXPECT_TRUE(contains(old.output, "typ_1p20V_25C: path 2 _064_/X:")) << old.output;
    EXPECT_TRUE(contains(old.output, "from its SDF")) << old.output;
    EXPECT_EQ(result_lines(column_d(root, "sdf_misses.txt")).size(), 1u);

    Outcome current = run_correlate(root);
    EXPECT_EQ(current.status, 0) << current.output;
    EXPECT_TRUE(result_lines(column_d(root, "sdf_misses.txt")).empty());
    fs::remove_all(root);
}

TEST(CorrelateCommand, ClockToQThatCannotSeeTheClockSlewFails)
{
    // The committed library with every row of the flop's CLK to Q delay
    // tables made equal to its first, so the clock's slew moves nothing
    fs::path root = correlate_root("clock");
    std::string library = read_file(kSource + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib");
    const size_t flop = library.find("cell (sg13g2_dfrbp_1)");
    ASSERT_NE(flop, std::string::npos);
    int flattened = 0;
    for (size_t at = library.find("timing_type : rising_edge;", flop); at != std::string::npos;
         at = library.find("timing_type : rising_edge;", at + 1)) {
        for (const char* name : {"cell_rise (", "cell_fall ("}) {
            const size_t table = library.find(name, at);
            const size_t values = library.find("values ( \\\n", table);
            const size_t end = library.find(");", values);
            ASSERT_NE(end, std::string::npos);
            std::istringstream rows(library.substr(values, end - values));
            std::string line, first, text;
            while (std::getline(rows, line)) {
                const size_t open = line.find('"');
                if (open != std::string::npos) {
                    const std::string row = line.substr(open, line.rfind('"') - open + 1);
                    if (first.empty())
                        first = row;
                    line.replace(open, row.size(), first);
                }
                text += line + "\n";
            }
            library.replace(values, end - values, text);
            ++flattened;
        }
    }
    ASSERT_GE(flattened, 4);  // Q and Q_N, both edges
    fs::path corner = root / "flat_clock" / "typ_1p20V_25C";
    fs::create_directories(corner);
    write_file((corner / "dapath_sg13g2_typ_1p20V_25C.lib").string(), library);
    fs::create_symlink(fs::path(kSource) / "lib" / "input_model.toml", root / "flat_clock" / "input_model.toml");

    Outcome flat = run_correlate(root, "--library flat_clock");
    EXPECT_EQ(flat.status, 2) << flat.output;
    for (const char* part : {"typ_1p20V_25C path 0: sg13g2_dfrbp_1 CLK rise to Q rise: cell_rise moves by only",
                             "typ_1p20V_25C path 6: sg13g2_dfrbp_1 CLK rise to Q fall: cell_fall moves by only"})
        EXPECT_TRUE(contains(flat.output, part)) << part << "\n" << flat.output;
    fs::remove_all(root);
}

// ---------------------------------------------------------------------------
// a fault's named stage
// ---------------------------------------------------------------------------

namespace {

// d_delay_ns of one stage in column D's stages.csv
double d_delay_of(const std::string& csv, int path, int stage)
{
    for (const std::string& line : result_lines(csv))
        if (line.rfind(fmt::format("{},{},", path, stage), 0) == 0) {
            std::vector<std::string> fields;
            std::string field;
            std::istringstream cells(line);
            while (std::getline(cells, field, ','))
                fields.push_back(field);
            return std::stod(fields.at(12));
        }
    ADD_FAILURE() << "no stage " << path << "," << stage;
    return 0;
}

}  // namespace

// Path 6 stage 1, the a221oi_1, with its deck delay set so that column D
// lies a given share of its allowance away, above and below
TEST(CorrelateCommand, NamedStageIsJudgedAtBothMargins)
{
    fs::path root = correlate_root("named");
    ASSERT_EQ(run_correlate(root).status, 0);
    const double d = d_delay_of(column_d(root, "stages.csv"), 6, 1);
    const auto stages = read_stages(kFixture + "stages.csv");
    const auto& list = stages.at(6);
    const std::string named = " --stage '6 _056_ B2 fall Y rise'";

    // S delay for |D - S| = share * 10% of S, D late (+1) or early (-1)
    auto set_share = [&](double share, int sign) {
        const double s = d / (1 + sign * kStageShare * share);
        const double shift = list[0].s_arrival + s - list[1].s_arrival;
        set_arrival(root, 6, 1, list[1].s_arrival + shift);
        set_arrival(root, 6, 2, list[2].s_arrival + shift);
    };
    const struct {
        double share;
        int sign;
        int status;
        const char* word;
    } cases[] = {
        {0.79, +1, 0, "within: "},    {0.79, -1, 0, "within: "},    {0.81, +1, 2, "undecided: "},
        {1.19, -1, 2, "undecided: "}, {1.21, +1, 2, "caught: "},    {1.21, -1, 2, "caught: "},
    };
    for (const auto& item : cases) {
        set_share(item.share, item.sign);
        Outcome outcome = run_correlate(root, named);
        EXPECT_EQ(outcome.status, item.status) << item.share << " " << item.sign << "\n" << outcome.output;
        const std::string line =
            std::string(item.word) + "typ_1p20V_25C path 6 stage 1 _056_ (sg13g2_a221oi_1) B2 fall to Y rise";
        EXPECT_TRUE(contains(outcome.output, line)) << item.share << " " << item.sign << "\n" << outcome.output;
        EXPECT_TRUE(contains(outcome.output, fmt::format("{:.2f} of its allowance", item.share))) << outcome.output;
    }
    fs::remove_all(root);
}

TEST(CorrelateCommand, NamedStageMissingOrGarbledFails)
{
    fs::path root = correlate_root("named_bad");
    const std::pair<const char*, const char*> cases[] = {
        {"6 _056_ B2 fall Y", "is not PATH INSTANCE INPUT EDGE OUTPUT EDGE"},
        {"6 _056_ B2 down Y rise", "is not PATH INSTANCE INPUT EDGE OUTPUT EDGE"},
        {"six _056_ B2 fall Y rise", "is not PATH INSTANCE INPUT EDGE OUTPUT EDGE"},
        {"9 _056_ B2 fall Y rise", "the named stage's path 9 was not judged"},
        {"6 _056_ B2 rise Y fall", "no stage path 6 _056_ B2 rise to Y fall"},
        {"6 _057_ B2 fall Y rise", "no stage path 6 _057_ B2 fall to Y rise"},
    };
    for (const auto& [stage, expected] : cases) {
        Outcome outcome = run_correlate(root, std::string(" --stage '") + stage + "'");
        EXPECT_EQ(outcome.status, 2) << stage;
        EXPECT_TRUE(contains(outcome.output, expected)) << stage << "\n" << outcome.output;
        EXPECT_FALSE(contains(outcome.output, "within: ")) << outcome.output;
    }
    fs::remove_all(root);
}

// Paths that ran on an unconfirmed pairing are judged, marked, and fail.
TEST(CorrelateCommand, UnconfirmedPairingIsJudgedMarkedAndFails)
{
    fs::path root = correlate_root("unconfirmed");
    fs::path paths = root / "build" / "paths" / "typ_1p20V_25C";
    std::string selection = read_file((paths / "selection.txt").string());
    selection.replace(selection.find("pairing confirmed"), 17, "pairing unconfirmed");
    write_file((paths / "selection.txt").string(), selection);

    Outcome outcome = run_correlate(root, " --stage '6 _056_ B2 fall Y rise'");
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "typ_1p20V_25C: the paths ran on an unconfirmed pairing")) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "within: typ_1p20V_25C path 6 stage 1")) << outcome.output;
    EXPECT_TRUE(contains(column_d(root, "summary.txt"), "pairing unconfirmed\n"));
    for (const char* file : {"stages.csv", "paths.csv", "findings.txt"})
        EXPECT_EQ(column_d(root, file).rfind("# pairing unconfirmed\n", 0), 0u) << file;
    fs::remove_all(root);
}
