// ---------------------------------------------------------------------------
// test_waveform.cpp  normalised input waveform and input model file
// ---------------------------------------------------------------------------
#include "characterise/point.hpp"
#include "common/files.hpp"
#include "helpers.hpp"
#include "spice/waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <limits>
#include <unistd.h>

using namespace dapath;
using namespace dapath::spice;

using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace fs = std::filesystem;

namespace {

const double kVdd = 1.2;
const double kNaN = std::numeric_limits<double>::quiet_NaN();

std::string case_path(const std::string& name)
{
    return test_helpers::test_folder() + "/cases/waveform/" + name + ".toml";
}

std::string refusal(const std::string& name)
{
    return error_of([&] { read_input_model(case_path(name), Thresholds{}); });
}

// folder removed when the test ends
struct Scratch {
    fs::path folder;

    explicit Scratch(const std::string& name)
        : folder(fs::temp_directory_path() / fmt::format("dapath_waveform_{}_{}", name, getpid()))
    {
        fs::remove_all(folder);
        fs::create_directories(folder);
    }
    ~Scratch() { fs::remove_all(folder); }

    std::string path(const std::string& name) const { return (folder / name).string(); }
};

// straight line on the shares k/20, normalised to 20/80 and 50
Waveform line_of(const std::vector<double>& shares)
{
    Waveform waveform;
    waveform.shares = shares;
    for (double share : shares)
        waveform.times.push_back((share - 0.5) / 0.6);
    return waveform;
}

std::vector<double> twentieths(int last)
{
    std::vector<double> shares;
    for (int index = 0; index <= last; ++index)
        shares.push_back(index / 20.0);
    return shares;
}

// two made-up edges, both normalised to 20/80 and 50 on grid points
const std::vector<double> kShares = {0.0, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6,
                                     0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 1.0};
const std::vector<double> kRise = {-0.9, -0.8, -0.7, -0.5, -0.3, -0.15, 0.0, 0.15,
                                   0.3, 0.5, 0.65, 0.85, 1.2, 1.6, 2.2};
const std::vector<double> kFall = {-0.6, -0.5, -0.45, -0.4, -0.3, -0.2, 0.0, 0.1,
                                   0.3, 0.6, 0.8, 1.1, 1.6, 2.2, 3.0};
const std::vector<double> kMean = {-0.75, -0.65, -0.575, -0.45, -0.3, -0.175, 0.0, 0.125,
                                   0.3, 0.55, 0.725, 0.975, 1.4, 1.9, 2.6};

Waveform made(const std::vector<double>& times, const std::vector<double>& shares = kShares)
{
    return Waveform{times, shares};
}

// crossing of a voltage level on PWL points, by linear interpolation
double crossing(const std::vector<std::pair<double, double>>& points, double level)
{
    for (size_t index = 1; index < points.size(); ++index) {
        const auto [time0, volts0] = points[index - 1];
        const auto [time1, volts1] = points[index];
        if ((volts0 - level) * (volts1 - level) <= 0 && volts0 != volts1)
            return time0 + (level - volts0) / (volts1 - volts0) * (time1 - time0);
    }
    ADD_FAILURE() << "no crossing of " << level << " V";
    return kNaN;
}

// threshold-to-threshold time of one PWL edge
double window_of(const std::vector<std::pair<double, double>>& points, bool rising, const Thresholds& thresholds)
{
    if (rising)
        return crossing(points, thresholds.slew_upper_rise * kVdd) - crossing(points, thresholds.slew_lower_rise * kVdd);
    return crossing(points, thresholds.slew_lower_fall * kVdd) - crossing(points, thresholds.slew_upper_fall * kVdd);
}

void expect_strictly_rising(const std::vector<double>& values)
{
    for (size_t index = 1; index < values.size(); ++index)
        EXPECT_GT(values[index], values[index - 1]) << "at point " << index + 1;
}

// a rising net with a 3% dip, a plateau at 40% and a bump inside it
const std::vector<double> kNetTimes  = {0e-12, 1e-12, 2e-12, 3e-12, 3.5e-12, 4e-12, 5e-12, 6e-12};
const std::vector<double> kNetShares = {0.0, -0.03, 0.0, 0.4, 0.38, 0.4, 0.7, 1.0};
const std::vector<double> kResample  = {0.001, 0.01, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5,
                                        0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 0.995};

std::vector<double> volts_of(const std::vector<double>& shares, bool rising)
{
    std::vector<double> volts;
    for (double share : shares)
        volts.push_back(rising ? share * kVdd : (1.0 - share) * kVdd);
    return volts;
}

}  // namespace

