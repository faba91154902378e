// ---------------------------------------------------------------------------
// shard.cpp  one cell and arc group over its corners
// ---------------------------------------------------------------------------
#include "characterise/shard.hpp"
#include "characterise/constraint.hpp"
#include "characterise/flop_power.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/function.hpp"
#include "characterise/neighbours.hpp"
#include "characterise/sequential.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "spice/deck.hpp"
#include "spice/result_line.hpp"
#include "spice/session.hpp"

#include <algorithm>
#include <array>
#include <chrono>
#include <cmath>
#include <fmt/format.h>
#include <map>
#include <set>
#include <sstream>
#include <sys/resource.h>

namespace dapath::characterise {

using nlohmann::json;

double step_for(double ramp, const PointResult& expected)
{
    // A slow ramp into a light load gives long edges but a delay of a few
    // hundred ps, which a tenth of the edge moves by 0.6% (a221oi_1 C1 at
    // 2.2 ns and 3.8 fF), so the delay sets a limit too. Below 40 ps the
    // 0.2 ps bound governs and the delay term stops shrinking.
    double edges = std::min({ramp, expected.slew[0], expected.slew[1]}) / 10;
    double delays = std::min(std::max(std::fabs(expected.delay[0]), 40e-12),
                             std::max(std::fabs(expected.delay[1]), 40e-12)) / 20;
    return std::min(edges, delays);
}

std::string arc_deck(const std::string& cell, const std::string& related, const std::string& output,
                     const std::vector<std::string>& ports, const std::vector<std::string>& inputs)
{
    // The ground pin goes straight to node 0. A 0 V source there stopped
    // transients at ramp corners ("timestep too small" on vss#branch,
    // a221oi_1 C1 at fast_1p65V_m40C).
    std::string sources, nodes;
    for (const auto& pin : inputs)
        if (pin != related)
            sources += fmt::format("{:<5} {} 0 0\n", side_source(pin), pin);
    for (const auto& port : ports)
        nodes += (port == "VSS" ? std::string("0") : port) + " ";
    return spice::render_deck("arc.sp", {{"CELL", cell},
                                         {"RELATED", related},
                                         {"OUTPUT", output},
                                         {"STATE", "set per point"},
                                         {"SIDE_SOURCES", sources.empty() ? "* no side inputs" : sources},
                                         {"PORTS", nodes},
                                         {"CHARGE_FARADS", fmt::format("{:g}", kChargeFarads)},
                                         {"CHARGE_OHMS", fmt::format("{:g}", kChargeOhms)}});
}

namespace {

// ---------------------------------------------------------------------------
// side sources
// ---------------------------------------------------------------------------


// ---------------------------------------------------------------------------
// one corner of an arc shard
// ---------------------------------------------------------------------------

enum TableKind { kCellRise, kRiseTransition, kCellFall, kFallTransition, kTableKinds };
const char* const kTableNames[kTableKinds] = {"cell_rise", "rise_transition", "cell_fall", "fall_transition"};

struct Key {
    size_t state;
    double x;
    double y;
    bool operator<(const Key& other) const
    {
        return std::tie(state, x, y) < std::tie(other.state, other.x, other.y);
    }
};

struct Failure {
    std::string tag;
    std::string reason;
};

class ArcCorner {
public:
    ArcCorner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session, int& point_count)
        : spec_(spec), corner_(corner), session_(session), point_count_(point_count)
    {
    }

    json run();

private:
    const ShardSpec& spec_;
    const CornerSetup& corner_;
    spice::Simulator& session_;
    int& point_count_;

    std::string output_;
    std::vector<SideState> states_;
    std::vector<std::vector<size_t>> arc_states_;  // per kit arc, indices into states_
    std::map<Key, PointResult> measured_;
    std::map<size_t, std::array<double, 2>> quiet_;  // per state, i(VDD) with the input low and high
    std::vector<Failure> failures_;
    json halving_ = json::array();
    std::map<std::string, int> counts_;

