// ---------------------------------------------------------------------------
// search.cpp  constraint search by bisection
// ---------------------------------------------------------------------------
#include "characterise/search.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <fmt/format.h>

namespace dapath::characterise {

SearchWindow whole_window(double low, double high) { return {low, high, 0}; }

SearchWindow neighbour_window(double neighbour)
{
    return {neighbour - kNeighbourSpan, neighbour + kNeighbourSpan, 0};
}

SearchWindow predicted_window(double predicted)
{
    const double side = kPredictedBounds * arc_bound(predicted);
    return {predicted - side, predicted + side, kPredictedShifts};
}

double search_resolution(double high) { return kSearchShareOfBound * arc_bound(high); }

bool within_push_out(double delay, double reference)
{
    if (!std::isfinite(delay) || !std::isfinite(reference) || !(reference > 0))
        throw Error(fmt::format("push-out of delay {} s against reference {} s", delay, reference));
    return delay <= (1.0 + kPushOutFraction) * reference;
}

SearchOutcome bisect(const SearchWindow& window, const std::function<ProbeVerdict(double offset)>& probe)
{
    SearchOutcome outcome;
    if (!(std::isfinite(window.low) && std::isfinite(window.high) && window.low < window.high) || window.shifts < 0)
        throw Error(fmt::format("search window {} to {} s with {} shifts", window.low, window.high, window.shifts));

    auto run = [&](double offset) {
        ProbeVerdict verdict = probe(offset);
        verdict.offset = offset;
        outcome.probes.push_back(verdict);
        return verdict.passes;
    };
    auto fail = [&](const std::string& reason) {
        outcome.ok = false;
        outcome.failure = reason;
        return outcome;
    };

    try {
        double low = std::max(window.low, window.floor), high = window.high;
        if (!(low < high))
            return fail(fmt::format("search window {:.4g} to {:.4g} ps lies below its floor {:.4g} ps",
                                    window.low * 1e12, window.high * 1e12, window.floor * 1e12));
        int shifts = window.shifts;
        bool high_passes = window.ends_known || run(high);
        while (!high_passes && shifts > 0) {
            const double width = high - low;
            low = high;
            high += 2 * width;
            high_passes = run(high);
            --shifts;
        }
        if (!high_passes)
            return fail(fmt::format("window {:.4g} to {:.4g} ps does not bracket: its safe end fails ({})",
                                    low * 1e12, high * 1e12, outcome.probes.back().reason));
        // the low end is run unless a shift has already seen it fail
        bool low_passes = window.ends_known || outcome.probes.size() > 1 ? false : run(low);
        while (low_passes && shifts > 0 && low > window.floor) {
            const double width = high - low;
            high = low;
            low = std::max(window.floor, low - 2 * width);
            low_passes = run(low);
            --shifts;
        }
        if (low_passes)
            return fail(fmt::format("window {:.4g} to {:.4g} ps does not bracket: its unsafe end passes",
                                    low * 1e12, high * 1e12));

        auto wanted = [&] { return window.resolution > 0 ? window.resolution : search_resolution(high); };
        for (int step = 0; high - low > wanted(); ++step) {
            if (step == kMaxSearchSteps)
                return fail(fmt::format("search window {:.4g} to {:.4g} ps still {:.3g} ps wide after {} steps",
                                        window.low * 1e12, window.high * 1e12, (high - low) * 1e12, step));
            double middle = 0.5 * (low + high);
            if (run(middle))
                high = middle;
            else
                low = middle;
        }
        outcome.ok = true;
        outcome.value = high;
        return outcome;
    } catch (const Error& error) {
        return fail(error.what());
    }
}

}  // namespace dapath::characterise
