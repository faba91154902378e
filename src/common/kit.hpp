// ---------------------------------------------------------------------------
// kit.hpp  paths into the installed IHP SG13G2 kit
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath::kit {

// $PDK_ROOT/ihp-sg13g2
std::string root();

std::string liberty(const std::string& corner);  // sg13g2_stdcell_CORNER.lib
std::string cell_netlist();                      // sg13g2_stdcell.spice
std::string corner_models();                     // cornerMOSlv.lib
std::string spiceinit();                         // libs.tech/ngspice/.spiceinit
std::string tech_lef();
std::string cell_lef();

// six Liberty corners, specification order
const std::vector<std::string>& corner_names();

}  // namespace dapath::kit
