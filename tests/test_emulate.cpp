// ---------------------------------------------------------------------------
// test_emulate.cpp  chain stages emulated alone against the whole chain
// ---------------------------------------------------------------------------
#include "calibrate/chain_run.hpp"
#include "calibrate/emulate.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "chains.hpp"
#include "helpers.hpp"
#include "replay.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <memory>
#include <optional>
#include <sstream>
#include <unistd.h>

using namespace dapath;
using namespace dapath::calibrate;
using namespace dapath::spice;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::named;
using dapath::test_helpers::typical;
using dapath::test_helpers::FakeNgspice;
using dapath::test_helpers::Request;

namespace fs = std::filesystem;

namespace {

const std::string kChains = test_helpers::test_folder() + "/cases/calibration";
const std::string kCases  = test_helpers::test_folder() + "/cases/emulate";
const characterise::Conditions kTypical{1.2, 25};

std::string case_file(const std::string& name) { return kCases + "/" + name + ".lib"; }

std::string run_folder(const std::string& name)
{
    std::string dir =
        (fs::temp_directory_path() / ("dapath_emulate_" + name + "_" + std::to_string(getpid()))).string();
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

double femto(double farads) { return farads * 1e15; }

// Straight to 60% of the swing, then an exponential tail of the same slope
double tail_time(double share) { return share <= 0.6 ? share : 0.6 - 0.4 * std::log((1.0 - share) / 0.4); }

// tailed edge normalised at 20/80 and 50, which lie on its points
Waveform tailed()
{
    std::vector<double> shares;
    for (int index = 0; index < 20; ++index)
        shares.push_back(index / 20.0);
    shares.insert(shares.end(), {0.98, 0.99, 0.995});
    const double window = tail_time(0.8) - tail_time(0.2);

    Waveform waveform;
    waveform.shares = shares;
    for (double share : shares)
        waveform.times.push_back((tail_time(share) - tail_time(0.5)) / window);
    validate(waveform, characterise::Thresholds{});
    return waveform;
}

}  // namespace

// ---------------------------------------------------------------------------
// pin capacitance
// ---------------------------------------------------------------------------

TEST(PinCapacitance, ReadsRiseAndFallInFarads)
{
    PinCaps pins = read_pin_caps(case_file("pins"), kTypical,
                                 {"sg13g2_inv_1/A", "sg13g2_nand2_1/A", "sg13g2_buf_8/A"});
    ASSERT_EQ(pins.size(), 3u);
    EXPECT_NEAR(femto(pins.at("sg13g2_inv_1/A").rise), 3.7, 1e-9);
    EXPECT_NEAR(femto(pins.at("sg13g2_inv_1/A").fall), 3.1, 1e-9);
    EXPECT_NEAR(femto(pins.at("sg13g2_nand2_1/A").rise), 4.2, 1e-9);
    EXPECT_NEAR(femto(pins.at("sg13g2_nand2_1/A").fall), 3.6, 1e-9);
    EXPECT_NEAR(femto(pins.at("sg13g2_buf_8/A").rise), 9.9, 1e-9);
    EXPECT_NEAR(femto(pins.at("sg13g2_buf_8/A").fall), 9.4, 1e-9);
    EXPECT_EQ(pins.at("sg13g2_inv_1/A").where.line, 30);

    // the same values written in fF
    PinCaps in_femto = read_pin_caps(case_file("pins_ff"), kTypical, {"sg13g2_inv_1/A", "sg13g2_buf_8/A"});
    EXPECT_NEAR(femto(in_femto.at("sg13g2_inv_1/A").rise), 3.7, 1e-9);
    EXPECT_NEAR(femto(in_femto.at("sg13g2_buf_8/A").fall), 9.4, 1e-9);
}

TEST(PinCapacitance, LibraryOfRecordReadsAtTypical)
{
    const std::string path = record_liberty(project_root() + "/lib", "typ_1p20V_25C");
    EXPECT_TRUE(contains(path, "/lib/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib")) << path;
    PinCaps pins = read_pin_caps(path, kTypical, {"sg13g2_inv_1/A", "sg13g2_buf_8/A"});
    for (const auto& [name, capacitance] : pins) {
        EXPECT_GT(capacitance.rise, 1e-15) << name;
        EXPECT_LT(capacitance.rise, 50e-15) << name;
        EXPECT_GT(capacitance.fall, 1e-15) << name;
        EXPECT_LT(capacitance.fall, 50e-15) << name;
    }
}

TEST(PinCapacitance, MissingOrGarbledInputFails)
{
    auto failure = [](const std::string& file, const std::vector<std::string>& pins,
                      const characterise::Conditions& conditions = kTypical) {
        return error_of([&] { read_pin_caps(case_file(file), conditions, pins); });
    };

    std::string pin = failure("pins", {"sg13g2_inv_1/A", "sg13g2_inv_1/B"});
    EXPECT_TRUE(contains(pin, "sg13g2_inv_1 has no pin B")) << pin;
    EXPECT_TRUE(contains(pin, "pins.lib:")) << pin;

    std::string cell = failure("pins", {"sg13g2_nokit_1/A"});
    EXPECT_TRUE(contains(cell, "no cell sg13g2_nokit_1")) << cell;

    std::string attribute = failure("pins", {"sg13g2_nand2_1/B"});
    EXPECT_TRUE(contains(attribute, "sg13g2_nand2_1/B has no fall_capacitance")) << attribute;

    std::string output = failure("pins", {"sg13g2_inv_1/Y"});
    EXPECT_TRUE(contains(output, "sg13g2_inv_1/Y is not an input")) << output;

    std::string unnamed = failure("pins", {"sg13g2_inv_1"});
    EXPECT_TRUE(contains(unnamed, "not written as cell/pin")) << unnamed;

    std::string garbled = failure("garbled", {"sg13g2_inv_1/A"});
    EXPECT_TRUE(contains(garbled, "garbled.lib:32")) << garbled;
    EXPECT_TRUE(contains(garbled, "0.0037x")) << garbled;

    std::string zero = failure("zero", {"sg13g2_inv_1/A"});
    EXPECT_TRUE(contains(zero, "fall_capacitance is 0, not a positive number")) << zero;

    std::string file = failure("no_such_file", {"sg13g2_inv_1/A"});
    EXPECT_TRUE(contains(file, "no_such_file.lib")) << file;

    // a file of another corner
    std::string supply = failure("pins", {"sg13g2_inv_1/A"}, {1.08, 25});
    EXPECT_TRUE(contains(supply, "nom_voltage 1.2 V, the corner is at 1.08 V")) << supply;
    std::string temperature = failure("pins", {"sg13g2_inv_1/A"}, {1.2, 125});
    EXPECT_TRUE(contains(temperature, "nom_temperature")) << temperature;
}

// ---------------------------------------------------------------------------
// stage error and allowance
// ---------------------------------------------------------------------------

TEST(StageAllowance, TenPercentOfALongStageAndTwoPicosecondsOfAShortOne)
{
    // 100 ps: the allowance is 10 ps
    EXPECT_DOUBLE_EQ(stage_allowance(100e-12), 10e-12);
    EXPECT_GT(stage_error(110.01e-12, 100e-12).over_allowance, 1.0);
    EXPECT_GT(stage_error(89.99e-12, 100e-12).over_allowance, 1.0);
    EXPECT_LT(stage_error(109.99e-12, 100e-12).over_allowance, 1.0);
    EXPECT_LT(stage_error(90.01e-12, 100e-12).over_allowance, 1.0);

    // 15 ps: 10% is 1.5 ps, so 2 ps governs
    EXPECT_DOUBLE_EQ(stage_allowance(15e-12), 2e-12);
    EXPECT_GT(stage_error(17.01e-12, 15e-12).over_allowance, 1.0);
    EXPECT_GT(stage_error(12.99e-12, 15e-12).over_allowance, 1.0);
    EXPECT_LT(stage_error(16.99e-12, 15e-12).over_allowance, 1.0);
    EXPECT_LT(stage_error(13.01e-12, 15e-12).over_allowance, 1.0);

    // a negative delay takes its size
    EXPECT_DOUBLE_EQ(stage_allowance(-30e-12), 3e-12);

    StageError error = stage_error(112e-12, 100e-12);
    EXPECT_NEAR(error.seconds, 12e-12, 1e-21);
    EXPECT_NEAR(error.percent, 12.0, 1e-9);
    EXPECT_NEAR(error.over_allowance, 1.2, 1e-9);
    EXPECT_NEAR(stage_error(-11e-12, -10e-12).percent, -10.0, 1e-9);

    EXPECT_THROW(stage_error(std::nan(""), 100e-12), Error);
    EXPECT_THROW(stage_error(100e-12, INFINITY), Error);
    EXPECT_THROW(stage_error(1e-12, 0.0), Error);
}

namespace {

EmulatedStage stage_with(double over_first, double percent_first, double over_second, double percent_second)
{
    EmulatedStage stage;
    stage.edges[0].error.over_allowance = over_first;
    stage.edges[0].error.percent = percent_first;
    stage.edges[1].error.over_allowance = over_second;
    stage.edges[1].error.percent = percent_second;
    return stage;
}

}  // namespace

TEST(WorstStage, LargestRatioAndPercentInEitherOrder)
{
    // The ratio and the percent pick different stages, because a short
    // stage can have a large percent inside its 2 ps.
    const EmulatedStage long_stage = stage_with(0.4, 3.0, 1.5, 8.0);
    const EmulatedStage short_stage = stage_with(0.9, -12.0, 0.2, 1.0);

    WorstStage forward = worst_stage({long_stage, short_stage});
    EXPECT_EQ(forward.by_allowance, 0u);
    EXPECT_EQ(forward.by_allowance_edge, 1);
    EXPECT_EQ(forward.by_percent, 1u);
    EXPECT_EQ(forward.by_percent_edge, 0);

    WorstStage backward = worst_stage({short_stage, long_stage});
    EXPECT_EQ(backward.by_allowance, 1u);
    EXPECT_EQ(backward.by_allowance_edge, 1);
    EXPECT_EQ(backward.by_percent, 0u);
    EXPECT_EQ(backward.by_percent_edge, 0);

    // a negative percent wins by its size against a smaller positive one
    WorstStage signs = worst_stage({stage_with(0.1, 11.0, 0.1, 0.0), stage_with(0.1, -11.5, 0.1, 0.0)});
    EXPECT_EQ(signs.by_percent, 1u);
    signs = worst_stage({stage_with(0.1, -11.0, 0.1, 0.0), stage_with(0.1, 11.5, 0.1, 0.0)});
    EXPECT_EQ(signs.by_percent, 1u);

    EXPECT_THROW(worst_stage({}), Error);
    EXPECT_THROW(worst_stage({long_stage, stage_with(std::nan(""), 1.0, 0.1, 1.0)}), Error);
}

// ---------------------------------------------------------------------------
// stand-in simulator
// ---------------------------------------------------------------------------

namespace {

// Parts of a stage point's tag: corner/chain/sK/cell/pin/input_EDGE/Xps/YfF
struct PointTag {
    int stage = 0;
    std::string cell;
    bool input_rises = true;
    double slew = 0;
    double load = 0;
};

PointTag parse_point_tag(const std::string& tag)
{
    std::vector<std::string> parts;
    std::string part;
    std::istringstream in(tag);
    while (std::getline(in, part, '/'))
        parts.push_back(part);
    if (parts.size() != 8)
        throw Error("tag " + tag + ": not eight parts");
    PointTag parsed;
    parsed.stage = std::stoi(parts[2].substr(1));
    parsed.cell = parts[3];
    parsed.input_rises = parts[5] == "input_rise";
    parsed.slew = std::stod(parts[6]) * 1e-12;
    parsed.load = std::stod(parts[7]) * 1e-15;
    return parsed;
}

// Made-up stage surfaces, edge 0 following the rising input
double surface_delay(int stage, int edge, double slew, double load)
{
    return (5 + stage + edge) * 1e-12 + 0.3 * slew + 2000.0 * load;
}

double surface_slew(int edge, double slew, double load) { return (4 + edge) * 1e-12 + 0.2 * slew + 3000.0 * load; }

// A result line of one point at 1.2 V and 25 C. Every stage of the chains
// used here inverts except sg13g2_buf_8.
std::vector<double> point_line(const Request& request)
{
    PointTag tag = parse_point_tag(request.tag);
    const bool rises_first = tag.cell == "sg13g2_buf_8";
    const double first_window = std::stod(request.words.at(request.words.size() - 2));
    const double second_window = std::stod(request.words.back());
    return {surface_delay(tag.stage, 0, tag.slew, tag.load),
            surface_slew(0, tag.slew, tag.load),
            surface_delay(tag.stage, 1, tag.slew, tag.load),
            surface_slew(1, tag.slew, tag.load),
            -2e-15,
            -6e-15,
            -4.5e-15,
            4.5e-15,
            1.2,
            25,
            rises_first ? 1.2 : 0.0,
            rises_first ? 0.0 : 1.2,
            first_window,
            second_window};
}

using Change = std::function<void(const PointTag&, std::vector<double>&)>;

// Keeps every command and every tag it was sent, and answers through
// FakeNgspice.
struct Log {
    std::vector<std::pair<std::string, std::vector<std::string>>> sessions;  // run folder, commands
    std::vector<PointTag> points;
};

class Recorder : public spice::Simulator {
public:
    Recorder(std::shared_ptr<Log> log, size_t index, const Change& change)
        : log_(std::move(log)), index_(index),
          inner_([this, change](const Request& request) {
              PointTag tag = parse_point_tag(request.tag);
              log_->points.push_back(tag);
              std::vector<double> values = point_line(request);
              if (change)
                  change(tag, values);
              return values;
          })
    {
    }