// ---------------------------------------------------------------------------
// validate
// ---------------------------------------------------------------------------

TEST(Validate, StraightLineAndMadeUpEdgesPass)
{
    EXPECT_NO_THROW(validate(line_of(twentieths(20)), Thresholds{}));
    EXPECT_NO_THROW(validate(made(kRise), Thresholds{}));
    EXPECT_NO_THROW(validate(made(kFall), Thresholds{}));
}

TEST(Validate, SharesThatDoNotAscendFail)
{
    Waveform waveform = line_of(twentieths(20));
    std::swap(waveform.shares[7], waveform.shares[8]);
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "shares do not rise strictly"));

    waveform = line_of(twentieths(20));
    waveform.shares[8] = waveform.shares[7];
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "shares do not rise strictly"));
}

TEST(Validate, TimesThatDoNotAscendFail)
{
    Waveform waveform = made(kRise);
    waveform.times[12] = waveform.times[11];
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "times do not rise strictly"));
}

TEST(Validate, StopBelowUpperThresholdFails)
{
    std::vector<double> shares = twentieths(14);
    shares.push_back(0.7999);
    std::string message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "below the rising upper slew threshold 0.8")) << message;

    shares.back() = 0.8;
    message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_FALSE(contains(message, "slew threshold")) << message;
    EXPECT_TRUE(contains(message, "below 0.995")) << message;
}

TEST(Validate, StartAtLowerThresholdFails)
{
    std::vector<double> shares = {0.2};
    for (int index = 1; index <= 16; ++index)
        shares.push_back(0.2 + index * 0.05);
    std::string message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "not below the rising lower slew threshold 0.2")) << message;
}

TEST(Validate, FifteenPointsPassFourteenFail)
{
    std::vector<double> shares = {0.0, 0.1, 0.2, 0.3, 0.4, 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 1.0};
    ASSERT_EQ(shares.size(), 15u);
    EXPECT_NO_THROW(validate(line_of(shares), Thresholds{}));

    shares.erase(shares.begin() + 5);
    std::string message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "14 points, at least 15")) << message;
}

TEST(Validate, FirstShareLimitIsOneThousandth)
{
    std::vector<double> shares = twentieths(20);
    shares.front() = 0.001;
    EXPECT_NO_THROW(validate(line_of(shares), Thresholds{}));

    shares.front() = 0.0011;
    std::string message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "starts at share 0.0011, above 0.001")) << message;
}

TEST(Validate, LastShareLimitIs0p995)
{
    std::vector<double> shares = twentieths(20);
    shares.back() = 0.995;
    EXPECT_NO_THROW(validate(line_of(shares), Thresholds{}));

    shares.back() = 0.9949;
    std::string message = error_of([&] { validate(line_of(shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "stops at share 0.9949, below 0.995")) << message;
}

TEST(Validate, ThresholdTimeMustBeOneWithin1e9)
{
    for (double factor : {1 + 0.5e-9, 1 - 0.5e-9}) {
        Waveform waveform = line_of(twentieths(20));
        for (double& time : waveform.times)
            time *= factor;
        EXPECT_NO_THROW(validate(waveform, Thresholds{})) << factor;
    }
    for (double factor : {1 + 2e-9, 1 - 2e-9}) {
        Waveform waveform = line_of(twentieths(20));
        for (double& time : waveform.times)
            time *= factor;
        std::string message = error_of([&] { validate(waveform, Thresholds{}); });
        EXPECT_TRUE(contains(message, "threshold-to-threshold time")) << factor << ": " << message;
    }
}

TEST(Validate, DelayTimeMustBeZeroWithin1e9)
{
    for (double shift : {0.5e-9, -0.5e-9}) {
        Waveform waveform = line_of(twentieths(20));
        for (double& time : waveform.times)
            time += shift;
        EXPECT_NO_THROW(validate(waveform, Thresholds{})) << shift;
    }
    for (double shift : {2e-9, -2e-9}) {
        Waveform waveform = line_of(twentieths(20));
        for (double& time : waveform.times)
            time += shift;
        std::string message = error_of([&] { validate(waveform, Thresholds{}); });
        EXPECT_TRUE(contains(message, "delay-threshold time")) << shift << ": " << message;
    }
}

TEST(Validate, NonFiniteAndUnequalListsFail)
{
    Waveform waveform = made(kRise);
    waveform.times[4] = kNaN;
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "not finite"));

    waveform = made(kRise);
    waveform.shares.back() = INFINITY;
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "not finite"));

    waveform = made(kRise);
    waveform.times.pop_back();
    EXPECT_TRUE(contains(error_of([&] { validate(waveform, Thresholds{}); }), "14 times and 15 shares"));

    EXPECT_THROW(validate(Waveform{}, Thresholds{}), Error);
}

