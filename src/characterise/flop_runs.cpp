// ---------------------------------------------------------------------------
// flop_runs.cpp  flop deck, held states and transient runs
// ---------------------------------------------------------------------------
#include "characterise/flop_runs.hpp"
#include "characterise/flop_helpers.hpp"
#include "common/error.hpp"
#include "spice/deck.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <map>

namespace dapath::characterise {

namespace {

std::string clamp_source(size_t k) { return fmt::format("VIC_{}", k); }
std::string clamp_switch(size_t k) { return fmt::format("SIC_{}", k); }
std::string clamp_node(size_t k) { return fmt::format("ic_{}", k); }

// The clamps close for the operating point and open at 1.5 ps.
const char* const kClampsClosed = "alter @VHOLD[pwl] = [ 0 1 1e-12 1 2e-12 0 ]";
const char* const kClampsOpen   = "alter @VHOLD[pwl] = [ 0 0 1 0 ]";

std::vector<std::string> load_commands(const FlopLogic& logic, double load)
{
    std::vector<std::string> commands;
    for (const auto& [pin, level] : logic.outputs(logic.start()))
        commands.push_back(fmt::format("alter {} = {}", load_name(pin), number(load)));
    return commands;
}

std::vector<std::string> with_tran(std::vector<std::string> commands, double step, double stop)
{
    commands.push_back(fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)));
    return commands;
}

void append(std::vector<std::string>& commands, const std::vector<std::string>& more)
{
    commands.insert(commands.end(), more.begin(), more.end());
}

}  // namespace

// ---------------------------------------------------------------------------
// deck
// ---------------------------------------------------------------------------

FlopLogic flop_logic(const ShardSpec& spec)
{
    const FlopSpec& flop = flop_of(spec);
    FlopLogic logic({flop.clock, flop.data, flop.clear, flop.q, flop.q_n});
    std::vector<std::string> inputs = spec.inputs;
    std::sort(inputs.begin(), inputs.end());
    if (inputs != logic.inputs())
        throw Error("shard " + spec.name + ": the cell's inputs are not exactly the ff group's clock, data and clear");
    return logic;
}

std::string flop_deck(const ShardSpec& spec)
{
    FlopLogic logic = flop_logic(spec);
    std::string sources, ports, loads, nodesets;
    for (const auto& pin : spec.inputs)
        sources += fmt::format("{:<10} {} 0 pwl(0 0 1 0)\n", side_source(pin), pin);
    for (const auto& port : spec.ports)
        ports += (port == "VSS" ? std::string("0") : port) + " ";
    for (const auto& [pin, level] : logic.outputs(logic.start()))
        loads += fmt::format("{:<10} {} 0 1f\n", load_name(pin), pin);

    const auto& nodes = flop_of(spec).nodes;
    if (nodes.empty())
        throw Error("shard " + spec.name + ": no internal nodes to hold a state with");
    std::string params = ".param", clamps;
    for (size_t k = 0; k < nodes.size(); ++k) {
        params += fmt::format(" ns_{}=0", k);
        nodesets += fmt::format(".nodeset v(xdut.{})={{ns_{}}}\n", nodes[k], k);
        clamps += fmt::format("{:<10} {} 0 dc 0\n", clamp_source(k), clamp_node(k));
        clamps += fmt::format("{:<10} xdut.{} {} hold 0 held_switch\n", clamp_switch(k), nodes[k], clamp_node(k));
    }
    nodesets = params + "\n" + nodesets;
    return spice::render_deck("flop.sp", {{"CELL", spec.cell},
                                          {"INPUT_SOURCES", sources},
                                          {"PORTS", ports},
                                          {"LOADS", loads},
                                          {"NODESETS", nodesets},
                                          {"CLAMPS", clamps}});
}

// ---------------------------------------------------------------------------
// event sequences
// ---------------------------------------------------------------------------

std::vector<Event> switching_events(const FlopLogic& logic, const std::string& pin)
{
    std::vector<Event> events;
    for (const FlopState& state : logic.states_for("1"))
        for (bool rising : {true, false}) {
            if (state.inputs.at(pin) == rising)
                continue;
            if (logic.apply(state, pin, rising).q != state.q)
                events.push_back({state, pin, rising});
        }
    return events;
}

// ---------------------------------------------------------------------------
// held states
// ---------------------------------------------------------------------------

HeldStates::HeldStates(spice::Simulator& session, const FlopLogic& logic, const FlopSpec& flop,
                       const CornerSetup& corner, const std::optional<InputShape>& shape)
    : session_(session), logic_(logic), flop_(flop), corner_(corner), shape_(shape)
{
    if (flop.nodes.empty())
        throw Error("no internal nodes of " + logic.pins().q + "'s flop to hold a state with");
}

