// ---------------------------------------------------------------------------
// test_capacitance.cpp  delay- and slew-equivalent pin capacitance
// ---------------------------------------------------------------------------
#include "calibrate/capacitance.hpp"
#include "calibrate/chain_run.hpp"
#include "calibrate/emulate.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "helpers.hpp"
#include "replay.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/session.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <string>
#include <unistd.h>
#include <vector>

using namespace dapath;
using namespace dapath::calibrate;
using namespace dapath::spice;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::FakeNgspice;
using dapath::test_helpers::Request;

namespace fs = std::filesystem;

namespace {

const std::string kChains = test_helpers::test_folder() + "/cases/calibration";

constexpr double kPico  = 1e-12;
constexpr double kFemto = 1e-15;

std::string run_folder(const std::string& name)
{
    std::string dir =
        (fs::temp_directory_path() / ("dapath_capacitance_" + name + "_" + std::to_string(getpid()))).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

// Allowed difference of the stop rule
double tolerance(double target) { return std::max(kMatchFraction * std::fabs(target), kMatchSeconds); }

}  // namespace

// ---------------------------------------------------------------------------
// stop rule and bisection
// ---------------------------------------------------------------------------

TEST(Bisection, StopRuleIsATenthOfAPercentOrTwoHundredthsOfAPicosecond)
{
    // 100 ps: 0.1% is 0.1 ps
    EXPECT_TRUE(matches({100.099 * kPico, 100 * kPico}));
    EXPECT_TRUE(matches({99.901 * kPico, 100 * kPico}));
    EXPECT_FALSE(matches({100.101 * kPico, 100 * kPico}));
    EXPECT_FALSE(matches({99.899 * kPico, 100 * kPico}));

    // 10 ps: 0.1% is 0.01 ps, so 0.02 ps governs
    EXPECT_TRUE(matches({10.0199 * kPico, 10 * kPico}));
    EXPECT_TRUE(matches({9.9801 * kPico, 10 * kPico}));
    EXPECT_FALSE(matches({10.0201 * kPico, 10 * kPico}));
    EXPECT_FALSE(matches({9.9799 * kPico, 10 * kPico}));
}

TEST(Bisection, FindsRisingAndFallingCurves)
{
    // delay against capacitance, bent, with its answer at 2.53 fF
    auto bent = [](double farads) { return (20 + 9 * farads / kFemto + 2 * std::sqrt(farads / kFemto)) * kPico; };
    const double answer = 2.53 * kFemto;
    const double target = bent(answer);

    int calls = 0;
    Search rising = bisect(kSearchLow, 20 * kFemto, [&](double farads) {
        ++calls;
        return Match{bent(farads), target};
    }, "rising curve");
    EXPECT_TRUE(matches(rising.match));
    EXPECT_LE(std::fabs(bent(rising.capacitance) - target), tolerance(target));
    EXPECT_NEAR(rising.capacitance, answer, tolerance(target) / (9 * kPico / kFemto));
    EXPECT_GE(rising.steps, 1);
    EXPECT_LE(rising.steps, kSearchSteps);
    EXPECT_EQ(calls, rising.steps + 2);

    // the same answer on a curve that falls with capacitance
    auto falling = [&](double farads) { return 200 * kPico - bent(farads); };
    Search found = bisect(kSearchLow, 20 * kFemto, [&](double farads) {
        return Match{falling(farads), 200 * kPico - target};
    }, "falling curve");
    EXPECT_TRUE(matches(found.match));
    EXPECT_NEAR(found.capacitance, answer, tolerance(target) / (9 * kPico / kFemto));
}

TEST(Bisection, WindowThatDoesNotBracketFails)
{
    auto line = [](double farads) { return (30 + 7 * farads / kFemto) * kPico; };
    auto search = [&](double target, int& calls) {
        return error_of([&] {
            bisect(kSearchLow, 10 * kFemto, [&](double farads) {
                ++calls;
                return Match{line(farads), target};
            }, "window");
        });
    };

    // above the high end, below the low end, and just inside both
    int calls = 0;
    std::string above = search(line(10 * kFemto) + 0.001 * kPico, calls);
    EXPECT_TRUE(contains(above, "window: 0.1 to 10 fF does not bracket the real pin's 100.0010 ps")) << above;
    EXPECT_EQ(calls, 2);
    calls = 0;
    std::string below = search(line(kSearchLow) - 0.001 * kPico, calls);
    EXPECT_TRUE(contains(below, "does not bracket")) << below;
    EXPECT_EQ(calls, 2);
    calls = 0;
    EXPECT_EQ(search(line(10 * kFemto) - 0.001 * kPico, calls), "no error");
    calls = 0;
    EXPECT_EQ(search(line(kSearchLow) + 0.001 * kPico, calls), "no error");

    // an empty window and a value that is not a number
    std::string empty = error_of([&] {
        bisect(5 * kFemto, 5 * kFemto, [&](double farads) { return Match{line(farads), 40 * kPico}; }, "empty");
    });
    EXPECT_TRUE(contains(empty, "empty: search window 5 to 5 fF is empty")) << empty;
    std::string missing = error_of([&] {
        bisect(kSearchLow, 10 * kFemto, [&](double farads) {
            return Match{farads > 4 * kFemto && farads < 6 * kFemto ? std::nan("") : line(farads), 50 * kPico};
        }, "nan");
    });
    EXPECT_TRUE(contains(missing, "nan: at 5.050000 fF the capacitor gives nan")) << missing;
}

TEST(Bisection, CountLimitReachedFails)
{
    // Only an exact hit matches, and the dyadic answer is first hit at the
    // halving that its denominator names.
    auto steep = [](double answer) {
        return [answer](double unit) { return Match{100 * kPico + (unit - answer), 100 * kPico}; };
    };
    const double at_twenty = (std::ldexp(1.0, 19) + 1) / std::ldexp(1.0, 20);
    Search last = bisect(0.0, 1.0, steep(at_twenty), "twenty");
    EXPECT_EQ(last.steps, kSearchSteps);
    EXPECT_EQ(last.capacitance, at_twenty);

    const double at_twenty_one = (std::ldexp(1.0, 20) + 1) / std::ldexp(1.0, 21);
    std::string past = error_of([&] { bisect(0.0, 1.0, steep(at_twenty_one), "twenty-one"); });
    EXPECT_TRUE(contains(past, "twenty-one: no match within 0.1% or 0.02 ps after 20 steps")) << past;

    // a curve that jumps over its target never matches
    std::string jump = error_of([&] {
        bisect(kSearchLow, 10 * kFemto, [](double farads) {
            return Match{(farads < 3 * kFemto ? 40 : 42) * kPico, 41 * kPico};
        }, "jump");
    });
    EXPECT_TRUE(contains(jump, "jump: no match")) << jump;
}

// ---------------------------------------------------------------------------
// stand-in simulator
// ---------------------------------------------------------------------------

namespace {

// Made-up driver values in ps against the capacitor in fF, and the real
// pin's values. Rise and fall differ, and so do delay and slew.
struct Line {
    double pin;
    double offset;
    double slope;