TEST(Validate, GivenThresholdsSetTheNormalisation)
{
    Thresholds wide;
    wide.slew_lower_rise = wide.slew_lower_fall = 0.1;
    wide.slew_upper_rise = wide.slew_upper_fall = 0.9;

    EXPECT_THROW(validate(line_of(twentieths(20)), wide), Error);
    Waveform ramp = straight_ramp(wide);
    EXPECT_NO_THROW(validate(ramp, wide));
    EXPECT_NEAR(time_at(ramp, 0.9) - time_at(ramp, 0.1), 1.0, 1e-12);
    EXPECT_THROW(validate(ramp, Thresholds{}), Error);

    Thresholds reversed;
    reversed.slew_lower_rise = 0.8;
    reversed.slew_upper_rise = 0.2;
    EXPECT_TRUE(contains(error_of([&] { validate(line_of(twentieths(20)), reversed); }), "rising slew thresholds"));
}

// ---------------------------------------------------------------------------
// stretch
// ---------------------------------------------------------------------------

TEST(Stretch, RisingEdgeMeasuresTheIndexSlew)
{
    const Waveform waveform = read_input_model(case_path("curved"), Thresholds{}).waveform;
    const double slew = 57.6e-12, start = 10e-12;
    const auto points = stretch(waveform, slew, start, kVdd, true, Thresholds{});

    ASSERT_EQ(points.size(), waveform.shares.size());
    EXPECT_EQ(points.front().first, start);
    EXPECT_EQ(points.front().second, 0.0);
    EXPECT_EQ(points.back().second, kVdd);
    EXPECT_NEAR(window_of(points, true, Thresholds{}), slew, 1e-9 * slew);
}

TEST(Stretch, FallingEdgeIsMirroredAndMeasuresTheIndexSlew)
{
    const Waveform waveform = read_input_model(case_path("curved"), Thresholds{}).waveform;
    const double slew = 0.4842e-9, start = 1.2e-9;
    const auto rising = stretch(waveform, slew, start, kVdd, true, Thresholds{});
    const auto falling = stretch(waveform, slew, start, kVdd, false, Thresholds{});

    EXPECT_EQ(falling.front().first, start);
    EXPECT_EQ(falling.front().second, kVdd);
    EXPECT_EQ(falling.back().second, 0.0);
    EXPECT_NEAR(window_of(falling, false, Thresholds{}), slew, 1e-9 * slew);
    for (size_t index = 0; index < falling.size(); ++index) {
        EXPECT_EQ(falling[index].first, rising[index].first);
        EXPECT_NEAR(falling[index].second, kVdd - rising[index].second, 1e-15);
    }
}

TEST(Stretch, DerateScalesTheThresholdTime)
{
    const Waveform waveform = read_input_model(case_path("curved"), Thresholds{}).waveform;
    Thresholds derated;
    derated.slew_derate = 0.5;
    const double slew = 0.1e-9;
    for (bool rising : {true, false}) {
        const auto points = stretch(waveform, slew, 0.0, kVdd, rising, derated);
        const double window = window_of(points, rising, derated);
        EXPECT_NEAR(window, 0.5 * slew, 1e-9 * slew) << rising;
        EXPECT_NEAR(window / derated.slew_derate, slew, 1e-9 * slew) << rising;
    }
}

TEST(Stretch, FallingEdgeUsesItsOwnThresholds)
{
    Thresholds thresholds;
    thresholds.slew_lower_fall = 0.3;
    thresholds.slew_upper_fall = 0.7;
    thresholds.slew_derate = 0.8;
    const Waveform waveform = read_input_model(case_path("curved"), thresholds).waveform;
    const double slew = 0.2e-9;

    const auto falling = stretch(waveform, slew, 0.0, kVdd, false, thresholds);
    EXPECT_NEAR(window_of(falling, false, thresholds) / 0.8, slew, 1e-9 * slew);
    const auto rising = stretch(waveform, slew, 0.0, kVdd, true, thresholds);
    EXPECT_NEAR(window_of(rising, true, thresholds) / 0.8, slew, 1e-9 * slew);
}

