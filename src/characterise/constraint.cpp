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
#include <set>

namespace dapath::characterise {

using nlohmann::json;

namespace {

// a table value that a failed point left out, which ends the table's refinement
struct PointFailed : Error {
    using Error::Error;
};

}  // namespace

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

namespace {

// Every table of the shard's kit group, refined and judged; or, for a bench,
// only the point `only` of each, searched as a point of the kit's grid
json constraint_tables(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session,
                       const std::optional<std::pair<double, double>>& only)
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
        const std::vector<double> kit_xs = table.index_1;
        const std::vector<double> kit_ys = pulse ? std::vector<double>{0.0} : table.index_2;
        if (kit_xs.empty() || kit_ys.empty() || (pulse && !table.index_2.empty()))
            throw Error(fmt::format("{}: {} has an index that does not fit {}", spec.name, table.name,
                                    kit.timing_type));
        const std::string table_tag =
            fmt::format("{}/{}/{}.{}/{}", corner.name, spec.cell, kit.timing_type, kit.pin, table.name);

        // The table refines its own index from the kit's, as the delay
        // tables do, so every point found is kept by its place.
        std::vector<double> xs = only ? std::vector<double>{only->first} : kit_xs;
        std::vector<double> ys = only ? std::vector<double>{pulse ? 0.0 : only->second} : kit_ys;
        const size_t count = plan.states.size();
        struct Found {
            std::vector<std::optional<double>> states;
            std::optional<double> value;
            // a cell's centre shown to lie within half the bound of its
            // corners' mean, `predicted`, by the two probes `within`
            std::optional<std::pair<double, double>> within;
            double predicted = 0;
            size_t record = 0;  // its entry in `points`
        };
        std::map<std::pair<double, double>, Found> found;
        std::map<std::pair<size_t, double>, double> references;
        json points = json::array();

        // each probe's edges: the constrained one takes index_1's slew
        auto edges_at = [&](double x, double y) {
            InputEdge first = plan.first, second = plan.second;
            first.slew = plan.first_is_constrained ? x : y;
            second.slew = plan.first_is_constrained ? y : x;
            if (pulse)
                first.slew = second.slew = x;
            return std::make_pair(first, second);
        };
        // the edges far apart, and a sixth of the shortest input edge and of
        // the least kit slew's edge (kConstraintEdgeSteps): at a 86 ps step
        // Q was short of its rail 0.5 ns after a capture. Without the least
        // slew's edge, push-out probes at a twentieth of the reference delay
        // moved constraints by up to 4.0 ps at slow_1p08V_125C, and at a
        // tenth a setup delay moved by 0.57% at half the step.
        auto far_of = [&](const InputEdge& first, const InputEdge& second) {
            return ruler.length(first.slew, first.rising) - ruler.to_threshold(first.slew, first.rising) +
                   ruler.to_threshold(second.slew, second.rising) + kReferenceGap;
        };
        auto ramp_step_of = [&](const InputEdge& first, const InputEdge& second) {
            return std::min({ruler.length(first.slew, first.rising), ruler.length(second.slew, second.rising),
                             ruler.length(flop.prepare_slew, true)}) /
                   kConstraintEdgeSteps;
        };