    double at(double farads) const { return (offset + slope * farads / kFemto) * kPico; }
    double answer() const { return (pin - offset) / slope * kFemto; }
};

struct Surface {
    Line delay[2] = {{49.4, 30, 7.5}, {47.2, 28, 7.0}};
    Line slew[2] = {{43.0, 20, 5.5}, {32.0, 18, 4.2}};
};

using Change = std::function<void(double farads, const std::string& tag, std::vector<double>& values)>;

// A result line at 1.2 V and 25 C. The driver inverts, so its outputs end
// low after the source rises and high after it falls.
std::vector<double> surface_line(const Surface& surface, const Request& request)
{
    const double farads = std::stod(request.words.back());
    return {surface.delay[0].pin * kPico,    surface.slew[0].pin * kPico,    surface.delay[1].pin * kPico,
            surface.slew[1].pin * kPico,     surface.delay[0].at(farads),    surface.slew[0].at(farads),
            surface.delay[1].at(farads),     surface.slew[1].at(farads),     1.2,
            25,                              0.0,                            1.2,
            0.0,                             1.2,                            farads};
}

struct Log {
    std::vector<std::string> folders;
    std::vector<std::string> decks;
    std::vector<std::string> commands;
    std::vector<double> capacitors;  // of every result line asked for, coarse runs included
};

class Recorder : public spice::Simulator {
public:
    Recorder(std::shared_ptr<Log> log, const Surface& surface, const Change& change)
        : log_(std::move(log)), inner_([this, surface, change](const Request& request) {
              std::vector<double> values = surface_line(surface, request);
              log_->capacitors.push_back(values.back());
              if (change)
                  change(values.back(), request.tag, values);
              return values;
          })
    {
    }

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        log_->commands.insert(log_->commands.end(), commands.begin(), commands.end());
        return inner_.run(commands);
    }
    int transients() const override { return inner_.transients(); }

private:
    std::shared_ptr<Log> log_;
    FakeNgspice inner_;
};

characterise::SimulatorOpener recording(const std::shared_ptr<Log>& log, const Surface& surface = {},
                                        const Change& change = nullptr)
{
    return [=](const std::string& dir, const std::string& deck) -> std::unique_ptr<spice::Simulator> {
        log->folders.push_back(dir);
        log->decks.push_back(read_file(dir + "/" + deck));
        return std::make_unique<Recorder>(log, surface, change);
    };
}

// The result line echoes the capacitor to ten digits.
bool ran_at(const Log& log, double farads)
{
    return std::any_of(log.capacitors.begin(), log.capacitors.end(),
                       [&](double value) { return std::fabs(value - farads) <= 1e-9 * farads; });
}

struct StandIn {
    std::vector<Chain> chains = read_chains(kChains);
    ChainCorner corner = [&] {
        auto sections = spice::read_model_sections(kit::corner_models());
        return chain_corner("typ_1p20V_25C", sections.at("mos_tt"), chains);
    }();
    CellPorts ports = spice::read_subckt_ports(kit::cell_netlist());
    PinCaps record = {{"sg13g2_inv_1/A", {3.7 * kFemto, 3.1 * kFemto, {}}},
                      {"sg13g2_nand2_1/A", {4.2 * kFemto, 3.6 * kFemto, {}}}};
};

const StandIn& standin()
{
    static const StandIn made;
    return made;
}

// one pin on the stand-in, its folder removed afterwards
PinEquivalence search_pin(const std::string& pin, const std::shared_ptr<Log>& log, const Surface& surface = {},
                          const Change& change = nullptr, const PinCaps& record = standin().record,
                          const ChainCorner& corner = standin().corner)
{
    std::string dir = run_folder("standin");
    PinEquivalence result;
    try {
        std::map<std::string, PinEquivalence> found =
            equivalent_pins({pin}, record, corner, dir, recording(log, surface, change));
        result = found.at(pin);
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);
    return result;
}

std::string search_failure(const std::string& pin, const Surface& surface, const Change& change = nullptr,
                           const PinCaps& record = standin().record, const ChainCorner& corner = standin().corner)
{
    return error_of([&] { search_pin(pin, std::make_shared<Log>(), surface, change, record, corner); });
}

}  // namespace

