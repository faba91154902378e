// ---------------------------------------------------------------------------
// test_config.cpp  dapath.toml and command-line checks
// ---------------------------------------------------------------------------
#include "helpers.hpp"
#include "common/config.hpp"
#include "common/files.hpp"

#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <sys/wait.h>
#include <vector>

using namespace dapath;

using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;

namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name)
{
    return test_helpers::test_folder() + "/cases/config/" + name + ".toml";
}

std::string refusal(const std::string& name)
{
    return error_of([&] { read_config(case_path(name)); });
}

}  // namespace

// ---------------------------------------------------------------------------
// files that read
// ---------------------------------------------------------------------------

TEST(Configuration, RepositoryDefaultReads)
{
    Config config = read_config(project_root() + "/dapath.toml");
    EXPECT_EQ(config.corners.size(), 6u);
    EXPECT_FALSE(config.cells.empty());
    EXPECT_EQ(config.unseen_points, 5);
    EXPECT_EQ(config.halving_every, 10);
    EXPECT_EQ(config.sample.size(), 6u);
}

TEST(Configuration, SmallCaseReadsEveryValue)
{
    Config config = read_config(case_path("two_corners"));
    EXPECT_EQ(config.corners, (std::vector<std::string>{"typ_1p20V_25C", "slow_1p08V_125C"}));
    EXPECT_EQ(config.cells, (std::vector<std::string>{"sg13g2_inv_1", "sg13g2_nand2_1"}));
    EXPECT_EQ(config.seed, 7u);
    EXPECT_EQ(config.unseen_points, 5);
    EXPECT_EQ(config.halving_every, 10);
    ASSERT_EQ(config.sample.size(), 1u);
    EXPECT_EQ(config.sample.at("typ_1p20V_25C"), std::vector<std::string>{"sg13g2_inv_1"});
}

TEST(Configuration, UnknownKeyAndMissingFileFail)
{
    EXPECT_THROW(read_config(test_helpers::test_folder() + "/cases/config/unknown_key.toml"), Error);
    EXPECT_THROW(read_config(test_helpers::test_folder() + "/cases/config/missing.toml"), Error);
}

// ---------------------------------------------------------------------------
// unseen_points
// ---------------------------------------------------------------------------

TEST(UnseenPoints, FiveIsAccepted)
{
    EXPECT_EQ(read_config(case_path("two_corners")).unseen_points, 5);
}

TEST(UnseenPoints, ZeroFourAndNegativeAreRefused)
{
    for (const char* name : {"unseen_zero", "unseen_four", "unseen_negative"}) {
        std::string message = refusal(name);
        EXPECT_TRUE(contains(message, case_path(name))) << message;
        EXPECT_TRUE(contains(message, "characterise.unseen_points")) << message;
        EXPECT_TRUE(contains(message, "from 5 to 2147483647")) << message;
    }
    EXPECT_TRUE(contains(refusal("unseen_zero"), "not 0"));
    EXPECT_TRUE(contains(refusal("unseen_four"), "not 4"));
    EXPECT_TRUE(contains(refusal("unseen_negative"), "not -1"));
}

TEST(UnseenPoints, PastTheLargestIntIsRefused)
{
    EXPECT_TRUE(contains(refusal("unseen_past_most"), "characterise.unseen_points"));
}

TEST(UnseenPoints, TextAndFloatAreRefused)
{
    for (const char* name : {"unseen_text", "unseen_float"}) {
        std::string message = refusal(name);
        EXPECT_TRUE(contains(message, case_path(name))) << message;
        EXPECT_TRUE(contains(message, "characterise.unseen_points must be a whole number")) << message;
    }
}

TEST(UnseenPoints, MissingIsRefused)
{
    std::string message = refusal("unseen_missing");
    EXPECT_TRUE(contains(message, case_path("unseen_missing"))) << message;
    EXPECT_TRUE(contains(message, "characterise.unseen_points is missing")) << message;
}

// ---------------------------------------------------------------------------
// halving_every
// ---------------------------------------------------------------------------

TEST(HalvingEvery, OneAndTenAreAccepted)
{
    EXPECT_EQ(read_config(case_path("halving_one")).halving_every, 1);
    EXPECT_EQ(read_config(case_path("two_corners")).halving_every, 10);
}

