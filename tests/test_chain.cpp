// ---------------------------------------------------------------------------
// test_chain.cpp  calibration chains and their whole-chain runs
// ---------------------------------------------------------------------------
#include "calibrate/chain_run.hpp"
#include "calibrate/net_shape.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "direct.hpp"
#include "chains.hpp"
#include "helpers.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <functional>
#include <regex>
#include <sstream>
#include <unistd.h>

using namespace dapath;
using namespace dapath::calibrate;
using namespace dapath::spice;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::named;
using dapath::test_helpers::typical;

namespace fs = std::filesystem;

namespace {

const std::string kCases = test_helpers::test_folder() + "/cases/calibration";

std::string faulty(const std::string& name) { return kCases + "/faulty/" + name + ".toml"; }
std::string lef_case(const std::string& name) { return kCases + "/lef/" + name + ".lef"; }

std::string run_folder(const std::string& name)
{
    std::string dir = (fs::temp_directory_path() / ("dapath_chain_" + name + "_" + std::to_string(getpid()))).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// A real session in a fresh folder, removed afterwards whatever the outcome
ChainResult simulate(const Chain& chain, const ChainCorner& corner, const std::string& name)
{
    std::string dir = run_folder(name);
    ChainResult result;
    try {
        spice::Session session(dir, prepare_chain_run(dir, chain));
        result = run_chain(chain, corner, session);
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);
    return result;
}

// Passes every command to a real session and rewrites its result lines.
class Tampered : public spice::Simulator {
public:
    Tampered(spice::Simulator& inner, std::function<void(std::string&)> change)
        : inner_(inner), change_(std::move(change))
    {
    }

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        std::vector<std::string> lines = inner_.run(commands);
        for (auto& line : lines)
            change_(line);
        return lines;
    }

    int transients() const override { return inner_.transients(); }

private:
    spice::Simulator& inner_;
    std::function<void(std::string&)> change_;
};

// Counts what it is asked, and answers nothing.
class Silent : public spice::Simulator {
public:
    std::vector<std::string> run(const std::vector<std::string>&) override
    {
        ++calls;
        return {};
    }
    int transients() const override { return 0; }
    int calls = 0;
};

std::string tampered_failure(const Chain& chain, const ChainCorner& corner, const std::string& name,
                             const std::function<void(std::string&)>& change)
{
    std::string dir = run_folder(name);
    std::string message;
    {
        spice::Session session(dir, prepare_chain_run(dir, chain));
        Tampered tampered(session, change);
        message = error_of([&] { run_chain(chain, corner, tampered); });
    }
    fs::remove_all(dir);
    return message;
}

}  // namespace

// ---------------------------------------------------------------------------
// descriptions
// ---------------------------------------------------------------------------

TEST(ChainDescriptions, CalibrationSetReads)
{
    std::vector<Chain> chains = read_chains(kCases);
    ASSERT_EQ(chains.size(), 4u);
    EXPECT_EQ(chains[0].name, "chain_fanout");
    EXPECT_EQ(chains[1].name, "chain_heavy");
    EXPECT_EQ(chains[2].name, "chain_metal2");
    EXPECT_EQ(chains[3].name, "chain_seven");

    const Chain& seven = named(chains, "chain_seven");
    ASSERT_EQ(seven.stages.size(), 7u);
    EXPECT_DOUBLE_EQ(seven.source_slew, 0.0966e-9);
    const char* cells[] = {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_1", "sg13g2_nand2_1",
                           "sg13g2_inv_1", "sg13g2_buf_8",   "sg13g2_inv_1"};
    for (size_t k = 0; k < 7; ++k) {
        EXPECT_EQ(seven.stages[k].cell, cells[k]);
        EXPECT_DOUBLE_EQ(seven.stages[k].net.capacitance, 2e-15);
    }
    EXPECT_EQ(seven.stages[1].sides, (std::map<std::string, bool>{{"B", true}}));
    ASSERT_EQ(seven.stages[2].fanout.size(), 1u);
    EXPECT_EQ(seven.stages[2].fanout[0].cell, "sg13g2_inv_1");
    EXPECT_EQ(seven.stages[5].output, "X");

    const Chain& fanout = named(chains, "chain_fanout");
    EXPECT_EQ(fanout.stages[0].fanout.size(), 3u);
    EXPECT_EQ(fanout.stages[2].fanout.size(), 2u);
    EXPECT_EQ(fanout.stages[2].fanout[1].sides, (std::map<std::string, bool>{{"A", true}}));

    const Chain& metal2 = named(chains, "chain_metal2");
    const Net& route = metal2.stages[0].net;
    ASSERT_TRUE(route.route.has_value());
    EXPECT_EQ(route.route_layer, "Metal2");
    EXPECT_DOUBLE_EQ(route.route_um, 50.0);
    EXPECT_DOUBLE_EQ(route.capacitance, 50.0 * route.route->farads_per_um());
    EXPECT_TRUE(contains(route.origin, "sg13g2_tech.lef:")) << route.origin;

    EXPECT_TRUE(named(chains, "chain_heavy").stages[0].net.top_load_index);
}

TEST(ChainDescriptions, FaultyFilesFailNamingKeyAndFile)
{
    const std::pair<const char*, const char*> cases[] = {
        {"missing_output", "output is missing"},
        {"nokit_cell", "sg13g2_nokit_1"},
        {"empty_stages", "stage is an empty list"},
        {"garbled_number", "garbled_number.toml:10"},
        {"text_number", "net_ff must be a number"},
        {"unknown_key", "unknown key wire"},
        {"zero_net", "net_ff must be above 0"},
        {"two_nets", "exactly one of"},
        {"side_level_two", "sides.B must be 0 or 1"},
        {"missing_pin", "has no pin B"},
        {"empty_fanout", "fanout is an empty list"},
        {"top_load_false", "must be true"},
    };
    for (const auto& [name, part] : cases) {
        std::string message = error_of([&] { read_chain(faulty(name)); });
        EXPECT_TRUE(contains(message, part)) << name << ": " << message;
        EXPECT_TRUE(contains(message, std::string(name) + ".toml")) << name << ": " << message;
    }
}

TEST(ChainDescriptions, MissingFileAndFolderFail)
{
    EXPECT_THROW(read_chain(faulty("no_such_chain")), Error);
    EXPECT_THROW(read_chains(kCases + "/no_such_folder"), Error);
    EXPECT_THROW(read_chains(kCases + "/lef"), Error);  // holds no description
    EXPECT_THROW(read_chains(kCases + "/faulty"), Error);
}

