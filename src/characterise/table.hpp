// ---------------------------------------------------------------------------
// table.hpp  grids, bilinear lookup and error bounds
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath::characterise {

// Bounds of plan section 8.2 and section 4.2
constexpr double kArcErrorFraction     = 0.05;    // unseen points and probes
constexpr double kArcErrorSeconds      = 2e-12;
constexpr double kHalvingFraction      = 0.005;   // timestep halving
constexpr double kHalvingSeconds       = 0.2e-12;
constexpr int    kMaxAxisPoints        = 13;

using Grid = std::vector<std::vector<double>>;  // [index_1][index_2]

// Bilinear lookup as OpenSTA does it: inside the table between the four
// neighbours, outside it along the end intervals. Both axes must ascend
// and hold two or more points; throws Error otherwise.
double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const Grid& values, double x, double y);

// Position of x between the axis points: the interval k with
// axis[k] <= x <= axis[k+1], clamped to the end intervals.
size_t interval_of(const std::vector<double>& axis, double x);

// The larger of the fractional and the absolute bound, in the unit of
// the values (seconds).
double arc_bound(double reference);

// Error of a model value against ngspice and whether it is within the bound.
struct Judgement {
    double reference = 0.0;
    double error = 0.0;          // model - reference
    double bound = 0.0;
    bool within = false;
    double percent() const;
};
Judgement judge(double model, double reference);

bool halving_agrees(double coarse, double fine);

}  // namespace dapath::characterise
