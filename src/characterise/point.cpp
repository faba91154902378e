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
constexpr size_t kValues = 14;

std::string number(double value) { return fmt::format("{:.6e}", value); }

// Shaped edges are printed to ten digits, so that the close points of a
// short edge stay apart.
std::string fine_number(double value) { return fmt::format("{:.9e}", value); }

}  // namespace

double edge_time(const PointRequest& request, const Thresholds& thresholds, bool rising)
{
    if (!request.shape)
        return ramp_time(request.slew, thresholds);
    return spice::shaped_edge_time(*request.shape, request.slew, rising, thresholds);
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
    commands.push_back(fmt::format("meas tran vs find v(VDD) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran tk find v(tk) at={}", number(rise_start)));
    commands.push_back(fmt::format("meas tran e0 find v(OUT_NODE) at={}", number(fall_start)));
    commands.push_back(fmt::format("meas tran e1 find v(OUT_NODE) at={}", number(stop - 0.5 * step)));
    commands.push_back("echo @@P " + request.tag +
                       " $&d0 $&s0 $&d1 $&s1 $&q0 $&q1 $&c0 $&c1 $&vs $&tk $&e0 $&e1"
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
    result.supply = values[8];
    result.temperature = values[9];
    check_conditions(result.supply, result.temperature, conditions, request.tag);

    const double vdd = conditions.vdd;
    const double derate = thresholds.slew_derate;
    const double window[2] = {values[12], values[13]};
    result.delay[0] = values[0];
    result.slew[0] = values[1] / derate;
    result.delay[1] = values[2];
    result.slew[1] = values[3] / derate;

    // settling: the first edge ends at its final rail before the second starts
    const bool first_rises = request.output_rises_first;
    double end_first = values[10], end_second = values[11];
    double target_first = first_rises ? vdd : 0.0, target_second = first_rises ? 0.0 : vdd;
    result.settled = std::fabs(end_first - target_first) <= kSettledFraction * vdd &&
                     std::fabs(end_second - target_second) <= kSettledFraction * vdd;

    // i(VDD) is negative while the supply delivers
    for (int edge = 0; edge < 2; ++edge) {
        result.input_capacitance[edge] = std::fabs(values[6 + edge]) / vdd;
        if (!request.quiet_supply) {
            result.internal_energy[edge] = std::nan("");
            continue;
        }
        double supplied = -values[4 + edge] * vdd;
        double leakage = -(*request.quiet_supply)[edge] * vdd * window[edge];
        bool output_rises = edge == 0 ? first_rises : !first_rises;
        double load_energy = output_rises ? request.load * vdd * vdd : 0.0;
        result.internal_energy[edge] = supplied - leakage - load_energy;
    }
    for (int edge = 0; edge < 2; ++edge)
        if (!(result.slew[edge] > 0))
            throw Error(fmt::format("{}: non-positive slew", request.tag));
    return result;
}

}  // namespace dapath::characterise
