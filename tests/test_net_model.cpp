// ---------------------------------------------------------------------------
// test_net_model.cpp  SPEF reader, pi-segment nets and their writers
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "paths/net_model.hpp"
#include "place/place.hpp"
#include "spef/reader.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <regex>
#include <sys/wait.h>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();
const std::string kSpef = test_helpers::test_folder() + "/cases/spef/";
const std::string kPlace = test_helpers::test_folder() + "/cases/place/";
const std::string kPlaced = kSpef + "placed_typ.spef";
const std::string kFunctions = kPlace + "lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib";

constexpr double kFemto = 1e-15;

double ohms_per_um()
{
    static const double ohms = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));
    return ohms;
}

const spef::Spef& placed()
{
    static const spef::Spef spef = spef::read_spef(kPlaced);
    return spef;
}

NetModel model_of(const std::string& file, const std::string& net)
{
    return model_net(spef::read_spef(kSpef + file).net(net), ohms_per_um());
}

double farads_at(const NetModel& model, const std::string& node)
{
    for (const Capacitor& capacitor : model.capacitors)
        if (model.nodes[capacitor.node].name == node)
            return capacitor.farads;
    return 0.0;
}

bool near(double value, double expected, double relative)
{
    return std::fabs(value - expected) <= relative * std::fabs(expected);
}


}  // namespace

// ---------------------------------------------------------------------------
// SPEF reader
// ---------------------------------------------------------------------------

TEST(SpefReader, FemtofaradsAndPicofaradsGiveTheSameFarads)
{
    spef::Spef femto = spef::read_spef(kSpef + "units_ff.spef");
    spef::Spef pico = spef::read_spef(kSpef + "units_pf.spef");
    EXPECT_DOUBLE_EQ(femto.farads_per_unit, 1e-15);
    EXPECT_DOUBLE_EQ(pico.farads_per_unit, 1e-12);
    EXPECT_DOUBLE_EQ(femto.ohms_per_unit, 1.0);
    EXPECT_DOUBLE_EQ(pico.ohms_per_unit, 1e3);
    EXPECT_DOUBLE_EQ(*femto.seconds_per_unit, 1e-9);
    EXPECT_DOUBLE_EQ(*pico.seconds_per_unit, 1e-9);
    EXPECT_DOUBLE_EQ(*pico.henries_per_unit, 1.0);

    const spef::Net& a = femto.net("n1");
    const spef::Net& b = pico.net("n1");
    EXPECT_TRUE(near(a.total, 1.5e-15, 1e-12)) << a.total;
    EXPECT_TRUE(near(b.total, a.total, 1e-12)) << b.total;
    ASSERT_EQ(a.capacitors.size(), 2u);
    ASSERT_EQ(b.capacitors.size(), 2u);
    ASSERT_EQ(b.resistors.size(), 3u);
    for (size_t i = 0; i < 2; ++i)
        EXPECT_TRUE(near(b.capacitors[i].farads, a.capacitors[i].farads, 1e-12));
    for (size_t i = 0; i < 3; ++i)
        EXPECT_TRUE(near(b.resistors[i].ohms, a.resistors[i].ohms, 1e-12));
    EXPECT_TRUE(near(a.resistors[1].ohms, 12.5, 1e-12));
    EXPECT_EQ(a.connections[0].cell, "sg13g2_inv_1");
    EXPECT_EQ(a.connections[0].direction, 'O');
}

TEST(SpefReader, MissingUnknownOrGarbledUnitsFail)
{
    std::string no_capacitance = error_of([] { spef::read_spef(kSpef + "no_unit.spef"); });
    EXPECT_TRUE(contains(no_capacitance, "no_unit.spef:3: *D_NET before *C_UNIT")) << no_capacitance;
    std::string no_resistance = error_of([] { spef::read_spef(kSpef + "no_r_unit.spef"); });
    EXPECT_TRUE(contains(no_resistance, "no_r_unit.spef:16: *D_NET before *R_UNIT")) << no_resistance;
    std::string word = error_of([] { spef::read_spef(kSpef + "unit_word.spef"); });
    EXPECT_TRUE(contains(word, "unit_word.spef:12: *C_UNIT must read")) << word;
    std::string garbled = error_of([] { spef::read_spef(kSpef + "garbled_value.spef"); });
    EXPECT_TRUE(contains(garbled, "garbled_value.spef:25: resistance \"12,5\"")) << garbled;
}