// ---------------------------------------------------------------------------
// searches on the stand-in
// ---------------------------------------------------------------------------

TEST(EquivalentCapacitance, FindsEachEdgeOnTheStandIn)
{
    const Surface surface;
    auto log = std::make_shared<Log>();
    PinEquivalence found = search_pin("sg13g2_inv_1/A", log, surface);
    EXPECT_EQ(found.pin, "sg13g2_inv_1/A");
    EXPECT_EQ(found.corner, "typ_1p20V_25C");
    EXPECT_EQ(found.state, "-");

    // both edges of the pin's input, each by its own line
    for (int edge = 0; edge < 2; ++edge) {
        const EquivalentEdge& result = found.edges[edge];
        const Line& delay = surface.delay[edge];
        const Line& slew = surface.slew[edge];
        EXPECT_NEAR(result.pin.delay, delay.pin * kPico, 1e-18) << edge;
        EXPECT_NEAR(result.pin.slew, slew.pin * kPico, 1e-18) << edge;
        EXPECT_LE(std::fabs(delay.at(result.delay.capacitance) - delay.pin * kPico), tolerance(delay.pin * kPico))
            << edge;
        EXPECT_LE(std::fabs(slew.at(result.slew.capacitance) - slew.pin * kPico), tolerance(slew.pin * kPico))
            << edge;
        EXPECT_NEAR(result.delay.capacitance, delay.answer(), tolerance(delay.pin * kPico) / (delay.slope * 1e3))
            << edge;
        EXPECT_NEAR(result.slew.capacitance, slew.answer(), tolerance(slew.pin * kPico) / (slew.slope * 1e3))
            << edge;
        EXPECT_LE(result.delay.steps, kSearchSteps);
        EXPECT_LE(result.slew.steps, kSearchSteps);
    }
    EXPECT_GT(std::fabs(found.edges[0].delay.capacitance - found.edges[1].delay.capacitance), 0.1 * kFemto);

    // two coarse runs, then the ends of the rising edge's window
    ASSERT_GE(log->capacitors.size(), 5u);
    EXPECT_NEAR(log->capacitors[0], kSearchLow, 1e-24);
    EXPECT_NEAR(log->capacitors[1], 5 * 3.7 * kFemto, 1e-24);
    EXPECT_NEAR(log->capacitors[2], kSearchLow, 1e-24);
    EXPECT_NEAR(log->capacitors[3], 5 * 3.7 * kFemto, 1e-24);
    EXPECT_NEAR(log->capacitors[4], 0.5 * (kSearchLow + 5 * 3.7 * kFemto), 1e-24);
    EXPECT_TRUE(ran_at(*log, 5 * 3.1 * kFemto));

    // every run once, the coarse ones included
    int midpoints = 0;
    for (const auto& edge : found.edges)
        midpoints += edge.delay.steps + edge.slew.steps;
    EXPECT_EQ(found.runs, int(log->capacitors.size()));
    EXPECT_LE(found.runs, 2 + 3 + midpoints);

    // one session, switched to the corner first
    ASSERT_EQ(log->folders.size(), 1u);
    EXPECT_TRUE(contains(log->folders[0], "/sg13g2_inv_1_A")) << log->folders[0];
    EXPECT_EQ(log->commands.front(), standin().corner.setup.switch_commands.front());
    EXPECT_EQ(std::count(log->commands.begin(), log->commands.end(), "alter CL = 1.000000000e-16"), 2);
}

