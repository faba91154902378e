// ---------------------------------------------------------------------------
// chains.hpp  calibration chains for the unit tests
// ---------------------------------------------------------------------------
#pragma once

#include "calibrate/chain_run.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/models.hpp"

#include <string>
#include <vector>

namespace dapath::test_helpers {

inline const calibrate::Chain& named(const std::vector<calibrate::Chain>& chains, const std::string& name)
{
    for (const auto& chain : chains)
        if (chain.name == name)
            return chain;
    throw Error("no chain " + name);
}

inline calibrate::ChainCorner typical(const std::vector<calibrate::Chain>& chains)
{
    auto sections = spice::read_model_sections(kit::corner_models());
    return calibrate::chain_corner("typ_1p20V_25C", sections.at("mos_tt"), chains);
}

}  // namespace dapath::test_helpers