TEST(SpefReader, HexValueFailsWithFileAndLine)
{
    std::string hex = error_of([] { spef::read_spef(kSpef + "hex_value.spef"); });
    EXPECT_TRUE(contains(hex, "hex_value.spef:22: capacitance \"0x1p-12\"")) << hex;

    // the same value in decimal is read
    fs::path folder = fresh_folder("spef_hex");
    std::string text = read_file(kSpef + "hex_value.spef");
    text.replace(text.find("0x1p-12"), 7, "0.000244140625");
    const std::string decimal = (folder / "decimal.spef").string();
    write_file(decimal, text);
    spef::Spef spef = spef::read_spef(decimal);
    EXPECT_DOUBLE_EQ(spef.net("n1").capacitors.at(1).farads, 0x1p-12 * 1e-15);
    fs::remove_all(folder);
}

TEST(SpefReader, TruncatedOrRepeatedNetFails)
{
    std::string truncated = error_of([] { spef::read_spef(kSpef + "truncated.spef"); });
    EXPECT_TRUE(contains(truncated, "truncated.spef:16: net n1 has no *END before the *D_NET of line 28"))
        << truncated;
    std::string at_end = error_of([] { spef::read_spef(kSpef + "no_end.spef"); });
    EXPECT_TRUE(contains(at_end, "no_end.spef:4: net sel has no *END")) << at_end;
    std::string twice = error_of([] { spef::read_spef(kSpef + "twice.spef"); });
    EXPECT_TRUE(contains(twice, "twice.spef:29: net n1 given again, first at line 16")) << twice;
    EXPECT_TRUE(contains(error_of([] { spef::read_spef(kSpef + "absent.spef"); }), "absent.spef"));
}

TEST(SpefReader, NameMapPortsAndCouplingCapacitors)
{
    spef::Spef spef = spef::read_spef(kSpef + "coupled.spef");
    ASSERT_EQ(spef.ports.size(), 1u);
    EXPECT_EQ(spef.ports[0].name, "out");
    EXPECT_EQ(spef.ports[0].direction, 'O');
    const spef::Net& net = spef.net("n[3]");
    EXPECT_EQ(net.connections[0].name, "u1:Y");
    EXPECT_TRUE(net.connections[1].port);
    ASSERT_EQ(net.capacitors.size(), 4u);
    EXPECT_EQ(net.capacitors[0].node, "n[3]:0");
    EXPECT_EQ(net.capacitors[2].node, "n[3]:1");
    EXPECT_EQ(net.capacitors[2].other, "other:4");
    EXPECT_EQ(net.resistors[0].from, "u1:Y");
}

TEST(SpefReader, UnreadStatementsFail)
{
    const std::string text = read_file(kSpef + "units_ff.spef");
    fs::path folder = fresh_folder("net_reader");
    auto error_with = [&](const std::string& from, const std::string& to) {
        std::string changed = text;
        changed.replace(changed.find(from), from.size(), to);
        const std::string path = (folder / "changed.spef").string();
        write_file(path, changed);
        return error_of([&] { spef::read_spef(path); });
    };
    EXPECT_TRUE(contains(error_with("*D_NET n1", "*R_NET n1"), "\"*R_NET\" is not read here"));
    EXPECT_TRUE(contains(error_with("*RES\n", "*INDUC\n"), "\"*INDUC\" is not read in net n1"));
    EXPECT_TRUE(contains(error_with("*DELIMITER :", "*DELIMITER ."), "*DELIMITER must be ':'"));
    EXPECT_TRUE(contains(error_with("*I u1:Y", "*I *7:Y"), "*7 is not in *NAME_MAP"));
    EXPECT_TRUE(contains(error_with("*I u1:Y O", "*I u1:Y X"), "direction \"X\" is not I, O or B"));
    EXPECT_TRUE(contains(error_with("1 n1:0 0.5", "1 n1:0 -0.5"), "is not a number of at least 0"));
    EXPECT_TRUE(contains(error_with("*C_UNIT 1 FF", "*C_UNIT 0 FF"), "*C_UNIT must be above 0"));
    fs::remove_all(folder);
}

TEST(SpefReader, OneNetCapacitanceOfThePlacement)
{
    spef::NetCapacitance net = spef::read_net_capacitance(kPlaced, "sel");
    EXPECT_TRUE(near(net.total, 0.00316302, 1e-12));
    EXPECT_TRUE(near(net.elements, net.total, place::kSpefRounding));
    EXPECT_EQ(net.count, 8);
}

