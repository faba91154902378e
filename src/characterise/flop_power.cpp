// ---------------------------------------------------------------------------
// flop_power.cpp  flip-flop pin power, capacitance and leakage
// ---------------------------------------------------------------------------
#include "characterise/flop_power.hpp"
#include "characterise/flop_helpers.hpp"
#include "characterise/flop_runs.hpp"
#include "common/error.hpp"
#include "spice/result_line.hpp"

#include <algorithm>
#include <fmt/format.h>
#include <map>

namespace dapath::characterise {

using nlohmann::json;

// ---------------------------------------------------------------------------
// internal power and capacitance of an input pin
// ---------------------------------------------------------------------------

json pin_power_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session)
{
    FlopLogic logic = flop_logic(spec);
    const FlopSpec& flop = flop_of(spec);
    const auto shape = shape_of(spec, corner);
    const double vdd = corner.conditions.vdd;
    const std::string& pin = spec.pin;
    if (!logic.start().inputs.count(pin))
        throw Error("shard " + spec.name + ": " + pin + " is not an input");
    Stimulus ruler(logic.start().inputs, corner.thresholds, vdd, shape);
    HeldStates held(session, logic, flop, corner, shape);

    std::map<std::string, int> counts;
    std::vector<double> rise_charges, fall_charges;
    json groups = json::array();
    std::vector<size_t> unconditional;
    for (size_t g = 0; g < spec.pin_power.size(); ++g) {
        const KitPinPower& group = spec.pin_power[g];
        if (group.when.empty()) {
            unconditional.push_back(g);
            groups.push_back(nullptr);
            continue;
        }

        // the state before each edge that leaves the outputs alone
        std::optional<FlopState> rise_from, fall_from;
        for (const FlopState& state : logic.states_for(group.when)) {
            bool level = state.inputs.at(pin);
            if (logic.apply(state, pin, !level).q != state.q)
                continue;
            std::optional<FlopState>& slot = level ? fall_from : rise_from;
            if (!slot)
                slot = state;
        }
        if (!rise_from && !fall_from)
            throw Error(fmt::format("{}: no edge of {} under when \"{}\" leaves the outputs alone", spec.cell, pin,
                                    group.when));
        std::vector<Event> events;
        if (rise_from)
            events.push_back({*rise_from, pin, true});
        if (fall_from)
            events.push_back({*fall_from, pin, false});

        std::vector<double> rise_power, fall_power;
        for (double x : group.index_1) {
            SequenceRequest request;
            request.tag = fmt::format("{}/{}/{}.power/{}/{:.6g}ns", corner.name, spec.cell, pin, g, x * 1e9);
            request.events = events;
            request.slew = x;
            request.load = flop.quiet_load;
            request.max_step = std::min(ruler.length(x, true), ruler.length(flop.prepare_slew, true)) / 10;
            for (const auto& event : events)
                request.windows.push_back(ruler.length(x, event.rising) + kPassiveSettle);
            std::vector<EventOutcome> outcomes = with_rerun(request, counts, [&](const SequenceRequest& attempt) {
                return run_sequence(session, logic, held, attempt, corner, shape);
            });
            ++counts["point"];
            for (size_t k = 0; k < events.size(); ++k) {
                if (!outcomes[k].settled)
                    throw Error(request.tag + ": the outputs moved on an edge that must leave them alone");
                (events[k].rising ? rise_power : fall_power).push_back(outcomes[k].energy);
                (events[k].rising ? rise_charges : fall_charges).push_back(outcomes[k].charge);
            }
        }
        json entry = {{"when", group.when}, {"index_1", group.index_1}};
        if (rise_from) {
            entry["rise_power"] = rise_power;
            entry["rise_from"] = logic.label(*rise_from);
        }
        if (fall_from) {
            entry["fall_power"] = fall_power;
            entry["fall_from"] = logic.label(*fall_from);
        }
        groups.push_back(entry);
    }

    // a group without `when`: the mean of the conditional groups with that edge
    for (size_t g : unconditional) {
        const KitPinPower& group = spec.pin_power[g];
        json entry = {{"when", ""}, {"index_1", group.index_1}};
        for (const char* table : {"rise_power", "fall_power"}) {
            std::vector<double> sum(group.index_1.size(), 0.0);
            int count = 0;
            for (const auto& other : groups) {
                if (other.is_null() || !other.contains(table))
                    continue;
                if (other.at("index_1").get<std::vector<double>>() != group.index_1)
                    throw Error(spec.name + ": power groups of " + pin + " have different indexes");
                auto values = other.at(table).get<std::vector<double>>();
                for (size_t k = 0; k < sum.size(); ++k)
                    sum[k] += values[k];
                ++count;
            }
            if (count == 0)
                continue;
            for (double& value : sum)
                value /= count;
            entry[table] = sum;
            entry[std::string(table) + "_from"] = fmt::format("mean of {} groups", count);
        }
        if (!entry.contains("rise_power") && !entry.contains("fall_power"))
            throw Error(spec.name + ": the group of " + pin + " without when has no conditional group to follow");
        groups[g] = entry;
    }

    if (rise_charges.empty() || fall_charges.empty())
        throw Error(spec.name + ": " + pin + " has no rising and falling edge that leaves the outputs alone");
    auto mean = [](const std::vector<double>& values) {
        double sum = 0;
        for (double value : values)
            sum += value;
        return sum / double(values.size());
    };
    auto range = [vdd](const std::vector<double>& values) {
        return json::array({*std::min_element(values.begin(), values.end()) / vdd,
                            *std::max_element(values.begin(), values.end()) / vdd});
    };
    return {{"corner", corner.name},
            {"ok", true},
            {"pin", pin},
            {"groups", groups},
            {"capacitance",
             {{"pin", pin},
              {"rise", mean(rise_charges) / vdd},
              {"fall", mean(fall_charges) / vdd},
              {"rise_range", range(rise_charges)},
              {"fall_range", range(fall_charges)}}},
            {"max_transition", spec.pin_power.front().index_1.back()},
            {"counts", counts}};
}