// ---------------------------------------------------------------------------
// technology LEF
// ---------------------------------------------------------------------------

namespace {

// value and line of the first line in the Metal2 block that matches
std::pair<double, int> search_metal2(const std::string& text, const std::regex& pattern)
{
    std::istringstream in(text);
    std::string line;
    int number = 0;
    bool inside = false;
    while (std::getline(in, line)) {
        ++number;
        if (line == "LAYER Metal2")
            inside = true;
        else if (line == "END Metal2")
            break;
        std::smatch match;
        if (inside && std::regex_match(line, match, pattern))
            return {std::stod(match[1].str()), number};
    }
    return {0.0, 0};
}

}  // namespace

TEST(LayerCapacitance, Metal2OfTheKitFollowsTheLefArithmetic)
{
    // plain search of the kit LEF text, the layer's WIDTH being the row with
    // one number before its ";"
    std::string text = read_file(kit::tech_lef());
    auto [area, area_line] = search_metal2(text, std::regex(R"(\s*CAPACITANCE\s+CPERSQDIST\s+(\S+)\s*;\s*)"));
    auto [width, width_line] = search_metal2(text, std::regex(R"(\s*WIDTH\s+(\S+)\s*;\s*)"));
    auto [edge, edge_line] = search_metal2(text, std::regex(R"(\s*EDGECAPACITANCE\s+(\S+)\s*;\s*)"));
    ASSERT_GT(area_line, 0);
    ASSERT_GT(width_line, 0);
    ASSERT_GT(edge_line, 0);

    LayerCapacitance metal2 = read_layer_capacitance(kit::tech_lef(), "Metal2");
    const double picofarads_per_um = area * width + 2 * edge;
    EXPECT_NEAR(metal2.farads_per_um(), picofarads_per_um * 1e-12, 1e-9 * picofarads_per_um * 1e-12);
    EXPECT_EQ(metal2.area.where.line, area_line);
    EXPECT_EQ(metal2.width.where.line, width_line);
    EXPECT_EQ(metal2.edge.where.line, edge_line);
    EXPECT_EQ(metal2.area.where.file, kit::tech_lef());

    // the same sum from the other attribute, or with the edge counted once,
    // lies far away
    EXPECT_GT(std::fabs(metal2.farads_per_um() - (area * width + edge) * 1e-12), 0.3 * metal2.farads_per_um());
    std::printf("Metal2: %.6g fF/um = %g x %g + 2 x %g pF (%s lines %d, %d, %d)\n", metal2.farads_per_um() * 1e15,
                area, width, edge, kit::tech_lef().c_str(), area_line, width_line, edge_line);
}

TEST(LayerCapacitance, TrapsOfTheLefAreNotTaken)
{
    LayerCapacitance metal2 = read_layer_capacitance(lef_case("traps"), "Metal2");
    EXPECT_DOUBLE_EQ(metal2.width.value, 0.30);
    EXPECT_DOUBLE_EQ(metal2.area.value, 2.00e-05);
    EXPECT_DOUBLE_EQ(metal2.edge.value, 5.00e-05);
    EXPECT_EQ(metal2.width.where.line, 38);
    EXPECT_EQ(metal2.area.where.line, 43);
    EXPECT_EQ(metal2.edge.where.line, 44);
    EXPECT_EQ(metal2.where.line, 29);
    EXPECT_NEAR(metal2.farads_per_um(), (2.00e-05 * 0.30 + 2 * 5.00e-05) * 1e-12, 1e-30);

    // the layer before it keeps its own values
    LayerCapacitance metal1 = read_layer_capacitance(lef_case("traps"), "Metal1");
    EXPECT_DOUBLE_EQ(metal1.width.value, 0.16);
}

TEST(LayerCapacitance, MissingGarbledOrWrongLayersFail)
{
    std::string missing = error_of([] { read_layer_capacitance(lef_case("missing_edge"), "Metal2"); });
    EXPECT_TRUE(contains(missing, "no EDGECAPACITANCE")) << missing;
    EXPECT_TRUE(contains(missing, "layer Metal2")) << missing;
    EXPECT_TRUE(contains(missing, "missing_edge.lef:5")) << missing;

    std::string garbled = error_of([] { read_layer_capacitance(lef_case("garbled_edge"), "Metal2"); });
    EXPECT_TRUE(contains(garbled, "garbled_edge.lef:9")) << garbled;
    EXPECT_TRUE(contains(garbled, "layer Metal2")) << garbled;
    EXPECT_TRUE(contains(garbled, "4.47E-0.5")) << garbled;

    std::string cut = error_of([] { read_layer_capacitance(lef_case("traps"), "Via1"); });
    EXPECT_TRUE(contains(cut, "not a routing layer")) << cut;

    std::string absent = error_of([] { read_layer_capacitance(lef_case("traps"), "Metal9"); });
    EXPECT_TRUE(contains(absent, "no LAYER Metal9")) << absent;

    EXPECT_THROW(read_layer_capacitance(lef_case("no_such_file"), "Metal2"), Error);
}

// ---------------------------------------------------------------------------
// corner data and checks before a run
// ---------------------------------------------------------------------------

TEST(ChainCorner, TypicalHeaderAndTopLoad)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    EXPECT_DOUBLE_EQ(corner.setup.conditions.vdd, 1.2);
    EXPECT_DOUBLE_EQ(corner.setup.conditions.temperature, 25);
    EXPECT_DOUBLE_EQ(corner.setup.thresholds.input_rise, 0.5);
    EXPECT_DOUBLE_EQ(corner.setup.thresholds.slew_upper_fall, 0.8);
    const KitAxes& inverter = corner.cells.at("sg13g2_inv_1").arcs.at("A>Y");
    EXPECT_DOUBLE_EQ(inverter.loads.back(), 0.3e-12);
    EXPECT_EQ(corner.cells.at("sg13g2_buf_8").outputs, std::vector<std::string>{"X"});
}

