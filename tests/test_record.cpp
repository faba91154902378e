// ---------------------------------------------------------------------------
// test_record.cpp  library of record written beside and swapped in
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "common/folders.hpp"
#include "helpers.hpp"
#include "record/record.hpp"

#include <csignal>
#include <cstdio>
#include <filesystem>
#include <fmt/format.h>
#include <gtest/gtest.h>
#include <map>
#include <set>
#include <nlohmann/json.hpp>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

using namespace dapath;
using namespace dapath::test_helpers;
using nlohmann::json;
namespace fs = std::filesystem;

namespace {

const std::string kCases = test_folder() + "/cases/record/";
const std::string kLimits = project_root() + "/signoff/dapath.limits.toml";
const std::vector<std::string> kCorners = {"typ_1p20V_25C",   "typ_1p50V_25C",   "slow_1p08V_125C",
                                           "slow_1p35V_125C", "fast_1p32V_m40C", "fast_1p65V_m40C"};

struct Tree {
    std::string root;
    record::Sources sources;

    explicit Tree(const std::string& name)
    {
        root = (fs::temp_directory_path() / fmt::format("dapath_record_{}_{}", name, getpid())).string();
        fs::remove_all(root);
        fs::create_directories(root);
        sources.built = root + "/build/lib";
        sources.target = root + "/lib";
        sources.signoff = kCases + "signoff.toml";
        sources.limits = kLimits;
        sources.pending = kCases + "pending";
        sources.input_model = root + "/model/input_model.toml";
        write_file(sources.input_model, model("M1"));
    }
    ~Tree() { fs::remove_all(root); }

    // a Liberty stand-in that names its run, padded to `size` bytes
    static std::string liberty(const std::string& run, size_t size = 0)
    {
        std::string text = "library (stand_in) {\n  comment : \"" + run + "\";\n}\n";
        if (text.size() < size)
            text += "/*" + std::string(size - text.size() - 5, 'x') + "*/\n";
        return text;
    }

    // an input model stand-in with its run
    static std::string model(const std::string& run)
    {
        return "run         = \"" + run + "\"\ncapacitance = \"charge_over_swing\"\n";
    }

    // a run of `cells` at `corners`; `left_out` rows are written no
    void built(const std::string& run, const std::vector<std::string>& cells,
               const std::vector<std::string>& corners, const std::set<std::string>& left_out = {},
               const std::string& pairing = "confirmed", bool sample = false)
    {
        json rows = json::array();
        for (const auto& corner : corners) {
            bool any = false;
            for (const auto& cell : cells) {
                bool written = !left_out.count(cell + "/" + corner);
                rows.push_back({{"corner", corner}, {"cell", cell}, {"written", written}, {"pairing", pairing}});
                if (written) {
                    write_file(sources.built + "/" + corner + "/cells/" + cell + ".lib", liberty(run, 20000));
                    any = true;
                }
            }
            if (any)
                write_file(sources.built + "/" + corner + "/dapath_sg13g2_" + corner + ".lib", liberty(run, 40000));
        }
        write_file(sources.built + "/summary.json",
                   json({{"run", run}, {"input_model_run", "M1"}, {"sample", sample}, {"cells", rows}}).dump(1));
    }

    // every file under lib/ with its text
    std::map<std::string, std::string> library() const
    {
        std::map<std::string, std::string> files;
        if (!fs::exists(sources.target))
            return files;
        for (const auto& entry : fs::recursive_directory_iterator(sources.target))
            if (entry.is_regular_file())
                files[fs::relative(entry.path(), sources.target).string()] = read_file(entry.path().string());
        return files;
    }

    void old_library()
    {
        write_file(sources.target + "/typ_1p20V_25C/cells/sg13g2_inv_1.lib", liberty("R0"));
        write_file(sources.target + "/typ_1p20V_25C/dapath_sg13g2_typ_1p20V_25C.lib", liberty("R0"));
    }
};

const std::vector<std::string> kTwoCells = {"sg13g2_inv_1", "sg13g2_nand2_1"};

}  // namespace

TEST(Record, CompleteRunReplacesTheLibrary)
{
    Tree tree("complete");
    tree.old_library();
    write_file(tree.sources.target + "/typ_1p50V_25C/cells/sg13g2_buf_8.lib", tree.liberty("R0"));
    tree.built("R1", kTwoCells, kCorners);

    auto copied = record::record_library(tree.sources);
    EXPECT_EQ(copied.size(), 18u);
    auto files = tree.library();
    EXPECT_EQ(files.size(), 18u);
    for (const auto& [name, text] : files)
        EXPECT_TRUE(contains(text, "comment : \"R1\"")) << name;
    EXPECT_FALSE(files.count("typ_1p50V_25C/cells/sg13g2_buf_8.lib"));
    EXPECT_FALSE(fs::exists(tree.sources.target + ".new"));
    EXPECT_FALSE(fs::exists(tree.sources.target + ".old"));
}

