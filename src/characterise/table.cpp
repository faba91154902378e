// ---------------------------------------------------------------------------
// table.cpp  grids, bilinear lookup, error bounds and unseen points
// ---------------------------------------------------------------------------
#include "characterise/table.hpp"
#include "characterise/function.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>
#include <random>
#include <set>

namespace dapath::characterise {

size_t interval_of(const std::vector<double>& axis, double x)
{
    if (axis.size() < 2)
        throw Error("table axis with fewer than two points");
    for (size_t k = 1; k < axis.size(); ++k)
        if (!(axis[k] > axis[k - 1]))
            throw Error("table axis does not ascend");
    auto upper = std::upper_bound(axis.begin(), axis.end(), x);
    size_t k = upper == axis.begin() ? 0 : size_t(upper - axis.begin()) - 1;
    return std::min(k, axis.size() - 2);
}

namespace {

// the interval that holds x and the weight of its upper end; an axis of one
// value, as a pulse width's related axis is, weighs its one value alone
std::pair<size_t, double> locate(const std::vector<double>& axis, double x)
{
    if (axis.empty())
        throw Error("table axis without a value");
    if (axis.size() == 1)
        return {0, 0.0};
    size_t k = interval_of(axis, x);
    return {k, (x - axis[k]) / (axis[k + 1] - axis[k])};
}

}  // namespace

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const Grid& values, double x, double y)
{
    if (values.size() != index_1.size())
        throw Error("table rows do not match index_1");
    for (const auto& row : values)
        if (row.size() != index_2.size())
            throw Error("table columns do not match index_2");
    if (index_1.size() < 2 && index_2.size() < 2)
        throw Error("table of one point");

    auto [i, u] = locate(index_1, x);
    auto [j, v] = locate(index_2, y);
    size_t i1 = std::min(i + 1, index_1.size() - 1), j1 = std::min(j + 1, index_2.size() - 1);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i1][j] + (1 - u) * v * values[i][j1] +
           u * v * values[i1][j1];
}

nlohmann::json table_json(const std::vector<double>& index_1, const std::vector<double>& index_2, const Grid& values)
{
    return {{"index_1", index_1}, {"index_2", index_2}, {"values", values}};
}

double arc_bound(double reference)
{
    return std::max(kArcErrorFraction * std::fabs(reference), kArcErrorSeconds);
}

double Judgement::percent() const
{
    return reference != 0 ? 100.0 * error / std::fabs(reference) : 0.0;
}

Judgement judge(double model, double reference)
{
    if (!std::isfinite(model) || !std::isfinite(reference))
        throw Error("judge: value is not a number");
    Judgement result;
    result.reference = reference;
    result.error = model - reference;
    result.bound = arc_bound(reference);
    result.within = std::fabs(result.error) <= result.bound;
    return result;
}

Judgement judge_energy(double model, double reference)
{
    if (!std::isfinite(model) || !std::isfinite(reference))
        throw Error("judge_energy: value is not a number");
    if (!(reference > 0))
        throw Error("judge_energy: a cycle energy of " + std::to_string(reference) + " J is not positive");
    Judgement result;
    result.reference = reference;
    result.error = model - reference;
    result.bound = kArcErrorFraction * reference;
    result.within = std::fabs(result.error) <= result.bound;
    return result;
}

bool halving_agrees(double coarse, double fine)
{
    if (!std::isfinite(coarse) || !std::isfinite(fine))
        return false;
    double bound = std::max(kHalvingFraction * std::fabs(fine), kHalvingSeconds);
    return std::fabs(coarse - fine) <= bound;
}

