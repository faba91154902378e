// ---------------------------------------------------------------------------
// kit.cpp  paths into the installed IHP SG13G2 kit
// ---------------------------------------------------------------------------
#include "common/kit.hpp"
#include "common/error.hpp"

#include <cstdlib>
#include <filesystem>

namespace dapath::kit {

std::string root()
{
    const char* pdk_root = std::getenv("PDK_ROOT");
    if (!pdk_root || !*pdk_root)
        throw Error("PDK_ROOT is not set");
    std::string path = std::string(pdk_root) + "/ihp-sg13g2";
    if (!std::filesystem::is_directory(path))
        throw Error(path + ": kit folder missing");
    return path;
}

std::string liberty(const std::string& corner)
{
    return root() + "/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_" + corner + ".lib";
}

std::string cell_netlist() { return root() + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
std::string corner_models() { return root() + "/libs.tech/ngspice/models/cornerMOSlv.lib"; }
std::string spiceinit() { return root() + "/libs.tech/ngspice/.spiceinit"; }
std::string tech_lef() { return root() + "/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"; }
std::string cell_lef() { return root() + "/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"; }

const std::vector<std::string>& corner_names()
{
    static const std::vector<std::string> names = {
        "typ_1p20V_25C",   "typ_1p50V_25C",   "slow_1p08V_125C",
        "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C",
    };
    return names;
}

}  // namespace dapath::kit
