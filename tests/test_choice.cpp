// ---------------------------------------------------------------------------
// test_choice.cpp  timed paths and the fixed path list
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "helpers.hpp"
#include "paths/choice.hpp"
#include "place/place.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <fmt/format.h>
#include <filesystem>
#include <set>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace fs = std::filesystem;

namespace {

const std::string kCases = test_helpers::test_folder() + "/cases/paths/";

std::string written(const std::string& name, const std::string& text)
{
    fs::path path = fs::temp_directory_path() / ("dapath_choice_" + name + ".txt");
    write_file(path.string(), text);
    return path.string();
}

// a flop-to-flop path through the given cells, one stage each
std::string path_text(int id, const std::vector<std::string>& cells, double arrival, bool q_rise = true)
{
    std::string text = fmt::format("path {} 1.0\npoint r{}/Q output sg13g2_dfrbp_1 {} 0.20 0.05\n", id, id,
                                   q_rise ? "rise" : "fall");
    double time = 0.2;
    bool rise = q_rise;
    for (size_t k = 0; k < cells.size(); ++k) {
        time += 0.01;
        text += fmt::format("point u{}_{}/A input {} {} {:.3f} 0.05\n", id, k, cells[k], rise ? "rise" : "fall", time);
        time += (k + 1 == cells.size()) ? arrival - time - 0.01 : 0.05;
        rise = !rise;
        text += fmt::format("point u{}_{}/Y output {} {} {:.3f} 0.04\n", id, k, cells[k], rise ? "rise" : "fall", time);
    }
    text += fmt::format("point c{}/D input sg13g2_dfrbp_1 {} {:.3f} 0.04\nend\n", id, rise ? "rise" : "fall",
                        time + 0.01);
    return text;
}

std::vector<std::string> ids_of(const std::vector<TimedPath>& chosen)
{
    std::vector<std::string> ids;
    for (const TimedPath& path : chosen)
        ids.push_back(path.points.front().instance);
    return ids;
}

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

TEST(TimedPaths, PointsPairIntoStages)
{
    auto paths = read_timed_paths(written("good", path_text(3, {"sg13g2_nand2_1", "sg13g2_xor2_1"}, 0.5)));
    ASSERT_EQ(paths.size(), 1u);
    const TimedPath& path = paths.front();
    ASSERT_EQ(path.stages.size(), 3u);
    EXPECT_EQ(path.stages[0].input, "CLK");
    EXPECT_EQ(path.stages[0].output, "Q");
    EXPECT_EQ(path.stages[1].cell, "sg13g2_nand2_1");
    EXPECT_TRUE(path.stages[1].input_rise);
    EXPECT_FALSE(path.stages[1].output_rise);
    EXPECT_EQ(path.stages[2].instance, "u3_1");
    EXPECT_FALSE(path.stages[2].input_rise);
    EXPECT_EQ(path.capture, "c3/D");
}

TEST(TimedPaths, GarbledMissingOrUnpairedFails)
{
    std::string good = path_text(0, {"sg13g2_nand2_1"}, 0.5);
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string text = good;
        text.replace(text.find(from), from.size(), to);
        return text;
    };
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("arrival", replaced("0.210", "0.2x0"))); }),
                         "arrival is not a number"));
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("edge", replaced("rise 0.210", "up 0.210"))); }),
                         "edge up"));
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("end", replaced("end\n", ""))); }),
                         "path without end"));
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("short", replaced(" 0.05\n", "\n"))); }),
                         "a point line has"));
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("stray", "point a/Q output x rise 0 0\n")); }),
                         "point outside a path"));
    std::string unpaired = replaced("point u0_0/Y", "point u9_0/Y");
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("unpaired", unpaired)); }),
                         "not the input and output of one cell"));
    EXPECT_TRUE(contains(error_of([&] { read_timed_paths(written("empty", "# nothing\n")); }), "no timed path"));
    EXPECT_NE(error_of([&] { read_timed_paths(kCases + "no_such_file.txt"); }), "no error");
}

