// ---------------------------------------------------------------------------
// characterise.hpp  shards, workers and the written library
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/spec.hpp"
#include "common/config.hpp"
#include "liberty/library.hpp"
#include "spice/models.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::characterise {

struct Options {
    Config config;
    std::vector<std::string> corners;  // empty: the configuration's
    bool sample = false;               // the CI sample instead of every cell
    int jobs = 0;                      // 0: one worker a core
    std::string jobs_file;             // write one shard command a line and stop
    bool collect = false;              // read run folders left by a jobs file
    std::string input_model = "lib/input_model.toml";  // the committed choice, never optional
};

// build/corners/pairing.csv: the section of each corner and its verdict
struct Pairing {
    std::string section;
    bool confirmed = false;
};
std::map<std::string, Pairing> read_pairing(const std::string& path);

// Delay and slew thresholds of a Liberty header
Thresholds thresholds_of(const liberty::Header& header);

// Supply, temperature, thresholds and corner switch from a kit header
CornerSetup corner_setup(const std::string& corner, const liberty::Header& header,
                         const spice::ModelSection& section);

// Written into the Liberty and summary of a corner whose pairing failed
constexpr const char* kUnconfirmed = "pairing unconfirmed";

// "confirmed" or "unconfirmed", as result files give the pairing
inline const char* pairing_word(bool confirmed) { return confirmed ? "confirmed" : "unconfirmed"; }

// The first line of a result file of an unconfirmed corner, empty otherwise
inline std::string unconfirmed_mark(bool confirmed)
{
    return confirmed ? "" : std::string("# ") + kUnconfirmed + "\n";
}

// 0 all written, 1 a cell left out, 2 a pairing unconfirmed
int run(const Options& options);

// One unseen-point comparison of a cell, as the summary quotes it
struct UnseenFigure {
    double over_bound = 0;  // |error| over the larger of 5% and 2 ps
    double percent = 0;     // signed, table less ngspice
    double seconds = 0;
    std::string where;
};

struct CellWorst {
    UnseenFigure by_bound;
    UnseenFigure by_percent;
};
CellWorst cell_worst(const std::vector<UnseenFigure>& figures);

}  // namespace dapath::characterise
