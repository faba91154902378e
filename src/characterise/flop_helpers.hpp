// ---------------------------------------------------------------------------
// flop_helpers.hpp  helpers shared by the flop corners
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/point.hpp"
#include "characterise/spec.hpp"
#include "common/error.hpp"

#include <fmt/format.h>
#include <map>
#include <optional>
#include <string>

namespace dapath::characterise {

inline std::string number(double value) { return fmt::format("{:.9e}", value); }

inline const char* edge_word(bool rising) { return rising ? "rise" : "fall"; }

inline std::optional<InputShape> shape_of(const ShardSpec& spec, const CornerSetup& corner)
{
    if (spec.waveform.empty())
        return std::nullopt;
    return InputShape{spec.waveform, corner.thresholds};
}

inline const FlopSpec& flop_of(const ShardSpec& spec)
{
    if (!spec.flop)
        throw Error("shard " + spec.name + ": no flop pins");
    return *spec.flop;
}

// A transient that ngspice stops early ("timestep too small") drops the
// values after the stop; one more run at a smaller step gets past it or fails.
template <typename Request, typename Run>
auto with_rerun(Request request, std::map<std::string, int>& counts, const Run& run)
{
    try {
        return run(request);
    } catch (const MeasurementFailed&) {
        ++counts["rerun_step"];
        request.tag += "/step";
        request.max_step *= 0.7;
        return run(request);
    }
}

}  // namespace dapath::characterise