TEST(Record, OneCellConfigurationIsRefusedBeforeTheRun)
{
    Tree tree("plan");
    std::string message = error_of([&] { record::check_plan(tree.sources, {"sg13g2_inv_1"}, kCorners); });
    EXPECT_TRUE(contains(message, "sg13g2_nand2_1/typ_1p20V_25C")) << message;
    EXPECT_TRUE(contains(message, "and 5 more")) << message;
    EXPECT_EQ(error_of([&] { record::check_plan(tree.sources, kTwoCells, kCorners); }), "no error");

    // one corner short
    std::vector<std::string> five(kCorners.begin(), kCorners.end() - 1);
    message = error_of([&] { record::check_plan(tree.sources, kTwoCells, five); });
    EXPECT_TRUE(contains(message, "fast_1p65V_m40C")) << message;

    // a cell that [library] does not hold
    message = error_of([&] {
        record::check_plan(tree.sources, {"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nokit_1"}, kCorners);
    });
    EXPECT_TRUE(contains(message, "sg13g2_nokit_1")) << message;
}

TEST(Record, OneCellRunIsRefusedAndTheLibraryKept)
{
    Tree tree("one_cell");
    tree.old_library();
    auto before = tree.library();
    tree.built("R1", {"sg13g2_inv_1"}, kCorners);
    std::string message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "sg13g2_nand2_1")) << message;
    EXPECT_EQ(tree.library(), before);
}

TEST(Record, StaleCornerIsNotCopied)
{
    // an earlier full run, then a run at one corner
    Tree tree("stale_corner");
    tree.built("R1", kTwoCells, kCorners);
    tree.built("R2", kTwoCells, {"typ_1p20V_25C"});
    std::string message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "run R2 does not cover")) << message;
    EXPECT_TRUE(tree.library().empty());

    // a summary that claims six corners over files of an earlier run
    write_file(tree.sources.built + "/summary.json",
               [&] {
                   json rows = json::array();
                   for (const auto& corner : kCorners)
                       for (const auto& cell : kTwoCells)
                           rows.push_back({{"corner", corner}, {"cell", cell}, {"written", true}, {"pairing", "confirmed"}});
                   return json({{"run", "R2"}, {"sample", false}, {"cells", rows}});
               }()
                   .dump());
    message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "made by run R1, not by run R2")) << message;
    EXPECT_TRUE(tree.library().empty());
}

TEST(Record, StaleCellFileIsNotCopied)
{
    Tree tree("stale_cell");
    tree.built("R1", kTwoCells, kCorners);
    write_file(tree.sources.built + "/typ_1p20V_25C/cells/sg13g2_buf_8.lib", tree.liberty("R0"));
    record::record_library(tree.sources);
    EXPECT_FALSE(tree.library().count("typ_1p20V_25C/cells/sg13g2_buf_8.lib"));
    EXPECT_TRUE(tree.library().count("typ_1p20V_25C/cells/sg13g2_inv_1.lib"));
}

TEST(Record, LeftOutCellCountsAsCovered)
{
    Tree tree("left_out");
    tree.built("R1", kTwoCells, kCorners, {"sg13g2_nand2_1/slow_1p08V_125C"});
    record::record_library(tree.sources);
    auto files = tree.library();
    EXPECT_EQ(files.size(), 17u);
    EXPECT_FALSE(files.count("slow_1p08V_125C/cells/sg13g2_nand2_1.lib"));
    EXPECT_TRUE(files.count("slow_1p08V_125C/cells/sg13g2_inv_1.lib"));
}

TEST(Record, UnconfirmedSampleAndMissingRunsAreRefused)
{
    Tree tree("refused");
    tree.old_library();
    auto before = tree.library();

    EXPECT_TRUE(contains(error_of([&] { record::record_library(tree.sources); }), "summary.json: cannot read"));

    tree.built("R1", kTwoCells, kCorners, {}, "unconfirmed");
    EXPECT_TRUE(contains(error_of([&] { record::record_library(tree.sources); }), "unconfirmed"));

    tree.built("R1", kTwoCells, kCorners, {}, "confirmed", true);
    EXPECT_TRUE(contains(error_of([&] { record::record_library(tree.sources); }), "CI sample"));

    write_file(tree.sources.built + "/summary.json", "{\"run\": \"R1\", \"cells\": [");
    EXPECT_TRUE(contains(error_of([&] { record::record_library(tree.sources); }), "summary.json"));
    EXPECT_EQ(tree.library(), before);
}