TEST(EquivalentCapacitance, DefinitionsByEdge)
{
    auto log = std::make_shared<Log>();
    std::map<std::string, PinEquivalence> measured = {{"sg13g2_inv_1/A", search_pin("sg13g2_inv_1/A", log)}};
    const PinEquivalence& pin = measured.at("sg13g2_inv_1/A");

    PinCaps delay = equivalent_caps(measured, Definition::delay_equivalent);
    EXPECT_DOUBLE_EQ(delay.at("sg13g2_inv_1/A").rise, pin.edges[0].delay.capacitance);
    EXPECT_DOUBLE_EQ(delay.at("sg13g2_inv_1/A").fall, pin.edges[1].delay.capacitance);
    const std::string where = delay.at("sg13g2_inv_1/A").where.file;
    EXPECT_EQ(where.rfind("delay-equivalent, sg13g2_inv_1 driver at 0.0966 ns, typ_1p20V_25C, side state -, ", 0), 0u)
        << where;
    EXPECT_TRUE(contains(where, "/sg13g2_inv_1_A/pin_load.sp")) << where;

    PinCaps mean = equivalent_caps(measured, Definition::delay_slew_mean);
    EXPECT_DOUBLE_EQ(mean.at("sg13g2_inv_1/A").rise,
                     0.5 * (pin.edges[0].delay.capacitance + pin.edges[0].slew.capacitance));
    EXPECT_DOUBLE_EQ(mean.at("sg13g2_inv_1/A").fall,
                     0.5 * (pin.edges[1].delay.capacitance + pin.edges[1].slew.capacitance));
    const std::string mean_where = mean.at("sg13g2_inv_1/A").where.file;
    EXPECT_EQ(mean_where.rfind("mean of delay- and slew-equivalent, sg13g2_inv_1 driver", 0), 0u) << mean_where;

    // a pin without a search result
    std::map<std::string, PinEquivalence> empty = {{"sg13g2_inv_1/A", PinEquivalence{}}};
    EXPECT_THROW(equivalent_caps(empty, Definition::delay_equivalent), Error);
}

