// ---------------------------------------------------------------------------
// writer.hpp  Liberty text from characterised cells
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/library.hpp"

#include <optional>
#include <string>
#include <vector>

namespace dapath::liberty {

// Input shape as a normalized_driver_waveform table. Times are those at
// which the input reaches each share of the swing, for an input whose
// transition equals the slew of the row.
struct DriverWaveform {
    std::string name;                        // plain identifier
    std::vector<double> slews;               // ns, rising, at least two
    std::vector<double> voltages;            // shares of the swing, 0 to 1, rising
    std::vector<std::vector<double>> times;  // ns, [slew][voltage], each row rising
};

struct WriteOptions {
    std::string library_name;  // dapath_sg13g2_typ_1p20V_25C
    std::string run_name;      // library comment and header comment
    std::string generator;     // "dapath characterise"
    std::string mark;          // "pairing unconfirmed"
    std::optional<DriverWaveform> waveform = std::nullopt;  // input shape of every table
};

// The header comes from the kit header of the same corner, so the kit must
// use ns, pF, V and pW, the units the cells are held in. A given waveform is
// named by every input pin for both edges.
std::string write_library(const Header& kit_header, const std::vector<Cell>& cells,
                          const WriteOptions& options);

}  // namespace dapath::liberty
