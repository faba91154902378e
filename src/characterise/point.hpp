// ---------------------------------------------------------------------------
// point.hpp  one transient point: commands and result line
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "spice/edges.hpp"

#include <array>
#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace dapath::characterise {

// a result line with a value missing, as when ngspice stops a transient
class MeasurementFailed : public Error {
public:
    using Error::Error;
};

using spice::InputShape;
using spice::Thresholds;
using spice::ramp_time;
using spice::same_thresholds;
using spice::shaped_edge;

// the supply-charge integrator of the arc deck
constexpr double kChargeFarads = 1e-9;
constexpr double kChargeOhms   = 1e6;

// Conditions of the session, which every result line must repeat.
struct Conditions {
    double vdd = 1.2;
    double temperature = 25.0;
};

// step and settling windows, in seconds
struct Timing {
    double max_step = 1e-12;
    double settle_rise = 1e-9;   // from the start of the rising input edge
    double settle_fall = 1e-9;   // from the start of the falling input edge
};

struct PointRequest {
    std::string tag;             // names corner, cell, arc, state and indices
    std::string input_node;
    std::string output_node;
    double slew = 0.0;           // index value, seconds
    double load = 0.0;           // farads
    bool output_rises_first = false;  // the output edge that a rising input gives
    Timing timing;
    std::optional<InputShape> shape;  // straight ramp when empty
    // i(VDD) at the operating point with the input low and with it high,
    // the leakage taken off each edge's window; without it the energies are
    // not measured
    std::optional<std::array<double, 2>> quiet_supply;
};

// Edge 0 follows the rising input and edge 1 the falling input. Every value
// is in SI units.
struct PointResult {
    double delay[2] = {0, 0};
    double slew[2] = {0, 0};
    double internal_energy[2] = {0, 0};
    double input_capacitance[2] = {0, 0};
    double supply = 0.0;
    double temperature = 0.0;
    bool settled = false;
};

// time from the start of an input edge to its end, ramp_time() without a shape
double edge_time(const PointRequest& request, const Thresholds& thresholds, bool rising);

// time at which an input edge crosses its delay threshold
double input_crossing(const PointRequest& request, const Thresholds& thresholds, double vdd, bool rising);

// Commands of one point, ending in `destroy all`. Each settle window counts
// from the start of its input edge and must hold the whole edge.
std::vector<std::string> point_commands(const PointRequest& request, const Thresholds& thresholds,
                                        const Conditions& conditions);

// The request is needed for its load, which sets the CV^2 term.
PointResult read_point(const std::vector<std::string>& lines, const PointRequest& request,
                       const Thresholds& thresholds, const Conditions& conditions);

// supply and temperature of a result line
void check_conditions(double supply, double temperature, const Conditions& conditions,
                      const std::string& tag);

}  // namespace dapath::characterise