TEST(Record, FailedCopyLeavesTheOldLibraryWhole)
{
    Tree tree("failed_copy");
    tree.old_library();
    auto before = tree.library();
    tree.built("R1", kTwoCells, kCorners);

    // the copy runs out of room after its first files
    pid_t child = fork();
    ASSERT_GE(child, 0);
    if (child == 0) {
        signal(SIGXFSZ, SIG_IGN);
        rlimit limit{30000, 30000};
        setrlimit(RLIMIT_FSIZE, &limit);
        try {
            record::record_library(tree.sources);
        } catch (const Error& error) {
            std::fprintf(stderr, "%s\n", error.what());
            _exit(1);
        }
        _exit(0);
    }
    int status = 0;
    waitpid(child, &status, 0);
    ASSERT_TRUE(WIFEXITED(status));
    EXPECT_EQ(WEXITSTATUS(status), 1);
    EXPECT_EQ(tree.library(), before);
    EXPECT_FALSE(fs::exists(tree.sources.target + ".new"));
}

TEST(Record, InputModelInTheTargetGoesWithTheLibrary)
{
    Tree tree("model_inside");
    tree.old_library();
    tree.sources.input_model = tree.sources.target + "/input_model.toml";
    write_file(tree.sources.input_model, Tree::model("M1"));
    tree.built("R1", kTwoCells, kCorners);

    auto copied = record::record_library(tree.sources);
    EXPECT_EQ(copied.size(), 19u);
    auto files = tree.library();
    ASSERT_TRUE(files.count("input_model.toml"));
    EXPECT_EQ(files.at("input_model.toml"), Tree::model("M1"));
    EXPECT_FALSE(files.count("typ_1p20V_25C/cells/sg13g2_buf_8.lib"));
}

TEST(Record, InputModelOfAnotherRunOrNoneIsRefused)
{
    Tree tree("model_other");
    tree.old_library();
    tree.sources.input_model = tree.sources.target + "/input_model.toml";
    write_file(tree.sources.input_model, Tree::model("M2"));
    auto before = tree.library();
    tree.built("R1", kTwoCells, kCorners);
    std::string message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "not the input model that run R1 read (calibration run M1)")) << message;
    EXPECT_EQ(tree.library(), before);

    fs::remove(tree.sources.input_model);
    before = tree.library();
    message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "input_model.toml")) << message;
    EXPECT_EQ(tree.library(), before);

    // a summary from before the input model
    write_file(tree.sources.input_model, Tree::model("M1"));
    json summary = json::parse(read_file(tree.sources.built + "/summary.json"));
    summary.erase("input_model_run");
    write_file(tree.sources.built + "/summary.json", summary.dump());
    message = error_of([&] { record::record_library(tree.sources); });
    EXPECT_TRUE(contains(message, "names no input model run")) << message;
}

TEST(Record, SwapRestoresTheTargetWhenTheSecondRenameFails)
{
    Tree tree("swap");
    tree.old_library();
    auto before = tree.library();
    EXPECT_THROW(swap_in(tree.root + "/absent", tree.sources.target), Error);
    EXPECT_EQ(tree.library(), before);

    write_file(tree.root + "/fresh/a.lib", "a");
    swap_in(tree.root + "/fresh", tree.sources.target);
    EXPECT_EQ(tree.library().size(), 1u);
    EXPECT_FALSE(fs::exists(tree.root + "/fresh"));
}

TEST(Record, CommandRefusesAOneCellConfiguration)
{
    Tree tree("command");
    fs::create_directories(tree.root + "/signoff");
    fs::copy_file(kCases + "signoff.toml", tree.root + "/signoff/dapath.toml");
    fs::copy_file(kLimits, tree.root + "/signoff/dapath.limits.toml");
    fs::copy_file(kCases + "pending", tree.root + "/signoff/pending");
    std::string command = fmt::format("cd '{}' && timeout 60 '{}' run --record --config '{}' 2>&1", tree.root,
                                      dapath_binary(), kCases + "one_cell.toml");
    FILE* pipe = popen(command.c_str(), "r");
    ASSERT_NE(pipe, nullptr);
    std::string output;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe))
        output += buffer;
    int status = pclose(pipe);
    EXPECT_EQ(WEXITSTATUS(status), 2) << output;
    EXPECT_TRUE(contains(output, "--record: the run would not cover")) << output;
    EXPECT_FALSE(fs::exists(tree.root + "/build")) << output;
}
