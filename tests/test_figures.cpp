// ---------------------------------------------------------------------------
// test_figures.cpp  library-of-record figures against direct decks
// ---------------------------------------------------------------------------
#include "characterise/table.hpp"
#include "spice/session.hpp"
#include "spice/netlist.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "characterise/shard.hpp"
#include "characterise/point.hpp"
#include "common/error.hpp"
#include "direct.hpp"
#include "helpers.hpp"
#include "liberty/library.hpp"

#include <gtest/gtest.h>
#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <iostream>
#include <fmt/format.h>
#include <map>
#include <string>
#include <utility>
#include <vector>

namespace fs = std::filesystem;
using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace {

// ---------------------------------------------------------------------------
// Reading the library of record
// ---------------------------------------------------------------------------

std::string record_cell(const std::string& corner, const std::string& cell)
{
    return (fs::path(project_root()) / "lib" / corner / "cells" / (cell + ".lib")).string();
}

// Seconds, farads or volts in one header unit, for example "1ns" with base
// "s" or "1,pf" with base "f".
double unit_scale(const std::string& text, const std::string& base)
{
    std::string word;
    for (char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            word += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    size_t digits = 0;
    while (digits < word.size() && std::isdigit(static_cast<unsigned char>(word[digits])))
        ++digits;
    std::string multiplier = word.substr(0, digits), rest = word.substr(digits);
    if (!rest.empty() && rest[0] == ',')
        rest.erase(0, 1);

    static const std::map<std::string, double> prefixes = {
        {"", 1.0}, {"m", 1e-3}, {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    bool good = (multiplier == "1" || multiplier == "10" || multiplier == "100") && rest.size() >= base.size() &&
                rest.compare(rest.size() - base.size(), base.size(), base) == 0;
    auto prefix = good ? prefixes.find(rest.substr(0, rest.size() - base.size())) : prefixes.end();
    if (prefix == prefixes.end())
        throw Error("unit \"" + text + "\" is not a multiple of " + base);
    return std::stod(multiplier) * prefix->second;
}

struct Scales {
    double time = 0.0;
    double capacitance = 0.0;
    double voltage = 0.0;
    double energy = 0.0;  // capacitance times voltage squared
};

Scales header_scales(const liberty::Header& header)
{
    auto unit = [&](const std::string& name) {
        auto found = header.units.find(name);
        if (found == header.units.end())
            throw Error(header.file.value + ": no " + name);
        return found->second.value;
    };
    Scales scales;
    scales.time = unit_scale(unit("time_unit"), "s");
    scales.capacitance = unit_scale(unit("capacitive_load_unit"), "f");
    scales.voltage = unit_scale(unit("voltage_unit"), "v");
    scales.energy = scales.capacitance * scales.voltage * scales.voltage;
    return scales;
}

double threshold(const liberty::Header& header, const std::string& name)
{
    auto found = header.thresholds.find(name);
    if (found == header.thresholds.end())
        throw Error(header.file.value + ": no " + name);
    return found->second.value;
}

// Full 0 to 100% ramp of an index slew, for one input edge.
double ramp_of(const liberty::Header& header, double slew, const std::string& edge)
{
    double span = threshold(header, "slew_upper_threshold_pct_" + edge) -
                  threshold(header, "slew_lower_threshold_pct_" + edge);
    if (!(span > 0))
        throw Error(header.file.value + ": slew thresholds of the " + edge + " edge do not ascend");
    return slew * threshold(header, "slew_derate_from_library") / (span / 100.0);
}

size_t position(const std::vector<double>& index, double value)
{
    for (size_t i = 0; i < index.size(); ++i)
        if (std::fabs(index[i] - value) <= 1e-6 * std::fabs(value))
            return i;
    throw Error("index value " + std::to_string(value) + " is not on the grid");
}

const liberty::Table& table_of(const std::vector<liberty::Table>& tables, const std::string& name)
{
    for (const auto& table : tables)
        if (table.name == name)
            return table;
    throw Error("no table " + name);
}

const liberty::Arc& timing_arc(const liberty::Cell& cell, const std::string& pin, const std::string& related)
{
    const liberty::Arc* found = nullptr;
    for (const auto& arc : cell.arcs)
        if (arc.pin == pin && arc.related_pin == related) {
            if (found)
                throw Error(cell.name + ": two timing arcs " + related + " to " + pin);
            found = &arc;
        }
    if (!found)
        throw Error(cell.name + ": no timing arc " + related + " to " + pin);
    return *found;
}

const liberty::PowerArc& power_arc(const liberty::Cell& cell, const std::string& pin, const std::string& related)
{
    const liberty::PowerArc* found = nullptr;
    for (const auto& arc : cell.power)
        if (arc.pin == pin && arc.related_pin == related) {
            if (found)
                throw Error(cell.name + ": two internal_power groups " + related + " to " + pin);
            found = &arc;
        }
    if (!found)
        throw Error(cell.name + ": no internal_power group " + related + " to " + pin);
    return *found;
}

// One entry of a table, found by its index values in library units.
double entry(const liberty::Table& table, double slew, double load)
{
    return table.values.at(position(table.index_1, slew)).at(position(table.index_2, load));
}

}  // namespace

// ---------------------------------------------------------------------------
// Internal energy over one cycle
// ---------------------------------------------------------------------------

// fall_power of sg13g2_inv_1 is negative at small slews, because the gate
// charge of the p-channel device returns through VDD while the input rises.
// The sum over a cycle must still equal a direct deck's whole-cycle supply
// energy less leakage and one C VDD^2 of the load.
TEST(Figures, InverterCycleEnergyIsRisePlusFallPower)
{
    const double slew = 0.0576, load = 0.001;
    liberty::Library library = liberty::read_library(record_cell("typ_1p20V_25C", "sg13g2_inv_1"));
    const liberty::Header& header = library.header;
    ASSERT_NEAR(header.operating.voltage.value, 1.2, 1e-9);
    ASSERT_NEAR(header.operating.temperature.value, 25.0, 1e-9);
    Scales scales = header_scales(header);

    const liberty::Cell* cell = library.cell("sg13g2_inv_1");
    ASSERT_NE(cell, nullptr);
    const liberty::PowerArc& power = power_arc(*cell, "Y", "A");
    double rise = entry(table_of(power.tables, "rise_power"), slew, load) * scales.energy;
    double fall = entry(table_of(power.tables, "fall_power"), slew, load) * scales.energy;
    ASSERT_LT(fall, 0.0) << "the point must be one where fall_power is negative";

    // 3% of the larger term allows for the shard's coarser step. It must stay
    // below half of the smaller term, so that a factor of 2 or a swapped sign
    // on either term falls outside it.
    double tolerance = 0.03 * std::max(std::fabs(rise), std::fabs(fall));
    ASSERT_LT(tolerance, 0.5 * std::min(std::fabs(rise), std::fabs(fall)));

    double ramp = ramp_of(header, slew * scales.time, "rise");
    ASSERT_DOUBLE_EQ(ramp, ramp_of(header, slew * scales.time, "fall"));
    direct::InverterCycle cycle =
        direct::inverter_cycle({"mos_tt", 1.2, 25.0}, ramp, load * scales.capacitance);

    RecordProperty("rise_power_pJ", std::to_string(rise * 1e12));
    RecordProperty("fall_power_pJ", std::to_string(fall * 1e12));
    RecordProperty("direct_cycle_pJ", std::to_string(cycle.energy_cycle * 1e12));
    RecordProperty("direct_falling_output_pJ", std::to_string(cycle.energy_fall * 1e12));
    EXPECT_NEAR(cycle.energy_cycle, rise + fall, tolerance);
    EXPECT_LT(cycle.energy_fall, 0.0);
}

// ---------------------------------------------------------------------------
// Internal power group without `when` of a non-unate pin
// ---------------------------------------------------------------------------

namespace {

const liberty::PowerArc& power_group(const liberty::Cell& cell, const std::string& pin, const std::string& related,
                                     const std::string& when)
{
    for (const auto& arc : cell.power)
        if (arc.pin == pin && arc.related_pin == related && arc.when == when)
            return arc;
    throw Error(fmt::format("{}: no internal_power group {} to {} when \"{}\"", cell.name, related, pin, when));
}

// rise_power plus fall_power, interpolated, in joules
double cycle_of(const liberty::PowerArc& group, double slew, double load, const Scales& scales)
{
    double sum = 0.0;
    for (const char* name : {"rise_power", "fall_power"}) {
        const liberty::Table& table = table_of(group.tables, name);
        characterise::Grid grid(table.values.begin(), table.values.end());
        sum += characterise::bilinear(table.index_1, table.index_2, grid, slew, load);
    }
    return sum * scales.energy;
}

}  // namespace

// A power tool without a state for B charges a cycle of A as rise_power plus
// fall_power of the group without `when`. That sum must be the mean of the
// two states' cycles, at a grid point and between grid points, within 5% of
// a direct run of each state.
TEST(Figures, XorGroupWithoutWhenHoldsTheMeanCycleOfItsStates)
{
    liberty::Library library = liberty::read_library(record_cell("typ_1p20V_25C", "sg13g2_xor2_1"));
    const liberty::Header& header = library.header;
    Scales scales = header_scales(header);
    const liberty::Cell* cell = library.cell("sg13g2_xor2_1");
    ASSERT_NE(cell, nullptr);
    const liberty::PowerArc& bare = power_group(*cell, "X", "A", "");
    const liberty::PowerArc& low = power_group(*cell, "X", "A", "!B");
    const liberty::PowerArc& high = power_group(*cell, "X", "A", "B");

    // a grid point of the refined table, and a point between grid points
    const liberty::Table& rise = table_of(bare.tables, "rise_power");
    ASSERT_NO_THROW(position(rise.index_1, 0.3294));
    ASSERT_NO_THROW(position(rise.index_2, 0.0234));
    for (const auto& [slew, load] : {std::pair{0.3294, 0.0234}, std::pair{0.318, 0.0211}}) {
        const double ramp = ramp_of(header, slew * scales.time, "rise");
        const double direct_low = direct::cycle_energy({"mos_tt", 1.2, 25.0}, "sg13g2_xor2_1", "A", "X",
                                                       {{"B", false}}, ramp, load * scales.capacitance).whole;
        const double direct_high = direct::cycle_energy({"mos_tt", 1.2, 25.0}, "sg13g2_xor2_1", "A", "X",
                                                        {{"B", true}}, ramp, load * scales.capacitance).whole;
        const double mean = 0.5 * (direct_low + direct_high);
        const double table = cycle_of(bare, slew, load, scales);
        std::cout << fmt::format("xor2_1 A cycle at {} ns, {} pF: without when {:.3f} fJ, mean of the direct runs "
                                 "{:.3f} fJ ({:+.2f}%), B low {:.3f} fJ against {:.3f} fJ, B high {:.3f} fJ against "
                                 "{:.3f} fJ\n",
                                 slew, load, table * 1e15, mean * 1e15, 100 * (table - mean) / mean,
                                 cycle_of(low, slew, load, scales) * 1e15, direct_low * 1e15,
                                 cycle_of(high, slew, load, scales) * 1e15, direct_high * 1e15);
        ASSERT_GT(std::fabs(direct_low - direct_high), 0.2 * mean) << "the states must differ";
        EXPECT_NEAR(table, mean, 0.05 * mean) << slew << " ns, " << load << " pF";
        EXPECT_NEAR(cycle_of(low, slew, load, scales), direct_low, 0.05 * direct_low);
        EXPECT_NEAR(cycle_of(high, slew, load, scales), direct_high, 0.05 * direct_high);
    }
}

// ---------------------------------------------------------------------------
// Cycle energy of one side state against a direct run
// ---------------------------------------------------------------------------

namespace {

struct StateCycle {
    const char* corner;
    direct::Corner conditions;
    const char* cell;
    const char* related;
    const char* output;
    const char* when;                 // of the internal_power group
    std::map<std::string, bool> sides;
    double slew;                      // ns
    double load;                      // pF
};

// the group's rise_power plus fall_power against a direct run
void cycle_within_five_percent(const StateCycle& point)
{
    liberty::Library library = liberty::read_library(record_cell(point.corner, point.cell));
    Scales scales = header_scales(library.header);
    const liberty::Cell* cell = library.cell(point.cell);
    ASSERT_NE(cell, nullptr);
    const liberty::PowerArc& group = power_group(*cell, point.output, point.related, point.when);
    const double ramp = ramp_of(library.header, point.slew * scales.time, "rise");
    const direct::Cycle run = direct::cycle_energy(point.conditions, point.cell, point.related, point.output,
                                                   point.sides, ramp, point.load * scales.capacitance);
    const double table = cycle_of(group, point.slew, point.load, scales);
    std::cout << fmt::format("{} {} {} when \"{}\" at {}, {} ns, {} pF: table {:.3f} fJ, direct {:.3f} fJ "
                             "({:+.2f}%)\n",
                             point.cell, point.related, point.output, point.when, point.corner, point.slew,
                             point.load, table * 1e15, run.whole * 1e15, 100 * (table - run.whole) / run.whole);
    EXPECT_NEAR(table, run.whole, 0.05 * std::fabs(run.whole));
}

const direct::Corner kSlow = {"mos_ss", 1.08, 125.0};

}  // namespace

TEST(Figures, Mux2SelectCycleAtAGridPointAtSlow)
{
    cycle_within_five_percent({"slow_1p08V_125C", kSlow, "sg13g2_mux2_2", "S", "X", "(A0 * !A1)",
                               {{"A0", true}, {"A1", false}}, 0.0966, 0.216});
}

TEST(Figures, Mux2SelectCycleBetweenGridPointsAtSlow)
{
    cycle_within_five_percent({"slow_1p08V_125C", kSlow, "sg13g2_mux2_2", "S", "X", "(A0 * !A1)",
                               {{"A0", true}, {"A1", false}}, 0.0486, 0.1336});
}

// The stack nodes that the rising A leaves below VDD go on falling toward
// their operating point for microseconds, and the n-well junctions of the
// p-channel stack draw charge from VDD meanwhile. Each edge starts from its
// level's DC point, and the charge after the window is not counted; the
// test prints how much 10 ns of settling adds.
TEST(Figures, Nor3CycleBetweenGridPointsAtSlow)
{
    const StateCycle point = {"slow_1p08V_125C", kSlow, "sg13g2_nor3_2", "A", "Y", "",
                              {{"B", false}, {"C", false}}, 0.028, 0.0022};
    cycle_within_five_percent(point);

    liberty::Library library = liberty::read_library(record_cell(point.corner, point.cell));
    Scales scales = header_scales(library.header);
    const double ramp = ramp_of(library.header, point.slew * scales.time, "rise");
    const double load = point.load * scales.capacitance;
    const direct::Cycle rule = direct::cycle_energy(point.conditions, point.cell, point.related, point.output,
                                                    point.sides, ramp, load);
    const direct::Cycle longer = direct::cycle_energy(point.conditions, point.cell, point.related, point.output,
                                                      point.sides, ramp, load, 10e-9);
    std::cout << fmt::format("sg13g2_nor3_2 A at slow_1p08V_125C, 0.028 ns, 2.2 fF: rising A {:.3f} fJ and cycle "
                             "{:.3f} fJ in the window, {:.3f} fJ and {:.3f} fJ with 10 ns of settling\n",
                             rule.rising_input * 1e15, rule.whole * 1e15, longer.rising_input * 1e15,
                             longer.whole * 1e15);
    EXPECT_GT(longer.rising_input, rule.rising_input);
    EXPECT_NEAR(longer.falling_input, rule.falling_input, 0.005 * rule.falling_input);
}

// ---------------------------------------------------------------------------
// Negative delay
// ---------------------------------------------------------------------------

// A slow input, a small load and a strong pull-up: Y crosses 50% before A
// reaches its own 50%.
TEST(Figures, NegativeNand2DelayMatchesDirectDeck)
{
    const double slew = 2.5074, load = 0.001;
    liberty::Library library = liberty::read_library(record_cell("fast_1p65V_m40C", "sg13g2_nand2_1"));
    const liberty::Header& header = library.header;
    ASSERT_NEAR(header.operating.voltage.value, 1.65, 1e-9);
    ASSERT_NEAR(header.operating.temperature.value, -40.0, 1e-9);
    ASSERT_DOUBLE_EQ(threshold(header, "input_threshold_pct_fall"), 50.0);
    ASSERT_DOUBLE_EQ(threshold(header, "output_threshold_pct_rise"), 50.0);
    Scales scales = header_scales(header);

    const liberty::Cell* cell = library.cell("sg13g2_nand2_1");
    ASSERT_NE(cell, nullptr);
    const liberty::Arc& arc = timing_arc(*cell, "Y", "A");
    double table = entry(table_of(arc.tables, "cell_rise"), slew, load) * scales.time;
    EXPECT_LT(table, 0.0);
    EXPECT_GT(table, -50e-12);

    double ramp = ramp_of(header, slew * scales.time, "fall");
    double measured = direct::nand2_rise_delay({"mos_ff", 1.65, -40.0}, ramp, load * scales.capacitance);

    RecordProperty("cell_rise_ps", std::to_string(table * 1e12));
    RecordProperty("direct_ps", std::to_string(measured * 1e12));
    EXPECT_LT(measured, 0.0);
    EXPECT_NEAR(measured, table, std::max(0.5e-12, 0.02 * std::fabs(table)));
}

// ---------------------------------------------------------------------------
// Helpers refuse what they cannot read
// ---------------------------------------------------------------------------

TEST(FigureHelpers, UnitScales)
{
    EXPECT_DOUBLE_EQ(unit_scale("1ns", "s"), 1e-9);
    EXPECT_DOUBLE_EQ(unit_scale("100ps", "s"), 1e-10);
    EXPECT_DOUBLE_EQ(unit_scale("1,pf", "f"), 1e-12);
    EXPECT_DOUBLE_EQ(unit_scale("1 , ff", "f"), 1e-15);
    EXPECT_DOUBLE_EQ(unit_scale("1V", "v"), 1.0);
    EXPECT_DOUBLE_EQ(unit_scale("1mV", "v"), 1e-3);
    const std::vector<std::pair<std::string, std::string>> garbled = {
        {"", "s"}, {"ns", "s"}, {"2ns", "s"}, {"1kns", "s"}, {"1ns", "v"}, {"1,pw", "f"}, {"x,pf", "f"}};
    for (const auto& [text, base] : garbled)
        EXPECT_TRUE(contains(error_of([&] { unit_scale(text, base); }), "is not a multiple of")) << text;
}

TEST(FigureHelpers, IndexValueMustBeOnTheGrid)
{
    const std::vector<double> index = {0.0186, 0.0576, 2.5074};
    EXPECT_EQ(position(index, 0.0576), 1u);
    EXPECT_EQ(position(index, 2.5074), 2u);
    EXPECT_TRUE(contains(error_of([&] { position(index, 2.5075); }), "not on the grid"));
    EXPECT_TRUE(contains(error_of([&] { position(index, 0.0); }), "not on the grid"));
}

TEST(FigureHelpers, ArcsAndTablesMustExistOnce)
{
    liberty::Library library = liberty::read_library(record_cell("typ_1p20V_25C", "sg13g2_nand2_1"));
    liberty::Cell cell = *library.cell("sg13g2_nand2_1");
    EXPECT_TRUE(contains(error_of([&] { timing_arc(cell, "Y", "C"); }), "no timing arc C to Y"));
    EXPECT_TRUE(contains(error_of([&] { power_arc(cell, "Y", "C"); }), "no internal_power group C to Y"));
    EXPECT_TRUE(contains(error_of([&] { table_of(timing_arc(cell, "Y", "A").tables, "rise_power"); }),
                         "no table rise_power"));
    cell.arcs.push_back(timing_arc(cell, "Y", "A"));
    EXPECT_TRUE(contains(error_of([&] { timing_arc(cell, "Y", "A"); }), "two timing arcs A to Y"));
}

TEST(FigureHelpers, MissingCellFileFails)
{
    EXPECT_TRUE(contains(error_of([] { liberty::read_library(record_cell("typ_1p20V_25C", "nokit_inv_1")); }),
                         "cannot read"));
}

TEST(FigureHelpers, SettlingLimit)
{
    // 2% of 1.2 V is 24 mV, from either rail
    EXPECT_TRUE(direct::settled(1.2 - 0.0239, 1.2, 1.2));
    EXPECT_FALSE(direct::settled(1.2 - 0.0241, 1.2, 1.2));
    EXPECT_TRUE(direct::settled(0.0239, 0.0, 1.2));
    EXPECT_FALSE(direct::settled(0.0241, 0.0, 1.2));
    EXPECT_FALSE(direct::settled(-0.0241, 0.0, 1.2));
}

// ---------------------------------------------------------------------------
// Direct decks refuse a failed run
// ---------------------------------------------------------------------------

TEST(DirectDeck, FailedMeasurementIsRefused)
{
    std::string deck =
        "* second simulation: a measurement that never triggers\n"
        "V1 a 0 pwl(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n"
        ".control\nset num_threads=1\ntran 1p 2n\n"
        "meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=2 rise=1\n"
        "meas tran e find v(b) at=1n\n"
        "echo @@D $&d $&e\n.endc\n.end\n";
    std::string message = error_of([&] { direct::run_deck("failed_meas", deck, 2); });
    EXPECT_TRUE(contains(message, "ngspice complained")) << message;
    EXPECT_TRUE(contains(message, "out of interval")) << message;
}

TEST(DirectDeck, SkippedLineIsRefused)
{
    std::string deck =
        "* second simulation: a resistor with one node\n"
        "V1 a 0 1\nR1 a\n"
        ".control\ntran 1p 10p\necho @@D 1\n.endc\n.end\n";
    EXPECT_TRUE(contains(error_of([&] { direct::run_deck("skipped_line", deck, 1); }), "ngspice complained"));
}

TEST(DirectDeck, MissingOrGarbledResultLineIsRefused)
{
    std::string header = "* second simulation: result lines\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n";
    EXPECT_TRUE(contains(error_of([&] { direct::run_deck("no_line", header + "echo done\n.endc\n.end\n", 1); }),
                         "no result line"));
    EXPECT_TRUE(contains(error_of([&] { direct::run_deck("two_lines", header + "echo @@D 1\necho @@D 2\n.endc\n.end\n", 1); }),
                         "two result lines"));
    EXPECT_TRUE(contains(error_of([&] { direct::run_deck("short", header + "echo @@D 1\n.endc\n.end\n", 2); }),
                         "1 values on the result line"));
    EXPECT_TRUE(contains(error_of([&] { direct::run_deck("garbled", header + "echo @@D 1 x2\n.endc\n.end\n", 2); }),
                         "x2"));
    EXPECT_EQ(direct::run_deck("good", header + "echo @@D 1 2.5e-3\n.endc\n.end\n", 2),
              (std::vector<double>{1.0, 2.5e-3}));
}

// ---------------------------------------------------------------------------
// Supply charge across the step
// ---------------------------------------------------------------------------

// sg13g2_mux2_2 S with A0 high and A1 low at 0.2517 ns and 0.42 pF, the
// point commands on the shard's own deck at the step that the shard took
// there and at a quarter of it. The integrator in the deck must give the
// same edge energies.
TEST(Figures, SupplyChargeHoldsAcrossTheStep)
{
    namespace fs = std::filesystem;
    const std::string dir =
        (fs::temp_directory_path() / ("dapath_integrator_" + std::to_string(getpid()))).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    const auto ports = spice::read_subckt_ports(kit::cell_netlist()).at("sg13g2_mux2_2");
    write_file(dir + "/arc.sp", characterise::arc_deck("sg13g2_mux2_2", "S", "X", ports, {"A0", "A1", "S"}));
    spice::prepare_run_dir(dir);

    characterise::PointRequest request;
    request.input_node = "S";
    request.output_node = "X";
    request.slew = 0.2517e-9;
    request.load = 0.42e-12;
    request.output_rises_first = false;
    request.quiet_supply = std::array<double, 2>{0.0, 0.0};
    const characterise::Thresholds thresholds;
    const characterise::Conditions conditions{1.2, 25};

    std::vector<std::array<double, 2>> energies;
    {
        spice::Session session(dir, "arc.sp");
        session.run({"reset", "option temp=25"});
        for (double step : {3.24677e-11, 3.24677e-11 / 4}) {
            request.tag = fmt::format("mux2_2_S_step_{:.4g}ps", step * 1e12);
            request.timing = {step, 7.82e-9, 9.93e-9};
            std::vector<std::string> commands = {"alter V_A0 = 1.2", "alter V_A1 = 0"};
            for (const auto& command : characterise::point_commands(request, thresholds, conditions))
                commands.push_back(command);
            const characterise::PointResult result =
                characterise::read_point(session.run(commands), request, thresholds, conditions);
            ASSERT_TRUE(result.settled);
            energies.push_back({result.internal_energy[0], result.internal_energy[1]});
        }
    }
    fs::remove_all(dir);

    std::cout << fmt::format("mux2_2 S at 0.42 pF: {:.3f} and {:.3f} fJ at 32.5 ps, {:.3f} and {:.3f} fJ at 8.1 ps\n",
                             energies[0][0] * 1e15, energies[0][1] * 1e15, energies[1][0] * 1e15,
                             energies[1][1] * 1e15);
    for (int edge = 0; edge < 2; ++edge)
        EXPECT_NEAR(energies[0][edge], energies[1][edge], 0.005 * energies[1][edge]) << edge;
}
