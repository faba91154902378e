// ---------------------------------------------------------------------------
// waveform.cpp  normalised input waveform and its committed file
// ---------------------------------------------------------------------------
#include "spice/waveform.hpp"
#include "common/config.hpp"
#include "common/error.hpp"
#include "common/files.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

namespace dapath::spice {

namespace {

constexpr size_t kLeastPoints   = 15;
constexpr double kFirstShareMax = 0.001;
constexpr double kLastShareMin  = 0.995;
constexpr double kNormalised    = 1e-9;
constexpr double kSameShare     = 1e-12;

// thresholds of one edge as shares of a rising swing
struct Levels {
    double lower;
    double upper;
    double delay;
};

Levels rising_levels(const Thresholds& thresholds)
{
    return {thresholds.slew_lower_rise, thresholds.slew_upper_rise, thresholds.input_rise};
}

Levels falling_levels(const Thresholds& thresholds)
{
    return {1.0 - thresholds.slew_upper_fall, 1.0 - thresholds.slew_lower_fall, 1.0 - thresholds.input_fall};
}

void check_levels(const Levels& levels, const char* edge)
{
    if (!(levels.lower > 0 && levels.lower < levels.upper && levels.upper < 1))
        throw Error(fmt::format("{} slew thresholds {} and {} do not lie in ascending order inside 0 to 1", edge,
                                levels.lower, levels.upper));
    if (!(levels.delay > 0 && levels.delay < 1))
        throw Error(fmt::format("{} delay threshold {} lies outside 0 to 1", edge, levels.delay));
}

void check_thresholds(const Thresholds& thresholds)
{
    check_levels(rising_levels(thresholds), "rising");
    check_levels(falling_levels(thresholds), "falling");
    if (!(std::isfinite(thresholds.slew_derate) && thresholds.slew_derate > 0))
        throw Error(fmt::format("slew derate {} is not a positive number", thresholds.slew_derate));
}

bool all_finite(const std::vector<double>& values)
{
    return std::all_of(values.begin(), values.end(), [](double value) { return std::isfinite(value); });
}

// index of the first value that does not exceed the one before it, or 0
size_t first_not_rising(const std::vector<double>& values)
{
    for (size_t index = 1; index < values.size(); ++index)
        if (!(values[index] > values[index - 1]))
            return index;
    return 0;
}

// linear interpolation of time against a rising list of shares
double interpolate(const std::vector<double>& times, const std::vector<double>& shares, double share)
{
    if (shares.empty() || share < shares.front() || share > shares.back())
        throw Error(fmt::format("share {} lies outside the waveform", share));
    const auto above = std::lower_bound(shares.begin(), shares.end(), share);
    const size_t index = size_t(above - shares.begin());
    if (*above == share)
        return times[index];
    const double part = (share - shares[index - 1]) / (shares[index] - shares[index - 1]);
    return times[index - 1] + part * (times[index] - times[index - 1]);
}

// shift and scale so that the rising delay threshold falls at 0 and the
// slew thresholds lie one unit apart
void normalise(Waveform& waveform, const Thresholds& thresholds)
{
    const Levels levels = rising_levels(thresholds);
    const double lower = interpolate(waveform.times, waveform.shares, levels.lower);
    const double upper = interpolate(waveform.times, waveform.shares, levels.upper);
    const double delay = interpolate(waveform.times, waveform.shares, levels.delay);
    const double window = upper - lower;
    if (!(window > 0))
        throw Error("waveform has no time between its slew thresholds");
    for (double& time : waveform.times)
        time = (time - delay) / window;
}

void check_same_shares(const Waveform& first, const Waveform& second)
{
    if (first.shares.size() != second.shares.size() || first.times.size() != first.shares.size() ||
        second.times.size() != second.shares.size())
        throw Error(fmt::format("waveforms of {} and {} points cannot be compared", first.shares.size(),
                                second.shares.size()));
    for (size_t index = 0; index < first.shares.size(); ++index)
        if (!(std::fabs(first.shares[index] - second.shares[index]) <= kSameShare))
            throw Error(fmt::format("waveforms differ in share {} ({} against {})", index + 1,
                                    first.shares[index], second.shares[index]));
}

// A double in shortest round-trip form. TOML reads a bare whole number as an
// integer, so one is given a decimal point.
std::string toml_number(double value)
{
    std::string text = fmt::format("{}", value);
    if (text.find_first_of(".eE") == std::string::npos)
        text += ".0";
    return text;
}

std::string toml_array(const std::vector<double>& values)
{
    std::string text = "[\n";
    for (double value : values)
        text += "    " + toml_number(value) + ",\n";
    return text + "]\n";
}

void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& path,
               const std::string& prefix)
{
    for (const auto& [key, value] : table)
        if (!allowed.count(std::string(key.str())))
            throw Error(toml_place(path, value) + ": unknown key " + prefix + std::string(key.str()));
}

std::string text_value(const toml::node& node, const std::string& name, const std::string& path)
{
    const toml::value<std::string>* text = node.as_string();
    if (!text)
        throw Error(toml_place(path, node) + ": " + name + " must be a string");
    return text->get();
}

std::vector<double> number_list(const toml::node& node, const std::string& name, const std::string& path)
{
    const toml::array* array = node.as_array();
    if (!array)
        throw Error(toml_place(path, node) + ": " + name + " must be a list of numbers");
    std::vector<double> values;
    for (const toml::node& item : *array) {
        if (const auto* real = item.as_floating_point())
            values.push_back(real->get());
        else if (const auto* whole = item.as_integer())
            values.push_back(double(whole->get()));
        else
            throw Error(toml_place(path, item) + ": " + name + " must be a list of numbers");
        if (!std::isfinite(values.back()))
            throw Error(toml_place(path, item) + ": " + name + " holds a value that is not finite");
    }
    return values;
}

}  // namespace