// ---------------------------------------------------------------------------
// leakage of held states
// ---------------------------------------------------------------------------

json flop_leakage_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session)
{
    FlopLogic logic = flop_logic(spec);
    const FlopSpec& flop = flop_of(spec);
    const auto shape = shape_of(spec, corner);
    const double vdd = corner.conditions.vdd;
    if (flop.nodes.empty())
        throw Error("shard " + spec.name + ": no internal nodes to hold a state with");

    HeldStates held(session, logic, flop, corner, shape);
    int simulated = 0;
    auto leakage_of = [&](const FlopState& target) {
        const std::string tag = fmt::format("{}/{}/leakage/{}", corner.name, spec.cell, simulated++);

        // An operating point has two solutions in a held state, so the
        // internal nodes of the state reached guide it to that one.
        held.load_nodesets(target);
        std::vector<std::string> commands;
        for (const auto& [pin, level] : target.inputs)
            commands.push_back(fmt::format("alter @{}[pwl] = [ 0 {} 1 {} ]", side_source(pin),
                                           number(level ? vdd : 0.0), number(level ? vdd : 0.0)));
        commands.push_back("op");
        std::string power = "-v(VDD) * vdd#branch";
        for (const auto& [pin, level] : target.inputs)
            power += fmt::format(" - v({}) * {}#branch", pin, side_source(pin));
        commands.push_back("let pleak = " + power);
        commands.push_back("let vsup = v(VDD)");
        commands.push_back("let tk = v(tk)");
        std::string echo = "echo @@L " + tag + " $&pleak $&vsup $&tk";
        std::vector<std::string> outputs;
        for (const auto& [pin, level] : logic.outputs(target)) {
            commands.push_back(fmt::format("let out_{} = v({})", outputs.size(), pin));
            echo += fmt::format(" $&out_{}", outputs.size());
            outputs.push_back(pin);
        }
        commands.push_back(echo);
        commands.push_back("destroy all");
        auto lines = session.run(commands);

        std::vector<double> numbers = spice::result_values(lines, "@@L", tag);
        if (numbers.size() != 3 + outputs.size())
            throw Error(tag + ": a measurement failed");
        check_conditions(numbers[1], numbers[2], corner.conditions, tag);
        auto expected = logic.outputs(target);
        for (size_t k = 0; k < outputs.size(); ++k) {
            auto rail = rail_of(numbers[3 + k], vdd);
            if (!rail || *rail != expected.at(outputs[k]))
                throw Error(fmt::format("{}: the operating point holds {} at {:.4g} V, not the state {}", tag,
                                        outputs[k], numbers[3 + k], logic.label(target)));
        }
        return numbers[0];
    };

    json states = json::array();
    double sum = 0;
    int assignments = 0;
    for (const auto& when : spec.leakage_when) {
        std::vector<FlopState> matches = logic.states_for(when);
        if (matches.empty())
            throw Error(fmt::format("{}: leakage state \"{}\" fixes no state that the flop can hold", spec.cell, when));
        double state_sum = 0;
        json labels = json::array();
        for (const auto& state : matches) {
            state_sum += leakage_of(state);
            labels.push_back(logic.label(state));
        }
        states.push_back({{"when", when}, {"power", state_sum / double(matches.size())},
                          {"assignments", matches.size()}, {"states", labels}});
        sum += state_sum;
        assignments += int(matches.size());
    }
    if (assignments == 0)
        throw Error(spec.cell + ": no leakage state");
    return {{"corner", corner.name}, {"ok", true}, {"states", states}, {"average", sum / double(assignments)}};
}

}  // namespace dapath::characterise
