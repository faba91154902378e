// ---------------------------------------------------------------------------
// test_calibrate.cpp  the calibrate command on one chain
// ---------------------------------------------------------------------------
#include "calibrate/calibrate.hpp"
#include "calibrate/choice.hpp"
#include "common/config.hpp"
#include "common/files.hpp"
#include "helpers.hpp"
#include "spice/waveform.hpp"

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <nlohmann/json.hpp>
#include <unistd.h>

using namespace dapath;
using namespace dapath::test_helpers;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kTests = test_folder();

struct Calibration {
    int status = -1;
    std::string report;
    std::string csv;
    json results;
    std::string error;         // of a refused run
    bool model_written = false;
    bool include_written = false;
    bool choice_agrees = false;
};

// chain_metal2 and chain_fanout at typ_1p20V_25C with the pin capacitance of
// `library`; with `record`, typ_1p20V_25C is the configuration's only corner
Calibration calibrate_metal2(const std::string& name, const std::string& library, bool record = false)
{
    std::string root = (fs::temp_directory_path() / fmt::format("dapath_calibrate_{}_{}", name, getpid())).string();
    fs::remove_all(root);
    fs::create_directories(root + "/chains");
    // chain_fanout gives the fanout-of-4 shape that a corner's candidates need
    for (const char* chain : {"chain_metal2", "chain_fanout"})
        fs::copy_file(kTests + "/cases/calibration/" + chain + ".toml", root + "/chains/" + chain + ".toml");
    write_file(root + "/build/corners/pairing.csv", read_file(kTests + "/cases/replay/pairing.csv"));

    calibrate::Options options;
    options.config = read_config(kTests + "/../dapath.toml");
    options.config.build_dir = root + "/build";
    options.corners = {"typ_1p20V_25C"};
    options.jobs = 1;
    options.chains = root + "/chains";
    options.library = library;
    options.record = record;
    options.model = root + "/lib/input_model.toml";
    options.include = root + "/signoff/input_model.toml";
    if (record)
        options.config.corners = {"typ_1p20V_25C"};
    fs::create_directories(root + "/lib");
    fs::create_directories(root + "/signoff");

    Calibration run;
    try {
        run.status = calibrate::run(options);
    } catch (const std::exception& error) {
        run.error = error.what();
    }
    run.model_written = fs::exists(options.model);
    run.include_written = fs::exists(options.include);
    try {
        spice::check_include(root + "/build/calibrate/signoff_input_model.toml",
                                 root + "/build/calibrate/input_model.toml", spice::Thresholds{});
        run.choice_agrees = true;
    } catch (const std::exception&) {
    }
    run.report = read_file(root + "/build/calibrate/report.md");
    run.csv = read_file(root + "/build/calibrate/stages.csv");
    run.results = json::parse(read_file(root + "/build/calibrate/results.json"));
    fs::remove_all(root);
    return run;
}

}  // namespace

TEST(CalibrateCommand, EveryCandidateGivesEveryStageEdge)
{
    Calibration run = calibrate_metal2("good", kTests + "/../lib");
    EXPECT_EQ(run.status, 0) << run.report;
    size_t edges = 0;
    for (const auto& chain : run.results.at("chains")) {
        ASSERT_TRUE(chain.at("ok").get<bool>()) << chain.dump(1);
        ASSERT_EQ(chain.at("candidates").size(), 9u);
        for (const auto& candidate : chain.at("candidates")) {
            ASSERT_TRUE(candidate.at("ok").get<bool>()) << candidate.dump(1);
            edges += 2 * candidate.at("stages").size();
        }
    }
    size_t rows = 0;
    for (char c : run.csv)
        rows += c == '\n';
    EXPECT_EQ(rows, 2 + edges);
    for (const char* waveform : {"straight ramp", "inv_1 fanout-of-4 net", "chains' own nets"})
        for (const char* capacitance :
             {"charge over swing", "delay-equivalent", "mean of delay- and slew-equivalent"})
            EXPECT_TRUE(contains(run.report, fmt::format("| {} | {} | typ_1p20V_25C |", waveform, capacitance)))
                << run.report;
    EXPECT_TRUE(contains(run.report, "| 1 | ")) << run.report;

    // the choice is written beside the run, and recorded only when asked
    EXPECT_TRUE(run.choice_agrees);
    EXPECT_FALSE(run.model_written);
    EXPECT_FALSE(run.include_written);
    EXPECT_TRUE(contains(run.report, "The pair ranked first is the ")) << run.report;

    // one transient a stage alone holds both edges, and the chains whole come on top
    const auto at = run.report.find("| chains whole and stages alone | ");
    ASSERT_NE(at, std::string::npos) << run.report;
    EXPECT_GT(std::stol(run.report.substr(at + 34)), long(edges / 2)) << run.report;
    EXPECT_TRUE(contains(run.report, "| delay- and slew-equivalent capacitance searches | ")) << run.report;
}

