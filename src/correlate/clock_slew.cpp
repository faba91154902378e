// ---------------------------------------------------------------------------
// clock_slew.cpp  launching CLK to Q against the flop's own table
// ---------------------------------------------------------------------------
#include "correlate/clock_slew.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"
#include "common/numbers.hpp"

#include <cmath>
#include <fmt/format.h>
#include <optional>
#include <regex>
#include <sstream>

namespace dapath::correlate {

namespace {

const char* edge_name(bool rise) { return rise ? "rise" : "fall"; }

struct Pending {
    DcalcArc arc;
    int line = 0;
    std::optional<double> slew, load, delay, ceff;
};

DcalcArc finished(const Pending& pending, const std::string& where)
{
    const std::string name = fmt::format("{}:{}: arc {} {} -> {} {}", where, pending.line, pending.arc.from,
                                         edge_name(pending.arc.from_rise), pending.arc.to,
                                         edge_name(pending.arc.to_rise));
    if (!pending.slew)
        throw Error(name + " has no input_net_transition");
    if (!pending.load)
        throw Error(name + " has no total_output_net_capacitance");
    if (!pending.delay)
        throw Error(name + " has no Delay line");
    if (pending.ceff && std::fabs(*pending.ceff - *pending.load) > kDcalcDigit)
        throw Error(fmt::format("{} was looked up at {} pF, not at its Ceff of {} pF", name, *pending.load,
                                *pending.ceff));
    DcalcArc arc = pending.arc;
    arc.slew = *pending.slew;
    arc.load = *pending.load;
    arc.delay = *pending.delay;
    return arc;
}

}  // namespace

// ---------------------------------------------------------------------------
// report_dcalc
// ---------------------------------------------------------------------------

std::vector<DcalcArc> read_dcalc(const std::string& text, const std::string& where)
{
    static const std::regex header(R"((\S+) ([\^v]) -> (\S+) ([\^v]))");
    static const std::regex pi_model(R"(Pi model .*Ceff=(\S+))");
    static const std::regex slew_line(R"(------- input_net_transition = (\S+))");
    static const std::regex load_line(R"(\|\s+total_output_net_capacitance = (\S+))");
    static const std::regex delay_line(R"(Delay = (\S+))");

    std::vector<DcalcArc> arcs;
    std::optional<Pending> pending;
    std::istringstream stream(text);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        std::smatch match;
        if (std::regex_match(line, match, header)) {
            if (pending)
                arcs.push_back(finished(*pending, where));
            pending = Pending{};
            pending->line = number;
            pending->arc.from = match[1];
            pending->arc.from_rise = match[2] == "^";
            pending->arc.to = match[3];
            pending->arc.to_rise = match[4] == "^";
            continue;
        }

        // the slew table after Delay is not read
        const bool delay_table = pending && !pending->delay;
        if (line.rfind("Delay =", 0) == 0) {
            if (!delay_table)
                throw Error(fmt::format("{}:{}: Delay line outside an arc: {}", where, number, line));
            if (!std::regex_match(line, match, delay_line))
                throw Error(fmt::format("{}:{}: unread line: {}", where, number, line));
            pending->delay = number_at(match[1], Location{where, number}, "Delay");
        } else if (!delay_table) {
            continue;
        } else if (line.rfind("Pi model", 0) == 0) {
            if (!std::regex_match(line, match, pi_model))
                throw Error(fmt::format("{}:{}: unread line: {}", where, number, line));
            pending->ceff = number_at(match[1], Location{where, number}, "Ceff");
        } else if (line.rfind("-------", 0) == 0 && !pending->slew) {
            if (!std::regex_match(line, match, slew_line))
                throw Error(fmt::format("{}:{}: the delay table's first axis is not input_net_transition: {}", where,
                                        number, line));
            pending->slew = number_at(match[1], Location{where, number}, "input_net_transition");
        } else if (line.rfind("|", 0) == 0 && line.find(" = ") != std::string::npos && !pending->load) {
            if (!std::regex_match(line, match, load_line))
                throw Error(fmt::format("{}:{}: the delay table's second axis is not total_output_net_capacitance: {}",
                                        where, number, line));
            pending->load = number_at(match[1], Location{where, number}, "total_output_net_capacitance");
        }
    }
    if (pending)
        arcs.push_back(finished(*pending, where));
    if (arcs.empty())
        throw Error(where + ": no arc in the report_dcalc text");
    return arcs;
}

const DcalcArc& dcalc_arc(const std::vector<DcalcArc>& arcs, bool from_rise, bool to_rise, const std::string& where)
{
    const DcalcArc* found = nullptr;
    int count = 0;
    for (const DcalcArc& arc : arcs)
        if (arc.from_rise == from_rise && arc.to_rise == to_rise) {
            found = &arc;
            ++count;
        }
    if (count != 1)
        throw Error(fmt::format("{}: {} arcs {} to {}, 1 expected", where, count, edge_name(from_rise),
                                edge_name(to_rise)));
    return *found;
}

// ---------------------------------------------------------------------------
// check
// ---------------------------------------------------------------------------

ClockToQ check_clock_to_q(const liberty::Cell& flop, const DcalcArc& arc, double clock_slew)
{
    const std::string what = fmt::format("{} {} {} to {} {}", flop.name, arc.from, edge_name(arc.from_rise), arc.to,
                                         edge_name(arc.to_rise));
    const std::string type = arc.from_rise ? "rising_edge" : "falling_edge";
    const liberty::Arc* timing = nullptr;
    int count = 0;
    for (const liberty::Arc& candidate : flop.arcs)
        if (candidate.related_pin == arc.from && candidate.pin == arc.to && candidate.timing_type == type) {
            timing = &candidate;
            ++count;
        }
    if (count != 1)
        throw Error(fmt::format("{}: {} {} arcs in the Liberty, 1 expected", what, count, type));
    const std::string name = arc.to_rise ? "cell_rise" : "cell_fall";
    const liberty::Table* table = timing->table(name);
    if (!table)
        throw Error(what + ": no " + name);

    ClockToQ result;
    result.delay = arc.delay;
    result.lookup = characterise::bilinear(table->index_1, table->index_2, table->values, clock_slew, arc.load);
    result.lookup_at_zero = characterise::bilinear(table->index_1, table->index_2, table->values, 0.0, arc.load);

    if (std::fabs(arc.slew - clock_slew) > kDcalcDigit)
        result.failures.push_back(fmt::format("{}: OpenSTA took a CLK slew of {:.6f} ns, the clock's is {:.6f} ns",
                                              what, arc.slew, clock_slew));
    if (std::fabs(result.delay - result.lookup) > kClockToQAgreement)
        result.failures.push_back(fmt::format("{}: OpenSTA gives {:.4f} ps, {} at {:.6f} ns and {:.6f} pF gives "
                                              "{:.4f} ps",
                                              what, result.delay * 1e3, name, clock_slew, arc.load,
                                              result.lookup * 1e3));
    if (!(std::fabs(result.lookup - result.lookup_at_zero) > kClockSlewEffect))
        result.failures.push_back(fmt::format("{}: {} moves by only {:.4f} ps between 0 and {:.6f} ns, so the check "
                                              "cannot see the clock slew",
                                              what, name, (result.lookup - result.lookup_at_zero) * 1e3, clock_slew));
    return result;
}

}  // namespace dapath::correlate