TEST(EquivalentCapacitance, DeckHoldsTheSideStateAndBothDrivers)
{
    auto log = std::make_shared<Log>();
    PinEquivalence found = search_pin("sg13g2_nand2_1/A", log);
    EXPECT_EQ(found.state, "B=1");
    ASSERT_EQ(log->decks.size(), 1u);
    const std::string& deck = log->decks[0];
    EXPECT_EQ(deck.rfind("* dapath pin load deck: sg13g2_nand2_1 A behind sg13g2_inv_1, side state B=1\n", 0), 0u)
        << deck;
    EXPECT_TRUE(contains(deck, "XPIN    pin src VDD 0 sg13g2_inv_1")) << deck;
    EXPECT_TRUE(contains(deck, "XLOAD   XLOAD_Y pin VDD VDD 0 sg13g2_nand2_1")) << deck;
    EXPECT_TRUE(contains(deck, "XCAP    cap src VDD 0 sg13g2_inv_1")) << deck;
    EXPECT_TRUE(contains(deck, "CL    cap 0 1f")) << deck;

    // the window's high ends follow the record of each edge
    EXPECT_TRUE(ran_at(*log, 5 * 4.2 * kFemto));
    EXPECT_TRUE(ran_at(*log, 5 * 3.6 * kFemto));
}

namespace {

struct Settings {
    double step = 0.0;
    double first_window = 0.0;
    double second_window = 0.0;
};

// step and windows of the first run after the coarse ones
Settings settings_of(const Surface& surface)
{
    auto log = std::make_shared<Log>();
    std::string dir = run_folder("settings");
    try {
        PinLoad load("sg13g2_inv_1/A", standin().record.at("sg13g2_inv_1/A"), standin().corner, standin().ports, dir,
                     recording(log, surface));
        load.run(kFemto);
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);

    std::vector<std::vector<double>> trans, sources;
    for (const auto& command : log->commands) {
        auto numbers_after = [&](size_t from) {
            std::vector<double> numbers;
            std::istringstream words(command.substr(from));
            std::string word;
            while (words >> word)
                if (word != "]")
                    numbers.push_back(std::stod(word));
            return numbers;
        };
        if (command.rfind("tran ", 0) == 0)
            trans.push_back(numbers_after(5));
        if (command.rfind("alter @VIN[pwl] = [ ", 0) == 0)
            sources.push_back(numbers_after(20));
    }
    if (trans.size() != 3 || sources.size() != 3 || sources[2].size() != 10)
        throw Error("the stand-in did not see two coarse runs and one more");
    const double fall_start = sources[2][6];
    return {trans[2][0], fall_start - 10 * kPico, trans[2][1] - fall_start};
}

// The step comes from the fastest edge and delay of either driver at either
// end, and each window from the slowest edge that follows its source edge.
Settings expected_settings(const Surface& surface)
{
    const characterise::Thresholds& thresholds = standin().corner.setup.thresholds;
    const double ramp = characterise::ramp_time(kReferenceSlew, thresholds);
    const double ends[2] = {kSearchLow, 5 * 3.7 * kFemto};
    characterise::PointResult fastest;
    double longest[2] = {0, 0};
    for (int edge = 0; edge < 2; ++edge) {
        std::vector<std::pair<double, double>> driven = {{surface.delay[edge].pin * kPico,
                                                          surface.slew[edge].pin * kPico}};
        for (double end : ends)
            driven.emplace_back(surface.delay[edge].at(end), surface.slew[edge].at(end));
        fastest.delay[edge] = fastest.slew[edge] = 1.0;
        for (const auto& [delay, slew] : driven) {
            fastest.delay[edge] = std::min(fastest.delay[edge], std::fabs(delay));
            fastest.slew[edge] = std::min(fastest.slew[edge], slew);
            longest[1 - edge] = std::max(longest[1 - edge], std::max(delay, 0.0) + 4 * slew);
        }
    }
    return {characterise::step_for(ramp, fastest), ramp + 2 * longest[0] + 20 * kPico,
            ramp + 2 * longest[1] + 20 * kPico};
}

void expect_settings(const Surface& surface, const std::string& name)
{
    const Settings seen = settings_of(surface), expected = expected_settings(surface);
    EXPECT_NEAR(seen.step, expected.step, 1e-6 * expected.step) << name;
    EXPECT_NEAR(seen.first_window, expected.first_window, 1e-6 * expected.first_window) << name;
    EXPECT_NEAR(seen.second_window, expected.second_window, 1e-6 * expected.second_window) << name;
}

}  // namespace

