// ---------------------------------------------------------------------------
// sequential.cpp  flip-flop timing arcs
// ---------------------------------------------------------------------------
#include "characterise/sequential.hpp"
#include "characterise/flop_helpers.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/function.hpp"
#include "characterise/neighbours.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <limits>
#include <map>
#include <set>

namespace dapath::characterise {

using nlohmann::json;

// ---------------------------------------------------------------------------
// sequential arcs
// ---------------------------------------------------------------------------

namespace {

enum TableKind { kCellRise, kRiseTransition, kCellFall, kFallTransition, kTableKinds };
const char* const kTableNames[kTableKinds] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

bool rising_kind(int kind) { return kind == kCellRise || kind == kRiseTransition; }
bool delay_kind(int kind) { return kind == kCellRise || kind == kCellFall; }

class SequentialCorner {
public:
    SequentialCorner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session, int& point_count)
        : spec_(spec), corner_(corner), session_(session), point_count_(point_count), logic_(flop_logic(spec)),
          shape_(shape_of(spec, corner)), ruler_(logic_.start().inputs, corner.thresholds, corner.conditions.vdd,
                                                 shape_of(spec, corner)),
          held_(session, logic_, flop_of(spec), corner, shape_)
    {
    }

    json run();

private:
    struct Estimate {
        double max_step = 0;
        std::vector<double> windows;
    };
    using Point = std::pair<double, double>;

    const ShardSpec& spec_;
    const CornerSetup& corner_;
    spice::Simulator& session_;
    int& point_count_;
    FlopLogic logic_;
    std::optional<InputShape> shape_;
    Stimulus ruler_;
    HeldStates held_;

    std::vector<Event> events_;
    std::vector<std::vector<size_t>> arc_events_;  // per kit arc, indices into events_
    std::vector<std::set<int>> arc_tables_;        // per kit arc, its table kinds
    std::map<Point, std::vector<EventOutcome>> measured_;
    json halving_ = json::array();
    std::map<std::string, int> counts_;