TEST(TimedPaths, OnlyFlopToFlopIsKept)
{
    std::string text = path_text(0, {"sg13g2_nand2_1"}, 0.5) + path_text(1, {"sg13g2_nand2_1"}, 0.5);
    text.replace(text.find("point r1/Q output sg13g2_dfrbp_1"), 32, "point r1/Q output sg13g2_dfxtp_1");
    auto kept = flop_to_flop(read_timed_paths(written("kept", text)));
    ASSERT_EQ(kept.size(), 1u);
    EXPECT_EQ(kept.front().points.front().instance, "r0");
}

// ---------------------------------------------------------------------------
// choice
// ---------------------------------------------------------------------------

TEST(PathChoice, UnequalCoverGivesTheSameListInEitherOrder)
{
    // path 0 covers two kinds, path 1 one, path 2 the other one again
    std::vector<std::string> cells = {"sg13g2_xor2_1", "sg13g2_mux2_2"};
    std::string a = path_text(0, {"sg13g2_xor2_1", "sg13g2_mux2_2"}, 0.5);
    std::string b = path_text(1, {"sg13g2_xor2_1"}, 0.9);
    std::string c = path_text(2, {"sg13g2_mux2_2"}, 0.4);
    std::string d = path_text(3, {"sg13g2_xor2_1", "sg13g2_mux2_2"}, 0.3);

    auto forward = choose_paths(read_timed_paths(written("forward", a + b + c + d)), cells).paths;
    auto backward = choose_paths(read_timed_paths(written("backward", d + c + b + a)), cells).paths;
    EXPECT_EQ(ids_of(forward), (std::vector<std::string>{"r0", "r3"}));
    EXPECT_EQ(ids_of(forward), ids_of(backward));
}

TEST(PathChoice, EqualCoverTakesTheLaterArrivalInEitherOrder)
{
    std::vector<std::string> cells = {"sg13g2_nand2_1"};
    std::string early = path_text(0, {"sg13g2_nand2_1"}, 0.5);
    std::string late = path_text(1, {"sg13g2_nand2_1"}, 0.6);
    std::string middle = path_text(2, {"sg13g2_nand2_1"}, 0.55);
    auto forward = choose_paths(read_timed_paths(written("early", early + late + middle)), cells).paths;
    auto backward = choose_paths(read_timed_paths(written("late", middle + late + early)), cells).paths;
    EXPECT_EQ(ids_of(forward), (std::vector<std::string>{"r1", "r2"}));
    EXPECT_EQ(ids_of(backward), ids_of(forward));
}

TEST(PathChoice, CellOnOnePathIsNamed)
{
    std::vector<std::string> cells = {"sg13g2_nand2_1", "sg13g2_nor3_2"};
    std::string text = path_text(0, {"sg13g2_nand2_1", "sg13g2_nor3_2"}, 0.5) + path_text(1, {"sg13g2_nand2_1"}, 0.5);
    std::string error = error_of([&] { choose_paths(read_timed_paths(written("short", text)), cells); });
    EXPECT_TRUE(contains(error, "sg13g2_nor3_2 on 1 of 2 paths")) << error;
    EXPECT_FALSE(contains(error, "sg13g2_nand2_1")) << error;
}

TEST(PathChoice, BothQEdgesAreTakenWhereTheCandidatesHoldThem)
{
    // the two rising launches arrive later than the falling one
    std::vector<std::string> cells = {"sg13g2_nand2_1"};
    std::string rise_late = path_text(0, {"sg13g2_nand2_1"}, 0.9, true);
    std::string rise_later = path_text(1, {"sg13g2_nand2_1"}, 0.95, true);
    std::string fall = path_text(2, {"sg13g2_nand2_1"}, 0.5, false);
    auto forward = choose_paths(read_timed_paths(written("edges_forward", rise_late + rise_later + fall)), cells);
    auto backward = choose_paths(read_timed_paths(written("edges_backward", fall + rise_later + rise_late)), cells);
    EXPECT_EQ(ids_of(forward.paths), (std::vector<std::string>{"r1", "r2"}));
    EXPECT_EQ(ids_of(backward.paths), ids_of(forward.paths));
    EXPECT_TRUE(forward.left_out.empty());

    // the falling launches arrive later
    std::string fall_late = path_text(3, {"sg13g2_nand2_1"}, 0.97, false);
    auto falls_first = choose_paths(read_timed_paths(written("edges_falls", fall + fall_late + rise_late)), cells);
    EXPECT_EQ(ids_of(falls_first.paths), (std::vector<std::string>{"r3", "r0"}));
}

