// ---------------------------------------------------------------------------
// test_sensitise.cpp  side-input levels of path stages
// ---------------------------------------------------------------------------
#include "helpers.hpp"
#include "characterise/table.hpp"
#include "common/files.hpp"
#include "paths/sensitise.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <limits>
#include <unistd.h>

using namespace dapath;
using namespace dapath::paths;

using characterise::Assignment;
using characterise::Function;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

// ---------------------------------------------------------------------------
// Libraries and stages
// ---------------------------------------------------------------------------

const liberty::Library& record()
{
    static const liberty::Library library = liberty::read_library(
        project_root() + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib");
    return library;
}

std::string case_path(const std::string& name)
{
    return test_helpers::test_folder() + "/cases/sensitise/" + name;
}

const liberty::Library& cases()
{
    static const liberty::Library library = liberty::read_library(case_path("cells.lib"));
    return library;
}

Stage stage(const std::string& cell, const std::string& input, Edge input_edge, const std::string& output,
            Edge output_edge, double slew = 0.1, double load = 0.01)
{
    return Stage{cell, "u7", input, output, input_edge, output_edge, slew, load};
}

constexpr Edge kRise = Edge::rise;
constexpr Edge kFall = Edge::fall;

// output levels before and after the input edge, from the cell's own function
std::pair<bool, bool> output_levels(const liberty::Library& library, const Stage& stage, const Assignment& side)
{
    const liberty::Cell* cell = library.cell(stage.cell);
    Function function(cell->pin(stage.output)->function);
    Assignment before = side, after = side;
    before[stage.input] = stage.input_edge == kFall;
    after[stage.input] = stage.input_edge == kRise;
    return {function.evaluate(before), function.evaluate(after)};
}

void expect_switches(const liberty::Library& library, const Stage& stage, const Sensitisation& result)
{
    auto [before, after] = output_levels(library, stage, result.side);
    EXPECT_NE(before, after) << stage.label();
    EXPECT_EQ(after, stage.output_edge == kRise) << stage.label();

    std::vector<std::string> side;
    for (const auto& name : library.cell(stage.cell)->inputs())
        if (name != stage.input)
            side.push_back(name);
    ASSERT_EQ(result.side.size(), side.size()) << stage.label();
    for (const auto& name : side)
        EXPECT_EQ(result.side.count(name), 1u) << stage.label() << " " << name;
}

const liberty::Arc& arc_of(const liberty::Library& library, const std::string& cell, const std::string& input,
                           const std::string& when)
{
    for (const auto& arc : library.cell(cell)->arcs)
        if (arc.related_pin == input && arc.when == when)
            return arc;
    throw Error(cell + " " + input + ": no arc when \"" + when + "\"");
}

double read_delay(const liberty::Arc& arc, const std::string& table, double slew, double load)
{
    const liberty::Table* found = arc.table(table);
    return characterise::bilinear(found->index_1, found->index_2, found->values, slew, load);
}

// ---------------------------------------------------------------------------
// Conditional arcs of the library of record
// ---------------------------------------------------------------------------

TEST(Sensitise, Xor2AToXBothSenses)
{
    Stage same = stage("sg13g2_xor2_1", "A", kRise, "X", kRise);
    Sensitisation positive = sensitise(same, record());
    EXPECT_EQ(positive.side, (Assignment{{"B", false}}));
    EXPECT_EQ(positive.when, "!B");
    EXPECT_EQ(positive.timing_sense, "positive_unate");
    EXPECT_EQ(positive.choice, Choice::when_and_sense);
    EXPECT_EQ(positive.table, "cell_rise");
    EXPECT_DOUBLE_EQ(positive.delay, read_delay(arc_of(record(), "sg13g2_xor2_1", "A", "!B"), "cell_rise", 0.1, 0.01));
    expect_switches(record(), same, positive);

    Stage opposite = stage("sg13g2_xor2_1", "A", kRise, "X", kFall);
    Sensitisation negative = sensitise(opposite, record());
    EXPECT_EQ(negative.side, (Assignment{{"B", true}}));
    EXPECT_EQ(negative.when, "B");
    EXPECT_EQ(negative.timing_sense, "negative_unate");
    EXPECT_EQ(negative.table, "cell_fall");
    expect_switches(record(), opposite, negative);

    // falling input
    EXPECT_EQ(sensitise(stage("sg13g2_xor2_1", "A", kFall, "X", kFall), record()).side, (Assignment{{"B", false}}));
    EXPECT_EQ(sensitise(stage("sg13g2_xor2_1", "A", kFall, "X", kRise), record()).side, (Assignment{{"B", true}}));
}

TEST(Sensitise, Mux2SToXBothSenses)
{
    Stage same = stage("sg13g2_mux2_2", "S", kRise, "X", kRise);
    Sensitisation positive = sensitise(same, record());
    EXPECT_EQ(positive.side, (Assignment{{"A0", false}, {"A1", true}}));
    EXPECT_EQ(positive.when, "(!A0 * A1)");
    EXPECT_EQ(positive.timing_sense, "positive_unate");
    EXPECT_EQ(positive.choice, Choice::when_and_sense);
    expect_switches(record(), same, positive);

    Stage opposite = stage("sg13g2_mux2_2", "S", kRise, "X", kFall);
    Sensitisation negative = sensitise(opposite, record());
    EXPECT_EQ(negative.side, (Assignment{{"A0", true}, {"A1", false}}));
    EXPECT_EQ(negative.when, "(A0 * !A1)");
    EXPECT_EQ(negative.timing_sense, "negative_unate");
    expect_switches(record(), opposite, negative);

    Stage falling = stage("sg13g2_mux2_2", "S", kFall, "X", kRise);
    EXPECT_EQ(sensitise(falling, record()).side, (Assignment{{"A0", true}, {"A1", false}}));
}

// A1 has three conditional arcs, each naming one of its three states.
TEST(Sensitise, A221oiArcWithWhen)
{
    const double slew = 0.25, load = 0.03;
    Stage a1 = stage("sg13g2_a221oi_1", "A1", kRise, "Y", kFall, slew, load);
    Sensitisation result = sensitise(a1, record());
    EXPECT_EQ(result.choice, Choice::slowest_state);
    EXPECT_FALSE(result.when.empty());
    EXPECT_EQ(result.timing_sense, "negative_unate");
    expect_switches(record(), a1, result);

    ASSERT_EQ(result.compared.size(), 3u);
    double slowest = -1;
    std::string slowest_when;
    for (const Candidate& candidate : result.compared) {
        EXPECT_TRUE(candidate.named);
        double delay = read_delay(arc_of(record(), "sg13g2_a221oi_1", "A1", candidate.when), "cell_fall", slew, load);
        EXPECT_DOUBLE_EQ(candidate.delay, delay);
        if (delay > slowest) {
            slowest = delay;
            slowest_when = candidate.when;
        }
    }
    EXPECT_EQ(result.when, slowest_when);
    EXPECT_DOUBLE_EQ(result.delay, slowest);
}

// C1 switches Y in 9 states and the kit names 5. The record's unconditional
// C1 cell_fall lies above all 5 at this point, so the slowest state is one of
// the 4 that only it times, and the first of them is taken.
TEST(Sensitise, A221oiArcWithoutWhen)
{
    Stage c1 = stage("sg13g2_a221oi_1", "C1", kRise, "Y", kFall);
    Sensitisation result = sensitise(c1, record());
    EXPECT_EQ(result.choice, Choice::slowest_state);
    EXPECT_EQ(result.when, "");
    EXPECT_EQ(result.side, (Assignment{{"A1", false}, {"A2", true}, {"B1", false}, {"B2", true}}));
    EXPECT_DOUBLE_EQ(result.delay, read_delay(arc_of(record(), "sg13g2_a221oi_1", "C1", ""), "cell_fall", 0.1, 0.01));
    EXPECT_EQ(result.compared.size(), 9u);
    EXPECT_TRUE(contains(result.reason, "first in ascending order of A1 A2 B1 B2")) << result.reason;
    expect_switches(record(), c1, result);
}

// ---------------------------------------------------------------------------
// Made-up arcs
// ---------------------------------------------------------------------------

TEST(Sensitise, OneWhenAmongUnconditionalSetsTheLevels)
{
    Stage c1 = stage("case_a221oi", "C1", kRise, "Y", kFall);
    Sensitisation result = sensitise(c1, cases());
    EXPECT_EQ(result.choice, Choice::when_and_sense);
    EXPECT_EQ(result.when, "(!A1 * !A2 * !B1 * !B2)");
    EXPECT_EQ(result.side, (Assignment{{"A1", false}, {"A2", false}, {"B1", false}, {"B2", false}}));
    expect_switches(cases(), c1, result);
}

TEST(Sensitise, UnconditionalOnlyTakesTheFirstState)
{
    Stage a1 = stage("case_a221oi", "A1", kFall, "Y", kRise);
    Sensitisation result = sensitise(a1, cases());
    EXPECT_EQ(result.choice, Choice::slowest_state);
    EXPECT_EQ(result.when, "");
    EXPECT_EQ(result.side, (Assignment{{"A2", true}, {"B1", false}, {"B2", false}, {"C1", false}}));
    ASSERT_EQ(result.compared.size(), 3u);
    for (const Candidate& candidate : result.compared)
        EXPECT_FALSE(candidate.named);
    EXPECT_TRUE(contains(result.reason, "first in ascending order of A2 B1 B2 C1")) << result.reason;
    expect_switches(cases(), a1, result);
}

// The unnamed first state ties with the named third one.
TEST(Sensitise, NamedStateWinsATie)
{
    Stage a2 = stage("case_a221oi", "A2", kRise, "Y", kFall, 0.6, 0.1);
    Sensitisation result = sensitise(a2, cases());
    EXPECT_EQ(result.choice, Choice::slowest_state);
    EXPECT_EQ(result.when, "(A1 * B1 * !B2 * !C1)");
    EXPECT_EQ(result.side, (Assignment{{"A1", true}, {"B1", true}, {"B2", false}, {"C1", false}}));
    ASSERT_EQ(result.compared.size(), 3u);
    EXPECT_FALSE(result.compared[0].named);
    EXPECT_EQ(result.compared[0].delay, result.delay);
    EXPECT_TRUE(contains(result.reason, "the state that a when names is taken")) << result.reason;
}

// The two files swap the tables of the two when states of A0.
TEST(Sensitise, SlowestStateFollowsTheDelays)
{
    const liberty::Library low = liberty::read_library(case_path("mux_low_slower.lib"));
    const liberty::Library high = liberty::read_library(case_path("mux_high_slower.lib"));
    for (Edge edge : {kRise, kFall}) {
        Stage a0 = stage("case_mux2", "A0", edge, "X", edge, 0.6, 0.1);

        Sensitisation from_low = sensitise(a0, low);
        EXPECT_EQ(from_low.choice, Choice::slowest_state);
        EXPECT_EQ(from_low.side, (Assignment{{"A1", false}, {"S", false}}));
        EXPECT_EQ(from_low.when, "(!A1 * !S)");
        ASSERT_EQ(from_low.compared.size(), 2u);
        EXPECT_GT(from_low.compared[0].delay, from_low.compared[1].delay);
        expect_switches(low, a0, from_low);

        Sensitisation from_high = sensitise(a0, high);
        EXPECT_EQ(from_high.side, (Assignment{{"A1", true}, {"S", false}}));
        EXPECT_EQ(from_high.when, "(A1 * !S)");
        ASSERT_EQ(from_high.compared.size(), 2u);
        EXPECT_LT(from_high.compared[0].delay, from_high.compared[1].delay);
        EXPECT_DOUBLE_EQ(from_high.delay, from_low.delay);
    }
}

// Corners of case_inv cell_rise all differ. At slew 0.6 and load 0.1, in the
// last interval of both axes, u = 0.3/0.6 and v = 0.05/0.15, so
// (0.058 + 0.094) / 3 + (0.151 + 0.205) / 6 = 0.110 ns. At 0.2 and 0.03, in
// the first, the mean of 0.020, 0.045, 0.031 and 0.058 is 0.0385 ns.
TEST(Sensitise, DelayOffTheGrid)
{
    EXPECT_NEAR(sensitise(stage("case_inv", "A", kFall, "Y", kRise, 0.6, 0.1), cases()).delay, 0.110, 1e-12);
    EXPECT_NEAR(sensitise(stage("case_inv", "A", kFall, "Y", kRise, 0.2, 0.03), cases()).delay, 0.0385, 1e-12);
}

// ---------------------------------------------------------------------------
// Refusals
// ---------------------------------------------------------------------------

TEST(Sensitise, EdgesAgainstTheSenseAreRefused)
{
    std::string message = error_of([] { sensitise(stage("sg13g2_nand2_1", "A", kRise, "Y", kRise), record()); });
    EXPECT_TRUE(contains(message, "u7 (sg13g2_nand2_1) A rise to Y rise: refused")) << message;

    message = error_of([] { sensitise(stage("sg13g2_xor2_1", "A", kRise, "Y", kRise), record()); });
    EXPECT_TRUE(contains(message, "no output pin Y")) << message;

    message = error_of([] { sensitise(stage("sg13g2_buf_8", "A", kFall, "X", kRise), record()); });
    EXPECT_TRUE(contains(message, "u7 (sg13g2_buf_8) A fall to X rise: refused")) << message;
}

TEST(Sensitise, WhenAgainstTheFunctionIsRefused)
{
    // the when holds B low, so Y stays high
    std::string message = error_of([] { sensitise(stage("case_nand2_when", "A", kRise, "Y", kFall), cases()); });
    EXPECT_TRUE(contains(message, "u7 (case_nand2_when) A rise to Y fall: refused, Y stays 1 with B=0")) << message;

    // positive_unate on a nand
    message = error_of([] { sensitise(stage("case_nand2_flipped", "A", kRise, "Y", kRise), cases()); });
    EXPECT_TRUE(contains(message, "u7 (case_nand2_flipped) A rise to Y rise: refused")) << message;
    EXPECT_TRUE(contains(message, "never makes Y rise when A rises")) << message;

    // one of two whens holds S low, where A1 does not reach X
    message = error_of([] { sensitise(stage("case_mux2_stray_when", "A1", kRise, "X", kRise), cases()); });
    EXPECT_TRUE(contains(message, "u7 (case_mux2_stray_when) A1 rise to X rise: refused")) << message;
    EXPECT_TRUE(contains(message, "when \"(A0 * !S)\"")) << message;
}

TEST(Sensitise, MissingCellPinOrTableFails)
{
    std::string message = error_of([] { sensitise(stage("sg13g2_absent_1", "A", kRise, "Y", kFall), record()); });
    EXPECT_TRUE(contains(message, "cell sg13g2_absent_1 is not in")) << message;

    message = error_of([] { sensitise(stage("sg13g2_nand2_1", "C", kRise, "Y", kFall), record()); });
    EXPECT_TRUE(contains(message, "sg13g2_nand2_1 has no input pin C")) << message;

    message = error_of([] { sensitise(stage("sg13g2_nand2_1", "A", kRise, "Q", kFall), record()); });
    EXPECT_TRUE(contains(message, "sg13g2_nand2_1 has no output pin Q")) << message;

    // input pin that is not an input
    message = error_of([] { sensitise(stage("sg13g2_nand2_1", "Y", kRise, "Y", kFall), record()); });
    EXPECT_TRUE(contains(message, "has no input pin Y")) << message;

    message = error_of([] { sensitise(stage("case_inv_no_fall", "A", kRise, "Y", kFall), cases()); });
    EXPECT_TRUE(contains(message, "has no cell_fall")) << message;
    EXPECT_NO_THROW(sensitise(stage("case_inv_no_fall", "A", kFall, "Y", kRise), cases()));

    message = error_of([] { sensitise(stage("case_inv_swapped_axes", "A", kFall, "Y", kRise), cases()); });
    EXPECT_TRUE(contains(message, "is not indexed by input_net_transition")) << message;

    message = error_of([] { sensitise(stage("case_nand2_when", "B", kRise, "Y", kFall), cases()); });
    EXPECT_TRUE(contains(message, "no combinational arc from B to Y")) << message;

    message = error_of([] { sensitise(stage("case_no_function", "A", kRise, "Y", kFall), cases()); });
    EXPECT_TRUE(contains(message, "pin Y of case_no_function has no function")) << message;
}

TEST(Sensitise, GarbledStageValuesFail)
{
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_NO_THROW(sensitise(stage("case_inv", "A", kRise, "Y", kFall, 0.0, 0.0), cases()));
    EXPECT_TRUE(contains(error_of([] { sensitise(stage("case_inv", "A", kRise, "Y", kFall, -1e-9, 0.01), cases()); }),
                         "is not a slew"));
    EXPECT_TRUE(contains(error_of([&] { sensitise(stage("case_inv", "A", kRise, "Y", kFall, nan, 0.01), cases()); }),
                         "is not a slew"));
    EXPECT_TRUE(contains(error_of([] { sensitise(stage("case_inv", "A", kRise, "Y", kFall, 0.1, -1e-9), cases()); }),
                         "is not a load"));
}

TEST(Sensitise, LibraryInPicosecondsFails)
{
    std::string text = read_file(case_path("mux_low_slower.lib"));
    const std::string from = "time_unit : \"1ns\"";
    ASSERT_NE(text.find(from), std::string::npos);
    text.replace(text.find(from), from.size(), "time_unit : \"1ps\"");

    std::filesystem::path folder =
        std::filesystem::temp_directory_path() / ("dapath_sensitise_" + std::to_string(getpid()));
    struct Remove {
        std::filesystem::path folder;
        ~Remove() { std::filesystem::remove_all(folder); }
    } remove{folder};
    std::string path = (folder / "picoseconds.lib").string();
    write_file(path, text);
    liberty::Library library = liberty::read_library(path);

    std::string message = error_of([&] { sensitise(stage("case_mux2", "A0", kRise, "X", kRise), library); });
    EXPECT_TRUE(contains(message, "time_unit must be 1ns")) << message;
}

// ---------------------------------------------------------------------------
// Every arc of the library of record
// ---------------------------------------------------------------------------

// A stage is accepted exactly when the function has a state that switches the
// output its way, and the levels given then do switch it.
TEST(Sensitise, EveryRecordStageAgreesWithTheFunction)
{
    int accepted = 0, refused = 0;
    for (const liberty::Cell& cell : record().cells) {
        if (cell.outputs().size() != 1)
            continue;
        const std::string output = cell.outputs().front();
        Function function(cell.pin(output)->function);
        for (const std::string& input : cell.inputs())
            for (Edge in : {kRise, kFall})
                for (Edge out : {kRise, kFall}) {
                    Stage path = stage(cell.name, input, in, output, out, 0.3, 0.02);
                    bool same = in == out;
                    bool possible = false;
                    for (const auto& state : characterise::sensitising_states(function, cell.inputs(), input))
                        possible = possible || state.output_rises_with_input == same;
                    if (possible) {
                        Sensitisation result = sensitise(path, record());
                        expect_switches(record(), path, result);
                        ++accepted;
                    } else {
                        std::string message = error_of([&] { sensitise(path, record()); });
                        EXPECT_TRUE(contains(message, path.label() + ": refused")) << message;
                        ++refused;
                    }
                }
    }
    // 17 input pins, of which xor2_1 A and B and mux2_2 S switch X both ways
    EXPECT_EQ(accepted, 2 * 17 + 2 * 3);
    EXPECT_EQ(refused, 2 * 17 - 2 * 3);
}

}  // namespace
