// ---------------------------------------------------------------------------
// direct.hpp  plain ngspice decks as second simulations
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "common/numbers.hpp"
#include "spice/netlist.hpp"

#include <unistd.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include <fmt/format.h>

namespace dapath::direct {

// A deck loads its section and temperature itself, with no alterparam.
struct Corner {
    std::string section;
    double vdd = 0.0;
    double temperature = 0.0;
};

constexpr double kStep            = 0.1e-12;
constexpr double kStart           = 10e-12;
constexpr double kSettledFraction = 0.02;

inline bool settled(double level, double rail, double vdd)
{
    return std::fabs(level - rail) <= kSettledFraction * vdd;
}

// ---------------------------------------------------------------------------
// Running a deck
// ---------------------------------------------------------------------------

// A failed `meas` drops its word from the echo, so the count of values is
// checked. ngspice skips a line that it cannot read with no more than a
// warning, so any warning or error in the output refuses the run.
inline std::vector<double> run_deck(const std::string& name, const std::string& deck, size_t count)
{
    namespace fs = std::filesystem;
    fs::path folder = fs::temp_directory_path() / ("dapath_direct_" + name + "_" + std::to_string(getpid()));
    fs::remove_all(folder);
    fs::create_directories(folder);
    fs::copy_file(kit::spiceinit(), folder / ".spiceinit");
    write_file((folder / "direct.sp").string(), deck);

    std::string command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 ngspice -b direct.sp 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) {
        fs::remove_all(folder);
        throw Error(name + ": cannot start ngspice");
    }
    std::string output;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    fs::remove_all(folder);

    std::string lower = output;
    std::transform(lower.begin(), lower.end(), lower.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    if (status != 0)
        throw Error(name + ": ngspice exited with status " + std::to_string(status) + "\n" + output);
    if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos)
        throw Error(name + ": ngspice complained\n" + output);

    auto at = output.find("@@D ");
    if (at == std::string::npos)
        throw Error(name + ": no result line\n" + output);
    if (output.find("@@D ", at + 4) != std::string::npos)
        throw Error(name + ": two result lines");
    auto end = output.find('\n', at);
    std::string line = output.substr(at + 4, end == std::string::npos ? std::string::npos : end - at - 4);
    std::vector<double> values = parse_numbers(line, name);
    if (values.size() != count)
        throw Error(fmt::format("{}: {} values on the result line, {} expected (a measurement failed)", name,
                                values.size(), count));
    return values;
}

// ---------------------------------------------------------------------------
// sg13g2_inv_1 through one input cycle
// ---------------------------------------------------------------------------

struct InverterCycle {
    double delay_fall   = 0;  // input rising
    double delay_rise   = 0;  // input falling
    double energy_fall  = 0;  // internal energy of the falling output
    double energy_rise  = 0;  // internal energy of the rising output
    double energy_cycle = 0;  // one integral over both edges
};

// Seconds, farads and joules. The ramp is the full 0 to 100% time of the
// input, once rising and once falling.
inline InverterCycle inverter_cycle(const Corner& corner, double ramp, double load)
{
    const double vdd = corner.vdd, half = 0.5 * vdd;
    const double window = std::max(3e-9, ramp + 2e-9);
    const double rise_start = kStart, fall_start = window, stop = 2 * window;

    std::string deck = fmt::format(
        "* second simulation: sg13g2_inv_1 through one input cycle\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VIN A 0 pwl(0 0 {t0:.6e} 0 {t1:.6e} {vdd} {t2:.6e} {vdd} {t3:.6e} 0)\n"
        "X1 Y A VDD VSS sg13g2_inv_1\n"
        "CL Y 0 {load:.6e}\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "meas tran dfall trig v(A) val={half} rise=1 targ v(Y) val={half} fall=1\n"
        "meas tran drise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1\n"
        "meas tran q0 integ i(VDD) from={t0:.6e} to={t2:.6e}\n"
        "meas tran q1 integ i(VDD) from={t2:.6e} to={stop:.6e}\n"
        "meas tran qc integ i(VDD) from={t0:.6e} to={stop:.6e}\n"
        "meas tran l0 find i(VDD) at={t0:.6e}\n"
        "meas tran l1 find i(VDD) at={t2:.6e}\n"
        "meas tran y0 find v(Y) at={t2:.6e}\n"
        "meas tran y1 find v(Y) at={end:.6e}\n"
        "echo @@D $&dfall $&drise $&q0 $&q1 $&qc $&l0 $&l1 $&y0 $&y1\n"
        ".endc\n"
        ".end\n",
        fmt::arg("section", corner.section), fmt::arg("temperature", corner.temperature),
        fmt::arg("vdd", vdd), fmt::arg("half", half), fmt::arg("t0", rise_start),
        fmt::arg("t1", rise_start + ramp), fmt::arg("t2", fall_start), fmt::arg("t3", fall_start + ramp),
        fmt::arg("load", load), fmt::arg("step", kStep), fmt::arg("stop", stop),
        fmt::arg("end", stop - kStep));
    std::vector<double> values = run_deck("inverter_cycle", deck, 9);

    if (!settled(values[7], 0.0, vdd) || !settled(values[8], vdd, vdd))
        throw Error(fmt::format("inverter_cycle: output not settled ({} V, {} V)", values[7], values[8]));

    // i(VDD) is negative while the supply delivers
    const double leakage_first = -values[5] * vdd * (fall_start - rise_start);
    const double leakage_second = -values[6] * vdd * (stop - fall_start);
    const double load_energy = load * vdd * vdd;
    InverterCycle cycle;
    cycle.delay_fall = values[0];
    cycle.delay_rise = values[1];
    cycle.energy_fall = -values[2] * vdd - leakage_first;
    cycle.energy_rise = -values[3] * vdd - leakage_second - load_energy;
    cycle.energy_cycle = -values[4] * vdd - leakage_first - leakage_second - load_energy;
    return cycle;
}