    std::vector<std::string> run(const std::vector<std::string>& commands) override
    {
        auto& kept = log_->sessions[index_].second;
        kept.insert(kept.end(), commands.begin(), commands.end());
        return inner_.run(commands);
    }
    int transients() const override { return inner_.transients(); }

private:
    std::shared_ptr<Log> log_;
    size_t index_;
    FakeNgspice inner_;
};

characterise::SimulatorOpener recording(const std::shared_ptr<Log>& log, const Change& change = nullptr)
{
    return [log, change](const std::string& dir, const std::string& deck) -> std::unique_ptr<spice::Simulator> {
        if (deck != "arc.sp")
            throw Error("stand-in opened on " + deck);
        log->sessions.push_back({dir, {}});
        return std::make_unique<Recorder>(log, log->sessions.size() - 1, change);
    };
}

// A whole-chain result with made-up values and the chain's own loads
ChainResult made_up_run(const Chain& chain, const ChainCorner& corner)
{
    std::vector<Load> loads = stage_loads(chain, corner);
    ChainResult whole;
    whole.chain = chain.name;
    whole.corner = corner.setup.name;
    for (size_t k = 0; k < chain.stages.size(); ++k) {
        const Stage& stage = chain.stages[k];
        StageResult result;
        result.cell = stage.cell;
        result.input = stage.input;
        result.output = stage.output;
        result.inverting = stage.cell != "sg13g2_buf_8";
        result.load = loads[k];
        for (int edge = 0; edge < 2; ++edge) {
            StageEdge& timing = result.edges[edge];
            timing.input_rises = edge == 0;
            timing.output_rises = result.inverting ? !timing.input_rises : timing.input_rises;
            timing.delay = (20.0 + 3 * double(k) + edge) * 1e-12;
            timing.input_slew = (30.0 + double(k) + 2 * edge) * 1e-12;
            timing.output_slew = (25.0 + 2 * double(k) + edge) * 1e-12;
        }
        whole.stages.push_back(result);
    }
    return whole;
}

struct StandIn {
    std::vector<Chain> chains = read_chains(kChains);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    ChainResult whole = made_up_run(seven, corner);
    PinCaps pins = read_pin_caps(case_file("pins"), kTypical, load_pins(whole));
};

Emulation emulate_with(const StandIn& standin, const std::shared_ptr<Log>& log, const std::string& name,
                       const Change& change = nullptr, const std::optional<Waveform>& waveform = std::nullopt)
{
    std::string dir = run_folder(name);
    Emulation result;
    try {
        result = emulate_chain(standin.seven, standin.corner, standin.whole, standin.pins, dir,
                               recording(log, change), waveform);
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);
    return result;
}

std::string emulation_failure(const StandIn& standin, const std::string& name, const Change& change)
{
    return error_of([&] { emulate_with(standin, std::make_shared<Log>(), name, change); });
}

}  // namespace

// ---------------------------------------------------------------------------
// propagation and loads on the stand-in
// ---------------------------------------------------------------------------

TEST(EmulateChain, SlewPropagatesByTheEdgeThatReachesEachInput)
{
    StandIn standin;
    auto log = std::make_shared<Log>();
    Emulation emulation = emulate_with(standin, log, "propagation");
    ASSERT_EQ(emulation.stages.size(), 7u);
    EXPECT_EQ(emulation.chain, "chain_seven");
    EXPECT_EQ(emulation.corner, "typ_1p20V_25C");
    const auto& stages = emulation.stages;

    // Stage 1 (sg13g2_inv_1) takes the chain's own input slews. Its loads
    // are 2 fF and sg13g2_nand2_1 A: 3.6 fF with the output falling, 4.2 fF
    // rising.
    const double first_rise = 30e-12, first_fall = 32e-12;
    EXPECT_DOUBLE_EQ(stages[0].edges[0].input_slew, first_rise);
    EXPECT_DOUBLE_EQ(stages[0].edges[1].input_slew, first_fall);
    const double falling_out = surface_slew(0, first_rise, 5.6e-15);
    const double rising_out = surface_slew(1, first_fall, 6.2e-15);
    EXPECT_NEAR(stages[0].edges[0].output_slew, falling_out, 1e-17);
    EXPECT_NEAR(stages[0].edges[1].output_slew, rising_out, 1e-17);
    EXPECT_NEAR(stages[0].edges[0].delay, surface_delay(1, 0, first_rise, 5.6e-15), 1e-17);

    // Stage 2 (sg13g2_nand2_1) rises with stage 1's rising output, which
    // stage 1's falling input made.
    EXPECT_DOUBLE_EQ(stages[1].edges[0].input_slew, stages[0].edges[1].output_slew);
    EXPECT_DOUBLE_EQ(stages[1].edges[1].input_slew, stages[0].edges[0].output_slew);
    EXPECT_NEAR(stages[1].edges[0].input_slew, rising_out, 1e-17);
    EXPECT_NEAR(stages[1].edges[1].input_slew, falling_out, 1e-17);
    EXPECT_NEAR(stages[1].edges[0].input_slew, 5e-12 + 0.2 * 32e-12 + 3000.0 * 6.2e-15, 1e-17);

    // stage 7 follows sg13g2_buf_8 edge for edge, which follows an inverter
    EXPECT_DOUBLE_EQ(stages[6].edges[0].input_slew, stages[5].edges[0].output_slew);
    EXPECT_DOUBLE_EQ(stages[6].edges[1].input_slew, stages[5].edges[1].output_slew);
    EXPECT_DOUBLE_EQ(stages[5].edges[0].input_slew, stages[4].edges[1].output_slew);
    EXPECT_TRUE(stages[5].edges[0].output_rises);

    // every point ran at its propagated slew, once an edge
    ASSERT_EQ(log->points.size(), 14u);
    for (const PointTag& point : log->points) {
        const EmulatedEdge& edge = stages[size_t(point.stage - 1)].edges[point.input_rises ? 0 : 1];
        EXPECT_NEAR(point.slew, edge.input_slew, 1e-18) << point.stage;
        EXPECT_NEAR(point.load, edge.load, 1e-21) << point.stage;
    }

    // errors against the chain's delays
    for (size_t k = 0; k < stages.size(); ++k)
        for (int edge = 0; edge < 2; ++edge) {
            const EmulatedEdge& emulated = stages[k].edges[edge];
            EXPECT_DOUBLE_EQ(emulated.chain_delay, standin.whole.stages[k].edges[edge].delay);
            EXPECT_NEAR(emulated.error.seconds, emulated.delay - emulated.chain_delay, 1e-24);
        }
}

TEST(EmulateChain, LumpedLoadIsWirePlusPinsByTheOutputEdge)
{
    StandIn standin;
    auto log = std::make_shared<Log>();
    Emulation emulation = emulate_with(standin, log, "loads");
    const auto& stages = emulation.stages;

    // [stage][input edge] in fF: 2 fF of wire and the case's pins, the
    // rising value where the output rises
    const double expected[7][2] = {
        {2 + 3.6, 2 + 4.2},        // inv_1 into nand2_1 A
        {2 + 3.1, 2 + 3.7},        // nand2_1 into inv_1 A
        {2 + 3.6 + 3.1, 2 + 4.2 + 3.7},  // inv_1 into nand2_1 A and a second inv_1 A
        {2 + 3.1, 2 + 3.7},        // nand2_1 into inv_1 A
        {2 + 9.4, 2 + 9.9},        // inv_1 into buf_8 A
        {2 + 3.7, 2 + 3.1},        // buf_8, output rising with its input
        {2 + 3.1, 2 + 3.7},        // inv_1 into the end inverter
    };
    for (size_t k = 0; k < 7; ++k)
        for (int edge = 0; edge < 2; ++edge)
            EXPECT_NEAR(femto(stages[k].edges[edge].load), expected[k][edge], 1e-9) << "stage " << k + 1;

    // one arc deck a cell and pin pair, each switched to the corner first
    ASSERT_EQ(log->sessions.size(), 3u);
    for (const auto& [dir, commands] : log->sessions) {
        ASSERT_FALSE(commands.empty());
        EXPECT_EQ(commands.front(), standin.corner.setup.switch_commands.front());
    }
    const auto& [nand_dir, nand_commands] = log->sessions[1];
    EXPECT_TRUE(contains(nand_dir, "sg13g2_nand2_1_A_Y")) << nand_dir;
    auto sent = [&](const std::string& command) {
        return std::count(nand_commands.begin(), nand_commands.end(), command);
    };
    EXPECT_EQ(sent("alter V_B = 1.200000e+00"), 4);
    EXPECT_EQ(sent("alter CL = 5.100000e-15"), 2);
    EXPECT_EQ(sent("alter CL = 5.700000e-15"), 2);
}

TEST(EmulateChain, ArcDeckIsTheShardDeck)
{
    // The decks are read back before the run folder goes.
    StandIn standin;
    std::string dir = run_folder("deck");
    std::string nand, buffer;
    auto open = [&](const std::string& folder, const std::string& deck) -> std::unique_ptr<spice::Simulator> {
        std::string text = read_file(folder + "/" + deck);
        if (contains(folder, "nand2_1"))
            nand = text;
        if (contains(folder, "buf_8"))
            buffer = text;
        EXPECT_TRUE(fs::exists(folder + "/.spiceinit")) << folder;
        return std::make_unique<FakeNgspice>(point_line);
    };
    emulate_chain(standin.seven, standin.corner, standin.whole, standin.pins, dir, open);
    fs::remove_all(dir);

    EXPECT_EQ(nand.rfind("* dapath arc deck: sg13g2_nand2_1 A to Y, side state set per point\n", 0), 0u) << nand;
    EXPECT_TRUE(contains(nand, "V_B   B 0 0")) << nand;
    EXPECT_TRUE(contains(nand, "XDUT  Y A B VDD 0  sg13g2_nand2_1")) << nand;
    EXPECT_TRUE(contains(nand, "CL    Y 0 10f")) << nand;
    EXPECT_TRUE(contains(buffer, "* no side inputs")) << buffer;
    EXPECT_TRUE(contains(buffer, "XDUT  X A VDD 0  sg13g2_buf_8")) << buffer;
}

// ---------------------------------------------------------------------------
// input waveform on the stand-in
// ---------------------------------------------------------------------------

namespace {

// count of values in every `alter @VIN[pwl]` sent, in order
std::vector<size_t> pwl_sizes(const Log& log)
{
    std::vector<size_t> sizes;
    for (const auto& [dir, commands] : log.sessions)
        for (const auto& command : commands)
            if (command.rfind("alter @VIN[pwl] = [ ", 0) == 0) {
                std::istringstream words(command.substr(20));
                size_t count = 0;
                std::string word;
                while (words >> word && word != "]")
                    ++count;
                sizes.push_back(count);
            }
    return sizes;
}

}  // namespace

TEST(EmulateChain, WaveformDrivesEveryStageAndWidensItsWindows)
{
    StandIn standin;
    const characterise::Thresholds& thresholds = standin.corner.setup.thresholds;
    std::vector<std::array<double, 2>> ramp_windows, shaped_windows;
    auto keep = [](std::vector<std::array<double, 2>>& windows) {
        return [&windows](const PointTag&, std::vector<double>& values) {
            windows.push_back({values[12], values[13]});
        };
    };

    auto ramp_log = std::make_shared<Log>();
    Emulation ramp = emulate_with(standin, ramp_log, "ramp", keep(ramp_windows));
    auto shaped_log = std::make_shared<Log>();
    Emulation shaped = emulate_with(standin, shaped_log, "shaped", keep(shaped_windows), tailed());

    // one source an edge, its level from 0 s, then a ramp of two points or
    // the 23 points of the waveform
    const std::vector<size_t> ramp_sizes = pwl_sizes(*ramp_log), shaped_sizes = pwl_sizes(*shaped_log);
    ASSERT_EQ(ramp_sizes.size(), 28u);
    ASSERT_EQ(shaped_sizes.size(), 28u);
    for (size_t index = 0; index < 28; ++index) {
        EXPECT_EQ(ramp_sizes[index], 6u) << index;
        EXPECT_EQ(shaped_sizes[index], 2u + 2u * 23u) << index;
    }

    // Each window grows by the shaped edge's length over the ramp's.
    characterise::InputShape shape{{}, thresholds};
    const Waveform waveform = tailed();
    for (size_t index = 0; index < waveform.times.size(); ++index)
        shape.points.emplace_back(waveform.times[index], waveform.shares[index]);
    ASSERT_EQ(ramp_windows.size(), 14u);
    ASSERT_EQ(shaped_windows.size(), 14u);
    for (size_t index = 0; index < 14; ++index) {
        const PointTag& point = ramp_log->points[index];
        const EmulatedEdge& edge = ramp.stages[size_t(point.stage - 1)].edges[point.input_rises ? 0 : 1];
        characterise::PointRequest request;
        request.slew = edge.input_slew;
        request.shape = shape;
        const double ramp_time = characterise::ramp_time(edge.input_slew, thresholds);
        for (int side = 0; side < 2; ++side) {
            const double longer = characterise::edge_time(request, thresholds, side == 0) - ramp_time;
            EXPECT_GT(longer, 0) << index;
            EXPECT_NEAR(shaped_windows[index][side] - ramp_windows[index][side], longer, 2e-15) << index;
        }
    }
    for (size_t k = 0; k < 7; ++k)
        for (int edge = 0; edge < 2; ++edge)
            EXPECT_DOUBLE_EQ(shaped.stages[k].edges[edge].input_slew, ramp.stages[k].edges[edge].input_slew);
}

// ---------------------------------------------------------------------------
// refusals on the stand-in
// ---------------------------------------------------------------------------

TEST(EmulateChain, BadWaveformIsRefusedBeforeAnyRun)
{
    StandIn standin;
    auto failure = [&](const Waveform& waveform) {
        auto log = std::make_shared<Log>();
        std::string message = error_of([&] { emulate_with(standin, log, "waveform", nullptr, waveform); });
        if (message != "no error") {
            EXPECT_TRUE(log->sessions.empty()) << message;
        }
        return message;
    };

    EXPECT_EQ(failure(tailed()), "no error");

    Waveform few = tailed();
    few.times.resize(3);
    few.shares.resize(3);
    std::string short_list = failure(few);
    EXPECT_TRUE(contains(short_list, "chain_seven at typ_1p20V_25C: input waveform has 3 points")) << short_list;

    Waveform flat = tailed();
    flat.shares[6] = flat.shares[5];
    EXPECT_TRUE(contains(failure(flat), "do not rise strictly")) << failure(flat);

    Waveform unequal = tailed();
    unequal.times.pop_back();
    EXPECT_TRUE(contains(failure(unequal), "times and")) << failure(unequal);

    // normalised at 30/70, not at the corner's 20/80
    characterise::Thresholds other;
    other.slew_lower_rise = other.slew_lower_fall = 0.3;
    other.slew_upper_rise = other.slew_upper_fall = 0.7;
    Waveform renormalised = straight_ramp(other);
    EXPECT_TRUE(contains(failure(renormalised), "threshold-to-threshold time")) << failure(renormalised);
}


TEST(EmulateChain, FailedPointsFailTheirStage)
{
    StandIn standin;
    auto on_stage = [](int stage, bool input_rises, std::function<void(std::vector<double>&)> change) {
        return [=](const PointTag& tag, std::vector<double>& values) {
            if (tag.stage == stage && tag.input_rises == input_rises)
                change(values);
        };
    };

    // a value missing, as a failed meas leaves it
    std::string dropped =
        emulation_failure(standin, "dropped", on_stage(3, false, [](auto& values) { values.pop_back(); }));
    EXPECT_TRUE(contains(dropped, "stage 3 (sg13g2_inv_1 A to Y), input falling")) << dropped;
    EXPECT_TRUE(contains(dropped, "a measurement failed")) << dropped;

    // a result line off the corner's supply
    std::string supply =
        emulation_failure(standin, "supply", on_stage(2, true, [](auto& values) { values[8] = 1.08; }));
    EXPECT_TRUE(contains(supply, "stage 2")) << supply;
    EXPECT_TRUE(contains(supply, "supply 1.08 V")) << supply;

    // an output 2.1% short of its rail fails, 1.9% short passes
    std::string unsettled =
        emulation_failure(standin, "unsettled", on_stage(5, true, [](auto& values) { values[11] = 1.2 * 0.979; }));
    EXPECT_TRUE(contains(unsettled, "stage 5")) << unsettled;
    EXPECT_TRUE(contains(unsettled, "did not settle")) << unsettled;
    std::string settled =
        emulation_failure(standin, "settled", on_stage(5, true, [](auto& values) { values[11] = 1.2 * 0.981; }));
    EXPECT_EQ(settled, "no error");

    // a missing line
    std::string silent =
        emulation_failure(standin, "silent", on_stage(6, false, [](auto& values) { values.clear(); }));
    EXPECT_TRUE(contains(silent, "stage 6 (sg13g2_buf_8 A to X), input falling")) << silent;
    EXPECT_TRUE(contains(silent, "no result line")) << silent;
}

TEST(EmulateChain, MismatchedRunsAndMissingPinsAreRefused)
{
    StandIn standin;
    auto failure = [&](const ChainResult& whole, const PinCaps& pins) {
        auto log = std::make_shared<Log>();
        std::string dir = run_folder("refused");
        std::string message =
            error_of([&] { emulate_chain(standin.seven, standin.corner, whole, pins, dir, recording(log)); });
        fs::remove_all(dir);
        return message;
    };

    PinCaps without_buffer = standin.pins;
    without_buffer.erase("sg13g2_buf_8/A");
    std::string pin = failure(standin.whole, without_buffer);
    EXPECT_TRUE(contains(pin, "stage 5: no pin capacitance for sg13g2_buf_8/A")) << pin;

    ChainResult short_run = standin.whole;
    short_run.stages.pop_back();
    EXPECT_TRUE(contains(failure(short_run, standin.pins), "the chain run has 6 stages, the chain 7"));

    ChainResult other_corner = standin.whole;
    other_corner.corner = "slow_1p08V_125C";
    EXPECT_TRUE(contains(failure(other_corner, standin.pins), "the chain run given is of chain_seven at slow"));

    ChainResult other_cell = standin.whole;
    other_cell.stages[3].cell = "sg13g2_inv_1";
    EXPECT_TRUE(contains(failure(other_cell, standin.pins), "stage 4: the chain run has sg13g2_inv_1"));

    ChainResult same_edges = standin.whole;
    same_edges.stages[1].edges[1].output_rises = same_edges.stages[1].edges[0].output_rises;
    EXPECT_TRUE(contains(failure(same_edges, standin.pins), "stage 2: both input edges give the same output edge"));
}

// ---------------------------------------------------------------------------
// chain_seven in ngspice
// ---------------------------------------------------------------------------

TEST(EmulateChain, SevenStagesAtTypicalAgainstTheWholeChain)
{
    std::vector<Chain> chains = read_chains(kChains);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    std::string dir = run_folder("seven");

    ChainResult whole;
    Emulation emulation;
    try {
        {
            spice::Session session(dir + "/chain", prepare_chain_run(dir + "/chain", seven));
            whole = run_chain(seven, corner, session);
        }
        const std::string liberty = record_liberty(project_root() + "/lib", corner.setup.name);
        PinCaps pins = read_pin_caps(liberty, corner.setup.conditions, load_pins(whole));
        emulation = emulate_chain(seven, corner, whole, pins, dir + "/stages",
                                  [](const std::string& folder, const std::string& deck) {
                                      return std::make_unique<spice::Session>(folder, deck);
                                  });
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);

    ASSERT_EQ(emulation.stages.size(), 7u);
    std::printf("chain_seven at typ_1p20V_25C, straight ramp, charge-over-swing pin capacitance\n");
    std::printf("%-5s %-15s %-5s %9s %9s %9s %9s %9s %9s %8s\n", "stage", "cell", "input", "slew ps", "load fF",
                "chain ps", "alone ps", "error ps", "error %", "/allow");
    double sums[2] = {0, 0};
    for (size_t k = 0; k < emulation.stages.size(); ++k) {
        const EmulatedStage& stage = emulation.stages[k];
        for (int edge = 0; edge < 2; ++edge) {
            const EmulatedEdge& emulated = stage.edges[edge];
            EXPECT_TRUE(std::isfinite(emulated.error.seconds)) << "stage " << k + 1;
            EXPECT_TRUE(std::isfinite(emulated.error.over_allowance)) << "stage " << k + 1;
            EXPECT_GT(emulated.delay, 0) << "stage " << k + 1;
            EXPECT_GT(emulated.output_slew, 0) << "stage " << k + 1;
            sums[whole.stages[k].edges[edge].source_edge] += emulated.delay;
            std::printf("%-5zu %-15s %-5s %9.3f %9.3f %9.3f %9.3f %+9.3f %+9.2f %8.2f\n", k + 1, stage.cell.c_str(),
                        emulated.input_rises ? "rise" : "fall", emulated.input_slew * 1e12, emulated.load * 1e15,
                        emulated.chain_delay * 1e12, emulated.delay * 1e12, emulated.error.seconds * 1e12,
                        emulated.error.percent, emulated.error.over_allowance);
        }
    }
    WorstStage worst = worst_stage(emulation.stages);
    const EmulatedEdge& by_allowance = emulation.stages[worst.by_allowance].edges[worst.by_allowance_edge];
    const EmulatedEdge& by_percent = emulation.stages[worst.by_percent].edges[worst.by_percent_edge];
    std::printf("worst over allowance: stage %zu input %s, %.2f\n", worst.by_allowance + 1,
                by_allowance.input_rises ? "rise" : "fall", by_allowance.error.over_allowance);
    std::printf("worst percent: stage %zu input %s, %+.2f%%\n", worst.by_percent + 1,
                by_percent.input_rises ? "rise" : "fall", by_percent.error.percent);
    for (int source = 0; source < 2; ++source)
        std::printf("source %s: path %.3f ps in the chain, %.3f ps stage by stage (%+.2f%%)\n",
                    source == 0 ? "rise" : "fall", whole.path_delay[source] * 1e12, sums[source] * 1e12,
                    100 * (sums[source] - whole.path_delay[source]) / whole.path_delay[source]);
}

TEST(EmulateChain, FirstStageUnderARampAndATailedWaveform)
{
    std::vector<Chain> chains = read_chains(kChains);
    const Chain& seven = named(chains, "chain_seven");
    ChainCorner corner = typical(chains);
    std::string dir = run_folder("waveform");

    // stage 1 alone, with its measured input slew and load pins
    Chain first = seven;
    first.stages.resize(1);
    ChainResult whole;
    Emulation none, straight, tail;
    try {
        {
            spice::Session session(dir + "/chain", prepare_chain_run(dir + "/chain", seven));
            whole = run_chain(seven, corner, session);
        }
        ChainResult head = whole;
        head.stages.resize(1);
        const std::string liberty = record_liberty(project_root() + "/lib", corner.setup.name);
        PinCaps pins = read_pin_caps(liberty, corner.setup.conditions, load_pins(head));
        auto open = [](const std::string& folder, const std::string& deck) {
            return std::make_unique<spice::Session>(folder, deck);
        };
        none = emulate_chain(first, corner, head, pins, dir + "/none", open);
        straight = emulate_chain(first, corner, head, pins, dir + "/straight", open,
                                 straight_ramp(corner.setup.thresholds));
        tail = emulate_chain(first, corner, head, pins, dir + "/tail", open, tailed());
    } catch (...) {
        fs::remove_all(dir);
        throw;
    }
    fs::remove_all(dir);

    ASSERT_EQ(none.stages.size(), 1u);
    ASSERT_EQ(straight.stages.size(), 1u);
    ASSERT_EQ(tail.stages.size(), 1u);
    std::printf("chain_seven stage 1 (%s) at typ_1p20V_25C, driven alone\n", none.stages[0].cell.c_str());
    std::printf("%-5s %9s %9s %9s %9s %9s %9s %9s\n", "input", "slew ps", "load fF", "chain ps", "ramp ps",
                "as list", "tailed", "tail %");
    for (int edge = 0; edge < 2; ++edge) {
        const EmulatedEdge& ramp = none.stages[0].edges[edge];
        const EmulatedEdge& listed = straight.stages[0].edges[edge];
        const EmulatedEdge& tailed_edge = tail.stages[0].edges[edge];
        std::printf("%-5s %9.3f %9.3f %9.3f %9.3f %9.3f %9.3f %+9.2f\n", ramp.input_rises ? "rise" : "fall",
                    ramp.input_slew * 1e12, ramp.load * 1e15, ramp.chain_delay * 1e12, ramp.delay * 1e12,
                    listed.delay * 1e12, tailed_edge.delay * 1e12, tailed_edge.error.percent);
        std::printf("      output slew ps: ramp %.3f, as list %.3f, tailed %.3f\n", ramp.output_slew * 1e12,
                    listed.output_slew * 1e12, tailed_edge.output_slew * 1e12);

        // the same ramp twice, and a shape that moves the delay well past that
        EXPECT_EQ(listed.input_slew, ramp.input_slew);
        EXPECT_NEAR(listed.delay, ramp.delay, 0.05e-12) << edge;
        EXPECT_GT(std::fabs(tailed_edge.delay - ramp.delay), 0.5e-12) << edge;
    }
}