TEST(EquivalentCapacitance, StepAndWindowsFromEitherDriver)
{
    // The capacitor at 0.1 fF has the fastest edges and at 18.5 fF the
    // slowest, and the real pin takes each part in turn.
    const Surface plain;
    const Settings settings = expected_settings(plain);
    EXPECT_NEAR(settings.step, 0.1 * plain.slew[1].at(kSearchLow), 1e-18);
    expect_settings(plain, "capacitor fastest and slowest");

    Surface fast_pin;
    fast_pin.slew[1].pin = 12;
    EXPECT_NEAR(expected_settings(fast_pin).step, 1.2 * kPico, 1e-18);
    expect_settings(fast_pin, "real pin fastest");

    Surface slow_pin;
    slow_pin.slew[1].pin = 150;
    slow_pin.delay[0].pin = 600;
    const Settings slow = expected_settings(slow_pin);
    EXPECT_GT(slow.first_window, settings.first_window);
    EXPECT_GT(slow.second_window, settings.second_window);
    expect_settings(slow_pin, "real pin slowest");
}

// ---------------------------------------------------------------------------
// refusals on the stand-in
// ---------------------------------------------------------------------------

TEST(EquivalentCapacitance, WindowWithoutTheAnswerFails)
{
    // The real pin's rising delay lies past the capacitor's at 18.5 fF.
    Surface slow;
    slow.delay[0].pin = slow.delay[0].at(5 * 3.7 * kFemto) / kPico + 0.5;
    std::string above = search_failure("sg13g2_inv_1/A", slow);
    EXPECT_TRUE(contains(above, "sg13g2_inv_1/A at typ_1p20V_25C, pin input rising, driver delay: 0.1 to 18.5 fF "
                                "does not bracket")) << above;

    // and the falling slew below the capacitor's at 0.1 fF
    Surface fast;
    fast.slew[1].pin = fast.slew[1].at(kSearchLow) / kPico - 0.5;
    std::string below = search_failure("sg13g2_inv_1/A", fast);
    EXPECT_TRUE(contains(below, "pin input falling, driver slew: 0.1 to 15.5 fF does not bracket")) << below;
}

TEST(EquivalentCapacitance, CountLimitReachedFails)
{
    // the falling delay jumps over the real pin's value at 3 fF
    std::string jump = search_failure("sg13g2_inv_1/A", Surface{}, [](double farads, const std::string&, auto& values) {
        values[6] = (farads < 3 * kFemto ? 47.0 : 47.5) * kPico;
    });
    EXPECT_TRUE(contains(jump, "pin input falling, driver delay: no match within 0.1% or 0.02 ps after 20 steps"))
        << jump;
}