nlohmann::json refine_grid(std::vector<double>& xs, std::vector<double>& ys,
                           const std::function<void(double x, double y, const std::string& kind)>& simulate,
                           const EachTable& each_table, const EachTable& each_energy)
{
    // every table with its own judgement
    using Judge = Judgement (*)(double, double);
    auto every = [&](const std::function<void(const TableValue&, Judge)>& visit) {
        each_table([&](const TableValue& v) { visit(v, judge); });
        if (each_energy)
            each_energy([&](const TableValue& v) { visit(v, judge_energy); });
    };

    // cells along an axis, and the upper end of cell k; an axis of one value
    // is one cell of no width
    if (xs.empty() || ys.empty() || (xs.size() == 1 && ys.size() == 1))
        throw Error("refine_grid: a grid needs two or more values along one axis");
    auto cells = [](const std::vector<double>& axis) { return axis.size() == 1 ? size_t(1) : axis.size() - 1; };
    auto above = [](const std::vector<double>& axis, size_t k) { return axis.size() == 1 ? k : k + 1; };

    nlohmann::json misses = nlohmann::json::array();
    while (true) {
        misses = nlohmann::json::array();
        for (double x : xs)
            for (double y : ys)
                simulate(x, y, "grid");

        struct Miss {
            size_t i, j;
            double worst;
        };
        std::vector<Miss> failing;
        for (size_t i = 0; i < cells(xs); ++i)
            for (size_t j = 0; j < cells(ys); ++j) {
                const size_t i1 = above(xs, i), j1 = above(ys, j);
                double xc = 0.5 * (xs[i] + xs[i1]), yc = 0.5 * (ys[j] + ys[j1]);
                simulate(xc, yc, "probe");
                double worst = 0;
                every([&](const TableValue& v, Judge judged) {
                    double interpolated =
                        0.25 * (v(xs[i], ys[j]) + v(xs[i1], ys[j]) + v(xs[i], ys[j1]) + v(xs[i1], ys[j1]));
                    Judgement verdict = judged(interpolated, v(xc, yc));
                    worst = std::max(worst, std::fabs(verdict.error) / verdict.bound);
                });
                if (worst > kRefineShareOfBound)
                    failing.push_back({i, j, worst});
            }
        if (failing.empty())
            break;

        std::set<double> add_x, add_y;
        for (const auto& miss : failing) {
            size_t i = miss.i, j = miss.j;
            const size_t i1 = above(xs, i), j1 = above(ys, j);
            double xc = 0.5 * (xs[i] + xs[i1]), yc = 0.5 * (ys[j] + ys[j1]);
            // edge midpoints tell which axis bends
            simulate(xc, ys[j], "probe");
            simulate(xs[i], yc, "probe");
            double bend_x = 0, bend_y = 0;
            every([&](const TableValue& v, Judge judged) {
                Judgement along_x = judged(0.5 * (v(xs[i], ys[j]) + v(xs[i1], ys[j])), v(xc, ys[j]));
                Judgement along_y = judged(0.5 * (v(xs[i], ys[j]) + v(xs[i], ys[j1])), v(xs[i], yc));
                bend_x = std::max(bend_x, std::fabs(along_x.error) / along_x.bound);
                bend_y = std::max(bend_y, std::fabs(along_y.error) / along_y.bound);
            });
            // a point on the other axis cannot straighten this bend, and an
            // axis of one value takes none
            bool along_x = ys.size() == 1 || (xs.size() > 1 && bend_x >= bend_y);
            if (along_x && int(xs.size() + add_x.size()) < kMaxAxisPoints)
                add_x.insert(xc);
            else if (!along_x && int(ys.size() + add_y.size()) < kMaxAxisPoints)
                add_y.insert(yc);
            else if (miss.worst > 1.0)
                misses.push_back({{"slew", xc}, {"load", yc}, {"axis", along_x ? "slew" : "load"},
                                  {"worst_over_bound", miss.worst}});
        }
        if (!extend_axes(xs, ys, add_x, add_y))
            break;
    }
    return misses;
}

bool extend_axes(std::vector<double>& xs, std::vector<double>& ys, const std::set<double>& add_x,
                 const std::set<double>& add_y)
{
    if (add_x.empty() && add_y.empty())
        return false;
    xs.insert(xs.end(), add_x.begin(), add_x.end());
    ys.insert(ys.end(), add_y.begin(), add_y.end());
    std::sort(xs.begin(), xs.end());
    std::sort(ys.begin(), ys.end());
    return true;
}

// ---------------------------------------------------------------------------
// unseen points
// ---------------------------------------------------------------------------

unsigned name_seed(const std::string& text, unsigned seed)
{
    // FNV-1a, so the draw does not depend on the standard library's hash
    unsigned hash = 2166136261u ^ seed;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 16777619u;
    }
    return hash;
}

std::vector<std::pair<double, double>> unseen_points(const std::vector<double>& index_1,
                                                     const std::vector<double>& index_2, int count,
                                                     unsigned seed)
{
    if (index_1.empty() || index_2.empty() || (index_1.size() < 2 && index_2.size() < 2))
        throw Error("unseen points need two or more index values along one axis");
    std::mt19937 generator(seed);
    auto uniform = [&] { return double(generator() >> 8) / double(1u << 24); };
    auto place = [&](const std::vector<double>& axis, bool last) {
        if (axis.size() == 1)
            return axis[0];
        size_t intervals = axis.size() - 1;
        size_t k = last ? intervals - 1 : size_t(generator() % intervals);
        double u = 0.2 + 0.6 * uniform();
        return axis[k] + u * (axis[k + 1] - axis[k]);
    };
    std::vector<std::pair<double, double>> points;
    for (int n = 0; n < count; ++n) {
        double x = place(index_1, n == 0);
        double y = place(index_2, n == 0);
        points.emplace_back(x, y);
    }
    return points;
}

Worst worst_of(const std::vector<Judgement>& verdicts)
{
    if (verdicts.empty())
        throw Error("no unseen points to judge");
    std::vector<double> over_bound, percent;
    for (const auto& verdict : verdicts) {
        over_bound.push_back(std::fabs(verdict.error) / verdict.bound);
        percent.push_back(std::fabs(verdict.percent()));
    }
    return {slowest(over_bound), slowest(percent)};
}

}  // namespace dapath::characterise
