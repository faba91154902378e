// ---------------------------------------------------------------------------
// net_shape.hpp  output net shapes of the calibration chains
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/chain_run.hpp"
#include "spice/edges.hpp"
#include "spice/waveform.hpp"

#include <string>
#include <vector>

namespace dapath::calibrate {

// first stage an sg13g2_inv_1 driving four sg13g2_inv_1 inputs
constexpr const char* kFanoutChain = "chain_fanout";

// shares of every net shape, 0.001 to 0.995 with the 20, 50 and 80% points
const std::vector<double>& calibration_shares();

// Normalised shape of a stage's output net under one input edge ([0] input
// rising), through from_samples().
spice::Waveform net_shape(const StageResult& stage, int edge, double vdd, const spice::Thresholds& thresholds,
                          const std::vector<double>& shares);

struct Shape {
    spice::Waveform waveform;
    double largest_difference = 0.0;  // of any contributing edge, in the waveform's time unit
    std::string widest_edge;          // the edge that differs most
    int edges = 0;
};

struct Shapes {
    std::string corner;
    Shape fanout_of_four;  // rise and fall of chain_fanout's first stage
    Shape own_nets;        // each stage's rise and fall averaged, then the stages
};

// Both candidate shapes from one result of each chain at the corner. A
// result from another corner, a chain given twice, no chain_fanout result
// or a chain_fanout whose first stage is not the fanout-of-4 inverter, and
// a net that from_samples() refuses are errors.
Shapes chain_shapes(const std::vector<ChainResult>& results, const ChainCorner& corner);

}  // namespace dapath::calibrate
