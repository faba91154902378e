// ---------------------------------------------------------------------------
// test_column_d.cpp  column D against the path decks
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "correlate/column_d.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fmt/format.h>

using namespace dapath;
using namespace dapath::correlate;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace fs = std::filesystem;

namespace {

const std::string kCases = std::string(DAPATH_TEST_DIR) + "/cases/paths/";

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
    Comparison inside = compare(stages, points_like(stages, 1.099), "typ_1p20V_25C");
    EXPECT_TRUE(inside.failures.empty());
    Comparison past = compare(stages, points_like(stages, 1.101), "typ_1p20V_25C");
    EXPECT_EQ(past.failures.size(), stages.size());
    Comparison early = compare(stages, points_like(stages, 0.899), "typ_1p20V_25C");
    EXPECT_EQ(early.failures.size(), stages.size());
}

TEST(ColumnD, OtherPinOrEdgeInOpenStaFails)
{
    auto stages = read_stages(kCases + "stages_typ.csv");
    auto points = points_like(stages, 1.0);
    points.begin()->second.back().rise = !points.begin()->second.back().rise;
    EXPECT_TRUE(contains(error_of([&] { compare(stages, points, "typ"); }), "in OpenSTA"));
    auto missing = points_like(stages, 1.0);
    missing.erase(missing.begin());
    EXPECT_TRUE(contains(error_of([&] { compare(stages, missing, "typ"); }), "no points for path"));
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
