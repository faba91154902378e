// ---------------------------------------------------------------------------
// deck.cpp  transistor-level path decks
// ---------------------------------------------------------------------------
#include "paths/deck.hpp"
#include "calibrate/chain.hpp"
#include "characterise/point.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"
#include "common/numbers.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

namespace dapath::paths {

namespace {

constexpr double kSettledFraction = 0.02;    // of vdd, from a rail
constexpr double kWindowMargin    = 1e-9;
constexpr double kWindowGrowth    = 3;

std::string number(double value) { return fmt::format("{:.9e}", value); }
const char* edge_word(bool rises) { return rises ? "rise" : "fall"; }

// instance/port of a path point as *CONN writes it
std::string spef_pin(const std::string& pin)
{
    std::string text = pin;
    text[text.rfind('/')] = ':';
    return text;
}

std::string instance_of(const std::string& spef_name) { return spef_name.substr(0, spef_name.rfind(':')); }
std::string port_of(const std::string& spef_name) { return spef_name.substr(spef_name.rfind(':') + 1); }

// input pins of a cell as the library gives them
bool is_input(const liberty::Library& library, const std::string& cell, const std::string& port)
{
    const liberty::Cell* found = library.cell(cell);
    if (!found)
        throw Error("the library has no cell " + cell);
    const auto inputs = found->inputs();
    return std::find(inputs.begin(), inputs.end(), port) != inputs.end();
}

std::string pwl(const std::vector<std::pair<double, double>>& points)
{
    std::string text;
    for (const auto& [time, volts] : points)
        text += number(time) + " " + number(volts) + " ";
    return text;
}

double crossing(const std::vector<std::pair<double, double>>& points, double level, bool rising, double after)
{
    for (size_t k = 1; k < points.size(); ++k) {
        const auto& [t0, v0] = points[k - 1];
        const auto& [t1, v1] = points[k];
        if (t1 < after)
            continue;
        bool crosses = rising ? (v0 < level && v1 >= level) : (v0 > level && v1 <= level);
        if (crosses)
            return t0 + (level - v0) / (v1 - v0) * (t1 - t0);
    }
    throw Error("launching clock: no crossing of its input threshold");
}

}  // namespace

StageLoad stage_load(const spef::Net& net, const liberty::Library& library)
{
    StageLoad load;
    load.wire = net.total * 1e12;
    for (const auto& connection : net.connections) {
        if (connection.port || connection.direction != 'I')
            continue;
        const liberty::Cell* cell = library.cell(connection.cell);
        const std::string port = port_of(connection.name);
        const liberty::Pin* pin = cell ? cell->pin(port) : nullptr;
        if (!pin)
            throw Error(fmt::format("{}: the library has no pin {} of {}", connection.where.str(), port,
                                    connection.cell));
        load.pins += pin->capacitance;
    }
    return load;
}

// ---------------------------------------------------------------------------
// nets of a path
// ---------------------------------------------------------------------------

const spef::Net& net_of_pin(const spef::Spef& spef, const std::string& pin)
{
    const std::string name = spef_pin(pin);
    for (const auto& net : spef.nets)
        for (const auto& connection : net.connections)
            if (!connection.port && connection.name == name)
                return net;
    throw Error(spef.path + ": no net connects " + pin);
}

std::string reconvergence(const TimedPath& path, const spef::Spef& spef)
{
    std::map<std::string, std::string> on_path;  // instance to its path input
    for (size_t k = 0; k < path.stages.size(); ++k)
        on_path[path.stages[k].instance] = path.stages[k].input;
    for (size_t k = 0; k < path.stages.size(); ++k) {
        const TimedStage& stage = path.stages[k];
        const spef::Net& net = net_of_pin(spef, stage.instance + "/" + stage.output);
        const std::string next = k + 1 < path.stages.size()
                                     ? path.stages[k + 1].instance + ":" + path.stages[k + 1].input
                                     : spef_pin(path.capture);
        for (const auto& connection : net.connections) {
            if (connection.port || connection.direction != 'I' || connection.name == next)
                continue;
            auto found = on_path.find(instance_of(connection.name));
            if (found != on_path.end())
                return fmt::format("net {} reaches {} of path cell {}", net.name, port_of(connection.name),
                                   found->first);
        }
    }
    return "";
}

std::vector<Sensitisation> sensitise_path(const TimedPath& path, const liberty::Library& library,
                                          const spef::Spef& spef)
{
    std::vector<Sensitisation> sides;
    for (size_t s = 1; s < path.stages.size(); ++s) {
        const TimedStage& timed = path.stages[s];
        Stage stage;
        stage.cell = timed.cell;
        stage.instance = timed.instance;
        stage.input = timed.input;
        stage.output = timed.output;
        stage.input_edge = timed.input_rise ? Edge::rise : Edge::fall;
        stage.output_edge = timed.output_rise ? Edge::rise : Edge::fall;
        stage.slew = timed.input_slew;
        const StageLoad load = stage_load(net_of_pin(spef, timed.instance + "/" + timed.output), library);
        stage.load = load.wire + load.pins;
        sides.push_back(sensitise(stage, library));
    }
    return sides;
}

// ---------------------------------------------------------------------------
// deck
// ---------------------------------------------------------------------------

PathDeck path_deck(const TimedPath& path, const std::vector<Sensitisation>& sides, const spef::Spef& spef,
                   double ohms_per_um, const std::map<std::string, std::vector<std::string>>& ports,
                   const liberty::Library& library)
{
    if (sides.size() + 1 != path.stages.size())
        throw Error(fmt::format("path {}: {} side settings for {} stages after the launching flop", path.id,
                                sides.size(), path.stages.size() - 1));
    std::string reason = reconvergence(path, spef);
    if (!reason.empty())
        throw Error(fmt::format("path {}: {}", path.id, reason));

    PathDeck deck;
    SpiceNames names;
    std::string cells, nets, quiet;
    std::map<std::string, std::map<std::string, std::string>> offpath;  // instance to pin nodes
    std::map<std::string, std::string> offpath_cells;

    // launching flop and the stage cells, each output on its net
    std::vector<std::map<std::string, std::string>> stage_pins(path.stages.size());
    stage_pins[0] = {{"CLK", "launch_clk"}, {"D", "launch_d"}, {"RESET_B", "launch_clear"}};
    for (size_t k = 1; k < path.stages.size(); ++k)
        for (const auto& [pin, high] : sides[k - 1].side)
            stage_pins[k][pin] = high ? "VDD" : "0";

    for (size_t k = 0; k < path.stages.size(); ++k) {
        const TimedStage& stage = path.stages[k];
        const spef::Net& net = net_of_pin(spef, stage.instance + "/" + stage.output);
        NetModel model = model_net(net, ohms_per_um);
        SpiceNet spice = spice_net(model, names);
        nets += "* " + net.name + "\n" + spice.elements;

        NetPins pins{net.name, {}};
        for (const auto& [name, node] : spice.pins) {
            if (name.find(':') == std::string::npos)
                continue;  // a port of the design, left open
            std::string pin = instance_of(name) + "/" + port_of(name);
            pins.pins[pin] = node;
        }
        stage_pins[k][stage.output] = pins.pins.at(stage.instance + "/" + stage.output);

        // loads: the next path pin, or a fanout cell held quiet
        const std::string next =
            k + 1 < path.stages.size() ? path.stages[k + 1].instance + "/" + path.stages[k + 1].input : "";
        for (const auto& connection : net.connections) {
            if (connection.port || connection.direction != 'I')
                continue;
            std::string pin = instance_of(connection.name) + "/" + port_of(connection.name);
            if (pin == next) {
                stage_pins[k + 1][path.stages[k + 1].input] = pins.pins.at(pin);
                continue;
            }
            if (connection.cell.empty())
                throw Error(fmt::format("{}: *CONN gives no cell for {}", connection.where.str(), connection.name));
            offpath[instance_of(connection.name)][port_of(connection.name)] = pins.pins.at(pin);
            offpath_cells[instance_of(connection.name)] = connection.cell;
        }
        deck.nets.push_back(pins);
    }

    for (size_t k = 0; k < path.stages.size(); ++k) {
        const TimedStage& stage = path.stages[k];
        const auto& cell_ports = ports.count(stage.cell) ? ports.at(stage.cell)
                                                         : throw Error("the kit netlist has no cell " + stage.cell);
        for (const auto& port : cell_ports)
            if (is_input(library, stage.cell, port) && !stage_pins[k].count(port))
                throw Error(fmt::format("path {}: {} ({}) pin {} has no level", path.id, stage.instance, stage.cell,
                                        port));
        cells += calibrate::instance_line("X" + names.node("cell " + stage.instance), stage.cell, cell_ports,
                                          stage_pins[k], names.node("open " + stage.instance)) +
                 "\n";
    }
    for (auto& [instance, pins] : offpath) {
        const std::string& cell = offpath_cells.at(instance);
        const auto& cell_ports = ports.count(cell) ? ports.at(cell) : throw Error("the kit netlist has no cell " + cell);
        for (const auto& port : cell_ports)
            if (is_input(library, cell, port) && !pins.count(port))
                pins[port] = port == "RESET_B" ? "VDD" : "0";
        quiet += calibrate::instance_line("X" + names.node("cell " + instance), cell, cell_ports, pins,
                                          names.node("open " + instance)) +
                 "\n";
        deck.offpath.push_back(instance);
    }

    // path points: Q, then each stage's input and output, then the capturing D
    for (size_t k = 0; k < path.points.size(); ++k) {
        const Point& point = path.points[k];
        // an input pin lies on the net before its stage, an output drives its own
        const size_t net = k % 2 == 1 ? (k - 1) / 2 : k / 2;
        auto found = deck.nets.at(net).pins.find(point.pin);
        if (found == deck.nets.at(net).pins.end())
            throw Error(fmt::format("path {}: {} is not on net {}", path.id, point.pin, deck.nets.at(net).net));
        deck.nodes.push_back(found->second);
        deck.rises.push_back(point.rise);
    }

    // OpenSTA's view, for the step and window
    deck.shortest_slew = 1e300;
    deck.shortest_delay = 1e300;
    for (const Point& point : path.points) {
        if (point.slew > 0)
            deck.shortest_slew = std::min(deck.shortest_slew, point.slew * 1e-9);
        deck.largest_slew = std::max(deck.largest_slew, point.slew * 1e-9);
    }
    for (size_t k = 1; k < path.stages.size(); ++k)
        deck.shortest_delay = std::min(
            deck.shortest_delay, std::fabs(path.stages[k].output_arrival - path.stages[k].input_arrival) * 1e-9);
    deck.shortest_delay = std::min(deck.shortest_delay, path.stages[0].output_arrival * 1e-9);
    deck.last_arrival = path.points.back().arrival * 1e-9;

    auto trim = [](std::string text) {
        while (!text.empty() && text.back() == '\n')
            text.pop_back();
        return text;
    };
    deck.text = spice::render_deck("path.sp", {{"PATH", fmt::format("path {} to {}", path.id, path.capture)},
                                               {"CELLS", trim(cells)},
                                               {"QUIET", trim(quiet.empty() ? "* none" : quiet)},
                                               {"NETS", trim(nets)}});
    return deck;
}

// ---------------------------------------------------------------------------
// launching sources
// ---------------------------------------------------------------------------

Launch launch_sources(bool q_rises, const calibrate::Waveform& waveform, const characterise::Thresholds& thresholds,
                      double vdd)
{
    auto edge = [&](double start, bool rising) {
        return calibrate::stretch(waveform, kClockSlew, start, vdd, rising, thresholds);
    };
    auto join = [](std::vector<std::pair<double, double>>& into, const std::vector<std::pair<double, double>>& more) {
        for (const auto& point : more) {
            if (!into.empty() && point.first <= into.back().first)
                throw Error("launching sources: edges overlap");
            into.push_back(point);
        }
    };

    Launch launch;
    launch.clock = {{0.0, 0.0}};
    join(launch.clock, edge(kFirstClock, true));
    join(launch.clock, edge(kClockFall, false));
    join(launch.clock, edge(kLaunchClock, true));

    // Q rising: D low through the first edge, then high
    const double first_level = q_rises ? 0.0 : vdd;
    launch.data = {{0.0, first_level}};
    join(launch.data, edge(kDataChange, q_rises));

    launch.clear = {{0.0, 0.0}};
    join(launch.clear, edge(kClearEnd, true));

    launch.edge_start = kLaunchClock;
    launch.reference = crossing(launch.clock, thresholds.input_rise * vdd, true, kLaunchClock);
    return launch;
}

// ---------------------------------------------------------------------------
// run
// ---------------------------------------------------------------------------

PathTiming run_path(const PathDeck& deck, const TimedPath& path, const characterise::CornerSetup& corner,
                    const calibrate::Waveform& waveform, bool halve, spice::Simulator& session,
                    const std::string& tag)
{
    const characterise::Thresholds& t = corner.thresholds;
    const double vdd = corner.conditions.vdd;
    const bool q_rises = path.points.front().rise;
    Launch launch = launch_sources(q_rises, waveform, t, vdd);

    PathTiming timing;
    timing.max_step = calibrate::step_limit({deck.shortest_slew * t.slew_derate, kClockSlew * t.slew_derate},
                                            {deck.shortest_delay});
    timing.window = 2 * deck.last_arrival + 4 * deck.largest_slew + kWindowMargin;

    session.run(corner.switch_commands);
    const size_t count = deck.nodes.size();

    auto pass = [&](double step, double window, const std::string& role, std::vector<double>& arrivals,
                    std::vector<double>& slews) {
        const double stop = launch.edge_start + characterise::ramp_time(kClockSlew, t) + window;
        std::vector<std::string> commands = {"destroy all",
                                             "alter @V_CLK[pwl] = [ " + pwl(launch.clock) + "]",
                                             "alter @V_D[pwl] = [ " + pwl(launch.data) + "]",
                                             "alter @V_RESET_B[pwl] = [ " + pwl(launch.clear) + "]",
                                             fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)),
                                             "meas tran vs find v(VDD) at=" + number(launch.edge_start),
                                             "meas tran tk find v(tk) at=" + number(launch.edge_start)};
        std::string echo = "echo @@P " + tag + "/" + role;
        const std::string td = " td=" + number(launch.edge_start);
        for (size_t k = 0; k < count; ++k) {
            const std::string& node = deck.nodes[k];
            const bool rises = deck.rises[k];
            const double level = (k % 2 == 1 ? (rises ? t.input_rise : t.input_fall)
                                             : (rises ? t.output_rise : t.output_fall)) * vdd;
            const double low = (rises ? t.slew_lower_rise : t.slew_upper_fall) * vdd;
            const double high = (rises ? t.slew_upper_rise : t.slew_lower_fall) * vdd;
            commands.push_back(fmt::format("meas tran a{} when v({})={} {}=1{}", k, node, number(level),
                                           edge_word(rises), td));
            commands.push_back(fmt::format("meas tran s{} trig v({}) val={} {}=1{} targ v({}) val={} {}=1{}", k, node,
                                           number(low), edge_word(rises), td, node, number(high), edge_word(rises),
                                           td));
            commands.push_back(fmt::format("meas tran b{} find v({}) at={}", k, node, number(launch.edge_start)));
            commands.push_back(fmt::format("meas tran e{} find v({}) at={}", k, node, number(stop - 0.5 * step)));
            echo += fmt::format(" $&a{} $&s{} $&b{} $&e{}", k, k, k, k);
        }
        commands.push_back(echo + " $&vs $&tk");
        std::vector<std::string> lines = session.run(commands);
        ++timing.transients;

