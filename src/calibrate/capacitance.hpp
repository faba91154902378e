// ---------------------------------------------------------------------------
// capacitance.hpp  delay- and slew-equivalent pin capacitance
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/chain_run.hpp"
#include "calibrate/emulate.hpp"
#include "characterise/shard.hpp"
#include "spice/session.hpp"

#include <functional>
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace dapath::calibrate {

// reference driver, driven at an index value of its kit arc A to Y
constexpr const char* kReferenceDriver = "sg13g2_inv_1";
constexpr double      kReferenceSlew   = 0.0966e-9;

// search window and stop rule
constexpr double kSearchLow     = 0.1e-15;  // farads
constexpr double kSearchHigh    = 5.0;      // times the charge over swing
constexpr double kMatchFraction = 1e-3;
constexpr double kMatchSeconds  = 0.02e-12;
constexpr int    kSearchSteps   = 20;

enum class Definition { delay_equivalent, delay_slew_mean };

std::string definition_name(Definition definition);

// ---------------------------------------------------------------------------
// bisection
// ---------------------------------------------------------------------------

// a capacitor's delay or slew against the real pin's, from one run
struct Match {
    double value = 0.0;
    double target = 0.0;
};

// within 0.1% of the target or 0.02 ps, whichever is larger
bool matches(const Match& match);

struct Search {
    double capacitance = 0.0;  // farads
    Match match;
    int steps = 0;             // runs inside the window
};

// Both ends are measured first and must lie on either side of the target.
// A window that does not bracket it, a value that is not a number and no
// match after kSearchSteps halvings are errors, never an end of the window.
Search bisect(double low, double high, const std::function<Match(double)>& measure, const std::string& context);

// ---------------------------------------------------------------------------
// pin load session
// ---------------------------------------------------------------------------

// Driver delay and output slew, in seconds. Edges are indexed by the pin's
// input, [0] rising.
struct DriverEdge {
    double delay = 0.0;
    double slew = 0.0;
};

struct LoadRun {
    double capacitance = 0.0;
    DriverEdge pin[2];        // the driver into the real pin
    DriverEdge capacitor[2];  // its twin into CL, in the same transient
};

// kit port order of every cell
using CellPorts = std::map<std::string, std::vector<std::string>>;

// One ngspice session on pin_load.sp for one "cell/pin" at one corner. The
// cell's other inputs take the first state that lets the pin switch its
// output. The constructor switches the session to the corner and sizes the
// step and windows from coarse runs at both ends of the search window,
// 0.1 fF and five times the larger charge over swing of the record.
class PinLoad {
public:
    PinLoad(const std::string& pin, const PinCapacitance& record, const ChainCorner& corner, const CellPorts& ports,
            const std::string& run_dir, const characterise::SimulatorOpener& open);

    // A missing or failed measurement, a result line of another run or off
    // the corner, a non-positive slew and an output that does not settle are
    // errors.
    LoadRun run(double capacitance);

    const std::string& pin() const { return pin_; }
    const std::string& state() const { return state_; }
    const std::string& deck() const { return deck_; }
    const std::string& corner() const { return setup_.name; }
    const PinCapacitance& record() const { return record_; }
    double window_high(int edge) const;  // farads, [0] the pin's input rising
    int runs() const { return session_->transients(); }  // coarse runs included

private:
    std::string pin_;
    std::string cell_;
    std::string input_;
    PinCapacitance record_;
    characterise::CornerSetup setup_;
    std::string state_;
    std::string deck_;
    std::unique_ptr<spice::Simulator> session_;
    int edge_after_rise_ = 1;  // pin edge that follows the source's rising edge
    characterise::Timing timing_;

    LoadRun simulate(double capacitance, const characterise::Timing& timing, const std::string& kind);
    void size();
};

// ---------------------------------------------------------------------------
// equivalent capacitance
// ---------------------------------------------------------------------------

struct EquivalentEdge {
    DriverEdge pin;  // the real pin, in the run at 0.1 fF
    Search delay;
    Search slew;
};

struct PinEquivalence {
    std::string pin;
    std::string corner;
    std::string state;
    std::string deck;
    PinCapacitance record;
    EquivalentEdge edges[2];  // [0] the pin's input rising
    int runs = 0;             // transients of the session
};

// Four searches, delay and slew for each edge, which share the runs at the
// ends of their windows.
PinEquivalence equivalent_pin(PinLoad& load);

// Every pin, one session each in run_dir/CELL_PIN. A pin without a value of
// record is an error.
std::map<std::string, PinEquivalence> equivalent_pins(const std::vector<std::string>& pins, const PinCaps& record,
                                                      const ChainCorner& corner, const std::string& run_dir,
                                                      const characterise::SimulatorOpener& open);

// The pins' rise and fall values by the definition. Each `where` names the
// definition, the driver and its slew, the corner, the side state and the
// deck, at line 0.
PinCaps equivalent_caps(const std::map<std::string, PinEquivalence>& measured, Definition definition);

}  // namespace dapath::calibrate
