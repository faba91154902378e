// ---------------------------------------------------------------------------
// deck.hpp  transistor-level path decks
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/spec.hpp"
#include "paths/choice.hpp"
#include "paths/net_model.hpp"
#include "paths/sensitise.hpp"
#include "spice/session.hpp"
#include "spice/waveform.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::paths {

// launching clock
constexpr double kClockSlew     = 100e-12;  // s, both clock edges and the set-up edges
constexpr double kClearEnd      = 0.1e-9;   // RESET_B rises here
constexpr double kFirstClock    = 0.9e-9;   // first rising clock edge starts
constexpr double kClockHigh     = 0.5e-9;   // first rising edge to the falling edge
constexpr double kDataLead      = 0.7e-9;   // D takes its launching value this long before the second edge
constexpr double kHandover      = 0.1e-9;   // launching run starts this long before D moves
constexpr double kShortestGap   = 1.5e-9;   // first to second rising edge, at least
constexpr int    kHistoryPoints = 200;      // history run's step limit is its length over this
constexpr int    kHalvingEvery  = 10;       // path index 0, 10, ... of a corner run again at half the step

// Stack nodes left floating by the first edge (between the series pull-ups
// of sg13g2_a221oi_1) leak to their DC level over about 1 us at
// slow_1p08V_125C and 20 us at fast_1p32V_m40C, and the launched stage
// moves by up to 2 ps a doubling until then. At 10 us, doubling moved no
// arrival by more than 0.04 ps at either corner. The quiet time lies in a
// history run of its own with coarse steps, so its length costs little.
constexpr double kQuietTime = 10e-6;  // s

// Time from the first clock edge to the launching edge. The first edge
// drives the opposite of every listed edge down the path and is given the
// window rule's time to settle, twice OpenSTA's last arrival plus four of
// its largest slews. kQuietTime follows, so that the cells' internal nodes
// have relaxed. A quiet time below kQuietTime, and a path without a
// positive last arrival and positive slews, are refused.
double launch_gap(const TimedPath& path, double quiet = kQuietTime);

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
    std::vector<std::string> held;    // every node the history run hands over, in .ic order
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

// Launching sources of one corner as PWL points (s, V), in two runs. The
// history run clears the flop and clocks it once, and ends kHandover
// before D moves. The launching run starts from the history's last state,
// with its own time from 0, moves D and gives the launching clock edge.
struct Sources {
    std::vector<std::pair<double, double>> clock;
    std::vector<std::pair<double, double>> data;
    std::vector<std::pair<double, double>> clear;
};

struct Launch {
    Sources history;
    Sources launching;
    double history_end = 0.0;  // s
    double reference = 0.0;    // s in the launching run, second clock edge at its input threshold
    double edge_start = 0.0;   // s in the launching run, start of that edge
    double gap = 0.0;          // s, first clock edge to the second
};

// A gap below kShortestGap is refused.
Launch launch_sources(bool q_rises, double gap, const spice::Waveform& waveform,
                      const characterise::Thresholds& thresholds, double vdd);

// arrival (from the launching clock edge) and slew of every path point, s
struct PathTiming {
    std::vector<double> arrivals;
    std::vector<double> slews;
    double max_step = 0.0;
    double window = 0.0;
    bool halved = false;
    std::vector<double> halved_arrivals;  // when halved
    std::vector<double> halved_slews;
    double gap = 0.0;  // s, launch_gap of the path
    int transients = 0;
};

// Runs the deck at the session's corner with the launch gap of the path at
// `quiet`. The history run takes steps of at most its length over
// kHistoryPoints, and every node of `deck.held` at its end becomes an .ic
// of the launching run. The launching run's window after the edge starts at
// twice OpenSTA's last arrival plus four largest slews and is tripled once
// when a point has not settled at its rail. A missing measurement, a point
// still at the wrong rail when the launching edge starts (the gap was too
// short for the path) or one that does not switch, a line off the corner's
// supply or temperature, and a halving run (history and launching run at
// half their steps) that moves an arrival or slew past 0.5% or 0.2 ps fail
// the path.
PathTiming run_path(const PathDeck& deck, const TimedPath& path, const characterise::CornerSetup& corner,
                    const spice::Waveform& waveform, bool halve, spice::Simulator& session,
                    const std::string& tag, double quiet = kQuietTime);

// Largest difference between two runs' arrivals of the same points, s.
// Runs of unequal length are refused.
double largest_move(const std::vector<double>& arrivals, const std::vector<double>& other);

// Whether two runs of one deck at kQuietTime and twice it agree: every
// arrival within kQuietAgreement.
constexpr double kQuietAgreement = 0.2e-12;  // s
bool quiet_agrees(const std::vector<double>& arrivals, const std::vector<double>& doubled);

}  // namespace dapath::paths
