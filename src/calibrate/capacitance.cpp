// ---------------------------------------------------------------------------
// capacitance.cpp  delay- and slew-equivalent pin capacitance
// ---------------------------------------------------------------------------
#include "calibrate/capacitance.hpp"
#include "characterise/function.hpp"
#include "characterise/point.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "spice/deck.hpp"
#include "spice/netlist.hpp"
#include "spice/result_line.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>

namespace dapath::calibrate {

using characterise::Thresholds;
using characterise::Timing;

namespace {

constexpr const char* kDriverInput  = "A";
constexpr const char* kDriverOutput = "Y";
constexpr const char* kDeck         = "pin_load.sp";

constexpr double kStart           = 10e-12;  // first edge starts after the DC point
constexpr double kCoarseWindow    = 4e-9;    // after the ramp
constexpr double kWindowMargin    = 20e-12;
constexpr double kSettledFraction = 0.02;
constexpr double kSameIndex       = 1e-6;    // relative, driver slew against the kit index
constexpr double kSameCapacitance = 1e-6;    // relative, echoed capacitor against the run's
constexpr size_t kValues          = 15;

double femto(double farads) { return farads * 1e15; }
double pico(double seconds) { return seconds * 1e12; }

std::string number(double value) { return fmt::format("{:.6e}", value); }
std::string fine_number(double value) { return fmt::format("{:.9e}", value); }

const char* edge_word(int edge) { return edge == 0 ? "rising" : "falling"; }

std::pair<std::string, std::string> split_pin(const std::string& name)
{
    const size_t slash = name.find('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == name.size() ||
        name.find('/', slash + 1) != std::string::npos)
        throw Error(fmt::format("pin \"{}\" is not written as cell/pin", name));
    return {name.substr(0, slash), name.substr(slash + 1)};
}

const KitCell& kit_cell(const ChainCorner& corner, const std::string& name, const std::string& context)
{
    auto found = corner.cells.find(name);
    if (found == corner.cells.end())
        throw Error(fmt::format("{}: {} was not read for {}", context, name, corner.setup.name));
    return found->second;
}

bool listed(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

// Ports not in `nets` get open nodes of their own and must be outputs.
std::string instance(const std::string& name, const std::string& cell, const std::vector<std::string>& ports,
                     const std::map<std::string, std::string>& nets, const KitCell& kit,
                     const std::string& context)
{
    for (const auto& port : ports)
        if (port != "VDD" && port != "VSS" && !nets.count(port) && !listed(kit.outputs, port))
            throw Error(fmt::format("{}: port {} of {} is neither connected nor a kit output", context, port, cell));
    return spice::instance_line(name, cell, ports, nets, name);
}

}  // namespace

std::string definition_name(Definition definition)
{
    return definition == Definition::delay_equivalent ? "delay-equivalent" : "mean of delay- and slew-equivalent";
}

// ---------------------------------------------------------------------------
// bisection
// ---------------------------------------------------------------------------

bool matches(const Match& match)
{
    return std::fabs(match.value - match.target) <= std::max(kMatchFraction * std::fabs(match.target), kMatchSeconds);
}

Search bisect(double low, double high, const std::function<Match(double)>& measure, const std::string& context)
{
    if (!(std::isfinite(low) && std::isfinite(high) && low < high))
        throw Error(fmt::format("{}: search window {:.6g} to {:.6g} fF is empty", context, femto(low), femto(high)));

    auto checked = [&](double capacitance) {
        Match match = measure(capacitance);
        if (!std::isfinite(match.value) || !std::isfinite(match.target))
            throw Error(fmt::format("{}: at {:.6f} fF the capacitor gives {} s against {} s", context,
                                    femto(capacitance), match.value, match.target));
        return match;
    };

    // both ends first
    const Match at_low = checked(low), at_high = checked(high);
    double below = at_low.value - at_low.target;
    if (below * (at_high.value - at_high.target) > 0)
        throw Error(fmt::format("{}: {:.6g} to {:.6g} fF does not bracket the real pin's {:.4f} ps, the capacitor "
                                "gives {:.4f} ps at {:.6g} fF and {:.4f} ps at {:.6g} fF",
                                context, femto(low), femto(high), pico(at_low.target), pico(at_low.value),
                                femto(low), pico(at_high.value), femto(high)));

    Match last;
    for (int step = 1; step <= kSearchSteps; ++step) {
        const double middle = 0.5 * (low + high);
        last = checked(middle);
        if (matches(last))
            return {middle, last, step};
        const double difference = last.value - last.target;
        if (difference * below > 0) {
            low = middle;
            below = difference;
        } else {
            high = middle;
        }
    }
    throw Error(fmt::format("{}: no match within {}% or {} ps after {} steps, the window is now {:.6g} to {:.6g} fF "
                            "and its last run gave {:.4f} ps against {:.4f} ps",
                            context, 100 * kMatchFraction, pico(kMatchSeconds), kSearchSteps, femto(low),
                            femto(high), pico(last.value), pico(last.target)));
}

// ---------------------------------------------------------------------------
// pin load session
// ---------------------------------------------------------------------------

PinLoad::PinLoad(const std::string& pin, const PinCapacitance& record, const ChainCorner& corner,
                 const CellPorts& ports, const std::string& run_dir, const characterise::SimulatorOpener& open)
    : pin_(pin), record_(record), setup_(corner.setup)
{
    std::tie(cell_, input_) = split_pin(pin);
    const std::string context = fmt::format("{} at {}", pin, setup_.name);

    // reference driver
    const KitCell& driver = kit_cell(corner, kReferenceDriver, context);
    auto arc = driver.arcs.find(std::string(kDriverInput) + ">" + kDriverOutput);
    if (arc == driver.arcs.end())
        throw Error(fmt::format("{}: {} has no kit arc from {} to {}", context, kReferenceDriver, kDriverInput,
                                kDriverOutput));
    const std::vector<double>& slews = arc->second.slews;
    if (std::none_of(slews.begin(), slews.end(),
                     [](double slew) { return std::fabs(slew - kReferenceSlew) <= kSameIndex * kReferenceSlew; }))
        throw Error(fmt::format("{}: driver slew {:g} ns is not an index value of {} ({})", context,
                                kReferenceSlew * 1e9, kReferenceDriver, arc->second.where.str()));
    auto driver_function = driver.functions.find(kDriverOutput);
    if (driver_function == driver.functions.end())
        throw Error(fmt::format("{}: {} {} has no function", context, kReferenceDriver, kDriverOutput));
    const characterise::Function function(driver_function->second);
    const bool high = function.evaluate({{kDriverInput, true}});
    if (high == function.evaluate({{kDriverInput, false}}))
        throw Error(fmt::format("{}: {} does not switch {} of {}", context, kDriverInput, kDriverOutput,
                                kReferenceDriver));
    edge_after_rise_ = high ? 0 : 1;

    // the pin's cell and side state
    const KitCell& cell = kit_cell(corner, cell_, context);
    if (!listed(cell.inputs, input_))
        throw Error(fmt::format("{}: {} is not an input of {}", context, input_, cell_));
    if (cell.functions.size() != 1)
        throw Error(fmt::format("{}: {} has {} output functions, one is needed", context, cell_,
                                cell.functions.size()));
    const auto states = characterise::sensitising_states(characterise::Function(cell.functions.begin()->second),
                                                         cell.inputs, input_);
    if (states.empty())
        throw Error(fmt::format("{}: {} never switches {} of {}", context, input_, cell.functions.begin()->first,
                                cell_));
    const characterise::SideState& state = states.front();
    state_ = state.label();

    // window ends from the record
    for (int edge = 0; edge < 2; ++edge) {
        const double value = edge == 0 ? record_.rise : record_.fall;
        if (!(std::isfinite(value) && kSearchHigh * value > kSearchLow))
            throw Error(fmt::format("{}: {} charge over swing of {:.4g} F leaves no search window above {:g} fF",
                                    context, edge == 0 ? "rise" : "fall", value, femto(kSearchLow)));
    }

    // deck
    auto port_list = [&](const std::string& name) -> const std::vector<std::string>& {
        auto found = ports.find(name);
        if (found == ports.end())
            throw Error(fmt::format("{}: the kit netlist has no {}", context, name));
        return found->second;
    };
    std::map<std::string, std::string> load_nets = {{input_, "pin"}};
    for (const auto& [side, level] : state.side)
        load_nets[side] = level ? "VDD" : "0";
    const std::string text = spice::render_deck(
        kDeck, {{"CELL", cell_},
                {"PIN", input_},
                {"DRIVER", kReferenceDriver},
                {"STATE", state_},
                {"PIN_DRIVER", instance("XPIN", kReferenceDriver, port_list(kReferenceDriver),
                                        {{kDriverInput, "src"}, {kDriverOutput, "pin"}}, driver, context)},
                {"LOAD", instance("XLOAD", cell_, port_list(cell_), load_nets, cell, context)},
                {"CAPACITOR_DRIVER", instance("XCAP", kReferenceDriver, port_list(kReferenceDriver),
                                              {{kDriverInput, "src"}, {kDriverOutput, "cap"}}, driver, context)}});

    spice::prepare_run_dir(run_dir);
    deck_ = run_dir + "/" + kDeck;
    write_file(deck_, text);
    session_ = open(run_dir, kDeck);
    session_->run(setup_.switch_commands);
    size();
}

double PinLoad::window_high(int edge) const
{
    if (edge != 0 && edge != 1)
        throw Error(fmt::format("{}: no pin edge {}", pin_, edge));
    return kSearchHigh * (edge == 0 ? record_.rise : record_.fall);
}

LoadRun PinLoad::run(double capacitance) { return simulate(capacitance, timing_, ""); }

LoadRun PinLoad::simulate(double capacitance, const Timing& timing, const std::string& kind)
{
    if (!(std::isfinite(capacitance) && capacitance > 0))
        throw Error(fmt::format("{} at {}: capacitor of {} F", pin_, setup_.name, capacitance));
    const spice::Thresholds& thresholds = setup_.thresholds;
    const double vdd = setup_.conditions.vdd;
    const double ramp = characterise::ramp_time(kReferenceSlew, thresholds);
    const double rise_start = kStart;
    const double fall_start = rise_start + timing.settle_rise;
    const double stop = fall_start + timing.settle_fall;
    const double step = timing.max_step;
    const std::string tag = fmt::format("{}/{}/{}/{:.6f}fF{}", setup_.name, cell_, input_, femto(capacitance),
                                        kind.empty() ? "" : "/" + kind);

    // source and capacitor
    std::vector<std::string> commands = {
        fmt::format("alter @VIN[pwl] = [ 0 0 {} 0 {} {} {} {} {} 0 ]", number(rise_start),
                    number(rise_start + ramp), number(vdd), number(fall_start), number(vdd),
                    number(fall_start + ramp)),
        fmt::format("alter CL = {}", fine_number(capacitance)),
        fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)),
    };

