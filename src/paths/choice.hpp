// ---------------------------------------------------------------------------
// choice.hpp  timed paths and the fixed path list
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath::paths {

constexpr const char* kFlop = "sg13g2_dfrbp_1";
constexpr int kPathLimit   = 12;  // paths in the list
constexpr int kPassesNeeded = 2;  // listed paths through each central cell, one a Q edge

// one pin of a timed path as OpenSTA gives it, times in ns
struct Point {
    std::string pin;       // instance/port
    std::string instance;
    std::string port;
    std::string direction; // input or output
    std::string cell;
    bool rise = true;
    double arrival = 0.0;
    double slew = 0.0;
};

// one cell arc of a path: input pin and edge to output pin and edge. The
// launching flop's stage runs from its clock pin, which OpenSTA leaves out
// of the points.
struct TimedStage {
    std::string instance;
    std::string cell;
    std::string input;
    std::string output;
    bool input_rise = true;
    bool output_rise = true;
    double input_arrival = 0.0;  // ns, 0 at the launching clock edge
    double input_slew = 0.0;
    double output_arrival = 0.0;
    double output_slew = 0.0;
};

struct TimedPath {
    int id = 0;
    double slack = 0.0;  // ns
    std::vector<Point> points;
    std::vector<TimedStage> stages;
    std::string capture;  // instance/pin of the capturing flop's D
    std::string key() const;  // pins and edges
};

// timed_paths.txt of paths.tcl. A garbled or short line, a path without
// "end" or points that do not pair into stages are errors naming the line.
std::vector<TimedPath> read_timed_paths(const std::string& path);

// paths launched and captured by kFlop
std::vector<TimedPath> flop_to_flop(const std::vector<TimedPath>& paths);

// The list, and each central cell that no candidate path reaches with one
// of the two Q edges, with the edge the logic leaves out
struct PathList {
    std::vector<TimedPath> paths;
    std::map<std::string, std::string> left_out;  // cell -> "rising Q" or "falling Q"
};

// The Q edge that launches a path
bool launched_rising(const TimedPath& path);

// At most kPathLimit paths that together pass every central cell kind on
// kPassesNeeded paths, one launched by a rising Q and one by a falling Q
// where the candidates hold both, two of the one edge where they do not.
// Each step takes the path that covers the most of what is still needed,
// then the later arrival, then the smaller key, so the list does not depend
// on the order of the input. A cell that the paths cannot cover is an error
// naming it with its count.
PathList choose_paths(const std::vector<TimedPath>& paths, const std::vector<std::string>& cells);

// cover.csv of the list: each central cell with the listed paths through it
// launched by a rising and by a falling Q, and the edge the logic leaves out
std::string cover_csv(const PathList& choice, const std::vector<std::string>& cells, const std::string& run);

// paths.csv of the list, one row a stage, headed with the run name
std::string paths_csv(const std::vector<TimedPath>& chosen, const std::string& run);

}  // namespace dapath::paths
