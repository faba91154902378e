// ---------------------------------------------------------------------------
// table.cpp  grids, bilinear lookup and error bounds
// ---------------------------------------------------------------------------
#include "characterise/table.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <cmath>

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

double bilinear(const std::vector<double>& index_1, const std::vector<double>& index_2,
                const Grid& values, double x, double y)
{
    if (values.size() != index_1.size())
        throw Error("table rows do not match index_1");
    for (const auto& row : values)
        if (row.size() != index_2.size())
            throw Error("table columns do not match index_2");

    size_t i = interval_of(index_1, x);
    size_t j = interval_of(index_2, y);
    double u = (x - index_1[i]) / (index_1[i + 1] - index_1[i]);
    double v = (y - index_2[j]) / (index_2[j + 1] - index_2[j]);
    return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] +
           (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1];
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

bool halving_agrees(double coarse, double fine)
{
    if (!std::isfinite(coarse) || !std::isfinite(fine))
        return false;
    double bound = std::max(kHalvingFraction * std::fabs(fine), kHalvingSeconds);
    return std::fabs(coarse - fine) <= bound;
}

}  // namespace dapath::characterise
