// ---------------------------------------------------------------------------
// test_calibrate.cpp  the calibrate command on one chain
// ---------------------------------------------------------------------------
#include "calibrate/calibrate.hpp"
#include "common/config.hpp"
#include "common/files.hpp"
#include "helpers.hpp"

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

const std::string kTests = DAPATH_TEST_DIR;

struct Calibration {
    int status = -1;
    std::string report;
    std::string csv;
    json results;
};

// chain_metal2 and chain_fanout at typ_1p20V_25C with the pin capacitance of `library`
Calibration calibrate_metal2(const std::string& name, const std::string& library)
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

    Calibration run;
    run.status = calibrate::run(options);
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