    // delay and slew of both drivers, by the pin's input edge
    std::string values;
    for (const char* node : {"pin", "cap"})
        for (int edge = 0; edge < 2; ++edge) {
            const bool source_rises = edge == edge_after_rise_;
            const bool output_rises = edge == 0;
            const char* source_word = source_rises ? "rise" : "fall";
            const char* output_word = output_rises ? "rise" : "fall";
            const double input_level = (source_rises ? thresholds.input_rise : thresholds.input_fall) * vdd;
            const double output_level = (output_rises ? thresholds.output_rise : thresholds.output_fall) * vdd;
            const double from = (output_rises ? thresholds.slew_lower_rise : thresholds.slew_upper_fall) * vdd;
            const double to = (output_rises ? thresholds.slew_upper_rise : thresholds.slew_lower_fall) * vdd;
            const std::string name = fmt::format("{}{}", node[0], edge);
            commands.push_back(fmt::format("meas tran {}d trig v(src) val={} {}=1 targ v({}) val={} {}=1", name,
                                           number(input_level), source_word, node, number(output_level),
                                           output_word));
            commands.push_back(fmt::format("meas tran {}s trig v({}) val={} {}=1 targ v({}) val={} {}=1", name, node,
                                           number(from), output_word, node, number(to), output_word));
            values += fmt::format(" $&{}d $&{}s", name, name);
        }

