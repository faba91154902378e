// ---------------------------------------------------------------------------
// sensitise.cpp  side-input levels for one path stage
// ---------------------------------------------------------------------------
#include "paths/sensitise.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <optional>

namespace dapath::paths {

using characterise::Assignment;
using characterise::Function;
using characterise::SideState;

std::string edge_name(Edge edge)
{
    return edge == Edge::rise ? "rise" : "fall";
}

std::string Stage::label() const
{
    return fmt::format("{} ({}) {} {} to {} {}", instance, cell, input, edge_name(input_edge), output,
                       edge_name(output_edge));
}

std::string choice_name(Choice choice)
{
    return choice == Choice::when_and_sense ? "when_and_sense" : "slowest_state";
}

namespace {

// ---------------------------------------------------------------------------
// Helpers
// ---------------------------------------------------------------------------

std::string levels(const Assignment& side)
{
    return SideState{side, false}.label();
}

std::string arc_name(const liberty::Arc& arc)
{
    std::string sense = arc.timing_sense.empty() ? "unstated-sense" : arc.timing_sense;
    if (arc.when.empty())
        return fmt::format("{} arc without when ({})", sense, arc.where.str());
    return fmt::format("{} arc when \"{}\" ({})", sense, arc.when, arc.where.str());
}

std::string unit_text(const liberty::Header& header, const std::string& name)
{
    auto found = header.units.find(name);
    if (found == header.units.end())
        throw Error(header.file.value + ": no " + name);
    std::string text;
    for (char c : found->second.value)
        if (!std::isspace(static_cast<unsigned char>(c)) && c != '"')
            text += char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// Stage slews and loads are given in ns and pF.
void check_units(const liberty::Header& header)
{
    if (unit_text(header, "time_unit") != "1ns")
        throw Error(header.units.at("time_unit").where.str() + ": time_unit must be 1ns");
    if (unit_text(header, "capacitive_load_unit") != "1,pf")
        throw Error(header.units.at("capacitive_load_unit").where.str() +
                    ": capacitive_load_unit must be (1,pf)");
}

// A table whose index_1 is not the input slew would be read on the wrong axes.
void check_axes(const liberty::Library& library, const liberty::Table& table, const std::string& context)
{
    const liberty::Group* model = nullptr;
    for (const liberty::Group& group : library.tree.groups)
        if (group.type == "lu_table_template" && !group.args.empty() && group.args.front() == table.template_name)
            model = &group;
    if (!model)
        throw Error(fmt::format("{}: {} ({}) names template {}, which the library does not define", context,
                                table.name, table.where.str(), table.template_name));
    auto variable_1 = model->simple("variable_1");
    auto variable_2 = model->simple("variable_2");
    if (variable_1 != "input_net_transition" || variable_2 != "total_output_net_capacitance")
        throw Error(fmt::format("{}: {} ({}) is not indexed by input_net_transition and "
                                "total_output_net_capacitance (template {})",
                                context, table.name, table.where.str(), table.template_name));
}

double delay_of(const liberty::Library& library, const Stage& stage, const liberty::Arc& arc,
                const std::string& table_name)
{
    const std::string context = stage.label() + ": " + arc_name(arc);
    const liberty::Table* table = arc.table(table_name);
    if (!table)
        throw Error(context + " has no " + table_name);
    check_axes(library, *table, context);
    try {
        return characterise::bilinear(table->index_1, table->index_2, table->values, stage.slew, stage.load);
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {} ({}): {}", context, table_name, table->where.str(), error.what()));
    }
}

bool sense_allows(const liberty::Arc& arc, const Stage& stage)
{
    const bool same = stage.input_edge == stage.output_edge;
    if (arc.timing_sense == "positive_unate")
        return same;
    if (arc.timing_sense == "negative_unate")
        return !same;
    if (arc.timing_sense == "non_unate" || arc.timing_sense.empty())
        return true;
    throw Error(fmt::format("{}: {} has an unknown timing_sense", stage.label(), arc_name(arc)));
}

// `when` parsed, with every name it uses a side input of the stage
Function condition_of(const liberty::Arc& arc, const std::vector<std::string>& side, const Stage& stage)
{
    try {
        Function when(arc.when);
        for (const auto& name : when.names())
            if (std::find(side.begin(), side.end(), name) == side.end())
                throw Error("names " + name + ", which is not a side input");
        return when;
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {}: {}", stage.label(), arc_name(arc), error.what()));
    }
}

// the single side assignment that a `when` admits, if there is exactly one
std::optional<Assignment> fixed_by(const Function& when, const std::vector<std::string>& side)
{
    if (side.size() > 16)
        throw Error(fmt::format("when \"{}\": {} side inputs are too many to enumerate", when.text(), side.size()));
    std::optional<Assignment> found;
    const size_t count = size_t(1) << side.size();
    for (size_t code = 0; code < count; ++code) {
        Assignment values;
        for (size_t bit = 0; bit < side.size(); ++bit)
            values[side[bit]] = (code >> (side.size() - 1 - bit)) & 1;
        if (!when.evaluate(values))
            continue;
        if (found)
            return std::nullopt;
        found = values;
    }
    return found;
}

// The output must leave one level and reach the other, in the path's direction.
void check_switch(const Stage& stage, const Function& function, const Assignment& side, const std::string& how)
{
    const bool input_rises = stage.input_edge == Edge::rise;
    Assignment before = side, after = side;
    before[stage.input] = !input_rises;
    after[stage.input] = input_rises;

    bool from = false, to = false;
    try {
        from = function.evaluate(before);
        to = function.evaluate(after);
    } catch (const Error& error) {
        throw Error(stage.label() + ": " + error.what());
    }
    if (from == to)
        throw Error(fmt::format("{}: refused, {} stays {} with {} ({}, by {})", stage.label(), stage.output,
                                int(from), levels(side), function.text(), how));
    if (to != (stage.output_edge == Edge::rise))
        throw Error(fmt::format("{}: refused, {} would {} with {} ({}, by {})", stage.label(), stage.output,
                                to ? "rise" : "fall", levels(side), function.text(), how));
}

std::string names_of(const std::vector<std::string>& pins)
{
    std::string text;
    for (const auto& pin : pins)
        text += (text.empty() ? "" : " ") + pin;
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// Sensitiser
// ---------------------------------------------------------------------------

Sensitisation sensitise(const Stage& stage, const liberty::Library& library)
{
    const std::string context = stage.label();

    // stage values
    if (!std::isfinite(stage.slew) || stage.slew < 0)
        throw Error(fmt::format("{}: input slew {} ns is not a slew", context, stage.slew));
    if (!std::isfinite(stage.load) || stage.load < 0)
        throw Error(fmt::format("{}: load {} pF is not a load", context, stage.load));
    check_units(library.header);

    // cell and pins
    const liberty::Cell* cell = library.cell(stage.cell);
    if (!cell)
        throw Error(fmt::format("{}: cell {} is not in {}", context, stage.cell, library.header.file.value));
    const std::vector<std::string> inputs = cell->inputs();
    if (std::find(inputs.begin(), inputs.end(), stage.input) == inputs.end())
        throw Error(fmt::format("{}: {} has no input pin {} ({})", context, stage.cell, stage.input,
                                cell->where.str()));
    const liberty::Pin* output = cell->pin(stage.output);
    if (!output || (output->direction != "output" && output->direction != "inout"))
        throw Error(fmt::format("{}: {} has no output pin {} ({})", context, stage.cell, stage.output,
                                cell->where.str()));
    if (output->function.empty())
        throw Error(fmt::format("{}: pin {} of {} has no function ({})", context, stage.output, stage.cell,
                                output->where.str()));
    Function function;
    try {
        function = Function(output->function);
    } catch (const Error& error) {
        throw Error(fmt::format("{}: {}: {}", context, output->where.str(), error.what()));
    }
    std::vector<std::string> side;
    for (const auto& name : inputs)
        if (name != stage.input)
            side.push_back(name);

    // arcs of the pin pair
    std::vector<const liberty::Arc*> arcs;
    for (const liberty::Arc& arc : cell->arcs)
        if (arc.pin == stage.output && arc.related_pin == stage.input &&
            (arc.timing_type == "combinational" || arc.timing_type.empty()))
            arcs.push_back(&arc);
    if (arcs.empty())
        throw Error(fmt::format("{}: {} has no combinational arc from {} to {}", context, stage.cell, stage.input,
                                stage.output));

    std::vector<const liberty::Arc*> usable, conditional, plain;
    for (const liberty::Arc* arc : arcs)
        if (sense_allows(*arc, stage)) {
            usable.push_back(arc);
            (arc->when.empty() ? plain : conditional).push_back(arc);
        }
    if (usable.empty()) {
        std::string senses;
        for (const liberty::Arc* arc : arcs)
            senses += (senses.empty() ? "" : ", ") + arc_name(*arc);
        throw Error(fmt::format("{}: refused, no arc has a sense that turns an input {} into an output {} ({})",
                                context, edge_name(stage.input_edge), edge_name(stage.output_edge), senses));
    }

    Sensitisation result;
    result.table = stage.output_edge == Edge::rise ? "cell_rise" : "cell_fall";

    // one conditional arc that fixes every side input
    if (conditional.size() == 1) {
        const liberty::Arc& arc = *conditional.front();
        std::optional<Assignment> fixed = fixed_by(condition_of(arc, side, stage), side);
        if (fixed) {
            result.side = *fixed;
            result.when = arc.when;
            result.timing_sense = arc.timing_sense;
            result.delay = delay_of(library, stage, arc, result.table);
            result.choice = Choice::when_and_sense;
            result.reason = fmt::format("the only usable conditional arc, {}, sets {}", arc_name(arc),
                                        levels(result.side));
            check_switch(stage, function, result.side, result.reason);
            return result;
        }
    }

    // states that switch the output the path's way
    std::vector<SideState> states;
    try {
        states = characterise::sensitising_states(function, inputs, stage.input);
    } catch (const Error& error) {
        throw Error(context + ": " + error.what());
    }
    const bool same = stage.input_edge == stage.output_edge;
    states.erase(std::remove_if(states.begin(), states.end(),
                                [&](const SideState& state) { return state.output_rises_with_input != same; }),
                 states.end());
    if (states.empty())
        throw Error(fmt::format("{}: refused, {} never makes {} {} when {} {}s", context, function.text(),
                                stage.output, edge_name(stage.output_edge), stage.input,
                                edge_name(stage.input_edge)));

    // delay of each arc at the stage's slew and load
    std::vector<Function> conditions;
    std::vector<double> conditional_delay;
    for (const liberty::Arc* arc : conditional) {
        conditions.push_back(condition_of(*arc, side, stage));
        conditional_delay.push_back(delay_of(library, stage, *arc, result.table));
    }
    const liberty::Arc* unconditional = nullptr;
    double unconditional_delay = 0.0;
    for (const liberty::Arc* arc : plain) {
        double delay = delay_of(library, stage, *arc, result.table);
        if (!unconditional || delay > unconditional_delay) {
            unconditional = arc;
            unconditional_delay = delay;
        }
    }

    // one candidate a state
    std::vector<const liberty::Arc*> used;
    std::vector<bool> selects(conditional.size(), false);
    std::vector<std::string> untimed;
    for (const SideState& state : states) {
        Candidate candidate;
        candidate.side = state.side;
        const liberty::Arc* source = nullptr;
        for (size_t k = 0; k < conditional.size(); ++k) {
            if (!conditions[k].evaluate(state.side))
                continue;
            selects[k] = true;
            if (!source || conditional_delay[k] > candidate.delay) {
                source = conditional[k];
                candidate.delay = conditional_delay[k];
            }
        }
        if (source) {
            candidate.named = true;
        } else if (unconditional) {
            source = unconditional;
            candidate.delay = unconditional_delay;
        } else {
            untimed.push_back(levels(state.side));
            continue;
        }
        candidate.when = source->when;
        result.compared.push_back(candidate);
        used.push_back(source);
    }
    for (size_t k = 0; k < conditional.size(); ++k)
        if (!selects[k])
            throw Error(fmt::format("{}: refused, {} selects no state in which {} {}s when {} {}s", context,
                                    arc_name(*conditional[k]), stage.output, edge_name(stage.output_edge),
                                    stage.input, edge_name(stage.input_edge)));
    if (result.compared.empty())
        throw Error(fmt::format("{}: no arc times any state in which {} {}s when {} {}s", context, stage.output,
                                edge_name(stage.output_edge), stage.input, edge_name(stage.input_edge)));

    // slowest, then named, then first
    size_t pick = 0;
    for (size_t k = 1; k < result.compared.size(); ++k) {
        const Candidate& candidate = result.compared[k];
        const Candidate& best = result.compared[pick];
        if (candidate.delay > best.delay || (candidate.delay == best.delay && candidate.named && !best.named))
            pick = k;
    }
    const Candidate& chosen = result.compared[pick];
    result.side = chosen.side;
    result.when = chosen.when;
    result.timing_sense = used[pick]->timing_sense;
    result.delay = chosen.delay;
    result.choice = Choice::slowest_state;

    // reason
    if (result.compared.size() == 1) {
        result.reason = fmt::format("{} is the only timed state, {:.5g} ns from the {}", levels(chosen.side),
                                    chosen.delay, arc_name(*used[pick]));
    } else {
        result.reason = fmt::format("{} is the slowest of {} states at {:.5g} ns and {:.5g} pF, {:.5g} ns from the {}",
                                    levels(chosen.side), result.compared.size(), stage.slew, stage.load,
                                    chosen.delay, arc_name(*used[pick]));
        std::string same_kind, unnamed;
        for (size_t k = 0; k < result.compared.size(); ++k) {
            const Candidate& other = result.compared[k];
            if (k == pick || other.delay != chosen.delay)
                continue;
            (other.named == chosen.named ? same_kind : unnamed) += ", " + levels(other.side);
        }
        if (!same_kind.empty())
            result.reason += fmt::format(
                ". The Liberty gives {}{} the same delay{}, so the first in ascending order of {} is taken",
                levels(chosen.side), same_kind, chosen.named ? "" : " from its unconditional arc", names_of(side));
        if (!unnamed.empty())
            result.reason += fmt::format(". The unconditional arc gives {} the same delay, and the state that a "
                                         "when names is taken",
                                         unnamed.substr(2));
    }
    if (!untimed.empty()) {
        std::string list;
        for (const auto& label : untimed)
            list += (list.empty() ? "" : ", ") + label;
        result.reason += ". No arc times " + list;
    }

    check_switch(stage, function, result.side, "the slowest state");
    return result;
}

}  // namespace dapath::paths