TEST(EquivalentCapacitance, FailedRunsFail)
{
    const Surface surface;
    auto at_midpoint = [](std::function<void(std::vector<double>&)> change) {
        return [change](double farads, const std::string&, std::vector<double>& values) {
            if (farads > 5 * kFemto && farads < 12 * kFemto)
                change(values);
        };
    };

    std::string silent = search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values.clear(); }));
    EXPECT_TRUE(contains(silent, "typ_1p20V_25C/sg13g2_inv_1/A/9.300000fF: no result line")) << silent;

    std::string dropped =
        search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values.erase(values.begin() + 2); }));
    EXPECT_TRUE(contains(dropped, "14 values on the result line, 15 expected (a measurement failed)")) << dropped;

    std::string supply = search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[8] = 1.08; }));
    EXPECT_TRUE(contains(supply, "supply 1.08 V, session is at 1.2 V")) << supply;

    std::string temperature =
        search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[9] = 125; }));
    EXPECT_TRUE(contains(temperature, "temperature 125 C")) << temperature;

    // a line of another run, the echoed capacitor 2 ppm off, fails and 0.5 ppm off passes
    std::string other = search_failure("sg13g2_inv_1/A", surface,
                                       at_midpoint([](auto& values) { values[14] *= 1 + 2e-6; }));
    EXPECT_TRUE(contains(other, "9.300000fF: the result line is of a run at")) << other;
    EXPECT_EQ(search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[14] *= 1 + 0.5e-6; })),
              "no error");

    std::string slew = search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[7] = 0; }));
    EXPECT_TRUE(contains(slew, "non-positive slew with the pin's input falling")) << slew;

    // a driver 2.1% off its rail at the end of a window fails, 1.9% passes
    std::string unsettled =
        search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[12] = 0.021 * 1.2; }));
    EXPECT_TRUE(contains(unsettled, "the capacitor's driver ends the first window at 0.0252 V")) << unsettled;
    std::string late = search_failure("sg13g2_inv_1/A", surface,
                                      at_midpoint([](auto& values) { values[11] = 1.2 * (1 - 0.021); }));
    EXPECT_TRUE(contains(late, "the pin's driver ends the second window")) << late;
    EXPECT_EQ(search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[12] = 0.019 * 1.2; })),
              "no error");

    // a garbled value, and a session that prints nothing from its first run
    std::string garbled =
        search_failure("sg13g2_inv_1/A", surface, at_midpoint([](auto& values) { values[4] = std::nan(""); }));
    EXPECT_TRUE(contains(garbled, "typ_1p20V_25C/sg13g2_inv_1/A/9.300000fF: non-numeric value 'nan'")) << garbled;
    std::string mute = search_failure("sg13g2_inv_1/A", surface, [](double, const std::string&, auto& values) {
        values.clear();
    });
    EXPECT_TRUE(contains(mute, "typ_1p20V_25C/sg13g2_inv_1/A/0.100000fF/coarse: no result line")) << mute;
}

TEST(EquivalentCapacitance, BadPinsRecordsAndCornersFail)
{
    const Surface surface;

    std::string unread = search_failure("sg13g2_nokit_1/A", surface, nullptr,
                                        {{"sg13g2_nokit_1/A", {3 * kFemto, 3 * kFemto, {}}}});
    EXPECT_TRUE(contains(unread, "sg13g2_nokit_1/A at typ_1p20V_25C: sg13g2_nokit_1 was not read")) << unread;

    std::string unrecorded = search_failure("sg13g2_buf_8/A", surface);
    EXPECT_TRUE(contains(unrecorded, "sg13g2_buf_8/A at typ_1p20V_25C: no pin capacitance of record")) << unrecorded;

    std::string output =
        search_failure("sg13g2_inv_1/Y", surface, nullptr, {{"sg13g2_inv_1/Y", {3 * kFemto, 3 * kFemto, {}}}});
    EXPECT_TRUE(contains(output, "Y is not an input of sg13g2_inv_1")) << output;

    std::string unnamed =
        search_failure("sg13g2_inv_1", surface, nullptr, {{"sg13g2_inv_1", {3 * kFemto, 3 * kFemto, {}}}});
    EXPECT_TRUE(contains(unnamed, "not written as cell/pin")) << unnamed;

    // five times the record must lie above 0.1 fF
    std::string small = search_failure("sg13g2_inv_1/A", surface, nullptr,
                                       {{"sg13g2_inv_1/A", {3 * kFemto, 0.019 * kFemto, {}}}});
    EXPECT_TRUE(contains(small, "fall charge over swing of 1.9e-17 F leaves no search window")) << small;
    std::string enough = search_failure("sg13g2_inv_1/A", surface, nullptr,
                                        {{"sg13g2_inv_1/A", {3 * kFemto, 0.021 * kFemto, {}}}});
    EXPECT_TRUE(contains(enough, "pin input falling, driver delay: 0.1 to 0.105 fF does not bracket")) << enough;

    // a driver slew that is not an index value of the corner's kit arc
    ChainCorner other = standin().corner;
    std::vector<double>& slews = other.cells.at("sg13g2_inv_1").arcs.at("A>Y").slews;
    for (double& slew : slews)
        if (std::fabs(slew - kReferenceSlew) < 1e-15)
            slew = 0.1e-9;
    std::string index = search_failure("sg13g2_inv_1/A", surface, nullptr, standin().record, other);
    EXPECT_TRUE(contains(index, "driver slew 0.0966 ns is not an index value of sg13g2_inv_1")) << index;
}

