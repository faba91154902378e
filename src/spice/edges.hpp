// ---------------------------------------------------------------------------
// edges.hpp  slew thresholds, input edges and the step they ask for
// ---------------------------------------------------------------------------
#pragma once

#include <utility>
#include <vector>

namespace dapath::spice {

struct Thresholds {
    double input_rise  = 0.5;
    double input_fall  = 0.5;
    double output_rise = 0.5;
    double output_fall = 0.5;
    double slew_lower_rise = 0.2;
    double slew_upper_rise = 0.8;
    double slew_lower_fall = 0.2;
    double slew_upper_fall = 0.8;
    double slew_derate = 1.0;
};

// A normalised rising edge as (time, share) pairs, the list that Waveform
// holds, with the thresholds it was normalised at.
struct InputShape {
    std::vector<std::pair<double, double>> points;
    Thresholds thresholds;
};

// every threshold and the derate equal
bool same_thresholds(const Thresholds& first, const Thresholds& second);

// full ramp time of an index slew
double ramp_time(double slew, const Thresholds& thresholds);

// PWL points (seconds, volts) of one shaped edge from `start`. The time
// between the edge's slew thresholds is slew times the slew derate, as in
// ramp_time(), and the ends lie on the rails. Throws for a shape that does
// not rise strictly, misses a threshold or was normalised at other
// thresholds.
std::vector<std::pair<double, double>> shaped_edge(const InputShape& shape, double slew, double start, double vdd,
                                                   bool rising, const Thresholds& thresholds);

// time from the start of a shaped edge to its end
double shaped_edge_time(const InputShape& shape, double slew, bool rising, const Thresholds& thresholds);

// The smaller of a tenth of the shortest edge and a twentieth of the
// shortest delay, a delay counted as 40 ps where it is shorter (seconds).
// Edges are 20 to 80% times.
double step_limit(const std::vector<double>& edges, const std::vector<double>& delays);

}  // namespace dapath::spice
