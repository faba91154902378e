// ---------------------------------------------------------------------------
// clock_slew.hpp  launching CLK to Q against the flop's own table
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/library.hpp"

#include <string>
#include <vector>

namespace dapath::correlate {

// bounds
constexpr double kClockToQAgreement = 0.05e-3;  // ns, OpenSTA against the table lookup
constexpr double kClockSlewEffect   = 1e-3;     // ns, lookup at the clock slew against 0 ns
constexpr double kDcalcDigit        = 1e-6;     // last digit of report_dcalc -digits 6

// One arc of report_dcalc, ns and pF. With parasitics the load is the
// effective capacitance that OpenSTA looked the delay up at.
struct DcalcArc {
    std::string from;
    std::string to;
    bool from_rise = true;
    bool to_rise = true;
    double slew = 0.0;
    double load = 0.0;
    double delay = 0.0;
};

// Every arc of a report_dcalc text. An arc without its delay table's input
// transition, load or delay, a number that does not parse, a delay table
// whose first axis is not the input transition, and a text without arcs are
// errors naming `where` and the line.
std::vector<DcalcArc> read_dcalc(const std::string& text, const std::string& where);

// The one arc with these edges
const DcalcArc& dcalc_arc(const std::vector<DcalcArc>& arcs, bool from_rise, bool to_rise,
                          const std::string& where);

struct ClockToQ {
    double delay = 0.0;          // OpenSTA
    double lookup = 0.0;         // cell_rise or cell_fall at the clock slew and the load
    double lookup_at_zero = 0.0; // the same at 0 ns
    std::vector<std::string> failures;
};

// The flop's CLK to Q as OpenSTA timed it must be its table looked up at
// the clock slew, and that slew must move the lookup by more than
// kClockSlewEffect. The flop must have exactly one edge arc from the clock
// pin to the output.
ClockToQ check_clock_to_q(const liberty::Cell& flop, const DcalcArc& arc, double clock_slew);

}  // namespace dapath::correlate
