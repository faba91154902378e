// ---------------------------------------------------------------------------
// result_line.cpp  one tagged line of a run's output
// ---------------------------------------------------------------------------
#include "spice/result_line.hpp"
#include "common/error.hpp"
#include "common/numbers.hpp"

namespace dapath::spice {

std::vector<double> result_values(const std::vector<std::string>& lines, const std::string& marker,
                                  const std::string& tag, const std::string& kind)
{
    const std::string head = marker + " " + tag;
    const std::string* found = nullptr;
    for (const auto& line : lines)
        if (line == head || line.rfind(head + " ", 0) == 0) {
            if (found)
                throw Error(tag + ": two " + kind + " lines");
            found = &line;
        }
    if (!found)
        throw Error(tag + ": no " + kind + " line");
    return parse_numbers(found->substr(head.size()), tag);
}

}  // namespace dapath::spice