// ---------------------------------------------------------------------------
// checks and measures
// ---------------------------------------------------------------------------

void validate(const Waveform& waveform, const Thresholds& thresholds)
{
    check_thresholds(thresholds);
    const auto& times = waveform.times;
    const auto& shares = waveform.shares;

    // form
    if (times.size() != shares.size())
        throw Error(fmt::format("waveform has {} times and {} shares", times.size(), shares.size()));
    if (!all_finite(times) || !all_finite(shares))
        throw Error("waveform holds a value that is not finite");
    if (shares.size() < kLeastPoints)
        throw Error(fmt::format("waveform has {} points, at least {} are needed", shares.size(), kLeastPoints));
    if (size_t index = first_not_rising(shares))
        throw Error(fmt::format("waveform shares do not rise strictly at point {} ({} after {})", index + 1,
                                shares[index], shares[index - 1]));
    if (size_t index = first_not_rising(times))
        throw Error(fmt::format("waveform times do not rise strictly at point {} ({} after {})", index + 1,
                                times[index], times[index - 1]));
    if (shares.front() < 0 || shares.back() > 1)
        throw Error(fmt::format("waveform shares run from {} to {}, outside 0 to 1", shares.front(),
                                shares.back()));

    // thresholds bracketed for both edges
    for (const auto& [levels, edge] :
         {std::pair{rising_levels(thresholds), "rising"}, std::pair{falling_levels(thresholds), "falling"}}) {
        if (!(shares.front() < levels.lower))
            throw Error(fmt::format("waveform starts at share {}, not below the {} lower slew threshold {}",
                                    shares.front(), edge, levels.lower));
        if (!(shares.back() >= levels.upper))
            throw Error(fmt::format("waveform stops at share {}, below the {} upper slew threshold {}",
                                    shares.back(), edge, levels.upper));
        if (!(shares.front() <= levels.delay && shares.back() >= levels.delay))
            throw Error(fmt::format("waveform from share {} to {} misses the {} delay threshold {}",
                                    shares.front(), shares.back(), edge, levels.delay));
    }

    // ends
    if (shares.front() > kFirstShareMax)
        throw Error(fmt::format("waveform starts at share {}, above {}", shares.front(), kFirstShareMax));
    if (shares.back() < kLastShareMin)
        throw Error(fmt::format("waveform stops at share {}, below {}", shares.back(), kLastShareMin));

    // normalisation
    const Levels levels = rising_levels(thresholds);
    const double window = time_at(waveform, levels.upper) - time_at(waveform, levels.lower);
    if (!(std::fabs(window - 1.0) <= kNormalised))
        throw Error(fmt::format("waveform threshold-to-threshold time is {:.12g}, not 1", window));
    const double delay = time_at(waveform, levels.delay);
    if (!(std::fabs(delay) <= kNormalised))
        throw Error(fmt::format("waveform delay-threshold time is {:.12g}, not 0", delay));
}

