// ---------------------------------------------------------------------------
// flop_runs.hpp  flop deck, held states and transient runs
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/flop.hpp"
#include "characterise/spec.hpp"
#include "spice/session.hpp"

#include <map>
#include <optional>
#include <string>
#include <vector>

namespace dapath::characterise {

// edge placement, seconds
constexpr double kPrepareGap     = 0.5e-9;   // after an edge that only sets a state
constexpr double kFirstEdge      = 10e-12;   // first edge starts after the operating point
constexpr double kQuietMean      = 100e-12;  // leakage is the mean supply current over this before an edge

// An input edge is a ramp whose corners are ngspice breakpoints, so the step
// needs to resolve the flop's response, which the output-slew and delay
// terms bound, and only a third of each input edge. A tenth of it, as the
// combinational engine takes, held a 100 ns clear sequence at a 3.1 ps step
// (RESET_B at 18.6 ps into 0.3 pF, typ_1p20V_25C): at 10 ps its four clear
// delays moved by 0.03% and ngspice took 8.4 s against 29.7 s.
constexpr double kInputEdgeSteps = 3;

// A constraint search resolves a race between two edges to an eighth of its
// bound, a quarter of a picosecond at the 2 ps floor, which probes at a
// third of the edge did not support: a hold at typ_1p50V_25C (D
// at 0.0186 ns, CLK at 1.8852 ns) found its pass/fail edge at 3.69 ps with a
// 10.3 ps step and at 3.14 ps with half of it, and its answer's delay moved
// by 0.56% at half the step. With a sixth (5.17 ps) that delay moved by
// 0.13%, and those of a hold at fast_1p32V_m40C (D falling at 0.08082 ns,
// CLK at 0.0186 ns) and at fast_1p65V_m40C (D rising at 2.1963 ns, CLK at
// 0.0186 ns) by 0.15% and 0.09%.
constexpr double kConstraintEdgeSteps = 6;

FlopLogic flop_logic(const ShardSpec& spec);

// the flop deck of a shard, with nodesets that hold a state
std::string flop_deck(const ShardSpec& spec);

// ---------------------------------------------------------------------------
// event sequences
// ---------------------------------------------------------------------------

// A measured edge of one pin from a held state
struct Event {
    FlopState before;
    std::string pin;
    bool rising = true;
};

// every edge of `pin` that changes the stored value, in binary order of the
// states before it
std::vector<Event> switching_events(const FlopLogic& logic, const std::string& pin);

struct EventOutcome {
    std::map<std::string, double> delay;  // outputs that switch
    std::map<std::string, double> slew;
    std::map<std::string, bool> rises;
    double energy = 0.0;  // from the supply, less leakage and the CV^2 of rising outputs
    double charge = 0.0;  // drawn from the pin's source
    bool settled = false;
};

// ---------------------------------------------------------------------------
// held states
// ---------------------------------------------------------------------------

// Every measured transient starts from a held state instead of a sequence of
// edges out of the cleared flop. Each state is reached once by such a
// sequence, and its internal node voltages are clamped for the operating
// point of every later transient and let go at 1.5 ps. Nodes between
// stacked devices float in a held state and keep the charge of the last
// edges (0.79 V against 1.03 V at the operating point, typ_1p20V_25C), so
// nodesets alone moved a hold time by 10 ps. The clamps are sources and
// switches that alter sets, because parameters need a reset, which took
// 0.15 s a transient.
class HeldStates {
public:
    HeldStates(spice::Simulator& session, const FlopLogic& logic, const FlopSpec& flop, const CornerSetup& corner,
               const std::optional<InputShape>& shape);

    // internal node voltages, in the order of FlopSpec::nodes
    const std::vector<double>& nodes(const FlopState& state);

    // commands that start the next transient in `state`
    std::vector<std::string> hold(const FlopState& state);

    // Sets the nodesets of `state` for an operating point of its own, with
    // the clamps open.
    void load_nodesets(const FlopState& state);

    int reached() const { return int(nodes_.size()); }
    int holds() const { return holds_; }

private:
    spice::Simulator& session_;
    const FlopLogic& logic_;
    const FlopSpec& flop_;
    const CornerSetup& corner_;
    std::optional<InputShape> shape_;
    std::map<std::string, std::vector<double>> nodes_;
    int holds_ = 0;
};

// ---------------------------------------------------------------------------
// measured edges
// ---------------------------------------------------------------------------

struct SequenceRequest {
    std::string tag;
    std::vector<Event> events;  // each from its own held state, in its own transient
    double slew = 0.0;          // every measured edge
    double load = 0.0;          // both outputs
    double max_step = 0.0;
    std::vector<double> windows;  // from each measured edge's start to the end of its transient
};

std::vector<EventOutcome> run_sequence(spice::Simulator& session, const FlopLogic& logic, HeldStates& held,
                                       const SequenceRequest& request, const CornerSetup& corner,
                                       const std::optional<InputShape>& shape);

// ---------------------------------------------------------------------------
// constraint probes
// ---------------------------------------------------------------------------

// A constraint probe: the second edge's input crossing follows the first's
// by `offset`.
struct ProbeRequest {
    std::string tag;
    FlopState before;
    InputEdge first;   // pin, direction and slew; start is placed here
    InputEdge second;
    double offset = 0.0;
    int delay_from = 0;  // 1 or 2: the edge that Q's delay counts from, 0 for none
    double load = 0.0;
    double max_step = 0.0;
    double settle = 0.0;  // after the later edge's input threshold
};

struct ProbeResult {
    bool stored = false;          // Q at the end
    bool crosses = true;          // the delay edge reaches its input threshold
    std::optional<double> delay;  // when Q crossed after the delay edge
};

// Throws when Q starts away from the state before or ends at neither rail.
ProbeResult run_probe(spice::Simulator& session, const FlopLogic& logic, HeldStates& held, const ProbeRequest& request,
                      const CornerSetup& corner, const std::optional<InputShape>& shape);

}  // namespace dapath::characterise
