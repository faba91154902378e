// ---------------------------------------------------------------------------
// writer.hpp  Liberty text from characterised cells
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/library.hpp"

#include <string>
#include <vector>

namespace dapath::liberty {

struct WriteOptions {
    std::string library_name;  // dapath_sg13g2_typ_1p20V_25C
    std::string run_name;      // library comment and header comment
    std::string generator;     // "dapath characterise"
    std::string mark;          // "pairing unconfirmed"
};

// The header comes from the kit header of the same corner, so the kit must
// use ns, pF, V and pW, the units the cells are held in.
std::string write_library(const Header& kit_header, const std::vector<Cell>& cells,
                          const WriteOptions& options);

}  // namespace dapath::liberty