TEST(Stretch, StraightRampGivesTheRampOfRampTime)
{
    for (double derate : {1.0, 0.7}) {
        Thresholds thresholds;
        thresholds.slew_derate = derate;
        const double slew = 0.2e-9, start = 10e-12;
        const double ramp = characterise::ramp_time(slew, thresholds);

        for (bool rising : {true, false}) {
            const auto points = stretch(straight_ramp(thresholds), slew, start, kVdd, rising, thresholds);
            EXPECT_EQ(points.front().first, start);
            EXPECT_NEAR(points.back().first, start + ramp, 1e-12 * ramp) << derate << " " << rising;
            EXPECT_EQ(points.back().second, rising ? kVdd : 0.0);
            for (const auto& [time, volts] : points) {
                const double along = (time - start) / ramp;
                EXPECT_NEAR(volts, rising ? along * kVdd : (1.0 - along) * kVdd, 1e-12);
            }
        }
    }
}

TEST(Stretch, BadSlewSupplyOrWaveformFail)
{
    const Waveform waveform = made(kRise);
    EXPECT_THROW(stretch(waveform, 0.0, 0.0, kVdd, true, Thresholds{}), Error);
    EXPECT_THROW(stretch(waveform, -1e-12, 0.0, kVdd, true, Thresholds{}), Error);
    EXPECT_THROW(stretch(waveform, kNaN, 0.0, kVdd, true, Thresholds{}), Error);
    EXPECT_THROW(stretch(waveform, 1e-12, kNaN, kVdd, true, Thresholds{}), Error);
    EXPECT_THROW(stretch(waveform, 1e-12, 0.0, 0.0, true, Thresholds{}), Error);

    Thresholds derated;
    derated.slew_derate = 0.0;
    EXPECT_THROW(stretch(waveform, 1e-12, 0.0, kVdd, true, derated), Error);

    Waveform broken = waveform;
    broken.shares.resize(10);
    broken.times.resize(10);
    EXPECT_THROW(stretch(broken, 1e-12, 0.0, kVdd, true, Thresholds{}), Error);
}

// ---------------------------------------------------------------------------
// from_samples
// ---------------------------------------------------------------------------

TEST(FromSamples, DipAndPlateauGiveAStrictlyRisingWaveform)
{
    const Waveform waveform =
        from_samples(kNetTimes, volts_of(kNetShares, true), kVdd, true, Thresholds{}, kResample);

    ASSERT_EQ(waveform.shares, kResample);
    expect_strictly_rising(waveform.times);
    EXPECT_NO_THROW(validate(waveform, Thresholds{}));

    // 20% at 2.5 ps, 50% at 13/3 ps and 80% at 16/3 ps on the running maximum
    EXPECT_NEAR(time_at(waveform, 0.2), -11.0 / 17.0, 1e-12);
    EXPECT_NEAR(time_at(waveform, 0.4), -8.0 / 17.0, 1e-12);
    EXPECT_NEAR(time_at(waveform, 0.5), 0.0, 1e-12);
    EXPECT_NEAR(time_at(waveform, 0.7), 4.0 / 17.0, 1e-12);
    EXPECT_NEAR(time_at(waveform, 0.8), 6.0 / 17.0, 1e-12);
    EXPECT_NEAR(time_at(waveform, 0.001), (2.0025 - 13.0 / 3.0) * 6.0 / 17.0, 1e-12);
}

TEST(FromSamples, FallingNetIsMirrored)
{
    const Waveform rising =
        from_samples(kNetTimes, volts_of(kNetShares, true), kVdd, true, Thresholds{}, kResample);
    const Waveform falling =
        from_samples(kNetTimes, volts_of(kNetShares, false), kVdd, false, Thresholds{}, kResample);
    EXPECT_LE(largest_difference(rising, falling), 1e-12);
}

TEST(FromSamples, NetMustReachTheLastShare)
{
    std::vector<double> shares = kNetShares;
    shares.back() = 0.9951;
    EXPECT_NO_THROW(from_samples(kNetTimes, volts_of(shares, true), kVdd, true, Thresholds{}, kResample));

    shares.back() = 0.9949;
    std::string message =
        error_of([&] { from_samples(kNetTimes, volts_of(shares, true), kVdd, true, Thresholds{}, kResample); });
    EXPECT_TRUE(contains(message, "never reaches share 0.995")) << message;
}

TEST(FromSamples, NetMustStartBelowTheFirstShare)
{
    std::vector<double> shares = kNetShares;
    shares.front() = 0.002;
    std::string message =
        error_of([&] { from_samples(kNetTimes, volts_of(shares, true), kVdd, true, Thresholds{}, kResample); });
    EXPECT_TRUE(contains(message, "at or above share 0.001")) << message;
}