TEST(ChainCorner, DescriptionsTheKitRefusesFailBeforeAnySimulation)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    const Chain& seven = named(chains, "chain_seven");

    auto refusal = [&](const Chain& chain) {
        Silent silent;
        std::string message = error_of([&] { run_chain(chain, corner, silent); });
        EXPECT_EQ(silent.calls, 0) << message;
        return message;
    };

    Chain unlevelled = seven;
    unlevelled.stages[1].sides.clear();
    EXPECT_TRUE(contains(refusal(unlevelled), "input B of sg13g2_nand2_1 has no level"));

    Chain blocked = seven;
    blocked.stages[1].sides["B"] = false;
    EXPECT_TRUE(contains(refusal(blocked), "does not switch"));

    Chain off_index = seven;
    off_index.source_slew = 0.0576e-9;
    EXPECT_TRUE(contains(refusal(off_index), "not an index value"));

    Chain fanout_open = named(chains, "chain_fanout");
    fanout_open.stages[2].fanout[1].sides.clear();
    EXPECT_TRUE(contains(refusal(fanout_open), "fanout 2: input A of sg13g2_nand2_1 has no level"));

    Chain wrong_output = seven;
    wrong_output.stages[0].output = "A";
    wrong_output.stages[0].input = "Y";
    EXPECT_TRUE(contains(refusal(wrong_output), "is not an output"));
}

TEST(ChainCorner, MissingCellsUnitsOrFileFail)
{
    std::vector<Chain> chains = read_chains(kCases);
    const spice::ModelSection section = spice::read_model_sections(kit::corner_models()).at("mos_tt");
    auto failure = [&](const std::string& file) {
        return error_of([&] { chain_corner(kCases + "/liberty/" + file, "typ_1p20V_25C", section, chains); });
    };
    EXPECT_TRUE(contains(failure("no_cells.lib"), "no cell sg13g2_")) << failure("no_cells.lib");
    EXPECT_NE(failure("no_such.lib"), "no error");

    // the kit's own Liberty with its time unit changed
    std::string text = read_file(kit::liberty("typ_1p20V_25C"));
    const std::string unit = "time_unit : \"1ns\"";
    ASSERT_NE(text.find(unit), std::string::npos);
    text.replace(text.find(unit), unit.size(), "time_unit : \"1ps\"");
    std::string dir = run_folder("time_unit");
    write_file(dir + "/time_in_ps.lib", text);
    std::string message = error_of([&] { chain_corner(dir + "/time_in_ps.lib", "typ_1p20V_25C", section, chains); });
    fs::remove_all(dir);
    EXPECT_TRUE(contains(message, "time_unit must be 1ns")) << message;
}

TEST(ChainCorner, TopLoadIndexIsTheGreatestInEitherOrder)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& heavy = named(chains, "chain_heavy");
    ChainCorner corner = typical(chains);
    EXPECT_DOUBLE_EQ(stage_loads(heavy, corner)[0].net_capacitance, 0.3e-12);
    EXPECT_DOUBLE_EQ(stage_loads(heavy, corner)[1].net_capacitance, 2e-15);

    auto& loads = corner.cells.at("sg13g2_inv_1").arcs.at("A>Y").loads;
    loads = {0.001e-12, 0.5e-12, 0.3e-12};
    EXPECT_DOUBLE_EQ(stage_loads(heavy, corner)[0].net_capacitance, 0.5e-12);
    loads = {0.3e-12, 0.5e-12, 0.001e-12};
    EXPECT_DOUBLE_EQ(stage_loads(heavy, corner)[0].net_capacitance, 0.5e-12);
    loads.clear();
    EXPECT_THROW(stage_loads(heavy, corner), Error);
}

TEST(ChainCorner, SourceSlewMustMatchAKitIndexValue)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    Chain chain = named(chains, "chain_metal2");
    chain.source_slew = 0.0966e-9 * (1 + 0.5e-6);
    EXPECT_NO_THROW(stage_loads(chain, corner));
    chain.source_slew = 0.0966e-9 * (1 + 2e-6);
    EXPECT_THROW(stage_loads(chain, corner), Error);
    chain.source_slew = 0.0966e-9 * (1 - 2e-6);
    EXPECT_THROW(stage_loads(chain, corner), Error);
}

// ---------------------------------------------------------------------------
// windows
// ---------------------------------------------------------------------------

TEST(ChainStep, WindowEndsFourTransitionsAfterTheLatestCrossing)
{
    characterise::Thresholds thresholds;  // 20 to 80%, so a transition is slew / 0.6
    const std::pair<double, double> early{100e-12, 30e-12}, late{400e-12, 60e-12};
    EXPECT_NEAR(edge_window({early, late}, 10e-12, thresholds), 800e-12, 1e-18);
    EXPECT_NEAR(edge_window({late, early}, 10e-12, thresholds), 800e-12, 1e-18);

    // a slow edge that crosses first can still end last
    const std::pair<double, double> slow{100e-12, 300e-12};
    EXPECT_NEAR(edge_window({slow, late}, 10e-12, thresholds), 2100e-12, 1e-18);
    EXPECT_NEAR(edge_window({late, slow}, 10e-12, thresholds), 2100e-12, 1e-18);

    // never shorter than five source ramps
    EXPECT_NEAR(edge_window({early}, 200e-12, thresholds), 1000e-12, 1e-18);
}

TEST(ChainDeck, RendersEveryInstanceWithKitPortOrder)
{
    std::vector<Chain> chains = read_chains(kCases);
    std::string deck = chain_deck(named(chains, "chain_seven"));
    EXPECT_EQ(deck.rfind("* dapath chain deck: chain_seven\n", 0), 0u);
    EXPECT_TRUE(contains(deck, "X0      n0 src VDD 0 sg13g2_inv_1"));
    EXPECT_TRUE(contains(deck, "X2      n2 n1 VDD VDD 0 sg13g2_nand2_1"));
    EXPECT_TRUE(contains(deck, "X6      n6 n5 VDD 0 sg13g2_buf_8"));
    EXPECT_TRUE(contains(deck, "XF3_1   xf3_1_Y n3 VDD 0 sg13g2_inv_1"));
    EXPECT_TRUE(contains(deck, "XEND    xend_Y n7 VDD 0 sg13g2_inv_1"));
    EXPECT_TRUE(contains(deck, "CN7     n7 0 2e-15"));
    EXPECT_FALSE(contains(deck, "{{"));
}

// ---------------------------------------------------------------------------
// whole-chain runs in ngspice
// ---------------------------------------------------------------------------