    double edge(double x) const
    {
        return std::max(ruler_.length(x, true), ruler_.length(x, false));
    }
    Estimate from_result(double x, const std::vector<EventOutcome>& result, double scale) const;
    Estimate estimate(double x, double y) const;
    std::vector<EventOutcome> run_point(double x, double y, const Estimate& timing, const std::string& tag);
    const std::vector<EventOutcome>& simulate(double x, double y, const std::string& kind);
    double value(size_t arc, int kind, double x, double y, size_t* chosen = nullptr);
    double energy(size_t arc, bool rises, double x, double y);
};

SequentialCorner::Estimate SequentialCorner::from_result(double x, const std::vector<EventOutcome>& result,
                                                         double scale) const
{
    Estimate timing;
    const double ramp = edge(x);
    const double crossing = std::max(ruler_.to_threshold(x, true), ruler_.to_threshold(x, false));
    double shortest_edge = std::numeric_limits<double>::infinity();
    double shortest_delay = std::numeric_limits<double>::infinity();
    for (const auto& outcome : result) {
        double reach = 0;
        for (const auto& [pin, delay] : outcome.delay) {
            double slew = outcome.slew.at(pin);
            shortest_edge = std::min(shortest_edge, slew);
            shortest_delay = std::min(shortest_delay, std::max(std::fabs(delay), 40e-12));
            reach = std::max(reach, std::max(delay, 0.0) + 4 * slew);
        }
        // to the end of the input edge, and one delay and four slews past its threshold
        double window = std::max(ramp, crossing + scale * reach) + 20e-12;
        timing.windows.push_back(window);
    }
    // as step_for(), a tenth of the shortest output edge and a twentieth of
    // the shortest delay, but a third of the input edge (kInputEdgeSteps)
    timing.max_step = std::min({ramp_time(x, corner_.thresholds) / kInputEdgeSteps, shortest_edge / 10,
                                shortest_delay / 20});
    return timing;
}

SequentialCorner::Estimate SequentialCorner::estimate(double x, double y) const
{
    Neighbours<std::vector<EventOutcome>> neighbours(x, y);
    for (const auto& [key, result] : measured_)
        neighbours.offer(key.first, key.second, result);

    Estimate timing;
    if (neighbours.empty()) {
        // first short run: a coarse step over long windows
        timing.max_step = ramp_time(x, corner_.thresholds) / 10;  // the pilot knows no output yet
        timing.windows.assign(events_.size(), edge(x) + 4e-9);
        return timing;
    }
    const auto [window_from, scale] = neighbours.for_window();
    timing = from_result(x, *window_from, scale);
    timing.max_step = from_result(x, neighbours.for_step(), 1.0).max_step;
    return timing;
}

std::vector<EventOutcome> SequentialCorner::run_point(double x, double y, const Estimate& timing,
                                                      const std::string& tag)
{
    SequenceRequest request;
    request.tag = tag;
    request.events = events_;
    request.slew = x;
    request.load = y;
    request.max_step = timing.max_step;
    request.windows = timing.windows;
    return with_rerun(request, counts_, [&](const SequenceRequest& attempt) {
        return run_sequence(session_, logic_, held_, attempt, corner_, shape_);
    });
}

const std::vector<EventOutcome>& SequentialCorner::simulate(double x, double y, const std::string& kind)
{
    auto existing = measured_.find({x, y});
    if (existing != measured_.end())
        return existing->second;

    std::string tag = fmt::format("{}/{}/{}/{}/{:.6g}ns/{:.6g}pF", corner_.name, spec_.cell, spec_.related, kind,
                                  x * 1e9, y * 1e12);
    Estimate timing = estimate(x, y);
    if (measured_.empty()) {
        std::vector<EventOutcome> first = run_point(x, y, timing, tag + "/pilot");
        ++counts_["pilot"];
        timing = from_result(x, first, 1.0);
    }

    std::vector<EventOutcome> result = run_point(x, y, timing, tag);
    auto settled = [](const std::vector<EventOutcome>& outcomes) {
        return std::all_of(outcomes.begin(), outcomes.end(), [](const EventOutcome& o) { return o.settled; });
    };
    if (!settled(result)) {
        // windows too short for this point: run it again over three times the windows
        ++counts_["rerun_window"];
        for (double& window : timing.windows)
            window *= 3;
        result = run_point(x, y, timing, tag);
        if (!settled(result))
            throw Error(tag + ": outputs did not settle within the window");
    }
    ++counts_[kind];
    ++point_count_;

    if (point_count_ % spec_.halving_every == 0) {
        Estimate fine = timing;
        fine.max_step /= 2;
        std::vector<EventOutcome> halved = run_point(x, y, fine, tag + "/halved");
        ++counts_["halving"];
        bool agrees = true;
        json delays = json::array(), delays_halved = json::array();
        for (size_t k = 0; k < result.size(); ++k)
            for (const auto& [pin, delay] : result[k].delay) {
                agrees = agrees && halving_agrees(delay, halved[k].delay.at(pin)) &&
                         halving_agrees(result[k].slew.at(pin), halved[k].slew.at(pin));
                delays.push_back({delay, result[k].slew.at(pin)});
                delays_halved.push_back({halved[k].delay.at(pin), halved[k].slew.at(pin)});
            }
        halving_.push_back({{"tag", tag},
                            {"max_step", timing.max_step},
                            {"delay_slew", delays},
                            {"delay_slew_halved", delays_halved},
                            {"agrees", agrees}});
        if (!agrees)
            throw Error(tag + ": timestep halving moved a delay or slew past 0.5% or 0.2 ps");
    }
    return measured_.emplace(Point{x, y}, result).first->second;
}

double SequentialCorner::value(size_t arc, int kind, double x, double y, size_t* chosen)
{
    auto found = measured_.find({x, y});
    if (found == measured_.end())
        throw Error(fmt::format("{} {}: point ({}, {}) not measured", spec_.cell, corner_.name, x, y));
    const std::string& output = spec_.arcs[arc].output;
    std::vector<double> candidates;
    std::vector<size_t> events;
    for (size_t event : arc_events_[arc]) {
        const EventOutcome& outcome = found->second[event];
        if (outcome.rises.at(output) != rising_kind(kind))
            continue;
        candidates.push_back(delay_kind(kind) ? outcome.delay.at(output) : outcome.slew.at(output));
        events.push_back(event);
    }
    if (candidates.empty())
        throw Error(fmt::format("{}: no edge of {} gives {} of {}", spec_.name, spec_.related, kTableNames[kind],
                                output));
    size_t pick = slowest(candidates);
    if (chosen)
        *chosen = events[pick];
    return candidates[pick];
}

double SequentialCorner::energy(size_t arc, bool rises, double x, double y)
{
    size_t event = 0;
    value(arc, rises ? kCellRise : kCellFall, x, y, &event);
    return measured_.at({x, y})[event].energy;
}

json SequentialCorner::run()
{
    // events and the arcs they serve
    events_ = switching_events(logic_, spec_.related);
    if (events_.empty())
        throw Error(spec_.name + ": no edge of " + spec_.related + " changes the stored value");
    for (const auto& arc : spec_.arcs) {
        std::string context = fmt::format("{} {} to {} ({})", spec_.cell, spec_.related, arc.output, arc.timing_type);
        if (arc.timing_type != "rising_edge" && arc.timing_type != "falling_edge" && arc.timing_type != "clear" &&
            arc.timing_type != "preset")
            throw Error(context + ": arc type is not built yet");
        auto outputs = logic_.outputs(logic_.start());
        if (!outputs.count(arc.output))
            throw Error(context + ": " + arc.output + " is not an output of the ff group");

        std::vector<size_t> chosen;
        std::optional<Function> when;
        if (!arc.when.empty())
            when = Function(arc.when);
        bool positive = false, negative = false;
        for (size_t k = 0; k < events_.size(); ++k) {
            const Event& event = events_[k];
            if (arc.timing_type == "rising_edge" && !event.rising)
                continue;
            if (arc.timing_type == "falling_edge" && event.rising)
                continue;
            if (when && !when->evaluate(logic_.assignment(event.before)))
                continue;
            chosen.push_back(k);
            bool output_rises = logic_.outputs(logic_.apply(event.before, event.pin, event.rising)).at(arc.output);
            (output_rises == event.rising ? positive : negative) = true;
        }
        if (chosen.empty())
            throw Error(fmt::format("{}: no edge of {} satisfies when \"{}\"", context, spec_.related, arc.when));
        std::string sense = positive && negative ? "non_unate" : positive ? "positive_unate" : "negative_unate";
        if (!arc.timing_sense.empty() && arc.timing_sense != sense)
            throw Error(fmt::format("{}: kit sense {} but the edges give {}", context, arc.timing_sense, sense));
        arc_events_.push_back(chosen);

        std::set<int> kinds;
        for (int kind = 0; kind < kTableKinds; ++kind)
            if (arc.tables.empty() ||
                std::find(arc.tables.begin(), arc.tables.end(), kTableNames[kind]) != arc.tables.end())
                kinds.insert(kind);
        for (int kind : kinds) {
            bool made = std::any_of(chosen.begin(), chosen.end(), [&](size_t k) {
                const Event& event = events_[k];
                return logic_.outputs(logic_.apply(event.before, event.pin, event.rising)).at(arc.output) ==
                       rising_kind(kind);
            });
            if (!made)
                throw Error(fmt::format("{}: the kit's {} has no edge that makes it", context, kTableNames[kind]));
        }
        arc_tables_.push_back(kinds);
    }

    std::vector<double> xs = spec_.arcs.front().index_1;
    std::vector<double> ys = spec_.arcs.front().index_2;
    for (const auto& arc : spec_.arcs)
        if (arc.index_1 != xs || arc.index_2 != ys)
            throw Error(spec_.name + ": the kit arcs of one pin have different index grids");
    if (xs.size() < 2 || ys.size() < 2)
        throw Error(spec_.name + ": index grids need two values an axis");

    auto each_table = [&](const std::function<void(size_t arc, int kind)>& action) {
        for (size_t arc = 0; arc < spec_.arcs.size(); ++arc)
            for (int kind : arc_tables_[arc])
                action(arc, kind);
    };

    // grid with refinement
    json misses = refine_grid(xs, ys, [&](double x, double y, const std::string& kind) { simulate(x, y, kind); },
                              [&](const std::function<void(const TableValue&)>& visit) {
                                  each_table([&](size_t arc, int kind) {
                                      visit([&, arc, kind](double x, double y) { return value(arc, kind, x, y); });
                                  });
                              });

    // tables on the final grid, judged at the unseen points
    bool corner_ok = misses.empty();
    auto points = unseen_points(xs, ys, spec_.unseen_points,
                                name_seed(spec_.cell + "/" + spec_.related + "/" + corner_.name, spec_.seed));
    for (const auto& [x, y] : points)
        simulate(x, y, "unseen");

    json arcs = json::array();
    for (size_t arc = 0; arc < spec_.arcs.size(); ++arc) {
        json tables = json::object();
        std::map<int, Grid> grids;
        for (int kind : arc_tables_[arc]) {
            Grid grid(xs.size(), std::vector<double>(ys.size()));
            for (size_t i = 0; i < xs.size(); ++i)
                for (size_t j = 0; j < ys.size(); ++j)
                    grid[i][j] = value(arc, kind, xs[i], ys[j]);
            grids[kind] = grid;
            tables[kTableNames[kind]] = table_json(xs, ys, grid);
        }

        json unseen = json::array();
        std::vector<Judgement> verdicts;
        for (const auto& [x, y] : points)
            for (int kind : arc_tables_[arc]) {
                double model = bilinear(xs, ys, grids.at(kind), x, y);
                double reference = value(arc, kind, x, y);
                Judgement verdict = judge(model, reference);
                verdicts.push_back(verdict);
                unseen.push_back({{"table", kTableNames[kind]}, {"slew", x}, {"load", y},
                                  {"model", model}, {"ngspice", reference}, {"within", verdict.within}});
            }
        Worst worst = worst_of(verdicts);
        const Judgement& by_bound = verdicts[worst.by_bound];
        const Judgement& by_percent = verdicts[worst.by_percent];
        bool passes = std::all_of(verdicts.begin(), verdicts.end(), [](const Judgement& v) { return v.within; });
        corner_ok = corner_ok && passes;

        const auto& kit = spec_.arcs[arc];
        json states = json::array();
        for (size_t event : arc_events_[arc])
            states.push_back(logic_.label(events_[event].before));
        json entry = {{"output", kit.output},
                      {"related", spec_.related},
                      {"when", kit.when},
                      {"sdf_cond", kit.sdf_cond},
                      {"timing_sense", kit.timing_sense},
                      {"timing_type", kit.timing_type},
                      {"states", states},
                      {"tables", tables},
                      {"unseen", unseen},
                      {"unseen_worst_over_bound", std::fabs(by_bound.error) / by_bound.bound},
                      {"unseen_worst_over_bound_at", unseen.at(worst.by_bound)},
                      {"unseen_worst_seconds", by_bound.error},
                      {"unseen_worst_percent", by_percent.percent()},
                      {"unseen_worst_percent_at", unseen.at(worst.by_percent)},
                      {"unseen_passes", passes}};

        // the whole cell's energy of the edge that the delay table takes
        for (bool rises : {true, false}) {
            if (!arc_tables_[arc].count(rises ? kCellRise : kCellFall))
                continue;
            Grid power(xs.size(), std::vector<double>(ys.size()));
            for (size_t i = 0; i < xs.size(); ++i)
                for (size_t j = 0; j < ys.size(); ++j)
                    power[i][j] = energy(arc, rises, xs[i], ys[j]);
            entry[rises ? "rise_power" : "fall_power"] = table_json(xs, ys, power);
        }
        arcs.push_back(entry);
    }

    counts_["held_states"] = held_.reached();
    json events = json::array();
    for (const auto& event : events_)
        events.push_back(fmt::format("{} {}", event.pin, edge_word(event.rising)) + " from " +
                         logic_.label(event.before));
    return {{"corner", corner_.name},
            {"ok", corner_ok},
            {"refinement_misses", misses},
            {"index_1", xs},
            {"index_2", ys},
            {"events", events},
            {"arcs", arcs},
            {"halving", halving_},
            {"counts", counts_}};
}

}  // namespace

json sequential_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session, int& point_count)
{
    SequentialCorner runner(spec, corner, session, point_count);
    return runner.run();
}

}  // namespace dapath::characterise