TEST(HalvingEvery, ZeroAndElevenAreRefused)
{
    for (const char* name : {"halving_zero", "halving_eleven"}) {
        std::string message = refusal(name);
        EXPECT_TRUE(contains(message, case_path(name))) << message;
        EXPECT_TRUE(contains(message, "characterise.halving_every must be a whole number from 1 to 10")) << message;
    }
    EXPECT_TRUE(contains(refusal("halving_zero"), "not 0"));
    EXPECT_TRUE(contains(refusal("halving_eleven"), "not 11"));
}

TEST(HalvingEvery, FractionIsRefused)
{
    std::string message = refusal("halving_fraction");
    EXPECT_TRUE(contains(message, case_path("halving_fraction"))) << message;
    EXPECT_TRUE(contains(message, "characterise.halving_every must be a whole number from 1 to 10")) << message;
}

TEST(HalvingEvery, MissingIsRefused)
{
    EXPECT_TRUE(contains(refusal("halving_missing"), "characterise.halving_every is missing"));
}

// ---------------------------------------------------------------------------
// seed
// ---------------------------------------------------------------------------

TEST(Seed, BothLimitsAreAccepted)
{
    EXPECT_EQ(read_config(case_path("seed_zero")).seed, 0u);
    EXPECT_EQ(read_config(case_path("seed_most")).seed, 4294967295u);
}

TEST(Seed, NegativeAndPastTheMostAreRefused)
{
    for (const char* name : {"seed_negative", "seed_past_most"}) {
        std::string message = refusal(name);
        EXPECT_TRUE(contains(message, case_path(name))) << message;
        EXPECT_TRUE(contains(message, "characterise.seed must be a whole number from 0 to 4294967295")) << message;
    }
    EXPECT_TRUE(contains(refusal("seed_negative"), "not -1"));
    EXPECT_TRUE(contains(refusal("seed_past_most"), "not 4294967296"));
}

TEST(Seed, TextIsRefused)
{
    std::string message = refusal("seed_text");
    EXPECT_TRUE(contains(message, case_path("seed_text"))) << message;
    EXPECT_TRUE(contains(message, "characterise.seed must be a whole number")) << message;
}

TEST(Seed, MissingIsRefused)
{
    EXPECT_TRUE(contains(refusal("seed_missing"), "characterise.seed is missing"));
}

// ---------------------------------------------------------------------------
// name lists
// ---------------------------------------------------------------------------

TEST(NameLists, MissingOrEmptyListsAreRefused)
{
    EXPECT_TRUE(contains(refusal("corners_missing"), "corners is missing"));
    EXPECT_TRUE(contains(refusal("cells_missing"), "characterise.cells is missing"));
    EXPECT_TRUE(contains(refusal("corners_empty"), "corners lists no name"));
    EXPECT_TRUE(contains(refusal("corners_text"), "corners must be a list of names"));
    EXPECT_TRUE(contains(refusal("cell_number"), "characterise.cells must be a list of names"));
    EXPECT_TRUE(contains(refusal("sample_text"), "sample must be a table"));
}

TEST(NameLists, RepeatedNamesAreRefused)
{
    std::string corner = refusal("corner_twice");
    EXPECT_TRUE(contains(corner, case_path("corner_twice"))) << corner;
    EXPECT_TRUE(contains(corner, "corners lists typ_1p20V_25C twice")) << corner;

    std::string cell = refusal("cell_twice");
    EXPECT_TRUE(contains(cell, case_path("cell_twice"))) << cell;
    EXPECT_TRUE(contains(cell, "characterise.cells lists sg13g2_inv_1 twice")) << cell;

    std::string sample = refusal("sample_twice");
    EXPECT_TRUE(contains(sample, case_path("sample_twice"))) << sample;
    EXPECT_TRUE(contains(sample, "sample.typ_1p20V_25C lists sg13g2_inv_1 twice")) << sample;
}

TEST(NameLists, EmptyNamesAreRefused)
{
    EXPECT_TRUE(contains(refusal("corner_empty"), "corners holds an empty name"));
    EXPECT_TRUE(contains(refusal("cell_empty"), "characterise.cells holds an empty name"));
    EXPECT_TRUE(contains(refusal("sample_empty"), "sample.typ_1p20V_25C holds an empty name"));
    EXPECT_TRUE(contains(refusal("cell_empty"), case_path("cell_empty")));
}

