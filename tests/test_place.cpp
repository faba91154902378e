// ---------------------------------------------------------------------------
// test_place.cpp  mapping, placement and timing of the path design
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "place/layer_rc.hpp"
#include "place/place.hpp"
#include "spef/reader.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>

using namespace dapath;
using namespace dapath::place;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();
const std::string kCases = test_helpers::test_folder() + "/cases/place/";
const std::string kSpef = test_helpers::test_folder() + "/cases/spef/";
const std::string kFunctions = kCases + "lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib";


// dapath place with the repository's configuration, design and SDC unless
// the arguments name others
std::string dapath_place(const std::string& arguments, const std::string& environment = "")
{
    std::string design = contains(arguments, "--design") ? "" : " --design '" + kSource + "/designs/path_design.v'";
    return "timeout 120 env " + environment + " '" + test_helpers::dapath_binary() + "' place --config '" + kSource +
           "/dapath.toml' --sdc '" + kSource + "/designs/path_design.sdc'" + design + " " + arguments;
}

std::string yosys_script(const std::string& name, const std::string& arguments)
{
    return "timeout 60 yosys -q -p \"tcl " + kSource + "/tcl/" + name + " " + arguments + "\"";
}

}  // namespace

// ---------------------------------------------------------------------------
// tool results
// ---------------------------------------------------------------------------

TEST(PlaceResults, CellCountsFromYosysStat)
{
    fs::path folder = fresh_folder("place_stat");
    const std::string path = (folder / "cells.json").string();
    write_file(path, R"({"modules": {"\\path_design": {"num_cells": 6,
        "num_cells_by_type": {"sg13g2_nand2_1": 4, "sg13g2_dfrbp_1": 2}}}})");
    auto counts = read_cell_counts(path, "path_design");
    EXPECT_EQ(counts.at("sg13g2_nand2_1"), 4);
    EXPECT_EQ(counts.at("sg13g2_dfrbp_1"), 2);
    EXPECT_TRUE(contains(error_of([&] { read_cell_counts(path, "other"); }), "no module other"));

    write_file(path, R"({"modules": {"\\path_design": {"num_cells_by_type": {"sg13g2_nand2_1": 0}}}})");
    EXPECT_TRUE(contains(error_of([&] { read_cell_counts(path, "path_design"); }), "not a positive whole number"));

    write_file(path, R"({"modules": {"\\path_design": )");
    EXPECT_TRUE(contains(error_of([&] { read_cell_counts(path, "path_design"); }), "not Yosys stat -json"));
    fs::remove_all(folder);
}

TEST(PlaceResults, PlacementLines)
{
    Placement placement = read_placement("[INFO] x\ndapath: repair_design inserted 6 sg13g2_buf_8\n"
                                         "dapath: core 76.800 x 75.600 um, 71 instances\n",
                                         "place.log");
    EXPECT_EQ(placement.buffers, 6);
    EXPECT_DOUBLE_EQ(placement.core_width, 76.8);
    EXPECT_EQ(placement.instances, 71);

    EXPECT_TRUE(contains(error_of([] { read_placement("dapath: core 1 x 1 um, 3 instances\n", "place.log"); }),
                         "no buffer count"));
    EXPECT_TRUE(contains(
        error_of([] { read_placement("dapath: repair_design inserted 6 sg13g2_buf_8\n", "place.log"); }),
        "no core size"));
    EXPECT_TRUE(contains(
        error_of([] { read_placement("dapath: repair_design inserted 6.5 sg13g2_buf_8\n", "place.log"); }),
        "not a count"));
    EXPECT_TRUE(contains(error_of([] { read_placement("dapath: something else\n", "place.log"); }), "unread line"));
}