TEST(FromSamples, GarbledNetsFail)
{
    const std::vector<double> volts = volts_of(kNetShares, true);
    auto attempt = [&](std::vector<double> times, std::vector<double> voltages, double vdd,
                       std::vector<double> shares) {
        return error_of([&] { from_samples(times, voltages, vdd, true, Thresholds{}, shares); });
    };

    std::vector<double> swapped = kNetTimes;
    std::swap(swapped[3], swapped[4]);
    EXPECT_TRUE(contains(attempt(swapped, volts, kVdd, kResample), "out of time order"));
    EXPECT_TRUE(contains(attempt({}, {}, kVdd, kResample), "no samples"));
    EXPECT_TRUE(contains(attempt(kNetTimes, {0.0, 1.2}, kVdd, kResample), "8 times and 2 voltages"));

    std::vector<double> holed = volts;
    holed[5] = kNaN;
    EXPECT_TRUE(contains(attempt(kNetTimes, holed, kVdd, kResample), "not finite"));
    EXPECT_TRUE(contains(attempt(kNetTimes, volts, 0.0, kResample), "supply"));

    std::vector<double> few(kResample.begin(), kResample.begin() + 14);
    EXPECT_TRUE(contains(attempt(kNetTimes, volts, kVdd, few), "at least 15"));
    std::vector<double> unordered = kResample;
    std::swap(unordered[2], unordered[3]);
    EXPECT_TRUE(contains(attempt(kNetTimes, volts, kVdd, unordered), "do not rise strictly"));
}

// ---------------------------------------------------------------------------
// average and largest_difference
// ---------------------------------------------------------------------------

TEST(Average, MeanOfTwoEdgesMatchesExpectedTimes)
{
    for (const Waveform& mean :
         {average(made(kRise), made(kFall), Thresholds{}), average(made(kFall), made(kRise), Thresholds{})}) {
        ASSERT_EQ(mean.shares, kShares);
        ASSERT_EQ(mean.times.size(), kMean.size());
        for (size_t index = 0; index < kMean.size(); ++index)
            EXPECT_NEAR(mean.times[index], kMean[index], 1e-12) << "share " << kShares[index];
        EXPECT_NO_THROW(validate(mean, Thresholds{}));
    }
}

TEST(Average, LargestDifferenceInBothOrders)
{
    EXPECT_NEAR(largest_difference(made(kRise), made(kFall)), 0.8, 1e-12);
    EXPECT_NEAR(largest_difference(made(kFall), made(kRise)), 0.8, 1e-12);
    EXPECT_NEAR(largest_difference(made(kRise), made(kMean)), 0.4, 1e-12);
    EXPECT_NEAR(largest_difference(made(kMean), made(kFall)), 0.4, 1e-12);
    EXPECT_EQ(largest_difference(made(kRise), made(kRise)), 0.0);

    // largest at the first share instead of the last
    std::vector<double> early = kRise;
    early.front() = -2.0;
    early.back() = 2.5;
    EXPECT_NEAR(largest_difference(made(kRise), made(early)), 1.1, 1e-12);
    EXPECT_NEAR(largest_difference(made(early), made(kRise)), 1.1, 1e-12);
}

TEST(Average, DifferentSharesFail)
{
    std::vector<double> shares = kShares;
    shares[4] = 0.31;
    std::string message = error_of([&] { average(made(kRise), made(kFall, shares), Thresholds{}); });
    EXPECT_TRUE(contains(message, "differ in share 5")) << message;
    EXPECT_THROW(largest_difference(made(kRise, shares), made(kFall)), Error);

    Waveform shorter = made(kFall);
    shorter.times.pop_back();
    shorter.shares.pop_back();
    EXPECT_THROW(average(made(kRise), shorter, Thresholds{}), Error);
    EXPECT_THROW(largest_difference(shorter, made(kRise)), Error);
}

TEST(Average, InvalidEdgeFails)
{
    Waveform stale = made(kFall);
    for (double& time : stale.times)
        time *= 1.01;
    EXPECT_TRUE(contains(error_of([&] { average(made(kRise), stale, Thresholds{}); }), "threshold-to-threshold"));
}

// ---------------------------------------------------------------------------
// lib/input_model.toml
// ---------------------------------------------------------------------------

