// ---------------------------------------------------------------------------
// chain_run.hpp  calibration chains simulated whole in ngspice
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/chain.hpp"
#include "characterise/spec.hpp"
#include "common/error.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace dapath::calibrate {

// ---------------------------------------------------------------------------
// corner data from the kit Liberty
// ---------------------------------------------------------------------------

struct KitAxes {
    std::vector<double> slews;  // seconds
    std::vector<double> loads;  // farads
    Location where;
};

struct KitCell {
    std::vector<std::string> inputs;
    std::vector<std::string> outputs;
    std::map<std::string, std::string> functions;  // output pin -> function
    std::map<std::string, KitAxes> arcs;           // "A>Y", combinational arcs
};

struct ChainCorner {
    characterise::CornerSetup setup;
    std::string liberty;
    std::map<std::string, KitCell> cells;
};

// Header thresholds, supply and temperature of the corner's kit Liberty and
// the pins, functions and index axes of every cell that the chains use
ChainCorner chain_corner(const std::string& liberty_path, const std::string& corner,
                         const spice::ModelSection& section, const std::vector<Chain>& chains);
ChainCorner chain_corner(const std::string& corner, const spice::ModelSection& section,
                         const std::vector<Chain>& chains);

// ---------------------------------------------------------------------------
// whole-chain run
// ---------------------------------------------------------------------------

struct Load {
    double net_capacitance = 0.0;   // farads, wire only
    std::vector<std::string> pins;  // cell/pin, the next stage first
};

// Every check of the chain against the corner's kit Liberty, then the load
// of each stage. A top load index is the greatest load index of the stage's
// own kit arc.
std::vector<Load> stage_loads(const Chain& chain, const ChainCorner& corner);

// A net through one source edge's window, as ngspice stepped it. Times count
// from the start of the source edge.
struct NetSamples {
    std::vector<double> times;  // seconds
    std::vector<double> volts;
    bool rises = false;
};

// One input edge of a stage. Arrivals count from the start of the source
// edge that caused it, and the final levels are taken at the end of that
// edge's window.
struct StageEdge {
    bool input_rises = true;
    bool output_rises = false;
    int source_edge = 0;  // 0 under the rising source, 1 under the falling
    double delay = 0.0;
    double input_slew = 0.0;
    double output_slew = 0.0;
    double input_arrival = 0.0;
    double output_arrival = 0.0;
    double input_final = 0.0;   // volts
    double output_final = 0.0;
    NetSamples output_net;      // final run only
};

struct StageResult {
    std::string cell;
    std::string input;
    std::string output;
    bool inverting = false;
    Load load;
    StageEdge edges[2];  // [0] input rising, [1] input falling
};

struct ChainResult {
    std::string chain;
    std::string corner;
    std::vector<StageResult> stages;
    // first judged input to last output, measured apart from the stages,
    // by source edge
    double path_delay[2] = {0, 0};
    double max_step = 0.0;
    double windows[2] = {0, 0};
    int passes = 0;
};

// Window of one source edge, four full transitions after its latest
// crossing and at least five source ramps. A crossing is its time from the
// start of the edge and its slew.
double edge_window(const std::vector<std::pair<double, double>>& crossings, double ramp,
                   const characterise::Thresholds& thresholds);

// chain.sp for the chain, as written into its run folder
std::string chain_deck(const Chain& chain);

// Writes chain.sp and the kit's .spiceinit into run_dir and returns the deck
// name that a Session opens.
std::string prepare_chain_run(const std::string& run_dir, const Chain& chain);

// Switches the session to the corner and simulates the chain through one
// rising and one falling source edge, then reads back every stage's output
// net of the final run. A failed or missing measurement, a result line off
// the corner's supply or temperature, a node that does not settle and a
// sample line that is missing, short or garbled are errors.
ChainResult run_chain(const Chain& chain, const ChainCorner& corner, spice::Simulator& session);

}  // namespace dapath::calibrate
