// ---------------------------------------------------------------------------
// constraint.hpp  setup, hold, recovery, removal and pulse width
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/flop.hpp"
#include "characterise/spec.hpp"
#include "spice/session.hpp"

#include <nlohmann/json.hpp>
#include <string>
#include <vector>

namespace dapath::characterise {

// settling and search margins, seconds
constexpr double kWindowGap      = 0.5e-9;   // whole search window: edges this far apart
constexpr double kReferenceGap   = 1.5e-9;   // the push-out reference: edges this far apart
constexpr double kReferenceSettle = 3e-9;    // after the later input threshold of the reference
constexpr double kJudgeSettle    = 1e-9;     // after the later input threshold of a probe, plus 4 delays

// One corner of a constraint shard, as ArcCorner::run() gives it for a
// combinational arc shard. Each table refines its own index from the kit's
// where a cell's centre misses its corners by half the bound, and five
// unseen points judge it at 5% or 2 ps; a miss, or a table of one point,
// fails the corner.
nlohmann::json constraint_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);

// For a bench: each table of the shard's group searched at one point alone,
// (slew, related_slew), as a point of the kit's grid is searched, with
// neither refinement nor unseen points. A pulse width takes `slew` alone.
nlohmann::json constraint_at(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session, double slew,
                             double related_slew);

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
