// ---------------------------------------------------------------------------
// test_folders.cpp  project root found at run time
// ---------------------------------------------------------------------------
#include "common/folders.hpp"
#include "helpers.hpp"

#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>
#include <string>

using namespace dapath;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;

namespace fs = std::filesystem;

namespace {

// tcl/input.tcl and decks/ under `folder`, either left out on request
void lay_out(const fs::path& folder, bool script = true, bool decks = true)
{
    fs::create_directories(folder / "tcl");
    if (script)
        std::ofstream(folder / "tcl" / "input.tcl") << "# input\n";
    if (decks)
        fs::create_directories(folder / "decks");
}

}  // namespace

TEST(ProjectRoot, FoundFromNestedBuildFolder)
{
    const fs::path root = fresh_folder("root");
    lay_out(root);
    const fs::path nested = root / "build" / "fault" / "CMakeFiles";
    fs::create_directories(nested);

    EXPECT_EQ(find_root(nested.string()), root.string());
    EXPECT_EQ(find_root(nested.string() + "/"), root.string());
    EXPECT_EQ(find_root(root.string()), root.string());
    fs::remove_all(root);
}

TEST(ProjectRoot, NearestLayoutWins)
{
    const fs::path outer = fresh_folder("root");
    lay_out(outer);
    const fs::path inner = outer / "copy";
    lay_out(inner);
    fs::create_directories(inner / "build");

    EXPECT_EQ(find_root((inner / "build").string()), inner.string());
    fs::remove_all(outer);
}

TEST(ProjectRoot, FolderWithoutLayoutFailsNamingIt)
{
    const fs::path bare = fresh_folder("root");
    const fs::path nested = bare / "build" / "cmake";
    fs::create_directories(nested);

    const std::string message = error_of([&] { find_root(nested.string()); });
    EXPECT_TRUE(contains(message, nested.string())) << message;
    EXPECT_TRUE(contains(message, "tcl/input.tcl")) << message;
    fs::remove_all(bare);
}

TEST(ProjectRoot, HalfALayoutIsNoRoot)
{
    const fs::path no_decks = fresh_folder("root");
    lay_out(no_decks, true, false);
    EXPECT_TRUE(contains(error_of([&] { find_root(no_decks.string()); }), no_decks.string()));

    const fs::path no_script = fresh_folder("root");
    lay_out(no_script, false, true);
    EXPECT_TRUE(contains(error_of([&] { find_root(no_script.string()); }), no_script.string()));

    // a folder named input.tcl and a file named decks
    const fs::path wrong_kinds = fresh_folder("root");
    fs::create_directories(wrong_kinds / "tcl" / "input.tcl");
    std::ofstream(wrong_kinds / "decks") << "\n";
    EXPECT_TRUE(contains(error_of([&] { find_root(wrong_kinds.string()); }), wrong_kinds.string()));

    for (const fs::path& folder : {no_decks, no_script, wrong_kinds})
        fs::remove_all(folder);
}

TEST(ProjectRoot, TestBinaryFindsItsOwnTree)
{
    const std::string root = project_root();
    EXPECT_TRUE(fs::is_regular_file(script("input.tcl")));
    EXPECT_TRUE(fs::is_regular_file(deck_template("arc.sp")));
    EXPECT_EQ(executable_folder().rfind(root + "/", 0), 0u) << executable_folder();
    EXPECT_TRUE(fs::is_regular_file(test_helpers::dapath_binary()));
}
