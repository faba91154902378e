// ---------------------------------------------------------------------------
// deck.hpp  transistor-level path decks
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/waveform.hpp"
#include "characterise/shard.hpp"
#include "paths/choice.hpp"
#include "paths/net_model.hpp"
#include "paths/sensitise.hpp"
#include "spice/session.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::paths {

// launching clock
constexpr double kClockSlew   = 100e-12;  // s, both clock edges and the set-up edges
constexpr double kClearEnd    = 0.1e-9;   // RESET_B rises here
constexpr double kFirstClock  = 0.9e-9;   // first rising clock edge starts
constexpr double kClockFall   = 1.4e-9;
constexpr double kDataChange  = 1.7e-9;   // D takes the value the second edge launches
constexpr double kLaunchClock = 2.4e-9;   // second rising clock edge starts
constexpr int    kHalvingEvery = 10;      // path index 0, 10, ... of a corner run again at half the step

// Where a path net's pin goes in the deck
struct NetPins {
    std::string net;                        // SPEF net
    std::map<std::string, std::string> pins;  // instance/port to deck node
};

// One path at one corner as a deck, with the node and edge of each path point
struct PathDeck {
    std::string text;                 // path.sp
    std::vector<std::string> nodes;   // deck node of each path point
    std::vector<bool> rises;          // edge of each path point
    std::vector<NetPins> nets;        // the launching Q net, then each stage's output net
    std::vector<std::string> offpath; // fanout instances held quiet
    double shortest_slew = 0.0;       // s, OpenSTA's, for the step
    double shortest_delay = 0.0;      // s, OpenSTA's stage delays
    double last_arrival = 0.0;        // s, OpenSTA's, for the window
    double largest_slew = 0.0;
};

// Pin of the path that a SPEF net feeds on a path cell other than the path
// pin itself (the net reconverges on the path), empty when there is none
std::string reconvergence(const TimedPath& path, const spef::Spef& spef);

// The SPEF net holding instance/port, as *CONN names it
const spef::Net& net_of_pin(const spef::Spef& spef, const std::string& pin);

// pF on a stage's output: the net's wire, as its SPEF total gives it, and
// the Liberty capacitance of every input pin on the net
struct StageLoad {
    double wire = 0.0;
    double pins = 0.0;
};
StageLoad stage_load(const spef::Net& net, const liberty::Library& library);

// Every stage after the launching flop sensitised at OpenSTA's slew and its
// load, the net's wire and the input pins on it (pF)
std::vector<Sensitisation> sensitise_path(const TimedPath& path, const liberty::Library& library,
                                          const spef::Spef& spef);

// The deck of one path. Side levels come from `sides`, one entry a stage
// after the launching flop. Fanout pins off the path are their real cells
// with every other input low and a RESET_B high. The launching flop's D,
// CLK and RESET_B are sources that the run sets.
PathDeck path_deck(const TimedPath& path, const std::vector<Sensitisation>& sides, const spef::Spef& spef,
                   double ohms_per_um, const std::map<std::string, std::vector<std::string>>& ports,
                   const liberty::Library& library);

// launching sources of one corner, as PWL points (s, V)
struct Launch {
    std::vector<std::pair<double, double>> clock;
    std::vector<std::pair<double, double>> data;
    std::vector<std::pair<double, double>> clear;
    double reference = 0.0;  // s, second clock edge at its input threshold
    double edge_start = 0.0; // s, start of that edge
};

Launch launch_sources(bool q_rises, const calibrate::Waveform& waveform, const characterise::Thresholds& thresholds,
                      double vdd);

// arrival (from the launching clock edge) and slew of every path point, s
struct PathTiming {
    std::vector<double> arrivals;
    std::vector<double> slews;
    double max_step = 0.0;
    double window = 0.0;
    bool halved = false;
    std::vector<double> halved_arrivals;  // when halved
    std::vector<double> halved_slews;
    int transients = 0;
};

// Runs the deck at the session's corner. The window after the launching
// edge starts at twice OpenSTA's last arrival plus four largest slews and is
// tripled once when a point has not settled at its rail. A missing
// measurement, a point that starts at the wrong rail or does not switch, a
// line off the corner's supply or temperature, and a halving run that moves
// an arrival or slew past 0.5% or 0.2 ps fail the path.
PathTiming run_path(const PathDeck& deck, const TimedPath& path, const characterise::CornerSetup& corner,
                    const calibrate::Waveform& waveform, bool halve, spice::Simulator& session,
                    const std::string& tag);

}  // namespace dapath::paths
