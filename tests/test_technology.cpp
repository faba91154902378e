// ---------------------------------------------------------------------------
// test_technology.cpp  technology LEF reader and layer RC
// ---------------------------------------------------------------------------
#include "common/kit.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "place/layer_rc.hpp"

#include <gtest/gtest.h>

#include <sstream>

using namespace dapath;
using namespace dapath::lef;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

const std::string kCases = test_helpers::test_folder() + "/cases/lef/";

std::string lef_case(const std::string& name) { return kCases + name + ".lef"; }

const RoutingLayer& routing(const Technology& technology, const std::string& name)
{
    for (const auto& layer : technology.routing)
        if (layer.name == name)
            return layer;
    throw Error("no routing layer " + name);
}

const CutLayer& cut(const Technology& technology, const std::string& name)
{
    for (const auto& layer : technology.cuts)
        if (layer.name == name)
            return layer;
    throw Error("no cut layer " + name);
}

std::string read_error(const std::string& name)
{
    return error_of([&] { read_technology(lef_case(name)); });
}

}  // namespace

// ---------------------------------------------------------------------------
// kit LEF
// ---------------------------------------------------------------------------

TEST(Technology, Metal2OfTheKitByHand)
{
    Technology kit = read_technology(kit::tech_lef());
    const RoutingLayer& metal2 = routing(kit, "Metal2");

    // sg13g2_tech.lef, LAYER Metal2 at line 113:
    //   PITCH 0.48 (116), WIDTH 0.20 (118), RESISTANCE RPERSQ 0.103 (136),
    //   CAPACITANCE CPERSQDIST 1.81E-05 (137), EDGECAPACITANCE 4.47E-05 (138)
    // C = 1.81e-5 pF/um2 x 0.20 um + 2 x 4.47e-5 pF/um
    //   = 0.362e-5 + 8.94e-5 = 9.302e-5 pF/um (0.09302 fF/um)
    // R = 0.103 ohm/sq / 0.20 um = 0.515 ohm/um
    EXPECT_NEAR(metal2.picofarads_per_um(), 9.302e-5, 1e-12);
    EXPECT_NEAR(metal2.ohms_per_um(), 0.515, 1e-12);

    // the edge counted once, or the pitch taken for the width, lands far off
    EXPECT_GT(std::abs(metal2.picofarads_per_um() - (1.81e-5 * 0.20 + 4.47e-5)), 0.4 * 9.302e-5);
    EXPECT_GT(std::abs(metal2.ohms_per_um() - 0.103 / 0.48), 0.5 * 0.515);

    EXPECT_EQ(metal2.where.line, 113);
    EXPECT_EQ(metal2.pitch.where.line, 116);
    EXPECT_EQ(metal2.width.where.line, 118);
    EXPECT_EQ(metal2.sheet_resistance.where.line, 136);
    EXPECT_EQ(metal2.area_capacitance.where.line, 137);
    EXPECT_EQ(metal2.edge_capacitance.where.line, 138);
    EXPECT_EQ(metal2.width.where.file, kit::tech_lef());
}