TEST(ChainRun, SevenStagesAtTypical)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    ChainResult result = simulate(seven, corner, "seven");
    ASSERT_EQ(result.stages.size(), 7u);
    EXPECT_LE(result.max_step, 0.0966e-9 / 10);
    std::printf("%d runs, step %.4g ps, windows %.4g and %.4g ns\n", result.passes, result.max_step * 1e12,
                result.windows[0] * 1e9, result.windows[1] * 1e9);

    std::printf("%-5s %-15s %-5s %10s %10s %10s\n", "stage", "cell", "input", "delay ps", "in slew", "out slew");
    const double vdd = corner.setup.conditions.vdd;
    for (size_t k = 0; k < result.stages.size(); ++k) {
        const StageResult& stage = result.stages[k];
        const bool inverting = stage.cell != "sg13g2_buf_8";
        EXPECT_EQ(stage.inverting, inverting) << k;
        for (int edge = 0; edge < 2; ++edge) {
            const StageEdge& timing = stage.edges[edge];
            EXPECT_EQ(timing.input_rises, edge == 0);
            EXPECT_GT(timing.delay, 0) << "stage " << k + 1;
            EXPECT_GT(timing.input_slew, 0);
            EXPECT_GT(timing.output_slew, 0);
            EXPECT_LE(result.max_step, std::min(timing.input_slew, timing.output_slew) / 10);

            // measured final levels: an inverting stage turns a rising input
            // into a falling output
            const bool output_high = timing.output_final > 0.5 * vdd;
            EXPECT_EQ(output_high, inverting ? !timing.input_rises : timing.input_rises) << "stage " << k + 1;
            EXPECT_NEAR(timing.output_final, output_high ? vdd : 0.0, 0.02 * vdd);
            EXPECT_NEAR(timing.input_final, timing.input_rises ? vdd : 0.0, 0.02 * vdd);
            std::printf("%-5zu %-15s %-5s %10.3f %10.3f %10.3f\n", k + 1, stage.cell.c_str(),
                        timing.input_rises ? "rise" : "fall", timing.delay * 1e12, timing.input_slew * 1e12,
                        timing.output_slew * 1e12);
        }
        // the load: wire and pins, the next stage first
        EXPECT_DOUBLE_EQ(stage.load.net_capacitance, 2e-15);
        ASSERT_FALSE(stage.load.pins.empty());
        if (k + 1 < result.stages.size()) {
            EXPECT_EQ(stage.load.pins[0], result.stages[k + 1].cell + "/A");
        }
    }
    EXPECT_EQ(result.stages[2].load.pins, (std::vector<std::string>{"sg13g2_nand2_1/A", "sg13g2_inv_1/A"}));
    EXPECT_EQ(result.stages[6].load.pins, (std::vector<std::string>{"sg13g2_inv_1/A"}));

    // a stage's output is the next stage's input
    for (size_t k = 0; k + 1 < result.stages.size(); ++k)
        for (int edge = 0; edge < 2; ++edge) {
            const StageEdge& here = result.stages[k].edges[edge];
            const StageEdge& next = result.stages[k + 1].edges[here.output_rises ? 0 : 1];
            EXPECT_DOUBLE_EQ(here.output_slew, next.input_slew);
        }

    // stage delays add up to the arrival difference and to the path
    // measured apart
    for (int source = 0; source < 2; ++source) {
        double sum = 0;
        const StageEdge* first = nullptr;
        const StageEdge* last = nullptr;
        for (const auto& stage : result.stages)
            for (const auto& timing : stage.edges)
                if (timing.source_edge == source) {
                    sum += timing.delay;
                    first = first ? first : &timing;
                    last = &timing;
                }
        ASSERT_TRUE(first && last);
        EXPECT_NEAR(sum, last->output_arrival - first->input_arrival, 0.1e-12) << "source edge " << source;
        EXPECT_NEAR(sum, result.path_delay[source], 0.1e-12) << "source edge " << source;
        std::printf("source %s: stage sum %.3f ps, path %.3f ps\n", source == 0 ? "rise" : "fall", sum * 1e12,
                    result.path_delay[source] * 1e12);
    }
}

TEST(ChainRun, FirstStageAgreesWithADirectSubChainDeck)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    ChainResult result = simulate(seven, corner, "first_stage");

    // Second simulation: the driver and the first stage with the same net
    // (2 fF and the nand2_1 A pin, whose own output carries 2 fF and an
    // inv_1), loaded with the section and temperature directly.
    auto ports = spice::read_subckt_ports(kit::cell_netlist());
    ASSERT_EQ(ports.at("sg13g2_inv_1"), (std::vector<std::string>{"Y", "A", "VDD", "VSS"}));
    ASSERT_EQ(ports.at("sg13g2_nand2_1"), (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
    const double vdd = 1.2, ramp = 0.0966e-9 / 0.6;
    const double rise_start = 10e-12, fall_start = 1e-9, stop = 2e-9, step = 0.1e-12;
    std::string deck = fmt::format(
        "* second simulation: sg13g2_inv_1 driver and first stage of chain_seven\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp 25\n"
        "VDD VDD 0 {vdd}\n"
        "VIN src 0 pwl(0 0 {t0:.6e} 0 {t1:.6e} {vdd} {t2:.6e} {vdd} {t3:.6e} 0)\n"
        "X0 n0 src VDD 0 sg13g2_inv_1\n"
        "X1 n1 n0 VDD 0 sg13g2_inv_1\n"
        "C1 n1 0 2e-15\n"
        "X2 n2 n1 VDD VDD 0 sg13g2_nand2_1\n"
        "C2 n2 0 2e-15\n"
        "X3 n3 n2 VDD 0 sg13g2_inv_1\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "meas tran dr trig v(n0) val={half} rise=1 targ v(n1) val={half} fall=1\n"
        "meas tran df trig v(n0) val={half} fall=1 targ v(n1) val={half} rise=1\n"
        "echo @@D $&dr $&df\n"
        ".endc\n"
        ".end\n",
        fmt::arg("vdd", vdd), fmt::arg("half", 0.5 * vdd), fmt::arg("t0", rise_start),
        fmt::arg("t1", rise_start + ramp), fmt::arg("t2", fall_start), fmt::arg("t3", fall_start + ramp),
        fmt::arg("step", step), fmt::arg("stop", stop));
    std::vector<double> direct = direct::run_deck("chain_first_stage", deck, 2);

    const StageResult& first = result.stages[0];
    for (int edge = 0; edge < 2; ++edge) {
        const double chain_delay = first.edges[edge].delay;
        const double bound = std::max(0.01 * std::fabs(direct[edge]), 0.5e-12);
        EXPECT_NEAR(chain_delay, direct[edge], bound) << (edge == 0 ? "input rising" : "input falling");
        std::printf("first stage, input %s: chain %.3f ps, direct %.3f ps\n", edge == 0 ? "rise" : "fall",
                    chain_delay * 1e12, direct[edge] * 1e12);
    }
}

TEST(ChainRun, HeavyAndRoutedNetsRunAtTypical)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);

    ChainResult heavy = simulate(named(chains, "chain_heavy"), corner, "heavy");
    EXPECT_DOUBLE_EQ(heavy.stages[0].load.net_capacitance, 0.3e-12);
    for (const auto& timing : heavy.stages[0].edges) {
        EXPECT_GT(timing.delay, 0);
        EXPECT_GT(timing.output_slew, 0.5e-9);
    }

    ChainResult metal2 = simulate(named(chains, "chain_metal2"), corner, "metal2");
    const Net& route = named(chains, "chain_metal2").stages[0].net;
    EXPECT_DOUBLE_EQ(metal2.stages[0].load.net_capacitance, route.capacitance);
    EXPECT_EQ(metal2.stages[0].load.pins, std::vector<std::string>{"sg13g2_inv_1/A"});
    for (const auto& stage : metal2.stages)
        for (const auto& timing : stage.edges)
            EXPECT_GT(timing.delay, 0);
}

