// ---------------------------------------------------------------------------
// emulate.cpp  chain stages alone as exact tables see them
// ---------------------------------------------------------------------------
#include "calibrate/emulate.hpp"
#include "characterise/point.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "liberty/library.hpp"
#include "spice/deck.hpp"
#include "spice/session.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <memory>
#include <set>

namespace dapath::calibrate {

namespace fs = std::filesystem;

using characterise::Conditions;
using characterise::InputShape;
using characterise::PointRequest;
using characterise::PointResult;
using characterise::Timing;

namespace {

constexpr double kWindowMargin = 20e-12;
constexpr double kSameCondition = 1e-6;

std::string lower(std::string text)
{
    for (char& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

const char* edge_word(bool rises) { return rises ? "rising" : "falling"; }

}  // namespace

// ---------------------------------------------------------------------------
// pin capacitance
// ---------------------------------------------------------------------------

std::string record_liberty(const std::string& lib_folder, const std::string& corner)
{
    return lib_folder + "/" + corner + "/dapath_sg13g2_" + corner + ".lib";
}

namespace {

// farads of one capacitive_load_unit, from the reader's "1,pf"
double load_unit(const liberty::Header& header)
{
    const liberty::Text& unit = header.units.at("capacitive_load_unit");
    const std::string text = lower(unit.value);
    const size_t comma = text.find(',');
    const double multiplier = std::stod(text.substr(0, comma));
    const std::string scale = text.substr(comma + 1);
    if (scale == "pf")
        return multiplier * 1e-12;
    if (scale == "ff")
        return multiplier * 1e-15;
    throw Error(unit.where.str() + ": capacitive_load_unit " + unit.value + " is neither pf nor ff");
}

const liberty::Group* pin_group(const liberty::Cell& cell, const std::string& pin)
{
    for (const liberty::Group* group : cell.group->children("pin"))
        if (std::find(group->args.begin(), group->args.end(), pin) != group->args.end())
            return group;
    return nullptr;
}

}  // namespace

PinCaps read_pin_caps(const std::string& liberty_path, const Conditions& conditions,
                      const std::vector<std::string>& pins)
{
    if (!fs::is_regular_file(liberty_path))
        throw Error(liberty_path + ": no such Liberty file for pin capacitance");

    // cells named
    std::vector<std::pair<std::string, std::string>> wanted;
    std::set<std::string> cells;
    for (const auto& name : pins) {
        const size_t slash = name.find('/');
        if (slash == std::string::npos || slash == 0 || slash + 1 == name.size() ||
            name.find('/', slash + 1) != std::string::npos)
            throw Error(fmt::format("{}: pin \"{}\" is not written as cell/pin", liberty_path, name));
        wanted.emplace_back(name.substr(0, slash), name.substr(slash + 1));
        cells.insert(wanted.back().first);
    }
    liberty::Library library = liberty::read_library(liberty_path, {cells.begin(), cells.end()});
    const liberty::Header& header = library.header;

    // The values are charge over the corner's own swing, so another
    // corner's file is refused.
    auto same = [](double value, double wanted) {
        return std::fabs(value - wanted) <= kSameCondition * std::max(1.0, std::fabs(wanted));
    };
    if (!same(header.nom_voltage.value, conditions.vdd))
        throw Error(fmt::format("{}: nom_voltage {} V, the corner is at {} V", header.nom_voltage.where.str(),
                                header.nom_voltage.value, conditions.vdd));
    if (!same(header.nom_temperature.value, conditions.temperature))
        throw Error(fmt::format("{}: nom_temperature {} C, the corner is at {} C",
                                header.nom_temperature.where.str(), header.nom_temperature.value,
                                conditions.temperature));
    const double unit = load_unit(header);

    PinCaps result;
    for (const auto& [cell_name, pin_name] : wanted) {
        const std::string name = cell_name + "/" + pin_name;
        const liberty::Cell& cell = *library.cell(cell_name);
        const liberty::Pin* pin = cell.pin(pin_name);
        const liberty::Group* group = pin_group(cell, pin_name);
        if (!pin || !group)
            throw Error(fmt::format("{}: cell {} has no pin {}", cell.where.str(), cell_name, pin_name));
        if (pin->direction != "input")
            throw Error(fmt::format("{}: {} is not an input pin", pin->where.str(), name));

        PinCapacitance capacitance;
        capacitance.where = pin->where;
        for (const auto& [attribute, slot] :
             {std::pair{"rise_capacitance", &capacitance.rise}, std::pair{"fall_capacitance", &capacitance.fall}}) {
            if (!group->attribute(attribute))
                throw Error(fmt::format("{}: {} has no {}", pin->where.str(), name, attribute));
            const double value = group->number(attribute);
            if (!(std::isfinite(value) && value > 0))
                throw Error(fmt::format("{}: {} {} is {}, not a positive number",
                                        group->attribute(attribute)->where.str(), name, attribute, value));
            *slot = value * unit;
        }
        result[name] = capacitance;
    }
    return result;
}

std::vector<std::string> load_pins(const ChainResult& whole)
{
    std::set<std::string> names;
    for (const auto& stage : whole.stages)
        names.insert(stage.load.pins.begin(), stage.load.pins.end());
    return {names.begin(), names.end()};
}

// ---------------------------------------------------------------------------
// stage error
// ---------------------------------------------------------------------------

double stage_allowance(double chain_delay) { return std::max(kStageFraction * std::fabs(chain_delay), kStageSeconds); }

StageError stage_error(double emulated, double chain_delay)
{
    if (!std::isfinite(emulated) || !std::isfinite(chain_delay))
        throw Error(fmt::format("stage error of {} s against {} s: not a number", emulated, chain_delay));
    if (chain_delay == 0)
        throw Error("stage error against a chain delay of 0 s has no percent");
    StageError error;
    error.seconds = emulated - chain_delay;
    error.percent = 100.0 * error.seconds / std::fabs(chain_delay);
    error.allowance = stage_allowance(chain_delay);
    error.over_allowance = std::fabs(error.seconds) / error.allowance;
    return error;
}

// ---------------------------------------------------------------------------
// emulation
// ---------------------------------------------------------------------------

namespace {

using characterise::arc_deck;
using characterise::side_source;

class Emulator {
public:
    Emulator(const Chain& chain, const ChainCorner& corner, const ChainResult& whole, const PinCaps& pins,
             const std::string& run_dir, const characterise::SimulatorOpener& open,
             const std::optional<spice::Waveform>& waveform)
        : chain_(chain), corner_(corner), whole_(whole), pins_(pins), run_dir_(run_dir), open_(open),
          context_(chain.name + " at " + corner.setup.name), shape_(input_shape(waveform))
    {
    }

    Emulation run();

private:
    const Chain& chain_;
    const ChainCorner& corner_;
    const ChainResult& whole_;
    const PinCaps& pins_;
    const std::string& run_dir_;
    const characterise::SimulatorOpener& open_;
    const std::string context_;
    const std::optional<InputShape> shape_;
    std::map<std::string, std::unique_ptr<spice::Simulator>> sessions_;

    std::optional<InputShape> input_shape(const std::optional<spice::Waveform>& waveform) const;
    void check_whole() const;
    spice::Simulator& session(const Stage& stage);
    double lumped_load(size_t k, bool output_rises) const;
    PointResult point(size_t k, int edge, double slew, double load);
};

std::optional<InputShape> Emulator::input_shape(const std::optional<spice::Waveform>& waveform) const
{
    if (!waveform)
        return std::nullopt;
    const spice::Thresholds& thresholds = corner_.setup.thresholds;
    try {
        spice::validate(*waveform, thresholds);
    } catch (const Error& error) {
        throw Error(context_ + ": input " + error.what());
    }
    InputShape shape;
    shape.thresholds = thresholds;
    for (size_t index = 0; index < waveform->times.size(); ++index)
        shape.points.emplace_back(waveform->times[index], waveform->shares[index]);
    return shape;
}

void Emulator::check_whole() const
{
    if (whole_.chain != chain_.name || whole_.corner != corner_.setup.name)
        throw Error(fmt::format("{}: the chain run given is of {} at {}", context_, whole_.chain, whole_.corner));
    if (chain_.stages.empty())
        throw Error(context_ + ": the chain has no stage");
    if (whole_.stages.size() != chain_.stages.size())
        throw Error(fmt::format("{}: the chain run has {} stages, the chain {}", context_, whole_.stages.size(),
                                chain_.stages.size()));
    for (size_t k = 0; k < chain_.stages.size(); ++k) {
        const Stage& stage = chain_.stages[k];
        const StageResult& measured = whole_.stages[k];
        const std::string where = fmt::format("{}: stage {}", context_, k + 1);
        if (measured.cell != stage.cell || measured.input != stage.input || measured.output != stage.output)
            throw Error(fmt::format("{}: the chain run has {} {} to {}, the chain {} {} to {}", where, measured.cell,
                                    measured.input, measured.output, stage.cell, stage.input, stage.output));
        for (int edge = 0; edge < 2; ++edge)
            if (measured.edges[edge].input_rises != (edge == 0))
                throw Error(where + ": the chain run's edges are out of order");
        if (measured.edges[0].output_rises == measured.edges[1].output_rises)
            throw Error(where + ": both input edges give the same output edge");

        auto cell = corner_.cells.find(stage.cell);
        if (cell == corner_.cells.end())
            throw Error(where + ": " + stage.cell + " was not read for this corner");
        for (const auto& pin : cell->second.inputs)
            if (pin != stage.input && !stage.sides.count(pin))
                throw Error(where + ": input " + pin + " of " + stage.cell + " has no level");
    }
}

spice::Simulator& Emulator::session(const Stage& stage)
{
    const std::string key = stage.cell + "_" + stage.input + "_" + stage.output;
    auto found = sessions_.find(key);
    if (found != sessions_.end())
        return *found->second;

    const std::string dir = run_dir_ + "/" + key;
    spice::prepare_run_dir(dir);
    write_file(dir + "/arc.sp", arc_deck(stage.cell, stage.input, stage.output, chain_.ports.at(stage.cell),
                                         corner_.cells.at(stage.cell).inputs));
    std::unique_ptr<spice::Simulator> simulator = open_(dir, "arc.sp");
    simulator->run(corner_.setup.switch_commands);
    return *sessions_.emplace(key, std::move(simulator)).first->second;
}

double Emulator::lumped_load(size_t k, bool output_rises) const
{
    const Load& load = whole_.stages[k].load;
    double total = load.net_capacitance;
    for (const auto& name : load.pins) {
        auto found = pins_.find(name);
        if (found == pins_.end())
            throw Error(fmt::format("{}: stage {}: no pin capacitance for {}", context_, k + 1, name));
        total += output_rises ? found->second.rise : found->second.fall;
    }
    return total;
}

PointResult Emulator::point(size_t k, int edge, double slew, double load)
{
    const Stage& stage = chain_.stages[k];
    const StageResult& measured = whole_.stages[k];
    const characterise::CornerSetup& setup = corner_.setup;

    PointRequest request;
    request.tag = fmt::format("{}/{}/s{}/{}/{}/input_{}/{:.6f}ps/{:.6f}fF", setup.name, chain_.name, k + 1,
                              stage.cell, stage.input, edge == 0 ? "rise" : "fall", slew * 1e12, load * 1e15);
    request.input_node = stage.input;
    request.output_node = stage.output;
    request.slew = slew;
    request.load = load;
    request.output_rises_first = measured.edges[0].output_rises;
    request.shape = shape_;

    // Step and windows come from the stage's own values in the whole chain.
    // A shaped edge outlasts the ramp of its slew, so each window starts
    // from the whole edge.
    PointResult expected;
    for (int side = 0; side < 2; ++side) {
        expected.delay[side] = measured.edges[side].delay;
        expected.slew[side] = measured.edges[side].output_slew;
    }
    const double ramp = characterise::ramp_time(slew, setup.thresholds);
    const double rise_edge = characterise::edge_time(request, setup.thresholds, true);
    const double fall_edge = characterise::edge_time(request, setup.thresholds, false);
    Timing timing;
    timing.max_step = characterise::step_for(ramp, expected);
    timing.settle_rise = rise_edge + 2.0 * (std::max(expected.delay[0], 0.0) + 4 * expected.slew[0]) + kWindowMargin;
    timing.settle_fall = fall_edge + 2.0 * (std::max(expected.delay[1], 0.0) + 4 * expected.slew[1]) + kWindowMargin;
    request.timing = timing;

    std::vector<std::string> commands;
    for (const auto& [pin, high] : stage.sides)
        commands.push_back(fmt::format("alter {} = {:.6e}", side_source(pin), high ? setup.conditions.vdd : 0.0));
    auto transient = characterise::point_commands(request, setup.thresholds, setup.conditions);
    commands.insert(commands.end(), transient.begin(), transient.end());

    const std::string where = fmt::format("{}: stage {} ({} {} to {}), input {}", context_, k + 1, stage.cell,
                                          stage.input, stage.output, edge_word(edge == 0));
    PointResult result;
    try {
        result = characterise::read_point(session(stage).run(commands), request, setup.thresholds,
                                          setup.conditions);
    } catch (const Error& error) {
        throw Error(where + ": " + error.what());
    }
    if (!result.settled)
        throw Error(where + ": " + request.tag + ": output did not settle within the window");
    return result;
}

Emulation Emulator::run()
{
    check_whole();
    Emulation emulation;
    emulation.chain = chain_.name;
    emulation.corner = corner_.setup.name;

    for (size_t k = 0; k < chain_.stages.size(); ++k) {
        const StageResult& measured = whole_.stages[k];
        EmulatedStage stage;
        stage.cell = measured.cell;
        stage.input = measured.input;
        stage.output = measured.output;

        for (int edge = 0; edge < 2; ++edge) {
            const StageEdge& chain_edge = measured.edges[edge];
            EmulatedEdge& emulated = stage.edges[edge];
            emulated.input_rises = chain_edge.input_rises;
            emulated.output_rises = chain_edge.output_rises;

            // propagated slew: the previous stage's edge that reaches this input
            if (k == 0) {
                emulated.input_slew = chain_edge.input_slew;
            } else {
                const EmulatedStage& before = emulation.stages[k - 1];
                const EmulatedEdge& feeding =
                    before.edges[0].output_rises == emulated.input_rises ? before.edges[0] : before.edges[1];
                emulated.input_slew = feeding.output_slew;
            }
            emulated.load = lumped_load(k, emulated.output_rises);

            // One point drives one slew into both of its edges, so only
            // the edge asked for is kept.
            PointResult result = point(k, edge, emulated.input_slew, emulated.load);
            emulated.delay = result.delay[edge];
            emulated.output_slew = result.slew[edge];
            emulated.chain_delay = chain_edge.delay;
            emulated.chain_output_slew = chain_edge.output_slew;
            emulated.error = stage_error(emulated.delay, emulated.chain_delay);
        }
        emulation.stages.push_back(stage);
    }
    return emulation;
}

}  // namespace

Emulation emulate_chain(const Chain& chain, const ChainCorner& corner, const ChainResult& whole, const PinCaps& pins,
                        const std::string& run_dir, const characterise::SimulatorOpener& open,
                        const std::optional<spice::Waveform>& waveform)
{
    Emulator emulator(chain, corner, whole, pins, run_dir, open, waveform);
    return emulator.run();
}

WorstStage worst_stage(const std::vector<EmulatedStage>& stages)
{
    if (stages.empty())
        throw Error("worst stage of no stages");
    WorstStage worst;
    double largest_ratio = -1, largest_percent = -1;
    for (size_t k = 0; k < stages.size(); ++k)
        for (int edge = 0; edge < 2; ++edge) {
            const StageError& error = stages[k].edges[edge].error;
            if (std::isnan(error.over_allowance) || std::isnan(error.percent))
                throw Error(fmt::format("worst stage: stage {} has an error that is not a number", k + 1));
            if (error.over_allowance > largest_ratio) {
                largest_ratio = error.over_allowance;
                worst.by_allowance = k;
                worst.by_allowance_edge = edge;
            }
            if (std::fabs(error.percent) > largest_percent) {
                largest_percent = std::fabs(error.percent);
                worst.by_percent = k;
                worst.by_percent_edge = edge;
            }
        }
    return worst;
}

}  // namespace dapath::calibrate
