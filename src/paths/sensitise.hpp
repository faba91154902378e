// ---------------------------------------------------------------------------
// sensitise.hpp  side-input levels for one path stage
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/function.hpp"
#include "liberty/library.hpp"

#include <string>
#include <vector>

namespace dapath::paths {

enum class Edge { rise, fall };

std::string edge_name(Edge edge);  // "rise" or "fall"

// one cell of a timed path, as the path gives it
struct Stage {
    std::string cell;
    std::string instance;
    std::string input;           // pin the path enters by
    std::string output;          // pin the path leaves by
    Edge input_edge = Edge::rise;
    Edge output_edge = Edge::rise;
    double slew = 0.0;           // ns, at the input pin
    double load = 0.0;           // pF, on the output pin

    std::string label() const;   // "u7 (sg13g2_nand2_1) A rise to Y fall"
};

enum class Choice { when_and_sense, slowest_state };

std::string choice_name(Choice choice);  // "when_and_sense" or "slowest_state"

// one side state weighed by the slowest-state rule
struct Candidate {
    characterise::Assignment side;
    std::string when;            // arc that gave the delay, empty when unconditional
    bool named = false;          // a `when` of the Liberty selects this state
    double delay = 0.0;          // ns
};

struct Sensitisation {
    characterise::Assignment side;   // level of every other input of the cell
    std::string when;                // arc used, empty when unconditional
    std::string timing_sense;        // of that arc
    std::string table;               // cell_rise or cell_fall
    double delay = 0.0;              // ns, that table at the stage's slew and load
    Choice choice = Choice::when_and_sense;
    std::vector<Candidate> compared; // slowest_state only, in ascending state order
    std::string reason;
};

// Slowest-state order: largest delay, then a state that a `when` names, then
// the first in ascending binary order of the side inputs in the cell's pin
// order (first pin most significant). A state that no conditional arc names
// takes the delay of the unconditional arc, which is the slowest of all its
// states, so such states cannot be told apart.
//
// Refused with an Error naming the stage: a cell, pin, arc or table that the
// Liberty lacks, a table whose axes are not slew by load, a library not in ns
// and pF, and an output that would not switch the way the path says.
Sensitisation sensitise(const Stage& stage, const liberty::Library& library);

}  // namespace dapath::paths