TEST(ChainRun, MissingGarbledOrOffCornerLinesFail)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& chain = named(chains, "chain_metal2");
    ChainCorner corner = typical(chains);

    // the last value of one stage line dropped, as a failed meas leaves it
    std::string dropped = tampered_failure(chain, corner, "dropped", [](std::string& line) {
        if (line.rfind("@@C ", 0) == 0 && contains(line, "/s2/source_fall"))
            line = line.substr(0, line.rfind(' '));
    });
    EXPECT_TRUE(contains(dropped, "a measurement failed")) << dropped;

    std::string garbled = tampered_failure(chain, corner, "garbled", [](std::string& line) {
        if (line.rfind("@@K ", 0) == 0)
            line += "x";
    });
    EXPECT_TRUE(contains(garbled, "non-numeric")) << garbled;

    std::string lost = tampered_failure(chain, corner, "lost", [](std::string& line) {
        if (line.rfind("@@K ", 0) == 0 && contains(line, "source_rise"))
            line.clear();
    });
    EXPECT_TRUE(contains(lost, "no result line")) << lost;

    // v(VDD) off the corner's supply
    std::string supply = tampered_failure(chain, corner, "supply", [](std::string& line) {
        if (line.rfind("@@C ", 0) != 0)
            return;
        std::istringstream words(line);
        std::vector<std::string> parts;
        std::string word;
        while (words >> word)
            parts.push_back(word);
        parts[parts.size() - 2] = "1.08";
        line.clear();
        for (const auto& part : parts)
            line += (line.empty() ? "" : " ") + part;
    });
    EXPECT_TRUE(contains(supply, "supply")) << supply;
}

TEST(ChainRun, NodeMustSettleWithinTwoPercent)
{
    // The input of the second stage of chain_metal2 ends at VDD under the
    // falling source. Its final level is moved to just inside and just past
    // 2% of the supply below it.
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& chain = named(chains, "chain_metal2");
    ChainCorner corner = typical(chains);
    auto final_level = [](double level) {
        return [level](std::string& line) {
            if (line.rfind("@@C ", 0) != 0 || !contains(line, "/s2/source_fall"))
                return;
            std::istringstream words(line);
            std::vector<std::string> parts;
            std::string word;
            while (words >> word)
                parts.push_back(word);
            parts.at(6) = fmt::format("{:.6e}", level);  // after "@@C", the tag and four values
            line.clear();
            for (const auto& part : parts)
                line += (line.empty() ? "" : " ") + part;
        };
    };

    std::string inside = tampered_failure(chain, corner, "settled", final_level(1.2 * (1 - 0.019)));
    EXPECT_EQ(inside, "no error");
    std::string past = tampered_failure(chain, corner, "unsettled", final_level(1.2 * (1 - 0.021)));
    EXPECT_TRUE(contains(past, "at the end of its window")) << past;
}

TEST(ChainRun, LostTemperatureIsRefused)
{
    // a switch without `option temp` leaves the deck at 27 C after reset
    std::vector<Chain> chains = read_chains(kCases);
    auto sections = spice::read_model_sections(kit::corner_models());
    ChainCorner corner = chain_corner("slow_1p08V_125C", sections.at("mos_ss"), chains);
    auto& commands = corner.setup.switch_commands;
    commands.erase(std::remove_if(commands.begin(), commands.end(),
                                  [](const std::string& line) { return line.rfind("option temp", 0) == 0; }),
                   commands.end());
    std::string message = error_of([&] { simulate(named(chains, "chain_metal2"), corner, "temperature"); });
    EXPECT_TRUE(contains(message, "temperature")) << message;
}

// ---------------------------------------------------------------------------
// captured nets
// ---------------------------------------------------------------------------

namespace {

// Rewrites the sample times of the capture so that every time point from
// `point` on moves by the same amount and the gap before it becomes `gap`
// steps of the final run.
class StretchedGap : public spice::Simulator {
public:
    StretchedGap(spice::Simulator& inner, size_t point, double gap) : inner_(inner), point_(point), gap_(gap) {}

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        for (const auto& command : commands)
            if (command.rfind("tran ", 0) == 0) {
                std::istringstream words(command.substr(5));
                words >> step_;
            }
        std::vector<std::string> lines = inner_.run(commands);
        std::string* whole = nullptr;
        std::string* rest = nullptr;
        for (auto& line : lines) {
            if (line.rfind("@@W ", 0) == 0 && contains(line, "/samples/th/0 "))
                whole = &line;
            if (line.rfind("@@W ", 0) == 0 && contains(line, "/samples/tl/0 "))
                rest = &line;
        }
        if (!whole || !rest)
            return lines;

        auto split = [](const std::string& line, std::string& head) {
            std::istringstream words(line);
            std::string word, tag;
            words >> head >> tag;
            head += " " + tag;
            std::vector<double> values;
            while (words >> word)
                values.push_back(std::stod(word));
            return values;
        };
        std::string whole_head, rest_head;
        std::vector<double> wholes = split(*whole, whole_head), rests = split(*rest, rest_head);
        std::vector<double> picoseconds;
        for (size_t i = 0; i < wholes.size(); ++i)
            picoseconds.push_back(wholes[i] + rests[i]);
        const double shift = gap_ * step_ * 1e12 - (picoseconds[point_] - picoseconds[point_ - 1]);
        for (size_t i = point_; i < picoseconds.size(); ++i)
            picoseconds[i] += shift;
        *whole = whole_head;
        *rest = rest_head;
        for (double time : picoseconds) {
            *whole += fmt::format(" {:.0f}", std::floor(time));
            *rest += fmt::format(" {:.15g}", time - std::floor(time));
        }
        return lines;
    }

