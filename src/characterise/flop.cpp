// ---------------------------------------------------------------------------
// flop.cpp  flip-flop logic, input sequences and result lines
// ---------------------------------------------------------------------------
#include "characterise/flop.hpp"
#include "characterise/spec.hpp"
#include "common/error.hpp"
#include "spice/result_line.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>
#include <set>

namespace dapath::characterise {

namespace {

constexpr double kRailFraction = 0.02;

std::string time_text(double value) { return fmt::format("{:.9e}", value); }

double value_at(const Pwl& wave, double time)
{
    if (time <= wave.front().first)
        return wave.front().second;
    if (time >= wave.back().first)
        return wave.back().second;
    for (size_t k = 1; k < wave.size(); ++k)
        if (time <= wave[k].first) {
            const auto& [t0, v0] = wave[k - 1];
            const auto& [t1, v1] = wave[k];
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0);
        }
    return wave.back().second;
}

}  // namespace

// ---------------------------------------------------------------------------
// logic
// ---------------------------------------------------------------------------

FlopLogic::FlopLogic(const FlopPins& pins) : pins_(pins)
{
    if (pins_.clock.empty() || pins_.data.empty() || pins_.q.empty())
        throw Error("flop: clock, data and Q pins are all needed");
    // The clear sets the start state; without one the operating point of a
    // bistable cell has two solutions.
    if (pins_.clear.empty())
        throw Error("flop: a cell without a clear has no defined start state, which is not built yet");
    std::set<std::string> names = {pins_.clock, pins_.data, pins_.clear};
    if (names.size() != 3)
        throw Error("flop: clock, data and clear must be three pins");
}

std::vector<std::string> FlopLogic::inputs() const
{
    std::set<std::string> names = {pins_.clock, pins_.data, pins_.clear};
    return {names.begin(), names.end()};
}

FlopState FlopLogic::start() const
{
    FlopState state;
    for (const auto& pin : inputs())
        state.inputs[pin] = false;
    state.q = false;
    return state;
}

FlopState FlopLogic::apply(const FlopState& state, const std::string& pin, bool level) const
{
    FlopState next = state;
    auto found = next.inputs.find(pin);
    if (found == next.inputs.end())
        throw Error("flop: " + pin + " is not an input");
    bool before = found->second;
    found->second = level;
    if (!next.inputs.at(pins_.clear))
        next.q = false;
    else if (pin == pins_.clock && !before && level)
        next.q = next.inputs.at(pins_.data);
    return next;
}

bool FlopLogic::reachable(const FlopState& state) const
{
    return state.inputs.size() == inputs().size() && (state.inputs.at(pins_.clear) || !state.q);
}

std::vector<Step> FlopLogic::path(const FlopState& from, const FlopState& to) const
{
    if (!reachable(from) || !reachable(to))
        throw Error("flop: no sequence reaches " + label(to) + " from " + label(from));
    std::vector<Step> steps;
    FlopState state = from;
    auto set = [&](const std::string& pin, bool level) {
        if (state.inputs.at(pin) == level)
            return;
        steps.push_back({pin, level});
        state = apply(state, pin, level);
    };

    // stored value first: capture a one, or clear
    if (state.q != to.q) {
        if (to.q) {
            set(pins_.clear, true);
            set(pins_.data, true);
            set(pins_.clock, false);
            set(pins_.clock, true);
        } else {
            set(pins_.clear, false);
        }
    }

    // a rising clock captures the value already held
    if (state.inputs.at(pins_.clock) != to.inputs.at(pins_.clock)) {
        if (to.inputs.at(pins_.clock))
            set(pins_.data, state.q);
        set(pins_.clock, to.inputs.at(pins_.clock));
    }
    set(pins_.data, to.inputs.at(pins_.data));
    set(pins_.clear, to.inputs.at(pins_.clear));

    if (state != to)
        throw Error("flop: the sequence from " + label(from) + " ends at " + label(state) + ", not " + label(to));
    return steps;
}

std::map<std::string, bool> FlopLogic::outputs(const FlopState& state) const
{
    std::map<std::string, bool> values = {{pins_.q, state.q}};
    if (!pins_.q_n.empty())
        values[pins_.q_n] = !state.q;
    return values;
}