TEST(NameLists, SampleOutsideTheConfigurationIsRefused)
{
    std::string corner = refusal("sample_corner");
    EXPECT_TRUE(contains(corner, case_path("sample_corner"))) << corner;
    EXPECT_TRUE(contains(corner, "sample.fast_1p32V_m40C is not one of corners")) << corner;

    std::string cell = refusal("sample_cell");
    EXPECT_TRUE(contains(cell, case_path("sample_cell"))) << cell;
    EXPECT_TRUE(contains(cell, "names sg13g2_buf_8, which is not in characterise.cells")) << cell;
}

// ---------------------------------------------------------------------------
// --corners
// ---------------------------------------------------------------------------

namespace {

Config two_corners() { return read_config(case_path("two_corners")); }

std::string corner_refusal(const std::string& list)
{
    return error_of([&] { select_corners(two_corners(), list); });
}

}  // namespace

TEST(CornerList, NotGivenMeansTheConfigurationsCorners)
{
    EXPECT_EQ(select_corners(two_corners(), std::nullopt), two_corners().corners);
}

TEST(CornerList, NamesKeepTheirOrder)
{
    EXPECT_EQ(select_corners(two_corners(), std::string("slow_1p08V_125C")),
              std::vector<std::string>{"slow_1p08V_125C"});
    EXPECT_EQ(select_corners(two_corners(), std::string("slow_1p08V_125C,typ_1p20V_25C")),
              (std::vector<std::string>{"slow_1p08V_125C", "typ_1p20V_25C"}));
    EXPECT_EQ(select_corners(two_corners(), std::string("typ_1p20V_25C,slow_1p08V_125C")),
              (std::vector<std::string>{"typ_1p20V_25C", "slow_1p08V_125C"}));
}

TEST(CornerList, EmptyItemsAreRefused)
{
    EXPECT_TRUE(contains(corner_refusal(""), "item 1 is empty"));
    EXPECT_TRUE(contains(corner_refusal(","), "item 1 is empty"));
    EXPECT_TRUE(contains(corner_refusal(",typ_1p20V_25C"), "item 1 is empty"));
    EXPECT_TRUE(contains(corner_refusal("typ_1p20V_25C,,slow_1p08V_125C"), "item 2 is empty"));
    EXPECT_TRUE(contains(corner_refusal("typ_1p20V_25C,"), "item 2 is empty"));
}

TEST(CornerList, RepeatedNameIsRefused)
{
    EXPECT_TRUE(contains(corner_refusal("typ_1p20V_25C,typ_1p20V_25C"), "typ_1p20V_25C is given twice"));
    EXPECT_TRUE(contains(corner_refusal("slow_1p08V_125C,typ_1p20V_25C,slow_1p08V_125C"),
                         "slow_1p08V_125C is given twice"));
}

TEST(CornerList, CornerOutsideTheConfigurationIsRefused)
{
    std::string message = corner_refusal("typ_1p20V_25C,fast_1p32V_m40C");
    EXPECT_TRUE(contains(message, "fast_1p32V_m40C is not one of the corners of " + case_path("two_corners")))
        << message;
    EXPECT_TRUE(contains(corner_refusal("nokit_1p20V_25C"), "nokit_1p20V_25C is not one of the corners"));
    EXPECT_TRUE(contains(corner_refusal(" typ_1p20V_25C"), " typ_1p20V_25C is not one of the corners"));
}

// ---------------------------------------------------------------------------
// -j
// ---------------------------------------------------------------------------

TEST(Jobs, NotGivenLeavesOneWorkerACore)
{
    EXPECT_EQ(select_jobs(std::nullopt), 0);
}

TEST(Jobs, OneAndMoreAreTaken)
{
    EXPECT_EQ(select_jobs(std::string("1")), 1);
    EXPECT_EQ(select_jobs(std::string("3")), 3);
}

TEST(Jobs, ZeroAndNegativeAreRefused)
{
    EXPECT_TRUE(contains(error_of([] { select_jobs(std::string("0")); }), "-j 0: at least one worker"));
    EXPECT_TRUE(contains(error_of([] { select_jobs(std::string("-3")); }), "-j -3: at least one worker"));
}

TEST(Jobs, GarbledCountsAreRefused)
{
    for (const std::string jobs : {"", "abc", "2.5", "3x", " 3", "99999999999"})
        EXPECT_TRUE(contains(error_of([&] { select_jobs(jobs); }), "expected a whole number of workers")) << jobs;
}

