// ---------------------------------------------------------------------------
// test_flop_spice.cpp  sg13g2_dfrbp_1 shards against plain ngspice decks
// ---------------------------------------------------------------------------
#include "characterise/constraint.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/sequential.hpp"
#include "characterise/shard.hpp"
#include "characterise/table.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "direct.hpp"
#include "liberty/library.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/session.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <unistd.h>

using namespace dapath;
using namespace dapath::characterise;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

constexpr double kVdd = 1.2;
const char* const kCell = "sg13g2_dfrbp_1";
const direct::Corner kTypical{"mos_tt", kVdd, 25};

ShardSpec flop_shard(const std::string& kind, const std::string& name)
{
    auto sections = spice::read_model_sections(kit::corner_models());
    CornerSetup corner;
    corner.name = "typ_1p20V_25C";
    corner.conditions = {kVdd, 25};
    corner.switch_commands = spice::corner_switch(sections.at("mos_tt"), kVdd, 25);

    ShardSpec spec;
    spec.name = name;
    spec.kind = kind;
    spec.cell = kCell;
    spec.ports = spice::read_subckt_ports(kit::cell_netlist()).at(kCell);
    spec.inputs = {"CLK", "D", "RESET_B"};
    spec.functions = {{"Q", "IQ"}, {"Q_N", "IQN"}};
    spec.corners = {corner};
    spec.seed = 7;
    spec.unseen_points = 5;
    spec.halving_every = 10;
    spec.input_run = "20261220T000000Z-test";
    spec.flop = FlopSpec{"CLK", "D", "RESET_B", "Q", "Q_N", 18.6e-12, 1e-15,
                         spice::read_subckt_nodes(kit::cell_netlist(), kCell)};
    return spec;
}

json run_real(const ShardSpec& spec)
{
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_flop_spice_{}_{}", spec.name, getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/shard.json", to_json(spec).dump());
    run_shard(dir);
    json result = json::parse(read_file(dir + "/result.json"));
    fs::remove_all(dir);
    return result.at("corners").at(0);
}