double time_at(const Waveform& waveform, double share)
{
    if (waveform.times.size() != waveform.shares.size())
        throw Error("waveform times and shares differ in number");
    return interpolate(waveform.times, waveform.shares, share);
}

// ---------------------------------------------------------------------------
// construction
// ---------------------------------------------------------------------------

Waveform from_samples(const std::vector<double>& times, const std::vector<double>& voltages, double vdd,
                      bool rising, const Thresholds& thresholds, const std::vector<double>& shares)
{
    check_thresholds(thresholds);

    // input
    if (times.empty())
        throw Error("net has no samples");
    if (times.size() != voltages.size())
        throw Error(fmt::format("net has {} times and {} voltages", times.size(), voltages.size()));
    if (!all_finite(times) || !all_finite(voltages))
        throw Error("net holds a sample that is not finite");
    if (!(std::isfinite(vdd) && vdd > 0))
        throw Error(fmt::format("supply {} V is not a positive number", vdd));
    if (size_t index = first_not_rising(times))
        throw Error(fmt::format("net samples are out of time order at sample {} ({} after {})", index + 1,
                                times[index], times[index - 1]));
    if (shares.size() < kLeastPoints)
        throw Error(fmt::format("{} shares asked for, at least {} are needed", shares.size(), kLeastPoints));
    if (!all_finite(shares) || first_not_rising(shares))
        throw Error("shares asked for do not rise strictly");

    // share of the swing as its running maximum
    std::vector<double> reached(voltages.size());
    double highest = -INFINITY;
    for (size_t index = 0; index < voltages.size(); ++index) {
        const double share = rising ? voltages[index] / vdd : 1.0 - voltages[index] / vdd;
        highest = std::max(highest, share);
        reached[index] = highest;
    }

    // resample
    Waveform waveform;
    waveform.shares = shares;
    for (double share : shares) {
        const auto above = std::lower_bound(reached.begin(), reached.end(), share);
        if (above == reached.end())
            throw Error(fmt::format("net never reaches share {} (highest {})", share, reached.back()));
        if (above == reached.begin())
            throw Error(fmt::format("net starts at share {}, at or above share {}", reached.front(), share));
        const size_t index = size_t(above - reached.begin());
        const double part = (share - reached[index - 1]) / (reached[index] - reached[index - 1]);
        waveform.times.push_back(times[index - 1] + part * (times[index] - times[index - 1]));
    }

    normalise(waveform, thresholds);
    validate(waveform, thresholds);
    return waveform;
}

Waveform average(const Waveform& rise, const Waveform& fall, const Thresholds& thresholds)
{
    check_same_shares(rise, fall);
    validate(rise, thresholds);
    validate(fall, thresholds);

    Waveform mean;
    mean.shares = rise.shares;
    for (size_t index = 0; index < rise.times.size(); ++index)
        mean.times.push_back(0.5 * (rise.times[index] + fall.times[index]));
    normalise(mean, thresholds);
    validate(mean, thresholds);
    return mean;
}

Waveform average_all(const std::vector<Waveform>& waveforms, const Thresholds& thresholds)
{
    if (waveforms.empty())
        throw Error("no waveform to average");
    for (const Waveform& waveform : waveforms) {
        check_same_shares(waveforms.front(), waveform);
        validate(waveform, thresholds);
    }

    Waveform mean;
    mean.shares = waveforms.front().shares;
    mean.times.assign(mean.shares.size(), 0.0);
    for (const Waveform& waveform : waveforms)
        for (size_t index = 0; index < mean.times.size(); ++index)
            mean.times[index] += waveform.times[index] / double(waveforms.size());
    normalise(mean, thresholds);
    validate(mean, thresholds);
    return mean;
}

double largest_difference(const Waveform& first, const Waveform& second)
{
    check_same_shares(first, second);
    if (!all_finite(first.times) || !all_finite(second.times))
        throw Error("waveform holds a time that is not finite");
    double largest = 0.0;
    for (size_t index = 0; index < first.times.size(); ++index)
        largest = std::max(largest, std::fabs(first.times[index] - second.times[index]));
    return largest;
}

