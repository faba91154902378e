// ---------------------------------------------------------------------------
// chain.hpp  calibration chain descriptions
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "lef/technology.hpp"

#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace dapath::calibrate {

// VDD or VSS, the kit's supply ports
bool supply_port(const std::string& port);

// Every chain's source feeds this cell, which is not judged, and its last
// stage drives one more. Both use pin A to Y.
constexpr const char* kChainEndCell   = "sg13g2_inv_1";
constexpr const char* kChainEndInput  = "A";
constexpr const char* kChainEndOutput = "Y";

using lef::LayerCapacitance;
using lef::LefValue;
using lef::read_layer_capacitance;

// An extra input pin on a stage's output net. Its other inputs are held at
// the given levels, and its outputs are left open.
struct Fanout {
    std::string cell;
    std::string pin;
    std::map<std::string, bool> sides;
};

// Wire capacitance of a stage's output net, given in one of three ways
struct Net {
    double capacitance = 0.0;     // farads, none for a top load index
    bool top_load_index = false;  // the greatest load index of the stage's kit arc
    std::string route_layer;
    double route_um = 0.0;
    std::optional<LayerCapacitance> route;
    std::string origin;  // the value and where it came from
};

struct Stage {
    std::string cell;
    std::string input;   // pin on the path
    std::string output;
    std::map<std::string, bool> sides;
    Net net;
    std::vector<Fanout> fanout;
    Location where;
};

struct Chain {
    std::string name;
    std::string file;
    double source_slew = 0.0;  // seconds, a kit index value
    std::vector<Stage> stages;
    std::map<std::string, std::vector<std::string>> ports;  // kit port order of every cell used
};

// Unknown, missing and wrongly typed keys, empty lists, a cell that the kit
// netlist lacks and a pin that the cell lacks are errors naming key and file.
Chain read_chain(const std::string& path, const std::string& tech_lef);
Chain read_chain(const std::string& path);

// every *.toml directly in the folder, in name order
std::vector<Chain> read_chains(const std::string& folder);

}  // namespace dapath::calibrate
