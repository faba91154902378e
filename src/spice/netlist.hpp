// ---------------------------------------------------------------------------
// netlist.hpp  subcircuit ports of the kit cell netlist
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath::spice {

// port order of every .subckt
std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::string& path);

}  // namespace dapath::spice
