// ---------------------------------------------------------------------------
// chain_run.cpp  calibration chains simulated whole in ngspice
// ---------------------------------------------------------------------------
#include "calibrate/chain_run.hpp"
#include "characterise/characterise.hpp"
#include "characterise/function.hpp"
#include "characterise/point.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "liberty/library.hpp"
#include "spice/deck.hpp"
#include "spice/edges.hpp"
#include "spice/result_line.hpp"

#include <algorithm>
#include <array>
#include <cctype>
#include <cmath>
#include <fmt/format.h>
#include <set>

namespace dapath::calibrate {

using characterise::Conditions;
using characterise::Thresholds;

namespace {

constexpr double kStart           = 10e-12;  // first ramp starts after the DC point
constexpr double kSettledFraction = 0.02;
constexpr double kFirstWindow     = 3e-9;    // after the ramp, doubled until every node settles
constexpr int    kWindowDoublings = 5;
constexpr double kFirstSteps      = 1500;    // steps an edge window in the first run
constexpr int    kStepPasses      = 3;
constexpr double kStepMargin      = 0.95;
constexpr double kSameIndex       = 1e-6;    // relative, source slew against the kit index
constexpr size_t kSamplesPerLine  = 2000;    // echo refuses a line of about 10,000 words
// ngspice overshoots its maximum step by parts in a million (1.3e-6 in
// chain_metal2 at typ_1p50V_25C), while a lost sample doubles a gap
constexpr double kSpacingSlack    = 1e-3;    // relative

std::string lower(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// corner data
// ---------------------------------------------------------------------------

namespace {


std::string unit_text(const liberty::Header& header, const std::string& name)
{
    auto found = header.units.find(name);
    if (found == header.units.end())
        throw Error(header.file.value + ": no " + name);
    std::string text;
    for (char c : lower(found->second.value))
        if (!std::isspace(static_cast<unsigned char>(c)) && c != '"')
            text += c;
    return text;
}

}  // namespace

ChainCorner chain_corner(const std::string& liberty_path, const std::string& corner,
                         const spice::ModelSection& section, const std::vector<Chain>& chains)
{
    std::set<std::string> wanted = {kChainEndCell};
    for (const auto& chain : chains)
        for (const auto& stage : chain.stages) {
            wanted.insert(stage.cell);
            for (const auto& load : stage.fanout)
                wanted.insert(load.cell);
        }
    liberty::Library library = liberty::read_library(liberty_path, {wanted.begin(), wanted.end()});
    const liberty::Header& header = library.header;

    // Index values are read as ns and pF.
    if (unit_text(header, "time_unit") != "1ns")
        throw Error(header.units.at("time_unit").where.str() + ": time_unit must be 1ns");
    if (unit_text(header, "capacitive_load_unit") != "1,pf")
        throw Error(header.units.at("capacitive_load_unit").where.str() + ": capacitive_load_unit must be (1,pf)");

    ChainCorner result;
    result.liberty = liberty_path;
    result.setup = characterise::corner_setup(corner, header, section);

    for (const auto& name : wanted) {
        const liberty::Cell* cell = library.cell(name);
        if (!cell)
            throw Error(liberty_path + ": no cell " + name);
        KitCell kit_cell;
        kit_cell.inputs = cell->inputs();
        kit_cell.outputs = cell->outputs();
        for (const auto& pin : cell->pins)
            if (pin.direction == "output" && !pin.function.empty())
                kit_cell.functions[pin.name] = pin.function;
        for (const auto& arc : cell->arcs) {
            if (arc.timing_type != "combinational")
                continue;
            const liberty::Table* table = arc.table("cell_rise");
            if (!table)
                table = arc.table("cell_fall");
            if (!table)
                throw Error(arc.where.str() + ": " + name + " arc from " + arc.related_pin + " has no delay table");
            KitAxes axes;
            for (double slew : table->index_1)
                axes.slews.push_back(slew * 1e-9);
            for (double load : table->index_2)
                axes.loads.push_back(load * 1e-12);
            axes.where = table->where;
            std::string key = arc.related_pin + ">" + arc.pin;
            auto [earlier, fresh] = kit_cell.arcs.emplace(key, axes);
            if (!fresh && (earlier->second.slews != axes.slews || earlier->second.loads != axes.loads))
                throw Error(fmt::format("{}: {} {} has another index grid than at line {}", table->where.str(), name,
                                        key, earlier->second.where.line));
        }
        result.cells[name] = kit_cell;
    }
    return result;
}

ChainCorner chain_corner(const std::string& corner, const spice::ModelSection& section,
                         const std::vector<Chain>& chains)
{
    return chain_corner(kit::liberty(corner), corner, section, chains);
}

// ---------------------------------------------------------------------------
// deck
// ---------------------------------------------------------------------------

namespace {

std::string node(int index) { return "n" + std::to_string(index); }



std::map<std::string, std::string> tied(const std::map<std::string, bool>& sides)
{
    std::map<std::string, std::string> nets;
    for (const auto& [pin, high] : sides)
        nets[pin] = high ? "VDD" : "0";
    return nets;
}

std::string stage_net_name(size_t stage) { return "CN" + std::to_string(stage); }

}  // namespace

std::string chain_deck(const Chain& chain)
{
    if (chain.stages.empty())
        throw Error(chain.file + ": chain " + chain.name + " has no stage");
    const size_t count = chain.stages.size();

    // The ground pin goes straight to node 0, as in the arc deck, because a
    // 0 V source there stopped transients at ramp corners.
    std::string driver = spice::instance_line("X0", kChainEndCell, chain.ports.at(kChainEndCell),
                                              {{kChainEndInput, "src"}, {kChainEndOutput, node(0)}}, "x0");

    std::string stages, nets, loads;
    for (size_t k = 1; k <= count; ++k) {
        const Stage& stage = chain.stages[k - 1];
        auto pins = tied(stage.sides);
        pins[stage.input] = node(int(k) - 1);
        pins[stage.output] = node(int(k));
        stages += spice::instance_line("X" + std::to_string(k), stage.cell, chain.ports.at(stage.cell), pins,
                                       "x" + std::to_string(k)) +
                  "\n";

        if (stage.net.top_load_index)
            nets += fmt::format("* {} takes the top load index of {} {} to {}\n", stage_net_name(k), stage.cell,
                                stage.input, stage.output);
        double value = stage.net.top_load_index ? 1e-15 : stage.net.capacitance;
        nets += fmt::format("{:<8}{} 0 {}\n", stage_net_name(k), node(int(k)), spice::spice_number(value));

        for (size_t m = 0; m < stage.fanout.size(); ++m) {
            const Fanout& load = stage.fanout[m];
            auto load_pins = tied(load.sides);
            load_pins[load.pin] = node(int(k));
            std::string name = fmt::format("XF{}_{}", k, m + 1);
            loads += spice::instance_line(name, load.cell, chain.ports.at(load.cell), load_pins, lower(name)) + "\n";
        }
    }
    loads += spice::instance_line("XEND", kChainEndCell, chain.ports.at(kChainEndCell),
                                  {{kChainEndInput, node(int(count))}}, "xend");

    auto trim = [](std::string text) {
        while (!text.empty() && text.back() == '\n')
            text.pop_back();
        return text;
    };
    return spice::render_deck("chain.sp", {{"CHAIN", chain.name},
                                           {"DRIVER", driver},
                                           {"STAGES", trim(stages)},
                                           {"NETS", trim(nets)},
                                           {"LOADS", trim(loads)}});
}

std::string prepare_chain_run(const std::string& run_dir, const Chain& chain)
{
    spice::prepare_run_dir(run_dir);
    write_file(run_dir + "/chain.sp", chain_deck(chain));
    return "chain.sp";
}

// ---------------------------------------------------------------------------
// step and windows
// ---------------------------------------------------------------------------

double edge_window(const std::vector<std::pair<double, double>>& crossings, double ramp,
                   const spice::Thresholds& thresholds)
{
    double length = 5 * ramp;
    for (const auto& [arrival, slew] : crossings)
        length = std::max(length, arrival + 4 * characterise::ramp_time(slew, thresholds));
    return length;
}

// ---------------------------------------------------------------------------
// checks against the kit Liberty
// ---------------------------------------------------------------------------

namespace {

struct Resolved {
    bool driver_positive = false;
    std::vector<bool> positive;  // per stage
    std::vector<Load> loads;
};

const KitCell& kit_cell(const ChainCorner& corner, const std::string& name)
{
    auto found = corner.cells.find(name);
    if (found == corner.cells.end())
        throw Error(corner.liberty + ": cell " + name + " was not read for this corner");
    return found->second;
}

bool listed(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// Every input but the switching one needs a level, and each port left open
// must be an output.
void check_levels(const KitCell& cell, const std::string& name, const std::string& switching,
                  const std::map<std::string, bool>& sides, const std::vector<std::string>& ports,
                  const std::set<std::string>& connected, const std::string& context)
{
    if (!listed(cell.inputs, switching))
        throw Error(context + ": " + switching + " is not an input of " + name);
    for (const auto& [pin, level] : sides)
        if (!listed(cell.inputs, pin))
            throw Error(context + ": side " + pin + " is not an input of " + name);
    for (const auto& pin : cell.inputs)
        if (pin != switching && !sides.count(pin))
            throw Error(context + ": input " + pin + " of " + name + " has no level");
    for (const auto& port : ports)
        if (!supply_port(port) && !connected.count(port) && !sides.count(port) && !listed(cell.outputs, port))
            throw Error(context + ": port " + port + " of " + name + " is neither connected nor a kit output");
}

// whether the output follows the input with the side levels held
bool follows(const KitCell& cell, const std::string& name, const std::string& input, const std::string& output,
             const std::map<std::string, bool>& sides, const std::string& context)
{
    auto function = cell.functions.find(output);
    if (function == cell.functions.end())
        throw Error(context + ": " + output + " of " + name + " has no function");
    characterise::Function parsed(function->second);
    characterise::Assignment values(sides.begin(), sides.end());
    values[input] = false;
    bool low = parsed.evaluate(values);
    values[input] = true;
    bool high = parsed.evaluate(values);
    if (low == high)
        throw Error(context + ": " + input + " does not switch " + output + " of " + name + " with these side levels");
    return high;
}

const KitAxes& arc_axes(const KitCell& cell, const std::string& name, const std::string& input,
                        const std::string& output, const std::string& context)
{
    auto found = cell.arcs.find(input + ">" + output);
    if (found == cell.arcs.end())
        throw Error(context + ": " + name + " has no kit arc from " + input + " to " + output);
    return found->second;
}

Resolved resolve(const Chain& chain, const ChainCorner& corner)
{
    Resolved resolved;
    const std::string context = chain.file + " at " + corner.setup.name;

    // driver
    const KitCell& end = kit_cell(corner, kChainEndCell);
    const KitAxes& driver_axes = arc_axes(end, kChainEndCell, kChainEndInput, kChainEndOutput, context);
    check_levels(end, kChainEndCell, kChainEndInput, {}, chain.ports.at(kChainEndCell), {kChainEndInput, kChainEndOutput},
                 context + ": driver");
    resolved.driver_positive = follows(end, kChainEndCell, kChainEndInput, kChainEndOutput, {}, context);
    bool indexed = std::any_of(driver_axes.slews.begin(), driver_axes.slews.end(), [&](double slew) {
        return std::fabs(slew - chain.source_slew) <= kSameIndex * slew;
    });
    if (!indexed)
        throw Error(fmt::format("{}: source slew {} ns is not an index value of {} {} to {} ({})", context,
                                chain.source_slew * 1e9, kChainEndCell, kChainEndInput, kChainEndOutput,
                                driver_axes.where.str()));

    // stages and their loads
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage& stage = chain.stages[k];
        const std::string where = fmt::format("{}: stage {}", context, k + 1);
        const KitCell& cell = kit_cell(corner, stage.cell);
        if (!listed(cell.outputs, stage.output))
            throw Error(where + ": " + stage.output + " is not an output of " + stage.cell);
        check_levels(cell, stage.cell, stage.input, stage.sides, chain.ports.at(stage.cell),
                     {stage.input, stage.output}, where);
        resolved.positive.push_back(follows(cell, stage.cell, stage.input, stage.output, stage.sides, where));
        const KitAxes& axes = arc_axes(cell, stage.cell, stage.input, stage.output, where);

        if (stage.net.top_load_index && axes.loads.empty())
            throw Error(where + ": the kit arc of " + stage.cell + " at " + axes.where.str() + " has no load index");

        Load load;
        load.net_capacitance =
            stage.net.top_load_index ? *std::max_element(axes.loads.begin(), axes.loads.end()) : stage.net.capacitance;
        if (k + 1 < chain.stages.size())
            load.pins.push_back(chain.stages[k + 1].cell + "/" + chain.stages[k + 1].input);
        else
            load.pins.push_back(std::string(kChainEndCell) + "/" + kChainEndInput);
        for (size_t m = 0; m < stage.fanout.size(); ++m) {
            const Fanout& fanout = stage.fanout[m];
            check_levels(kit_cell(corner, fanout.cell), fanout.cell, fanout.pin, fanout.sides,
                         chain.ports.at(fanout.cell), {fanout.pin}, fmt::format("{}: fanout {}", where, m + 1));
            load.pins.push_back(fanout.cell + "/" + fanout.pin);
        }
        resolved.loads.push_back(load);
    }
    return resolved;
}

}  // namespace

std::vector<Load> stage_loads(const Chain& chain, const ChainCorner& corner) { return resolve(chain, corner).loads; }

namespace {

// ---------------------------------------------------------------------------
// one transient through both source edges
// ---------------------------------------------------------------------------

struct Window {
    double step = 0.0;
    double length[2] = {0, 0};  // from the start of each source edge
};

// one stage under one source edge, absolute times in seconds
struct Measured {
    double input_arrival = 0;
    double output_arrival = 0;
    double input_slew = 0;   // threshold to threshold, before the derate
    double output_slew = 0;
    double input_final = 0;
    double output_final = 0;
};

struct Pass {
    std::vector<std::array<Measured, 2>> stages;  // [stage][source edge]
    double path[2] = {0, 0};
    double edge_start[2] = {0, 0};
    std::string trouble;  // a missing value or an unsettled node
};

std::string number(double value) { return fmt::format("{:.6e}", value); }

const char* edge_word(bool rises) { return rises ? "rise" : "fall"; }

class ChainRun {
public:
    ChainRun(const Chain& chain, const ChainCorner& corner, const Resolved& resolved, spice::Simulator& session)
        : chain_(chain), corner_(corner), resolved_(resolved), session_(session)
    {
        // node j rises under the rising source when this holds
        rising_.push_back(resolved.driver_positive);
        for (bool positive : resolved.positive)
            rising_.push_back(positive ? rising_.back() : !rising_.back());
    }

    Pass run(const Window& window, int number);
    std::vector<std::array<NetSamples, 2>> capture(const Pass& pass, const Window& window, int number);
    bool node_rises(size_t node, int source_edge) const { return rising_[node] == (source_edge == 0); }

private:
    const Chain& chain_;
    const ChainCorner& corner_;
    const Resolved& resolved_;
    spice::Simulator& session_;
    std::vector<bool> rising_;

    std::vector<double> line(const std::vector<std::string>& lines, const std::string& marker,
                             const std::string& tag, size_t count, Pass& pass) const;
};

std::vector<double> ChainRun::line(const std::vector<std::string>& lines, const std::string& marker,
                                   const std::string& tag, size_t count, Pass& pass) const
{
    std::vector<double> values = spice::result_values(lines, marker, tag);
    if (values.size() != count) {
        if (pass.trouble.empty())
            pass.trouble = fmt::format("{}: {} values on the result line, {} expected (a measurement failed)", tag,
                                       values.size(), count);
        return {};
    }
    characterise::check_conditions(values[count - 2], values[count - 1], corner_.setup.conditions, tag);
    return values;
}

Pass ChainRun::run(const Window& window, int number_of_pass)
{
    const Conditions& conditions = corner_.setup.conditions;
    const spice::Thresholds& t = corner_.setup.thresholds;
    const double vdd = conditions.vdd;
    const double ramp = characterise::ramp_time(chain_.source_slew, t);
    const double step = window.step;

    Pass pass;
    pass.edge_start[0] = kStart;
    pass.edge_start[1] = kStart + window.length[0];
    const double stop = pass.edge_start[1] + window.length[1];
    const double ends[2] = {pass.edge_start[1], stop - 0.5 * step};

    auto delay_level = [&](bool rises, bool input) {
        return (input ? (rises ? t.input_rise : t.input_fall) : (rises ? t.output_rise : t.output_fall)) * vdd;
    };
    auto slew_from = [&](bool rises) { return (rises ? t.slew_lower_rise : t.slew_upper_fall) * vdd; };
    auto slew_to = [&](bool rises) { return (rises ? t.slew_upper_rise : t.slew_lower_fall) * vdd; };

    // The plot of the run before is dropped here, not at its end, so that
    // the final run's nets can still be read back.
    std::vector<std::string> commands = {"destroy all"};
    commands.push_back(fmt::format("alter @VIN[pwl] = [ 0 0 {} 0 {} {} {} {} {} 0 ]", number(pass.edge_start[0]),
                                   number(pass.edge_start[0] + ramp), number(vdd), number(pass.edge_start[1]),
                                   number(vdd), number(pass.edge_start[1] + ramp)));
    for (size_t k = 1; k <= chain_.stages.size(); ++k)
        commands.push_back(fmt::format("alter {} = {}", stage_net_name(k),
                                       number(resolved_.loads[k - 1].net_capacitance)));
    commands.push_back(fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)));
    commands.push_back(fmt::format("meas tran vs find v(VDD) at={}", number(pass.edge_start[0])));
    commands.push_back(fmt::format("meas tran tk find v(tk) at={}", number(pass.edge_start[0])));

    // measurements
    auto tag = [&](const std::string& what, int edge) {
        return fmt::format("{}/{}/pass{}/{}/{}", corner_.setup.name, chain_.name, number_of_pass, what,
                           edge == 0 ? "source_rise" : "source_fall");
    };
    const size_t count = chain_.stages.size();
    for (int edge = 0; edge < 2; ++edge) {
        const char suffix = edge == 0 ? 'r' : 'f';
        for (size_t k = 1; k <= count; ++k) {
            const std::string in = node(int(k) - 1), out = node(int(k));
            const bool in_rises = node_rises(k - 1, edge), out_rises = node_rises(k, edge);
            const std::string id = fmt::format("{}{}", k, suffix);
            commands.push_back(fmt::format("meas tran ta{} when v({})={} {}=1", id, in,
                                           number(delay_level(in_rises, true)), edge_word(in_rises)));
            commands.push_back(fmt::format("meas tran tb{} when v({})={} {}=1", id, out,
                                           number(delay_level(out_rises, false)), edge_word(out_rises)));
            for (const auto& [name, net, rises] :
                 {std::tuple{"si", in, in_rises}, std::tuple{"so", out, out_rises}})
                commands.push_back(fmt::format("meas tran {}{} trig v({}) val={} {}=1 targ v({}) val={} {}=1", name,
                                               id, net, number(slew_from(rises)), edge_word(rises), net,
                                               number(slew_to(rises)), edge_word(rises)));
            commands.push_back(fmt::format("meas tran ei{} find v({}) at={}", id, in, number(ends[edge])));
            commands.push_back(fmt::format("meas tran eo{} find v({}) at={}", id, out, number(ends[edge])));
            commands.push_back(fmt::format("echo @@C {} $&ta{} $&tb{} $&si{} $&so{} $&ei{} $&eo{} $&vs $&tk",
                                           tag(fmt::format("s{}", k), edge), id, id, id, id, id, id));
        }
        const bool first_rises = node_rises(0, edge), last_rises = node_rises(count, edge);
        commands.push_back(fmt::format("meas tran p{} trig v({}) val={} {}=1 targ v({}) val={} {}=1", suffix, node(0),
                                       number(delay_level(first_rises, true)), edge_word(first_rises),
                                       node(int(count)), number(delay_level(last_rises, false)),
                                       edge_word(last_rises)));
        commands.push_back(fmt::format("echo @@K {} $&p{} $&vs $&tk", tag("path", edge), suffix));
    }

    std::vector<std::string> lines = session_.run(commands);

    // result lines
    pass.stages.resize(count);
    for (int edge = 0; edge < 2; ++edge) {
        for (size_t k = 1; k <= count; ++k) {
            std::vector<double> values = line(lines, "@@C", tag(fmt::format("s{}", k), edge), 8, pass);
            if (values.empty())
                continue;
            Measured& measured = pass.stages[k - 1][size_t(edge)];
            measured = {values[0], values[1], values[2], values[3], values[4], values[5]};
            if (!(measured.input_slew > 0) || !(measured.output_slew > 0))
                throw Error(tag(fmt::format("s{}", k), edge) + ": non-positive slew");

            // every judged node ends its edge at its rail
            const std::pair<double, bool> finals[2] = {{measured.input_final, node_rises(k - 1, edge)},
                                                       {measured.output_final, node_rises(k, edge)}};
            for (const auto& [level, rises] : finals)
                if (std::fabs(level - (rises ? vdd : 0.0)) > kSettledFraction * vdd && pass.trouble.empty())
                    pass.trouble = fmt::format("{}: a node at {} V at the end of its window",
                                               tag(fmt::format("s{}", k), edge), level);
        }
        std::vector<double> path = line(lines, "@@K", tag("path", edge), 3, pass);
        if (!path.empty())
            pass.path[edge] = path[0];
    }
    return pass;
}

// values of the one line that starts with the marker and tag, exactly
// `count` of them
std::vector<double> sample_values(const std::vector<std::string>& lines, const std::string& marker,
                                  const std::string& tag, size_t count)
{
    std::vector<double> values = spice::result_values(lines, marker, tag, "sample");
    if (values.size() != count)
        throw Error(fmt::format("{}: {} values on the sample line, {} expected", tag, values.size(), count));
    return values;
}

std::vector<std::array<NetSamples, 2>> ChainRun::capture(const Pass& pass, const Window& window, int number_of_pass)
{
    const std::string tag = fmt::format("{}/{}/pass{}/samples", corner_.setup.name, chain_.name, number_of_pass);
    const size_t count = chain_.stages.size();

    // ngspice echoes six significant digits, so a time goes out as whole
    // picoseconds and the remainder
    std::vector<std::string> lines = session_.run(
        {"let wth = floor(time * 1e12)", "let wtl = time * 1e12 - wth", "let wn = length(time)",
         "echo @@N " + tag + " $&wn"});
    const double total = sample_values(lines, "@@N", tag, 1)[0];
    if (!(total >= 2 && total == std::floor(total)))
        throw Error(fmt::format("{}: {} time points", tag, total));
    const size_t points = size_t(total);

    // vectors in slices
    std::vector<std::pair<std::string, std::string>> vectors = {{"th", "wth"}, {"tl", "wtl"}};
    for (size_t k = 1; k <= count; ++k)
        vectors.emplace_back(node(int(k)), "v(" + node(int(k)) + ")");
    std::vector<std::string> commands;
    for (size_t first = 0; first < points; first += kSamplesPerLine) {
        const size_t last = std::min(points, first + kSamplesPerLine) - 1;
        for (const auto& [label, vector] : vectors) {
            commands.push_back(fmt::format("let wc = {}[{},{}]", vector, first, last));
            commands.push_back(fmt::format("echo @@W {}/{}/{} $&wc", tag, label, first));
        }
    }
    commands.push_back("destroy all");
    lines = session_.run(commands);

    std::vector<std::vector<double>> columns(vectors.size());
    for (size_t first = 0; first < points; first += kSamplesPerLine) {
        const size_t size = std::min(points, first + kSamplesPerLine) - first;
        for (size_t v = 0; v < vectors.size(); ++v) {
            std::vector<double> values =
                sample_values(lines, "@@W", fmt::format("{}/{}/{}", tag, vectors[v].first, first), size);
            columns[v].insert(columns[v].end(), values.begin(), values.end());
        }
    }

    // times, each within one step of the one before
    std::vector<double> times(points);
    for (size_t i = 0; i < points; ++i) {
        const double whole = columns[0][i], rest = columns[1][i];
        if (whole != std::floor(whole) || rest < 0 || rest > 1)
            throw Error(fmt::format("{}: time point {} has parts {} and {} ps", tag, i + 1, whole, rest));
        times[i] = (whole + rest) * 1e-12;
        if (i == 0)
            continue;
        if (!(times[i] > times[i - 1]))
            throw Error(fmt::format("{}: time point {} at {} s does not follow {} s", tag, i + 1, times[i],
                                    times[i - 1]));
        if (times[i] - times[i - 1] > window.step * (1 + kSpacingSlack))
            throw Error(fmt::format("{}: {} s between time points {} and {}, above the step of {} s", tag,
                                    times[i] - times[i - 1], i, i + 1, window.step));
    }

    // each output net cut to each source edge's window
    const double ends[2] = {pass.edge_start[1], pass.edge_start[1] + window.length[1]};
    std::vector<std::array<NetSamples, 2>> nets(count);
    for (size_t k = 1; k <= count; ++k)
        for (int edge = 0; edge < 2; ++edge) {
            NetSamples& net = nets[k - 1][size_t(edge)];
            net.rises = node_rises(k, edge);
            for (size_t i = 0; i < points; ++i)
                if (times[i] >= pass.edge_start[edge] && times[i] <= ends[edge]) {
                    net.times.push_back(times[i] - pass.edge_start[edge]);
                    net.volts.push_back(columns[k + 1][i]);
                }
            if (net.times.size() < 2)
                throw Error(fmt::format("{}: {} has {} samples in the {} window", tag, node(int(k)),
                                        net.times.size(), edge == 0 ? "source_rise" : "source_fall"));
        }
    return nets;
}

// The step is set a little below the limit, because the edges move
// slightly with the step and the run must still hold the limit on its own
// edges.
double pass_step_limit(const Pass& pass, double source_slew)
{
    std::vector<double> edges = {source_slew}, delays;
    for (const auto& stage : pass.stages)
        for (const Measured& measured : stage) {
            edges.push_back(measured.input_slew);
            edges.push_back(measured.output_slew);
            delays.push_back(measured.output_arrival - measured.input_arrival);
        }
    return spice::step_limit(edges, delays);
}

Window window_from(const Pass& pass, double source_slew, const spice::Thresholds& thresholds)
{
    Window window;
    window.step = kStepMargin * pass_step_limit(pass, source_slew);
    const double ramp = characterise::ramp_time(source_slew, thresholds);
    for (int edge = 0; edge < 2; ++edge) {
        std::vector<std::pair<double, double>> crossings;
        for (const auto& stage : pass.stages) {
            const Measured& measured = stage[size_t(edge)];
            crossings.emplace_back(measured.input_arrival - pass.edge_start[edge], measured.input_slew);
            crossings.emplace_back(measured.output_arrival - pass.edge_start[edge], measured.output_slew);
        }
        window.length[edge] = edge_window(crossings, ramp, thresholds);
    }
    return window;
}

}  // namespace

// ---------------------------------------------------------------------------
// whole-chain run
// ---------------------------------------------------------------------------

ChainResult run_chain(const Chain& chain, const ChainCorner& corner, spice::Simulator& session)
{
    if (chain.stages.empty())
        throw Error(chain.file + ": chain " + chain.name + " has no stage");
    const Resolved resolved = resolve(chain, corner);
    const spice::Thresholds& thresholds = corner.setup.thresholds;
    const std::string context = chain.name + " at " + corner.setup.name;

    session.run(corner.setup.switch_commands);
    ChainRun runner(chain, corner, resolved, session);
    int passes = 0;

    // first short run, with the window doubled until every node settles
    const double ramp = characterise::ramp_time(chain.source_slew, thresholds);
    Window window;
    window.length[0] = window.length[1] = ramp + kFirstWindow;
    Pass pass;
    for (int attempt = 0;; ++attempt) {
        window.step = std::min(ramp / 10, window.length[0] / kFirstSteps);
        pass = runner.run(window, ++passes);
        if (pass.trouble.empty())
            break;
        if (attempt == kWindowDoublings)
            throw Error(fmt::format("{}: first run with {:.3g} ns windows: {}", context, window.length[0] * 1e9,
                                    pass.trouble));
        window.length[0] *= 2;
        window.length[1] *= 2;
    }

    // runs at the step that the chain's own edges ask for
    for (int attempt = 0;; ++attempt) {
        window = window_from(pass, chain.source_slew, thresholds);
        pass = runner.run(window, ++passes);
        if (!pass.trouble.empty())
            throw Error(context + ": " + pass.trouble);
        if (pass_step_limit(pass, chain.source_slew) >= window.step)
            break;
        if (attempt + 1 == kStepPasses)
            throw Error(fmt::format("{}: the shortest edge still asks for a step below {:.3g} ps after {} runs",
                                    context, window.step * 1e12, kStepPasses));
    }

    std::vector<std::array<NetSamples, 2>> nets = runner.capture(pass, window, passes);

    // results
    ChainResult result;
    result.chain = chain.name;
    result.corner = corner.setup.name;
    result.max_step = window.step;
    result.windows[0] = window.length[0];
    result.windows[1] = window.length[1];
    result.passes = passes;
    const double derate = thresholds.slew_derate;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage& stage = chain.stages[k];
        StageResult stage_result;
        stage_result.cell = stage.cell;
        stage_result.input = stage.input;
        stage_result.output = stage.output;
        stage_result.inverting = !resolved.positive[k];
        stage_result.load = resolved.loads[k];
        for (int edge = 0; edge < 2; ++edge) {
            const Measured& measured = pass.stages[k][size_t(edge)];
            StageEdge timing;
            timing.source_edge = edge;
            timing.input_rises = runner.node_rises(k, edge);
            timing.output_rises = runner.node_rises(k + 1, edge);
            timing.delay = measured.output_arrival - measured.input_arrival;
            timing.input_slew = measured.input_slew / derate;
            timing.output_slew = measured.output_slew / derate;
            timing.input_arrival = measured.input_arrival - pass.edge_start[edge];
            timing.output_arrival = measured.output_arrival - pass.edge_start[edge];
            timing.input_final = measured.input_final;
            timing.output_final = measured.output_final;
            timing.output_net = std::move(nets[k][size_t(edge)]);
            stage_result.edges[timing.input_rises ? 0 : 1] = timing;
        }
        result.stages.push_back(stage_result);
    }
    result.path_delay[0] = pass.path[0];
    result.path_delay[1] = pass.path[1];
    return result;
}

}  // namespace dapath::calibrate
