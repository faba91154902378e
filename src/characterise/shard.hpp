// ---------------------------------------------------------------------------
// shard.hpp  one cell and arc group over its corners
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/point.hpp"
#include "characterise/spec.hpp"
#include "characterise/table.hpp"
#include "spice/session.hpp"

#include <functional>
#include <memory>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <vector>

namespace dapath::characterise {

// Opens the simulator of a shard on its rendered deck.
using SimulatorOpener =
    std::function<std::unique_ptr<spice::Simulator>(const std::string& run_dir, const std::string& deck_name)>;

// Writes result.json; 0 when every corner of the shard made its tables.
int run_shard(const std::string& run_dir);
int run_shard(const std::string& run_dir, const SimulatorOpener& open);

// the arc deck of one cell and pin
std::string arc_deck(const std::string& cell, const std::string& related, const std::string& output,
                     const std::vector<std::string>& ports, const std::vector<std::string>& inputs);

// Maximum timestep of a point from the ramp and the expected edges and
// delays of a point already measured
double step_for(double ramp, const PointResult& expected);

}  // namespace dapath::characterise
