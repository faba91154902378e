// ---------------------------------------------------------------------------
// test_writer.cpp  Liberty writer and LEF cell areas
// ---------------------------------------------------------------------------
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "lef/cells.hpp"
#include "liberty/library.hpp"
#include "liberty/parser.hpp"
#include "liberty/writer.hpp"

#include <fmt/format.h>
#include <gtest/gtest.h>

#include <sys/wait.h>
#include <unistd.h>

#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace fs = std::filesystem;
using namespace dapath;
using namespace dapath::liberty;

namespace {

// ---------------------------------------------------------------------------
// Test header and cells
// ---------------------------------------------------------------------------

Header test_header()
{
    Header header;
    header.library_name.value = "dapath_test_typ";
    header.file.value = "dapath_test_typ.lib";
    header.nom_process.value = 1.0;
    header.nom_temperature.value = 25.0;
    header.nom_voltage.value = 1.2;
    header.operating.name.value = "dapath_test_typ";
    header.operating.process.value = 1.0;
    header.operating.temperature.value = 25.0;
    header.operating.voltage.value = 1.2;
    header.default_operating_conditions.value = "dapath_test_typ";

    for (const char* edge : {"fall", "rise"}) {
        header.thresholds[std::string("input_threshold_pct_") + edge].value = 50.0;
        header.thresholds[std::string("output_threshold_pct_") + edge].value = 50.0;
        header.thresholds[std::string("slew_lower_threshold_pct_") + edge].value = 20.0;
        header.thresholds[std::string("slew_upper_threshold_pct_") + edge].value = 80.0;
    }
    header.thresholds["slew_derate_from_library"].value = 1.0;

    header.units["capacitive_load_unit"].value = "1,pf";
    header.units["current_unit"].value = "1uA";
    header.units["leakage_power_unit"].value = "1pW";
    header.units["pulling_resistance_unit"].value = "1kohm";
    header.units["time_unit"].value = "1ns";
    header.units["voltage_unit"].value = "1V";
    return header;
}

std::vector<double> grid(size_t count, double first, double ratio)
{
    std::vector<double> points;
    double point = first;
    for (size_t i = 0; i < count; ++i) {
        points.push_back(point);
        point *= ratio;
    }
    return points;
}

// Every value of every table differs, and each carries more digits than the
// writer keeps, so a round trip shows the rounding.
Table table(const std::string& name, size_t rows, size_t columns, double base)
{
    Table result;
    result.name = name;
    if (rows)
        result.index_1 = grid(rows, 0.0186 + 0.0001 * rows + 0.05 * std::abs(base), 1.61);
    if (columns)
        result.index_2 = grid(columns, 0.001 + 0.00001 * columns + 0.01 * std::abs(base), 1.83);
    size_t width = columns ? columns : 1;
    size_t height = rows ? rows : 1;
    for (size_t i = 0; i < height; ++i) {
        std::vector<double> row;
        for (size_t j = 0; j < width; ++j)
            row.push_back(base * (1.0 + 0.1373 * i + 0.02917 * j) + 1.234567891e-7 * (i * width + j + 1));
        result.values.push_back(row);
    }
    return result;
}

Pin input(const std::string& name, double capacitance)
{
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance = capacitance;
    pin.rise_capacitance = capacitance * 1.03;
    pin.fall_capacitance = capacitance * 0.97;
    pin.max_transition = 2.5074;
    return pin;
}

Pin output(const std::string& name, const std::string& function)
{
    Pin pin;
    pin.name = name;
    pin.direction = "output";
    pin.function = function;
    pin.max_capacitance = 0.3;
    return pin;
}

Arc delay_arc(const std::string& pin, const std::string& related, const std::string& sense,
              const std::string& when, const std::string& sdf_cond, double base)
{
    Arc arc;
    arc.pin = pin;
    arc.related_pin = related;
    arc.timing_sense = sense;
    arc.timing_type = "combinational";
    arc.when = when;
    arc.sdf_cond = sdf_cond;
    arc.tables = {table("cell_rise", 7, 7, base), table("rise_transition", 7, 7, base * 1.1),
                  table("cell_fall", 9, 8, base * 0.9), table("fall_transition", 9, 8, base * 0.8)};
    return arc;
}

PowerArc power_arc(const std::string& pin, const std::string& related, const std::string& when,
                   double base)
{
    PowerArc power;
    power.pin = pin;
    power.related_pin = related;
    power.when = when;
    power.tables = {table("rise_power", 7, 7, base), table("fall_power", 9, 8, base * 0.7)};
    return power;
}

Cell inverter()
{
    Cell cell;
    cell.name = "dapath_inv";
    cell.area = 5.4432;
    cell.cell_leakage_power = 118.6;
    cell.pins = {input("A", 0.00271), output("Y", "!A")};
    cell.arcs = {delay_arc("Y", "A", "negative_unate", "", "", 0.0231)};
    cell.power = {power_arc("Y", "A", "", 0.00413)};

    PowerArc passive;
    passive.pin = "A";
    passive.tables = {table("rise_power", 7, 0, 0.000311), table("fall_power", 0, 0, 0.000297)};
    cell.power.push_back(passive);

    cell.leakage = {{"!A", 103.4, {}}, {"A", 133.8, {}}};
    return cell;
}

Cell exclusive_or()
{
    Cell cell;
    cell.name = "dapath_xor2";
    cell.area = 14.5152;
    cell.cell_leakage_power = 184.9;
    cell.pins = {output("X", "(A^B)"), input("A", 0.00312), input("B", 0.00298)};
    cell.arcs = {delay_arc("X", "A", "positive_unate", "!B", "(B == 1'b0)", 0.0412),
                 delay_arc("X", "A", "negative_unate", "B", "(B == 1'b1)", 0.0457),
                 delay_arc("X", "B", "positive_unate", "!A", "(A == 1'b0)", 0.0398),
                 delay_arc("X", "B", "negative_unate", "A", "(A == 1'b1)", 0.0441)};
    cell.power = {power_arc("X", "A", "!B", 0.00611), power_arc("X", "A", "B", 0.00633),
                  power_arc("X", "B", "!A", 0.00598), power_arc("X", "B", "A", 0.00621)};
    cell.leakage = {{"!A&!B", 194.1, {}}, {"A&!B", 174.2, {}}, {"!A&B", 175.7, {}}, {"A&B", 194.9, {}}};
    return cell;
}

// A flip-flop takes its ff group and clock mark from the kit's cell group,
// which the test builds in place of a parsed kit file.
Group flop_group()
{
    Group cell;
    cell.type = "cell";
    cell.args = {"dapath_dff"};

    Group clock;
    clock.type = "pin";
    clock.args = {"CLK"};
    clock.attributes.push_back({"clock", {"true"}, false, {}});
    cell.groups.push_back(clock);

    Group ff;
    ff.type = "ff";
    ff.args = {"IQ", "IQN"};
    ff.attributes.push_back({"clocked_on", {"CLK"}, false, {}});
    ff.attributes.push_back({"next_state", {"D"}, false, {}});
    cell.groups.push_back(ff);
    return cell;
}

Cell flop(const Group* kit_group)
{
    Cell cell;
    cell.name = "dapath_dff";
    cell.area = 48.9888;
    cell.cell_leakage_power = 512.3;
    cell.group = kit_group;
    cell.pins = {input("CLK", 0.00279), input("D", 0.00155), output("Q", "IQ")};

    Arc clock_to_q;
    clock_to_q.pin = "Q";
    clock_to_q.related_pin = "CLK";
    clock_to_q.timing_sense = "non_unate";
    clock_to_q.timing_type = "rising_edge";
    clock_to_q.tables = {table("cell_rise", 7, 7, 0.151), table("rise_transition", 9, 8, 0.0512),
                         table("cell_fall", 9, 8, 0.163), table("fall_transition", 7, 7, 0.0433)};

    Arc setup;
    setup.pin = "D";
    setup.related_pin = "CLK";
    setup.timing_type = "setup_rising";
    setup.tables = {table("rise_constraint", 4, 4, 0.0712), table("fall_constraint", 5, 3, 0.0934)};

    Arc hold = setup;
    hold.timing_type = "hold_rising";
    hold.tables = {table("rise_constraint", 4, 4, -0.0312), table("fall_constraint", 5, 3, -0.0254)};

    Arc pulse;
    pulse.pin = "CLK";
    pulse.related_pin = "CLK";
    pulse.timing_type = "min_pulse_width";
    pulse.tables = {table("rise_constraint", 4, 0, 0.0871), table("fall_constraint", 6, 0, 0.0912)};

    cell.arcs = {clock_to_q, setup, hold, pulse};
    cell.power = {power_arc("Q", "CLK", "", 0.0121)};
    cell.leakage = {{"!CLK&!D", 488.1, {}}, {"CLK&D", 530.7, {}}};
    return cell;
}

WriteOptions options(const std::string& run = "20261219T000000Z-test")
{
    return {"dapath_test_typ", run, "dapath test", ""};
}

const std::string cases = test_helpers::test_folder() + "/cases/writer/";

// Each row stretches one curve, t = slew / 0.6 * share^power, so a power of
// 1 is the straight ramp and a larger power a slow tail. Slews and shares
// carry more digits than the writer keeps.
DriverWaveform waveform(const std::string& name = "dapath_wave", double power = 1.7)
{
    DriverWaveform result;
    result.name = name;
    result.slews = {0.0213456789012, 0.1234567890123, 1.0987654321098};
    result.voltages = {0.0, 0.10000000012345, 0.2, 0.5, 0.8, 0.9, 1.0};
    for (double slew : result.slews) {
        std::vector<double> row;
        for (double share : result.voltages)
            row.push_back(slew / 0.6 * std::pow(share, power));
        result.times.push_back(row);
    }
    return result;
}

WriteOptions options(const DriverWaveform& shape)
{
    WriteOptions given = options();
    given.waveform = shape;
    return given;
}

// ---------------------------------------------------------------------------
// Tools and scratch files
// ---------------------------------------------------------------------------

bool on_path(const std::string& tool)
{
    const char* path = std::getenv("PATH");
    if (!path)
        return false;
    std::stringstream folders(path);
    std::string folder;
    while (std::getline(folders, folder, ':')) {
        fs::path candidate = fs::path(folder.empty() ? "." : folder) / tool;
        if (fs::is_regular_file(candidate) && access(candidate.c_str(), X_OK) == 0)
            return true;
    }
    return false;
}

struct ToolRun {
    int status = -1;
    std::string output;
};

ToolRun run_tool(const std::string& command)
{
    ToolRun result;
    FILE* pipe = popen((command + " 2>&1").c_str(), "r");
    if (!pipe)
        return result;
    std::array<char, 4096> buffer{};
    size_t count = 0;
    while ((count = fread(buffer.data(), 1, buffer.size(), pipe)) > 0)
        result.output.append(buffer.data(), count);
    int status = pclose(pipe);
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    return result;
}

class Scratch {
public:
    explicit Scratch(const std::string& name)
        : folder_(fs::temp_directory_path() / ("dapath_writer_" + name + "_" + std::to_string(getpid())))
    {
        fs::remove_all(folder_);
        fs::create_directories(folder_);
    }
    ~Scratch() { fs::remove_all(folder_); }
    std::string file(const std::string& name, const std::string& text) const
    {
        std::string path = (folder_ / name).string();
        write_file(path, text);
        return path;
    }
    std::string path(const std::string& name) const { return (folder_ / name).string(); }

private:
    fs::path folder_;
};

bool contains_nocase(std::string text, std::string word)
{
    for (auto& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    for (auto& c : word)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text.find(word) != std::string::npos;
}

// read_liberty in OpenSTA; the last line counts the cells that it took in
ToolRun sta_read(const Scratch& scratch, const std::string& liberty)
{
    std::string script = scratch.file("read.tcl",
        "read_liberty {" + liberty + "}\n"
        "puts \"cells [llength [get_lib_cells dapath_test_typ/*]]\"\n");
    return run_tool("sta -no_init -no_splash -exit '" + script + "'");
}

std::vector<Cell> all_cells(const Group* kit_group)
{
    return {inverter(), exclusive_or(), flop(kit_group)};
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

TEST(LibertyWriter, HeaderFollowsKit)
{
    Group kit = flop_group();
    std::string text = write_library(test_header(), all_cells(&kit), options());

    EXPECT_EQ(text.rfind("/*", 0), 0u);
    EXPECT_NE(text.find("Generated by dapath test in run 20261219T000000Z-test. Do not edit."), std::string::npos);
    EXPECT_NE(text.find("library (dapath_test_typ) {"), std::string::npos);
    EXPECT_NE(text.find("  comment : \"20261219T000000Z-test\";"), std::string::npos);
    EXPECT_NE(text.find("  delay_model : table_lookup;"), std::string::npos);
    EXPECT_NE(text.find("  capacitive_load_unit (1,pf);"), std::string::npos);
    EXPECT_NE(text.find("  time_unit : \"1ns\";"), std::string::npos);
    EXPECT_NE(text.find("  slew_upper_threshold_pct_rise : 80;"), std::string::npos);
    EXPECT_NE(text.find("  slew_derate_from_library : 1;"), std::string::npos);
    EXPECT_NE(text.find("  nom_voltage : 1.2;"), std::string::npos);
    EXPECT_NE(text.find("  operating_conditions (dapath_test_typ) {\n    process : 1;\n"
                        "    temperature : 25;\n    voltage : 1.2;\n  }\n"
                        "  default_operating_conditions : dapath_test_typ;"),
              std::string::npos);
    EXPECT_EQ(text.find("date"), std::string::npos);
}

TEST(LibertyWriter, OnlyRunNameChanges)
{
    Group kit = flop_group();
    std::string first = write_library(test_header(), all_cells(&kit), options("RUN_A"));
    std::string second = write_library(test_header(), all_cells(&kit), options("RUN_B"));
    ASSERT_NE(first, second);
    for (std::string* text : {&first, &second})
        for (size_t at; (at = text->find("RUN_")) != std::string::npos;)
            text->replace(at, 5, "RUN");
    EXPECT_EQ(first, second);
}

TEST(LibertyWriter, TemplatePerKindAndSize)
{
    Group kit = flop_group();
    std::string text = write_library(test_header(), all_cells(&kit), options());
    for (const char* name :
         {"lu_table_template (delay_template_7x7)", "lu_table_template (delay_template_9x8)",
          "lu_table_template (constraint_template_4x4)", "lu_table_template (constraint_template_5x3)",
          "lu_table_template (constraint_template_4)", "lu_table_template (constraint_template_6)",
          "power_lut_template (power_template_7x7)", "power_lut_template (power_template_9x8)",
          "power_lut_template (power_template_7)"})
        EXPECT_NE(text.find(name), std::string::npos) << name;
    EXPECT_NE(text.find("fall_power (scalar) {"), std::string::npos);
    EXPECT_NE(text.find("    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";"),
              std::string::npos);
    EXPECT_NE(text.find("      clock : true;"), std::string::npos);
}

// ---------------------------------------------------------------------------
// OpenSTA and Yosys
// ---------------------------------------------------------------------------

// The inverter's rise tables are 7x7 and its fall tables 9x8, and each
// slew table's index differs from that of its template. At a grid point of
// each table OpenSTA must return that table's own entry.
TEST(LibertyWriter, OpenStaUsesEachTablesOwnIndex)
{
    ASSERT_TRUE(on_path("sta")) << "sta (OpenSTA) is not on PATH";
    Scratch scratch("sta_index");
    Cell cell = inverter();
    std::string liberty =
        scratch.file("dapath_test_typ.lib", write_library(test_header(), {cell}, options()));
    std::string netlist = scratch.file("top.v",
        "module top (in, out);\n  input in;\n  output out;\n"
        "  dapath_inv u1 (.A(in), .Y(out));\nendmodule\n");

    struct Probe {
        std::string table;
        size_t row;
        size_t column;
    };
    for (const Probe& probe : {Probe{"cell_rise", 2, 3}, Probe{"rise_transition", 6, 0},
                               Probe{"cell_fall", 7, 6}, Probe{"fall_transition", 8, 7},
                               Probe{"fall_transition", 1, 5}}) {
        const Table* table = nullptr;
        for (const auto& candidate : cell.arcs[0].tables)
            if (candidate.name == probe.table)
                table = &candidate;
        ASSERT_NE(table, nullptr) << probe.table;

        // cell_fall and fall_transition belong to A rising, Y falling
        bool fall = probe.table.find("fall") != std::string::npos;
        std::string block = fall ? "A ^ -> Y v" : "A v -> Y ^";
        std::string label = probe.table.rfind("cell_", 0) == 0 ? "Delay = " : "Slew = ";

        std::string script = scratch.file("delay.tcl",
            "read_liberty {" + liberty + "}\n"
            "read_verilog {" + netlist + "}\n"
            "link_design top\n"
            "set_input_transition " + fmt::format("{:.10g}", table->index_1[probe.row]) + " [get_ports in]\n"
            "set_load " + fmt::format("{:.10g}", table->index_2[probe.column]) + " [get_ports out]\n"
            "report_dcalc -from u1/A -to u1/Y -digits 10\n");
        ToolRun result = run_tool("sta -no_init -no_splash -exit '" + script + "'");
        ASSERT_EQ(result.status, 0) << result.output;
        ASSERT_FALSE(contains_nocase(result.output, "warning")) << result.output;

        size_t at = result.output.find(block);
        ASSERT_NE(at, std::string::npos) << result.output;
        at = result.output.find(label, at);
        ASSERT_NE(at, std::string::npos) << result.output;
        double reported = std::stod(result.output.substr(at + label.size()));
        double expected = table->values[probe.row][probe.column];
        // OpenSTA holds tables in single precision
        EXPECT_NEAR(reported, expected, 1e-6 * expected)
            << probe.table << " [" << probe.row << "][" << probe.column << "]";
    }
}

// ---------------------------------------------------------------------------
// sg13g2_dfrbp_1 as characterise writes it
// ---------------------------------------------------------------------------

namespace {

// The kit's own cell group gives the ff group with its clear and the clock
// mark; every table is made up, on the kit's grid sizes.
Cell kit_flop(const Group* kit_group)
{
    Cell cell;
    cell.name = "sg13g2_dfrbp_1";
    cell.area = 52.6176;
    cell.cell_leakage_power = 527.7;
    cell.group = kit_group;
    cell.pins = {output("Q", "IQ"), output("Q_N", "IQN"), input("CLK", 0.00375), input("D", 0.00124),
                 input("RESET_B", 0.00409)};

    auto arc = [](const std::string& pin, const std::string& related, const std::string& type,
                  const std::string& sense, const std::vector<Table>& tables) {
        Arc made;
        made.pin = pin;
        made.related_pin = related;
        made.timing_type = type;
        made.timing_sense = sense;
        made.tables = tables;
        return made;
    };
    auto delays = [](double base) {
        return std::vector<Table>{table("cell_rise", 7, 7, base), table("rise_transition", 7, 7, base * 0.3),
                                  table("cell_fall", 7, 7, base * 0.9), table("fall_transition", 7, 7, base * 0.2)};
    };
    cell.arcs = {
        arc("Q", "CLK", "rising_edge", "non_unate", delays(0.178)),
        arc("Q", "RESET_B", "clear", "positive_unate",
            {table("cell_fall", 8, 7, 0.236), table("fall_transition", 8, 7, 0.0179)}),
        arc("Q_N", "CLK", "rising_edge", "non_unate", delays(0.122)),
        arc("Q_N", "RESET_B", "preset", "negative_unate",
            {table("cell_rise", 8, 7, 0.192), table("rise_transition", 8, 7, 0.0355)}),
        arc("CLK", "CLK", "min_pulse_width", "", {table("rise_constraint", 4, 0, 0.0912), table("fall_constraint", 4, 0, 0.1133)}),
        arc("D", "CLK", "setup_rising", "", {table("rise_constraint", 4, 4, 0.2819), table("fall_constraint", 4, 4, 0.2911)}),
        arc("D", "CLK", "hold_rising", "", {table("rise_constraint", 4, 4, -0.1532), table("fall_constraint", 4, 4, -0.1411)}),
        arc("RESET_B", "CLK", "recovery_rising", "", {table("rise_constraint", 4, 4, 0.2712)}),
        arc("RESET_B", "CLK", "removal_rising", "", {table("rise_constraint", 4, 4, -0.2613)}),
        arc("RESET_B", "RESET_B", "min_pulse_width", "", {table("fall_constraint", 4, 0, 0.1021)}),
    };

    auto power = [](const std::string& pin, const std::string& related, const std::string& when,
                    const std::vector<Table>& tables) {
        PowerArc made;
        made.pin = pin;
        made.related_pin = related;
        made.when = when;
        made.tables = tables;
        return made;
    };
    cell.power = {
        power("Q", "CLK", "", {table("rise_power", 7, 7, 0.0252), table("fall_power", 7, 7, 0.0258)}),
        power("Q", "RESET_B", "", {table("fall_power", 8, 7, 0.0228)}),
        power("Q_N", "CLK", "", {table("rise_power", 7, 7, 0.0258), table("fall_power", 7, 7, 0.0252)}),
        power("Q_N", "RESET_B", "", {table("rise_power", 8, 7, 0.0228)}),
        power("CLK", "", "(D * RESET_B * Q * !Q_N)", {table("rise_power", 7, 0, 0.0079), table("fall_power", 7, 0, 0.0127)}),
        power("CLK", "", "(D * RESET_B * !Q * Q_N)", {table("fall_power", 7, 0, 0.0197)}),
        power("CLK", "", "", {table("rise_power", 7, 0, 0.0076), table("fall_power", 7, 0, 0.0152)}),
        power("D", "", "CLK", {table("rise_power", 7, 0, -0.0009), table("fall_power", 7, 0, 0.0012)}),
        power("RESET_B", "", "(!CLK * D * !Q * Q_N)", {table("rise_power", 7, 0, 0.0065), table("fall_power", 7, 0, 0.0134)}),
    };
    cell.leakage = {{"!CLK&!D&!RESET_B&!Q&Q_N", 454.3, {}}, {"!CLK&!D&RESET_B&Q&!Q_N", 610.6, {}},
                    {"CLK&!D&RESET_B&Q*!Q_N", 594.3, {}}};
    return cell;
}

}  // namespace

TEST(LibertyWriter, KitFlopKeepsItsFfGroupAndTimingTypes)
{
    Library kit = read_library(kit::liberty("typ_1p20V_25C"), {"sg13g2_dfrbp_1"});
    ASSERT_EQ(kit.cells.size(), 1u);
    std::string text = write_library(test_header(), {kit_flop(kit.cells[0].group)}, options());

    EXPECT_NE(text.find("    ff (IQ,IQN) {\n      clear : \"!RESET_B\";\n      clocked_on : \"CLK\";\n"
                        "      next_state : \"D\";\n    }"),
              std::string::npos)
        << text.substr(text.size() > 600 ? text.size() - 600 : 0);
    EXPECT_NE(text.find("pin (CLK) {\n      direction : input;\n      clock : true;"), std::string::npos);
    EXPECT_EQ(text.find("pin (D) {\n      direction : input;\n      clock : true;"), std::string::npos);
    for (const char* type : {"rising_edge", "clear", "preset", "setup_rising", "hold_rising", "recovery_rising",
                             "removal_rising", "min_pulse_width"})
        EXPECT_NE(text.find(std::string("timing_type : ") + type + ";"), std::string::npos) << type;
    EXPECT_NE(text.find("lu_table_template (constraint_template_4x4) {\n    variable_1 : constrained_pin_transition;\n"
                        "    variable_2 : related_pin_transition;"),
              std::string::npos);
    EXPECT_NE(text.find("lu_table_template (constraint_template_4) {\n    variable_1 : constrained_pin_transition;"),
              std::string::npos);

    // the reader gets the same groups back
    Scratch scratch("kit_flop");
    Library back = read_library(scratch.file("dapath_test_typ.lib", text));
    ASSERT_EQ(back.cells.size(), 1u);
    const Cell& cell = back.cells[0];
    EXPECT_EQ(cell.arcs.size(), 10u);
    EXPECT_EQ(cell.power.size(), 9u);
    const Arc* clear = nullptr;
    for (const auto& arc : cell.arcs)
        if (arc.timing_type == "clear")
            clear = &arc;
    ASSERT_NE(clear, nullptr);
    EXPECT_NE(clear->table("cell_fall"), nullptr);
    EXPECT_EQ(clear->table("cell_rise"), nullptr);
}

TEST(LibertyWriter, ToolsReadTheKitFlopWithoutWarning)
{
    ASSERT_TRUE(on_path("sta")) << "sta (OpenSTA) is not on PATH";
    ASSERT_TRUE(on_path("yosys")) << "yosys is not on PATH";
    Library kit = read_library(kit::liberty("typ_1p20V_25C"), {"sg13g2_dfrbp_1"});
    ASSERT_EQ(kit.cells.size(), 1u);
    Scratch scratch("kit_flop_tools");
    std::string liberty = scratch.file(
        "dapath_test_typ.lib", write_library(test_header(), {inverter(), kit_flop(kit.cells[0].group)}, options()));

    ToolRun sta = sta_read(scratch, liberty);
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_FALSE(contains_nocase(sta.output, "warning")) << sta.output;
    EXPECT_FALSE(contains_nocase(sta.output, "error")) << sta.output;
    EXPECT_NE(sta.output.find("cells 2"), std::string::npos) << sta.output;

    ToolRun yosys = run_tool("yosys -p \"read_liberty -lib " + liberty + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_FALSE(contains_nocase(yosys.output, "warning")) << yosys.output;
    EXPECT_FALSE(contains_nocase(yosys.output, "error")) << yosys.output;
    EXPECT_NE(yosys.output.find("Imported 2 cell types"), std::string::npos) << yosys.output;

    // the clock pin, the clear and the constraints as OpenSTA reads them
    std::string script = scratch.file("flop.tcl",
        "read_liberty {" + liberty + "}\n"
        "puts \"clock [get_property [get_lib_pins dapath_test_typ/sg13g2_dfrbp_1/CLK] is_register_clock]\"\n"
        "report_lib_cell dapath_test_typ/sg13g2_dfrbp_1\n");
    ToolRun cell = run_tool("sta -no_init -no_splash -exit '" + script + "'");
    EXPECT_EQ(cell.status, 0) << cell.output;
    EXPECT_FALSE(contains_nocase(cell.output, "warning")) << cell.output;
    EXPECT_NE(cell.output.find("clock 1"), std::string::npos) << cell.output;
    for (const char* role : {" CLK -> Q\n  Reg Clk to Q", " RESET_B -> Q\n  Reg Set/Clr\n  v -> v",
                             " RESET_B -> Q_N\n  Reg Set/Clr\n  v -> ^", " CLK -> D\n  setup", " CLK -> D\n  hold",
                             " CLK -> RESET_B\n  recovery", " CLK -> RESET_B\n  removal", " CLK -> CLK\n  width",
                             " RESET_B -> RESET_B\n  width\n  v -> ^"})
        EXPECT_NE(cell.output.find(role), std::string::npos) << role << "\n" << cell.output;
}

// ---------------------------------------------------------------------------
// Round trip through the reader
// ---------------------------------------------------------------------------

void expect_close(double read, double written, const std::string& what)
{
    EXPECT_LE(std::abs(read - written), 1e-9 * std::abs(written)) << what << ": " << read << " against " << written;
}

void expect_close(const std::vector<double>& read, const std::vector<double>& written, const std::string& what)
{
    ASSERT_EQ(read.size(), written.size()) << what;
    for (size_t i = 0; i < read.size(); ++i)
        expect_close(read[i], written[i], what + " [" + std::to_string(i) + "]");
}

std::vector<double> flat(const std::vector<std::vector<double>>& values)
{
    std::vector<double> all;
    for (const auto& row : values)
        all.insert(all.end(), row.begin(), row.end());
    return all;
}

void expect_tables(const std::vector<Table>& read, const std::vector<Table>& written, const std::string& what)
{
    ASSERT_EQ(read.size(), written.size()) << what;
    for (size_t t = 0; t < read.size(); ++t) {
        std::string name = what + " " + written[t].name;
        EXPECT_EQ(read[t].name, written[t].name) << what;
        expect_close(read[t].index_1, written[t].index_1, name + " index_1");
        expect_close(read[t].index_2, written[t].index_2, name + " index_2");
        ASSERT_EQ(read[t].values.size(), written[t].values.size()) << name;
        if (!written[t].index_2.empty()) {
            for (size_t row = 0; row < written[t].values.size(); ++row)
                ASSERT_EQ(read[t].values[row].size(), written[t].values[row].size()) << name;
        }
        expect_close(flat(read[t].values), flat(written[t].values), name + " values");
    }
}

TEST(LibertyWriter, ReaderGetsEveryValueBack)
{
    Scratch scratch("round");
    Group kit = flop_group();
    std::vector<Cell> cells = all_cells(&kit);
    std::string path = scratch.file("dapath_test_typ.lib", write_library(test_header(), cells, options()));
    Library library = read_library(path);

    // header
    Header header = test_header();
    EXPECT_EQ(library.header.library_name.value, "dapath_test_typ");
    EXPECT_EQ(library.header.operating.name.value, header.operating.name.value);
    expect_close(library.header.operating.voltage.value, 1.2, "voltage");
    expect_close(library.header.operating.temperature.value, 25.0, "temperature");
    expect_close(library.header.nom_voltage.value, 1.2, "nom_voltage");
    for (const auto& [name, value] : header.thresholds) {
        ASSERT_TRUE(library.header.thresholds.count(name)) << name;
        expect_close(library.header.thresholds.at(name).value, value.value, name);
    }
    for (const auto& [name, text] : header.units) {
        ASSERT_TRUE(library.header.units.count(name)) << name;
        EXPECT_EQ(library.header.units.at(name).value, text.value) << name;
    }

    // cells
    ASSERT_EQ(library.cells.size(), cells.size());
    for (size_t c = 0; c < cells.size(); ++c) {
        const Cell& written = cells[c];
        const Cell& read = library.cells[c];
        ASSERT_EQ(read.name, written.name);
        expect_close(read.area, written.area, written.name + " area");
        expect_close(read.cell_leakage_power, written.cell_leakage_power, written.name + " leakage");

        ASSERT_EQ(read.leakage.size(), written.leakage.size()) << written.name;
        for (size_t k = 0; k < read.leakage.size(); ++k) {
            EXPECT_EQ(read.leakage[k].when, written.leakage[k].when);
            expect_close(read.leakage[k].value, written.leakage[k].value, written.name + " leakage state");
        }

        ASSERT_EQ(read.pins.size(), written.pins.size()) << written.name;
        for (const Pin& pin : written.pins) {
            const Pin* back = read.pin(pin.name);
            ASSERT_NE(back, nullptr) << written.name << " " << pin.name;
            std::string what = written.name + " pin " + pin.name;
            EXPECT_EQ(back->direction, pin.direction) << what;
            EXPECT_EQ(back->function, pin.function) << what;
            expect_close(back->capacitance, pin.capacitance, what + " capacitance");
            expect_close(back->rise_capacitance, pin.rise_capacitance, what + " rise_capacitance");
            expect_close(back->fall_capacitance, pin.fall_capacitance, what + " fall_capacitance");
            expect_close(back->max_capacitance, pin.max_capacitance, what + " max_capacitance");
            expect_close(back->max_transition, pin.max_transition, what + " max_transition");
        }

        // the reader returns arcs pin by pin, in the written pin order
        std::vector<const Arc*> arcs;
        std::vector<const PowerArc*> powers;
        for (const Pin& pin : written.pins) {
            for (const Arc& arc : written.arcs)
                if (arc.pin == pin.name)
                    arcs.push_back(&arc);
            for (const PowerArc& power : written.power)
                if (power.pin == pin.name)
                    powers.push_back(&power);
        }
        ASSERT_EQ(read.arcs.size(), arcs.size()) << written.name;
        for (size_t a = 0; a < arcs.size(); ++a) {
            const Arc& back = read.arcs[a];
            std::string what = written.name + " arc " + arcs[a]->related_pin + " -> " + arcs[a]->pin;
            EXPECT_EQ(back.pin, arcs[a]->pin) << what;
            EXPECT_EQ(back.related_pin, arcs[a]->related_pin) << what;
            EXPECT_EQ(back.timing_type, arcs[a]->timing_type) << what;
            EXPECT_EQ(back.timing_sense, arcs[a]->timing_sense) << what;
            EXPECT_EQ(back.when, arcs[a]->when) << what;
            EXPECT_EQ(back.sdf_cond, arcs[a]->sdf_cond) << what;
            expect_tables(back.tables, arcs[a]->tables, what);
        }
        ASSERT_EQ(read.power.size(), powers.size()) << written.name;
        for (size_t p = 0; p < powers.size(); ++p) {
            const PowerArc& back = read.power[p];
            std::string what = written.name + " power " + powers[p]->related_pin + " -> " + powers[p]->pin;
            EXPECT_EQ(back.pin, powers[p]->pin) << what;
            EXPECT_EQ(back.related_pin, powers[p]->related_pin) << what;
            EXPECT_EQ(back.when, powers[p]->when) << what;
            expect_tables(back.tables, powers[p]->tables, what);
        }
    }
}

// The kit's own header, as the reader returns it, must pass the writer and
// OpenSTA unchanged.
TEST(LibertyWriter, KitHeaderPassesOpenSta)
{
    ASSERT_TRUE(on_path("sta")) << "sta (OpenSTA) is not on PATH";
    Scratch scratch("kit_header");
    for (const std::string& corner : kit::corner_names()) {
        Library kit_library = read_library(kit::liberty(corner), {"sg13g2_inv_1"});
        WriteOptions given{"dapath_test_typ", "20261219T000000Z-test", "dapath test", ""};
        std::string text = write_library(kit_library.header, {inverter()}, given);
        EXPECT_NE(text.find("default_operating_conditions : sg13g2_stdcell_" + corner + ";"), std::string::npos);
        EXPECT_NE(text.find("Units, thresholds and operating conditions from sg13g2_stdcell_" + corner + ".lib."),
                  std::string::npos);
        std::string path = scratch.file(corner + ".lib", text);
        ToolRun result = sta_read(scratch, path);
        EXPECT_EQ(result.status, 0) << corner << "\n" << result.output;
        EXPECT_FALSE(contains_nocase(result.output, "warning")) << corner << "\n" << result.output;
        EXPECT_NE(result.output.find("cells 1"), std::string::npos) << corner << "\n" << result.output;
    }
}

// ---------------------------------------------------------------------------
// Numbers and table shapes
// ---------------------------------------------------------------------------

TEST(LibertyWriter, TenSignificantDigits)
{
    Cell cell = inverter();
    cell.arcs[0].tables[0].values[0][0] = 0.012345678987654;
    cell.arcs[0].tables[0].values[0][1] = -0.0;
    cell.area = 1.44 * 3.78;
    std::string text = write_library(test_header(), {cell}, options());
    EXPECT_NE(text.find("\"0.01234567899, 0, "), std::string::npos);
    EXPECT_NE(text.find("area : 5.4432;"), std::string::npos);
}

TEST(LibertyWriter, OneDimensionalTableAsRowOrColumn)
{
    Cell row = inverter();
    Cell column = inverter();
    Table& table = row.power[1].tables[0];
    ASSERT_EQ(table.index_2.size(), 0u);
    ASSERT_EQ(table.values.size(), 7u);
    std::vector<double> values;
    for (const auto& entry : table.values)
        values.push_back(entry.at(0));
    table.values = {values};
    EXPECT_EQ(write_library(test_header(), {row}, options()),
              write_library(test_header(), {column}, options()));
}

// ---------------------------------------------------------------------------
// Refused input
// ---------------------------------------------------------------------------

void expect_refused(const Header& header, const std::vector<Cell>& cells, const WriteOptions& given,
                    const std::string& phrase)
{
    try {
        write_library(header, cells, given);
        ADD_FAILURE() << "no error, expected one naming \"" << phrase << "\"";
    } catch (const Error& error) {
        EXPECT_NE(std::string(error.what()).find(phrase), std::string::npos) << error.what();
    }
}

TEST(LibertyWriter, RefusesMisshapenTables)
{
    Cell cell = inverter();
    cell.arcs[0].tables[2].values.pop_back();
    expect_refused(test_header(), {cell}, options(), "cell dapath_inv pin Y cell_fall: 8 rows");

    cell = inverter();
    cell.arcs[0].tables[3].values[4].push_back(0.1);
    expect_refused(test_header(), {cell}, options(), "a row of 9 values for an index_2 of 8");

    cell = inverter();
    cell.power[1].tables[0].values.front().pop_back();
    expect_refused(test_header(), {cell}, options(), "6 values for an index of 7");

    cell = inverter();
    cell.power[1].tables[1].values.front().push_back(0.1);
    expect_refused(test_header(), {cell}, options(), "scalar table holds 2 values");

    cell = inverter();
    cell.power[1].tables[0].index_1.clear();
    cell.power[1].tables[0].index_2.assign(1, 0.1);
    expect_refused(test_header(), {cell}, options(), "index_2 without index_1");
}

TEST(LibertyWriter, RefusesIndexThatDoesNotIncrease)
{
    // equal neighbours are the first case past the limit
    for (size_t entry : {size_t(1), size_t(6)}) {
        Cell cell = inverter();
        auto& index = cell.arcs[0].tables[1].index_2;
        index[entry] = index[entry - 1];
        expect_refused(test_header(), {cell}, options(),
                       "rise_transition index_2: index is not strictly increasing at entry " +
                           std::to_string(entry + 1));
    }
    Cell cell = inverter();
    auto& index = cell.arcs[0].tables[2].index_1;
    std::swap(index[3], index[4]);
    expect_refused(test_header(), {cell}, options(), "cell_fall index_1: index is not strictly increasing");
}

TEST(LibertyWriter, RefusesValueThatIsNotFinite)
{
    Cell cell = inverter();
    cell.arcs[0].tables[0].values[3][3] = std::nan("");
    expect_refused(test_header(), {cell}, options(), "cell_rise: value is not finite");

    cell = inverter();
    cell.power[0].tables[1].values[0][0] = INFINITY;
    expect_refused(test_header(), {cell}, options(), "fall_power: value is not finite");
}

TEST(LibertyWriter, RefusesOtherUnits)
{
    Header header = test_header();
    header.units["time_unit"].value = "1ps";
    header.units["time_unit"].where = {"kit.lib", 29};
    expect_refused(header, {inverter()}, options(), "kit.lib:29: time_unit is \"1ps\"");

    header = test_header();
    header.units["capacitive_load_unit"].value = "1,ff";
    expect_refused(header, {inverter()}, options(), "dapath_test_typ.lib: capacitive_load_unit is \"1,ff\"");

    header = test_header();
    header.units["capacitive_load_unit"].value = "1 , PF";
    EXPECT_NO_THROW(write_library(header, {inverter()}, options()));

    header = test_header();
    header.units.erase("leakage_power_unit");
    expect_refused(header, {inverter()}, options(), "header has no leakage_power_unit");

    header = test_header();
    header.thresholds.erase("slew_upper_threshold_pct_fall");
    expect_refused(header, {inverter()}, options(), "header has no slew_upper_threshold_pct_fall");

    header = test_header();
    header.default_operating_conditions.value = "other";
    expect_refused(header, {inverter()}, options(), "default_operating_conditions other is not the group");
}

TEST(LibertyWriter, RefusesBrokenCells)
{
    Cell cell = inverter();
    cell.arcs[0].related_pin = "B";
    expect_refused(test_header(), {cell}, options(), "related pin B is not a pin of the cell");

    cell = inverter();
    cell.arcs[0].pin = "Z";
    expect_refused(test_header(), {cell}, options(), "arc on unknown pin Z");

    cell = inverter();
    cell.power[0].related_pin = "B";
    expect_refused(test_header(), {cell}, options(), "internal_power of Y: related pin B");

    cell = inverter();
    cell.pins[1].max_capacitance = 0.0;
    expect_refused(test_header(), {cell}, options(), "pin Y: max_capacitance must be positive");

    cell = inverter();
    cell.pins[0].fall_capacitance = 0.0;
    expect_refused(test_header(), {cell}, options(), "pin A: input capacitance must be positive");

    cell = inverter();
    cell.pins[0].max_transition = 0.0;
    expect_refused(test_header(), {cell}, options(), "pin A: max_transition must be positive");

    cell = inverter();
    cell.area = 0.0;
    expect_refused(test_header(), {cell}, options(), "area must be positive");

    cell = inverter();
    cell.arcs[0].tables.erase(cell.arcs[0].tables.begin() + 3);
    expect_refused(test_header(), {cell}, options(), "cell_fall and fall_transition must come together");

    cell = inverter();
    cell.arcs[0].tables[0].name = "cell_rose";
    expect_refused(test_header(), {cell}, options(), "unknown table \"cell_rose\"");

    cell = inverter();
    cell.power[0].tables[0].name = "cell_rise";
    expect_refused(test_header(), {cell}, options(), "cell_rise is not a power table");

    cell = inverter();
    cell.arcs[0].when = "A\"";
    expect_refused(test_header(), {cell}, options(), "quote, backslash or line break");

    expect_refused(test_header(), {inverter(), inverter()}, options(), "cell dapath_inv given twice");
}

TEST(LibertyWriter, RefusesBadOptions)
{
    expect_refused(test_header(), {inverter()}, {"dapath test", "run", "gen", ""}, "is not a plain identifier");
    expect_refused(test_header(), {inverter()}, {"dapath_test", "", "gen", ""}, "run name is empty");
    expect_refused(test_header(), {inverter()}, {"dapath_test", "run */", "gen", ""}, "\"*/\" in run name");
    expect_refused(test_header(), {inverter()}, {"dapath_test", "run\"", "gen", ""}, "quote, backslash");
    expect_refused(test_header(), {inverter()}, {"dapath_test", "run", "gen", "marked */"}, "or a quote in the mark");
}

// ---------------------------------------------------------------------------
// Driver waveform
// ---------------------------------------------------------------------------

// The committed file is the writer's output for these cells before the
// waveform option existed.
TEST(LibertyWriter, NoWaveformKeepsText)
{
    Group kit = flop_group();
    std::string before = read_file(cases + "three_cells.lib");
    EXPECT_EQ(write_library(test_header(), all_cells(&kit), options()), before);

    WriteOptions given = options();
    given.waveform = std::nullopt;
    EXPECT_EQ(write_library(test_header(), all_cells(&kit), given), before);
}

TEST(LibertyWriter, WaveformOnlyAddsItsLines)
{
    Group kit = flop_group();
    std::string text = write_library(test_header(), all_cells(&kit), options(waveform()));

    std::stringstream lines(text);
    std::string line, kept;
    int closed = -1;
    size_t pin_lines = 0;
    while (std::getline(lines, line)) {
        if (line == "  lu_table_template (driver_waveform_template) {")
            closed = 0;
        if (closed >= 0 && closed < 2) {
            if (line == "  }")
                ++closed;
            continue;
        }
        if (line == "      driver_waveform_rise : \"dapath_wave\";" ||
            line == "      driver_waveform_fall : \"dapath_wave\";") {
            ++pin_lines;
            continue;
        }
        kept += line + "\n";
    }
    EXPECT_EQ(closed, 2);
    // two edges on each of five inputs: A, A and B, CLK and D
    EXPECT_EQ(pin_lines, 10u);
    EXPECT_EQ(kept, read_file(cases + "three_cells.lib"));
}

TEST(LibertyWriter, WaveformText)
{
    DriverWaveform shape = waveform();
    shape.slews = {0.02, 0.5};
    shape.voltages = {0.0, 0.5, 1.0};
    shape.times = {{0.0, 0.012, 0.0333333333333}, {0.0, 0.3, 0.8333333333333}};
    std::string text = write_library(test_header(), {inverter()}, options(shape));
    EXPECT_NE(text.find("  lu_table_template (driver_waveform_template) {\n"
                        "    variable_1 : input_net_transition;\n"
                        "    variable_2 : normalized_voltage;\n"
                        "    index_1 (\"0.02, 0.5\");\n"
                        "    index_2 (\"0, 0.5, 1\");\n"
                        "  }\n"
                        "  normalized_driver_waveform (driver_waveform_template) {\n"
                        "    driver_waveform_name : \"dapath_wave\";\n"
                        "    index_1 (\"0.02, 0.5\");\n"
                        "    index_2 (\"0, 0.5, 1\");\n"
                        "    values ( \\\n"
                        "      \"0, 0.012, 0.03333333333\", \\\n"
                        "      \"0, 0.3, 0.8333333333\" \\\n"
                        "    );\n"
                        "  }\n"
                        "  cell (dapath_inv) {\n"),
              std::string::npos)
        << text.substr(0, 2000);
    EXPECT_NE(text.find("      max_transition : 2.5074;\n"
                        "      driver_waveform_rise : \"dapath_wave\";\n"
                        "      driver_waveform_fall : \"dapath_wave\";\n"),
              std::string::npos);
}

// Two slews and the two shares 0 and 1 are the least that is written.
TEST(LibertyWriter, WaveformAtItsLimits)
{
    DriverWaveform shape = waveform();
    shape.slews = {0.01, 0.02};
    shape.voltages = {0.0, 1.0};
    shape.times = {{0.0, 0.0166}, {0.0, 0.0333}};
    std::string text = write_library(test_header(), {inverter()}, options(shape));
    EXPECT_NE(text.find("    index_2 (\"0, 1\");\n"), std::string::npos);
    EXPECT_NE(text.find("      \"0, 0.0333\" \\\n"), std::string::npos);
}

std::vector<double> numbers(const Attribute* attribute)
{
    std::vector<double> all;
    if (!attribute)
        return all;
    for (const std::string& text : attribute->values) {
        std::vector<double> part = liberty::number_list(text, attribute->where);
        all.insert(all.end(), part.begin(), part.end());
    }
    return all;
}

TEST(LibertyWriter, ReaderGetsWaveformBack)
{
    Scratch scratch("waveform_round");
    Group kit = flop_group();
    std::vector<Cell> cells = all_cells(&kit);
    DriverWaveform shape = waveform();
    std::string path =
        scratch.file("dapath_test_typ.lib", write_library(test_header(), cells, options(shape)));
    Library library = read_library(path);
    ASSERT_EQ(library.cells.size(), cells.size());

    // template
    const Group* model = library.tree.child("lu_table_template", "driver_waveform_template");
    ASSERT_NE(model, nullptr);
    EXPECT_EQ(model->simple("variable_1").value_or(""), "input_net_transition");
    EXPECT_EQ(model->simple("variable_2").value_or(""), "normalized_voltage");
    expect_close(numbers(model->attribute("index_1")), shape.slews, "template index_1");
    expect_close(numbers(model->attribute("index_2")), shape.voltages, "template index_2");

    // waveform group
    std::vector<const Group*> groups = library.tree.children("normalized_driver_waveform");
    ASSERT_EQ(groups.size(), 1u);
    const Group& group = *groups.front();
    ASSERT_EQ(group.args, std::vector<std::string>{"driver_waveform_template"});
    EXPECT_EQ(group.simple("driver_waveform_name").value_or(""), "dapath_wave");
    expect_close(numbers(group.attribute("index_1")), shape.slews, "index_1");
    expect_close(numbers(group.attribute("index_2")), shape.voltages, "index_2");
    const Attribute* values = group.attribute("values");
    ASSERT_NE(values, nullptr);
    ASSERT_EQ(values->values.size(), shape.times.size());
    for (size_t row = 0; row < shape.times.size(); ++row)
        expect_close(liberty::number_list(values->values[row], values->where), shape.times[row],
                     "values row " + std::to_string(row + 1));

    // every input names it for both edges, no output does
    for (const Cell& cell : library.cells)
        for (const Pin& pin : cell.pins) {
            const Group* pin_group = cell.group->child("pin", pin.name);
            ASSERT_NE(pin_group, nullptr) << cell.name << " " << pin.name;
            std::string expected = pin.direction == "input" ? "dapath_wave" : "";
            for (const char* edge : {"driver_waveform_rise", "driver_waveform_fall"})
                EXPECT_EQ(pin_group->simple(edge).value_or(""), expected) << cell.name << " " << pin.name;
        }
}

TEST(LibertyWriter, ToolsReadWaveformWithoutWarning)
{
    ASSERT_TRUE(on_path("sta")) << "sta (OpenSTA) is not on PATH";
    ASSERT_TRUE(on_path("yosys")) << "yosys is not on PATH";
    Scratch scratch("waveform_tools");
    Group kit = flop_group();
    std::string liberty = scratch.file("dapath_test_typ.lib",
                                       write_library(test_header(), all_cells(&kit), options(waveform())));

    ToolRun sta = sta_read(scratch, liberty);
    EXPECT_EQ(sta.status, 0) << sta.output;
    EXPECT_FALSE(contains_nocase(sta.output, "warning")) << sta.output;
    EXPECT_FALSE(contains_nocase(sta.output, "error")) << sta.output;
    EXPECT_NE(sta.output.find("cells 3"), std::string::npos) << sta.output;

    ToolRun yosys = run_tool("yosys -p \"read_liberty -lib " + liberty + "\"");
    EXPECT_EQ(yosys.status, 0) << yosys.output;
    EXPECT_FALSE(contains_nocase(yosys.output, "warning")) << yosys.output;
    EXPECT_FALSE(contains_nocase(yosys.output, "error")) << yosys.output;
    EXPECT_NE(yosys.output.find("Imported 3 cell types"), std::string::npos) << yosys.output;
}

// OpenSTA's NLDM delay does not depend on the input shape, but its
// write_path_spice drives the path input with the waveform of the pin that
// the input drives. Points are (s, V).
std::vector<std::pair<double, double>> input_source(const Scratch& scratch, const std::string& liberty,
                                                    const std::string& edge, double slew)
{
    std::string netlist = scratch.file("top.v",
        "module top (in, out);\n  input in;\n  output out;\n"
        "  dapath_inv u1 (.A(in), .Y(out));\nendmodule\n");
    std::string subckt = scratch.file("cells.sp",
        ".subckt dapath_inv A Y VDD VSS\n"
        "M1 Y A VDD VDD pmos W=1u L=0.13u\n"
        "M2 Y A VSS VSS nmos W=1u L=0.13u\n"
        ".ends\n");
    std::string models = scratch.file("models.sp", "* none\n");
    std::string deck = scratch.path("path.sp");
    fs::remove(deck + "_1.sp");
    std::string script = scratch.file("spice.tcl",
        "read_liberty {" + liberty + "}\n"
        "read_verilog {" + netlist + "}\n"
        "link_design top\n"
        "create_clock -name clk -period 10\n"
        "set_input_delay 0 -clock clk [get_ports in]\n"
        "set_output_delay 0 -clock clk [get_ports out]\n"
        "set_input_transition " + fmt::format("{:.10g}", slew) + " [get_ports in]\n"
        "set_load 0.005 [get_ports out]\n"
        "write_path_spice -path_args {-" + edge + "_from in -to out} -spice_file {" + deck +
        "} -lib_subckt_file {" + subckt + "} -model_file {" + models +
        "} -power VDD -ground VSS -simulator ngspice\n");
    ToolRun result = run_tool("sta -no_init -no_splash -exit '" + script + "'");
    EXPECT_EQ(result.status, 0) << result.output;
    EXPECT_FALSE(contains_nocase(result.output, "warning")) << result.output;
    EXPECT_FALSE(contains_nocase(result.output, "error")) << result.output;

    std::vector<std::pair<double, double>> points;
    if (!fs::exists(deck + "_1.sp")) {
        ADD_FAILURE() << "write_path_spice wrote no " << deck << "_1.sp\n" << result.output;
        return points;
    }
    std::string text = read_file(deck + "_1.sp");
    size_t at = text.find(" in 0 pwl(");
    if (at == std::string::npos) {
        ADD_FAILURE() << "no pwl source on net in:\n" << text;
        return points;
    }
    std::stringstream lines(text.substr(text.find('\n', at) + 1));
    std::string line;
    while (std::getline(lines, line) && line.rfind("+)", 0) != 0) {
        std::stringstream fields(line.substr(line.rfind('+', 0) == 0 ? 1 : 0));
        double time = 0.0, volts = 0.0;
        if (!(fields >> time >> volts)) {
            ADD_FAILURE() << "unparsed pwl line \"" << line << "\"";
            return {};
        }
        points.emplace_back(time, volts);
    }
    return points;
}

TEST(LibertyWriter, OpenStaDrivesInputsWithWaveform)
{
    ASSERT_TRUE(on_path("sta")) << "sta (OpenSTA) is not on PATH";
    Scratch scratch("waveform_spice");
    const double vdd = test_header().operating.voltage.value;

    // without a waveform the source is a straight ramp of three points
    std::string plain = scratch.file("plain.lib", write_library(test_header(), {inverter()}, options()));
    EXPECT_EQ(input_source(scratch, plain, "rise", 0.1234567890123).size(), 3u);

    for (double power : {1.0, 1.7}) {
        DriverWaveform shape = waveform("dapath_wave", power);
        std::string liberty = scratch.file("shaped.lib",
                                           write_library(test_header(), {inverter()}, options(shape)));
        const std::vector<double>& row = shape.times[1];
        for (const std::string edge : {"rise", "fall"}) {
            std::string what = edge + " at power " + fmt::format("{}", power);
            auto points = input_source(scratch, liberty, edge, shape.slews[1]);
            // a held start, one point a share, a held end
            ASSERT_EQ(points.size(), row.size() + 2) << what;
            for (size_t i = 0; i < row.size(); ++i) {
                double share = edge == "rise" ? shape.voltages[i] : 1.0 - shape.voltages[i];
                // the deck prints four significant digits
                EXPECT_NEAR(points[i + 1].first, row[i] * 1e-9, 6e-4 * row[i] * 1e-9 + 1e-16)
                    << what << " point " << i;
                EXPECT_NEAR(points[i + 1].second, share * vdd, 6e-4 * vdd) << what << " point " << i;
            }
        }
    }
}

TEST(LibertyWriter, RefusesWaveformName)
{
    for (const char* name : {"", "dapath wave", "2wave", "wave-1", "wave\"", "wave\\"}) {
        DriverWaveform shape = waveform(name);
        expect_refused(test_header(), {inverter()}, options(shape),
                       "driver waveform name \"" + std::string(name) + "\" is not a plain identifier");
    }
    EXPECT_NO_THROW(write_library(test_header(), {inverter()}, options(waveform("_wave2"))));
}

TEST(LibertyWriter, RefusesWaveformOfOtherSize)
{
    DriverWaveform shape = waveform();
    shape.times.pop_back();
    expect_refused(test_header(), {inverter()}, options(shape), "driver waveform dapath_wave: 2 rows of times for 3 slews");

    shape = waveform();
    shape.times.push_back(shape.times.back());
    expect_refused(test_header(), {inverter()}, options(shape), "4 rows of times for 3 slews");

    shape = waveform();
    shape.times[2].push_back(2.0);
    expect_refused(test_header(), {inverter()}, options(shape), "times row 3: 8 values for 7 voltages");

    shape = waveform();
    shape.times[0].pop_back();
    expect_refused(test_header(), {inverter()}, options(shape), "times row 1: 6 values for 7 voltages");

    shape = waveform();
    shape.slews = {0.1};
    shape.times = {shape.times[0]};
    expect_refused(test_header(), {inverter()}, options(shape), "1 slews, at least 2 are needed");
}

TEST(LibertyWriter, RefusesWaveformSlewsThatDoNotRise)
{
    DriverWaveform shape = waveform();
    shape.slews[2] = shape.slews[1];
    expect_refused(test_header(), {inverter()}, options(shape),
                   "dapath_wave slews: index is not strictly increasing at entry 3");

    shape = waveform();
    std::swap(shape.slews[0], shape.slews[1]);
    expect_refused(test_header(), {inverter()}, options(shape),
                   "dapath_wave slews: index is not strictly increasing at entry 2");

    shape = waveform();
    shape.slews[0] = 0.0;
    expect_refused(test_header(), {inverter()}, options(shape), "slews must be positive");
}

TEST(LibertyWriter, RefusesWaveformVoltages)
{
    // just past each end
    for (auto [index, value] : {std::pair<size_t, double>{0, 1e-9}, {0, -1e-9}, {6, 1.0 - 1e-9}, {6, 1.0 + 1e-9}}) {
        DriverWaveform shape = waveform();
        shape.voltages[index] = value;
        expect_refused(test_header(), {inverter()}, options(shape), "voltages must run from 0 to 1");
    }

    DriverWaveform shape = waveform();
    shape.voltages[3] = shape.voltages[2];
    expect_refused(test_header(), {inverter()}, options(shape),
                   "dapath_wave voltages: index is not strictly increasing at entry 4");

    shape = waveform();
    std::swap(shape.voltages[4], shape.voltages[5]);
    expect_refused(test_header(), {inverter()}, options(shape),
                   "dapath_wave voltages: index is not strictly increasing at entry 6");

    shape = waveform();
    shape.voltages.clear();
    for (auto& row : shape.times)
        row.clear();
    expect_refused(test_header(), {inverter()}, options(shape), "voltages must run from 0 to 1");
}

TEST(LibertyWriter, RefusesWaveformRowThatDoesNotRise)
{
    // equal neighbours are the first case past the limit, in the first and last row
    for (size_t row : {size_t(0), size_t(2)}) {
        DriverWaveform shape = waveform();
        shape.times[row][4] = shape.times[row][3];
        expect_refused(test_header(), {inverter()}, options(shape),
                       "times row " + std::to_string(row + 1) + ": time does not rise at entry 5");
    }

    DriverWaveform shape = waveform();
    std::swap(shape.times[1][5], shape.times[1][6]);
    expect_refused(test_header(), {inverter()}, options(shape), "times row 2: time does not rise at entry 7");
}

TEST(LibertyWriter, RefusesWaveformValueThatIsNotFinite)
{
    DriverWaveform shape = waveform();
    shape.times[1][2] = std::nan("");
    expect_refused(test_header(), {inverter()}, options(shape), "dapath_wave times row 2: value is not finite");

    shape = waveform();
    shape.times[2][6] = INFINITY;
    expect_refused(test_header(), {inverter()}, options(shape), "dapath_wave times row 3: value is not finite");

    shape = waveform();
    shape.slews[1] = std::nan("");
    expect_refused(test_header(), {inverter()}, options(shape), "dapath_wave slews: value is not finite");

    shape = waveform();
    shape.voltages[2] = -INFINITY;
    expect_refused(test_header(), {inverter()}, options(shape), "dapath_wave voltages: value is not finite");
}

// ---------------------------------------------------------------------------
// LEF cell areas
// ---------------------------------------------------------------------------

std::string lef_error(const std::string& path)
{
    try {
        lef::read_cell_areas(path);
    } catch (const Error& error) {
        return error.what();
    }
    return "";
}

TEST(CellAreas, KitInverter)
{
    std::map<std::string, double> areas = lef::read_cell_areas(kit::cell_lef());
    ASSERT_TRUE(areas.count("sg13g2_inv_1"));
    EXPECT_NEAR(areas["sg13g2_inv_1"], 1.44 * 3.78, 1e-12);
    for (const char* cell : {"sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_xor2_1",
                             "sg13g2_mux2_2", "sg13g2_nor3_2", "sg13g2_buf_8"}) {
        ASSERT_TRUE(areas.count(cell)) << cell;
        EXPECT_GT(areas[cell], areas["sg13g2_inv_1"]) << cell;
    }
    EXPECT_FALSE(areas.count("CoreSite"));
}

TEST(CellAreas, SmallFile)
{
    std::map<std::string, double> areas = lef::read_cell_areas(cases + "two_cells.lef");
    ASSERT_EQ(areas.size(), 2u);
    EXPECT_DOUBLE_EQ(areas["test_inv_1"], 1.44 * 3.78);
    EXPECT_DOUBLE_EQ(areas["test_nand2_1"], 1.92 * 3.78);
}

TEST(CellAreas, GarbledSizeFails)
{
    std::string message = lef_error(cases + "garbled_size.lef");
    EXPECT_NE(message.find("garbled_size.lef:48: macro test_nand2_1: SIZE"), std::string::npos) << message;
}

// Each variant of the good file must fail at its own line.
TEST(CellAreas, OtherBrokenFilesFail)
{
    std::string good = read_file(cases + "two_cells.lef");
    struct Variant {
        std::string from;
        std::string to;
        std::string phrase;
    };
    const std::vector<Variant> variants = {
        {"SIZE 1.92 BY 3.78 ;", "SIZE 1.92 3.78 ;", ":48: macro test_nand2_1: SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "SIZE 1.92 BY 3.78", ":48: macro test_nand2_1: SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "SIZE 1.92x BY 3.78 ;", ":48: macro test_nand2_1: SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "SIZE 0 BY 3.78 ;", ":48: macro test_nand2_1: SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "SIZE 1.92 BY -3.78 ;", ":48: macro test_nand2_1: SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "SIZE 1.92 BY 3.78 ; SIZE 1 BY 1 ;", ":48: macro test_nand2_1: second SIZE"},
        {"SIZE 1.92 BY 3.78 ;", "", ":45: macro test_nand2_1 has no SIZE"},
        {"END test_nand2_1", "END nand2", ":45: macro test_nand2_1 has no END test_nand2_1"},
        {"END test_inv_1", "END inv", ":45: MACRO inside macro test_inv_1"},
        {"MACRO test_nand2_1", "MACRO test_inv_1", ":45: macro test_inv_1 given twice"},
        {"NETEXPR \"VDD VDD!\" ;", "NETEXPR \"VDD VDD! ;", ":36: unterminated string"},
        {"END PROPERTYDEFINITIONS", "", ":8: PROPERTYDEFINITIONS has no END"},
    };
    Scratch scratch("lef");
    for (const auto& variant : variants) {
        std::string text = good;
        size_t at = text.find(variant.from);
        ASSERT_NE(at, std::string::npos) << variant.from;
        text.replace(at, variant.from.size(), variant.to);
        std::string message = lef_error(scratch.file("broken.lef", text));
        EXPECT_NE(message.find("broken.lef" + variant.phrase), std::string::npos)
            << variant.to << " gave: " << message;
    }
}

TEST(CellAreas, MissingFileFails)
{
    std::string message = lef_error(cases + "no_such_file.lef");
    EXPECT_NE(message.find("no_such_file.lef: cannot read"), std::string::npos) << message;
}

}  // namespace