TEST(PlaceResults, TimingLines)
{
    const std::string log = "dapath: worst a/Q -> b/D arrival 0.5398 slack 1.3353\n"
                            "dapath: through sg13g2_nand2_1 4 cells 8 paths\n"
                            "dapath: through sg13g2_buf_8 2 cells 2 paths\n";
    Timing timing = read_timing(log, "timing.log");
    EXPECT_EQ(timing.start, "a/Q");
    EXPECT_DOUBLE_EQ(timing.arrival, 0.5398);
    EXPECT_EQ(timing.paths.at("sg13g2_nand2_1"), 8);
    EXPECT_EQ(timing.cells.at("sg13g2_buf_8"), 2);

    EXPECT_TRUE(contains(error_of([] { read_timing("dapath: through sg13g2_nand2_1 4 cells 8 paths\n", "t"); }),
                         "no worst"));
    EXPECT_TRUE(contains(error_of([&] { read_timing(log + "dapath: through sg13g2_buf_8 2 cells 2 paths\n", "t"); }),
                         "counted twice"));
    EXPECT_TRUE(contains(error_of([] { read_timing("dapath: worst a -> b arrival x slack 1\n", "t"); }),
                         "not a number"));
}

TEST(PlaceResults, TwoPathsPerCentralCell)
{
    Timing timing;
    for (const auto& cell : central_cells())
        timing.paths[cell] = kPathsPerCell;
    EXPECT_TRUE(short_of_paths(timing).empty());

    // one short of the limit, and a kind never counted
    timing.paths["sg13g2_xor2_1"] = kPathsPerCell - 1;
    timing.paths.erase("sg13g2_buf_8");
    auto short_cells = short_of_paths(timing);
    ASSERT_EQ(short_cells.size(), 2u);
    EXPECT_EQ(short_cells[0], "sg13g2_xor2_1 (1 paths)");
    EXPECT_EQ(short_cells[1], "sg13g2_buf_8 (not counted)");
}

TEST(PlaceResults, EveryOpenStaWarningIsFound)
{
    EXPECT_TRUE(warnings_of("dapath: worst a -> b arrival 1 slack 1\n").empty());
    auto found = warnings_of("x\nWarning 168: timing.tcl line 1, unknown field nets.\n"
                             "Warning: placed.spef line 9, pin u1/Z not found.\nError: no liberty\n");
    EXPECT_EQ(found.size(), 3u);
}

// ---------------------------------------------------------------------------
// one net three ways
// ---------------------------------------------------------------------------

TEST(SpefNet, TotalElementsAndUnits)
{
    spef::NetCapacitance net = spef::read_net_capacitance(kSpef + "net.spef", "sel");
    EXPECT_DOUBLE_EQ(net.total, 3.5e-3);
    EXPECT_DOUBLE_EQ(net.elements, 3.5e-3);
    EXPECT_EQ(net.count, 3);
    EXPECT_EQ(net.where.line, 13);

    spef::NetCapacitance mapped = spef::read_net_capacitance(kSpef + "net.spef", "n[3]");
    EXPECT_DOUBLE_EQ(mapped.total, 0.25e-3);
}

TEST(SpefNet, MissingTruncatedOrGarbledFails)
{
    EXPECT_TRUE(contains(error_of([] { spef::read_net_capacitance(kSpef + "net.spef", "absent"); }),
                         "no *D_NET absent"));
    EXPECT_TRUE(contains(error_of([] { spef::read_net_capacitance(kSpef + "no_end.spef", "sel"); }), "no *END"));
    std::string garbled = error_of([] { spef::read_net_capacitance(kSpef + "garbled.spef", "sel"); });
    EXPECT_TRUE(contains(garbled, "garbled.spef:6")) << garbled;
    EXPECT_TRUE(contains(error_of([] { spef::read_net_capacitance(kSpef + "no_unit.spef", "sel"); }),
                         "before *C_UNIT"));
}

