// ---------------------------------------------------------------------------
// config.hpp  dapath.toml and command-line selections
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <vector>

namespace dapath {

struct Config {
    std::string path;
    std::vector<std::string> corners;
    std::vector<std::string> cells;                          // characterised cells
    std::map<std::string, std::vector<std::string>> sample;  // corner -> cells
    uint32_t seed = 1;
    int unseen_points = 5;
    int halving_every = 10;
    std::string build_dir = "build";
};

// Throws Error naming the file, and the line where there is one, for a
// missing file, a syntax error, an unknown or missing key, a value of the
// wrong type or outside its range, and an empty or repeated name in a list.
// Every [sample] key must be one of corners and every sample cell one of
// characterise.cells.
Config read_config(const std::string& path);

// ---------------------------------------------------------------------------
// command line
// ---------------------------------------------------------------------------

// --corners: the configuration's corners when not given, else the
// comma-separated names in the order given. An empty item, a repeated name
// or a name that is not one of the configuration's corners throws Error.
std::vector<std::string> select_corners(const Config& config, const std::optional<std::string>& list);

// -j: 0 when not given, which the library takes as one worker a usable
// core, else the count asked for. Text that is not a whole number, or a
// count below 1, throws Error.
int select_jobs(const std::optional<std::string>& jobs);

}  // namespace dapath
