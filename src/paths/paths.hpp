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

// ---------------------------------------------------------------------------
// result folders
// ---------------------------------------------------------------------------

// BUILD/paths/CORNER for every listed path, BUILD/paths_through_CELL/CORNER
// for the paths through one cell
std::string result_folder(const Config& config, const std::string& through, const std::string& corner);

// selection.txt of a result folder
struct Selection {
    std::string run;
    std::string through;  // empty for every listed path
    int listed = 0;       // paths in paths.csv
    int decks = 0;        // paths with a deck in stages.csv
    bool confirmed = true;  // pairing of the corner's device section
};

std::string selection_text(const Selection& selection);

// A missing file, a garbled line, an unknown or repeated key, a count that
// is not a whole number and more decks than listed paths are errors naming
// the file and line.
Selection read_selection(const std::string& path);

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

// Reads build/place/CORNER from `dapath place`, lists and chooses the
// paths, sensitises every stage and runs one deck a path. Results go to
// result_folder(), swapped in whole. A --through cell that the corner's
// Liberty does not hold is refused before any deck runs. Any refused stage
// or failed path fails the command after every deck has run. A corner of
// unconfirmed pairing runs, its results carry the mark, and the command
// returns 1.
int run(const Options& options);

}  // namespace dapath::paths
