// ---------------------------------------------------------------------------
// emulate.hpp  chain stages alone as exact tables see them
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/chain_run.hpp"
#include "characterise/shard.hpp"
#include "common/error.hpp"
#include "spice/waveform.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace dapath::calibrate {

// stage allowance, the larger of the two
constexpr double kStageFraction = 0.10;
constexpr double kStageSeconds  = 2e-12;

// ---------------------------------------------------------------------------
// pin capacitance of the library of record
// ---------------------------------------------------------------------------

// Charge over swing of one input pin, in farads
struct PinCapacitance {
    double rise = 0.0;
    double fall = 0.0;
    Location where;  // the pin group
};

using PinCaps = std::map<std::string, PinCapacitance>;  // by "cell/pin"

// lib_folder/CORNER/dapath_sg13g2_CORNER.lib
std::string record_liberty(const std::string& lib_folder, const std::string& corner);

// Reads rise_capacitance and fall_capacitance of every "cell/pin". The
// file's nominal supply and temperature must be the corner's. A missing
// file, cell, pin or attribute, a pin that is not an input and a value
// that is not a positive number are errors naming it.
PinCaps read_pin_caps(const std::string& liberty_path, const characterise::Conditions& conditions,
                      const std::vector<std::string>& pins);

// every pin that the loads of a chain run name, once each, in name order
std::vector<std::string> load_pins(const ChainResult& whole);

// ---------------------------------------------------------------------------
// stage error
// ---------------------------------------------------------------------------

// larger of 10% of the chain delay and 2 ps
double stage_allowance(double chain_delay);

struct StageError {
    double seconds = 0.0;  // emulated less chain
    double percent = 0.0;  // of the chain delay's size
    double allowance = 0.0;
    double over_allowance = 0.0;  // |seconds| / allowance
};

StageError stage_error(double emulated, double chain_delay);

// ---------------------------------------------------------------------------
// emulation
// ---------------------------------------------------------------------------

// One input edge of a stage driven alone. Edges are indexed as in
// StageResult, [0] input rising.
struct EmulatedEdge {
    bool input_rises = true;
    bool output_rises = false;
    double input_slew = 0.0;    // propagated, seconds
    double load = 0.0;          // wire and pins, farads
    double delay = 0.0;         // stage alone
    double output_slew = 0.0;
    double chain_delay = 0.0;   // stage in the whole chain
    double chain_output_slew = 0.0;
    StageError error;
};

struct EmulatedStage {
    std::string cell;
    std::string input;
    std::string output;
    EmulatedEdge edges[2];
};

struct Emulation {
    std::string chain;
    std::string corner;
    std::vector<EmulatedStage> stages;
};

// Drives every stage of the chain alone at its propagated slew into its
// lumped load, one arc deck a cell and pin pair under folders of run_dir.
// The input is the waveform stretched to that slew, or a straight ramp
// without one. The first stage takes the input slew measured in the whole
// chain, because its driver is not judged. A waveform that fails
// validate() at the corner's thresholds, a chain run that does not match
// the chain, a load pin without capacitance, and a point that fails a
// measurement, does not settle or is off the corner are errors, the last
// three naming the stage and edge.
Emulation emulate_chain(const Chain& chain, const ChainCorner& corner, const ChainResult& whole,
                        const PinCaps& pins, const std::string& run_dir,
                        const characterise::SimulatorOpener& open,
                        const std::optional<spice::Waveform>& waveform = std::nullopt);

// Stage and edge of the largest error over allowance, and of the largest
// percent by size, the first of equals.
struct WorstStage {
    size_t by_allowance = 0;
    int by_allowance_edge = 0;
    size_t by_percent = 0;
    int by_percent_edge = 0;
};

WorstStage worst_stage(const std::vector<EmulatedStage>& stages);

}  // namespace dapath::calibrate