// ---------------------------------------------------------------------------
// sg13g2_inv_1 A in ngspice
// ---------------------------------------------------------------------------

TEST(EquivalentCapacitance, InverterPinAtTypicalAgainstASecondRun)
{
    std::vector<Chain> chains = read_chains(kChains);
    auto sections = spice::read_model_sections(kit::corner_models());
    ChainCorner corner = chain_corner("typ_1p20V_25C", sections.at("mos_tt"), chains);
    const std::string pin = "sg13g2_inv_1/A";
    const std::string liberty = record_liberty(project_root() + "/lib", corner.setup.name);
    PinCaps record = read_pin_caps(liberty, corner.setup.conditions, {pin});
    std::string dir = run_folder("inverter");

    PinEquivalence found;
    LoadRun again[2][2];  // [edge][delay, slew]
    try {
        PinLoad load(pin, record.at(pin), corner, spice::read_subckt_ports(kit::cell_netlist()), dir,
                     [](const std::string& folder, const std::string& deck) {
                         return std::make_unique<spice::Session>(folder, deck);
                     });
        found = equivalent_pin(load);
        for (int edge = 0; edge < 2; ++edge) {
            again[edge][0] = load.run(found.edges[edge].delay.capacitance);
            again[edge][1] = load.run(found.edges[edge].slew.capacitance);
        }
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);

    std::printf("%s at typ_1p20V_25C behind sg13g2_inv_1 at 0.0966 ns, %d runs\n", pin.c_str(), found.runs);
    std::printf("%-5s %9s %9s %9s %9s %9s %9s %6s\n", "input", "delay ps", "slew ps", "delay fF", "slew fF",
                "mean fF", "record fF", "steps");
    for (int edge = 0; edge < 2; ++edge) {
        const EquivalentEdge& result = found.edges[edge];
        std::printf("%-5s %9.3f %9.3f %9.4f %9.4f %9.4f %9.4f %3d %2d\n", edge == 0 ? "rise" : "fall",
                    result.pin.delay / kPico, result.pin.slew / kPico, result.delay.capacitance / kFemto,
                    result.slew.capacitance / kFemto,
                    0.5 * (result.delay.capacitance + result.slew.capacitance) / kFemto,
                    (edge == 0 ? found.record.rise : found.record.fall) / kFemto, result.delay.steps,
                    result.slew.steps);
    }

    // the capacitors found, simulated once more, against the real pin
    for (int edge = 0; edge < 2; ++edge) {
        const EquivalentEdge& result = found.edges[edge];
        const LoadRun& delay = again[edge][0];
        const LoadRun& slew = again[edge][1];
        std::printf("input %s, delay %.4f ps against %.4f ps in the search, %.4f against %.4f ps again\n",
                    edge == 0 ? "rise" : "fall", result.delay.match.value / kPico, result.delay.match.target / kPico,
                    delay.capacitor[edge].delay / kPico, delay.pin[edge].delay / kPico);
        std::printf("input %s, slew %.4f ps against %.4f ps in the search, %.4f against %.4f ps again\n",
                    edge == 0 ? "rise" : "fall", result.slew.match.value / kPico, result.slew.match.target / kPico,
                    slew.capacitor[edge].slew / kPico, slew.pin[edge].slew / kPico);
        EXPECT_TRUE(matches({delay.capacitor[edge].delay, delay.pin[edge].delay})) << edge;
        EXPECT_TRUE(matches({slew.capacitor[edge].slew, slew.pin[edge].slew})) << edge;
        EXPECT_GT(found.edges[edge].delay.capacitance, kSearchLow) << edge;
        EXPECT_GT(found.edges[edge].slew.capacitance, kSearchLow) << edge;
    }
}