// ---------------------------------------------------------------------------
// sg13g2_nand2_1, A falling with B at VDD
// ---------------------------------------------------------------------------

// Delay from A to Y rising, 50% to 50%, in seconds. ngspice searches the
// trigger and the target separately, so a negative delay is returned as is.
inline double nand2_rise_delay(const Corner& corner, double ramp, double load)
{
    const double vdd = corner.vdd, half = 0.5 * vdd;
    const double stop = kStart + ramp + 2e-9;

    std::string deck = fmt::format(
        "* second simulation: sg13g2_nand2_1 A falling, B high\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VB B 0 {vdd}\n"
        "VIN A 0 pwl(0 {vdd} {t0:.6e} {vdd} {t1:.6e} 0)\n"
        "X1 Y A B VDD VSS sg13g2_nand2_1\n"
        "CL Y 0 {load:.6e}\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "meas tran drise trig v(A) val={half} fall=1 targ v(Y) val={half} rise=1\n"
        "meas tran y0 find v(Y) at={t0:.6e}\n"
        "meas tran y1 find v(Y) at={end:.6e}\n"
        "echo @@D $&drise $&y0 $&y1\n"
        ".endc\n"
        ".end\n",
        fmt::arg("section", corner.section), fmt::arg("temperature", corner.temperature),
        fmt::arg("vdd", vdd), fmt::arg("half", half), fmt::arg("t0", kStart), fmt::arg("t1", kStart + ramp),
        fmt::arg("load", load), fmt::arg("step", kStep), fmt::arg("stop", stop),
        fmt::arg("end", stop - kStep));
    std::vector<double> values = run_deck("nand2_rise", deck, 3);

    if (!settled(values[1], 0.0, vdd) || !settled(values[2], vdd, vdd))
        throw Error(fmt::format("nand2_rise: output not settled ({} V, {} V)", values[1], values[2]));
    return values[0];
}

// ---------------------------------------------------------------------------
// sg13g2_xor2_1 ports
// ---------------------------------------------------------------------------

// The kit's port order of sg13g2_xor2_1, each followed by a space. Nodes
// take the names of the ports.
inline std::string xor2_ports()
{
    std::vector<std::string> order = spice::read_subckt_ports(kit::cell_netlist()).at("sg13g2_xor2_1");
    for (const char* pin : {"A", "B", "X", "VDD", "VSS"})
        if (std::find(order.begin(), order.end(), pin) == order.end())
            throw Error(std::string("sg13g2_xor2_1 has no port ") + pin);
    std::string ports;
    for (const auto& port : order)
        ports += port + " ";
    return ports;
}

// ---------------------------------------------------------------------------
// One cycle of an input with the other inputs held
// ---------------------------------------------------------------------------

struct Cycle {
    double rising_input = 0;   // internal energy of the edge, joules
    double falling_input = 0;
    double whole = 0;          // the sum
};

