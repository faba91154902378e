// ---------------------------------------------------------------------------
// folders.hpp  whole folders swapped in by rename
// ---------------------------------------------------------------------------
#pragma once

#include <string>

namespace dapath {

// Puts the complete folder `fresh` where `target` was. The old target is
// renamed aside first and restored when the second rename fails.
void swap_in(const std::string& fresh, const std::string& target);

}  // namespace dapath
