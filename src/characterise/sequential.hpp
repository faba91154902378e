// ---------------------------------------------------------------------------
// sequential.hpp  flip-flop arcs, constraints, pin power and leakage
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/flop_runs.hpp"
#include "characterise/spec.hpp"
#include "spice/session.hpp"

#include <nlohmann/json.hpp>
#include <string>

namespace dapath::characterise {

// settling and search margins, seconds
constexpr double kWindowGap      = 0.5e-9;   // whole search window: edges this far apart
constexpr double kReferenceGap   = 1.5e-9;   // the push-out reference: edges this far apart
constexpr double kReferenceSettle = 3e-9;    // after the later input threshold of the reference
constexpr double kJudgeSettle    = 1e-9;     // after the later input threshold of a probe, plus 4 delays
constexpr double kPassiveSettle  = 1e-9;     // after an input edge that leaves the outputs alone

// One corner of each flop shard kind, as ArcCorner::run() gives it for a
// combinational arc shard. `point_count` counts points for the halving
// check across the session.
nlohmann::json sequential_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session,
                                 int& point_count);
nlohmann::json constraint_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);
nlohmann::json pin_power_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);
nlohmann::json flop_leakage_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);

// ---------------------------------------------------------------------------
// pieces open to the tests
// ---------------------------------------------------------------------------

// The edges, states and expectations of one constraint table
struct ConstraintCase {
    // Side states searched, each with Q as it is before the edges; a pulse
    // width takes every state in which the pulse changes Q, the others one.
    std::vector<FlopState> states;
    InputEdge first;
    InputEdge second;
    bool first_is_constrained = false;  // which edge takes index_1's slew
    int delay_from = 0;
    bool push_out = false;
};

// Q when a probe from `state` passes
bool stored_after(const FlopLogic& logic, const ConstraintCase& found, const FlopState& state);

// the largest value, the first of equals, as a constraint over side states
size_t largest(const std::vector<double>& values);

ConstraintCase constraint_case(const FlopLogic& logic, const std::string& timing_type, const std::string& pin,
                               const std::string& related, const std::string& table);

}  // namespace dapath::characterise