// One rising and one falling ramp of `related`, the other inputs held at
// `sides`, each a transient of its own from the DC point of the level
// before it. Each edge's internal energy is the supply's energy over its
// window less the quiet current of each level, the one before the edge up
// to the ramp's middle and the one after it from there, and less one
// C VDD^2 where the output rises. A level's quiet current is i(VDD) at the
// DC point of the transient that starts from it. A window holds the ramp
// and twice the edge's own delay and four 20 to 80% times, plus 20 ps, as a
// shard's window does, or `settle` past the ramp where given, and the
// output must be at its rail at its end.
inline Cycle cycle_energy(const Corner& corner, const std::string& cell, const std::string& related,
                          const std::string& output, const std::map<std::string, bool>& sides,
                          double ramp, double load, std::optional<double> settle = std::nullopt)
{
    const double vdd = corner.vdd;
    const double stop = kStart + ramp + std::max(10e-9, settle.value_or(0.0) + 1e-9);
    constexpr double step = 0.5e-12;

    const auto order = spice::read_subckt_ports(kit::cell_netlist());
    std::string ports;
    for (const auto& port : order.at(cell))
        ports += port + " ";
    std::string held;
    for (const auto& [pin, high] : sides)
        held += fmt::format("V{0} {0} 0 {1}\n", pin, high ? vdd : 0.0);

    // one edge's measures, named with its index
    auto measures = [&](int edge) {
        return fmt::format(
            "meas tran d{k} trig v({related}) val={half} cross=1 targ v({output}) val={half} cross=1\n"
            "meas tran a{k} when v({output})={low} cross=1\n"
            "meas tran b{k} when v({output})={high} cross=1\n"
            "{window}"
            "let e{k} = {t0:.6e} + w{k}\n"
            "meas tran q{k} integ i(VDD) from={t0:.6e} to=$&e{k}\n"
            "meas tran i{k} find i(VDD) at=0\n"
            "meas tran y{k} find v({output}) at=0\n"
            "meas tran z{k} find v({output}) at=$&e{k}\n",
            fmt::arg("k", edge), fmt::arg("related", related), fmt::arg("output", output),
            fmt::arg("half", 0.5 * vdd), fmt::arg("low", 0.2 * vdd), fmt::arg("high", 0.8 * vdd),
            fmt::arg("t0", kStart), fmt::arg("t1", kStart + ramp),
            fmt::arg("window",
                     settle ? fmt::format("let w{} = {:.6e}\n", edge, ramp + *settle)
                            : fmt::format("let w{0} = {1:.6e} + 2 * ((d{0} + abs(d{0})) / 2 + 4 * abs(b{0} - a{0})) "
                                          "+ 20e-12\n",
                                          edge, ramp)));
    };

    std::string deck = fmt::format(
        "* second simulation: {cell} {related} through one cycle\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "{held}"
        "VIN {related} 0 pwl(0 0 {t0:.6e} 0 {t1:.6e} {vdd})\n"
        "X1 {ports}{cell}\n"
        "CL {output} 0 {load:.6e}\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "{first}"
        "set kept = \"$&w0 $&q0 $&i0 $&y0 $&z0\"\n"
        "destroy all\n"
        "alter @VIN[pwl] = [ 0 {vdd} {t0:.6e} {vdd} {t1:.6e} 0 ]\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "{second}"
        "echo @@D $kept $&w1 $&q1 $&i1 $&y1 $&z1\n"
        ".endc\n"
        ".end\n",
        fmt::arg("cell", cell), fmt::arg("related", related), fmt::arg("output", output),
        fmt::arg("section", corner.section), fmt::arg("temperature", corner.temperature), fmt::arg("vdd", vdd),
        fmt::arg("held", held), fmt::arg("t0", kStart), fmt::arg("t1", kStart + ramp), fmt::arg("ports", ports),
        fmt::arg("load", load), fmt::arg("step", step), fmt::arg("stop", stop), fmt::arg("first", measures(0)),
        fmt::arg("second", measures(1)));
    std::vector<double> values = run_deck(cell + "_" + related + "_cycle", deck, 10);

    struct Edge {
        double window, charge, quiet, start, end;
    };
    const Edge up{values[0], values[1], values[2], values[3], values[4]};
    const Edge down{values[5], values[6], values[7], values[8], values[9]};
    auto at_rail = [&](double volts) { return settled(volts, 0.0, vdd) || settled(volts, vdd, vdd); };
    if (!at_rail(up.start) || !at_rail(up.end) || !settled(down.start, up.end, vdd) ||
        !settled(down.end, up.start, vdd) || settled(up.end, up.start, vdd))
        throw Error(fmt::format("cycle_energy: {} {}: {} does not switch and settle ({} V, {} V, {} V, {} V)", cell,
                                related, output, up.start, up.end, down.start, down.end));
    for (const Edge& edge : {up, down})
        if (!(edge.window > ramp && kStart + edge.window < stop - step))
            throw Error(fmt::format("cycle_energy: {} {}: window of {} s outside the run", cell, related,
                                    edge.window));
    const bool output_rises_first = up.end > up.start;

    // i(VDD) is negative while the supply delivers
    const double middle = 0.5 * ramp;
    const double quiet_low = -up.quiet * vdd, quiet_high = -down.quiet * vdd;
    Cycle cycle;
    cycle.rising_input = -up.charge * vdd - quiet_low * middle - quiet_high * (up.window - middle) -
                         (output_rises_first ? load * vdd * vdd : 0.0);
    cycle.falling_input = -down.charge * vdd - quiet_high * middle - quiet_low * (down.window - middle) -
                          (output_rises_first ? 0.0 : load * vdd * vdd);
    cycle.whole = cycle.rising_input + cycle.falling_input;
    return cycle;
}