TEST(InputModel, CurvedCaseReads)
{
    InputModel model = read_input_model(case_path("curved"), Thresholds{});
    EXPECT_EQ(model.run, "20261220T101500Z-1a2b3c4");
    EXPECT_EQ(model.capacitance, Capacitance::delay_equivalent);
    ASSERT_EQ(model.waveform.shares.size(), 18u);
    EXPECT_EQ(model.waveform.shares.front(), 0.001);
    EXPECT_EQ(model.waveform.shares.back(), 0.995);
    EXPECT_EQ(time_at(model.waveform, 0.5), 0.0);
}

TEST(InputModel, WrittenTableReadsBackEqual)
{
    Scratch scratch("roundtrip");
    const Waveform sampled =
        from_samples(kNetTimes, volts_of(kNetShares, true), kVdd, true, Thresholds{}, kResample);

    for (const InputModel& model :
         {InputModel{sampled, Capacitance::delay_slew_mean, "20261220T101500Z-1a2b3c4-dirty"},
          InputModel{straight_ramp(Thresholds{}), Capacitance::charge_over_swing, "ramp"},
          read_input_model(case_path("curved"), Thresholds{})}) {
        const std::string path = scratch.path("input_model.toml");
        write_input_model(path, model, Thresholds{});
        EXPECT_TRUE(read_file(path).rfind("# Generated by dapath calibrate. Do not edit.\n", 0) == 0);
        EXPECT_FALSE(fs::exists(path + ".tmp"));

        InputModel back = read_input_model(path, Thresholds{});
        EXPECT_EQ(back.run, model.run);
        EXPECT_EQ(back.capacitance, model.capacitance);
        ASSERT_EQ(back.waveform.times.size(), model.waveform.times.size());
        ASSERT_EQ(back.waveform.shares.size(), model.waveform.shares.size());
        for (size_t index = 0; index < model.waveform.times.size(); ++index) {
            EXPECT_NEAR(back.waveform.times[index], model.waveform.times[index], 1e-12);
            EXPECT_NEAR(back.waveform.shares[index], model.waveform.shares[index], 1e-12);
        }
    }
}

TEST(InputModel, WriteRefusesInvalidWaveformAndRunName)
{
    Scratch scratch("refusal");
    const std::string path = scratch.path("input_model.toml");

    Waveform stale = made(kRise);
    stale.times.back() = stale.times[12];
    EXPECT_THROW(write_input_model(path, {stale, Capacitance::charge_over_swing, "run"}, Thresholds{}), Error);
    EXPECT_THROW(write_input_model(path, {made(kRise), Capacitance::charge_over_swing, ""}, Thresholds{}), Error);
    EXPECT_THROW(write_input_model(path, {made(kRise), Capacitance::charge_over_swing, "a\"b"}, Thresholds{}),
                 Error);
    EXPECT_FALSE(fs::exists(path));
}

TEST(InputModel, MissingFileFails)
{
    std::string message = refusal("absent");
    EXPECT_TRUE(contains(message, "absent.toml: input model file is missing")) << message;
}

TEST(InputModel, UnknownKeyFails)
{
    std::string message = refusal("unknown_key");
    EXPECT_TRUE(contains(message, "unknown_key.toml:4: unknown key margin")) << message;
}

TEST(InputModel, UnknownCapacitanceNameFails)
{
    std::string message = refusal("unknown_capacitance");
    EXPECT_TRUE(contains(message, "unknown capacitance definition \"pin_charge\"")) << message;
}

TEST(InputModel, GarbledNumberFails)
{
    std::string message = refusal("garbled_number");
    EXPECT_TRUE(contains(message, "garbled_number.toml:36:")) << message;
}

TEST(InputModel, MissingOrWronglyTypedKeyFails)
{
    std::string message = refusal("missing_capacitance");
    EXPECT_TRUE(contains(message, "capacitance is missing")) << message;
    message = refusal("run_number");
    EXPECT_TRUE(contains(message, "run must be a string")) << message;
}

TEST(InputModel, WaveformStoppingBelowUpperThresholdFails)
{
    std::string message = refusal("stops_early");
    EXPECT_TRUE(contains(message, "below the rising upper slew threshold 0.8")) << message;
}

TEST(InputModel, CapacitanceNamesRoundTrip)
{
    ASSERT_EQ(capacitance_names().size(), 3u);
    for (const std::string& name : capacitance_names())
        EXPECT_EQ(capacitance_name(capacitance_named(name)), name);
    EXPECT_THROW(capacitance_named("kit"), Error);
    EXPECT_THROW(capacitance_named(""), Error);
}

