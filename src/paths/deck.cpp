// ---------------------------------------------------------------------------
// deck.cpp  transistor-level path decks
// ---------------------------------------------------------------------------
#include "paths/deck.hpp"
#include "characterise/point.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/deck.hpp"
#include "spice/edges.hpp"
#include "spice/netlist.hpp"
#include "spice/result_line.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>
#include <sstream>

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

// the values of the one line of the tag, exactly `expected` of them
std::vector<double> result_values(const std::vector<std::string>& lines, const std::string& marker,
                                  const std::string& tag, size_t expected)
{
    std::vector<double> values = spice::result_values(lines, marker, tag);
    if (values.size() != expected)
        throw Error(fmt::format("{}: {} values on the result line, {} expected (a measurement failed)", tag,
                                values.size(), expected));
    return values;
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

namespace {

// Every node of the deck's cell and net lines that a source does not
// drive, then the nodes inside each cell instance
std::vector<std::string> held_nodes(const std::string& lines)
{
    static const std::set<std::string> driven = {"0", "VDD", "launch_clk", "launch_d", "launch_clear"};
    std::vector<std::string> nodes, inside;
    std::set<std::string> seen;
    std::map<std::string, std::vector<std::string>> cell_nodes;
    auto add = [&](const std::string& node) {
        if (!driven.count(node) && seen.insert(node).second)
            nodes.push_back(node);
    };

    std::istringstream stream(lines);
    for (std::string line; std::getline(stream, line);) {
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;)
            tokens.push_back(word);
        if (tokens.empty() || tokens[0][0] == '*')
            continue;
        const char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(tokens[0][0])));
        if (kind == 'X' && tokens.size() >= 3) {
            for (size_t k = 1; k + 1 < tokens.size(); ++k)
                add(tokens[k]);
            const std::string& cell = tokens.back();
            if (!cell_nodes.count(cell))
                cell_nodes[cell] = spice::read_subckt_nodes(kit::cell_netlist(), cell);
            for (const auto& node : cell_nodes[cell])
                inside.push_back(tokens[0] + "." + node);
        } else if ((kind == 'R' || kind == 'C') && tokens.size() >= 4) {
            add(tokens[1]);
            add(tokens[2]);
        } else {
            throw Error("path deck: unexpected line " + line);
        }
    }
    nodes.insert(nodes.end(), inside.begin(), inside.end());
    return nodes;
}