// ---------------------------------------------------------------------------
// dapath binary
// ---------------------------------------------------------------------------

namespace {

struct Outcome {
    int status = -1;
    std::string errors;
    bool wrote_build = false;
};

// Runs dapath in an empty folder of its own, so a command that got past its
// checks would leave a build/ folder there. The timeout stops an ngspice
// session that a broken check would start.
Outcome run_dapath(const std::string& arguments)
{
    std::string pattern = (fs::temp_directory_path() / "dapath_config_XXXXXX").string();
    std::vector<char> buffer(pattern.begin(), pattern.end());
    buffer.push_back('\0');
    if (!mkdtemp(buffer.data()))
        throw Error("cannot make a folder from " + pattern);
    const fs::path folder(buffer.data());

    const std::string command = "cd '" + folder.string() + "' && timeout 60 '" + test_helpers::dapath_binary() + "' " +
                                arguments + " >/dev/null 2>errors.txt";
    const int raw = std::system(command.c_str());

    Outcome outcome;
    outcome.status = WIFEXITED(raw) ? WEXITSTATUS(raw) : -1;
    outcome.errors = read_file((folder / "errors.txt").string());
    outcome.wrote_build = fs::exists(folder / "build");
    fs::remove_all(folder);
    return outcome;
}

const std::vector<std::string> kCommands = {"corners", "characterise", "run"};

std::string with_case(const std::string& command, const std::string& name)
{
    return command + " --config '" + case_path(name) + "'";
}

}  // namespace

TEST(CommandLine, EveryCommandRefusesABadCornerList)
{
    const std::vector<std::pair<std::string, std::string>> lists = {
        {"','", "item 1 is empty"},
        {"''", "item 1 is empty"},
        {"typ_1p20V_25C,,slow_1p08V_125C", "item 2 is empty"},
        {"typ_1p20V_25C,", "item 2 is empty"},
        {"typ_1p20V_25C,typ_1p20V_25C", "typ_1p20V_25C is given twice"},
        {"fast_1p32V_m40C", "fast_1p32V_m40C is not one of the corners"},
    };
    for (const auto& command : kCommands)
        for (const auto& [list, reason] : lists) {
            Outcome outcome = run_dapath(with_case(command, "two_corners") + " --corners " + list);
            EXPECT_EQ(outcome.status, 2) << command << " --corners " << list << "\n" << outcome.errors;
            EXPECT_TRUE(contains(outcome.errors, reason)) << command << " --corners " << list << "\n"
                                                          << outcome.errors;
            EXPECT_FALSE(outcome.wrote_build) << command << " --corners " << list;
        }
}

TEST(CommandLine, EveryCommandRefusesZeroAndNegativeJobs)
{
    for (const auto& command : kCommands)
        for (const std::string jobs : {"0", "-3"}) {
            Outcome outcome = run_dapath(with_case(command, "two_corners") + " -j " + jobs);
            EXPECT_EQ(outcome.status, 2) << command << " -j " << jobs << "\n" << outcome.errors;
            EXPECT_TRUE(contains(outcome.errors, "-j " + jobs)) << command << " -j " << jobs << "\n"
                                                               << outcome.errors;
            EXPECT_FALSE(outcome.wrote_build) << command << " -j " << jobs;
        }
}

TEST(CommandLine, GarbledJobsAreRefused)
{
    for (const std::string jobs : {"abc", "2.5", "''"}) {
        Outcome outcome = run_dapath(with_case("characterise", "two_corners") + " -j " + jobs);
        EXPECT_EQ(outcome.status, 2) << "-j " << jobs << "\n" << outcome.errors;
        EXPECT_TRUE(contains(outcome.errors, "expected a whole number of workers")) << outcome.errors;
        EXPECT_FALSE(outcome.wrote_build) << "-j " << jobs;
    }
}

TEST(CommandLine, EveryCommandRefusesAWeakenedGate)
{
    for (const auto& command : kCommands)
        for (const char* name : {"unseen_zero", "halving_zero", "seed_text", "corner_twice"}) {
            Outcome outcome = run_dapath(with_case(command, name));
            EXPECT_EQ(outcome.status, 2) << command << " " << name << "\n" << outcome.errors;
            EXPECT_TRUE(contains(outcome.errors, case_path(name))) << outcome.errors;
            EXPECT_FALSE(outcome.wrote_build) << command << " " << name;
        }
}