// ---------------------------------------------------------------------------
// sg13g2_xor2_1, A rising with B held
// ---------------------------------------------------------------------------

struct XorEdge {
    double delay = 0;  // A at 50% to X crossing 50%, either direction
    double start = 0;  // X before the ramp, volts
    double end   = 0;  // X at the end of the run
};

// The deck does not presume the edge of X, so it measures the first 50%
// crossing in either direction and reports both levels. A level at neither
// rail is refused. Its delays and ramps are hundreds of picoseconds, so it
// takes a 0.5 ps step, whose error lies far below the 1 ps of the checks.
inline XorEdge xor2_a_rising(const Corner& corner, double ramp, double load, bool side_high)
{
    constexpr double step = 0.5e-12;
    const double vdd = corner.vdd, half = 0.5 * vdd;
    const double stop = kStart + ramp + 2e-9;

    const std::string ports = xor2_ports();

    std::string deck = fmt::format(
        "* second simulation: sg13g2_xor2_1 A rising, B held at {side} V\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VB B 0 {side}\n"
        "VIN A 0 pwl(0 0 {t0:.6e} 0 {t1:.6e} {vdd})\n"
        "X1 {ports}sg13g2_xor2_1\n"
        "CL X 0 {load:.6e}\n"
        ".control\n"
        "set num_threads=1\n"
        "tran {step:.6e} {stop:.6e} 0 {step:.6e}\n"
        "meas tran delay trig v(A) val={half} rise=1 targ v(X) val={half} cross=1\n"
        "meas tran x0 find v(X) at={t0:.6e}\n"
        "meas tran x1 find v(X) at={end:.6e}\n"
        "echo @@D $&delay $&x0 $&x1\n"
        ".endc\n"
        ".end\n",
        fmt::arg("section", corner.section), fmt::arg("temperature", corner.temperature),
        fmt::arg("vdd", vdd), fmt::arg("half", half), fmt::arg("side", side_high ? vdd : 0.0),
        fmt::arg("t0", kStart), fmt::arg("t1", kStart + ramp), fmt::arg("ports", ports),
        fmt::arg("load", load), fmt::arg("step", step), fmt::arg("stop", stop),
        fmt::arg("end", stop - step));
    std::vector<double> values = run_deck(side_high ? "xor2_b_high" : "xor2_b_low", deck, 3);

    for (int k = 1; k < 3; ++k)
        if (!settled(values[k], 0.0, vdd) && !settled(values[k], vdd, vdd))
            throw Error(fmt::format("xor2_a_rising: output at {} V, at neither rail", values[k]));
    return {values[0], values[1], values[2]};
}

}  // namespace dapath::direct

namespace dapath::direct {

// ---------------------------------------------------------------------------
// sg13g2_nand2_1 leakage with both inputs high
// ---------------------------------------------------------------------------

struct Nand2Leakage {
    double all_sources = 0;  // watts, VDD and both inputs
    double supply_only = 0;  // watts, VDD alone
};

inline Nand2Leakage nand2_leakage_high(const Corner& corner)
{
    std::string deck = fmt::format(
        "* second simulation: sg13g2_nand2_1 leakage, A and B high\n"
        ".lib cornerMOSlv.lib {section}\n"
        ".include sg13g2_stdcell.spice\n"
        ".temp {temperature}\n"
        "VDD VDD 0 {vdd}\n"
        "VSS VSS 0 0\n"
        "VA A 0 {vdd}\n"
        "VB B 0 {vdd}\n"
        "X1 Y A B VDD VSS sg13g2_nand2_1\n"
        ".control\n"
        "set num_threads=1\n"
        "op\n"
        "let supply = -v(VDD) * vdd#branch\n"
        "let inputs = -v(A) * va#branch - v(B) * vb#branch\n"
        "echo @@D $&supply $&inputs\n"
        ".endc\n"
        ".end\n",
        fmt::arg("section", corner.section), fmt::arg("temperature", corner.temperature), fmt::arg("vdd", corner.vdd));
    std::vector<double> values = run_deck("nand2_leakage", deck, 2);
    return {values[0] + values[1], values[0]};
}

}  // namespace dapath::direct