    int transients() const override { return inner_.transients(); }

private:
    spice::Simulator& inner_;
    size_t point_;
    double gap_;
    double step_ = 0.0;
};

std::string stretched_failure(const Chain& chain, const ChainCorner& corner, const std::string& name, double gap)
{
    std::string dir = run_folder(name);
    std::string message;
    {
        spice::Session session(dir, prepare_chain_run(dir, chain));
        StretchedGap stretched(session, 100, gap);
        message = error_of([&] { run_chain(chain, corner, stretched); });
    }
    fs::remove_all(dir);
    return message;
}

bool is_sample_line(const std::string& line, const std::string& vector)
{
    return line.rfind("@@W ", 0) == 0 && contains(line, "/samples/" + vector + "/0 ");
}

}  // namespace

TEST(ChainCapture, OutputNetsOfTheFinalRunAtTypical)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    ChainResult result = simulate(named(chains, "chain_fanout"), corner, "capture");
    const double vdd = corner.setup.conditions.vdd;

    for (size_t k = 0; k < result.stages.size(); ++k)
        for (const StageEdge& timing : result.stages[k].edges) {
            const NetSamples& net = timing.output_net;
            ASSERT_GE(net.times.size(), 2u) << "stage " << k + 1;
            ASSERT_EQ(net.times.size(), net.volts.size());
            EXPECT_EQ(net.rises, timing.output_rises);
            EXPECT_GE(net.times.front(), 0.0);
            EXPECT_LE(net.times.back(), result.windows[timing.source_edge]);
            for (size_t i = 1; i < net.times.size(); ++i) {
                ASSERT_GT(net.times[i], net.times[i - 1]);
                ASSERT_LE(net.times[i] - net.times[i - 1], result.max_step * (1 + 1e-6));
            }

            // from one rail to the other, through the measured 50% arrival
            EXPECT_NEAR(net.volts.front(), net.rises ? 0.0 : vdd, 0.02 * vdd);
            EXPECT_NEAR(net.volts.back(), net.rises ? vdd : 0.0, 0.02 * vdd);
            size_t crossing = 1;
            while (crossing < net.volts.size() && (net.volts[crossing] > 0.5 * vdd) != net.rises)
                ++crossing;
            ASSERT_LT(crossing, net.volts.size());
            const double part = (0.5 * vdd - net.volts[crossing - 1]) / (net.volts[crossing] - net.volts[crossing - 1]);
            const double arrival = net.times[crossing - 1] + part * (net.times[crossing] - net.times[crossing - 1]);
            EXPECT_NEAR(arrival, timing.output_arrival, 0.05e-12) << "stage " << k + 1;
        }
}

TEST(ChainCapture, ShortGarbledOrLostSampleLinesFail)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& chain = named(chains, "chain_fanout");
    ChainCorner corner = typical(chains);

    std::string dropped = tampered_failure(chain, corner, "sample_dropped", [](std::string& line) {
        if (is_sample_line(line, "n1"))
            line = line.substr(0, line.rfind(' '));
    });
    EXPECT_TRUE(contains(dropped, "values on the sample line")) << dropped;

    // the last number cut after its exponent letter
    std::string cut = tampered_failure(chain, corner, "sample_cut", [](std::string& line) {
        if (is_sample_line(line, "tl"))
            line = line.substr(0, line.rfind(' ')) + " 1.5E";
    });
    EXPECT_TRUE(contains(cut, "non-numeric")) << cut;

    std::string garbled = tampered_failure(chain, corner, "sample_garbled", [](std::string& line) {
        if (is_sample_line(line, "n2"))
            line.replace(line.find(' ', line.find(' ') + 1), 1, " 0.6x ");
    });
    EXPECT_TRUE(contains(garbled, "non-numeric")) << garbled;

    std::string lost = tampered_failure(chain, corner, "sample_lost", [](std::string& line) {
        if (is_sample_line(line, "th"))
            line.clear();
    });
    EXPECT_TRUE(contains(lost, "no sample line")) << lost;

    // a count one above the vector's length asks ngspice for a slice that
    // it clips
    std::string counted = tampered_failure(chain, corner, "sample_count", [](std::string& line) {
        if (line.rfind("@@N ", 0) == 0)
            line = fmt::format("{} {}", line.substr(0, line.rfind(' ')), std::stoi(line.substr(line.rfind(' '))) + 1);
    });
    EXPECT_TRUE(contains(counted, "values on the sample line")) << counted;

    std::string fraction = tampered_failure(chain, corner, "sample_whole", [](std::string& line) {
        if (is_sample_line(line, "th"))
            line += ".5";
    });
    EXPECT_TRUE(contains(fraction, "has parts")) << fraction;
}

TEST(ChainCapture, SampleSpacingMustStayWithinTheStep)
{
    std::vector<Chain> chains = read_chains(kCases);
    const Chain& chain = named(chains, "chain_fanout");
    ChainCorner corner = typical(chains);

    EXPECT_EQ(stretched_failure(chain, corner, "gap_inside", 1 + 0.9e-3), "no error");
    std::string past = stretched_failure(chain, corner, "gap_past", 1 + 1.1e-3);
    EXPECT_TRUE(contains(past, "above the step")) << past;
    std::string backwards = stretched_failure(chain, corner, "gap_backwards", -0.1);
    EXPECT_TRUE(contains(backwards, "does not follow")) << backwards;
}

// ---------------------------------------------------------------------------
// net shapes
// ---------------------------------------------------------------------------

TEST(ChainShapes, SharesRunFromTheFirstToTheLastWithTheThresholds)
{
    const std::vector<double>& shares = calibration_shares();
    ASSERT_GE(shares.size(), 15u);
    EXPECT_DOUBLE_EQ(shares.front(), 0.001);
    EXPECT_DOUBLE_EQ(shares.back(), 0.995);
    for (size_t i = 1; i < shares.size(); ++i)
        EXPECT_GT(shares[i], shares[i - 1]);
    for (double threshold : {0.2, 0.5, 0.8})
        EXPECT_NE(std::find(shares.begin(), shares.end(), threshold), shares.end()) << threshold;
}

