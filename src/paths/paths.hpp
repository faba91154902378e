// ---------------------------------------------------------------------------
// paths.hpp  path choice and path decks at each corner
// ---------------------------------------------------------------------------
#pragma once

#include "common/config.hpp"

#include <string>
#include <vector>

namespace dapath::paths {

struct Options {
    Config config;
    std::vector<std::string> corners;
    int workers = 1;
    std::string library = "lib";  // LIBRARY/CORNER/dapath_sg13g2_CORNER.lib
    std::string sdc = "designs/path_design.sdc";
    std::string top = "path_design";
    std::string input_model = "lib/input_model.toml";
    std::string through;  // only the listed paths through this cell, for a fault's catch
};

// Reads build/place/CORNER from `dapath place`, lists and chooses the
// paths, sensitises every stage and runs one deck a path. Results go to
// build/paths/CORNER, swapped in whole. Any refused stage or failed path
// fails the command after every deck has run.
int run(const Options& options);

}  // namespace dapath::paths