TEST(SpefReader, PlacementSpefWhole)
{
    const spef::Spef& spef = placed();
    EXPECT_EQ(spef.design, "path_design");
    EXPECT_EQ(spef.nets.size(), 82u);
    EXPECT_EQ(spef.ports.size(), 30u);
    const spef::Net& net = spef.net("_000_");
    EXPECT_TRUE(near(net.total, 0.000928249e-12, 1e-12));
    EXPECT_EQ(net.resistors.size(), 6u);
    EXPECT_TRUE(near(net.resistors[0].ohms, 4.54694, 1e-12));
    EXPECT_EQ(net.where.line, 48);
}

// ---------------------------------------------------------------------------
// wire resistance per um
// ---------------------------------------------------------------------------

TEST(WireResistance, SignalLayersAgreeOrAreRefused)
{
    lef::Technology technology = lef::read_technology(kit::tech_lef());
    EXPECT_NEAR(wire_ohms_per_um(technology), 0.515, 1e-12);

    // either layer above the other, just inside and just past 1e-9
    auto changed = [&](const char* name, double factor) {
        lef::Technology other = technology;
        for (lef::RoutingLayer& layer : other.routing)
            if (layer.name == name)
                layer.sheet_resistance.value *= factor;
        return other;
    };
    for (const char* name : {"Metal2", "Metal3"}) {
        EXPECT_NO_THROW(wire_ohms_per_um(changed(name, 1 + 0.5e-9))) << name;
        std::string refused = error_of([&] { wire_ohms_per_um(changed(name, 1 + 2e-9)); });
        EXPECT_TRUE(contains(refused, "cannot be read from its resistance")) << name << ": " << refused;
    }

    lef::Technology missing = technology;
    missing.routing.erase(std::remove_if(missing.routing.begin(), missing.routing.end(),
                                         [](const lef::RoutingLayer& layer) { return layer.name == "Metal3"; }),
                          missing.routing.end());
    EXPECT_TRUE(contains(error_of([&] { wire_ohms_per_um(missing); }), "no routing layer Metal3"));
}

// ---------------------------------------------------------------------------
// segments
// ---------------------------------------------------------------------------

TEST(NetModel, BranchOfExactlyTenMicronsIsOneSegment)
{
    NetModel model = model_of("segments.spef", "exact");
    ASSERT_EQ(model.branches.size(), 1u);
    const Branch& branch = model.branches[0];
    EXPECT_NEAR(branch.length, 10.0, 1e-9);
    EXPECT_EQ(branch.segments(), 1);
    EXPECT_EQ(model.nodes[branch.from].name, "exact:0");
    EXPECT_EQ(model.nodes[branch.to].name, "exact:1");
    EXPECT_TRUE(near(farads_at(model, "exact:0"), 0.4651 * kFemto, 1e-12));
    EXPECT_TRUE(near(farads_at(model, "exact:1"), 0.4651 * kFemto, 1e-12));
}

TEST(NetModel, BranchJustPastTenMicronsIsTwoSegments)
{
    NetModel model = model_of("segments.spef", "past");
    ASSERT_EQ(model.branches.size(), 1u);
    const Branch& branch = model.branches[0];
    EXPECT_NEAR(branch.length, 10.001, 1e-9);
    ASSERT_EQ(branch.segments(), 2);

    // R = r L and C/2 at each end of a segment
    int joint = branch.nodes[1];
    EXPECT_EQ(model.nodes[joint].name, "past:1");
    for (const Resistor& resistor : model.resistors) {
        if (resistor.via)
            continue;
        EXPECT_TRUE(near(resistor.ohms, ohms_per_um() * 10.001 / 2, 1e-9)) << resistor.ohms;
    }
    EXPECT_TRUE(near(farads_at(model, "past:0"), 0.25 * kFemto, 1e-12));
    EXPECT_TRUE(near(farads_at(model, "past:1"), 0.5 * kFemto, 1e-12));
    EXPECT_TRUE(near(farads_at(model, "past:2"), 0.25 * kFemto, 1e-12));
}

TEST(NetModel, LengthToleranceAtTenMicrons)
{
    // 10 um plus 0.5e-6 and plus 2e-6 of a segment
    EXPECT_EQ(model_of("segments.spef", "within").branches.at(0).segments(), 1);
    EXPECT_EQ(model_of("segments.spef", "beyond").branches.at(0).segments(), 2);
}

