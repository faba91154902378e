// ---------------------------------------------------------------------------
// point.cpp  one transient point: commands and result line
// ---------------------------------------------------------------------------
#include "characterise/point.hpp"
#include "common/error.hpp"
#include "spice/result_line.hpp"

#include <cmath>
#include <fmt/format.h>
#include <sstream>

namespace dapath::characterise {

namespace {

constexpr double kStart = 10e-12;          // first edge starts after the DC point
constexpr double kSettledFraction = 0.02;  // output within 2% of its rail
constexpr size_t kValues = 16;

std::string number(double value) { return fmt::format("{:.6e}", value); }

// Shaped edges are printed to ten digits, so that the close points of a
// short edge stay apart.
std::string fine_number(double value) { return fmt::format("{:.9e}", value); }

// slew thresholds of one edge as shares of a rising swing
struct Levels {
    double lower;
    double upper;
};

Levels edge_levels(const Thresholds& thresholds, bool rising)
{
    if (rising)
        return {thresholds.slew_lower_rise, thresholds.slew_upper_rise};
    return {1.0 - thresholds.slew_upper_fall, 1.0 - thresholds.slew_lower_fall};
}

void check_shape(const InputShape& shape, const Thresholds& thresholds)
{
    if (!same_thresholds(shape.thresholds, thresholds))
        throw Error("input shape was normalised at other thresholds than the point's");
    if (!(std::isfinite(thresholds.slew_derate) && thresholds.slew_derate > 0))
        throw Error(fmt::format("slew derate {} is not a positive number", thresholds.slew_derate));

    // points
    const auto& points = shape.points;
    if (points.size() < 2)
        throw Error(fmt::format("input shape has {} points, at least 2 are needed", points.size()));
    for (size_t index = 0; index < points.size(); ++index) {
        const auto& [time, share] = points[index];
        if (!std::isfinite(time) || !std::isfinite(share))
            throw Error(fmt::format("input shape point {} is not finite", index + 1));
        if (index == 0)
            continue;
        if (!(time > points[index - 1].first))
            throw Error(fmt::format("input shape times do not rise strictly at point {}", index + 1));
        if (!(share > points[index - 1].second))
            throw Error(fmt::format("input shape shares do not rise strictly at point {}", index + 1));
    }
    if (points.front().second < 0 || points.back().second > 1)
        throw Error(fmt::format("input shape shares run from {} to {}, outside 0 to 1", points.front().second,
                                points.back().second));

    // both edges' slew thresholds inside the shape
    for (bool rising : {true, false}) {
        const Levels levels = edge_levels(thresholds, rising);
        const char* edge = rising ? "rising" : "falling";
        if (!(levels.lower > 0 && levels.lower < levels.upper && levels.upper < 1))
            throw Error(fmt::format("{} slew thresholds do not ascend inside 0 to 1", edge));
        if (!(points.front().second < levels.lower && points.back().second >= levels.upper))
            throw Error(fmt::format("input shape from share {} to {} misses the {} slew thresholds",
                                    points.front().second, points.back().second, edge));
    }
}

// share with the end points moved onto the rails
double railed_share(const std::vector<std::pair<double, double>>& points, size_t index)
{
    if (index == 0)
        return 0.0;
    if (index + 1 == points.size())
        return 1.0;
    return points[index].second;
}

double shape_time(const std::vector<std::pair<double, double>>& points, double share)
{
    for (size_t index = 1; index < points.size(); ++index) {
        const double below = railed_share(points, index - 1), above = railed_share(points, index);
        if (share == above)
            return points[index].first;
        if (share < above) {
            const double part = (share - below) / (above - below);
            return points[index - 1].first + part * (points[index].first - points[index - 1].first);
        }
    }
    throw Error(fmt::format("share {} lies outside the input shape", share));
}

// seconds of the stretched edge per unit of shape time
double edge_scale(const InputShape& shape, double slew, bool rising, const Thresholds& thresholds)
{
    check_shape(shape, thresholds);
    if (!(std::isfinite(slew) && slew > 0))
        throw Error(fmt::format("slew {} is not a positive number", slew));
    const Levels levels = edge_levels(thresholds, rising);
    const double window = shape_time(shape.points, levels.upper) - shape_time(shape.points, levels.lower);
    return slew * thresholds.slew_derate / window;
}

}  // namespace

bool same_thresholds(const Thresholds& first, const Thresholds& second)
{
    return first.input_rise == second.input_rise && first.input_fall == second.input_fall &&
           first.output_rise == second.output_rise && first.output_fall == second.output_fall &&
           first.slew_lower_rise == second.slew_lower_rise && first.slew_upper_rise == second.slew_upper_rise &&
           first.slew_lower_fall == second.slew_lower_fall && first.slew_upper_fall == second.slew_upper_fall &&
           first.slew_derate == second.slew_derate;
}

double ramp_time(double slew, const Thresholds& thresholds)
{
    double span = thresholds.slew_upper_rise - thresholds.slew_lower_rise;
    if (!(span > 0))
        throw Error("slew thresholds do not ascend");
    return slew * thresholds.slew_derate / span;
}

std::vector<std::pair<double, double>> shaped_edge(const InputShape& shape, double slew, double start, double vdd,
                                                   bool rising, const Thresholds& thresholds)
{
    const double scale = edge_scale(shape, slew, rising, thresholds);
    if (!std::isfinite(start))
        throw Error("edge start is not finite");
    if (!(std::isfinite(vdd) && vdd > 0))
        throw Error(fmt::format("supply {} V is not a positive number", vdd));

    const auto& points = shape.points;
    std::vector<std::pair<double, double>> edge;
    for (size_t index = 0; index < points.size(); ++index) {
        const double time = start + (points[index].first - points.front().first) * scale;
        const double share = railed_share(points, index);
        edge.emplace_back(time, rising ? vdd * share : vdd * (1.0 - share));
    }
    return edge;
}

double edge_time(const PointRequest& request, const Thresholds& thresholds, bool rising)
{
    if (!request.shape)
        return ramp_time(request.slew, thresholds);
    const auto& points = request.shape->points;
    const double scale = edge_scale(*request.shape, request.slew, rising, thresholds);
    return (points.back().first - points.front().first) * scale;
}

std::vector<std::string> point_commands(const PointRequest& request, const Thresholds& thresholds,
                                        const Conditions& conditions)
{
    const double vdd = conditions.vdd;
    const double ramp = ramp_time(request.slew, thresholds);
    const double rise_start = kStart;
    const double fall_start = rise_start + request.timing.settle_rise;
    const double stop = fall_start + request.timing.settle_fall;
    const double step = request.timing.max_step;

    // output edges
    const bool first_rises = request.output_rises_first;
    const char* edge_first = first_rises ? "rise" : "fall";
    const char* edge_second = first_rises ? "fall" : "rise";
    auto out_level = [&](bool rises) { return (rises ? thresholds.output_rise : thresholds.output_fall) * vdd; };
    auto slew_from = [&](bool rises) {
        return (rises ? thresholds.slew_lower_rise : thresholds.slew_upper_fall) * vdd;
    };
    auto slew_to = [&](bool rises) {
        return (rises ? thresholds.slew_upper_rise : thresholds.slew_lower_fall) * vdd;
    };

    // input edges inside their windows
    const double rise_edge = edge_time(request, thresholds, true);
    const double fall_edge = edge_time(request, thresholds, false);
    if (!(request.timing.settle_rise >= rise_edge))
        throw Error(fmt::format("{}: rising window of {} s is shorter than its input edge of {} s", request.tag,
                                fine_number(request.timing.settle_rise), fine_number(rise_edge)));
    if (!(request.timing.settle_fall >= fall_edge))
        throw Error(fmt::format("{}: falling window of {} s is shorter than its input edge of {} s", request.tag,
                                fine_number(request.timing.settle_fall), fine_number(fall_edge)));

    std::vector<std::string> commands;
    if (!request.shape) {
        commands.push_back(fmt::format("alter @VIN[pwl] = [ 0 0 {} 0 {} {} {} {} {} 0 ]", number(rise_start),
                                       number(rise_start + ramp), number(vdd), number(fall_start),
                                       number(vdd), number(fall_start + ramp)));
    } else {
        std::string text = "alter @VIN[pwl] = [ 0 0";
        for (bool rising : {true, false})
            for (const auto& [time, volts] : shaped_edge(*request.shape, request.slew,
                                                         rising ? rise_start : fall_start, vdd, rising, thresholds))
                text += " " + fine_number(time) + " " + fine_number(volts);
        commands.push_back(text + " ]");
    }
    commands.push_back(fmt::format("alter CL = {}", number(request.load)));
    commands.push_back(fmt::format("tran {} {} 0 {}", number(step), number(stop), number(step)));

    commands.push_back(fmt::format("meas tran d0 trig v(VIN_NODE) val={} rise=1 targ v(OUT_NODE) val={} {}=1",
                                   number(thresholds.input_rise * vdd), number(out_level(first_rises)),
                                   edge_first));
    commands.push_back(fmt::format("meas tran d1 trig v(VIN_NODE) val={} fall=1 targ v(OUT_NODE) val={} {}=1",
                                   number(thresholds.input_fall * vdd), number(out_level(!first_rises)),
                                   edge_second));
    commands.push_back(fmt::format("meas tran s0 trig v(OUT_NODE) val={} {}=1 targ v(OUT_NODE) val={} {}=1",
                                   number(slew_from(first_rises)), edge_first, number(slew_to(first_rises)),
                                   edge_first));
    commands.push_back(fmt::format("meas tran s1 trig v(OUT_NODE) val={} {}=1 targ v(OUT_NODE) val={} {}=1",
                                   number(slew_from(!first_rises)), edge_second,
                                   number(slew_to(!first_rises)), edge_second));
    commands.push_back(fmt::format("meas tran q0 integ i(VDD) from={} to={}", number(rise_start), number(fall_start)));
    commands.push_back(fmt::format("meas tran q1 integ i(VDD) from={} to={}", number(fall_start), number(stop)));
    commands.push_back(fmt::format("meas tran c0 integ i(VIN) from={} to={}", number(rise_start), number(fall_start)));
    commands.push_back(fmt::format("meas tran c1 integ i(VIN) from={} to={}", number(fall_start), number(stop)));
    commands.push_back(fmt::format("meas tran l0 find i(VDD) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran l1 find i(VDD) at={}", number(fall_start)));
    commands.push_back(fmt::format("meas tran vs find v(VDD) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran tk find v(tk) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran e0 find v(OUT_NODE) at={}", number(fall_start)));
    commands.push_back(fmt::format("meas tran e1 find v(OUT_NODE) at={}", number(stop - 0.5 * step)));
    commands.push_back("echo @@P " + request.tag +
                       " $&d0 $&s0 $&d1 $&s1 $&q0 $&q1 $&c0 $&c1 $&l0 $&l1 $&vs $&tk $&e0 $&e1"
                       " " + number(fall_start - rise_start) + " " + number(stop - fall_start));
    commands.push_back("destroy all");
    for (auto& command : commands) {
        for (auto at = command.find("VIN_NODE"); at != std::string::npos; at = command.find("VIN_NODE"))
            command.replace(at, 8, request.input_node);
        for (auto at = command.find("OUT_NODE"); at != std::string::npos; at = command.find("OUT_NODE"))
            command.replace(at, 8, request.output_node);
    }
    return commands;
}

void check_conditions(double supply, double temperature, const Conditions& conditions, const std::string& tag)
{
    if (std::fabs(supply - conditions.vdd) > 1e-6 * std::max(1.0, conditions.vdd))
        throw Error(fmt::format("{}: supply {} V, session is at {} V", tag, supply, conditions.vdd));
    if (std::fabs(temperature - conditions.temperature) > 1e-6 * std::max(1.0, std::fabs(conditions.temperature)))
        throw Error(fmt::format("{}: temperature {} C, session is at {} C", tag, temperature,
                                conditions.temperature));
}

PointResult read_point(const std::vector<std::string>& lines, const PointRequest& request,
                       const Thresholds& thresholds, const Conditions& conditions)
{
    std::vector<double> values = spice::result_values(lines, "@@P", request.tag);
    if (values.size() != kValues)
        throw MeasurementFailed(fmt::format("{}: {} values on the result line, {} expected (a measurement failed)",
                                request.tag, values.size(), kValues));

    PointResult result;
    result.supply = values[10];
    result.temperature = values[11];
    check_conditions(result.supply, result.temperature, conditions, request.tag);

    const double vdd = conditions.vdd;
    const double derate = thresholds.slew_derate;
    const double window[2] = {values[14], values[15]};
    result.delay[0] = values[0];
    result.slew[0] = values[1] / derate;
    result.delay[1] = values[2];
    result.slew[1] = values[3] / derate;

    // settling: the first edge ends at its final rail before the second starts
    const bool first_rises = request.output_rises_first;
    double end_first = values[12], end_second = values[13];
    double target_first = first_rises ? vdd : 0.0, target_second = first_rises ? 0.0 : vdd;
    result.settled = std::fabs(end_first - target_first) <= kSettledFraction * vdd &&
                     std::fabs(end_second - target_second) <= kSettledFraction * vdd;

    for (int edge = 0; edge < 2; ++edge) {
        double supplied = -values[4 + edge] * vdd;
        double leakage = -values[8 + edge] * vdd * window[edge];
        bool output_rises = edge == 0 ? first_rises : !first_rises;
        double load_energy = output_rises ? request.load * vdd * vdd : 0.0;
        result.internal_energy[edge] = supplied - leakage - load_energy;
        result.input_capacitance[edge] = std::fabs(values[6 + edge]) / vdd;
        result.leakage_current[edge] = -values[8 + edge];
    }
    for (int edge = 0; edge < 2; ++edge)
        if (!(result.slew[edge] > 0))
            throw Error(fmt::format("{}: non-positive slew", request.tag));
    return result;
}

}  // namespace dapath::characterise
