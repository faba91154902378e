// ---------------------------------------------------------------------------
// table.hpp  grids, bilinear lookup, error bounds and unseen points
// ---------------------------------------------------------------------------
#pragma once

#include <functional>
#include <nlohmann/json.hpp>
#include <set>
#include <string>
#include <utility>
#include <vector>

namespace dapath::characterise {

// accuracy bounds
constexpr double kArcErrorFraction     = 0.05;    // unseen points and probes
constexpr double kArcErrorSeconds      = 2e-12;
constexpr double kHalvingFraction      = 0.005;   // timestep halving
constexpr double kHalvingSeconds       = 0.2e-12;
constexpr int    kMaxAxisPoints        = 13;

// A cell is split when its centre misses by half the bound. The centre
// sees the mean of a cell's two edges, and the worse edge can miss by
// twice as much (sg13g2_mux2_2 A0 rise_transition at 3.5 fF).
constexpr double kRefineShareOfBound   = 0.5;

using Grid = std::vector<std::vector<double>>;  // [index_1][index_2]

// Bilinear lookup as OpenSTA does it, which extrapolates along the end
// intervals outside the table. An axis of one value, as a pulse width's
// related axis is, takes that value alone; a table of one point fails.
double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const Grid& values, double x, double y);

// one table of a shard result
nlohmann::json table_json(const std::vector<double>& index_1, const std::vector<double>& index_2, const Grid& values);

// k with axis[k] <= x <= axis[k+1], clamped to the end intervals
size_t interval_of(const std::vector<double>& axis, double x);

// larger of the fractional and absolute bound, in seconds
double arc_bound(double reference);

// model value against ngspice
struct Judgement {
    double reference = 0.0;
    double error = 0.0;          // model - reference
    double bound = 0.0;
    bool within = false;
    double percent() const;
};
Judgement judge(double model, double reference);

// A cycle energy's 5%, which takes no absolute floor; a cycle that is not
// positive is refused
Judgement judge_energy(double model, double reference);

// One table's value at a grid point, and a visit of every table of a shard
using TableValue = std::function<double(double x, double y)>;
using EachTable = std::function<void(const std::function<void(const TableValue&)>& visit)>;

// Refines a grid in place. Every grid point and cell centre is simulated,
// and where a centre misses the bilinear interpolation of its corners by
// more than kRefineShareOfBound of the bound in any table, a point is added
// on the axis whose edge midpoint bends more, up to kMaxAxisPoints an axis.
// The tables of `each_table` take judge() and those of `each_energy`
// judge_energy(). An axis of one value is one cell of no width and takes no
// point. Returns the centres that still miss by more than the whole bound
// there.
nlohmann::json refine_grid(std::vector<double>& xs, std::vector<double>& ys,
                           const std::function<void(double x, double y, const std::string& kind)>& simulate,
                           const EachTable& each_table, const EachTable& each_energy = {});

// Adds `add_x` and `add_y` to their axes, each axis kept in order; false
// when both are empty
bool extend_axes(std::vector<double>& xs, std::vector<double>& ys, const std::set<double>& add_x,
                 const std::set<double>& add_y);

bool halving_agrees(double coarse, double fine);

// ---------------------------------------------------------------------------
// unseen points
// ---------------------------------------------------------------------------

// The unseen point furthest past its bound, and the one of the largest
// percent, which can differ when the 2 ps bound governs.
struct Worst {
    size_t by_bound = 0;
    size_t by_percent = 0;
};
Worst worst_of(const std::vector<Judgement>& verdicts);

// Unseen points: off the grid in both axes, the first in the last
// interval of both, from a fixed seed. An axis of one value gives that value.
std::vector<std::pair<double, double>> unseen_points(const std::vector<double>& index_1,
                                                     const std::vector<double>& index_2, int count,
                                                     unsigned seed);

unsigned name_seed(const std::string& text, unsigned seed);

}  // namespace dapath::characterise