TEST(SpefNet, ReportNetWireCapacitance)
{
    WireCapacitance range = read_wire_capacitance(" Pin capacitance: 0.0308\n Wire capacitance: 0.003163-0.003164\n",
                                                  "net.txt");
    EXPECT_DOUBLE_EQ(range.low, 0.003163);
    EXPECT_DOUBLE_EQ(range.high, 0.003164);
    WireCapacitance one = read_wire_capacitance(" Wire capacitance: 0.003163\n", "net.txt");
    EXPECT_DOUBLE_EQ(one.high, 0.003163);
    EXPECT_TRUE(contains(error_of([] { read_wire_capacitance(" Pin capacitance: 0.03\n", "net.txt"); }),
                         "no wire capacitance"));
}

TEST(SpefNet, AgreementLimitsInBothDirections)
{
    const double total = 3.16302e-3;
    const WireCapacitance same{0.003163, 0.003163};
    EXPECT_EQ(net_mismatch(total, total, same), "");

    // sum of elements just inside and just past the rounding, above and below
    const double spef_allowed = kSpefRounding * total;
    EXPECT_EQ(net_mismatch(total, total + 0.9 * spef_allowed, same), "");
    EXPECT_TRUE(contains(net_mismatch(total, total + 1.1 * spef_allowed, same), "summed over its elements"));
    EXPECT_TRUE(contains(net_mismatch(total, total - 1.1 * spef_allowed, same), "summed over its elements"));

    // report_net just inside and just past, above and below
    const double report_allowed = kReportRounding + kSpefRounding * total;
    EXPECT_EQ(net_mismatch(total, total, {total + 0.9 * report_allowed, total + 0.9 * report_allowed}), "");
    EXPECT_TRUE(contains(net_mismatch(total, total, {total, total + 1.1 * report_allowed}), "report_net"));
    EXPECT_TRUE(contains(net_mismatch(total, total, {total - 1.1 * report_allowed, total}), "report_net"));

    // twice the capacitance, as a lost factor would give
    EXPECT_FALSE(net_mismatch(total, total, {2 * total, 2 * total}).empty());
}

// ---------------------------------------------------------------------------
// Yosys scripts
// ---------------------------------------------------------------------------

TEST(Mapping, PathDesignUsesTheCentralCells)
{
    fs::path folder = fresh_folder("place_map");
    Outcome outcome = run_in(folder, yosys_script("map.tcl", kFunctions + " " + kSource +
                                                                 "/designs/path_design.v path_design " +
                                                                 folder.string()));
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto counts = read_cell_counts((folder / "cells.json").string(), "path_design");
    for (const char* cell : {"sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_xor2_1", "sg13g2_mux2_2",
                             "sg13g2_nor3_2", "sg13g2_dfrbp_1"})
        EXPECT_GE(counts[cell], 2) << cell;
    fs::remove_all(folder);
}

TEST(Mapping, EquivalenceProvedAndRefused)
{
    fs::path folder = fresh_folder("place_equiv");
    const std::string design = kSource + "/designs/path_design.v path_design ";
    Outcome good = run_in(folder, yosys_script("equiv.tcl", kFunctions + " " + design + kCases + "mapped_good.v"));
    EXPECT_EQ(good.status, 0) << good.output;

    Outcome swapped =
        run_in(folder, yosys_script("equiv.tcl", kFunctions + " " + design + kCases + "mapped_swapped.v"));
    EXPECT_NE(swapped.status, 0);
    EXPECT_TRUE(contains(swapped.output, "unproven $equiv")) << swapped.output;
    fs::remove_all(folder);
}

// ---------------------------------------------------------------------------
// OpenROAD placement
// ---------------------------------------------------------------------------

