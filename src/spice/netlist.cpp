// ---------------------------------------------------------------------------
// netlist.cpp  subcircuit ports of the kit cell netlist
// ---------------------------------------------------------------------------
#include "spice/netlist.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <sstream>

namespace dapath::spice {

std::map<std::string, std::vector<std::string>> read_subckt_ports(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read");
    std::map<std::string, std::vector<std::string>> ports;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::string lower = line;
        std::transform(lower.begin(), lower.end(), lower.begin(), [](unsigned char c) { return std::tolower(c); });
        if (lower.rfind(".subckt", 0) != 0)
            continue;
        std::istringstream words(line);
        std::string keyword, name, port;
        words >> keyword >> name;
        if (name.empty())
            throw Error(path + ":" + std::to_string(number) + ": .subckt without a name");
        std::vector<std::string> list;
        while (words >> port) {
            if (port.find('=') != std::string::npos)
                break;
            list.push_back(port);
        }
        ports[name] = list;
    }
    return ports;
}

}  // namespace dapath::spice
