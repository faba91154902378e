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

// settling margins, seconds
constexpr double kPassiveSettle  = 1e-9;     // after an input edge that leaves the outputs alone

// One corner of each flop shard kind, as ArcCorner::run() gives it for a
// combinational arc shard. `point_count` counts points for the halving
// check across the session.
nlohmann::json sequential_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session,
                                 int& point_count);
nlohmann::json pin_power_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);
nlohmann::json flop_leakage_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);

}  // namespace dapath::characterise