TEST(Placement, TwoRunsGiveTheSameSpef)
{
    fs::path folder = fresh_folder("place_repeat");
    lef::Technology technology = lef::read_technology(kit::tech_lef());
    write_file((folder / "layer_rc.tcl").string(), layer_rc_tcl(technology, "test"));

    std::string spef[2];
    for (int run = 0; run < 2; ++run) {
        fs::path out = folder / ("run" + std::to_string(run));
        fs::create_directories(out);
        std::string command =
            "DAPATH_TECH_LEF='" + kit::tech_lef() + "' DAPATH_CELL_LEF='" + kit::cell_lef() +
            "' DAPATH_LIBERTY='" + kSource + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib' DAPATH_NETLIST='" +
            kCases + "fanout.v' DAPATH_TOP=fanout DAPATH_SDC='" + kCases + "fanout.sdc' DAPATH_LAYER_RC='" +
            (folder / "layer_rc.tcl").string() + "' DAPATH_OUT='" + out.string() +
            "' timeout 60 openroad -threads 1 -no_init -no_splash -exit " + kSource + "/tcl/place.tcl";
        Outcome outcome = run_in(folder, command);
        ASSERT_EQ(outcome.status, 0) << outcome.output;
        Placement placement = read_placement(outcome.output, "place.log");
        EXPECT_GE(placement.buffers, 1);
        spef[run] = read_file((out / "placed.spef").string());
    }
    EXPECT_FALSE(spef[0].empty());
    EXPECT_EQ(spef[0], spef[1]);
    fs::remove_all(folder);
}

// ---------------------------------------------------------------------------
// command errors
// ---------------------------------------------------------------------------

TEST(PlaceCommand, MissingToolIsNamed)
{
    fs::path folder = fresh_folder("place_tool");
    fs::create_directories(folder / "bin");
    for (const char* tool : {"openroad", "sta"}) {
        std::string found = run_in(folder, std::string("command -v ") + tool).output;
        found.erase(found.find_last_not_of("\n") + 1);
        fs::create_symlink(found, folder / "bin" / tool);
    }
    Outcome outcome = run_in(folder, dapath_place("", "PATH='" + (folder / "bin").string() + "'"));
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "missing tool yosys")) << outcome.output;
    EXPECT_FALSE(fs::exists(folder / "build"));
    fs::remove_all(folder);
}

TEST(PlaceCommand, MissingLefIsNamed)
{
    fs::path folder = fresh_folder("place_lef");
    fs::create_directories(folder / "nokit" / "ihp-sg13g2");
    Outcome outcome = run_in(folder, dapath_place("", "PDK_ROOT='" + (folder / "nokit").string() + "'"));
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "sg13g2_tech.lef: technology LEF missing")) << outcome.output;
    EXPECT_FALSE(fs::exists(folder / "build"));
    fs::remove_all(folder);
}

TEST(PlaceCommand, CellOutsideTheLibraryIsNamed)
{
    fs::path folder = fresh_folder("place_foreign");
    Outcome outcome = run_in(folder, dapath_place("--corners typ_1p20V_25C --library '" + kCases + "lib' --design '" +
                                                  kCases + "foreign_cell.v'"));
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "typ_1p20V_25C: mapping failed")) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "sg13g2_nand3_1")) << outcome.output;
    EXPECT_FALSE(fs::exists(folder / "build/place/typ_1p20V_25C"));
    fs::remove_all(folder);
}

TEST(PlaceCommand, IncompleteLibraryNamedOrLeftOut)
{
    fs::path folder = fresh_folder("place_incomplete");
    fs::path library = folder / "lib" / "typ_1p20V_25C";
    fs::create_directories(library);
    std::string text = read_file(kFunctions);
    text.replace(text.find("cell (sg13g2_xor2_1)"), 20, "cell (sg13g2_xor2_9)");
    write_file((library / "dapath_sg13g2_typ_1p20V_25C.lib").string(), text);

    Outcome named = run_in(folder, dapath_place("--corners typ_1p20V_25C --library lib"));
    EXPECT_EQ(named.status, 2);
    EXPECT_TRUE(contains(named.output, "lacks sg13g2_xor2_1")) << named.output;

    Outcome all = run_in(folder, dapath_place("--library lib"));
    EXPECT_EQ(all.status, 2);
    EXPECT_TRUE(contains(all.output, "typ_1p50V_25C: library lib/typ_1p50V_25C/dapath_sg13g2_typ_1p50V_25C.lib "
                                     "lacks (no file"))
        << all.output;
    EXPECT_TRUE(contains(all.output, "no corner has a complete library")) << all.output;
    fs::remove_all(folder);
}

