// ---------------------------------------------------------------------------
// flop_power.hpp  flip-flop pin power, capacitance and leakage
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/spec.hpp"
#include "spice/session.hpp"

#include <nlohmann/json.hpp>

namespace dapath::characterise {

// settling margins, seconds
constexpr double kPassiveSettle  = 1e-9;     // after an input edge that leaves the outputs alone

// One corner of a pin power shard and of a flop leakage shard, as
// ArcCorner::run() gives it for a combinational arc shard
nlohmann::json pin_power_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);
nlohmann::json flop_leakage_corner(const ShardSpec& spec, const CornerSetup& corner, spice::Simulator& session);

}  // namespace dapath::characterise