TEST(ChainShapes, FanoutOfFourAtTypical)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    const Thresholds& thresholds = corner.setup.thresholds;
    ChainResult result = simulate(named(chains, "chain_fanout"), corner, "fanout_shape");
    Shapes shapes = chain_shapes({result}, corner);
    const Shape& fanout = shapes.fanout_of_four;
    EXPECT_EQ(shapes.corner, "typ_1p20V_25C");
    EXPECT_EQ(fanout.edges, 2);

    EXPECT_NO_THROW(validate(fanout.waveform, thresholds));
    EXPECT_NEAR(time_at(fanout.waveform, 0.5), 0.0, 1e-9);
    EXPECT_NEAR(time_at(fanout.waveform, 0.8) - time_at(fanout.waveform, 0.2), 1.0, 1e-9);

    // the first stage's input rises under [0], so its output falls
    const StageResult& first = result.stages[0];
    const double vdd = corner.setup.conditions.vdd;
    Waveform fall = net_shape(first, 0, vdd, thresholds, calibration_shares());
    Waveform rise = net_shape(first, 1, vdd, thresholds, calibration_shares());
    ASSERT_EQ(fanout.waveform.times.size(), calibration_shares().size());
    std::printf("%-8s %10s %10s %10s\n", "share", "rise", "fall", "average");
    for (size_t i = 0; i < calibration_shares().size(); ++i) {
        const double low = std::min(rise.times[i], fall.times[i]), high = std::max(rise.times[i], fall.times[i]);
        EXPECT_GE(fanout.waveform.times[i], low - 1e-12) << calibration_shares()[i];
        EXPECT_LE(fanout.waveform.times[i], high + 1e-12) << calibration_shares()[i];
        std::printf("%-8g %10.5f %10.5f %10.5f\n", calibration_shares()[i], rise.times[i], fall.times[i],
                    fanout.waveform.times[i]);
    }
    const double widest =
        std::max(largest_difference(rise, fanout.waveform), largest_difference(fall, fanout.waveform));
    EXPECT_DOUBLE_EQ(fanout.largest_difference, widest);
    EXPECT_GT(fanout.largest_difference, 0.0);
    std::printf("largest edge difference from the average: %.5f (%s)\n", fanout.largest_difference,
                fanout.widest_edge.c_str());
}

TEST(ChainShapes, OwnNetsOfTheCalibrationSetAtTypical)
{
    std::vector<Chain> chains = read_chains(kCases);
    ChainCorner corner = typical(chains);
    std::vector<ChainResult> results;
    for (const auto& chain : chains)
        results.push_back(simulate(chain, corner, "own_" + chain.name));
    Shapes shapes = chain_shapes(results, corner);
    const Shape& own = shapes.own_nets;
    size_t stages = 0;
    for (const auto& result : results)
        stages += result.stages.size();
    EXPECT_EQ(own.edges, int(2 * stages));
    EXPECT_NO_THROW(validate(own.waveform, corner.setup.thresholds));

    std::printf("%-8s %12s %12s\n", "share", "fanout-of-4", "own nets");
    for (size_t i = 0; i < calibration_shares().size(); ++i)
        std::printf("%-8g %12.5f %12.5f\n", calibration_shares()[i], shapes.fanout_of_four.waveform.times[i],
                    own.waveform.times[i]);
    std::printf("own nets over %zu stages: largest edge difference %.5f (%s)\n", stages, own.largest_difference,
                own.widest_edge.c_str());

    // each edge against the own-nets shape, and the share where it lies furthest
    const double vdd = corner.setup.conditions.vdd;
    for (const auto& result : results)
        for (size_t k = 0; k < result.stages.size(); ++k)
            for (int edge = 0; edge < 2; ++edge) {
                Waveform shape = net_shape(result.stages[k], edge, vdd, corner.setup.thresholds, calibration_shares());
                size_t widest = 0;
                for (size_t i = 0; i < shape.times.size(); ++i)
                    if (std::fabs(shape.times[i] - own.waveform.times[i]) >
                        std::fabs(shape.times[widest] - own.waveform.times[widest]))
                        widest = i;
                const bool rises = result.stages[k].edges[edge].output_net.rises;
                std::printf("%-13s stage %zu %-15s output %s: %.5f at share %g\n", result.chain.c_str(), k + 1,
                            result.stages[k].cell.c_str(), rises ? "rise" : "fall",
                            std::fabs(shape.times[widest] - own.waveform.times[widest]), shape.shares[widest]);
            }
}

namespace {

// A made-up output edge that covers the first half of its swing in r of its
// time and the second half in the rest. Normalised to 20/80 and 50, it
// lies at r (2s - 1) / 0.6 below share s = 0.5 and at (1 - r) (2s - 1) / 0.6
// above it, so shapes average as their values of r do.
NetSamples bent_edge(double r, bool rises, double vdd)
{
    const double start = 20e-12, length = 100e-12;
    NetSamples net;
    net.rises = rises;
    net.times = {0.0, start, start + r * length, start + length, start + 2 * length};
    for (double share : {0.0, 0.0, 0.5, 1.0, 1.0})
        net.volts.push_back(rises ? share * vdd : (1 - share) * vdd);
    return net;
}

double bent_time(double r, double share)
{
    return (2 * share - 1) / 0.6 * (share <= 0.5 ? r : 1 - r);
}

// an inverting stage whose output rises at r_rise and falls at r_fall
StageResult bent_stage(const std::string& cell, double r_rise, double r_fall, std::vector<std::string> pins)
{
    StageResult stage;
    stage.cell = cell;
    stage.input = "A";
    stage.output = "Y";
    stage.inverting = true;
    stage.load.pins = std::move(pins);
    stage.edges[0].input_rises = true;
    stage.edges[0].output_net = bent_edge(r_fall, false, 1.2);
    stage.edges[1].input_rises = false;
    stage.edges[1].output_rises = true;
    stage.edges[1].output_net = bent_edge(r_rise, true, 1.2);
    return stage;
}

ChainCorner standin_corner()
{
    ChainCorner corner;
    corner.setup.name = "typ_1p20V_25C";
    return corner;
}

const std::vector<std::string> kFourInverters(4, "sg13g2_inv_1/A");

// chain_fanout with one stage, rise at 0.3 and fall at 0.5
ChainResult standin_fanout()
{
    ChainResult result;
    result.chain = "chain_fanout";
    result.corner = "typ_1p20V_25C";
    result.stages.push_back(bent_stage("sg13g2_inv_1", 0.3, 0.5, kFourInverters));
    return result;
}

// three stages, rise at 0.5 and fall at 0.7, or the last one at `last_fall`
ChainResult standin_three(double last_fall = 0.7)
{
    ChainResult result;
    result.chain = "chain_three";
    result.corner = "typ_1p20V_25C";
    for (int k = 0; k < 3; ++k)
        result.stages.push_back(bent_stage("sg13g2_inv_1", 0.5, k == 2 ? last_fall : 0.7, {"sg13g2_inv_1/A"}));
    return result;
}

}  // namespace