    const PointResult& simulate(size_t state, double x, double y, const std::string& kind);
    std::optional<InputShape> shape() const;
    double input_edge(double x) const;
    PointResult run_point(size_t state, double x, double y, const Timing& timing, const std::string& tag);
    Timing estimate(size_t state, double x, double y);
    const std::array<double, 2>& quiet_supply(size_t state);
    std::vector<std::string> side_levels(size_t state) const;
    double value(size_t arc, TableKind kind, double x, double y, size_t* chosen = nullptr);
    double energy(size_t arc, bool output_rises, double x, double y);
};

// output edge index for a state: which input edge makes the output rise
int rise_edge(const SideState& state) { return state.output_rises_with_input ? 0 : 1; }

double ArcCorner::value(size_t arc, TableKind kind, double x, double y, size_t* chosen)
{
    // slowest sensitising state of the arc at this point
    std::vector<double> candidates;
    for (size_t state : arc_states_[arc]) {
        auto found = measured_.find({state, x, y});
        if (found == measured_.end())
            throw Error(fmt::format("{} {}: point ({}, {}) not measured", spec_.cell, corner_.name, x, y));
        const PointResult& result = found->second;
        int edge_rise = rise_edge(states_[state]);
        switch (kind) {
        case kCellRise: candidates.push_back(result.delay[edge_rise]); break;
        case kRiseTransition: candidates.push_back(result.slew[edge_rise]); break;
        case kCellFall: candidates.push_back(result.delay[1 - edge_rise]); break;
        default: candidates.push_back(result.slew[1 - edge_rise]); break;
        }
    }
    size_t pick = slowest(candidates);
    if (chosen)
        *chosen = arc_states_[arc][pick];
    return candidates[pick];
}

// The mean over the arc's states, so that rise_power plus fall_power of an
// arc without `when` is the mean cycle energy of its states. On a non-unate
// pin the output rise and fall of one state come from opposite input edges,
// and the slowest state of each table would add the edges of two states.
double ArcCorner::energy(size_t arc, bool output_rises, double x, double y)
{
    double sum = 0.0;
    for (size_t state : arc_states_[arc]) {
        auto found = measured_.find({state, x, y});
        if (found == measured_.end())
            throw Error(fmt::format("{} {}: point ({}, {}) not measured", spec_.cell, corner_.name, x, y));
        const int edge_rise = rise_edge(states_[state]);
        sum += found->second.internal_energy[output_rises ? edge_rise : 1 - edge_rise];
    }
    return sum / static_cast<double>(arc_states_[arc].size());
}

std::optional<InputShape> ArcCorner::shape() const
{
    if (spec_.waveform.empty())
        return std::nullopt;
    return InputShape{spec_.waveform, corner_.thresholds};
}

// the longer of the two input edges at an index slew
double ArcCorner::input_edge(double x) const
{
    PointRequest request;
    request.slew = x;
    request.shape = shape();
    return std::max(edge_time(request, corner_.thresholds, true), edge_time(request, corner_.thresholds, false));
}

Timing ArcCorner::estimate(size_t state, double x, double y)
{
    const double ramp = input_edge(x);
    const double straight = ramp_time(x, corner_.thresholds);
    Neighbours<PointResult> neighbours(x, y);
    for (const auto& [key, result] : measured_)
        if (key.state == state)
            neighbours.offer(key.x, key.y, result);

    Timing timing;
    if (neighbours.empty()) {
        // first short run: a coarse step over a long window
        timing.max_step = straight / 10;
        timing.settle_rise = timing.settle_fall = ramp + 4e-9;
        return timing;
    }

    timing.max_step = step_for(straight, neighbours.for_step());

    const auto [window_from, scale] = neighbours.for_window();
    for (int edge = 0; edge < 2; ++edge) {
        double settle = ramp + 2.0 * scale * (std::max(window_from->delay[edge], 0.0) + 4 * window_from->slew[edge]) +
                        20e-12;
        (edge == 0 ? timing.settle_rise : timing.settle_fall) = settle;
    }
    return timing;
}

std::vector<std::string> ArcCorner::side_levels(size_t state) const
{
    std::vector<std::string> commands;
    for (const auto& [pin, high] : states_[state].side)
        commands.push_back(fmt::format("alter {} = {:.6e}", side_source(pin), high ? corner_.conditions.vdd : 0.0));
    return commands;
}

// The leakage taken off an edge's window is the supply current of the state
// before the edge at its operating point. A sample of i(VDD) at the edge's
// start swings by a microampere between time points at a coarse step, and
// holds the tail of an earlier edge that has not settled.
const std::array<double, 2>& ArcCorner::quiet_supply(size_t state)
{
    auto found = quiet_.find(state);
    if (found != quiet_.end())
        return found->second;
    std::array<double, 2> currents{};
    for (int level = 0; level < 2; ++level) {
        const double volts = level ? corner_.conditions.vdd : 0.0;
        std::string tag = fmt::format("{}/{}/{}/{}/quiet/{}", corner_.name, spec_.cell, spec_.related,
                                      states_[state].label(), level ? "high" : "low");
        for (char& c : tag)
            if (c == ' ')
                c = '.';
        std::vector<std::string> commands = side_levels(state);
        commands.push_back(fmt::format("alter @VIN[pwl] = [ 0 {0:.6e} 1 {0:.6e} ]", volts));
        commands.push_back("op");
        commands.push_back("let iq = vdd#branch");
        commands.push_back("let vsup = v(VDD)");
        commands.push_back("let tk = v(tk)");
        commands.push_back("echo @@Q " + tag + " $&iq $&vsup $&tk");
        commands.push_back("destroy all");
        std::vector<double> numbers = spice::result_values(session_.run(commands), "@@Q", tag);
        if (numbers.size() != 3)
            throw Error(tag + ": a measurement failed");
        check_conditions(numbers[1], numbers[2], corner_.conditions, tag);
        currents[level] = numbers[0];
    }
    return quiet_[state] = currents;
}

PointResult ArcCorner::run_point(size_t state, double x, double y, const Timing& timing, const std::string& tag)
{
    PointRequest request;
    request.tag = tag;
    request.input_node = spec_.related;
    request.output_node = output_;
    request.slew = x;
    request.load = y;
    request.output_rises_first = states_[state].output_rises_with_input;
    request.timing = timing;
    request.shape = shape();
    request.quiet_supply = quiet_supply(state);

    std::vector<std::string> commands = side_levels(state);
    auto point = point_commands(request, corner_.thresholds, corner_.conditions);
    commands.insert(commands.end(), point.begin(), point.end());
    try {
        return read_point(session_.run(commands), request, corner_.thresholds, corner_.conditions);
    } catch (const MeasurementFailed&) {
        // ngspice can stop a transient at a ramp corner with "timestep too
        // small"; one more run at a smaller step gets past it or fails
        ++counts_["rerun_step"];
        request.tag = tag + "/step";
        request.timing.max_step *= 0.7;
        commands.resize(commands.size() - point.size());
        point = point_commands(request, corner_.thresholds, corner_.conditions);
        commands.insert(commands.end(), point.begin(), point.end());
        return read_point(session_.run(commands), request, corner_.thresholds, corner_.conditions);
    }
}

const PointResult& ArcCorner::simulate(size_t state, double x, double y, const std::string& kind)
{
    auto existing = measured_.find({state, x, y});
    if (existing != measured_.end())
        return existing->second;

    std::string tag = fmt::format("{}/{}/{}/{}/{}/{:.6g}ns/{:.6g}pF", corner_.name, spec_.cell, spec_.related,
                                  states_[state].label(), kind, x * 1e9, y * 1e12);
    // ngspice's echo splits words at commas, so side pins are joined by dots
    for (char& c : tag)
        if (c == ' ')
            c = '.';

    Timing timing = estimate(state, x, y);
    bool pilot = measured_.empty() ||
                 std::none_of(measured_.begin(), measured_.end(), [&](const auto& item) { return item.first.state == state; });
    if (pilot) {
        PointResult first = run_point(state, x, y, timing, tag + "/pilot");
        ++counts_["pilot"];
        timing.max_step = step_for(ramp_time(x, corner_.thresholds), first);
        timing.settle_rise = input_edge(x) + 2.0 * (std::max(first.delay[0], 0.0) + 4 * first.slew[0]) + 20e-12;
        timing.settle_fall = input_edge(x) + 2.0 * (std::max(first.delay[1], 0.0) + 4 * first.slew[1]) + 20e-12;
    }

    PointResult result = run_point(state, x, y, timing, tag);
    if (!result.settled) {
        // window too short for this point: run it again over three times the window
        ++counts_["rerun_window"];
        timing.settle_rise *= 3;
        timing.settle_fall *= 3;
        result = run_point(state, x, y, timing, tag);
        if (!result.settled)
            throw Error(tag + ": output did not settle within the window");
    }
    ++counts_[kind];
    ++point_count_;

    if (point_count_ % spec_.halving_every == 0) {
        Timing fine = timing;
        fine.max_step /= 2;
        PointResult halved = run_point(state, x, y, fine, tag + "/halved");
        ++counts_["halving"];
        bool agrees = true;
        for (int edge = 0; edge < 2; ++edge)
            agrees = agrees && halving_agrees(result.delay[edge], halved.delay[edge]) &&
                     halving_agrees(result.slew[edge], halved.slew[edge]);
        halving_.push_back({{"tag", tag},
                            {"max_step", timing.max_step},
                            {"delay", {result.delay[0], result.delay[1]}},
                            {"delay_halved", {halved.delay[0], halved.delay[1]}},
                            {"slew", {result.slew[0], result.slew[1]}},
                            {"slew_halved", {halved.slew[0], halved.slew[1]}},
                            {"agrees", agrees}});
        if (!agrees)
            throw Error(tag + ": timestep halving moved the delay or slew past 0.5% or 0.2 ps");
    }
    return measured_.emplace(Key{state, x, y}, result).first->second;
}

json ArcCorner::run()
{
    // states and arcs
    std::set<std::string> outputs;
    for (const auto& arc : spec_.arcs)
        outputs.insert(arc.output);
    if (outputs.size() != 1)
        throw Error(spec_.name + ": an arc shard drives exactly one output pin");
    output_ = *outputs.begin();
    Function function(spec_.functions.at(output_));
    states_ = sensitising_states(function, spec_.inputs, spec_.related);
    if (states_.empty())
        throw Error(spec_.name + ": " + spec_.related + " never switches " + output_);
    for (const auto& arc : spec_.arcs) {
        std::string context = fmt::format("{} {} to {}", spec_.cell, spec_.related, output_);
        auto chosen = states_for_when(states_, arc.when, context);
        std::vector<size_t> indices;
        for (const auto& state : chosen)
            for (size_t k = 0; k < states_.size(); ++k)
                if (states_[k].side == state.side)
                    indices.push_back(k);
        std::string sense = sense_of(chosen);
        if (!arc.timing_sense.empty() && arc.timing_sense != sense)
            throw Error(fmt::format("{}: kit sense {} but the function gives {}", context, arc.timing_sense, sense));
        arc_states_.push_back(indices);
    }

    std::vector<double> xs = spec_.arcs.front().index_1;
    std::vector<double> ys = spec_.arcs.front().index_2;
    for (const auto& arc : spec_.arcs)
        if (arc.index_1 != xs || arc.index_2 != ys)
            throw Error(spec_.name + ": the kit arcs of one pin pair have different index grids");

    auto all_states = [&](double x, double y, const std::string& kind) {
        for (size_t state = 0; state < states_.size(); ++state)
            simulate(state, x, y, kind);
    };

    // Timing and power tables refine grids of their own from the kit's, so
    // that a bend of the cycle energy takes no axis value that a timing
    // table needs (sg13g2_nor3_2 C at typ_1p50V_25C filled its load axis).
    auto cycle = [&](size_t arc, double x, double y) { return energy(arc, true, x, y) + energy(arc, false, x, y); };
    std::vector<double> power_xs = xs, power_ys = ys;
    json misses = refine_grid(xs, ys, all_states, [&](const std::function<void(const TableValue&)>& visit) {
        for (size_t arc = 0; arc < spec_.arcs.size(); ++arc)
            for (int kind = 0; kind < kTableKinds; ++kind)
                visit([&](double x, double y) { return value(arc, TableKind(kind), x, y); });
    });
    json power_misses = refine_grid(
        power_xs, power_ys, all_states, [](const std::function<void(const TableValue&)>&) {},
        [&](const std::function<void(const TableValue&)>& visit) {
            for (size_t arc = 0; arc < spec_.arcs.size(); ++arc)
                visit([&](double x, double y) { return cycle(arc, x, y); });
        });

    // tables on the final grid
    json arcs = json::array();
    bool corner_ok = misses.empty() && power_misses.empty();
    auto points = unseen_points(xs, ys, spec_.unseen_points,
                                name_seed(spec_.cell + "/" + spec_.related + "/" + corner_.name, spec_.seed));
    auto power_points =
        unseen_points(power_xs, power_ys, spec_.unseen_points,
                      name_seed(spec_.cell + "/" + spec_.related + "/" + corner_.name + "/power", spec_.seed));
    for (const auto& [x, y] : points)
        all_states(x, y, "unseen");
    for (const auto& [x, y] : power_points)
        all_states(x, y, "power_unseen");

    for (size_t arc = 0; arc < spec_.arcs.size(); ++arc) {
        json tables = json::object();
        Grid grids[kTableKinds];
        for (int kind = 0; kind < kTableKinds; ++kind) {
            Grid grid(xs.size(), std::vector<double>(ys.size()));
            for (size_t i = 0; i < xs.size(); ++i)
                for (size_t j = 0; j < ys.size(); ++j)
                    grid[i][j] = value(arc, TableKind(kind), xs[i], ys[j]);
            grids[kind] = grid;
            tables[kTableNames[kind]] = table_json(xs, ys, grid);
        }
        Grid rise_power(power_xs.size(), std::vector<double>(power_ys.size()));
        Grid fall_power = rise_power;
        for (size_t i = 0; i < power_xs.size(); ++i)
            for (size_t j = 0; j < power_ys.size(); ++j) {
                rise_power[i][j] = energy(arc, true, power_xs[i], power_ys[j]);
                fall_power[i][j] = energy(arc, false, power_xs[i], power_ys[j]);
            }

        // cycle energy at the unseen points, the tables against the mean of
        // the states measured there
        json cycles = json::array();
        std::vector<double> cycle_percents;
        bool cycles_pass = true;
        for (const auto& [x, y] : power_points) {
            const double reference = cycle(arc, x, y);
            const double model =
                bilinear(power_xs, power_ys, rise_power, x, y) + bilinear(power_xs, power_ys, fall_power, x, y);
            const Judgement verdict = judge_energy(model, reference);
            cycle_percents.push_back(verdict.percent());
            cycles_pass = cycles_pass && verdict.within;
            cycles.push_back({{"slew", x}, {"load", y}, {"model", model}, {"states_mean", reference},
                              {"percent", cycle_percents.back()}, {"within", verdict.within}});
        }
        const size_t cycle_worst = farthest(cycle_percents);
        corner_ok = corner_ok && cycles_pass;

        // unseen-point gate on all four tables
        json unseen = json::array();
        std::vector<Judgement> verdicts;
        for (const auto& [x, y] : points)
            for (int kind = 0; kind < kTableKinds; ++kind) {
                double model = bilinear(xs, ys, grids[kind], x, y);
                double reference = value(arc, TableKind(kind), x, y);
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
        arcs.push_back({{"output", kit.output},
                        {"related", spec_.related},
                        {"when", kit.when},
                        {"sdf_cond", kit.sdf_cond},
                        {"timing_sense", kit.timing_sense},
                        {"timing_type", kit.timing_type},
                        {"states", [&] {
                             json labels = json::array();
                             for (size_t state : arc_states_[arc])
                                 labels.push_back(states_[state].label());
                             return labels;
                         }()},
                        {"tables", tables},
                        {"rise_power", table_json(power_xs, power_ys, rise_power)},
                        {"fall_power", table_json(power_xs, power_ys, fall_power)},
                        {"unseen", unseen},
                        {"unseen_worst_over_bound", std::fabs(by_bound.error) / by_bound.bound},
                        {"unseen_worst_over_bound_at", unseen.at(worst.by_bound)},
                        {"unseen_worst_seconds", by_bound.error},
                        {"unseen_worst_percent", by_percent.percent()},
                        {"unseen_worst_percent_at", unseen.at(worst.by_percent)},
                        {"unseen_passes", passes},
                        {"cycle_unseen", cycles},
                        {"cycle_unseen_worst_percent", cycle_percents.at(cycle_worst)},
                        {"cycle_unseen_worst_at", cycles.at(cycle_worst)},
                        {"cycle_unseen_passes", cycles_pass}});
    }

    // pin capacitance over the grid points of every state
    double rise_sum = 0, fall_sum = 0;
    double rise_min = 1e300, rise_max = 0, fall_min = 1e300, fall_max = 0;
    int count = 0;
    for (size_t state = 0; state < states_.size(); ++state)
        for (double x : xs)
            for (double y : ys) {
                const PointResult& result = measured_.at({state, x, y});
                rise_sum += result.input_capacitance[0];
                fall_sum += result.input_capacitance[1];
                rise_min = std::min(rise_min, result.input_capacitance[0]);
                rise_max = std::max(rise_max, result.input_capacitance[0]);
                fall_min = std::min(fall_min, result.input_capacitance[1]);
                fall_max = std::max(fall_max, result.input_capacitance[1]);
                ++count;
            }

    return {{"corner", corner_.name},
            {"ok", corner_ok},
            {"refinement_misses", misses},
            {"power_refinement_misses", power_misses},
            {"index_1", xs},
            {"index_2", ys},
            {"power_index_1", power_xs},
            {"power_index_2", power_ys},
            {"arcs", arcs},
            {"capacitance",
             {{"pin", spec_.related},
              {"rise", rise_sum / count},
              {"fall", fall_sum / count},
              {"rise_range", {rise_min, rise_max}},
              {"fall_range", {fall_min, fall_max}}}},
            {"halving", halving_},
            {"counts", counts_}};
}

// ---------------------------------------------------------------------------
// leakage
// ---------------------------------------------------------------------------

json leakage_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session)
{
    std::map<std::string, Function> functions;
    for (const auto& [pin, text] : spec.functions)
        functions.emplace(pin, Function(text));

    // one operating point an input assignment
    int simulated = 0;
    auto leakage_of = [&](const Assignment& values) {
        std::vector<std::string> commands;
        for (const auto& pin : spec.inputs)
            commands.push_back(fmt::format("alter {} = {:.6e}", side_source(pin),
                                           values.at(pin) ? corner.conditions.vdd : 0.0));
        std::string tag = fmt::format("{}/{}/leakage/{}", corner.name, spec.cell, simulated++);
        commands.push_back("op");

        // every source's power, so that gate leakage fed from an input held
        // high counts as the kit and signoff count it
        std::string power = "-v(VDD) * vdd#branch";
        for (const auto& pin : spec.inputs)
            power += fmt::format(" - v({}) * {}#branch", pin, side_source(pin));
        commands.push_back("let pleak = " + power);
        commands.push_back("let vsup = v(VDD)");
        commands.push_back("let tk = v(tk)");
        commands.push_back("echo @@L " + tag + " $&pleak $&vsup $&tk");
        commands.push_back("destroy all");
        auto lines = session.run(commands);

        std::vector<double> numbers = spice::result_values(lines, "@@L", tag);
        if (numbers.size() != 3)
            throw Error(tag + ": a measurement failed");
        check_conditions(numbers[1], numbers[2], corner.conditions, tag);
        return numbers[0];
    };

    // A kit state may group several input assignments (nor3_2 "B&C"); its
    // value is their mean, and the cell's is the mean over assignments.
    json states = json::array();
    double sum = 0;
    int assignments = 0;
    for (const auto& when : spec.leakage_when) {
        Function condition(when);
        std::vector<Assignment> matches;
        for (size_t code = 0; code < (size_t(1) << spec.inputs.size()); ++code) {
            Assignment values;
            for (size_t bit = 0; bit < spec.inputs.size(); ++bit)
                values[spec.inputs[bit]] = (code >> (spec.inputs.size() - 1 - bit)) & 1;
            for (const auto& [pin, function] : functions)
                values[pin] = function.evaluate(values);
            if (condition.evaluate(values))
                matches.push_back(values);
        }
        if (matches.empty())
            throw Error(fmt::format("{}: leakage state \"{}\" fixes no input assignment", spec.cell, when));

        double state_sum = 0;
        for (const auto& values : matches)
            state_sum += leakage_of(values);
        states.push_back({{"when", when}, {"power", state_sum / double(matches.size())},
                          {"assignments", matches.size()}});
        sum += state_sum;
        assignments += int(matches.size());
    }
    if (assignments == 0)
        throw Error(spec.cell + ": no leakage state");
    return {{"corner", corner.name}, {"ok", true}, {"states", states}, {"average", sum / double(assignments)}};
}

double child_seconds()
{
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    return double(usage.ru_utime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec) + double(usage.ru_stime.tv_sec) +
           1e-6 * double(usage.ru_stime.tv_usec);
}

}  // namespace

