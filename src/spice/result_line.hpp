// ---------------------------------------------------------------------------
// result_line.hpp  one tagged line of a run's output
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath::spice {

// The numbers after "MARKER TAG" on the one line that starts with them. A
// missing line, a second line of the same tag and a word that is not a
// number are errors naming the tag. `kind` names the line in those errors
// ("no result line", "two sample lines").
std::vector<double> result_values(const std::vector<std::string>& lines, const std::string& marker,
                                  const std::string& tag, const std::string& kind = "result");

}  // namespace dapath::spice
