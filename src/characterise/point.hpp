// ---------------------------------------------------------------------------
// point.hpp  one transient point: commands and result line
// ---------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace dapath::characterise {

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

// Conditions of the session, which every result line must repeat.
struct Conditions {
    double vdd = 1.2;
    double temperature = 25.0;
};

// What a point needs beyond its slew and load: the step and the windows.
// Times in seconds.
struct Timing {
    double max_step = 1e-12;
    double settle_rise = 1e-9;   // from the start of the rising input ramp
    double settle_fall = 1e-9;   // from the start of the falling input ramp
};

struct PointRequest {
    std::string tag;             // names corner, cell, arc, state and indices
    std::string input_node;
    std::string output_node;
    double slew = 0.0;           // index value, seconds
    double load = 0.0;           // farads
    bool output_rises_first = false;  // the output edge that a rising input gives
    Timing timing;
};

// One result: edge 0 follows the rising input, edge 1 the falling input.
// Delays and slews in seconds, energies in joules, capacitance in farads.
struct PointResult {
    double delay[2] = {0, 0};
    double slew[2] = {0, 0};
    double internal_energy[2] = {0, 0};
    double input_capacitance[2] = {0, 0};
    double leakage_current[2] = {0, 0};
    double supply = 0.0;
    double temperature = 0.0;
    bool settled = false;
};

// Full input ramp time for an index slew under the header thresholds.
double ramp_time(double slew, const Thresholds& thresholds);

// ngspice commands for one point, ending with the tagged result line and
// `destroy all`.
std::vector<std::string> point_commands(const PointRequest& request, const Thresholds& thresholds,
                                        const Conditions& conditions);

// Reads the tagged line of one point. Throws Error for a missing line, a
// missing or non-numeric value, or a supply or temperature that differs
// from the session's conditions. The load is needed for the CV^2 term.
PointResult read_point(const std::vector<std::string>& lines, const PointRequest& request,
                       const Thresholds& thresholds, const Conditions& conditions);

// Checks a result line's supply and temperature against the session's.
void check_conditions(double supply, double temperature, const Conditions& conditions,
                      const std::string& tag);

}  // namespace dapath::characterise
