// ---------------------------------------------------------------------------
// cells.hpp  cell areas from the cell LEF
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace dapath::lef {

// MACRO SIZE w BY h as w*h in um^2, for every macro of the file. Throws Error
// naming file:line on a malformed SIZE, a macro without SIZE or END, and a
// file that cannot be read.
std::map<std::string, double> read_cell_areas(const std::string& lef_path);

}  // namespace dapath::lef
