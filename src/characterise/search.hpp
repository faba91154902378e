// ---------------------------------------------------------------------------
// search.hpp  constraint search by bisection
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <limits>
#include <optional>
#include <string>
#include <vector>

namespace dapath::characterise {

constexpr double kNeighbourSpan   = 250e-12;  // each side of the neighbour's result
constexpr double kPushOutFraction = 0.10;

// A search ends when the bracket is this share of the 5% or 2 ps bound at
// its safe end (0.25 ps at the bound's 2 ps floor, wider above 40 ps), so
// that the search's own step takes no more than an eighth of what a table
// may miss by.
constexpr double kSearchShareOfBound = 0.125;
constexpr int    kMaxSearchSteps     = 40;

// A point between values already found searches around the value that the
// table predicts there, this many bounds each side, and the window moves
// outward up to kPredictedShifts times while it does not bracket. Half the
// points of the typ_1p20V_25C tables lay within a quarter of a bound of
// their prediction and nine in ten within 1.6 bounds.
constexpr double kPredictedBounds = 1.5;
constexpr int    kPredictedShifts = 6;

// The offset grows towards the safe side: a probe at `high` must pass and one
// at `low` must fail. `floor` is the least offset that exists.
struct SearchWindow {
    double low = 0.0;
    double high = 0.0;
    int shifts = 0;  // moves of the window past a failed end, each twice its width
    double floor = -std::numeric_limits<double>::infinity();
    double resolution = 0;  // the width it ends at, where not search_resolution()
    bool ends_known = false;  // `high` has passed and `low` failed already
};

SearchWindow whole_window(double low, double high);
SearchWindow neighbour_window(double neighbour);
SearchWindow predicted_window(double predicted);

// the width at which a search whose safe end is at `high` ends
double search_resolution(double high);

struct ProbeVerdict {
    double offset = 0.0;
    bool passes = false;
    std::string reason;          // why it failed, or empty
    std::optional<double> delay;  // Q's delay where one was measured
};

struct SearchOutcome {
    bool ok = false;
    double value = 0.0;  // least passing offset found
    std::string failure;
    std::vector<ProbeVerdict> probes;
};

// A probe that throws fails the search with its message. The safe end is
// run first and then the unsafe one; a window that does not bracket the
// answer after its shifts fails the search, never returning one of its
// ends.
SearchOutcome bisect(const SearchWindow& window, const std::function<ProbeVerdict(double offset)>& probe);

// the push-out judgement of one probe against the reference delay
bool within_push_out(double delay, double reference);

}  // namespace dapath::characterise