TEST(Technology, EveryLayerOfTheKit)
{
    Technology kit = read_technology(kit::tech_lef());
    std::vector<std::string> routing_names, cut_names;
    for (const auto& layer : kit.routing)
        routing_names.push_back(layer.name);
    for (const auto& layer : kit.cuts)
        cut_names.push_back(layer.name);
    EXPECT_EQ(routing_names, (std::vector<std::string>{"Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                                       "TopMetal1", "TopMetal2"}));
    EXPECT_EQ(cut_names,
              (std::vector<std::string>{"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}));

    // Via3 has "#RESISTANCE 0.68" on line 189 above its own value
    EXPECT_DOUBLE_EQ(cut(kit, "Via3").resistance.value, 20.0);
    EXPECT_EQ(cut(kit, "Via3").resistance.where.line, 190);
}

// ---------------------------------------------------------------------------
// traps
// ---------------------------------------------------------------------------

TEST(Technology, TrapsAreNotTaken)
{
    Technology technology = read_technology(lef_case("traps"));
    ASSERT_EQ(technology.routing.size(), 2u);
    ASSERT_EQ(technology.cuts.size(), 2u);

    // spacing-table and current-density WIDTH rows come before the layer's own
    const RoutingLayer& metal2 = routing(technology, "Metal2");
    EXPECT_DOUBLE_EQ(metal2.width.value, 0.30);
    EXPECT_EQ(metal2.width.where.line, 51);

    // commented-out values above and beside the real ones
    EXPECT_DOUBLE_EQ(metal2.sheet_resistance.value, 0.09);
    EXPECT_EQ(metal2.sheet_resistance.where.line, 54);
    EXPECT_DOUBLE_EQ(metal2.area_capacitance.value, 2.00e-05);
    EXPECT_EQ(metal2.area_capacitance.where.line, 55);
    EXPECT_DOUBLE_EQ(metal2.edge_capacitance.value, 5.00e-05);
    EXPECT_DOUBLE_EQ(metal2.pitch.value, 0.48);
    EXPECT_NEAR(metal2.ohms_per_um(), 0.09 / 0.30, 1e-12);
    EXPECT_NEAR(metal2.picofarads_per_um(), 2.00e-05 * 0.30 + 2 * 5.00e-05, 1e-15);

    // "#RESISTANCE 0.68" in Via1, and the VIA and VIARULE resistances of 99
    // and 77 under LAYER Via1 and LAYER Via2
    EXPECT_DOUBLE_EQ(cut(technology, "Via1").resistance.value, 20.0);
    EXPECT_EQ(cut(technology, "Via1").resistance.where.line, 34);
    EXPECT_DOUBLE_EQ(cut(technology, "Via2").resistance.value, 4.0);
    EXPECT_EQ(cut(technology, "Via2").resistance.where.line, 62);

    // the layer before keeps its own values
    EXPECT_DOUBLE_EQ(routing(technology, "Metal1").width.value, 0.16);
}

TEST(Technology, LeastWidthIsTakenAndZeroIsNot)
{
    Technology least = read_technology(lef_case("least_width"));
    EXPECT_DOUBLE_EQ(least.routing.at(0).width.value, 0.001);

    std::string zero = read_error("zero_width");
    EXPECT_TRUE(contains(zero, "zero_width.lef:8")) << zero;
    EXPECT_TRUE(contains(zero, "layer Metal2")) << zero;
    EXPECT_TRUE(contains(zero, "not a positive number")) << zero;
}

// ---------------------------------------------------------------------------
// missing, garbled and truncated input
// ---------------------------------------------------------------------------

TEST(Technology, MissingAttributeNamesLayerAndFile)
{
    std::string pitch = read_error("missing_pitch");
    EXPECT_TRUE(contains(pitch, "missing_pitch.lef:5")) << pitch;
    EXPECT_TRUE(contains(pitch, "layer Metal2")) << pitch;
    EXPECT_TRUE(contains(pitch, "no PITCH")) << pitch;

    std::string resistance = read_error("missing_cut_resistance");
    EXPECT_TRUE(contains(resistance, "missing_cut_resistance.lef:14")) << resistance;
    EXPECT_TRUE(contains(resistance, "layer Via1")) << resistance;
    EXPECT_TRUE(contains(resistance, "no RESISTANCE")) << resistance;
}

TEST(Technology, GarbledNumberFails)
{
    std::string garbled = read_error("garbled_rpersq");
    EXPECT_TRUE(contains(garbled, "garbled_rpersq.lef:9")) << garbled;
    EXPECT_TRUE(contains(garbled, "layer Metal2")) << garbled;
    EXPECT_TRUE(contains(garbled, "0.1O3")) << garbled;
}

TEST(Technology, TruncatedLayerOrFileFails)
{
    std::string layer = read_error("truncated_layer");
    EXPECT_TRUE(contains(layer, "truncated_layer.lef:11")) << layer;
    EXPECT_TRUE(contains(layer, "layer Metal2")) << layer;
    EXPECT_TRUE(contains(layer, "truncated")) << layer;

    std::string file = read_error("truncated_file");
    EXPECT_TRUE(contains(file, "truncated_file.lef:9")) << file;
    EXPECT_TRUE(contains(file, "layer Metal2")) << file;

    std::string library = read_error("no_end_library");
    EXPECT_TRUE(contains(library, "no END LIBRARY")) << library;
}

TEST(Technology, RepeatedOrMisplacedValuesFail)
{
    std::string twice = read_error("width_twice");
    EXPECT_TRUE(contains(twice, "width_twice.lef:9")) << twice;
    EXPECT_TRUE(contains(twice, "given again, first at line 8")) << twice;

    std::string per_cut = read_error("routing_cut_resistance");
    EXPECT_TRUE(contains(per_cut, "routing_cut_resistance.lef:9")) << per_cut;
    EXPECT_TRUE(contains(per_cut, "RESISTANCE without RPERSQ")) << per_cut;

    std::string unit = read_error("capacitance_unit");
    EXPECT_TRUE(contains(unit, "capacitance_unit.lef:7")) << unit;

    std::string unknown = read_error("unknown_statement");
    EXPECT_TRUE(contains(unknown, "unknown_statement.lef:14")) << unknown;
    EXPECT_TRUE(contains(unknown, "LAYERS")) << unknown;

    EXPECT_THROW(read_technology(lef_case("no_such_file")), Error);
}

// ---------------------------------------------------------------------------
// layer_rc.csv and the OpenROAD commands
// ---------------------------------------------------------------------------

TEST(LayerRc, TableHoldsEveryValueWithItsLines)
{
    Technology technology = read_technology(lef_case("traps"));
    std::string csv = place::layer_rc_csv(technology, "testrun");
    std::istringstream lines(csv);
    std::string line;
    std::getline(lines, line);
    EXPECT_EQ(line, "# run testrun");
    std::getline(lines, line);
    EXPECT_EQ(line, "layer,type,quantity,value,unit,file,lines");

    int rows = 0;
    while (std::getline(lines, line))
        ++rows;
    EXPECT_EQ(rows, 2 * 7 + 2);

    const std::string file = lef_case("traps");
    EXPECT_TRUE(contains(csv, "Metal2,ROUTING,WIDTH,0.3,um," + file + ",51\n")) << csv;
    EXPECT_TRUE(contains(csv, "Metal2,ROUTING,resistance at WIDTH,0.3,ohm/um," + file + ",54 51\n")) << csv;
    EXPECT_TRUE(contains(csv, "Metal2,ROUTING,capacitance at WIDTH,0.000106,pF/um," + file + ",55 51 56\n"))
        << csv;
    EXPECT_TRUE(contains(csv, "Via1,CUT,RESISTANCE,20,ohm/cut," + file + ",34\n")) << csv;
}

TEST(LayerRc, CommandsInKiloohmAndPicofarad)
{
    Technology technology = read_technology(kit::tech_lef());
    std::string tcl = place::layer_rc_tcl(technology, "testrun");
    EXPECT_TRUE(contains(tcl, "set_layer_rc -layer Metal2 -resistance 0.000515 -capacitance 9.302e-05 ;# lines "
                              "136 118 137 138\n"))
        << tcl;
    EXPECT_TRUE(contains(tcl, "set_layer_rc -via Via1 -resistance 0.02 ;# line 102\n")) << tcl;
    EXPECT_TRUE(contains(tcl, "set_wire_rc -signal -h_resistance 0.000515 -h_capacitance 9.2e-05"
                              " -v_resistance 0.000515 -v_capacitance 9.302e-05"))
        << tcl;
    EXPECT_TRUE(contains(tcl, "set_wire_rc -clock ")) << tcl;
}

TEST(LayerRc, WireLayersMustExist)
{
    Technology technology = read_technology(lef_case("traps"));
    std::string missing = error_of([&] { place::layer_rc_tcl(technology, "testrun"); });
    EXPECT_TRUE(contains(missing, "no routing layer Metal3")) << missing;
}