// .param and .ic lines that hold the history's last state once hold=1
std::string held_lines(const std::vector<std::string>& nodes)
{
    std::string text = ".param hold=0\n";
    for (size_t k = 0; k < nodes.size(); k += 8) {
        text += ".param";
        for (size_t j = k; j < std::min(nodes.size(), k + 8); ++j)
            text += fmt::format(" ic_{}=0", j);
        text += "\n";
    }
    text += ".if (hold == 1)\n";
    for (size_t k = 0; k < nodes.size(); ++k)
        text += fmt::format(".ic v({})={{ic_{}}}\n", nodes[k], k);
    return text + ".endif";
}

}  // namespace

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
        cells += spice::instance_line("X" + names.node("cell " + stage.instance), stage.cell, cell_ports,
                                      stage_pins[k], names.node("open " + stage.instance)) +
                 "\n";
    }
    for (auto& [instance, pins] : offpath) {
        const std::string& cell = offpath_cells.at(instance);
        const auto& cell_ports = ports.count(cell) ? ports.at(cell) : throw Error("the kit netlist has no cell " + cell);
        for (const auto& port : cell_ports)
            if (is_input(library, cell, port) && !pins.count(port))
                pins[port] = port == "RESET_B" ? "VDD" : "0";
        quiet += spice::instance_line("X" + names.node("cell " + instance), cell, cell_ports, pins,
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
    deck.held = held_nodes(cells + quiet + nets);
    deck.text = spice::render_deck("path.sp", {{"PATH", fmt::format("path {} to {}", path.id, path.capture)},
                                               {"CELLS", trim(cells)},
                                               {"QUIET", trim(quiet.empty() ? "* none" : quiet)},
                                               {"NETS", trim(nets)},
                                               {"HELD", held_lines(deck.held)}});
    return deck;
}

// ---------------------------------------------------------------------------
// launching sources
// ---------------------------------------------------------------------------

double launch_gap(const TimedPath& path, double quiet)
{
    if (!(quiet >= kQuietTime))
        throw Error(fmt::format("path {}: a quiet time of {:.4g} ns is below the measured {:.4g} ns", path.id,
                                quiet * 1e9, kQuietTime * 1e9));
    if (path.points.empty())
        throw Error(fmt::format("path {}: no points, so no launch gap", path.id));
    const double arrival = path.points.back().arrival * 1e-9;
    if (!(arrival > 0) || !std::isfinite(arrival))
        throw Error(fmt::format("path {}: last arrival {:.6g} ns, so no launch gap", path.id, arrival * 1e9));
    double largest_slew = 0.0;
    for (const Point& point : path.points) {
        if (!(point.slew > 0) || !std::isfinite(point.slew))
            throw Error(fmt::format("path {}: {} has slew {:.6g} ns, so no launch gap", path.id, point.pin,
                                    point.slew));
        largest_slew = std::max(largest_slew, point.slew * 1e-9);
    }
    return 2 * arrival + 4 * largest_slew + quiet;
}

Launch launch_sources(bool q_rises, double gap, const spice::Waveform& waveform,
                      const characterise::Thresholds& thresholds, double vdd)
{
    if (!(gap >= kShortestGap))
        throw Error(fmt::format("launching sources: a gap of {:.4g} ns is below {:.4g} ns", gap * 1e9,
                                kShortestGap * 1e9));
    auto edge = [&](double start, bool rising) {
        return spice::stretch(waveform, kClockSlew, start, vdd, rising, thresholds);
    };
    auto join = [](std::vector<std::pair<double, double>>& into, const std::vector<std::pair<double, double>>& more) {
        for (const auto& point : more) {
            if (!into.empty() && point.first <= into.back().first)
                throw Error("launching sources: edges overlap");
            into.push_back(point);
        }
    };
    const double before = q_rises ? 0.0 : vdd;  // D through the first edge

    Launch launch;
    launch.gap = gap;
    launch.history_end = kFirstClock + gap - kDataLead - kHandover;

    // history: clear, first edge and its fall, each ramp over before it ends
    launch.history.clock = {{0.0, 0.0}};
    join(launch.history.clock, edge(kFirstClock, true));
    join(launch.history.clock, edge(kFirstClock + kClockHigh, false));
    join(launch.history.clock, {{launch.history_end, 0.0}});
    launch.history.data = {{0.0, before}, {launch.history_end, before}};
    launch.history.clear = {{0.0, 0.0}};
    join(launch.history.clear, edge(kClearEnd, true));
    join(launch.history.clear, {{launch.history_end, vdd}});

    // launching run: D, then the launching edge
    launch.edge_start = kHandover + kDataLead;
    launch.launching.clock = {{0.0, 0.0}};
    join(launch.launching.clock, edge(launch.edge_start, true));
    launch.launching.data = {{0.0, before}};
    join(launch.launching.data, edge(kHandover, q_rises));
    launch.launching.clear = {{0.0, vdd}, {launch.edge_start, vdd}};

    launch.reference = crossing(launch.launching.clock, thresholds.input_rise * vdd, true, launch.edge_start);
    return launch;
}

double largest_move(const std::vector<double>& arrivals, const std::vector<double>& other)
{
    if (arrivals.size() != other.size() || arrivals.empty())
        throw Error(fmt::format("arrivals of {} and {} points cannot be compared", arrivals.size(), other.size()));
    double largest = 0.0;
    for (size_t k = 0; k < arrivals.size(); ++k) {
        const double move = std::fabs(arrivals[k] - other[k]);
        if (!std::isfinite(move))
            throw Error(fmt::format("point {}: arrival {:.6g} s against {:.6g} s", k, arrivals[k], other[k]));
        largest = std::max(largest, move);
    }
    return largest;
}

bool quiet_agrees(const std::vector<double>& arrivals, const std::vector<double>& doubled)
{
    return largest_move(arrivals, doubled) <= kQuietAgreement;
}

// ---------------------------------------------------------------------------
// run
// ---------------------------------------------------------------------------

PathTiming run_path(const PathDeck& deck, const TimedPath& path, const characterise::CornerSetup& corner,
                    const spice::Waveform& waveform, bool halve, spice::Simulator& session,
                    const std::string& tag, double quiet)
{
    const characterise::Thresholds& t = corner.thresholds;
    const double vdd = corner.conditions.vdd;
    const bool q_rises = path.points.front().rise;
    Launch launch = launch_sources(q_rises, launch_gap(path, quiet), waveform, t, vdd);

    PathTiming timing;
    timing.gap = launch.gap;
    timing.max_step = spice::step_limit({deck.shortest_slew * t.slew_derate, kClockSlew * t.slew_derate},
                                            {deck.shortest_delay});
    timing.window = 2 * deck.last_arrival + 4 * deck.largest_slew + kWindowMargin;

    const size_t count = deck.nodes.size();
    auto sources = [&](const Sources& from) {
        return std::vector<std::string>{"alter @V_CLK[pwl] = [ " + pwl(from.clock) + "]",
                                        "alter @V_D[pwl] = [ " + pwl(from.data) + "]",
                                        "alter @V_RESET_B[pwl] = [ " + pwl(from.clear) + "]"};
    };
    auto append = [](std::vector<std::string>& into, const std::vector<std::string>& more) {
        into.insert(into.end(), more.begin(), more.end());
    };

    // history run, its last state held as .ic for the launching runs
    auto history = [&](double step, const std::string& role) {
        std::vector<std::string> commands = {"alterparam hold=0"};
        append(commands, corner.switch_commands);
        commands.push_back("destroy all");
        append(commands, sources(launch.history));
        const double end = launch.history_end;
        // one step past the end, so that the measurements at the end lie inside the run
        commands.push_back(fmt::format("tran {} {} 0 {}", number(step), number(end + step), number(step)));
        std::string echo = "echo @@H " + tag + "/" + role;
        for (size_t k = 0; k < deck.held.size(); ++k) {
            commands.push_back(fmt::format("meas tran h{} find v({}) at={}", k, deck.held[k], number(end)));
            echo += fmt::format(" $&h{}", k);
        }
        commands.push_back("meas tran vs find v(VDD) at=" + number(end));
        commands.push_back("meas tran tk find v(tk) at=" + number(end));
        commands.push_back(echo + " $&vs $&tk");
        std::vector<std::string> lines = session.run(commands);
        ++timing.transients;

        const size_t held = deck.held.size();
        std::vector<double> values = result_values(lines, "@@H", tag + "/" + role, held + 2);
        characterise::check_conditions(values[held], values[held + 1], corner.conditions, tag);

        commands = {"alterparam hold=1"};
        for (size_t k = 0; k < held; ++k)
            commands.push_back(fmt::format("alterparam ic_{}={}", k, number(values[k])));
        append(commands, corner.switch_commands);
        session.run(commands);
    };

    auto pass = [&](double step, double window, const std::string& role, std::vector<double>& arrivals,
                    std::vector<double>& slews) {
        const double stop = launch.edge_start + characterise::ramp_time(kClockSlew, t) + window;
        std::vector<std::string> commands = {"destroy all"};
        append(commands, sources(launch.launching));
        append(commands, {fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)),
                          "meas tran vs find v(VDD) at=" + number(launch.edge_start),
                          "meas tran tk find v(tk) at=" + number(launch.edge_start)});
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

        std::vector<double> values = result_values(lines, "@@P", tag + "/" + role, 4 * count + 2);
        characterise::check_conditions(values[4 * count], values[4 * count + 1], corner.conditions, tag);

        bool settled = true;
        arrivals.assign(count, 0.0);
        slews.assign(count, 0.0);
        for (size_t k = 0; k < count; ++k) {
            const bool rises = deck.rises[k];
            double before = values[4 * k + 2], after = values[4 * k + 3];
            if (std::fabs(before - (rises ? 0.0 : vdd)) > kSettledFraction * vdd)
                throw Error(fmt::format("{}: {} at {:.4g} V before the launching edge, not at the rail it leaves: "
                                        "the deck's gap of {:.4g} ns after the first clock edge was too short "
                                        "for the path",
                                        tag, path.points[k].pin, before, launch.gap * 1e9));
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

    const double history_step = launch.history_end / kHistoryPoints;
    history(history_step, "history");
    if (!pass(timing.max_step, timing.window, "run", timing.arrivals, timing.slews)) {
        timing.window *= kWindowGrowth;
        if (!pass(timing.max_step, timing.window, "longer", timing.arrivals, timing.slews))
            throw Error(tag + ": a path point did not settle at its rail");
    }
    if (halve) {
        timing.halved = true;
        history(history_step / 2, "history_halved");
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