TEST(NetModel, SegmentsTakeTheCapacitanceOfTheWiresTheyCover)
{
    // 4 um at 0.1 fF/um, then 11 um at 0.08 fF/um, in two 7.5 um segments
    NetModel model = model_of("segments.spef", "split");
    ASSERT_EQ(model.branches.size(), 1u);
    EXPECT_EQ(model.branches[0].segments(), 2);
    EXPECT_EQ(model.shared_by_resistance, 0);
    EXPECT_TRUE(near(farads_at(model, "split:0"), 0.34 * kFemto, 1e-9));
    EXPECT_TRUE(near(farads_at(model, "split:1"), 0.64 * kFemto, 1e-9));
    EXPECT_TRUE(near(farads_at(model, "split:2"), 0.30 * kFemto, 1e-9));
}

TEST(NetModel, NodesNotLumpedByWireAreSharedByResistance)
{
    // leaf-first solving would give the first wire -2 fF
    NetModel model = model_of("segments.spef", "uneven");
    EXPECT_EQ(model.shared_by_resistance, 1);
    ASSERT_EQ(model.branches.size(), 1u);
    EXPECT_EQ(model.branches[0].segments(), 2);
    EXPECT_TRUE(near(farads_at(model, "uneven:0"), 0.25 * kFemto, 1e-9));
    EXPECT_TRUE(near(farads_at(model, "uneven:1"), 0.5 * kFemto, 1e-9));
    EXPECT_TRUE(near(farads_at(model, "uneven:2"), 0.25 * kFemto, 1e-9));
    EXPECT_TRUE(near(model.total_farads(), 1.0 * kFemto, 1e-12));
}

TEST(NetModel, SelfLoopIsDroppedAndViaStaysLumped)
{
    NetModel model = model_of("segments.spef", "exact");
    EXPECT_EQ(model.dropped_loops, 1);
    EXPECT_EQ(model.nodes[model.driver].name, "u1:Y");
    ASSERT_EQ(model.loads.size(), 1u);
    EXPECT_EQ(model.nodes[model.loads[0]].name, "u2:A");
    EXPECT_EQ(model.pins.at("u2:A"), model.loads[0]);
    int vias = 0;
    for (const Resistor& resistor : model.resistors) {
        if (!resistor.via)
            continue;
        ++vias;
        EXPECT_DOUBLE_EQ(resistor.ohms, 20.0);
        EXPECT_TRUE(model.nodes[resistor.from].pin || model.nodes[resistor.to].pin);
    }
    EXPECT_EQ(vias, 2);
    EXPECT_EQ(farads_at(model, "u1:Y"), 0.0);
    EXPECT_EQ(farads_at(model, "u2:A"), 0.0);
    EXPECT_TRUE(near(model.total_ohms(), 45.15, 1e-12));

    // _000_ of the placement: one loop, three vias of 0.02 kohm
    NetModel placed_net = model_net(placed().net("_000_"), ohms_per_um());
    EXPECT_EQ(placed_net.dropped_loops, 1);
    EXPECT_EQ(std::count_if(placed_net.resistors.begin(), placed_net.resistors.end(),
                            [](const Resistor& resistor) { return resistor.via && resistor.ohms == 20.0; }),
              3);
}

TEST(NetModel, CouplingAndPinCapacitanceStayLumped)
{
    NetModel model = model_of("coupled.spef", "n[3]");
    EXPECT_EQ(model.nodes[model.driver].name, "u1:Y");
    ASSERT_EQ(model.loads.size(), 1u);
    EXPECT_TRUE(model.nodes[model.loads[0]].port);
    EXPECT_TRUE(near(farads_at(model, "n[3]:1"), 0.8 * kFemto, 1e-9));
    EXPECT_TRUE(near(farads_at(model, "out"), 0.2 * kFemto, 1e-9));
    EXPECT_TRUE(near(model.total_farads(), 1.5 * kFemto, 1e-12));
}

TEST(NetModel, BadTreesFail)
{
    spef::Spef spef = spef::read_spef(kSpef + "faults.spef");
    auto fault = [&](const std::string& net) {
        return error_of([&] { model_net(spef.net(net), ohms_per_um()); });
    };
    EXPECT_TRUE(contains(fault("looped"), "holds a loop")) << fault("looped");
    EXPECT_TRUE(contains(fault("floating"), "u3:A of net floating is not connected")) << fault("floating");
    EXPECT_TRUE(contains(fault("undriven"), "has no driver")) << fault("undriven");
    EXPECT_TRUE(contains(fault("two_drivers"), "two drivers, u1:Y and u4:Y")) << fault("two_drivers");
    EXPECT_TRUE(contains(fault("inout"), "pad of net inout is bidirectional")) << fault("inout");
    EXPECT_TRUE(contains(fault("zero"), "has no resistance")) << fault("zero");
    EXPECT_TRUE(contains(fault("stray"), "has neither of its nodes in the net")) << fault("stray");
    EXPECT_TRUE(contains(error_of([&] { model_net(spef.net("zero"), 0.0); }), "not above 0"));
}