Assignment FlopLogic::assignment(const FlopState& state) const
{
    Assignment values(state.inputs.begin(), state.inputs.end());
    for (const auto& [pin, level] : outputs(state))
        values[pin] = level;
    return values;
}

std::string FlopLogic::label(const FlopState& state) const
{
    std::string text;
    for (const auto& [pin, level] : state.inputs)
        text += fmt::format("{}{}={}", text.empty() ? "" : ".", pin, level ? 1 : 0);
    return text + fmt::format("{}{}={}", text.empty() ? "" : ".", pins_.q, state.q ? 1 : 0);
}

std::vector<FlopState> FlopLogic::states_for(const std::string& when) const
{
    Function condition(when);
    std::vector<std::string> pins = inputs();
    std::vector<FlopState> states;
    for (size_t code = 0; code < (size_t(1) << (pins.size() + 1)); ++code) {
        FlopState state;
        for (size_t bit = 0; bit < pins.size(); ++bit)
            state.inputs[pins[bit]] = (code >> (pins.size() - bit)) & 1;
        state.q = code & 1;
        if (reachable(state) && condition.evaluate(assignment(state)))
            states.push_back(state);
    }
    return states;
}

// ---------------------------------------------------------------------------
// input sequences
// ---------------------------------------------------------------------------

Pwl turn(const Pwl& wave, const Pwl& edge, bool rising)
{
    if (wave.empty() || edge.size() < 2)
        throw Error("turn of an empty waveform or edge");
    const double start = edge.front().first;
    const double hold = value_at(wave, start);
    Pwl out;
    for (const auto& point : wave)
        if (point.first < start)
            out.push_back(point);
    out.emplace_back(start, hold);

    // follow the edge from where it passes the held level
    auto beyond = [&](double volts) { return rising ? volts > hold : volts < hold; };
    bool following = false;
    for (size_t k = 1; k < edge.size(); ++k) {
        const auto& [t0, v0] = edge[k - 1];
        const auto& [t1, v1] = edge[k];
        if (!following && beyond(v1)) {
            double crossing = beyond(v0) ? t0 : t0 + (t1 - t0) * (hold - v0) / (v1 - v0);
            if (crossing > out.back().first)
                out.emplace_back(crossing, hold);
            following = true;
        }
        if (following && t1 > out.back().first)
            out.emplace_back(t1, v1);
    }
    return out;
}

Stimulus::Stimulus(const std::map<std::string, bool>& initial, const Thresholds& thresholds, double vdd,
                   const std::optional<InputShape>& shape)
    : initial_(initial), thresholds_(thresholds), vdd_(vdd), shape_(shape)
{
    if (!(std::isfinite(vdd) && vdd > 0))
        throw Error(fmt::format("stimulus: supply {} V is not a positive number", vdd));
}

Pwl Stimulus::edge_points(const InputEdge& edge) const
{
    if (shape_)
        return shaped_edge(*shape_, edge.slew, edge.start, vdd_, edge.rising, thresholds_);
    double ramp = ramp_time(edge.slew, thresholds_);
    double from = edge.rising ? 0.0 : vdd_;
    return {{edge.start, from}, {edge.start + ramp, vdd_ - from}};
}

double Stimulus::length(double slew, bool rising) const
{
    Pwl points = edge_points({"", rising, slew, 0.0});
    return points.back().first - points.front().first;
}

double Stimulus::to_threshold(double slew, bool rising) const
{
    Pwl points = edge_points({"", rising, slew, 0.0});
    double level = (rising ? thresholds_.input_rise : thresholds_.input_fall) * vdd_;
    for (size_t k = 1; k < points.size(); ++k) {
        auto [t0, v0] = points[k - 1];
        auto [t1, v1] = points[k];
        if ((v0 - level) * (v1 - level) <= 0 && v0 != v1)
            return t0 + (t1 - t0) * (level - v0) / (v1 - v0);
    }
    throw Error("stimulus: an edge misses its input threshold");
}