    // conditions and settling
    commands.push_back(fmt::format("meas tran vs find v(VDD) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran tk find v(tk) at={}", number(rise_start)));
    for (const char* node : {"pin", "cap"}) {
        commands.push_back(fmt::format("meas tran {}e0 find v({}) at={}", node[0], node, number(fall_start)));
        commands.push_back(
            fmt::format("meas tran {}e1 find v({}) at={}", node[0], node, number(stop - 0.5 * step)));
    }
    commands.push_back(fmt::format("echo @@P {}{} $&vs $&tk $&pe0 $&pe1 $&ce0 $&ce1 {}", tag, values,
                                   fine_number(capacitance)));
    commands.push_back("destroy all");

    // result line
    const std::vector<std::string> lines = session_->run(commands);
    const std::vector<double> numbers = spice::result_values(lines, "@@P", tag);
    if (numbers.size() != kValues)
        throw Error(fmt::format("{}: {} values on the result line, {} expected (a measurement failed)", tag,
                                numbers.size(), kValues));
    characterise::check_conditions(numbers[8], numbers[9], setup_.conditions, tag);
    if (std::fabs(numbers[14] - capacitance) > kSameCapacitance * capacitance)
        throw Error(fmt::format("{}: the result line is of a run at {} F", tag, numbers[14]));

