// ---------------------------------------------------------------------------
// netlist.hpp  subcircuit ports of the kit cell netlist
// ---------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

namespace dapath::spice {

// Port order of every .subckt in the file; throws Error for an unreadable
// file or a .subckt line without a name.
std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::string& path);

}  // namespace dapath::spice
