// ---------------------------------------------------------------------------
// test_fault_build.cpp  fault copies built from the shared ccache
// ---------------------------------------------------------------------------
#include "common/folders.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <fstream>
#include <regex>
#include <string>
#include <unistd.h>

using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

// A copy of the sources at the depth of signoff's copies, /var/tmp/X/NAME,
// committed to a repository of its own. Its clean build hits only when the
// main build of scripts/setup has filled the cache with the same sources.
class Copy {
public:
    Copy()
    {
        char pattern[] = "/var/tmp/dapath_fault_XXXXXX";
        if (!mkdtemp(pattern))
            throw Error("cannot make a folder under /var/tmp");
        parent = pattern;
        const fs::path source = project_root();
        root = parent / source.filename();
        fs::create_directories(root / "tests");
        for (const char* name : {".gitignore", "CMakeLists.txt", "src", "scripts"})
            fs::copy(source / name, root / name, fs::copy_options::recursive);
        for (const auto& entry : fs::directory_iterator(source / "tests"))
            if (entry.is_regular_file())
                fs::copy_file(entry.path(), root / "tests" / entry.path().filename());
        git("init -q && git add -A && git -c user.name=dapath -c user.email=dapath@localhost commit -q -m copy");
    }

    ~Copy() { fs::remove_all(parent); }

    void git(const std::string& arguments) const
    {
        Outcome outcome = run_in(root, "git " + arguments);
        if (outcome.status != 0)
            throw Error("git " + arguments + ": " + outcome.output);
    }

    // A definition no earlier build has seen, so that the file must compile
    void change(const std::string& name) const
    {
        static int count = 0;
        const long nonce = std::chrono::steady_clock::now().time_since_epoch().count() + getpid() + ++count;
        std::ofstream(root / name, std::ios::app)
            << "namespace { [[maybe_unused]] constexpr long fault_build_probe_" << nonce << " = 1; }\n";
    }

    Outcome build() const { return run_in(root, "timeout 600 scripts/fault_build"); }

    fs::path parent;
    fs::path root;
};

// "H of N objects from the cache"
std::pair<int, int> hits_of(const std::string& output)
{
    std::smatch match;
    if (!std::regex_search(output, match, std::regex(R"((\d+) of (\d+) objects from the cache)")))
        return {-1, -1};
    return {std::stoi(match[1]), std::stoi(match[2])};
}

}  // namespace

TEST(FaultBuild, CleanCopyCompilesNothing)
{
    Copy copy;
    Outcome outcome = copy.build();
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto [hits, objects] = hits_of(outcome.output);
    EXPECT_GT(objects, 40) << outcome.output;
    EXPECT_EQ(hits, objects) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "compiled: none")) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "fault_build: ccache -s")) << outcome.output;
    EXPECT_TRUE(fs::is_regular_file(copy.root / "build" / "fault" / "dapath"));
}

TEST(FaultBuild, ChangedSourceAloneIsCompiled)
{
    Copy copy;
    copy.change("src/lef/tokens.cpp");
    Outcome outcome = copy.build();
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto [hits, objects] = hits_of(outcome.output);
    EXPECT_EQ(hits, objects - 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "compiled: src/lef/tokens.cpp\n")) << outcome.output;
}

TEST(FaultBuild, ChangedHeaderCompilesItsIncluders)
{
    Copy copy;
    copy.change("src/lef/tokens.hpp");
    Outcome outcome = copy.build();
    ASSERT_EQ(outcome.status, 0) << outcome.output;
    auto [hits, objects] = hits_of(outcome.output);
    EXPECT_EQ(hits, objects - 3) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "compiled: src/lef/cells.cpp src/lef/technology.cpp src/lef/tokens.cpp\n"))
        << outcome.output;
}

TEST(FaultBuild, UnchangedSourceCompiledFailsNamingIt)
{
    // committed, so the copy does not change it against HEAD, yet no cache
    // entry holds it
    Copy copy;
    copy.change("src/lef/tokens.cpp");
    copy.git("-c user.name=dapath -c user.email=dapath@localhost commit -q -am stale");
    Outcome outcome = copy.build();
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "compiled sources that the copy does not change: src/lef/tokens.cpp"))
        << outcome.output;
}

TEST(FaultBuild, CopyWithoutGitFails)
{
    Copy copy;
    fs::remove_all(copy.root / ".git");
    Outcome outcome = copy.build();
    EXPECT_EQ(outcome.status, 1) << outcome.output;
    EXPECT_TRUE(contains(outcome.output, "no git checkout")) << outcome.output;
    EXPECT_FALSE(fs::exists(copy.root / "build" / "fault" / "dapath"));
}