void Stimulus::add(const InputEdge& edge)
{
    auto level = initial_.find(edge.pin);
    if (level == initial_.end())
        throw Error("stimulus: " + edge.pin + " has no source");
    if (!(std::isfinite(edge.slew) && edge.slew > 0) || !(std::isfinite(edge.start) && edge.start >= 0))
        throw Error(fmt::format("stimulus: edge of {} at {} s with slew {} s", edge.pin, edge.start, edge.slew));
    auto& list = edges_[edge.pin];
    bool was_high = list.empty() ? level->second : list.back().rising;
    if (edge.rising == was_high)
        throw Error(fmt::format("stimulus: {} {} twice", edge.pin, edge.rising ? "rises" : "falls"));
    if (!list.empty() && edge.start < list.back().start)
        throw Error(fmt::format("stimulus: edges of {} out of order at {} s", edge.pin, edge.start));
    list.push_back(edge);
}

Pwl Stimulus::waveform(const std::string& pin) const
{
    auto level = initial_.find(pin);
    if (level == initial_.end())
        throw Error("stimulus: " + pin + " has no source");
    Pwl wave = {{0.0, level->second ? vdd_ : 0.0}};
    auto found = edges_.find(pin);
    if (found == edges_.end())
        return wave;
    for (const auto& edge : found->second)
        wave = turn(wave, edge_points(edge), edge.rising);
    return wave;
}

std::vector<std::string> Stimulus::commands() const
{
    std::vector<std::string> commands;
    for (const auto& [pin, level] : initial_) {
        Pwl wave = waveform(pin);
        if (wave.size() == 1)
            wave.emplace_back(1.0, wave.front().second);
        std::string text = "alter @" + side_source(pin) + "[pwl] = [";
        std::string last;
        for (const auto& [time, volts] : wave) {
            std::string stamp = time_text(time);
            if (stamp == last)
                continue;
            text += " " + stamp + " " + time_text(volts);
            last = stamp;
        }
        commands.push_back(text + " ]");
    }
    return commands;
}

std::string load_name(const std::string& pin) { return "CL_" + pin; }

// ---------------------------------------------------------------------------
// result lines
// ---------------------------------------------------------------------------

Recipe::Recipe(std::string prefix, std::string tag) : prefix_(std::move(prefix)), tag_(std::move(tag))
{
    if (tag_.find_first_of(" ,\t") != std::string::npos)
        throw Error("result tag \"" + tag_ + "\" holds a space or comma");
}

void Recipe::measure(const std::string& key, const std::string& text)
{
    if (has_optional_)
        throw Error(tag_ + ": a measurement after the optional one");
    for (const auto& entry : entries_)
        if (entry.first == key)
            throw Error(tag_ + ": measurement " + key + " twice");
    entries_.emplace_back(key, text);
}

void Recipe::optional(const std::string& key, const std::string& text)
{
    measure(key, text);
    has_optional_ = true;
}

std::vector<std::string> Recipe::commands() const
{
    std::vector<std::string> commands;
    std::string echo = "echo " + prefix_ + " " + tag_;
    for (size_t k = 0; k < entries_.size(); ++k) {
        commands.push_back(fmt::format("meas tran m{} {}", k, entries_[k].second));
        echo += fmt::format(" $&m{}", k);
    }
    commands.push_back(echo);
    return commands;
}

std::map<std::string, double> Recipe::read(const std::vector<std::string>& lines) const
{
    std::vector<double> values = spice::result_values(lines, prefix_, tag_);
    size_t expected = entries_.size();
    bool short_by_optional = has_optional_ && values.size() + 1 == expected;
    if (values.size() != expected && !short_by_optional)
        throw MeasurementFailed(fmt::format("{}: {} values on the result line, {} expected (a measurement failed)",
                                            tag_, values.size(), expected));
    std::map<std::string, double> read;
    for (size_t k = 0; k < values.size(); ++k)
        read[entries_[k].first] = values[k];
    return read;
}

std::optional<bool> rail_of(double volts, double vdd)
{
    if (std::fabs(volts) <= kRailFraction * vdd)
        return false;
    if (std::fabs(volts - vdd) <= kRailFraction * vdd)
        return true;
    return std::nullopt;
}

}  // namespace dapath::characterise