TEST(PathChoice, CellReachedByOneQEdgeTakesTwoPathsAndIsListed)
{
    std::vector<std::string> cells = {"sg13g2_nand2_1", "sg13g2_nor3_2"};
    std::string text = path_text(0, {"sg13g2_nand2_1"}, 0.5, true) + path_text(1, {"sg13g2_nand2_1"}, 0.6, false) +
                       path_text(2, {"sg13g2_nor3_2"}, 0.5, true) + path_text(3, {"sg13g2_nor3_2"}, 0.7, true) +
                       path_text(4, {"sg13g2_nor3_2"}, 0.4, true);
    PathList list = choose_paths(read_timed_paths(written("one_edge", text)), cells);
    EXPECT_EQ(ids_of(list.paths), (std::vector<std::string>{"r3", "r1", "r0", "r2"}));
    ASSERT_EQ(list.left_out.size(), 1u);
    EXPECT_EQ(list.left_out.at("sg13g2_nor3_2"), "falling Q");

    std::string csv = cover_csv(list, cells, "test");
    EXPECT_TRUE(contains(csv, "sg13g2_nand2_1,2,1,\n")) << csv;
    EXPECT_TRUE(contains(csv, "sg13g2_nor3_2,0 3,,falling Q\n")) << csv;

    // and the other edge
    std::string falling = path_text(5, {"sg13g2_xor2_1"}, 0.5, false) + path_text(6, {"sg13g2_xor2_1"}, 0.6, false);
    PathList only_falling = choose_paths(read_timed_paths(written("one_edge_fall", falling)), {"sg13g2_xor2_1"});
    EXPECT_EQ(only_falling.left_out.at("sg13g2_xor2_1"), "rising Q");
    EXPECT_EQ(only_falling.paths.size(), 2u);
}

// Seven cells, each alone on its own paths, need 14 paths; six need 12.
TEST(PathChoice, CoverJustPastTwelvePathsFails)
{
    const std::vector<std::string> kinds = {"sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_2",
                                            "sg13g2_nor3_2",  "sg13g2_buf_8",    "sg13g2_inv_1"};
    std::string text;
    for (size_t k = 0; k < kinds.size(); ++k)
        text += path_text(2 * k, {kinds[k]}, 0.5, true) + path_text(2 * k + 1, {kinds[k]}, 0.5, false);
    auto paths = read_timed_paths(written("fourteen", text));

    std::vector<std::string> six(kinds.begin(), kinds.begin() + 6);
    EXPECT_EQ(choose_paths(paths, six).paths.size(), static_cast<size_t>(kPathLimit));
    std::string error = error_of([&] { choose_paths(paths, kinds); });
    EXPECT_TRUE(contains(error, "14 paths are needed")) << error;
}

TEST(PathChoice, PlacedDesignPassesEveryCentralCellWithBothQEdgesInTwelve)
{
    auto paths = flop_to_flop(read_timed_paths(kCases + "timed_paths_both_q_typ.txt"));
    PathList list = choose_paths(paths, place::central_cells());
    EXPECT_LE(list.paths.size(), static_cast<size_t>(kPathLimit));
    EXPECT_TRUE(list.left_out.empty());
    for (const std::string& cell : place::central_cells()) {
        int rising = 0, falling = 0;
        for (const TimedPath& path : list.paths)
            if (std::any_of(path.stages.begin(), path.stages.end(),
                            [&](const TimedStage& stage) { return stage.cell == cell; }))
                ++(launched_rising(path) ? rising : falling);
        EXPECT_GE(rising, 1) << cell;
        EXPECT_GE(falling, 1) << cell;
    }

    // the order OpenSTA gives does not move the list
    std::vector<TimedPath> reversed(paths.rbegin(), paths.rend());
    std::vector<std::string> keys, reversed_keys;
    for (const TimedPath& path : list.paths)
        keys.push_back(path.key());
    for (const TimedPath& path : choose_paths(reversed, place::central_cells()).paths)
        reversed_keys.push_back(path.key());
    EXPECT_EQ(keys, reversed_keys);

    std::string csv = paths_csv(list.paths, "test");
    EXPECT_TRUE(contains(csv, "# run test\n"));
}