TEST(CalibrateCommand, FailedChainIsListedAndNeverRanked)
{
    // no library of record there, so the pin capacitance cannot be read
    Calibration run = calibrate_metal2("no_library", "/nonexistent/nokit");
    EXPECT_EQ(run.status, 1);
    const json& chain = run.results.at("chains").at(0);
    EXPECT_FALSE(chain.at("ok").get<bool>());
    EXPECT_TRUE(contains(chain.at("failure").get<std::string>(), "nokit")) << chain.dump(1);
    EXPECT_TRUE(contains(run.report, "| straight ramp | charge over swing | typ_1p20V_25C | 0 | failed |"))
        << run.report;
    EXPECT_TRUE(contains(run.report, "| failed | straight ramp | charge over swing |")) << run.report;
    EXPECT_FALSE(contains(run.report, "| 1 | ")) << run.report;
}

TEST(CalibrateCommand, RecordWritesTheModelAndItsInclude)
{
    Calibration recorded = calibrate_metal2("choice_record", kTests + "/../lib", true);
    EXPECT_EQ(recorded.status, 0) << recorded.error << recorded.report;
    EXPECT_TRUE(recorded.model_written);
    EXPECT_TRUE(recorded.include_written);
    EXPECT_TRUE(recorded.choice_agrees);
}

TEST(CalibrateCommand, RecordRefusesAFailedRunAndWritesNothing)
{
    Calibration run = calibrate_metal2("record_failed", "/nonexistent/nokit", true);
    EXPECT_TRUE(contains(run.error, "the run is incomplete")) << run.error;
    EXPECT_FALSE(run.model_written);
    EXPECT_FALSE(run.include_written);
    EXPECT_FALSE(run.choice_agrees);
    EXPECT_TRUE(contains(run.report, "No choice is made")) << run.report;
}

TEST(CalibrateCommand, RecordNeedsEveryCorner)
{
    calibrate::Options options;
    options.config = read_config(kTests + "/../dapath.toml");
    options.corners = {"typ_1p20V_25C"};
    options.record = true;
    EXPECT_TRUE(contains(error_of([&] { calibrate::run(options); }), "needs every corner"));
}

// ---------------------------------------------------------------------------
// choice rule
// ---------------------------------------------------------------------------

namespace {

calibrate::CandidateFigures figures(const std::string& name, double worst, double path, bool failed = false)
{
    return {name, "charge over swing", failed, worst, path};
}

std::vector<std::string> order_of(const calibrate::Ranking& ranking)
{
    std::vector<std::string> names;
    for (const auto& candidate : ranking.ranked)
        names.push_back(candidate.waveform);
    return names;
}

}  // namespace

TEST(ChoiceRule, SmallerWorstStageWinsInEitherOrder)
{
    using List = std::vector<std::string>;
    EXPECT_EQ(order_of(calibrate::rank_candidates({figures("a", 1.2, 1.0), figures("b", 1.1, 9.0)})), (List{"b", "a"}));
    EXPECT_EQ(order_of(calibrate::rank_candidates({figures("b", 1.1, 9.0), figures("a", 1.2, 1.0)})), (List{"b", "a"}));
}

TEST(ChoiceRule, EqualWorstStageGoesToTheSmallerPathErrorInEitherOrder)
{
    using List = std::vector<std::string>;
    EXPECT_EQ(order_of(calibrate::rank_candidates({figures("a", 1.5, 4.0), figures("b", 1.5, 3.0)})), (List{"b", "a"}));
    EXPECT_EQ(order_of(calibrate::rank_candidates({figures("b", 1.5, 3.0), figures("a", 1.5, 4.0)})), (List{"b", "a"}));
}

TEST(ChoiceRule, FailedOrUnreadableCandidateIsListedAndNeverRanked)
{
    const double nan = std::nan("");
    for (const auto& bad : {figures("bad", 0.1, 0.1, true), figures("bad", nan, 0.1), figures("bad", 0.1, nan),
                            figures("bad", -0.1, 0.1), figures("bad", 0.1, INFINITY)}) {
        for (bool first : {true, false}) {
            auto list = first ? std::vector{bad, figures("good", 3.0, 5.0)} : std::vector{figures("good", 3.0, 5.0), bad};
            const calibrate::Ranking ranking = calibrate::rank_candidates(list);
            ASSERT_EQ(ranking.ranked.size(), 1u);
            EXPECT_EQ(ranking.ranked.front().waveform, "good");
            ASSERT_EQ(ranking.failed.size(), 1u);
            EXPECT_EQ(ranking.failed.front().waveform, "bad");
        }
    }
    EXPECT_TRUE(calibrate::rank_candidates({figures("bad", 0.1, 0.1, true)}).ranked.empty());
}
