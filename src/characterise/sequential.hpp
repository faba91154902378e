// ---------------------------------------------------------------------------
// sequential.hpp  flip-flop timing arcs
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/spec.hpp"
#include "spice/session.hpp"

#include <nlohmann/json.hpp>

namespace dapath::characterise {

// One corner of a sequential arc shard, as ArcCorner::run() gives it for a
// combinational arc shard. `point_count` counts points for the halving
// check across the session.
nlohmann::json sequential_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session,
                                 int& point_count);

}  // namespace dapath::characterise