TEST(NetModel, EveryPlacedNetKeepsItsTotals)
{
    int loops = 0, segments = 0, branches = 0;
    for (const spef::Net& net : placed().nets) {
        NetModel model = model_net(net, ohms_per_um());
        double ohms = 0.0, farads = 0.0;
        for (const spef::Resistor& resistor : net.resistors)
            if (resistor.from != resistor.to)
                ohms += resistor.ohms;
        for (const spef::Capacitor& capacitor : net.capacitors)
            farads += capacitor.farads;
        EXPECT_TRUE(near(model.total_ohms(), ohms, 1e-9)) << net.name;
        EXPECT_TRUE(near(model.total_farads(), farads, 1e-9)) << net.name;
        EXPECT_EQ(model.shared_by_resistance, 0) << net.name;
        EXPECT_EQ(model.pins.size(), net.connections.size()) << net.name;
        loops += model.dropped_loops;

        // branches: at most 10 um a segment, Metal2 to Metal3 capacitance
        for (const Branch& branch : model.branches) {
            ++branches;
            segments += branch.segments();
            EXPECT_LE(branch.length / branch.segments(), kSegmentLength * (1 + kLengthTolerance)) << net.name;
            EXPECT_GT(branch.length / (branch.segments() - 1 + 1e-12), kSegmentLength) << net.name;
            if (branch.length >= 1.0) {
                double per_um = branch.farads / branch.length / kFemto;
                EXPECT_TRUE(per_um > 0.0919 && per_um < 0.0931) << net.name << " " << per_um << " fF/um";
            }
        }
    }
    int self_loops = 0;
    for (const spef::Net& net : placed().nets)
        for (const spef::Resistor& resistor : net.resistors)
            self_loops += resistor.from == resistor.to;
    EXPECT_EQ(loops, self_loops);
    EXPECT_GT(segments, branches);
}

// ---------------------------------------------------------------------------
// SPICE elements
// ---------------------------------------------------------------------------

TEST(SpiceNet, SafeNamesAndTheirClashes)
{
    SpiceNames names;
    EXPECT_EQ(names.node("_075_:A1"), "_075__A1");
    EXPECT_EQ(names.node("din[0]"), "din_0_");
    EXPECT_EQ(names.node("din[0]"), "din_0_");
    EXPECT_EQ(names.net("din[0]"), "din_0_");
    EXPECT_TRUE(contains(error_of([&] { names.node("din_0_"); }), "din[0] and din_0_ both"));
    EXPECT_TRUE(contains(error_of([&] { names.node("DIN[0]"); }), "din[0] and DIN[0] both"));
    EXPECT_TRUE(contains(error_of([&] { names.node("0"); }), "would be ground"));
    EXPECT_TRUE(contains(error_of([&] { names.node("GND"); }), "would be ground"));
}

TEST(SpiceNet, ElementsAndPinNodes)
{
    NetModel model = model_of("segments.spef", "past");
    SpiceNames names;
    SpiceNet spice = spice_net(model, names);
    EXPECT_EQ(spice.pins.at("u1:Y"), "u1_Y");
    EXPECT_EQ(spice.pins.at("u3:A"), "u3_A");
    EXPECT_TRUE(contains(spice.elements, "Rpast_0 u1_Y past_0 2.000000e+01\n")) << spice.elements;
    EXPECT_TRUE(contains(spice.elements, "Rpast_1 past_0 past_1 2.575258e+00\n")) << spice.elements;
    EXPECT_TRUE(contains(spice.elements, "Cpast_1 past_1 0 5.000000e-16\n")) << spice.elements;
    EXPECT_EQ(std::count(spice.elements.begin(), spice.elements.end(), '\n'), 1 + 4 + 3);
}