// ---------------------------------------------------------------------------
// layer RC kept with the placements it made
// ---------------------------------------------------------------------------

namespace {

struct OldPlacement {
    fs::path place;
    std::string csv = "# run old\nlayer,type,quantity,value,unit,file,lines\n";
    std::string tcl = "# layer RC of run old\n";
    std::string summary = "# run old\ntyp_1p20V_25C\n";

    explicit OldPlacement(const fs::path& folder) : place(folder / "build" / "place")
    {
        write_file((place / "layer_rc.csv").string(), csv);
        write_file((place / "layer_rc.tcl").string(), tcl);
        write_file((place / "typ_1p20V_25C" / "summary.txt").string(), summary);
    }

    bool untouched() const
    {
        return read_file((place / "layer_rc.csv").string()) == csv &&
               read_file((place / "layer_rc.tcl").string()) == tcl &&
               read_file((place / "typ_1p20V_25C" / "summary.txt").string()) == summary;
    }
};

}  // namespace

TEST(PlaceCommand, DesignThatDoesNotMapLeavesTheOldLayerRc)
{
    fs::path folder = fresh_folder("place_keep_map");
    OldPlacement old(folder);
    Outcome outcome = run_in(folder, dapath_place("--corners typ_1p20V_25C --library '" + kCases + "lib' --design '" +
                                                  kCases + "foreign_cell.v'"));
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "typ_1p20V_25C: mapping failed")) << outcome.output;
    EXPECT_TRUE(old.untouched());
    fs::remove_all(folder);
}

TEST(PlaceCommand, LibraryOneCellShortLeavesTheOldLayerRc)
{
    fs::path folder = fresh_folder("place_keep_short");
    OldPlacement old(folder);
    fs::path library = folder / "lib" / "typ_1p20V_25C";
    std::string text = read_file(kSource + "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib");
    text.replace(text.find("cell (sg13g2_mux2_2)"), 20, "cell (sg13g2_mux2_9)");
    write_file((library / "dapath_sg13g2_typ_1p20V_25C.lib").string(), text);

    Outcome outcome = run_in(folder, dapath_place("--corners typ_1p20V_25C --library lib"));
    EXPECT_EQ(outcome.status, 2);
    EXPECT_TRUE(contains(outcome.output, "lacks sg13g2_mux2_2")) << outcome.output;
    EXPECT_TRUE(old.untouched());
    fs::remove_all(folder);
}

TEST(PlaceCommand, PlacedCornerPutsItsLayerRcInPlace)
{
    fs::path folder = fresh_folder("place_keep_good");
    OldPlacement old(folder);
    Outcome outcome = run_in(folder, dapath_place("--corners typ_1p20V_25C --library '" + kSource + "/lib'",
                                                  "DAPATH_RUN=placetest"));
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_EQ(read_file((old.place / "layer_rc.csv").string()).rfind("# run placetest\n", 0), 0u);
    EXPECT_EQ(read_file((old.place / "layer_rc.tcl").string()).rfind("# layer RC of run placetest\n", 0), 0u);
    EXPECT_EQ(read_file((old.place / "typ_1p20V_25C" / "summary.txt").string()).rfind("# run placetest\n", 0), 0u);
    EXPECT_FALSE(fs::exists(old.place / "layer_rc.csv.new"));
    EXPECT_FALSE(fs::exists(old.place / "layer_rc.tcl.new"));
    fs::remove_all(folder);
}
