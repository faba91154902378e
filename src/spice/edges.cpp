// ---------------------------------------------------------------------------
// edges.cpp  slew thresholds, input edges and the step they ask for
// ---------------------------------------------------------------------------
#include "spice/edges.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

namespace dapath::spice {

namespace {

constexpr double kDelayFloor = 40e-12;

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

double shaped_edge_time(const InputShape& shape, double slew, bool rising, const Thresholds& thresholds)
{
    const double scale = edge_scale(shape, slew, rising, thresholds);
    return (shape.points.back().first - shape.points.front().first) * scale;
}

double step_limit(const std::vector<double>& edges, const std::vector<double>& delays)
{
    if (edges.empty() || delays.empty())
        throw Error("step limit of a run without edges or delays");
    double shortest_edge = *std::min_element(edges.begin(), edges.end());
    double shortest_delay = 1e300;
    for (double delay : delays)
        shortest_delay = std::min(shortest_delay, std::fabs(delay));
    if (!(shortest_edge > 0))
        throw Error(fmt::format("step limit: an edge of {} s", shortest_edge));
    return std::min(shortest_edge / 10, std::max(shortest_delay, kDelayFloor) / 20);
}

}  // namespace dapath::spice