        // A state's value at a point between those found: bilinear over the
        // nearest found values around it, none where they are missing.
        auto known = [&](size_t index, double x, double y) -> std::optional<double> {
            auto at = found.find({x, y});
            if (at == found.end() || index >= at->second.states.size())
                return std::nullopt;
            return at->second.states[index];
        };
        auto predict = [&](size_t index, double x, double y) -> std::optional<double> {
            auto sides = [](const std::vector<double>& axis, double v) {
                std::vector<double> below, above;
                for (auto it = axis.rbegin(); it != axis.rend() && below.size() < 3; ++it)
                    if (*it <= v)
                        below.push_back(*it);
                for (auto it = axis.begin(); it != axis.end() && above.size() < 3; ++it)
                    if (*it >= v)
                        above.push_back(*it);
                return std::make_pair(below, above);
            };
            auto [x_below, x_above] = sides(xs, x);
            auto [y_below, y_above] = sides(ys, y);
            for (double x1 : x_below)
                for (double x2 : x_above)
                    for (double y1 : y_below)
                        for (double y2 : y_above) {
                            auto a = known(index, x1, y1), b = known(index, x2, y1), c = known(index, x1, y2),
                                 d = known(index, x2, y2);
                            if (!a || !b || !c || !d)
                                continue;
                            double u = x2 > x1 ? (x - x1) / (x2 - x1) : 0.0;
                            double v = y2 > y1 ? (y - y1) / (y2 - y1) : 0.0;
                            return (1 - u) * (1 - v) * *a + u * (1 - v) * *b + (1 - u) * v * *c + u * v * *d;
                        }
            return std::nullopt;
        };
        // A point of the kit's grid starts from the point before it in the
        // row, else a straight line through the two before it in the column
        // of a two-axis table, else the first side state's answer there. A
        // pulse width follows its own edge's length, which grows faster than
        // the window between kit slews, so it takes no other slew's.
        auto kit_neighbour = [&](size_t index, double x, double y) -> std::optional<double> {
            const size_t i = size_t(std::find(kit_xs.begin(), kit_xs.end(), x) - kit_xs.begin());
            const size_t j = size_t(std::find(kit_ys.begin(), kit_ys.end(), y) - kit_ys.begin());
            if (i == kit_xs.size() || j == kit_ys.size())
                return index > 0 ? known(0, x, y) : std::nullopt;
            if (!pulse && j > 0)
                if (auto left = known(index, x, kit_ys[j - 1]))
                    return left;
            if (!pulse && i > 1) {
                auto near = known(index, kit_xs[i - 1], y), farther = known(index, kit_xs[i - 2], y);
                if (near && farther)
                    return 2 * *near - *farther;
            }
            if (index > 0)
                return known(0, x, y);
            return std::nullopt;
        };
        auto on_kit_grid = [&](double x, double y) {
            if (only)
                return true;
            return std::find(kit_xs.begin(), kit_xs.end(), x) != kit_xs.end() &&
                   std::find(kit_ys.begin(), kit_ys.end(), y) != kit_ys.end();
        };

        auto on_axis = [](const std::vector<double>& axis, double v) {
            return std::find(axis.begin(), axis.end(), v) != axis.end();
        };

