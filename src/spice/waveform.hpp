// ---------------------------------------------------------------------------
// waveform.hpp  normalised input waveform and its committed file
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"
#include "spice/edges.hpp"

#include <optional>
#include <string>
#include <utility>
#include <vector>

namespace dapath::spice {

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

// 15 or more points rising strictly from a share of 0.001 or less to 0.995
// or more, with the delay threshold at time 0 and the slew thresholds 1 apart
void validate(const Waveform& waveform, const Thresholds& thresholds);

// time at which the waveform reaches a share, by linear interpolation
double time_at(const Waveform& waveform, double share);

// ---------------------------------------------------------------------------
// construction
// ---------------------------------------------------------------------------

// Simulated net to waveform. A falling net is mirrored, and the running
// maximum removes the early dip of about 3% and the plateaus before the net
// is resampled at `shares`.
Waveform from_samples(const std::vector<double>& times, const std::vector<double>& voltages, double vdd,
                      bool rising, const Thresholds& thresholds, const std::vector<double>& shares);

// mean time at each share, normalised again and validated
Waveform average(const Waveform& rise, const Waveform& fall, const Thresholds& thresholds);

// mean time at each share of several waveforms, normalised again and
// validated; all must hold the same shares
Waveform average_all(const std::vector<Waveform>& waveforms, const Thresholds& thresholds);

// largest time difference at equal shares
double largest_difference(const Waveform& first, const Waveform& second);

// every point on the line through the first and last, within 1e-9 of the
// time span
bool is_straight(const Waveform& waveform);

// the deck engine's form of a waveform: none for a straight line, which the
// decks drive as a two-point ramp of the same slew
std::optional<InputShape> deck_shape(const Waveform& waveform, const Thresholds& thresholds);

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

// values in shortest round-trip form
void write_input_model(const std::string& path, const InputModel& model, const Thresholds& thresholds);

InputModel read_input_model(const std::string& path, const Thresholds& thresholds);

// ---------------------------------------------------------------------------
// signoff include
// ---------------------------------------------------------------------------

// signoff's [models] waveform: time from the start of the edge in units of
// the slew-threshold time, against share of swing, ends on the rails
std::vector<std::pair<double, double>> signoff_waveform(const Waveform& waveform, const Thresholds& thresholds);

// signoff/input_model.toml text, naming the model file and its run
std::string signoff_include(const InputModel& model, const std::string& model_path, const Thresholds& thresholds);

// [models] waveform of an include; any other key, a missing list or a
// garbled pair is an error
std::vector<std::pair<double, double>> read_signoff_waveform(const std::string& path);

// The include must hold exactly the waveform of the model file.
void check_include(const std::string& include_path, const std::string& model_path, const Thresholds& thresholds);

}  // namespace dapath::spice
