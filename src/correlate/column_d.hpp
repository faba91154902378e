// ---------------------------------------------------------------------------
// column_d.hpp  OpenSTA on the written Liberty and SPEF against the decks
// ---------------------------------------------------------------------------
#pragma once

#include "common/config.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::correlate {

// bounds
constexpr double kStageShare   = 0.10;     // of the deck's stage delay
constexpr double kStageFloor   = 2e-3;     // ns
constexpr double kPathShare    = 0.10;     // of the deck's arrival at the capturing D
constexpr double kSdfAgreement = 0.1e-3;   // ns, SDF read back against the SPEF session
constexpr int    kSdfDigits    = 6;        // write_sdf -digits

// one row of the paths command's stages.csv, times in ns
struct StageRow {
    int path = 0;
    int stage = 0;
    std::string instance;
    std::string cell;
    std::string input;
    std::string output;  // empty on the capturing flop's row
    bool input_rise = true;
    bool output_rise = true;
    std::string net;
    double net_um = 0.0;
    double s_arrival = 0.0;  // at the output pin, or at D on the last row
    double s_slew = 0.0;
    double s_input_slew = 0.0;  // at the input pin, the clock's on the flop's row
};

struct SideRow {
    int path = 0;
    std::string instance;
    std::string pin;
    bool level = false;
};

// A missing column, a garbled number or edge, and a file without rows are
// errors naming the file and line.
std::map<int, std::vector<StageRow>> read_stages(const std::string& path);
std::vector<SideRow> read_sides(const std::string& path);

// The `paths` list that column_d.tcl sources: pins and edges of each path,
// the side levels as case settings, and every arc from a side input to the
// stage output disabled
std::string paths_tcl(const std::map<int, std::vector<StageRow>>& stages, const std::vector<SideRow>& sides);

// a path point as OpenSTA reports it, ns
struct Point {
    std::string pin;
    bool rise = true;
    double arrival = 0.0;
    double slew = 0.0;
};

// "dapath: path ID point PIN EDGE ARRIVAL SLEW" lines of column_d.tcl
std::map<int, std::vector<Point>> read_points(const std::string& log, const std::string& where);

// one stage in both columns, ns
struct StageResult {
    int path = 0;
    int stage = 0;
    std::string instance;
    std::string cell;
    std::string input;    // "D" on the capturing flop's row
    std::string output;   // empty on the capturing flop's row
    bool input_rise = true;
    bool output_rise = true;
    std::string net;      // the net the stage drives, or the net into D
    double net_um = 0.0;
    double s_input_slew = 0.0;
    double d_input_slew = 0.0;
    double s_delay = 0.0;
    double d_delay = 0.0;
    bool finding = false;  // past kStageShare and kStageFloor

    std::string arc() const;  // "A rise to X fall", "net to D rise"
    double allowance() const;
};

struct PathError {
    int path = 0;
    double s_arrival = 0.0;
    double d_arrival = 0.0;
    double share = 0.0;  // (D - S) / S
};

struct Comparison {
    std::vector<StageResult> stages;
    std::vector<PathError> paths;
    std::vector<std::string> failures;  // whole paths past kPathShare
};

// Each stage's delay (output arrival less input arrival, the launching
// flop's from the clock edge) in both columns. A point of a path that
// OpenSTA gives with another pin or edge is an error.
Comparison compare(const std::map<int, std::vector<StageRow>>& stages, const std::map<int, std::vector<Point>>& d,
                   const std::string& corner, double clock_slew);

// A stage delay past the larger of the share and the floor
bool past_stage_bound(double s_delay, double d_delay);

// A whole path past kPathShare of its deck arrival
bool past_path_bound(double s_arrival, double d_arrival);

// the signed share of the path furthest from its deck, 0 for none
double worst_share(const std::vector<PathError>& paths);

// One findings.txt line: corner, path, stage, cell, arc and edges, input
// slew in both columns, load (wire and pins, pF), net and length, input
// model, both delays and the error
std::string finding_line(const std::string& corner, const StageResult& stage, double wire, double pins,
                         const std::string& input_model);

// A fault's catch on one named stage, in shares of the stage's allowance
constexpr double kCleanMargin  = 0.8;  // at most, without the fault
constexpr double kCaughtMargin = 1.2;  // at least, with it

// "PATH INSTANCE INPUT EDGE OUTPUT EDGE", for example "3 max_cap2 A fall X fall"
struct NamedStage {
    int path = 0;
    std::string instance;
    std::string input;
    std::string output;
    bool input_rise = true;
    bool output_rise = true;
};

// A garbled name is an error quoting it.
NamedStage parse_named_stage(const std::string& text);

enum class Verdict { within, undecided, caught };

struct StageVerdict {
    Verdict verdict = Verdict::undecided;
    std::string line;
};

// The named stage within kCleanMargin of its allowance, past kCaughtMargin,
// or between them. A path that was not judged, or that holds no stage with
// those pins and edges, is an error.
StageVerdict judge_named_stage(const Comparison& comparison, const NamedStage& named, const std::string& corner);

struct Options {
    Config config;
    std::vector<std::string> corners;
    std::string library = "lib";
    std::string sdc = "designs/path_design.sdc";
    std::string top = "path_design";
    std::string input_model = "lib/input_model.toml";
    std::string through;  // the narrowed set of `dapath paths --through`
    std::string stage;    // a named stage to judge, for a fault's catch
};

// Column D at each corner on the path results of `dapath paths`. Writes
// column_d/ beside them (paths.csv, stages.csv, findings.txt, summary.txt)
// by rename once complete, and fails on a whole path past its bound or an
// SDF that does not read back. A named stage that is not within
// kCleanMargin of its allowance fails too.
int run(const Options& options);

}  // namespace dapath::correlate