        // One point: every side state searched, the largest kept. A cell's
        // centre, which refinement judges against the mean of its corners
        // at half the bound, first takes two probes at that mean less and
        // plus half the bound (the bound of the smallest value between
        // them). When the first fails and the second passes, the centre lies
        // within and its search stops there; the table is judged at it by
        // that mean. The bracket is searched on once the point is needed
        // whole. A table of several side states searches every point whole.
        auto point_at = [&](double x, double y, const std::string& kind) -> const Found& {
            const bool centre = count == 1 && kind == "probe" && !on_axis(xs, x) && !on_axis(ys, y);
            std::optional<std::pair<double, double>> resume;
            auto known_point = found.find({x, y});
            if (known_point != found.end()) {
                if (!known_point->second.within || centre)
                    return known_point->second;
                resume = known_point->second.within;
            }
            std::optional<double> centre_mean = centre ? predict(0, x, y) : std::nullopt;
            const auto [first, second] = edges_at(x, y);

            // edges apart on the safe side, in reversed order on the other
            const double first_to = ruler.to_threshold(first.slew, first.rising);
            const double first_after = ruler.length(first.slew, first.rising) - first_to;
            const double second_to = ruler.to_threshold(second.slew, second.rising);
            const double second_after = ruler.length(second.slew, second.rising) - second_to;
            const double low = pulse ? std::max(0.0, second_to - first_to) : -(second_after + first_to + kWindowGap);
            const double high = first_after + second_to + kWindowGap;
            const double ramp_step = ramp_step_of(first, second);
            const std::string point_tag = pulse ? fmt::format("{}/{:.6g}ns", table_tag, x * 1e9)
                                                : fmt::format("{}/{:.6g}ns/{:.6g}ns", table_tag, x * 1e9, y * 1e9);

            // one side state: the reference, then the search; no value
            // when a centre's two probes hold it within
            auto search = [&](size_t index, json& record) -> std::optional<double> {
                const FlopState& before = plan.states[index];
                const bool stores = stored_after(logic, plan, before);
                const std::string state_word = count == 1 ? "" : "/" + logic.label(before);
                const std::string base = point_tag + state_word;
                auto probe = [&](const std::string& tag, const InputEdge& one, const InputEdge& two, double offset,
                                 const std::string& role, double settle, double step) {
                    ProbeRequest request;
                    request.tag = fmt::format("{}/{}/{:+.6f}ps", tag, role, offset * 1e12);
                    request.before = before;
                    request.first = one;
                    request.second = two;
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

                // The delay with the edges far apart, which push-out is
                // judged against. The far edge has settled before the
                // delay's own edge moves, so one reference serves every
                // constrained slew: it is run once a side state and related
                // slew, with the constrained edge at the kit's least slew.
                // A pulse's reference runs at its own slew.
                double reference = 0;
                if (plan.push_out) {
                    const double key_slew = pulse ? x : y;
                    auto known_reference = references.find({index, key_slew});
                    if (known_reference != references.end()) {
                        reference = known_reference->second;
                    } else {
                        const auto [one, two] = edges_at(pulse ? x : kit_xs.front(), y);
                        const std::string reference_tag =
                            (pulse ? fmt::format("{}/{:.6g}ns", table_tag, x * 1e9)
                                   : fmt::format("{}/{:.6g}ns/{:.6g}ns", table_tag, kit_xs.front() * 1e9, y * 1e9)) +
                            state_word;
                        ProbeResult result = probe(reference_tag, one, two, far_of(one, two), "reference",
                                                   kReferenceSettle, ramp_step_of(one, two));
                        if (result.stored != stores || !result.delay || !(*result.delay > 0))
                            throw Error(fmt::format("{}: the reference probe, edges {:.3g} ns apart, does not store "
                                                    "{} with a positive delay",
                                                    reference_tag, kReferenceGap * 1e9, stores ? 1 : 0));
                        reference = *result.delay;
                        references[{index, key_slew}] = reference;
                    }
                    record["reference_delay"] = reference;
                }
                const double settle = plan.push_out ? kJudgeSettle + 4 * reference : 2 * kJudgeSettle;
                const double step = plan.push_out ? std::min(ramp_step, std::max(reference, 40e-12) / 20) : ramp_step;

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

                // a point of the kit's grid from its neighbours, any other
                // around the value that the points found predict there
                SearchWindow window = whole_window(low, high);
                std::string start = "whole";
                double centre_side = 0;
                if (resume) {
                    // both ends run again, so that the answer's own probe is in this record
                    window = {resume->first, resume->second, 0};
                    start = "resumed";
                } else if (centre_mean) {
                    const double least = std::fabs(*centre_mean) - 0.5 * arc_bound(*centre_mean);
                    centre_side = kRefineShareOfBound * arc_bound(std::max(least, 0.0));
                    window = {*centre_mean - centre_side, *centre_mean + centre_side, kPredictedShifts};
                    window.resolution = 2 * centre_side * (1 + 1e-9);
                    start = "centre";
                } else if (on_kit_grid(x, y)) {
                    if (auto neighbour = kit_neighbour(index, x, y)) {
                        window = neighbour_window(*neighbour);
                        start = "neighbour";
                    }
                } else if (auto predicted = predict(index, x, y)) {
                    window = predicted_window(*predicted);
                    start = "predicted";
                } else if (auto first_state = index > 0 ? known(0, x, y) : std::nullopt) {
                    window = neighbour_window(*first_state);
                    start = "neighbour";
                }
                record["start"] = start;
                // a pulse shorter than its own first edge does not exist
                if (pulse)
                    window.floor = low;
                record["window"] = {std::max(window.low, window.floor), window.high, window.shifts};
                auto run_search = [&](const SearchWindow& searched) {
                    return bisect(searched, [&](double offset) {
                        return judge_probe(probe(base, first, second, offset, "probe", settle, step), offset);
                    });
                };
                SearchOutcome outcome = run_search(window);
                if (outcome.ok && centre_mean) {
                    // both probes as expected: within half the bound
                    if (outcome.probes.size() == 2 && outcome.value == window.high) {
                        record["within"] = {window.low, window.high};
                        record["probes"] = {{window.high, true, ""}, {window.low, false, outcome.probes[1].reason}};
                        return std::nullopt;
                    }
                    // else the centre misses, and its value is searched on
                    double failed_below = -std::numeric_limits<double>::infinity();
                    for (const auto& verdict : outcome.probes)
                        if (!verdict.passes && verdict.offset < outcome.value)
                            failed_below = std::max(failed_below, verdict.offset);
                    SearchWindow on = {failed_below, outcome.value, 0};
                    on.ends_known = true;
                    SearchOutcome finer = run_search(on);
                    finer.probes.insert(finer.probes.begin(), outcome.probes.begin(), outcome.probes.end());
                    outcome = finer;
                }
                json probes = json::array();
                for (const auto& verdict : outcome.probes)
                    probes.push_back({verdict.offset, verdict.passes, verdict.reason});
                record["probes"] = probes;
                if (!outcome.ok)
                    throw Error(base + ": " + outcome.failure);

                // Every tenth answer is run again at half the step. It must
                // store the same value with its delay within 0.5% or 0.2 ps;
                // its push-out verdict sits on the 10% line and may flip.
                // Where the answer's probe stores the other value at half
                // the step, or there is no delay to judge (removal), the
                // pass/fail edge itself is found again at both steps, to an
                // eighth of that bound, and the two edges must lie within it.
                // The answer lies on the safe side of its edge, within the
                // search's resolution (an eighth of its bound), so an edge
                // that moves later by more at half the step turns its probe
                // over.
                if (++answered % spec.halving_every == 0) {
                    json check = {{"tag", base}, {"max_step", step}, {"offset", outcome.value}};
                    auto edges_agree = [&]() {
                        // the nearest failed probe, else the known failed end of the window
                        double failed_below = -std::numeric_limits<double>::infinity();
                        for (const auto& verdict : outcome.probes)
                            if (!verdict.passes && verdict.offset < outcome.value)
                                failed_below = std::max(failed_below, verdict.offset);
                        if (!std::isfinite(failed_below))
                            failed_below = window.low;
                        const double fine_resolution =
                            0.125 * std::max(kHalvingFraction * std::fabs(outcome.value), kHalvingSeconds);
                        auto edge_at = [&](SearchWindow narrow, double at_step, const std::string& role) {
                            narrow.resolution = fine_resolution;
                            return bisect(narrow, [&](double offset) {
                                return judge_probe(probe(base, first, second, offset, role, settle, at_step), offset);
                            });
                        };
                        SearchOutcome coarse = edge_at({failed_below, outcome.value, 0}, step, "edge");
                        SearchOutcome fine =
                            coarse.ok ? edge_at({coarse.value - 4 * fine_resolution, coarse.value + 4 * fine_resolution,
                                                 kPredictedShifts},
                                                step / 2, "halved")
                                      : coarse;
                        const bool agrees = coarse.ok && fine.ok && halving_agrees(coarse.value, fine.value);
                        check["edge"] = coarse.ok ? json(coarse.value) : json(nullptr);
                        check["edge_halved"] = fine.ok ? json(fine.value) : json(nullptr);
                        check["agrees"] = agrees;
                        halving.push_back(check);
                        if (!agrees)
                            throw Error(base + ": timestep halving moved the pass/fail edge past 0.5% or 0.2 ps" +
                                        (coarse.ok && fine.ok ? "" : " or lost it (" + fine.failure + ")"));
                    };
                    if (plan.delay_from == 0) {
                        edges_agree();
                    } else {
                        ProbeVerdict coarse;
                        for (const auto& verdict : outcome.probes)
                            if (verdict.passes && verdict.offset == outcome.value)
                                coarse = verdict;
                        ProbeResult fine = probe(base, first, second, outcome.value, "halved", settle, step / 2);
                        check["delay"] = coarse.delay ? json(*coarse.delay) : json(nullptr);
                        check["delay_halved"] = fine.delay ? json(*fine.delay) : json(nullptr);
                        check["stored_halved"] = fine.stored;
                        if (fine.stored != stores) {
                            edges_agree();
                        } else {
                            const bool agrees = coarse.delay.has_value() == fine.delay.has_value() &&
                                                (!coarse.delay || halving_agrees(*coarse.delay, *fine.delay));
                            check["agrees"] = agrees;
                            halving.push_back(check);
                            if (!agrees)
                                throw Error(base + ": timestep halving moved the answer's delay past 0.5% or 0.2 ps");
                        }
                    }
                }
                record["value"] = outcome.value;
                return outcome.value;
            };

            Found result;
            result.states.assign(count, std::nullopt);
            result.record = resume ? known_point->second.record : points.size();
            json point = {{"kind", resume ? points.at(result.record).at("kind").get<std::string>() : kind},
                          {"slew", x},
                          {"related_slew", pulse ? json(nullptr) : json(y)}};
            json states = json::array();
            std::vector<double> state_values;
            for (size_t index = 0; index < count; ++index) {
                json record = {{"state", logic.label(plan.states[index])}};
                try {
                    result.states[index] = search(index, record);
                    if (result.states[index]) {
                        state_values.push_back(*result.states[index]);
                    } else {
                        result.within = {record.at("within").at(0).get<double>(), record.at("within").at(1).get<double>()};
                        result.predicted = *centre_mean;
                    }
                } catch (const Error& error) {
                    record["failure"] = error.what();
                    failures.push_back(error.what());
                }
                states.push_back(record);
                // later states of this point see the first one's answer
                found[{x, y}] = result;
            }
            point["states"] = states;
            if (state_values.size() == count) {
                size_t worst = largest(state_values);
                result.value = state_values[worst];
                point["value"] = *result.value;
                point["from"] = logic.label(plan.states[worst]);
            } else if (result.within) {
                point["within"] = {result.within->first, result.within->second};
            }
            if (resume)
                points.at(result.record) = point;
            else
                points.push_back(point);
            found[{x, y}] = result;
            return found.at({x, y});
        };
        // a point that refinement has had simulated: a centre held within
        // gives its corners' mean
        auto value_at = [&](double x, double y) {
            auto at = found.find({x, y});
            if (at == found.end())
                throw Error(fmt::format("{}: {:.4g} ns, {:.4g} ns was never simulated", table_tag, x * 1e9, y * 1e9));
            if (at->second.value)
                return *at->second.value;
            if (at->second.within)
                return at->second.predicted;
            throw PointFailed(fmt::format("{}: no value at {:.4g} ns, {:.4g} ns", table_tag, x * 1e9, y * 1e9));
        };

        // the grid refined where a cell's centre misses, then judged at
        // unseen points of its own
        json misses = json::array();
        json unseen = json::array();
        bool complete = true;
        try {
            if (only) {
                point_at(xs[0], ys[0], "grid");
            } else if (xs.size() > 1 || ys.size() > 1) {
                // Refinement judges cells at their centres. Every point
                // searched whole off the grid it leaves (edge midpoints and
                // centres that missed) must then also lie within half the
                // bound of the table, or the table takes the point's slew on
                // the axis where it is off the grid, and refinement runs on.
                // At typ_1p20V_25C two edge midpoints of recovery's first
                // row missed by 1.31 of the bound where every centre held.
                while (true) {
                    misses = refine_grid(
                        xs, ys, [&](double x, double y, const std::string& kind) { point_at(x, y, kind); },
                        [&](const std::function<void(const TableValue&)>& visit) { visit(value_at); });
                    Grid now(xs.size(), std::vector<double>(ys.size()));
                    for (size_t i = 0; i < xs.size(); ++i)
                        for (size_t j = 0; j < ys.size(); ++j)
                            now[i][j] = value_at(xs[i], ys[j]);
                    std::set<double> add_x, add_y;
                    for (const auto& [place, at] : found) {
                        const auto [x, y] = place;
                        const bool on_x = on_axis(xs, x), on_y = on_axis(ys, y);
                        if (!at.value || (on_x && on_y))
                            continue;
                        Judgement verdict = judge(bilinear(xs, ys, now, x, y), *at.value);
                        const double over = std::fabs(verdict.error) / verdict.bound;
                        if (over <= kRefineShareOfBound)
                            continue;
                        if (!on_x && int(xs.size() + add_x.size()) < kMaxAxisPoints)
                            add_x.insert(x);
                        else if (!on_y && int(ys.size() + add_y.size()) < kMaxAxisPoints)
                            add_y.insert(y);
                        else if (over > 1.0)
                            misses.push_back({{"slew", x}, {"load", y}, {"axis", on_x ? "load" : "slew"},
                                              {"worst_over_bound", over}});
                    }
                    if (!extend_axes(xs, ys, add_x, add_y))
                        break;
                }
                for (const auto& miss : misses)
                    failures.push_back(fmt::format("{}: a probe at {:.4g} ns, {:.4g} ns still misses by {:.2f} of "
                                                   "the bound with 13 points along {}",
                                                   table_tag, miss.at("slew").get<double>() * 1e9,
                                                   miss.at("load").get<double>() * 1e9,
                                                   miss.at("worst_over_bound").get<double>(),
                                                   miss.at("axis") == "slew" ? "index_1" : "index_2"));
            } else {
                point_at(xs[0], ys[0], "grid");
                failures.push_back(table_tag + ": a table of one point can be neither refined nor judged at "
                                               "unseen points");
            }
        } catch (const PointFailed&) {
            complete = false;
        }
        Grid values(xs.size(), std::vector<double>(ys.size(), std::nan("")));
        json written = json::array();
        for (size_t i = 0; i < xs.size(); ++i) {
            json row = json::array();
            for (size_t j = 0; j < ys.size(); ++j) {
                auto at = found.find({xs[i], ys[j]});
                if (at != found.end() && at->second.value) {
                    values[i][j] = *at->second.value;
                    row.push_back(values[i][j]);
                } else {
                    complete = false;
                    row.push_back(nullptr);
                }
            }
            written.push_back(row);
        }

        // Unseen points judge the written table at 5% or 2 ps; a table of
        // one point has none, and collection refuses it.
        json table_result = {{"name", table.name}, {"index_1", xs}, {"index_2", pulse ? std::vector<double>{} : ys},
                             {"values", written}, {"refinement_misses", misses}};
        if (!only && complete && (xs.size() > 1 || ys.size() > 1)) {
            std::vector<Judgement> verdicts;
            for (const auto& [x, y] : unseen_points(xs, ys, spec.unseen_points, name_seed(table_tag, spec.seed))) {
                const Found& at = point_at(x, y, "unseen");
                if (!at.value) {
                    complete = false;
                    continue;
                }
                const double model = bilinear(xs, ys, values, x, y);
                Judgement verdict = judge(model, *at.value);
                verdicts.push_back(verdict);
                unseen.push_back({{"slew", x},
                                  {"related_slew", pulse ? json(nullptr) : json(y)},
                                  {"model", model},
                                  {"ngspice", *at.value},
                                  {"within", verdict.within}});
                if (!verdict.within)
                    failures.push_back(fmt::format(
                        "{}: unseen-point error {:+.2f} ps ({:.2f} of the bound) past 5% or 2 ps at {:.4g} ns{}",
                        table_tag, verdict.error * 1e12, std::fabs(verdict.error) / verdict.bound, x * 1e9,
                        pulse ? std::string() : fmt::format(", {:.4g} ns", y * 1e9)));
            }
            if (complete) {
                Worst worst = worst_of(verdicts);
                table_result["unseen_worst_over_bound_at"] = unseen.at(worst.by_bound);
                table_result["unseen_worst_percent_at"] = unseen.at(worst.by_percent);
            }
        }
        table_result["unseen"] = unseen;
        table_result["points"] = points;
        tables.push_back(table_result);
    }

    counts["held_states"] = held.reached();
    json result = {{"corner", corner.name},  {"ok", failures.empty()},         {"pin", kit.pin},
                   {"related", kit.related}, {"timing_type", kit.timing_type}, {"tables", tables},
                   {"failures", failures},   {"halving", halving},             {"counts", counts}};
    if (!failures.empty())
        result["failure"] = fmt::format("{} ({} failed points)", failures.front(), failures.size());
    return result;
}

}  // namespace

json constraint_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session)
{
    return constraint_tables(spec, corner, session, std::nullopt);
}

json constraint_at(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session, double slew,
                   double related_slew)
{
    return constraint_tables(spec, corner, session, std::make_pair(slew, related_slew));
}

}  // namespace dapath::characterise