bool is_straight(const Waveform& waveform)
{
    const auto& times = waveform.times;
    const auto& shares = waveform.shares;
    if (times.size() != shares.size() || times.size() < 2 || !all_finite(times) || !all_finite(shares))
        throw Error("waveform cannot be judged straight: its lists are short, unequal or not finite");
    const double span = times.back() - times.front();
    const double rise = shares.back() - shares.front();
    if (!(span > 0 && rise > 0))
        throw Error("waveform cannot be judged straight: it does not rise");
    for (size_t index = 0; index < times.size(); ++index) {
        const double on_line = times.front() + (shares[index] - shares.front()) / rise * span;
        if (!(std::fabs(times[index] - on_line) <= 1e-9 * span))
            return false;
    }
    return true;
}

std::optional<InputShape> deck_shape(const Waveform& waveform, const Thresholds& thresholds)
{
    validate(waveform, thresholds);
    if (is_straight(waveform))
        return std::nullopt;
    InputShape shape;
    shape.thresholds = thresholds;
    for (size_t index = 0; index < waveform.times.size(); ++index)
        shape.points.emplace_back(waveform.times[index], waveform.shares[index]);
    return shape;
}

Waveform straight_ramp(const Thresholds& thresholds, int points)
{
    check_thresholds(thresholds);
    if (points < int(kLeastPoints))
        throw Error(fmt::format("straight ramp of {} points, at least {} are needed", points, kLeastPoints));

    Waveform ramp;
    for (int index = 0; index < points; ++index) {
        const double share = double(index) / double(points - 1);
        ramp.shares.push_back(share);
        ramp.times.push_back(share);
    }
    normalise(ramp, thresholds);
    validate(ramp, thresholds);
    return ramp;
}

std::vector<std::pair<double, double>> stretch(const Waveform& waveform, double slew, double start, double vdd,
                                               bool rising, const Thresholds& thresholds)
{
    validate(waveform, thresholds);
    if (!(std::isfinite(slew) && slew > 0))
        throw Error(fmt::format("slew {} is not a positive number", slew));
    if (!std::isfinite(start))
        throw Error("edge start is not finite");
    if (!(std::isfinite(vdd) && vdd > 0))
        throw Error(fmt::format("supply {} V is not a positive number", vdd));

    // one rule for points and calibration
    InputShape shape;
    shape.thresholds = thresholds;
    for (size_t index = 0; index < waveform.times.size(); ++index)
        shape.points.emplace_back(waveform.times[index], waveform.shares[index]);
    return shaped_edge(shape, slew, start, vdd, rising, thresholds);
}

// ---------------------------------------------------------------------------
// lib/input_model.toml
// ---------------------------------------------------------------------------

const std::vector<std::string>& capacitance_names()
{
    static const std::vector<std::string> names = {"charge_over_swing", "delay_equivalent", "delay_slew_mean"};
    return names;
}

std::string capacitance_name(Capacitance capacitance)
{
    switch (capacitance) {
    case Capacitance::charge_over_swing: return "charge_over_swing";
    case Capacitance::delay_equivalent:  return "delay_equivalent";
    case Capacitance::delay_slew_mean:   return "delay_slew_mean";
    }
    throw Error("unknown capacitance definition");
}

Capacitance capacitance_named(const std::string& name)
{
    if (name == "charge_over_swing")
        return Capacitance::charge_over_swing;
    if (name == "delay_equivalent")
        return Capacitance::delay_equivalent;
    if (name == "delay_slew_mean")
        return Capacitance::delay_slew_mean;
    throw Error(fmt::format("unknown capacitance definition \"{}\" (one of {})", name,
                            fmt::join(capacitance_names(), ", ")));
}

void write_input_model(const std::string& path, const InputModel& model, const Thresholds& thresholds)
{
    try {
        validate(model.waveform, thresholds);
    } catch (const Error& error) {
        throw Error(path + ": " + error.what());
    }
    if (model.run.empty())
        throw Error(path + ": run name is empty");
    for (char letter : model.run)
        if (letter == '"' || letter == '\\' || (unsigned char)letter < 0x20 || letter == 0x7f)
            throw Error(path + ": run name \"" + model.run + "\" holds a character that TOML must escape");

    std::string text = "# Generated by dapath calibrate. Do not edit.\n";
    text += "run         = \"" + model.run + "\"\n";
    text += "capacitance = \"" + capacitance_name(model.capacitance) + "\"\n";
    text += "\n[waveform]\n";
    text += "shares = " + toml_array(model.waveform.shares);
    text += "times = " + toml_array(model.waveform.times);
    write_file(path, text);
}

