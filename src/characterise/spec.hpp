// ---------------------------------------------------------------------------
// spec.hpp  a shard's whole input and its JSON form
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/point.hpp"

#include <map>
#include <nlohmann/json.hpp>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace dapath::characterise {

struct CornerSetup {
    std::string name;
    Conditions conditions;
    Thresholds thresholds;
    std::vector<std::string> switch_commands;  // the fixed corner switch
};

struct KitArc {
    std::string output;
    std::string when;
    std::string sdf_cond;
    std::string timing_sense;
    std::string timing_type;
    std::vector<double> index_1;  // seconds
    std::vector<double> index_2;  // farads
    std::vector<std::string> tables;  // delay and slew tables the kit gives; none: all four
};

// A kit table's name and index, in seconds and farads
struct KitTable {
    std::string name;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

// setup, hold, recovery, removal or pulse-width group
struct KitConstraint {
    std::string pin;
    std::string related;
    std::string timing_type;
    std::vector<KitTable> tables;  // rise_constraint, fall_constraint
};

// internal power of an input pin under one `when`
struct KitPinPower {
    std::string when;
    std::vector<double> index_1;  // seconds
};

// A flip-flop's pins, from the kit's ff group, and the fixed parts of its
// input sequences
struct FlopSpec {
    std::string clock;
    std::string data;
    std::string clear;
    std::string q;
    std::string q_n;
    double prepare_slew = 0.0;       // seconds, edges that only set a state
    double quiet_load = 0.0;         // farads, both outputs where no delay table is measured
    std::vector<std::string> nodes;  // internal nodes of the subcircuit, set for a held state
};

// A shard's whole input, written as shard.json in its run folder.
struct ShardSpec {
    std::string name;
    std::string kind;                       // arc, leakage, sequential, constraint, pin_power
    std::string cell;
    std::string related;                    // arc shards
    std::vector<std::string> ports;         // subcircuit port order
    std::vector<std::string> inputs;
    std::map<std::string, std::string> functions;  // output pin -> function
    std::vector<KitArc> arcs;               // kit arcs from `related`
    std::vector<std::string> leakage_when;  // leakage shards
    std::vector<CornerSetup> corners;
    unsigned seed = 1;
    int unseen_points = 5;
    int halving_every = 10;
    std::string input_run;                  // run of the input model
    std::vector<std::pair<double, double>> waveform;  // input shape; none: the two-point ramp of a straight model

    // flip-flops
    std::optional<FlopSpec> flop;
    std::vector<KitConstraint> constraints;  // constraint shards
    std::string pin;                         // pin_power shards
    std::vector<KitPinPower> pin_power;
};

nlohmann::json to_json(const ShardSpec& spec);
ShardSpec shard_from_json(const nlohmann::json& json);

// the source that holds a side input in every shard deck
std::string side_source(const std::string& pin);

}  // namespace dapath::characterise
