// ---------------------------------------------------------------------------
// cells.hpp  cell areas from the cell LEF
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>

namespace dapath::lef {

// MACRO SIZE w BY h as w*h in um^2, every macro
std::map<std::string, double> read_cell_areas(const std::string& lef_path);

}  // namespace dapath::lef
