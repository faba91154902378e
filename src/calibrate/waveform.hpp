// ---------------------------------------------------------------------------
// waveform.hpp  normalised input waveform and its committed file
// ---------------------------------------------------------------------------
#pragma once

#include "characterise/point.hpp"
#include "common/error.hpp"

#include <string>
#include <utility>
#include <vector>

namespace dapath::calibrate {

using characterise::Thresholds;

// A rising edge as share of the swing (0 to 1) against time. Time is counted
// from the delay-threshold crossing, in units of the time from the lower to
// the upper slew threshold. Both units are set by the rising thresholds, and
// stretch() measures a falling edge at the falling ones.
struct Waveform {
    std::vector<double> times;
    std::vector<double> shares;
};

// ---------------------------------------------------------------------------
// checks and measures
// ---------------------------------------------------------------------------

// Throws Error naming the fault: lists of unequal length, a non-finite value,
// fewer than 15 points, times or shares that do not rise strictly, a share
// outside 0 to 1, shares that do not start below the lower slew threshold or
// do not reach the upper one or the delay threshold (of either edge), a
// first share above 0.001 or a last below 0.995, and a threshold-to-threshold
// time other than 1 or a delay-threshold time other than 0 (within 1e-9).
void validate(const Waveform& waveform, const Thresholds& thresholds);

// time at which the waveform reaches a share, by linear interpolation
double time_at(const Waveform& waveform, double share);

// ---------------------------------------------------------------------------
// construction
// ---------------------------------------------------------------------------

// Simulated net to waveform. A falling net is mirrored so that it rises, and
// the running maximum removes the early dip and the plateaus before the net
// is resampled at `shares`. Throws for empty, unequal or non-finite input,
// times out of order, a net that starts at or above the first share or
// never reaches the last, and a result that fails validate().
Waveform from_samples(const std::vector<double>& times, const std::vector<double>& voltages, double vdd,
                      bool rising, const Thresholds& thresholds, const std::vector<double>& shares);

// mean time at each share, normalised again and validated
Waveform average(const Waveform& rise, const Waveform& fall, const Thresholds& thresholds);

// largest time difference at equal shares
double largest_difference(const Waveform& first, const Waveform& second);

// straight line from share 0 to 1, the ramp of ramp_time()
Waveform straight_ramp(const Thresholds& thresholds, int points = 21);

// PWL points (seconds, volts) of one edge starting at `start`. The edge's
// threshold-to-threshold time is slew times the slew derate, as ramp_time()
// takes it, and it runs from exactly 0 V (vdd falling) to the other rail.
std::vector<std::pair<double, double>> stretch(const Waveform& waveform, double slew, double start, double vdd,
                                               bool rising, const Thresholds& thresholds);

// ---------------------------------------------------------------------------
// lib/input_model.toml
// ---------------------------------------------------------------------------

enum class Capacitance { charge_over_swing, delay_equivalent, delay_slew_mean };

struct InputModel {
    Waveform waveform;
    Capacitance capacitance = Capacitance::charge_over_swing;
    std::string run;
};

const std::vector<std::string>& capacitance_names();
std::string capacitance_name(Capacitance capacitance);
Capacitance capacitance_named(const std::string& name);

// Refuses a waveform that fails validate() and a run name that is empty or
// would need escaping. Values are written in shortest round-trip form.
void write_input_model(const std::string& path, const InputModel& model, const Thresholds& thresholds);

// Throws Error with the path, and the line where there is one, for a missing
// file, a syntax error, a missing, unknown or wrongly typed key, an unknown
// capacitance name and a waveform that fails validate().
InputModel read_input_model(const std::string& path, const Thresholds& thresholds);

}  // namespace dapath::calibrate