// Every table of a constraint shard's group searched at one point alone,
// as constraint_at() gives it, in ngspice
json run_point(const ShardSpec& spec, double slew, double related_slew)
{
    std::string dir =
        (fs::temp_directory_path() / fmt::format("dapath_flop_point_{}_{}", spec.name, getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/flop.sp", flop_deck(spec));
    spice::prepare_run_dir(dir);
    json corner;
    {
        spice::Session session(dir, "flop.sp");
        session.run(spec.corners.at(0).switch_commands);
        corner = constraint_at(spec, spec.corners.at(0), session, slew, related_slew);
    }
    fs::remove_all(dir);
    return corner;
}

// One constraint point at D or RESET_B slew 0.51636 ns and CLK slew 0.0186 ns
double found_constraint(const std::string& type, const std::string& pin)
{
    ShardSpec spec = flop_shard("constraint", type);
    spec.related = "CLK";
    spec.constraints = {{pin, "CLK", type, {{"rise_constraint", {0.51636e-9}, {0.0186e-9}}}}};
    json corner = run_point(spec, 0.51636e-9, 0.0186e-9);
    EXPECT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& point = corner.at("tables").at(0).at("points").at(0);
    if (!point.contains("value"))
        throw Error(type + ": no value found");
    return point.at("value").get<double>();
}

// ---------------------------------------------------------------------------
// plain decks
// ---------------------------------------------------------------------------

struct Capture {
    double q_end = 0;    // volts at the end
    double q_late = 0;   // volts 10% past the reference delay after the clock edge
    double delay = 0;    // CLK at 50% to Q at 50%, measured on the reference only
};

// A ramp from `from` to `to` whose 50% point is at `middle`, full ramp
// slew / 0.6, as the deck engine stretches the straight input.
std::string ramp(double from, double to, double middle, double slew)
{
    double full = slew / 0.6;
    return fmt::format("{:.6e} {} {:.6e} {}", middle - full / 2, from, middle + full / 2, to);
}

std::string kit_ports()
{
    auto subcircuits = spice::read_subckt_ports(kit::cell_netlist());
    std::string ports;
    for (const auto& port : subcircuits.at(kCell))
        ports += port + " ";
    return ports;
}

// sg13g2_dfrbp_1 with both outputs at 1 fF. Sources are pwl point lists
// after t = 0; the clock's last rising edge, 50% at `clock_at`, is the one
// that Q's delay counts from. Without a reference delay the run measures
// it, which needs Q to cross; with one it samples Q 10% past it instead.
Capture run_flop(const std::string& name, const std::string& clk, const std::string& d, const std::string& reset,
                 double clock_at, double stop, bool q_rises, double reference_delay)
{
    const double step = 0.5e-12, half = 0.5 * kVdd;
    const bool measure = reference_delay == 0;
    std::string deck = fmt::format(
        "* second simulation: {cell} {name}\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VCLK CLK 0 pwl(0 0 {clk})\n"
        "VD D 0 pwl(0 0 {d})\n"
        "VR RESET_B 0 pwl(0 0 {reset})\n"
        "X1 {ports}{cell}\n"
        "CQ Q 0 1f\n"
        "CQN Q_N 0 1f\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "meas tran qend find v(Q) at={end:.6e}\n"
        "meas tran qlate find v(Q) at={late:.6e}\n"
        "{crossing}"
        "echo @@D $&qend $&qlate{echo}\n"
        ".endc\n"
        ".end\n",
        fmt::arg("cell", kCell), fmt::arg("name", name), fmt::arg("section", kTypical.section),
        fmt::arg("temperature", kTypical.temperature), fmt::arg("vdd", kVdd), fmt::arg("clk", clk),
        fmt::arg("d", d), fmt::arg("reset", reset), fmt::arg("ports", kit_ports()), fmt::arg("step", step),
        fmt::arg("stop", stop), fmt::arg("end", stop - step),
        fmt::arg("late", clock_at + (measure ? 0.0 : 1.1 * reference_delay)),
        fmt::arg("crossing", measure ? fmt::format("meas tran tq when v(Q)={} {}=1 td={:.6e}\n", half,
                                                   q_rises ? "rise" : "fall", clock_at - 0.2e-9)
                                     : std::string()),
        fmt::arg("echo", measure ? " $&tq" : ""));
    std::vector<double> values = direct::run_deck(name, deck, measure ? 3 : 2);
    return {values[0], values[1], measure ? values[2] - clock_at : reference_delay};
}

constexpr double kSlow = 0.51636e-9;  // constrained pin
constexpr double kFast = 0.0186e-9;   // clock
constexpr double kClock = 3e-9;       // 50% of the decisive clock edge
constexpr double kStop = 5e-9;

// D rising with its 50% point `lead` before the clock's
Capture setup_rise(double lead, double reference_delay = 0)
{
    std::string clk = ramp(0, kVdd, kClock, kFast);
    std::string d = ramp(0, kVdd, kClock - lead, kSlow);
    std::string reset = ramp(0, kVdd, 0.2e-9, kFast);
    return run_flop(fmt::format("setup_{:.0f}ps", lead * 1e12), clk, d, reset, kClock, kStop, true, reference_delay);
}

// Q stored as 1 by a first clock pulse, D back low, then D rising `lag` after
// the second clock edge
Capture hold_rise(double lag, double reference_delay = 0)
{
    std::string clk = ramp(0, kVdd, 0.6e-9, kFast) + " " + ramp(kVdd, 0, 1.0e-9, kFast) + " " +
                      ramp(0, kVdd, kClock, kFast);
    std::string d = ramp(0, kVdd, 0.3e-9, kFast) + " " + ramp(kVdd, 0, 1.2e-9, kFast) + " " +
                    ramp(0, kVdd, kClock + lag, kSlow);
    std::string reset = ramp(0, kVdd, 0.2e-9, kFast);
    return run_flop(fmt::format("hold_{:.0f}ps", lag * 1e12), clk, d, reset, kClock, kStop, false, reference_delay);
}

// D high, the clear released `lead` before the clock edge
Capture recovery_rise(double lead, double reference_delay = 0)
{
    std::string clk = ramp(0, kVdd, kClock, kFast);
    std::string d = ramp(0, kVdd, 0.2e-9, kFast);
    std::string reset = ramp(0, kVdd, kClock - lead, kSlow);
    return run_flop(fmt::format("recovery_{:.0f}ps", lead * 1e12), clk, d, reset, kClock, kStop, true,
                    reference_delay);
}

// stored, and past 50% no later than 10% over the reference delay
bool works(const Capture& probe, bool stores_high)
{
    if (stores_high)
        return probe.q_end > 0.98 * kVdd && probe.q_late > 0.5 * kVdd;
    return probe.q_end < 0.02 * kVdd && probe.q_late < 0.5 * kVdd;
}

void report(const std::string& what, double found, const Capture& reference, const Capture& at, const Capture& short_of)
{
    std::cout << fmt::format("{}: found {:.2f} ps; reference delay {:.2f} ps; +5 ps: Q {:.3f} V at the end, "
                             "{:.3f} V at 110% of the delay; -30%: Q {:.3f} V, {:.3f} V\n",
                             what, found * 1e12, reference.delay * 1e12, at.q_end, at.q_late, short_of.q_end,
                             short_of.q_late);
}

}  // namespace

// ---------------------------------------------------------------------------
// constraints against plain decks
// ---------------------------------------------------------------------------

TEST(FlopSecondSimulation, SetupStoresFivePicosecondsOverAndFailsThirtyPercentShort)
{
    double found = found_constraint("setup_rising", "D");
    Capture reference = setup_rise(2e-9);
    Capture at = setup_rise(found + 5e-12, reference.delay);
    Capture short_of = setup_rise(found - 0.3 * std::fabs(found), reference.delay);
    report("setup, D rising", found, reference, at, short_of);
    EXPECT_TRUE(works(at, true));
    EXPECT_FALSE(works(short_of, true));
}

TEST(FlopSecondSimulation, HoldStoresFivePicosecondsOverAndFailsThirtyPercentShort)
{
    double found = found_constraint("hold_rising", "D");
    Capture reference = hold_rise(2e-9);
    Capture at = hold_rise(found + 5e-12, reference.delay);
    Capture short_of = hold_rise(found - 0.3 * std::fabs(found), reference.delay);
    report("hold, D rising", found, reference, at, short_of);
    EXPECT_TRUE(works(at, false));
    EXPECT_FALSE(works(short_of, false));
}

TEST(FlopSecondSimulation, RecoveryStoresFivePicosecondsOverAndFailsThirtyPercentShort)
{
    double found = found_constraint("recovery_rising", "RESET_B");
    Capture reference = recovery_rise(2e-9);
    Capture at = recovery_rise(found + 5e-12, reference.delay);
    Capture short_of = recovery_rise(found - 0.3 * std::fabs(found), reference.delay);
    report("recovery, RESET_B rising", found, reference, at, short_of);
    EXPECT_TRUE(works(at, true));
    EXPECT_FALSE(works(short_of, true));
}

// ---------------------------------------------------------------------------
// leakage of a held state against an operating point
// ---------------------------------------------------------------------------

TEST(FlopSecondSimulation, LeakageUnderClearMatchesAnOperatingPoint)
{
    // the clear held gives one operating point, so a plain deck needs no nodesets
    ShardSpec spec = flop_shard("leakage", "leakage");
    spec.leakage_when = {"CLK&!D&!RESET_B&!Q&Q_N"};
    json corner = run_real(spec);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    double shard = corner.at("states").at(0).at("power");

    std::string deck = fmt::format(
        "* second simulation: {cell} leakage, CLK high, D and RESET_B low\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp 25\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VCLK CLK 0 {vdd}\n"
        "VD D 0 0\n"
        "VR RESET_B 0 0\n"
        "X1 {ports}{cell}\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "let power = -v(VDD) * vdd#branch - v(CLK) * vclk#branch\n"
        "echo @@D $&power\n"
        ".endc\n"
        ".end\n",
        fmt::arg("cell", kCell), fmt::arg("vdd", kVdd), fmt::arg("ports", kit_ports()));
    double plain = direct::run_deck("flop_leakage", deck, 1).at(0);
    std::cout << fmt::format("leakage with the clear held: shard {:.2f} pW, operating point {:.2f} pW\n", shard * 1e12,
                             plain * 1e12);
    EXPECT_NEAR(shard, plain, 0.005 * plain);
}

// ---------------------------------------------------------------------------
// clock to Q against a plain deck
// ---------------------------------------------------------------------------

TEST(FlopSecondSimulation, ClockToQMatchesAPlainDeck)
{
    // neighbouring kit values, so that refinement adds little
    ShardSpec spec = flop_shard("sequential", "clock");
    spec.related = "CLK";
    std::vector<double> slews = {0.0966e-9, 0.174e-9}, loads = {0.0234e-12, 0.039e-12};
    spec.arcs = {{"Q", "", "", "non_unate", "rising_edge", slews, loads, {}},
                 {"Q_N", "", "", "non_unate", "rising_edge", slews, loads, {}}};
    json corner = run_real(spec);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    const json& q = corner.at("arcs").at(0).at("tables");
    ASSERT_DOUBLE_EQ(corner.at("index_1").at(1).get<double>(), 0.174e-9);
    ASSERT_DOUBLE_EQ(corner.at("index_2").at(1).get<double>(), 0.039e-12);
    double rise = q.at("cell_rise").at("values").at(1).at(1);
    double fall = q.at("cell_fall").at("values").at(1).at(1);

    // a plain deck at 0.174 ns and 39 fF, both outputs loaded
    const double slow = 0.174e-9;
    std::string clk = ramp(0, kVdd, 2e-9, slow) + " " + ramp(kVdd, 0, 3.5e-9, kFast) + " " + ramp(0, kVdd, 5e-9, slow);
    std::string d = ramp(0, kVdd, 0.3e-9, kFast) + " " + ramp(kVdd, 0, 3.7e-9, kFast);
    std::string reset = ramp(0, kVdd, 0.2e-9, kFast);
    std::string deck = fmt::format(
        "* second simulation: {cell} CLK to Q, D high then low\n"
        ".lib cornerMOSlv.lib mos_tt\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp 25\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VCLK CLK 0 pwl(0 0 {clk})\n"
        "VD D 0 pwl(0 0 {d})\n"
        "VR RESET_B 0 pwl(0 0 {reset})\n"
        "X1 {ports}{cell}\n"
        "CQ Q 0 39f\n"
        "CQN Q_N 0 39f\n"
        ".control\n"
        "set num_threads=1\n"
        "tran 0.5p 7n 0 0.5p\n"
        "meas tran rise trig v(CLK) val=0.6 rise=1 targ v(Q) val=0.6 rise=1\n"
        "meas tran fall trig v(CLK) val=0.6 rise=2 targ v(Q) val=0.6 fall=1\n"
        "echo @@D $&rise $&fall\n"
        ".endc\n"
        ".end\n",
        fmt::arg("cell", kCell), fmt::arg("vdd", kVdd), fmt::arg("clk", clk), fmt::arg("d", d),
        fmt::arg("reset", reset), fmt::arg("ports", kit_ports()));
    std::vector<double> plain = direct::run_deck("flop_clock", deck, 2);
    std::cout << fmt::format("CLK to Q at 0.174 ns, 39 fF: rise {:.2f} ps (shard {:.2f}), fall {:.2f} ps (shard {:.2f})\n",
                             plain[0] * 1e12, rise * 1e12, plain[1] * 1e12, fall * 1e12);
    EXPECT_NEAR(rise, plain[0], std::max(0.005 * plain[0], 0.2e-12));
    EXPECT_NEAR(fall, plain[1], std::max(0.005 * plain[1], 0.2e-12));
}

// ---------------------------------------------------------------------------
// clamps of a held state
// ---------------------------------------------------------------------------

TEST(FlopSecondSimulation, ClampsHoldTheReachedNodes)
{
    // Without the clamps a floating node starts at the operating point's
    // 1.03 V instead of the 0.79 V reached, so every node is compared.
    ShardSpec spec = flop_shard("sequential", "clamps");
    const CornerSetup& corner = spec.corners.front();
    const FlopSpec& flop = *spec.flop;
    std::string dir = (fs::temp_directory_path() / fmt::format("dapath_flop_clamps_{}", getpid())).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    write_file(dir + "/flop.sp", flop_deck(spec));
    spice::prepare_run_dir(dir);

    FlopState state;
    state.inputs = {{"CLK", false}, {"D", false}, {"RESET_B", true}};
    state.q = true;
    std::vector<double> reached;
    std::map<std::string, double> held;
    {
        spice::Session session(dir, "flop.sp");
        session.run(corner.switch_commands);
        FlopLogic logic = flop_logic(spec);
        HeldStates states(session, logic, flop, corner, std::nullopt);
        reached = states.nodes(state);

        // a held transient with no edge, to 110 ps
        std::vector<std::string> commands = states.hold(state);
        for (const auto& command : Stimulus(state.inputs, corner.thresholds, kVdd, std::nullopt).commands())
            commands.push_back(command);
        for (const char* pin : {"Q", "Q_N"})
            commands.push_back(fmt::format("alter {} = {:.9e}", load_name(pin), flop.quiet_load));
        commands.push_back("tran 1e-12 111e-12 0 1e-12");
        Recipe recipe("@@K", corner.name + "/clamped");
        for (size_t k = 0; k < flop.nodes.size(); ++k)
            recipe.measure("node." + std::to_string(k), fmt::format("find v(xdut.{}) at=110e-12", flop.nodes[k]));
        for (const auto& command : recipe.commands())
            commands.push_back(command);
        commands.push_back("destroy all");
        held = recipe.read(session.run(commands));
    }
    fs::remove_all(dir);

    ASSERT_EQ(reached.size(), flop.nodes.size());
    double widest = 0;
    for (size_t k = 0; k < reached.size(); ++k) {
        double moved = held.at("node." + std::to_string(k)) - reached[k];
        widest = std::max(widest, std::fabs(moved));
        EXPECT_NEAR(moved, 0.0, 5e-3) << flop.nodes[k] << " reached at " << reached[k] << " V";
    }
    std::cout << fmt::format("clamped nodes at 110 ps: {} nodes, widest move {:.2f} mV\n", reached.size(),
                             widest * 1e3);
}

// ---------------------------------------------------------------------------
// constraints between grid points
// ---------------------------------------------------------------------------

namespace {

// the committed table at (x, y) by the project's bilinear, in seconds
double library_constraint(const std::string& type, const std::string& pin, const std::string& table, double x,
                          double y)
{
    const std::string path =
        (fs::path(project_root()) / "lib" / "typ_1p20V_25C" / "cells" / (std::string(kCell) + ".lib")).string();
    liberty::Library library = liberty::read_library(path, {kCell});
    const liberty::Cell* cell = library.cell(kCell);
    if (!cell)
        throw Error(path + ": no " + kCell);
    for (const auto& arc : cell->arcs)
        if (arc.pin == pin && arc.timing_type == type)
            if (const liberty::Table* found = arc.table(table)) {
                if (!found->index_2.empty())
                    return 1e-9 * bilinear(found->index_1, found->index_2, found->values, x * 1e9, y * 1e9);
                // a pulse width's table of index_1 alone, read as one row or one value a row
                Grid column;
                for (const auto& row : found->values)
                    for (double value : row)
                        column.push_back({value});
                return 1e-9 * bilinear(found->index_1, {0.0}, column, x * 1e9, 0.0);
            }
    throw Error(fmt::format("{}: no {} {} of {}", path, type, table, pin));
}

}  // namespace

namespace {

// Each table of one kit group searched at one point, against the library
void library_matches_a_search(const std::string& type, const std::string& pin,
                              const std::vector<std::string>& tables, double slew, double related_slew)
{
    ShardSpec spec = flop_shard("constraint", type + "_between");
    spec.related = type == "min_pulse_width" ? pin : "CLK";
    spec.constraints = {{pin, spec.related, type, {}}};
    for (const auto& table : tables)
        spec.constraints.front().tables.push_back(
            {table, {slew}, type == "min_pulse_width" ? std::vector<double>{} : std::vector<double>{related_slew}});
    json corner = run_point(spec, slew, related_slew);
    ASSERT_TRUE(corner.at("ok").get<bool>()) << corner.value("failure", "");
    ASSERT_EQ(corner.at("tables").size(), tables.size());

    for (size_t k = 0; k < tables.size(); ++k) {
        const json& searched = corner.at("tables").at(k);
        ASSERT_EQ(searched.at("name").get<std::string>(), tables[k]);
        const json& point = searched.at("points").at(0);
        ASSERT_TRUE(point.contains("value")) << tables[k] << ": no value found";
        const double found = point.at("value").get<double>();
        const double library = library_constraint(type, pin, tables[k], slew, related_slew);
        Judgement verdict = judge(library, found);
        std::cout << fmt::format("{} of {} {} at {} ns, {} ns: library {:.2f} ps, search {:.2f} ps, error {:+.2f} "
                                 "ps against {:.2f} ps\n",
                                 type, pin, tables[k], slew * 1e9, related_slew * 1e9, library * 1e12, found * 1e12,
                                 verdict.error * 1e12, verdict.bound * 1e12);
        EXPECT_TRUE(verdict.within) << tables[k];
    }
}

}  // namespace

// Hold falls steeply and not linearly with the D slew inside the first
// interval of the kit's index, which the table's own index now splits.
TEST(FlopBetweenGridPoints, HoldAtAThirdOfANanosecondOfDSlewMatchesASearchThere)
{
    for (double clock_slew : {0.0186e-9, 0.1e-9})
        library_matches_a_search("hold_rising", "D", {"rise_constraint", "fall_constraint"}, 0.3e-9, clock_slew);
}

// A clock pulse width turns, inside the first interval, from the flop's
// own least width to one that the edge's length sets.
TEST(FlopBetweenGridPoints, ClockPulseWidthsAtAThirdOfANanosecondMatchASearchThere)
{
    library_matches_a_search("min_pulse_width", "CLK", {"rise_constraint", "fall_constraint"}, 0.3e-9, 0.0);
}