// ---------------------------------------------------------------------------
// shard runner
// ---------------------------------------------------------------------------

int run_shard(const std::string& run_dir)
{
    return run_shard(run_dir, [](const std::string& dir, const std::string& deck) {
        return std::make_unique<spice::Session>(dir, deck);
    });
}

int run_shard(const std::string& run_dir, const SimulatorOpener& open)
{
    ShardSpec spec = shard_from_json(json::parse(read_file(run_dir + "/shard.json")));
    auto started = std::chrono::steady_clock::now();

    // deck
    std::string deck_name;
    const bool flop_kind = spec.kind == "sequential" || spec.kind == "constraint" || spec.kind == "pin_power" ||
                           (spec.kind == "leakage" && spec.flop);
    if (flop_kind) {
        if (!spec.flop)
            throw Error("shard " + spec.name + ": kind " + spec.kind + " needs the flop's pins");
        deck_name = "flop.sp";
        write_file(run_dir + "/" + deck_name, flop_deck(spec));
    } else if (spec.kind == "arc") {
        deck_name = "arc.sp";
        write_file(run_dir + "/" + deck_name,
                   arc_deck(spec.cell, spec.related, spec.arcs.empty() ? "" : spec.arcs.front().output, spec.ports,
                            spec.inputs));
    } else if (spec.kind == "leakage") {
        std::string sources, ports;
        for (const auto& pin : spec.inputs)
            sources += fmt::format("{:<5} {} 0 0\n", side_source(pin), pin);
        for (const auto& port : spec.ports)
            ports += (port == "VSS" ? std::string("0") : port) + " ";
        deck_name = "leakage.sp";
        write_file(run_dir + "/" + deck_name,
                   spice::render_deck("leakage.sp", {{"CELL", spec.cell}, {"INPUT_SOURCES", sources}, {"PORTS", ports}}));
    } else {
        throw Error("shard " + spec.name + ": unknown kind " + spec.kind);
    }

    spice::prepare_run_dir(run_dir);
    json corners = json::array();
    bool all_ok = true;
    int point_count = 0;
    {
        std::unique_ptr<spice::Simulator> simulator = open(run_dir, deck_name);
        spice::Simulator& session = *simulator;
        for (const auto& corner : spec.corners) {
            json result;
            try {
                session.run(corner.switch_commands);
                if (spec.kind == "arc") {
                    ArcCorner arc(spec, corner, session, point_count);
                    result = arc.run();
                } else if (spec.kind == "sequential") {
                    result = sequential_corner(spec, corner, session, point_count);
                } else if (spec.kind == "constraint") {
                    result = constraint_corner(spec, corner, session);
                } else if (spec.kind == "pin_power") {
                    result = pin_power_corner(spec, corner, session);
                } else if (spec.flop) {
                    result = flop_leakage_corner(spec, corner, session);
                } else {
                    result = leakage_corner(spec, corner, session);
                }
            } catch (const Error& error) {
                result = {{"corner", corner.name}, {"ok", false}, {"failure", error.what()}};
            }
            all_ok = all_ok && result.value("ok", false);
            corners.push_back(result);
        }
        json summary = {{"shard", spec.name}, {"run", run_name()}, {"corners", corners},
                        {"transients", session.transients()}};
        session.run({"echo @@done"});
        double wall = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
        summary["wall_seconds"] = wall;
        summary["ok"] = all_ok;
        corners = summary;
    }
    corners["core_seconds"] = child_seconds();
    rusage usage{};
    getrusage(RUSAGE_CHILDREN, &usage);
    corners["ngspice_max_rss_kb"] = usage.ru_maxrss;
    write_file(run_dir + "/result.json", corners.dump(1));
    return all_ok ? 0 : 1;
}

}  // namespace dapath::characterise