InputModel read_input_model(const std::string& path, const Thresholds& thresholds)
{
    if (!std::filesystem::is_regular_file(path))
        throw Error(path + ": input model file is missing");

    toml::table root = read_toml(path);

    // top level
    InputModel model;
    only_keys(root, {"run", "capacitance", "waveform"}, path, "");
    model.run = text_value(toml_required(root, "run", "run", path), "run", path);
    if (model.run.empty())
        throw Error(toml_place(path, *root.get("run")) + ": run is empty");
    const toml::node& capacitance = toml_required(root, "capacitance", "capacitance", path);
    try {
        model.capacitance = capacitance_named(text_value(capacitance, "capacitance", path));
    } catch (const Error& error) {
        throw Error(toml_place(path, capacitance) + ": " + error.what());
    }

    // [waveform]
    const toml::node& section = toml_required(root, "waveform", "[waveform]", path);
    const toml::table* waveform = section.as_table();
    if (!waveform)
        throw Error(toml_place(path, section) + ": waveform must be a table");
    only_keys(*waveform, {"shares", "times"}, path, "waveform.");
    model.waveform.shares =
        number_list(toml_required(*waveform, "shares", "waveform.shares", path), "waveform.shares", path);
    model.waveform.times =
        number_list(toml_required(*waveform, "times", "waveform.times", path), "waveform.times", path);
    try {
        validate(model.waveform, thresholds);
    } catch (const Error& error) {
        throw Error(toml_place(path, section) + ": " + error.what());
    }
    return model;
}

// ---------------------------------------------------------------------------
// signoff include
// ---------------------------------------------------------------------------

std::vector<std::pair<double, double>> signoff_waveform(const Waveform& waveform, const Thresholds& thresholds)
{
    validate(waveform, thresholds);
    return stretch(waveform, 1.0 / thresholds.slew_derate, 0.0, 1.0, true, thresholds);
}

std::string signoff_include(const InputModel& model, const std::string& model_path, const Thresholds& thresholds)
{
    std::string text = "# Generated by dapath calibrate from " + model_path + " (run " + model.run +
                       "). Do not edit.\n";
    text += "# The input edge of signoff's direct runs, time in units of the slew-threshold time\n";
    text += "# against share of swing.\n\n";
    text += "[models]\nwaveform = [\n";
    for (const auto& [time, share] : signoff_waveform(model.waveform, thresholds))
        text += "    [" + toml_number(time) + ", " + toml_number(share) + "],\n";
    return text + "]\n";
}

std::vector<std::pair<double, double>> read_signoff_waveform(const std::string& path)
{
    if (!std::filesystem::is_regular_file(path))
        throw Error(path + ": signoff include is missing");
    toml::table root = read_toml(path);
    only_keys(root, {"models"}, path, "");
    const toml::table* models = toml_required(root, "models", "[models]", path).as_table();
    if (!models)
        throw Error(path + ": models must be a table");
    only_keys(*models, {"waveform"}, path, "models.");
    const toml::node& list = toml_required(*models, "waveform", "models.waveform", path);
    const toml::array* pairs = list.as_array();
    if (!pairs || pairs->empty())
        throw Error(toml_place(path, list) + ": models.waveform must be a list of [time, share] pairs");

    std::vector<std::pair<double, double>> points;
    for (const toml::node& item : *pairs) {
        std::vector<double> pair = number_list(item, "models.waveform entry", path);
        if (pair.size() != 2)
            throw Error(toml_place(path, item) + ": models.waveform entry must be [time, share]");
        points.emplace_back(pair[0], pair[1]);
    }
    return points;
}

void check_include(const std::string& include_path, const std::string& model_path, const Thresholds& thresholds)
{
    const InputModel model = read_input_model(model_path, thresholds);
    const auto expected = signoff_waveform(model.waveform, thresholds);
    const auto found = read_signoff_waveform(include_path);
    if (found.size() != expected.size())
        throw Error(fmt::format("{}: {} waveform points, {} holds {}", include_path, found.size(), model_path,
                                expected.size()));
    for (size_t index = 0; index < found.size(); ++index) {
        const auto [time, share] = found[index];
        const auto [want_time, want_share] = expected[index];
        if (!(std::fabs(time - want_time) <= 1e-12 * std::max(1.0, std::fabs(want_time)) &&
              std::fabs(share - want_share) <= 1e-12))
            throw Error(fmt::format("{}: point {} is [{}, {}], {} gives [{}, {}]", include_path, index + 1, time,
                                    share, model_path, want_time, want_share));
    }
}

}  // namespace dapath::spice
