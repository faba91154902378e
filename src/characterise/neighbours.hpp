// ---------------------------------------------------------------------------
// neighbours.hpp  measured points around a new one
// ---------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <utility>

namespace dapath::characterise {

// The measured points closest to (x, y) by log distance: the nearest at or
// below it in both axes, the nearest at or above, and the nearest of all.
// Points are offered in a fixed order, and the first wins a tie.
template <class Result>
class Neighbours {
public:
    Neighbours(double x, double y) : x_(x), y_(y) {}

    void offer(double x, double y, const Result& result)
    {
        const double distance = std::hypot(std::log(x / x_), std::log((y + 1e-15) / (y_ + 1e-15)));
        if (x <= x_ * (1 + 1e-9) && y <= y_ * (1 + 1e-9) && distance < below_distance_) {
            below_ = &result;
            below_distance_ = distance;
        }
        if (x >= x_ * (1 - 1e-9) && y >= y_ * (1 - 1e-9) && distance < above_distance_) {
            above_ = &result;
            above_distance_ = distance;
        }
        if (distance < nearest_distance_) {
            nearest_ = &result;
            nearest_distance_ = distance;
            nearest_x_ = x;
            nearest_y_ = y;
        }
    }

    bool empty() const { return nearest_ == nullptr; }

    // the step comes from the nearest point below, else the nearest
    const Result& for_step() const { return below_ ? *below_ : *nearest_; }

    // The windows come from the nearest point above. Without one they come
    // from the nearest, scaled up by the load and slew ratios (each at
    // least 1), because a larger point takes longer to settle.
    std::pair<const Result*, double> for_window() const
    {
        if (above_)
            return {above_, 1.0};
        return {nearest_, std::max(1.0, (y_ + 2e-15) / (nearest_y_ + 2e-15)) *
                              std::max(1.0, (x_ + 20e-12) / (nearest_x_ + 20e-12))};
    }

private:
    double x_;
    double y_;
    const Result* below_ = nullptr;
    const Result* above_ = nullptr;
    const Result* nearest_ = nullptr;
    double below_distance_ = 1e300;
    double above_distance_ = 1e300;
    double nearest_distance_ = 1e300;
    double nearest_x_ = 0;
    double nearest_y_ = 0;
};

}  // namespace dapath::characterise