TEST(SpiceNet, NgspiceSeesTheTotalCapacitance)
{
    // The imaginary part of the source current at 1 MHz is 2 pi f C, and
    // the wire resistance moves it by less than 1e-8.
    NetModel model = model_net(placed().net("a[0]"), ohms_per_um());
    SpiceNames names;
    SpiceNet spice = spice_net(model, names);
    fs::path folder = fresh_folder("net_ngspice");
    write_file((folder / "net.sp").string(),
               "* total capacitance of one net\nVdrive " + spice.pins.at("_077_:Q") + " 0 DC 0 AC 1\n" +
                   spice.elements + ".ac lin 1 1meg 1meg\n.control\nrun\nprint imag(i(vdrive))\n.endc\n.end\n");
    Outcome outcome = run_in(folder, "timeout 60 ngspice -b net.sp");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    std::smatch match;
    ASSERT_TRUE(std::regex_search(outcome.output, match, std::regex(R"(imag\(i\(vdrive\)\)\s*=\s*(\S+))")))
        << outcome.output;
    double farads = std::fabs(std::stod(match[1])) / (2 * M_PI * 1e6);
    EXPECT_TRUE(near(farads, model.total_farads(), 1e-5)) << farads << " " << model.total_farads();
    fs::remove_all(folder);
}

// ---------------------------------------------------------------------------
// SPEF writer
// ---------------------------------------------------------------------------

TEST(SpefWriter, ReadsBackToTheSameModel)
{
    std::vector<NetModel> models = model_nets(placed(), ohms_per_um());
    fs::path folder = fresh_folder("net_spef");
    const std::string path = (folder / "model.spef").string();
    write_file(path, spef_text(models, placed().design));

    spef::Spef written = spef::read_spef(path);
    EXPECT_DOUBLE_EQ(written.farads_per_unit, 1e-15);
    EXPECT_DOUBLE_EQ(written.ohms_per_unit, 1.0);
    ASSERT_EQ(written.nets.size(), models.size());
    for (size_t n = 0; n < models.size(); ++n) {
        const spef::Net& net = written.nets[n];
        double farads = 0.0;
        for (const spef::Capacitor& capacitor : net.capacitors)
            farads += capacitor.farads;
        EXPECT_TRUE(near(net.total, farads, 1e-8)) << net.name;
        EXPECT_TRUE(near(net.total, models[n].total_farads(), 1e-8)) << net.name;

        // the pi chains are branches already, so a second model is the same
        NetModel again = model_net(net, ohms_per_um());
        EXPECT_EQ(again.nodes.size(), models[n].nodes.size()) << net.name;
        EXPECT_EQ(again.resistors.size(), models[n].resistors.size()) << net.name;
        EXPECT_TRUE(near(again.total_ohms(), models[n].total_ohms(), 1e-8)) << net.name;
    }
    EXPECT_TRUE(contains(error_of([&] { spef_text({models[0], models[0]}, "x"); }), "modelled twice"));
    fs::remove_all(folder);
}

TEST(SpefWriter, OpenStaReadsTheModelOfNetAZero)
{
    // a[0] has a branch of 19 um, so the model is not the placement's shape
    std::vector<NetModel> models = model_nets(placed(), ohms_per_um());
    const std::string net = "a[0]";
    const NetModel& model = *std::find_if(models.begin(), models.end(),
                                          [&](const NetModel& held) { return held.net == net; });
    int segments = 0;
    for (const Branch& branch : model.branches)
        segments += branch.segments();
    EXPECT_GT(segments, static_cast<int>(model.branches.size()));

    fs::path folder = fresh_folder("net_sta");
    write_file((folder / "model.spef").string(), spef_text(models, placed().design));
    write_file((folder / "net.tcl").string(),
               "read_liberty " + kFunctions + "\nread_verilog " + kPlace + "placed_typ.v\nlink_design " +
                   placed().design + "\nread_sdc " + kSource + "/designs/path_design.sdc\nread_spef model.spef\n" +
                   "report_net -digits 6 {" + net + "}\n");
    Outcome outcome = run_in(folder, "timeout 60 sta -no_init -exit net.tcl");
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    EXPECT_TRUE(place::warnings_of(outcome.output).empty()) << outcome.output;

    // (a) written total, (b) sum of the model's elements, (c) OpenSTA, in pF
    double written = spef::read_spef((folder / "model.spef").string()).net(net).total * 1e12;
    double elements = model.total_farads() * 1e12;
    place::WireCapacitance wire = place::read_wire_capacitance(outcome.output, "report_net");
    EXPECT_EQ(place::net_mismatch(written, elements, wire), "") << outcome.output;
    EXPECT_TRUE(near(written, placed().net(net).total * 1e12, place::kSpefRounding));
    fs::remove_all(folder);
}