// ---------------------------------------------------------------------------
// averages over corners
// ---------------------------------------------------------------------------

TEST(AverageAll, MeanOfThreeInAnyOrderMatchesAverageOfTwo)
{
    const Waveform two = average(made(kRise), made(kFall), Thresholds{});
    for (const auto& list : {std::vector<Waveform>{made(kRise), made(kFall)},
                             std::vector<Waveform>{made(kFall), made(kRise)},
                             std::vector<Waveform>{made(kRise), made(kMean), made(kFall)},
                             std::vector<Waveform>{made(kFall), made(kMean), made(kRise)}}) {
        const Waveform mean = average_all(list, Thresholds{});
        ASSERT_EQ(mean.times.size(), two.times.size());
        for (size_t index = 0; index < two.times.size(); ++index)
            EXPECT_NEAR(mean.times[index], two.times[index], 1e-12) << "share " << kShares[index];
    }
    const Waveform single = average_all({made(kRise)}, Thresholds{});
    EXPECT_EQ(largest_difference(single, made(kRise)), 0.0);
}

TEST(AverageAll, EmptyUnequalOrInvalidListsFail)
{
    EXPECT_TRUE(contains(error_of([] { average_all({}, Thresholds{}); }), "no waveform"));
    std::vector<double> shares = kShares;
    shares[4] = 0.31;
    EXPECT_FALSE(error_of([&] { average_all({made(kRise), made(kFall, shares)}, Thresholds{}); }).empty());
    std::vector<double> stale = kRise;
    stale[3] = stale[2];
    EXPECT_FALSE(error_of([&] { average_all({made(kRise), made(stale)}, Thresholds{}); }).empty());
}

// ---------------------------------------------------------------------------
// straight waveforms and the deck's shape
// ---------------------------------------------------------------------------

TEST(Straight, RampIsStraightAndACurveIsNot)
{
    EXPECT_TRUE(is_straight(straight_ramp(Thresholds{})));
    EXPECT_TRUE(is_straight(line_of(twentieths(20))));
    EXPECT_FALSE(is_straight(made(kRise)));
    EXPECT_FALSE(is_straight(made(kFall)));

    // one point off the line by 2e-9 of the span, then by less than 1e-9
    for (const auto& [offset, straight] : {std::pair{2e-9, false}, std::pair{0.5e-9, true}}) {
        Waveform bent = straight_ramp(Thresholds{});
        const double span = bent.times.back() - bent.times.front();
        bent.times[7] += offset * span;
        EXPECT_EQ(is_straight(bent), straight) << offset;
    }
}

TEST(Straight, ShortOrFlatListsFail)
{
    EXPECT_FALSE(error_of([] { is_straight(Waveform{{0.0}, {0.0}}); }).empty());
    EXPECT_FALSE(error_of([] { is_straight(Waveform{{0.0, 1.0}, {0.0, 1.0, 2.0}}); }).empty());
    EXPECT_FALSE(error_of([] { is_straight(Waveform{{0.0, 1.0}, {0.5, 0.5}}); }).empty());
    EXPECT_FALSE(error_of([] { is_straight(Waveform{{0.0, kNaN}, {0.0, 1.0}}); }).empty());
}

TEST(Straight, DeckShapeIsNoneForARampAndTheListForACurve)
{
    EXPECT_FALSE(deck_shape(straight_ramp(Thresholds{}), Thresholds{}).has_value());
    const auto shape = deck_shape(made(kRise), Thresholds{});
    ASSERT_TRUE(shape.has_value());
    ASSERT_EQ(shape->points.size(), kRise.size());
    for (size_t index = 0; index < kRise.size(); ++index) {
        EXPECT_EQ(shape->points[index].first, kRise[index]);
        EXPECT_EQ(shape->points[index].second, kShares[index]);
    }
    std::vector<double> stale = kRise;
    stale[3] = stale[2];
    EXPECT_FALSE(error_of([&] { deck_shape(made(stale), Thresholds{}); }).empty());
}

// ---------------------------------------------------------------------------
// signoff include
// ---------------------------------------------------------------------------