    LoadRun result;
    result.capacitance = capacitance;
    for (int edge = 0; edge < 2; ++edge) {
        result.pin[edge] = {numbers[size_t(2 * edge)], numbers[size_t(2 * edge + 1)] / thresholds.slew_derate};
        result.capacitor[edge] = {numbers[size_t(4 + 2 * edge)],
                                  numbers[size_t(4 + 2 * edge + 1)] / thresholds.slew_derate};
        if (!(result.pin[edge].slew > 0) || !(result.capacitor[edge].slew > 0))
            throw Error(fmt::format("{}: non-positive slew with the pin's input {}", tag, edge_word(edge)));
    }

    // Each window must end with both drivers on the rail that its edge
    // drives to.
    const double after_rise = edge_after_rise_ == 0 ? vdd : 0.0;
    const double finals[2][2] = {{numbers[10], numbers[11]}, {numbers[12], numbers[13]}};
    for (int node = 0; node < 2; ++node)
        for (int window = 0; window < 2; ++window) {
            const double rail = window == 0 ? after_rise : vdd - after_rise;
            if (std::fabs(finals[node][window] - rail) > kSettledFraction * vdd)
                throw Error(fmt::format("{}: the {} driver ends the {} window at {:.4g} V, not within 2% of {:g} V",
                                        tag, node == 0 ? "pin's" : "capacitor's",
                                        window == 0 ? "first" : "second", finals[node][window], rail));
        }
    return result;
}

// The coarse runs give the fastest edges for the step and the slowest for
// the windows. Every later run of the session keeps them, so that the
// searches compare runs on the same settings.
void PinLoad::size()
{
    const double ramp = characterise::ramp_time(kReferenceSlew, setup_.thresholds);
    Timing coarse;
    coarse.max_step = ramp / 10;
    coarse.settle_rise = coarse.settle_fall = ramp + kCoarseWindow;
    const LoadRun ends[2] = {simulate(kSearchLow, coarse, "coarse"),
                             simulate(std::max(window_high(0), window_high(1)), coarse, "coarse")};

    characterise::PointResult fastest;
    fastest.delay[0] = fastest.delay[1] = fastest.slew[0] = fastest.slew[1] = 1e300;
    double longest[2] = {0, 0};  // by source edge, [0] rising
    for (const LoadRun& end : ends)
        for (int edge = 0; edge < 2; ++edge)
            for (const DriverEdge& driven : {end.pin[edge], end.capacitor[edge]}) {
                fastest.delay[edge] = std::min(fastest.delay[edge], std::fabs(driven.delay));
                fastest.slew[edge] = std::min(fastest.slew[edge], driven.slew);
                const int source = edge == edge_after_rise_ ? 0 : 1;
                longest[source] = std::max(longest[source], std::max(driven.delay, 0.0) + 4 * driven.slew);
            }
    timing_.max_step = characterise::step_for(ramp, fastest);
    timing_.settle_rise = ramp + 2.0 * longest[0] + kWindowMargin;
    timing_.settle_fall = ramp + 2.0 * longest[1] + kWindowMargin;
}

