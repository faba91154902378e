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

constexpr double kStart = 10e-12;          // each edge starts after its DC point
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

namespace {

// the input's points from the edge's start to its end
std::vector<std::pair<double, double>> input_edge(const PointRequest& request, const Thresholds& thresholds,
                                                  double vdd, bool rising)
{
    if (request.shape)
        return shaped_edge(*request.shape, request.slew, kStart, vdd, rising, thresholds);
    const double ramp = ramp_time(request.slew, thresholds);
    return {{kStart, rising ? 0.0 : vdd}, {kStart + ramp, rising ? vdd : 0.0}};
}

}  // namespace

double input_crossing(const PointRequest& request, const Thresholds& thresholds, double vdd, bool rising)
{
    const double level = (rising ? thresholds.input_rise : thresholds.input_fall) * vdd;
    const auto points = input_edge(request, thresholds, vdd, rising);
    for (size_t index = 1; index < points.size(); ++index) {
        const auto [before_time, before] = points[index - 1];
        const auto [after_time, after] = points[index];
        const bool crosses = rising ? before < level && after >= level : before > level && after <= level;
        if (crosses)
            return before_time + (level - before) / (after - before) * (after_time - before_time);
    }
    throw Error(fmt::format("{}: the input edge never crosses {} V", request.tag, level));
}

std::vector<std::string> point_commands(const PointRequest& request, const Thresholds& thresholds,
                                        const Conditions& conditions)
{
    const double vdd = conditions.vdd;
    const double step = request.timing.max_step;

    // output edges
    const bool first_rises = request.output_rises_first;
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

    // Each edge is its own transient from the operating point of the level
    // before it. The stack nodes of a held state drift for microseconds
    // (sg13g2_nor3_2 A at slow_1p08V_125C), so an edge run straight after
    // the other one would depend on the window between them.
    std::vector<std::string> commands = {"unset d0v s0v q0v c0v vsv tkv e0v"};
    for (bool rising : {true, false}) {
        const double stop = kStart + (rising ? request.timing.settle_rise : request.timing.settle_fall);
        const int edge = rising ? 0 : 1;
        const bool output_rises = rising == first_rises;
        const char* output_edge = output_rises ? "rise" : "fall";

        std::string source = fmt::format("alter @VIN[pwl] = [ 0 {}", rising ? "0" : number(vdd));
        for (const auto& [time, volts] : input_edge(request, thresholds, vdd, rising)) {
            if (request.shape)
                source += " " + fine_number(time) + " " + fine_number(volts);
            else
                source += " " + number(time) + " " + (volts == 0.0 ? std::string("0") : number(volts));
        }
        commands.push_back(source + " ]");
        if (rising)
            commands.push_back(fmt::format("alter CL = {}", number(request.load)));
        // one step past the window, so that the integrator is read at its end
        commands.push_back(fmt::format("tran {} {} 0 {}", number(step), number(stop + step), number(step)));

        commands.push_back(fmt::format("meas tran d{} trig v(VIN_NODE) val={} {}=1 targ v(OUT_NODE) val={} {}=1",
                                       edge, number((rising ? thresholds.input_rise : thresholds.input_fall) * vdd),
                                       rising ? "rise" : "fall", number(out_level(output_rises)), output_edge));
        commands.push_back(fmt::format("meas tran s{} trig v(OUT_NODE) val={} {}=1 targ v(OUT_NODE) val={} {}=1",
                                       edge, number(slew_from(output_rises)), output_edge,
                                       number(slew_to(output_rises)), output_edge));
        commands.push_back(fmt::format("meas tran a{} find v(qsup) at={}", edge, number(kStart)));
        commands.push_back(fmt::format("meas tran b{} find v(qsup) at={}", edge, number(stop)));
        commands.push_back(fmt::format("meas tran r{} integ v(qsup) from={} to={}", edge, number(kStart),
                                       number(stop)));
        commands.push_back(fmt::format("let q{0} = -({1} * (b{0} - a{0}) + r{0} / {2})", edge,
                                       number(kChargeFarads), number(kChargeOhms)));
        commands.push_back(fmt::format("meas tran c{} integ i(VIN) from={} to={}", edge, number(kStart),
                                       number(stop)));
        if (rising) {
            commands.push_back(fmt::format("meas tran vs find v(VDD) at={}", number(kStart)));
            commands.push_back(fmt::format("meas tran tk find v(tk) at={}", number(kStart)));
        }
        commands.push_back(fmt::format("meas tran e{} find v(OUT_NODE) at={}", edge, number(stop)));

        // the first transient's values are kept in variables past its plot
        if (rising)
            for (const char* name : {"d0", "s0", "q0", "c0", "vs", "tk", "e0"})
                commands.push_back(fmt::format("set {0}v = $&{0}", name));
        else
            commands.push_back("echo @@P " + request.tag +
                               " $d0v $s0v $&d1 $&s1 $q0v $&q1 $c0v $&c1 $vsv $tkv $e0v $&e1 " +
                               number(request.timing.settle_rise) + " " + number(request.timing.settle_fall));
        commands.push_back("destroy all");
    }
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

    // settling: each edge ends at its final rail
    const bool first_rises = request.output_rises_first;
    double end_first = values[10], end_second = values[11];
    double target_first = first_rises ? vdd : 0.0, target_second = first_rises ? 0.0 : vdd;
    result.settled = std::fabs(end_first - target_first) <= kSettledFraction * vdd &&
                     std::fabs(end_second - target_second) <= kSettledFraction * vdd;

    // i(VDD) is negative while the supply delivers. Each window draws the
    // quiet current of the input level before its edge until the input
    // crosses its threshold, and of the level after it from there on.
    for (int edge = 0; edge < 2; ++edge) {
        result.input_capacitance[edge] = std::fabs(values[6 + edge]) / vdd;
        if (!request.quiet_supply) {
            result.internal_energy[edge] = std::nan("");
            continue;
        }
        const bool rising = edge == 0;
        const double before = input_crossing(request, thresholds, vdd, rising) - kStart;
        if (!(before > 0 && before < window[edge]))
            throw Error(fmt::format("{}: the input crosses its threshold outside its window", request.tag));
        const double held = (*request.quiet_supply)[rising ? 0 : 1];
        const double reached = (*request.quiet_supply)[rising ? 1 : 0];
        double supplied = -values[4 + edge] * vdd;
        double leakage = -(held * before + reached * (window[edge] - before)) * vdd;
        // the load's charge from VDD, C VDD times the swing reached
        bool output_rises = edge == 0 ? first_rises : !first_rises;
        double load_energy = output_rises ? request.load * vdd * values[10 + edge] : 0.0;
        result.internal_energy[edge] = supplied - leakage - load_energy;
    }
    for (int edge = 0; edge < 2; ++edge)
        if (!(result.slew[edge] > 0))
            throw Error(fmt::format("{}: non-positive slew", request.tag));
    return result;
}

}  // namespace dapath::characterise
