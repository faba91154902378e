// ---------------------------------------------------------------------------
// net_model.hpp  pi-segment RC trees of placed nets
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "lef/technology.hpp"
#include "spef/reader.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::paths {

constexpr double kSegmentLength = 10.0;  // um, longest pi segment

// A branch within this share of a whole number of segments takes that
// number, so the six digits of a SPEF value never add a segment to a
// branch of exactly 10 um.
constexpr double kLengthTolerance = 1e-6;

// Resistance per um of the placement wires, from which a wire's length is
// found. Metal2 and Metal3 must agree, otherwise the length of a resistor
// would depend on a layer the SPEF does not name.
double wire_ohms_per_um(const lef::Technology& technology);

// ---------------------------------------------------------------------------
// model
// ---------------------------------------------------------------------------

struct Node {
    std::string name;  // instance:pin, port, or net:index for a wire node
    bool pin = false;
    bool port = false;
    char direction = 0;  // of a pin, as *CONN gives it
    std::string cell;    // of an instance pin, when *CONN names it
};

struct Resistor {
    int from = 0;  // nearer the driver
    int to = 0;
    double ohms = 0.0;
    bool via = false;  // pin access, lumped and without capacitance
};

struct Capacitor {
    int node = 0;
    double farads = 0.0;  // to ground
};

// The run of wire between two tree nodes (driver, load pin, a node with
// more than two neighbours, a node with a via or a lumped capacitance).
struct Branch {
    int from = 0;            // nearer the driver
    int to = 0;
    std::vector<int> nodes;  // from, the joints between segments, to
    double length = 0.0;     // um
    double ohms = 0.0;
    double farads = 0.0;

    int segments() const { return static_cast<int>(nodes.size()) - 1; }
};

struct NetModel {
    std::string net;
    Location where;  // the *D_NET line
    std::vector<Node> nodes;
    std::vector<Resistor> resistors;    // vias and one a segment
    std::vector<Capacitor> capacitors;  // at most one a node
    std::vector<Branch> branches;
    std::map<std::string, int> pins;    // every pin and port of the net
    int driver = 0;
    std::vector<int> loads;             // *CONN order
    int dropped_loops = 0;              // resistors from a node to itself
    int shared_by_resistance = 0;       // wire groups of section "capacitance" below

    double total_ohms() const;
    double total_farads() const;
};

// The tree is rooted at the one driver: an instance pin of direction O or
// an input port. Every node must hang on it without a loop. Resistors from a
// node to itself are dropped and counted, and a resistor at a pin is a via.
//
// Capacitance. A placement SPEF lumps half of every wire at each of its
// ends, so the node capacitances are handed back to the wires by solving
// each group of wire-joined nodes from its leaves: a wire takes twice its
// far node's capacitance less the wires beyond. The group is then scaled to
// the sum of its nodes, which keeps the total exactly. A group where a wire
// would go negative (the nodes were not lumped that way) shares its total
// by resistance instead. Capacitance at a pin, coupling capacitance
// (grounded) and that of a node without wires stay lumped at their node.
NetModel model_net(const spef::Net& net, double ohms_per_um);

// every net of the file, in file order
std::vector<NetModel> model_nets(const spef::Spef& spef, double ohms_per_um);

// ---------------------------------------------------------------------------
// SPICE elements
// ---------------------------------------------------------------------------

// Names safe for ngspice: letters, digits and '_' are kept and every other
// character becomes '_' (_075_:A1 gives _075__A1, din[0] gives din_0_).
// ngspice folds case, so two names whose forms differ only in case clash,
// and a clash, or a form that is ground, is an error. One set of names
// serves a whole deck.
class SpiceNames {
public:
    std::string node(const std::string& name);
    std::string net(const std::string& name);

private:
    std::map<std::string, std::string> nodes_;  // name to form
    std::map<std::string, std::string> node_forms_;
    std::map<std::string, std::string> nets_;
    std::map<std::string, std::string> net_forms_;
};

struct SpiceNet {
    std::string elements;                     // R and C lines, SI values
    std::map<std::string, std::string> pins;  // SPEF pin name to deck node
};

SpiceNet spice_net(const NetModel& model, SpiceNames& names);

// ---------------------------------------------------------------------------
// SPEF
// ---------------------------------------------------------------------------

// In ns, fF, ohm and henry, with the original pin names. A net's total is
// the sum of its capacitors.
std::string spef_text(const std::vector<NetModel>& nets, const std::string& design);

}  // namespace dapath::paths