        const std::string prefix = "@@P " + tag + "/" + role + " ";
        const std::string* found = nullptr;
        for (const auto& line : lines)
            if (line.rfind(prefix, 0) == 0) {
                if (found)
                    throw Error(tag + ": two result lines");
                found = &line;
            }
        if (!found)
            throw Error(tag + "/" + role + ": no result line");
        std::vector<double> values = parse_numbers(found->substr(prefix.size()), tag);
        if (values.size() != 4 * count + 2)
            throw Error(fmt::format("{}/{}: {} values on the result line, {} expected (a measurement failed)", tag,
                                    role, values.size(), 4 * count + 2));
        characterise::check_conditions(values[4 * count], values[4 * count + 1], corner.conditions, tag);

        bool settled = true;
        arrivals.assign(count, 0.0);
        slews.assign(count, 0.0);
        for (size_t k = 0; k < count; ++k) {
            const bool rises = deck.rises[k];
            double before = values[4 * k + 2], after = values[4 * k + 3];
            if (std::fabs(before - (rises ? 0.0 : vdd)) > kSettledFraction * vdd)
                throw Error(fmt::format("{}: {} at {:.4g} V before the launching edge, not at the rail it leaves",
                                        tag, path.points[k].pin, before));
            if (std::fabs(after - (rises ? vdd : 0.0)) > kSettledFraction * vdd)
                settled = false;
            arrivals[k] = values[4 * k] - launch.reference;
            slews[k] = values[4 * k + 1] / t.slew_derate;
            if (!(slews[k] > 0) || !(arrivals[k] > 0))
                throw Error(fmt::format("{}: {} has arrival {:.4g} s and slew {:.4g} s", tag, path.points[k].pin,
                                        arrivals[k], slews[k]));
        }
        return settled;
    };

    if (!pass(timing.max_step, timing.window, "run", timing.arrivals, timing.slews)) {
        timing.window *= kWindowGrowth;
        if (!pass(timing.max_step, timing.window, "longer", timing.arrivals, timing.slews))
            throw Error(tag + ": a path point did not settle at its rail");
    }
    if (halve) {
        timing.halved = true;
        if (!pass(timing.max_step / 2, timing.window, "halved", timing.halved_arrivals, timing.halved_slews))
            throw Error(tag + ": a path point did not settle at half the step");
        for (size_t k = 0; k < count; ++k)
            if (!characterise::halving_agrees(timing.arrivals[k], timing.halved_arrivals[k]) ||
                !characterise::halving_agrees(timing.slews[k], timing.halved_slews[k]))
                throw Error(fmt::format("{}: timestep halving moved {} past 0.5% or 0.2 ps", tag,
                                        path.points[k].pin));
    }
    return timing;
}

}  // namespace dapath::paths