const std::vector<double>& HeldStates::nodes(const FlopState& target)
{
    const std::string label = logic_.label(target);
    auto found = nodes_.find(label);
    if (found != nodes_.end())
        return found->second;

    // reach the state from the cleared flop's own operating point
    const std::string tag = fmt::format("{}/held/{}", corner_.name, label);
    const double vdd = corner_.conditions.vdd;
    Stimulus stimulus(logic_.start().inputs, corner_.thresholds, vdd, shape_);
    FlopState state = logic_.start();
    double cursor = kFirstEdge;
    for (const auto& [pin, level] : logic_.path(state, target)) {
        stimulus.add({pin, level, flop_.prepare_slew, cursor});
        cursor += stimulus.length(flop_.prepare_slew, level) + kPrepareGap;
        state = logic_.apply(state, pin, level);
    }
    const double end = cursor;
    auto reach = [&](const std::string& attempt, double step) {
        const std::string at = number(end - 0.5 * step);
        Recipe recipe("@@H", attempt);
        recipe.measure("supply", "find v(VDD) at=" + at);
        recipe.measure("temperature", "find v(tk) at=" + at);
        for (const auto& [pin, level] : logic_.outputs(target))
            recipe.measure("output." + pin, "find v(" + pin + ") at=" + at);
        for (size_t k = 0; k < flop_.nodes.size(); ++k)
            recipe.measure("node." + std::to_string(k), fmt::format("find v(xdut.{}) at={}", flop_.nodes[k], at));
        std::vector<std::string> commands = stimulus.commands();
        commands.push_back(kClampsOpen);
        append(commands, load_commands(logic_, flop_.quiet_load));
        commands = with_tran(commands, step, end);
        append(commands, recipe.commands());
        commands.push_back("destroy all");
        return recipe.read(session_.run(commands));
    };

    // As with_rerun(): a transient that ngspice stops early runs once more
    // at a smaller step. The caller's own rerun would repeat this one as it is.
    const double step = ramp_time(flop_.prepare_slew, corner_.thresholds) / 10;
    std::map<std::string, double> values;
    try {
        values = reach(tag, step);
    } catch (const MeasurementFailed&) {
        values = reach(tag + "/step", 0.7 * step);
    }
    check_conditions(values.at("supply"), values.at("temperature"), corner_.conditions, tag);
    for (const auto& [pin, level] : logic_.outputs(target)) {
        auto rail = rail_of(values.at("output." + pin), vdd);
        if (!rail || *rail != level)
            throw Error(fmt::format("{}: {} at {:.4g} V after the edges that set the state", tag, pin,
                                    values.at("output." + pin)));
    }

    std::vector<double> voltages;
    for (size_t k = 0; k < flop_.nodes.size(); ++k)
        voltages.push_back(values.at("node." + std::to_string(k)));
    return nodes_.emplace(label, voltages).first->second;
}

std::vector<std::string> HeldStates::hold(const FlopState& state)
{
    const std::vector<double>& voltages = nodes(state);
    std::vector<std::string> commands;
    for (size_t k = 0; k < voltages.size(); ++k)
        commands.push_back(fmt::format("alter {} dc = {}", clamp_source(k), number(voltages[k])));
    commands.push_back(kClampsClosed);
    ++holds_;
    return commands;
}

void HeldStates::load_nodesets(const FlopState& state)
{
    // The nodesets are parameters of the deck, so they take effect at the
    // reset in the corner's switch commands.
    const std::vector<double>& voltages = nodes(state);
    std::vector<std::string> commands;
    for (size_t k = 0; k < voltages.size(); ++k)
        commands.push_back(fmt::format("alterparam ns_{} = {}", k, number(voltages[k])));
    append(commands, corner_.switch_commands);
    for (size_t k = 0; k < voltages.size(); ++k)
        commands.push_back(fmt::format("alter {} dc = {}", clamp_source(k), number(voltages[k])));
    commands.push_back(kClampsOpen);
    session_.run(commands);
}

// ---------------------------------------------------------------------------
// measured edges
// ---------------------------------------------------------------------------

