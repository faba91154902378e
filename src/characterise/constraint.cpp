// ---------------------------------------------------------------------------
// constraint.cpp  setup, hold, recovery, removal and pulse width
// ---------------------------------------------------------------------------
#include "characterise/constraint.hpp"
#include "characterise/flop_helpers.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/function.hpp"
#include "characterise/search.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <map>

namespace dapath::characterise {

using nlohmann::json;

// ---------------------------------------------------------------------------
// constraint cases
// ---------------------------------------------------------------------------

ConstraintCase constraint_case(const FlopLogic& logic, const std::string& timing_type, const std::string& pin,
                               const std::string& related, const std::string& table)
{
    const FlopPins& pins = logic.pins();
    const std::string what = fmt::format("{} of {} from {}, {}", timing_type, pin, related, table);
    if (table != "rise_constraint" && table != "fall_constraint")
        throw Error(what + ": unknown table");
    const bool rise = table == "rise_constraint";
    auto state = [&](bool clock, bool data, bool clear, bool q) {
        FlopState held;
        held.inputs = {{pins.clock, clock}, {pins.data, data}, {pins.clear, clear}};
        held.q = q;
        return held;
    };

    ConstraintCase found;
    if ((timing_type == "setup_rising" || timing_type == "hold_rising") && pin == pins.data &&
        related == pins.clock) {
        // a setup probe must store the data edge, a hold probe the value before it
        bool setup = timing_type == "setup_rising";
        found.states = {state(false, !rise, true, setup ? !rise : rise)};
        InputEdge data{pins.data, rise, 0, 0}, clock{pins.clock, true, 0, 0};
        found.first = setup ? data : clock;
        found.second = setup ? clock : data;
        found.first_is_constrained = setup;
        found.delay_from = setup ? 2 : 1;
        found.push_out = true;
    } else if ((timing_type == "recovery_rising" || timing_type == "removal_rising") && pin == pins.clear &&
               related == pins.clock && rise) {
        // the clear released before the clock edge lets it store, after it not
        bool recovery = timing_type == "recovery_rising";
        found.states = {state(false, true, false, false)};
        InputEdge clear{pins.clear, true, 0, 0}, clock{pins.clock, true, 0, 0};
        found.first = recovery ? clear : clock;
        found.second = recovery ? clock : clear;
        found.first_is_constrained = recovery;
        found.delay_from = recovery ? 2 : 0;
        found.push_out = recovery;
    } else if (timing_type == "min_pulse_width" && pin == related && pin == pins.clock) {
        // a high pulse stores on its own rising edge, a low one on the edge ending it
        found.first = {pins.clock, rise, 0, 0};
        found.second = {pins.clock, !rise, 0, 0};
        found.first_is_constrained = true;
        found.delay_from = rise ? 1 : 2;
        found.push_out = true;
    } else if (timing_type == "min_pulse_width" && pin == related && pin == pins.clear && !rise) {
        found.first = {pins.clear, false, 0, 0};
        found.second = {pins.clear, true, 0, 0};
        found.first_is_constrained = true;
        found.delay_from = 1;
        found.push_out = true;
    } else {
        throw Error(what + " is not built yet");
    }

    // a pulse from every side state it changes Q from
    if (timing_type == "min_pulse_width")
        for (const FlopState& held : logic.states_for("1"))
            if (held.inputs.at(pin) != found.first.rising && stored_after(logic, found, held) != held.q)
                found.states.push_back(held);
    if (found.states.empty())
        throw Error(what + ": no state from which the probe changes Q");
    for (const FlopState& held : found.states)
        if (found.delay_from != 0 && stored_after(logic, found, held) == held.q)
            throw Error(what + ": a passing probe leaves Q alone, so there is no delay to judge");
    return found;
}

bool stored_after(const FlopLogic& logic, const ConstraintCase& found, const FlopState& state)
{
    return logic.apply(logic.apply(state, found.first.pin, found.first.rising), found.second.pin, found.second.rising).q;
}

size_t largest(const std::vector<double>& values) { return slowest(values); }

// ---------------------------------------------------------------------------
// constraints
// ---------------------------------------------------------------------------

json constraint_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session)
{
    FlopLogic logic = flop_logic(spec);
    const FlopSpec& flop = flop_of(spec);
    const auto shape = shape_of(spec, corner);
    if (spec.constraints.size() != 1)
        throw Error("shard " + spec.name + ": a constraint shard holds one kit group");
    const KitConstraint& kit = spec.constraints.front();
    const bool pulse = kit.timing_type == "min_pulse_width";
    Stimulus ruler(logic.start().inputs, corner.thresholds, corner.conditions.vdd, shape);
    HeldStates held(session, logic, flop, corner, shape);

    std::map<std::string, int> counts;
    json tables = json::array();
    json halving = json::array();
    std::vector<std::string> failures;
    int answered = 0;
    for (const auto& table : kit.tables) {
        ConstraintCase plan = constraint_case(logic, kit.timing_type, kit.pin, kit.related, table.name);
        const auto& xs = table.index_1;
        const std::vector<double> ys = pulse ? std::vector<double>{0.0} : table.index_2;
        if (xs.empty() || ys.empty() || (pulse && !table.index_2.empty()))
            throw Error(fmt::format("{}: {} has an index that does not fit {}", spec.name, table.name,
                                    kit.timing_type));

        // Per side state, so that a neighbour is the same state's result
        const size_t count = plan.states.size();
        std::vector<Grid> per_state(count, Grid(xs.size(), std::vector<double>(ys.size(), std::nan(""))));
        Grid values(xs.size(), std::vector<double>(ys.size(), std::nan("")));
        std::vector<std::vector<bool>> found(xs.size(), std::vector<bool>(ys.size(), false));
        json points = json::array();
        for (size_t i = 0; i < xs.size(); ++i)
            for (size_t j = 0; j < ys.size(); ++j) {
                const double x = xs[i], y = pulse ? x : ys[j];
                InputEdge first = plan.first, second = plan.second;
                first.slew = plan.first_is_constrained ? x : y;
                second.slew = plan.first_is_constrained ? y : x;
                if (pulse)
                    first.slew = second.slew = x;

                // edges apart on the safe side, in reversed order on the other
                const double first_to = ruler.to_threshold(first.slew, first.rising);
                const double first_after = ruler.length(first.slew, first.rising) - first_to;
                const double second_to = ruler.to_threshold(second.slew, second.rising);
                const double second_after = ruler.length(second.slew, second.rising) - second_to;
                const double low = pulse ? std::max(0.0, second_to - first_to) : -(second_after + first_to + kWindowGap);
                const double high = first_after + second_to + kWindowGap;
                const double far = first_after + second_to + kReferenceGap;
                // A third of the shortest input edge and of the least kit
                // slew's edge (kInputEdgeSteps): at a 86 ps step Q was short
                // of its rail 0.5 ns after a capture. Without the least
                // slew's edge, push-out probes at a twentieth of the
                // reference delay moved constraints by up to 4.0 ps at
                // slow_1p08V_125C, and at a tenth a setup delay moved by
                // 0.57% at half the step.
                const double ramp_step = std::min({ruler.length(first.slew, first.rising),
                                                   ruler.length(second.slew, second.rising),
                                                   ruler.length(flop.prepare_slew, true)}) /
                                         kInputEdgeSteps;

                const std::string point_tag =
                    pulse ? fmt::format("{}/{}/{}.{}/{}/{:.6g}ns", corner.name, spec.cell, kit.timing_type, kit.pin,
                                        table.name, x * 1e9)
                          : fmt::format("{}/{}/{}.{}/{}/{:.6g}ns/{:.6g}ns", corner.name, spec.cell, kit.timing_type,
                                        kit.pin, table.name, x * 1e9, y * 1e9);

                // one side state: the reference, then the search
                auto search = [&](size_t index, json& record) {
                    const FlopState& before = plan.states[index];
                    const bool stores = stored_after(logic, plan, before);
                    const std::string base = count == 1 ? point_tag : point_tag + "/" + logic.label(before);
                    auto probe = [&](double offset, const std::string& role, double settle, double step) {
                        ProbeRequest request;
                        request.tag = fmt::format("{}/{}/{:+.6f}ps", base, role, offset * 1e12);
                        request.before = before;
                        request.first = first;
                        request.second = second;
                        request.offset = offset;
                        request.delay_from = plan.delay_from;
                        request.load = flop.quiet_load;
                        request.max_step = step;
                        request.settle = settle;
                        ++counts[role];
                        return with_rerun(request, counts, [&](const ProbeRequest& attempt) {
                            return run_probe(session, logic, held, attempt, corner, shape);
                        });
                    };

                    // the delay with the edges far apart, which push-out is judged against
                    double reference = 0;
                    if (plan.push_out) {
                        ProbeResult result = probe(far, "reference", kReferenceSettle, ramp_step);
                        if (result.stored != stores || !result.delay || !(*result.delay > 0))
                            throw Error(fmt::format("{}: the reference probe, edges {:.3g} ns apart, does not store "
                                                    "{} with a positive delay",
                                                    base, kReferenceGap * 1e9, stores ? 1 : 0));
                        reference = *result.delay;
                        record["reference_delay"] = reference;
                    }
                    const double settle = plan.push_out ? kJudgeSettle + 4 * reference : 2 * kJudgeSettle;
                    const double step =
                        plan.push_out ? std::min(ramp_step, std::max(reference, 40e-12) / 20) : ramp_step;

                    auto judge_probe = [&](const ProbeResult& result, double offset) {
                        ProbeVerdict verdict;
                        verdict.delay = result.delay;
                        if (result.stored != stores) {
                            verdict.reason = fmt::format("Q stored {}", result.stored ? 1 : 0);
                            return verdict;
                        }
                        if (plan.delay_from != 0) {
                            if (!result.crosses) {
                                verdict.reason = "the pulse stays on one side of the input threshold";
                                return verdict;
                            }
                            if (!result.delay)
                                throw MeasurementFailed(fmt::format("{}: Q switched at {:+.3f} ps but its delay was "
                                                                    "not measured",
                                                                    base, offset * 1e12));
                            if (plan.push_out && !within_push_out(*result.delay, reference)) {
                                verdict.reason = fmt::format("push-out {:+.2f}%", 100 * (*result.delay / reference - 1));
                                return verdict;
                            }
                        }
                        verdict.passes = true;
                        return verdict;
                    };

                    // The point before in the row, else a straight line through
                    // the two before in the column of a two-axis table, else
                    // the first side state's answer at this point. A pulse width
                    // follows its own edge's length, which grows faster than
                    // the window between kit slews, so it takes no other slew's.
                    std::optional<double> neighbour;
                    if (!pulse && j > 0 && found[i][j - 1])
                        neighbour = per_state[index][i][j - 1];
                    else if (!pulse && i > 1 && found[i - 1][j] && found[i - 2][j])
                        neighbour = 2 * per_state[index][i - 1][j] - per_state[index][i - 2][j];
                    else if (index > 0 && !std::isnan(per_state[0][i][j]))
                        neighbour = per_state[0][i][j];  // the first side state at this point
                    SearchWindow window = neighbour ? neighbour_window(*neighbour) : whole_window(low, high);
                    // a pulse shorter than its own first edge does not exist
                    if (pulse)
                        window.low = std::max(window.low, low);
                    record["window"] = {window.low, window.high, window.steps};
                    SearchOutcome outcome = bisect(window, [&](double offset) {
                        return judge_probe(probe(offset, "probe", settle, step), offset);
                    });
                    json probes = json::array();
                    for (const auto& verdict : outcome.probes)
                        probes.push_back({verdict.offset, verdict.passes, verdict.reason});
                    record["probes"] = probes;
                    if (!outcome.ok)
                        throw Error(base + ": " + outcome.failure);

                    // Every tenth answer is run again at half the step. It must
                    // store the same value with its delay within 0.5% or 0.2 ps;
                    // its push-out verdict sits on the 10% line and may flip.
                    if (++answered % spec.halving_every == 0) {
                        ProbeVerdict coarse;
                        for (const auto& verdict : outcome.probes)
                            if (verdict.passes && verdict.offset == outcome.value)
                                coarse = verdict;
                        ProbeResult fine = probe(outcome.value, "halved", settle, step / 2);
                        bool agrees = fine.stored == stores && coarse.delay.has_value() == fine.delay.has_value() &&
                                      (!coarse.delay || halving_agrees(*coarse.delay, *fine.delay));
                        halving.push_back({{"tag", base},
                                           {"max_step", step},
                                           {"offset", outcome.value},
                                           {"delay", coarse.delay ? json(*coarse.delay) : json(nullptr)},
                                           {"delay_halved", fine.delay ? json(*fine.delay) : json(nullptr)},
                                           {"stored_halved", fine.stored},
                                           {"agrees", agrees}});
                        if (!agrees)
                            throw Error(base + ": timestep halving changed the answer's stored value or moved its "
                                               "delay past 0.5% or 0.2 ps");
                    }
                    record["value"] = outcome.value;
                    return outcome.value;
                };

                json point = {{"index", {i, j}}, {"slew", x}, {"related_slew", pulse ? json(nullptr) : json(y)}};
                json states = json::array();
                std::vector<double> state_values;
                bool complete = true;
                for (size_t index = 0; index < count; ++index) {
                    json record = {{"state", logic.label(plan.states[index])}};
                    try {
                        per_state[index][i][j] = search(index, record);
                        state_values.push_back(per_state[index][i][j]);
                    } catch (const Error& error) {
                        record["failure"] = error.what();
                        failures.push_back(error.what());
                        complete = false;
                    }
                    states.push_back(record);
                }
                point["states"] = states;
                if (complete) {
                    size_t worst = largest(state_values);
                    values[i][j] = state_values[worst];
                    found[i][j] = true;
                    point["value"] = values[i][j];
                    point["from"] = logic.label(plan.states[worst]);
                }
                points.push_back(point);
            }

        json written = json::array();
        for (size_t i = 0; i < xs.size(); ++i) {
            json row = json::array();
            for (size_t j = 0; j < ys.size(); ++j)
                row.push_back(found[i][j] ? json(values[i][j]) : json(nullptr));
            written.push_back(row);
        }
        tables.push_back({{"name", table.name},
                          {"index_1", xs},
                          {"index_2", pulse ? std::vector<double>{} : ys},
                          {"values", written},
                          {"points", points}});
    }

    counts["held_states"] = held.reached();
    json result = {{"corner", corner.name},  {"ok", failures.empty()},         {"pin", kit.pin},
                   {"related", kit.related}, {"timing_type", kit.timing_type}, {"tables", tables},
                   {"failures", failures},   {"halving", halving},             {"counts", counts}};
    if (!failures.empty())
        result["failure"] = fmt::format("{} ({} failed points)", failures.front(), failures.size());
    return result;
}

}  // namespace dapath::characterise