TEST(ChainShapes, OwnNetsWeighEveryStageAlike)
{
    // Stage means are 0.4 for chain_fanout and 0.6 for each stage of
    // chain_three, so the mean over stages is (0.4 + 3 x 0.6) / 4 = 0.55.
    // A mean over chains would give 0.5.
    ChainCorner corner = standin_corner();
    for (const auto& results : {std::vector<ChainResult>{standin_fanout(), standin_three()},
                                std::vector<ChainResult>{standin_three(), standin_fanout()}}) {
        Shapes shapes = chain_shapes(results, corner);
        const Waveform& own = shapes.own_nets.waveform;
        EXPECT_NEAR(time_at(own, 0.2), -0.55, 1e-12);
        EXPECT_NEAR(time_at(own, 0.8), 0.45, 1e-12);
        EXPECT_NEAR(time_at(own, 0.001), -0.55 * 0.998 / 0.6, 1e-12);
        EXPECT_NEAR(time_at(own, 0.995), 0.45 * 0.99 / 0.6, 1e-12);
        for (size_t i = 0; i < own.shares.size(); ++i)
            EXPECT_NEAR(own.times[i], bent_time(0.55, own.shares[i]), 1e-12) << own.shares[i];
        EXPECT_EQ(shapes.own_nets.edges, 8);

        // the rise at 0.3 lies furthest from 0.55, by 0.25 at share 0.001
        EXPECT_NEAR(shapes.own_nets.largest_difference, 0.25 * 0.998 / 0.6, 1e-12);
        EXPECT_EQ(shapes.own_nets.widest_edge, "chain_fanout stage 1 output rise");

        // fanout-of-4 at 0.4, both edges 0.1 away
        for (size_t i = 0; i < own.shares.size(); ++i)
            EXPECT_NEAR(shapes.fanout_of_four.waveform.times[i], bent_time(0.4, own.shares[i]), 1e-12);
        EXPECT_NEAR(shapes.fanout_of_four.largest_difference, 0.1 * 0.998 / 0.6, 1e-12);
        EXPECT_EQ(shapes.fanout_of_four.edges, 2);
    }

    // With the last fall of chain_three at 0.95 the mean is 0.58125, and
    // that fall (0.36875 away) is wider than the rise at 0.3 (0.28125).
    for (const auto& results : {std::vector<ChainResult>{standin_fanout(), standin_three(0.95)},
                                std::vector<ChainResult>{standin_three(0.95), standin_fanout()}}) {
        Shapes shapes = chain_shapes(results, corner);
        EXPECT_NEAR(time_at(shapes.own_nets.waveform, 0.2), -0.58125, 1e-12);
        EXPECT_NEAR(shapes.own_nets.largest_difference, 0.36875 * 0.998 / 0.6, 1e-12);
        EXPECT_EQ(shapes.own_nets.widest_edge, "chain_three stage 3 output fall");
    }
}

TEST(ChainShapes, RefusedResultsAndNets)
{
    ChainCorner corner = standin_corner();
    auto refusal = [&](const std::vector<ChainResult>& results) {
        return error_of([&] { chain_shapes(results, corner); });
    };

    EXPECT_TRUE(contains(refusal({}), "no chain results"));
    EXPECT_TRUE(contains(refusal({standin_three()}), "no result of chain_fanout"));
    EXPECT_TRUE(contains(refusal({standin_fanout(), standin_fanout()}), "given twice"));

    ChainResult elsewhere = standin_three();
    elsewhere.corner = "slow_1p08V_125C";
    EXPECT_TRUE(contains(refusal({standin_fanout(), elsewhere}), "ran at slow_1p08V_125C"));

    ChainResult three_loads = standin_fanout();
    three_loads.stages[0].load.pins.pop_back();
    EXPECT_TRUE(contains(refusal({three_loads}), "driving four"));
    ChainResult nand_first = standin_fanout();
    nand_first.stages[0].cell = "sg13g2_nand2_1";
    EXPECT_TRUE(contains(refusal({nand_first}), "driving four"));

    ChainResult same_way = standin_fanout();
    same_way.stages[0].edges[0].output_net.rises = true;
    same_way.stages[0].edges[0].output_net.volts = same_way.stages[0].edges[1].output_net.volts;
    EXPECT_TRUE(contains(refusal({same_way}), "both output edges rise"));

    // a net that stops just short of the last share, and one with a sample
    // lost from its voltages
    ChainResult short_swing = standin_three();
    short_swing.stages[1].edges[1].output_net.volts.back() = 1.2 * 0.994;
    short_swing.stages[1].edges[1].output_net.volts[3] = 1.2 * 0.994;
    std::string swing = refusal({standin_fanout(), short_swing});
    EXPECT_TRUE(contains(swing, "chain_three stage 2")) << swing;
    EXPECT_TRUE(contains(swing, "never reaches share 0.995")) << swing;
    ChainResult reached = standin_three();
    reached.stages[1].edges[1].output_net.volts.back() = 1.2 * 0.996;
    reached.stages[1].edges[1].output_net.volts[3] = 1.2 * 0.996;
    EXPECT_EQ(refusal({standin_fanout(), reached}), "no error");

    ChainResult lost = standin_three();
    lost.stages[0].edges[0].output_net.volts.pop_back();
    EXPECT_TRUE(contains(refusal({standin_fanout(), lost}), "times and"));

    StageResult stage = standin_fanout().stages[0];
    EXPECT_TRUE(contains(error_of([&] { net_shape(stage, 2, 1.2, Thresholds{}, calibration_shares()); }),
                         "no input edge 2"));
    EXPECT_TRUE(contains(error_of([&] { net_shape(stage, -1, 1.2, Thresholds{}, calibration_shares()); }),
                         "no input edge -1"));
}