TEST(SignoffInclude, WaveformStartsAtZeroOnTheRailsWithAUnitThresholdTime)
{
    for (const Waveform& waveform : {straight_ramp(Thresholds{}), made(kRise), made(kFall)}) {
        const auto points = signoff_waveform(waveform, Thresholds{});
        ASSERT_EQ(points.size(), waveform.times.size());
        EXPECT_EQ(points.front().first, 0.0);
        EXPECT_EQ(points.front().second, 0.0);
        EXPECT_EQ(points.back().second, 1.0);
        std::vector<std::pair<double, double>> volts;
        for (const auto& [time, share] : points)
            volts.emplace_back(time, share * kVdd);
        EXPECT_NEAR(window_of(volts, true, Thresholds{}), 1.0, 1e-12);
    }

    // the ramp is the ramp of ramp_time() from 0 to 1
    const auto ramp = signoff_waveform(straight_ramp(Thresholds{}), Thresholds{});
    EXPECT_NEAR(ramp.back().first, characterise::ramp_time(1.0, Thresholds{}), 1e-12);
}

TEST(SignoffInclude, WrittenIncludeReadsBackAndAgreesWithItsModel)
{
    Scratch scratch("include");
    for (const InputModel& model : {InputModel{straight_ramp(Thresholds{}), Capacitance::charge_over_swing, "ramp"},
                                    read_input_model(case_path("curved"), Thresholds{})}) {
        const std::string model_path = scratch.path("input_model.toml");
        const std::string include_path = scratch.path("include.toml");
        write_input_model(model_path, model, Thresholds{});
        const std::string text = signoff_include(model, "lib/input_model.toml", Thresholds{});
        EXPECT_EQ(text.rfind("# Generated by dapath calibrate from lib/input_model.toml (run " + model.run, 0), 0u);
        write_file(include_path, text);
        EXPECT_EQ(read_signoff_waveform(include_path), signoff_waveform(model.waveform, Thresholds{}));
        EXPECT_NO_THROW(check_include(include_path, model_path, Thresholds{}));
    }
}

TEST(SignoffInclude, ChangedPointOrCountIsRefused)
{
    Scratch scratch("include_changed");
    const InputModel model = read_input_model(case_path("curved"), Thresholds{});
    const std::string model_path = scratch.path("input_model.toml");
    write_input_model(model_path, model, Thresholds{});

    // the model changed after its include was written
    InputModel other = model;
    other.waveform.times.front() -= 0.1;
    const std::string stale = scratch.path("stale.toml");
    write_file(stale, signoff_include(other, "lib/input_model.toml", Thresholds{}));
    EXPECT_TRUE(contains(error_of([&] { check_include(stale, model_path, Thresholds{}); }), "point"));

    // one point short
    std::string text = signoff_include(model, "lib/input_model.toml", Thresholds{});
    const auto last = text.rfind("    [");
    text.erase(last, text.find('\n', last) - last + 1);
    const std::string shorter = scratch.path("short.toml");
    write_file(shorter, text);
    EXPECT_TRUE(contains(error_of([&] { check_include(shorter, model_path, Thresholds{}); }), "waveform points"));
}

TEST(SignoffInclude, MissingOrGarbledIncludeFails)
{
    Scratch scratch("include_garbled");
    EXPECT_TRUE(contains(error_of([&] { read_signoff_waveform(scratch.path("none.toml")); }), "missing"));
    for (const auto& [text, expected] :
         {std::pair{std::string("[limits]\nx = 1\n"), std::string("unknown key")},
          std::pair{std::string("[models]\nwaveform = []\n"), std::string("[time, share] pairs")},
          std::pair{std::string("[models]\nwaveform = [[0.0, 0.0, 1.0]]\n"), std::string("[time, share]")},
          std::pair{std::string("[models]\nwaveform = [[0.0, \"a\"]]\n"), std::string("list of numbers")},
          std::pair{std::string("[models]\nwaveform = [[0.0, 0.0]]\ndiffers = {}\n"), std::string("unknown key")},
          std::pair{std::string("[models]\nwaveform = [[0.0, 0.0\n"), std::string("")}}) {
        const std::string path = scratch.path("garbled.toml");
        write_file(path, text);
        const std::string message = error_of([&] { read_signoff_waveform(path); });
        EXPECT_FALSE(message.empty()) << text;
        EXPECT_TRUE(contains(message, expected)) << message;
    }
}

// The committed model and its generated include land together.
TEST(SignoffInclude, CommittedIncludeAgreesWithTheCommittedModel)
{
    const std::string root = project_root();
    EXPECT_NO_THROW(check_include(root + "/signoff/input_model.toml", root + "/lib/input_model.toml", Thresholds{}));
    const std::string include = read_file(root + "/signoff/input_model.toml");
    const InputModel model = read_input_model(root + "/lib/input_model.toml", Thresholds{});
    EXPECT_TRUE(contains(include, "(run " + model.run + ")")) << include;
}
