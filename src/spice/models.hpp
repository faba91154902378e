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

// Every `.LIB name` ... `.ENDL` section of a corner file (cornerMOSlv.lib)
// with its `.param` lines, keyed by section name. Throws Error with
// file:line on a malformed or non-numeric .param, a nested, duplicate or
// unterminated section, and Error with the path when the file cannot be read.
std::map<std::string, ModelSection> read_model_sections(const std::string& path);

// Control lines that move a session loaded with `.lib cornerMOSlv.lib
// mos_tt` to another section, supply and temperature: `alterparam` for each
// parameter of the section, `alterparam vdd=VDD`, `reset`, `option temp=T`.
// `reset` brings back the deck's own temperature and drops every `alter`,
// so the temperature is set after it. Throws Error for an empty section.
std::vector<std::string> corner_switch(const ModelSection& section, double vdd, double temp_c);

// Shortest decimal text that reads back to the same double (1.08, -40).
std::string spice_number(double value);

}  // namespace dapath::spice