// ---------------------------------------------------------------------------
// equivalent capacitance
// ---------------------------------------------------------------------------

PinEquivalence equivalent_pin(PinLoad& load)
{
    std::map<double, LoadRun> runs;
    auto at = [&](double capacitance) -> const LoadRun& {
        auto found = runs.find(capacitance);
        if (found == runs.end())
            found = runs.emplace(capacitance, load.run(capacitance)).first;
        return found->second;
    };

    PinEquivalence result;
    result.pin = load.pin();
    result.corner = load.corner();
    result.state = load.state();
    result.deck = load.deck();
    result.record = load.record();
    for (int edge = 0; edge < 2; ++edge) {
        EquivalentEdge& found = result.edges[edge];
        found.pin = at(kSearchLow).pin[edge];
        const std::string context = fmt::format("{} at {}, pin input {}", load.pin(), load.corner(), edge_word(edge));
        found.delay = bisect(kSearchLow, load.window_high(edge), [&](double capacitance) {
            const LoadRun& run = at(capacitance);
            return Match{run.capacitor[edge].delay, run.pin[edge].delay};
        }, context + ", driver delay");
        found.slew = bisect(kSearchLow, load.window_high(edge), [&](double capacitance) {
            const LoadRun& run = at(capacitance);
            return Match{run.capacitor[edge].slew, run.pin[edge].slew};
        }, context + ", driver slew");
    }
    result.runs = load.runs();
    return result;
}

std::map<std::string, PinEquivalence> equivalent_pins(const std::vector<std::string>& pins, const PinCaps& record,
                                                      const ChainCorner& corner, const std::string& run_dir,
                                                      const characterise::SimulatorOpener& open)
{
    const std::set<std::string> wanted(pins.begin(), pins.end());
    for (const auto& pin : wanted) {
        split_pin(pin);
        if (!record.count(pin))
            throw Error(fmt::format("{} at {}: no pin capacitance of record", pin, corner.setup.name));
    }

    const CellPorts ports = spice::read_subckt_ports(kit::cell_netlist());
    std::map<std::string, PinEquivalence> result;
    for (const auto& pin : wanted) {
        const auto [cell, input] = split_pin(pin);
        PinLoad load(pin, record.at(pin), corner, ports, run_dir + "/" + cell + "_" + input, open);
        result.emplace(pin, equivalent_pin(load));
    }
    return result;
}

PinCaps equivalent_caps(const std::map<std::string, PinEquivalence>& measured, Definition definition)
{
    PinCaps result;
    for (const auto& [name, pin] : measured) {
        double values[2];
        for (int edge = 0; edge < 2; ++edge) {
            const double delay = pin.edges[edge].delay.capacitance;
            const double slew = pin.edges[edge].slew.capacitance;
            if (!(delay > 0 && slew > 0))
                throw Error(fmt::format("{} at {}: no equivalent capacitance for the pin's input {}", name,
                                        pin.corner, edge_word(edge)));
            values[edge] = definition == Definition::delay_equivalent ? delay : 0.5 * (delay + slew);
        }
        PinCapacitance capacitance;
        capacitance.rise = values[0];
        capacitance.fall = values[1];
        capacitance.where.file = fmt::format("{}, {} driver at {:g} ns, {}, side state {}, {}",
                                             definition_name(definition), kReferenceDriver, kReferenceSlew * 1e9,
                                             pin.corner, pin.state, pin.deck);
        result[name] = capacitance;
    }
    return result;
}

}  // namespace dapath::calibrate
