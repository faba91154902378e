// ---------------------------------------------------------------------------
// config.hpp  dapath.toml
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath {

struct Config {
    std::string path;
    std::vector<std::string> corners;
    std::vector<std::string> cells;                        // characterised cells
    std::map<std::string, std::vector<std::string>> sample;  // corner -> cells
    unsigned seed = 1;
    int unseen_points = 5;
    int halving_every = 10;
    std::string build_dir = "build";
};

// Throws Error naming the file for a missing file, a syntax error, an
// unknown key or a missing one.
Config read_config(const std::string& path);

}  // namespace dapath