namespace {

// one transient from a held state, read back with its supply and temperature checked
std::map<std::string, double> run_held(spice::Simulator& session, const FlopLogic& logic, HeldStates& held,
                                       const FlopState& state, const Stimulus& stimulus, double load, double step,
                                       double stop, const Recipe& recipe, const CornerSetup& corner,
                                       const std::string& tag)
{
    std::vector<std::string> commands = held.hold(state);
    append(commands, stimulus.commands());
    append(commands, load_commands(logic, load));
    commands = with_tran(commands, step, stop);
    append(commands, recipe.commands());
    commands.push_back("destroy all");
    std::map<std::string, double> values = recipe.read(session.run(commands));
    check_conditions(values.at("supply"), values.at("temperature"), corner.conditions, tag);
    return values;
}

}  // namespace

std::vector<EventOutcome> run_sequence(spice::Simulator& session, const FlopLogic& logic, HeldStates& held,
                                       const SequenceRequest& request, const CornerSetup& corner,
                                       const std::optional<InputShape>& shape)
{
    const double vdd = corner.conditions.vdd;
    const Thresholds& thresholds = corner.thresholds;
    if (request.events.empty() || request.windows.size() != request.events.size())
        throw Error(request.tag + ": one window an event is needed");

    std::vector<EventOutcome> outcomes;
    for (size_t k = 0; k < request.events.size(); ++k) {
        const Event& event = request.events[k];
        const std::string tag = fmt::format("{}/{}", request.tag, k);
        const FlopState& before_state = event.before;
        const FlopState after_state = logic.apply(before_state, event.pin, event.rising);

        // the edge after a quiet stretch for the leakage mean
        Stimulus stimulus(before_state.inputs, thresholds, vdd, shape);
        const double start = kFirstEdge + kQuietMean;
        const double length = stimulus.length(request.slew, event.rising);
        if (!(request.windows[k] >= length))
            throw Error(fmt::format("{}: window {} is shorter than its input edge", request.tag, k));
        stimulus.add({event.pin, event.rising, request.slew, start});
        const double stop = start + request.windows[k], step = request.max_step;

        // measurements
        Recipe recipe("@@F", tag);
        const std::string from = number(start);
        const std::string to = number(stop - 0.5 * step);
        auto before = logic.outputs(before_state), after = logic.outputs(after_state);
        recipe.measure("supply", "find v(VDD) at=" + from);
        recipe.measure("temperature", "find v(tk) at=" + from);
        for (const auto& [pin, level] : before) {
            recipe.measure("start." + pin, "find v(" + pin + ") at=" + from);
            recipe.measure("end." + pin, "find v(" + pin + ") at=" + to);
        }
        recipe.measure("energy", "integ i(VDD) from=" + from + " to=" + number(stop));
        // The supply current of a single time point swings by microamperes
        // in a quiet flop (0.0966 ns on D, typ_1p20V_25C), so leakage is
        // the mean over the quiet stretch before the edge.
        recipe.measure("leakage", "avg i(VDD) from=" + number(start - kQuietMean) + " to=" + from);
        recipe.measure("charge", "integ i(" + side_source(event.pin) + ") from=" + from + " to=" + number(stop));
        for (const auto& [pin, level] : before) {
            if (after.at(pin) == level)
                continue;
            bool rises = after.at(pin);
            double in_level = (event.rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
            double out_level = (rises ? thresholds.output_rise : thresholds.output_fall) * vdd;
            double low = (rises ? thresholds.slew_lower_rise : thresholds.slew_upper_fall) * vdd;
            double high = (rises ? thresholds.slew_upper_rise : thresholds.slew_lower_fall) * vdd;
            const std::string td = " td=" + from;
            recipe.measure("delay." + pin,
                           fmt::format("trig v({}) val={} {}=1{} targ v({}) val={} {}=1{}", event.pin,
                                       number(in_level), edge_word(event.rising), td, pin, number(out_level),
                                       edge_word(rises), td));
            recipe.measure("slew." + pin,
                           fmt::format("trig v({}) val={} {}=1{} targ v({}) val={} {}=1{}", pin, number(low),
                                       edge_word(rises), td, pin, number(high), edge_word(rises), td));
        }

        std::map<std::string, double> values =
            run_held(session, logic, held, before_state, stimulus, request.load, step, stop, recipe, corner, tag);

        // outcome
        for (const auto& [pin, level] : before) {
            double volts = values.at("start." + pin);
            auto rail = rail_of(volts, vdd);
            if (!rail || *rail != level)
                throw Error(fmt::format("{}: {} at {:.4g} V before the edge of {}, not at the rail of {}", tag, pin,
                                        volts, event.pin, logic.label(before_state)));
        }
        EventOutcome outcome;
        outcome.settled = true;
        for (const auto& [pin, level] : after) {
            auto rail = rail_of(values.at("end." + pin), vdd);
            if (!rail || *rail != level)
                outcome.settled = false;
        }
        double window = stop - start;
        double supplied = -values.at("energy") * vdd;
        double leakage = -values.at("leakage") * vdd * window;
        double load_energy = 0.0;
        for (const auto& [pin, level] : after)
            if (level && !before.at(pin))
                load_energy += request.load * vdd * vdd;
        outcome.energy = supplied - leakage - load_energy;
        outcome.charge = std::fabs(values.at("charge"));
        for (const auto& [pin, level] : before) {
            if (after.at(pin) == level)
                continue;
            outcome.rises[pin] = after.at(pin);
            outcome.delay[pin] = values.at("delay." + pin);
            outcome.slew[pin] = values.at("slew." + pin) / thresholds.slew_derate;
            if (!(outcome.slew[pin] > 0))
                throw Error(fmt::format("{}: non-positive slew of {}", tag, pin));
        }
        outcomes.push_back(outcome);
    }
    return outcomes;
}

// ---------------------------------------------------------------------------
// constraint probes
// ---------------------------------------------------------------------------

ProbeResult run_probe(spice::Simulator& session, const FlopLogic& logic, HeldStates& held, const ProbeRequest& request,
                      const CornerSetup& corner, const std::optional<InputShape>& shape)
{
    const double vdd = corner.conditions.vdd;
    const Thresholds& thresholds = corner.thresholds;
    const std::string& q = logic.pins().q;
    Stimulus stimulus(request.before.inputs, thresholds, vdd, shape);
    const double cursor = kFirstEdge;

    // the two edges, the earlier of them starting at the cursor
    InputEdge first = request.first, second = request.second;
    double first_to = stimulus.to_threshold(first.slew, first.rising);
    double second_to = stimulus.to_threshold(second.slew, second.rising);
    double first_cross = cursor + std::max(first_to, second_to - request.offset);
    first.start = first_cross - first_to;
    second.start = first_cross + request.offset - second_to;
    if (first.pin == second.pin && second.start < first.start)
        throw Error(request.tag + ": the pulse's second edge would start before its first");
    stimulus.add(first);
    stimulus.add(second);
    const double end = std::max(first_cross, first_cross + request.offset) + request.settle;
    const double step = request.max_step;

    Recipe recipe("@@C", request.tag);
    recipe.measure("supply", "find v(VDD) at=" + number(cursor));
    recipe.measure("temperature", "find v(tk) at=" + number(cursor));
    recipe.measure("start", "find v(" + q + ") at=" + number(cursor));
    recipe.measure("end", "find v(" + q + ") at=" + number(end - 0.5 * step));
    // A pulse held on one side of the input threshold has no crossing to
    // count a delay from, so it is measured only where the waveform has one.
    bool crosses = true;
    if (request.delay_from == 1 || request.delay_from == 2) {
        const InputEdge& source = request.delay_from == 1 ? first : second;
        bool rises = !request.before.q;
        double in_level = (source.rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
        double out_level = (rises ? thresholds.output_rise : thresholds.output_fall) * vdd;
        Pwl wave = stimulus.waveform(source.pin);
        crosses = false;
        for (size_t k = 1; k < wave.size(); ++k)
            if (wave[k].first > source.start &&
                (source.rising ? wave[k - 1].second < in_level && wave[k].second >= in_level
                               : wave[k - 1].second > in_level && wave[k].second <= in_level))
                crosses = true;
        const std::string td = " td=" + number(source.start);
        if (crosses)
            recipe.optional("delay", fmt::format("trig v({}) val={} {}=1{} targ v({}) val={} {}=1{}", source.pin,
                                                 number(in_level), edge_word(source.rising), td, q,
                                                 number(out_level), edge_word(rises), td));
    } else if (request.delay_from != 0) {
        throw Error(request.tag + ": the delay counts from edge 1 or 2");
    }

    std::map<std::string, double> values = run_held(session, logic, held, request.before, stimulus, request.load,
                                                    step, end, recipe, corner, request.tag);

    auto start = rail_of(values.at("start"), vdd);
    if (!start || *start != request.before.q)
        throw Error(fmt::format("{}: {} at {:.4g} V before the probe, not at the rail of {}", request.tag, q,
                                values.at("start"), logic.label(request.before)));
    auto stored = rail_of(values.at("end"), vdd);
    if (!stored)
        throw Error(fmt::format("{}: {} at {:.4g} V at the end of the probe, at neither rail", request.tag, q,
                                values.at("end")));
    ProbeResult result;
    result.stored = *stored;
    result.crosses = crosses;
    if (values.count("delay"))
        result.delay = values.at("delay");
    return result;
}

}  // namespace dapath::characterise
