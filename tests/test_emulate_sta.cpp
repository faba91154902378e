// ---------------------------------------------------------------------------
// test_emulate_sta.cpp  emulated chain stages against OpenSTA
// ---------------------------------------------------------------------------
#include "calibrate/chain_run.hpp"
#include "calibrate/emulate.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/numbers.hpp"
#include "chains.hpp"
#include "helpers.hpp"
#include "spice/session.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fmt/format.h>
#include <map>
#include <memory>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>
#include <vector>

using namespace dapath;
using namespace dapath::calibrate;
using namespace dapath::spice;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::named;
using dapath::test_helpers::typical;

namespace fs = std::filesystem;

namespace {

const std::string kChains = test_helpers::test_folder() + "/cases/calibration";
const std::string kCases  = test_helpers::test_folder() + "/cases/calibration_sta";

// OpenSTA interpolates the table while the emulation is exact, so they may
// differ by the characterisation's bound at a point between index values.
constexpr double kTolerance = 0.05;

constexpr const char* kEndInput  = "A";
constexpr const char* kEndOutput = "Y";

std::string run_folder(const std::string& name)
{
    std::string dir =
        (fs::temp_directory_path() / ("dapath_emulate_sta_" + name + "_" + std::to_string(getpid()))).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// ---------------------------------------------------------------------------
// structural netlist of a chain
// ---------------------------------------------------------------------------

std::string tie(bool high) { return high ? "1'b1" : "1'b0"; }

// Named connections in the cell's port order. Supply ports and open
// outputs are left out, as the library has no pg_pin.
std::string instance(const Chain& chain, const std::string& cell, const std::string& name,
                     const std::map<std::string, std::string>& nets)
{
    const std::vector<std::string>& ports = chain.ports.at(cell);
    std::vector<std::string> connections;
    for (const auto& port : ports) {
        auto found = nets.find(port);
        if (found != nets.end())
            connections.push_back(fmt::format(".{}({})", port, found->second));
    }
    for (const auto& [pin, net] : nets)
        if (std::find(ports.begin(), ports.end(), pin) == ports.end())
            throw Error(fmt::format("{}: {} of {} has no pin {}", chain.file, name, cell, pin));
    return fmt::format("  {} {} ({});\n", cell, name, fmt::join(connections, ", "));
}

std::map<std::string, std::string> tied(const std::map<std::string, bool>& sides)
{
    std::map<std::string, std::string> nets;
    for (const auto& [pin, high] : sides)
        nets[pin] = tie(high);
    return nets;
}

// Port src drives X0, stage k is Xk from net n(k-1) to nk, fanout m of
// stage k is XFk_m, and XEND drives port sink.
std::string chain_netlist(const Chain& chain)
{
    const size_t count = chain.stages.size();
    if (count == 0)
        throw Error(chain.file + ": chain " + chain.name + " has no stage");

    std::vector<std::string> wires;
    for (size_t k = 0; k <= count; ++k)
        wires.push_back("n" + std::to_string(k));

    std::string text = fmt::format("module {} (src, sink);\n  input  src;\n  output sink;\n  wire   {};\n\n",
                                   chain.name, fmt::join(wires, ", "));
    text += instance(chain, kChainEndCell, "X0", {{kEndInput, "src"}, {kEndOutput, "n0"}});
    for (size_t k = 1; k <= count; ++k) {
        const Stage& stage = chain.stages[k - 1];
        auto nets = tied(stage.sides);
        nets[stage.input] = wires[k - 1];
        nets[stage.output] = wires[k];
        text += instance(chain, stage.cell, "X" + std::to_string(k), nets);
        for (size_t m = 0; m < stage.fanout.size(); ++m) {
            const Fanout& load = stage.fanout[m];
            auto load_nets = tied(load.sides);
            load_nets[load.pin] = wires[k];
            text += instance(chain, load.cell, fmt::format("XF{}_{}", k, m + 1), load_nets);
        }
    }
    text += instance(chain, kChainEndCell, "XEND", {{kEndInput, wires[count]}, {kEndOutput, "sink"}});
    return text + "endmodule\n";
}

// Settings for chain_timing.tcl. The wire of every stage net is the one the
// chain run used, and the driver's own net carries none, as in the deck.
std::string timing_settings(const Chain& chain, const ChainResult& whole, const std::string& liberty,
                            const std::string& netlist)
{
    std::vector<std::string> loads;
    for (size_t k = 0; k < whole.stages.size(); ++k)
        loads.push_back(fmt::format("n{} {:.9g}", k + 1, whole.stages[k].load.net_capacitance * 1e15));
    return fmt::format("set liberty     {{{}}}\n"
                       "set netlist     {{{}}}\n"
                       "set design      {}\n"
                       "set source_slew {:.9g}\n"
                       "set net_loads   {{{}}}\n"
                       "source {{{}}}\n",
                       liberty, netlist, chain.name, chain.source_slew * 1e12, fmt::join(loads, " "),
                       kCases + "/chain_timing.tcl");
}

// Runs sta on chain.tcl in dir and returns what it printed. The time-out
// only stops a hung tool, and reaching it is a failure.
std::string run_sta(const std::string& dir)
{
    const std::string command = "cd '" + dir +
                                "' && timeout 120 sta -no_init -no_splash -threads 1 -exit chain.tcl "
                                "</dev/null >sta.txt 2>&1";
    const int raw = std::system(command.c_str());
    const int status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    const std::string output = fs::exists(dir + "/sta.txt") ? read_file(dir + "/sta.txt") : "";
    if (status != 0)
        throw Error(fmt::format("sta on {}/chain.tcl exited with status {}:\n{}", dir, status, output));
    return output;
}

// ---------------------------------------------------------------------------
// report_checks rows
// ---------------------------------------------------------------------------

struct StaRow {
    std::string cell;  // "in" and "out" for the ports
    bool rises = false;
    double slew = 0.0;   // ps
    double delay = 0.0;  // ps, the increment up to this pin
    int line = 0;
};

struct StaReport {
    std::string origin;
    std::map<std::string, StaRow> paths[2];  // by pin, [0] from the rising source
};

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// One path section is read between its "=== source" line and the next
// marker. A row is any line with an edge mark, and every row but the
// external delay must be numbers, the mark, a pin and its cell.
StaReport read_sta_report(const std::string& text, const std::string& origin)
{
    StaReport report;
    report.origin = origin;
    std::istringstream lines(text);
    std::string line;
    int number = 0, section = -1;
    bool ended = false, seen[2] = {false, false}, time_unit = false, load_unit = false;
    bool startpoint = false, endpoint = false;

    auto close_section = [&] {
        if (section >= 0 && !(startpoint && endpoint))
            throw Error(fmt::format("{}: source {} path is not from port src to port sink", origin,
                                    section == 0 ? "rise" : "fall"));
    };

    while (std::getline(lines, line)) {
        ++number;
        const std::string where = fmt::format("{}:{}", origin, number);
        const std::vector<std::string> words = words_of(line);
        if (words.empty())
            continue;
        if (ended)
            throw Error(where + ": text after the end of the reports");
        if (words[0].rfind("Error", 0) == 0 || words[0].rfind("Warning", 0) == 0)
            throw Error(where + ": sta reported \"" + line + "\"");

        // units and section markers
        if (words.size() == 2 && words[0] == "time") {
            if (words[1] != "1ps")
                throw Error(where + ": time unit " + words[1] + ", not 1ps");
            time_unit = true;
            continue;
        }
        if (words.size() == 2 && words[0] == "capacitance") {
            if (words[1] != "1fF")
                throw Error(where + ": capacitance unit " + words[1] + ", not 1fF");
            load_unit = true;
            continue;
        }
        if (words[0] == "===") {
            close_section();
            if (words.size() == 3 && words[1] == "source" && (words[2] == "rise" || words[2] == "fall")) {
                section = words[2] == "rise" ? 0 : 1;
                if (seen[section])
                    throw Error(where + ": source " + words[2] + " given twice");
                seen[section] = true;
                startpoint = endpoint = false;
            } else if (words.size() == 2 && words[1] == "end") {
                section = -1;
                ended = true;
            } else {
                throw Error(where + ": unknown marker \"" + line + "\"");
            }
            continue;
        }
        if (section < 0)
            continue;
        if (line.rfind("Startpoint: ", 0) == 0) {
            startpoint = line == "Startpoint: src (input port)";
            continue;
        }
        if (line.rfind("Endpoint: ", 0) == 0) {
            endpoint = line == "Endpoint: sink (output port)";
            continue;
        }

        // path rows
        size_t mark = 0;
        while (mark < words.size() && words[mark] != "^" && words[mark] != "v")
            ++mark;
        if (mark == words.size())
            continue;
        if (words.size() == mark + 4 && words[mark + 1] == "input" && words[mark + 2] == "external")
            continue;
        const std::string& cell = words.back();
        if (words.size() != mark + 3 || cell.size() < 3 || cell.front() != '(' || cell.back() != ')')
            throw Error(where + ": row \"" + line + "\" is not numbers, edge, pin and (cell)");
        if (mark < 3 || mark > 4)
            throw Error(where + ": row \"" + line + "\" has " + std::to_string(mark) + " numbers, not 3 or 4");
        std::vector<double> values(mark);
        for (size_t index = 0; index < mark; ++index)
            if (!parse_number(words[index], values[index]))
                throw Error(where + ": \"" + words[index] + "\" is not a number");

        StaRow row;
        row.cell = cell.substr(1, cell.size() - 2);
        row.rises = words[mark] == "^";
        row.slew = values[mark - 3];
        row.delay = values[mark - 2];
        row.line = number;
        if (!report.paths[section].emplace(words[mark + 1], row).second)
            throw Error(where + ": pin " + words[mark + 1] + " appears twice in one path");
    }

    if (!time_unit || !load_unit)
        throw Error(origin + ": no report_units lines for time and capacitance");
    if (!seen[0] || !seen[1])
        throw Error(origin + ": a path from the " + (seen[0] ? "falling" : "rising") + " source is missing");
    if (!ended)
        throw Error(origin + ": the reports do not end, so sta stopped early");
    return report;
}

// The row of a pin on the path from one source edge, which must be of the
// cell and edge given.
const StaRow& sta_row(const StaReport& report, int source, const std::string& pin, const std::string& cell,
                      bool rises)
{
    const char* path = source == 0 ? "rising" : "falling";
    auto found = report.paths[source].find(pin);
    if (found == report.paths[source].end())
        throw Error(fmt::format("{}: no row for {} on the path from the {} source", report.origin, pin, path));
    const StaRow& row = found->second;
    if (row.cell != cell)
        throw Error(fmt::format("{}:{}: {} is of {}, not {}", report.origin, row.line, pin, row.cell, cell));
    if (row.rises != rises)
        throw Error(fmt::format("{}:{}: {} {} on the path from the {} source, not {}", report.origin, row.line, pin,
                                row.rises ? "rises" : "falls", path, rises ? "rising" : "falling"));
    return row;
}

std::string sample_report() { return read_file(kCases + "/chain_seven_typ_report.txt"); }

// sample with the first FROM replaced, which must be there
std::string edited(const std::string& from, const std::string& to)
{
    std::string text = sample_report();
    const size_t at = text.find(from);
    if (at == std::string::npos)
        throw std::logic_error("sample has no \"" + from + "\"");
    return text.replace(at, from.size(), to);
}

}  // namespace

// ---------------------------------------------------------------------------
// netlist
// ---------------------------------------------------------------------------

TEST(EmulateSta, NetlistFollowsTheChain)
{
    std::vector<Chain> chains = read_chains(kChains);
    const Chain& seven = named(chains, "chain_seven");
    const std::string netlist = chain_netlist(seven);

    EXPECT_TRUE(contains(netlist, "module chain_seven (src, sink);\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "wire   n0, n1, n2, n3, n4, n5, n6, n7;\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_inv_1 X0 (.Y(n0), .A(src));\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_inv_1 X1 (.Y(n1), .A(n0));\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_nand2_1 X2 (.Y(n2), .A(n1), .B(1'b1));\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_inv_1 XF3_1 (.A(n3));\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_buf_8 X6 (.X(n6), .A(n5));\n")) << netlist;
    EXPECT_TRUE(contains(netlist, "  sg13g2_inv_1 XEND (.Y(sink), .A(n7));\n")) << netlist;

    // one line for every stage, fanout, the driver and the end
    size_t instances = 2;
    for (size_t k = 0; k < seven.stages.size(); ++k) {
        const Stage& stage = seven.stages[k];
        instances += 1 + stage.fanout.size();
        const std::string line = fmt::format("  {} X{} (", stage.cell, k + 1);
        ASSERT_TRUE(contains(netlist, line)) << line;
        const std::string row = netlist.substr(netlist.find(line), netlist.find('\n', netlist.find(line)) -
                                                                       netlist.find(line));
        EXPECT_TRUE(contains(row, fmt::format(".{}(n{})", stage.input, k))) << row;
        EXPECT_TRUE(contains(row, fmt::format(".{}(n{})", stage.output, k + 1))) << row;
        for (const auto& [pin, high] : stage.sides)
            EXPECT_TRUE(contains(row, fmt::format(".{}({})", pin, tie(high)))) << row;
    }
    size_t lines = 0;
    for (size_t at = netlist.find("  sg13g2_"); at != std::string::npos; at = netlist.find("  sg13g2_", at + 1))
        ++lines;
    EXPECT_EQ(lines, instances);

    // a low side input, and a pin the cell lacks
    Chain low = seven;
    low.stages[1].sides["B"] = false;
    EXPECT_TRUE(contains(chain_netlist(low), "  sg13g2_nand2_1 X2 (.Y(n2), .A(n1), .B(1'b0));\n"));
    Chain wrong = seven;
    wrong.stages[2].fanout[0].pin = "Z";
    std::string missing = error_of([&] { chain_netlist(wrong); });
    EXPECT_TRUE(contains(missing, "XF3_1 of sg13g2_inv_1 has no pin Z")) << missing;
    Chain empty = seven;
    empty.stages.clear();
    EXPECT_TRUE(contains(error_of([&] { chain_netlist(empty); }), "has no stage"));
}

// ---------------------------------------------------------------------------
// report reading
// ---------------------------------------------------------------------------

TEST(EmulateSta, ReportRowsReadFromTheSample)
{
    StaReport report = read_sta_report(sample_report(), "sample");
    const StaRow& input = sta_row(report, 0, "X2/A", "sg13g2_nand2_1", true);
    EXPECT_DOUBLE_EQ(input.slew, 30.1925);
    EXPECT_DOUBLE_EQ(input.delay, 0.0);
    const StaRow& output = sta_row(report, 0, "X2/Y", "sg13g2_nand2_1", false);
    EXPECT_DOUBLE_EQ(output.slew, 45.2121);
    EXPECT_DOUBLE_EQ(output.delay, 53.8073);
    const StaRow& falling = sta_row(report, 1, "X2/Y", "sg13g2_nand2_1", true);
    EXPECT_DOUBLE_EQ(falling.delay, 37.9182);
    EXPECT_TRUE(sta_row(report, 1, "src", "in", false).slew > 0);
    EXPECT_EQ(report.paths[0].size(), report.paths[1].size());
}

TEST(EmulateSta, MissingOrGarbledReportFails)
{
    auto failure = [](const std::string& text) { return error_of([&] { read_sta_report(text, "sample"); }); };
    auto row_failure = [](const std::string& text, int source, const std::string& pin, const std::string& cell,
                          bool rises) {
        return error_of([&] { sta_row(read_sta_report(text, "sample"), source, pin, cell, rises); });
    };

    EXPECT_EQ(row_failure(sample_report(), 1, "X4/Y", "sg13g2_nand2_1", true), "no error");

    // a row left out
    std::string dropped = row_failure(edited("   5.7498   33.3334   42.1918  216.9984 ^ X4/Y (sg13g2_nand2_1)\n", ""),
                                      1, "X4/Y", "sg13g2_nand2_1", true);
    EXPECT_TRUE(contains(dropped, "no row for X4/Y on the path from the falling source")) << dropped;

    // the other edge, the other cell
    std::string edge = row_failure(sample_report(), 1, "X4/Y", "sg13g2_nand2_1", false);
    EXPECT_TRUE(contains(edge, "X4/Y rises on the path from the falling source, not falling")) << edge;
    std::string cell = row_failure(sample_report(), 1, "X4/Y", "sg13g2_inv_1", true);
    EXPECT_TRUE(contains(cell, "X4/Y is of sg13g2_nand2_1, not sg13g2_inv_1")) << cell;

    // garbled rows
    std::string number = failure(edited("53.8073", "53.8O73"));
    EXPECT_TRUE(contains(number, "\"53.8O73\" is not a number")) << number;
    std::string short_row = failure(edited("   5.7486   45.2121   53.8073", "   53.8073"));
    EXPECT_TRUE(contains(short_row, "has 2 numbers, not 3 or 4")) << short_row;
    std::string no_cell = failure(edited(" X6/X (sg13g2_buf_8)", " X6/X"));
    EXPECT_TRUE(contains(no_cell, "is not numbers, edge, pin and (cell)")) << no_cell;
    std::string twice = failure(edited("X7/Y (sg13g2_inv_1)", "X7/A (sg13g2_inv_1)"));
    EXPECT_TRUE(contains(twice, "pin X7/A appears twice in one path")) << twice;

    // units, sections and tool messages
    EXPECT_TRUE(contains(failure(edited(" time 1ps", " time 1ns")), "time unit 1ns, not 1ps"));
    EXPECT_TRUE(contains(failure(edited(" capacitance 1fF", " capacitance 1pF")), "not 1fF"));
    EXPECT_TRUE(contains(failure(edited(" time 1ps\n", "")), "no report_units lines"));
    EXPECT_TRUE(contains(failure(edited("=== source fall", "=== source rise")), "source rise given twice"));
    EXPECT_TRUE(contains(failure(edited("=== end\n", "")), "do not end"));
    EXPECT_TRUE(contains(failure(edited("Endpoint: sink (output port)", "Endpoint: n7")), "not from port src"));
    EXPECT_TRUE(contains(failure(edited("=== end", "Warning: set_load ignored\n=== end")), "sta reported"));
    EXPECT_TRUE(contains(failure(sample_report() + "stray\n"), "text after the end"));
    EXPECT_TRUE(contains(failure(""), "no report_units lines"));

    // a folder without its script
    std::string dir = run_folder("absent");
    std::string absent = error_of([&] { run_sta(dir); });
    fs::remove_all(dir);
    EXPECT_TRUE(contains(absent, "exited with status")) << absent;
}

// ---------------------------------------------------------------------------
// chain_seven in ngspice and OpenSTA
// ---------------------------------------------------------------------------

TEST(EmulateSta, SevenStagesAtTypicalAgainstOpenSta)
{
    std::vector<Chain> chains = read_chains(kChains);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    const std::string liberty = record_liberty(project_root() + "/lib", corner.setup.name);
    std::string dir = run_folder("seven");

    // whole chain, each stage alone, then the same chain in OpenSTA
    ChainResult whole;
    Emulation emulation;
    StaReport report;
    try {
        {
            spice::Session session(dir + "/chain", prepare_chain_run(dir + "/chain", seven));
            whole = run_chain(seven, corner, session);
        }
        PinCaps pins = read_pin_caps(liberty, corner.setup.conditions, load_pins(whole));
        emulation = emulate_chain(seven, corner, whole, pins, dir + "/stages",
                                  [](const std::string& folder, const std::string& deck) {
                                      return std::make_unique<spice::Session>(folder, deck);
                                  });
        write_file(dir + "/sta/chain.v", chain_netlist(seven));
        write_file(dir + "/sta/chain.tcl", timing_settings(seven, whole, liberty, dir + "/sta/chain.v"));
        report = read_sta_report(run_sta(dir + "/sta"), dir + "/sta/sta.txt");
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);

    ASSERT_EQ(emulation.stages.size(), seven.stages.size());
    sta_row(report, 0, "src", "in", true);
    sta_row(report, 1, "src", "in", false);
    std::printf("chain_seven at typ_1p20V_25C, straight ramp, charge-over-swing pin capacitance\n");
    std::printf("OpenSTA on %s\n", liberty.c_str());
    std::printf("%-5s %-15s %-5s %10s %10s %8s %10s %10s %8s\n", "stage", "cell", "input", "sta ps", "alone ps",
                "delay %", "sta slew", "alone slew", "slew %");
    for (size_t k = 0; k < emulation.stages.size(); ++k) {
        const EmulatedStage& stage = emulation.stages[k];
        const std::string name = "X" + std::to_string(k + 1);
        for (int edge = 0; edge < 2; ++edge) {
            const EmulatedEdge& emulated = stage.edges[edge];
            const int source = whole.stages[k].edges[edge].source_edge;
            const std::string where = fmt::format("stage {} ({}) input {}", k + 1, stage.cell,
                                                  emulated.input_rises ? "rising" : "falling");
            const StaRow& input =
                sta_row(report, source, name + "/" + stage.input, stage.cell, emulated.input_rises);
            const StaRow& output =
                sta_row(report, source, name + "/" + stage.output, stage.cell, emulated.output_rises);
            const double delay = output.delay * 1e-12, slew = input.slew * 1e-12;
            const double delay_error = (delay - emulated.delay) / emulated.delay;
            const double slew_error = (slew - emulated.input_slew) / emulated.input_slew;
            std::printf("%-5zu %-15s %-5s %10.4f %10.4f %+8.2f %10.4f %10.4f %+8.2f%s\n", k + 1, stage.cell.c_str(),
                        emulated.input_rises ? "rise" : "fall", delay * 1e12, emulated.delay * 1e12,
                        100 * delay_error, slew * 1e12, emulated.input_slew * 1e12, 100 * slew_error,
                        k == 0 ? "  (slew measured in the chain)" : "");

            EXPECT_LE(std::fabs(delay_error), kTolerance) << where;

            // The emulation's first stage takes the slew measured in the
            // whole chain rather than a propagated one, so only later
            // stages compare slews.
            if (k > 0) {
                EXPECT_LE(std::fabs(slew_error), kTolerance) << where;
            }
        }
    }

    // A swapped edge must fail even where OpenSTA is off by the whole
    // tolerance the other way, so the rise and fall delays of the chosen
    // stages must be more than twice the tolerance apart.
    for (const auto& [k, cell] : {std::pair{size_t(1), "sg13g2_nand2_1"}, std::pair{size_t(2), "sg13g2_inv_1"}}) {
        const EmulatedStage& stage = emulation.stages[k];
        ASSERT_EQ(stage.cell, cell) << "stage " << k + 1;
        const double rise = stage.edges[0].delay, fall = stage.edges[1].delay;
        std::printf("stage %zu (%s): rise %.4f ps, fall %.4f ps, %.1f%% apart\n", k + 1, cell, rise * 1e12,
                    fall * 1e12, 100 * std::fabs(rise - fall) / std::max(rise, fall));
        EXPECT_GT(std::fabs(rise - fall), 2 * kTolerance * std::max(rise, fall)) << "stage " << k + 1;
    }
}
