// ---------------------------------------------------------------------------
// models.hpp  device corner sections and the corner switch
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::spice {

struct ModelParam {
    std::string name;
    double value = 0.0;
    Location where;
};

struct ModelSection {
    std::string name;
    std::vector<ModelParam> params;
    Location where;  // the .LIB line
};

// `.LIB name` to `.ENDL` sections of a corner file, with their .param lines
std::map<std::string, ModelSection> read_model_sections(const std::string& path);

// Moves a session loaded with mos_tt to another section, supply and
// temperature. `reset` brings back the deck's own temperature and drops every
// `alter`, so `option temp` must come after it.
std::vector<std::string> corner_switch(const ModelSection& section, double vdd, double temp_c);

// shortest text that reads back exactly (1.08, -40)
std::string spice_number(double value);

}  // namespace dapath::spice
