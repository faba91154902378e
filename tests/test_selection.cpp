// ---------------------------------------------------------------------------
// test_selection.cpp  result folders of complete and narrowed path runs
// ---------------------------------------------------------------------------
#include "common/files.hpp"
#include "helpers.hpp"
#include "paths/paths.hpp"

#include <gtest/gtest.h>

#include <chrono>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <set>
#include <sstream>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::contains;
using dapath::test_helpers::error_of;
using dapath::test_helpers::fresh_folder;
using dapath::test_helpers::Outcome;
using dapath::test_helpers::run_in;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();

// read_selection of TEXT written to a file of its own
std::string refusal(const std::string& text)
{
    fs::path folder = fresh_folder("selection");
    const std::string path = (folder / "selection.txt").string();
    write_file(path, text);
    std::string message = error_of([&] { read_selection(path); });
    fs::remove_all(folder);
    return message;
}

Selection selection_of(const std::string& text)
{
    fs::path folder = fresh_folder("selection");
    const std::string path = (folder / "selection.txt").string();
    write_file(path, text);
    Selection selection = read_selection(path);
    fs::remove_all(folder);
    return selection;
}

// distinct values of the first column of a CSV with a run line and a header
std::set<std::string> path_ids(const std::string& path)
{
    std::istringstream in(read_file(path));
    std::set<std::string> ids;
    std::string line;
    int row = 0;
    while (std::getline(in, line))
        if (!line.empty() && line[0] != '#' && row++ > 0)
            ids.insert(line.substr(0, line.find(',')));
    return ids;
}

std::string cells_of_path(const std::string& stages, const std::string& id)
{
    std::istringstream in(read_file(stages));
    std::string line, cells;
    while (std::getline(in, line))
        if (line.rfind(id + ",", 0) == 0)
            cells += line + "\n";
    return cells;
}

}  // namespace

// ---------------------------------------------------------------------------
// folders and selection.txt
// ---------------------------------------------------------------------------

TEST(ResultFolder, CompleteAndNarrowedRunsApart)
{
    Config config;
    config.build_dir = "out";
    EXPECT_EQ(result_folder(config, "", "typ_1p20V_25C"), "out/paths/typ_1p20V_25C");
    EXPECT_EQ(result_folder(config, "sg13g2_xor2_1", "typ_1p20V_25C"),
              "out/paths_through_sg13g2_xor2_1/typ_1p20V_25C");
}

TEST(Selection, WrittenAndReadBack)
{
    EXPECT_EQ(selection_text({"r1", "", 10, 10}), "# run r1\nthrough all\nlisted 10\ndecks 10\npairing confirmed\n");
    Selection all = selection_of(selection_text({"r1", "", 10, 10}));
    EXPECT_EQ(all.run, "r1");
    EXPECT_EQ(all.through, "");
    EXPECT_EQ(all.listed, 10);
    EXPECT_EQ(all.decks, 10);
    EXPECT_TRUE(all.confirmed);

    Selection narrowed = selection_of("# run 20261220T151305Z-919f5af-dirty\nthrough sg13g2_xor2_1\n"
                                      "listed 10\ndecks 2\npairing unconfirmed\n");
    EXPECT_EQ(narrowed.run, "20261220T151305Z-919f5af-dirty");
    EXPECT_FALSE(narrowed.confirmed);
    EXPECT_EQ(narrowed.through, "sg13g2_xor2_1");
    EXPECT_EQ(narrowed.decks, 2);
}

TEST(Selection, DecksJustPastTheListedPathsFail)
{
    EXPECT_EQ(selection_of("# run r\nthrough all\nlisted 10\ndecks 10\npairing confirmed\n").decks, 10);
    std::string message = refusal("# run r\nthrough all\nlisted 10\ndecks 11\npairing confirmed\n");
    EXPECT_TRUE(contains(message, "selection.txt:4: 11 decks of 10 listed paths")) << message;
}

TEST(Selection, MissingOrGarbledFails)
{
    EXPECT_TRUE(contains(error_of([] { read_selection("absent/selection.txt"); }),
                         "absent/selection.txt: no selection of paths"));
    EXPECT_TRUE(contains(refusal(""), "selection.txt: empty"));

    const std::pair<const char*, const char*> cases[] = {
        {"run r\nthrough all\nlisted 1\ndecks 1\n", "selection.txt:1: \"run r\" is not \"# run NAME\""},
        {"# run \nthrough all\nlisted 1\ndecks 1\n", "selection.txt:1:"},
        {"# run r\nthrough  all\nlisted 1\ndecks 1\n", "selection.txt:2: \"through  all\" is not KEY VALUE"},
        {"# run r\nthrough all\nlisted\ndecks 1\n", "selection.txt:3: \"listed\" is not KEY VALUE"},
        {"# run r\nthrough all\nlisted 1 \ndecks 1\n", "selection.txt:3:"},
        {"# run r\nthrough all\n\nlisted 1\ndecks 1\n", "selection.txt:3:"},
        {"# run r\nthrough all\npaths 1\ndecks 1\n", "selection.txt:3: unknown key paths"},
        {"# run r\nthrough all\nlisted 1\nlisted 1\ndecks 1\n", "selection.txt:4: listed given again, first at line 3"},
        {"# run r\nthrough all\nlisted 10.0\ndecks 1\n", "selection.txt:3: listed \"10.0\" is not a whole number"},
        {"# run r\nthrough all\nlisted 1\ndecks -1\n", "selection.txt:4: decks \"-1\" is not a whole number"},
        {"# run r\nthrough all\nlisted 1e1\ndecks 1\n", "selection.txt:3: listed \"1e1\" is not a whole number"},
        {"# run r\nthrough all\nlisted 99999999999\ndecks 1\n", "selection.txt:3: listed \"99999999999\""},
        {"# run r\nthrough all\nlisted 1\n", "selection.txt: no decks line"},
        {"# run r\nthrough all\nlisted 1\ndecks 1\n", "selection.txt: no pairing line"},
        {"# run r\nthrough all\nlisted 1\ndecks 1\npairing maybe\n",
         "selection.txt:5: pairing \"maybe\" is neither confirmed nor unconfirmed"},
        {"# run r\nlisted 1\ndecks 1\n", "selection.txt: no through line"},
    };
    for (const auto& [text, expected] : cases) {
        std::string message = refusal(text);
        EXPECT_TRUE(contains(message, expected)) << text << " -> " << message;
    }
}

// ---------------------------------------------------------------------------
// dapath paths --through
// ---------------------------------------------------------------------------

TEST(PathsCommand, NarrowedRunKeepsTheCompleteResults)
{
    fs::path folder = fresh_folder("paths_through");
    fs::create_directory_symlink(kSource + "/lib", folder / "lib");  // library of record and input model
    const std::string corner = " --config '" + kSource + "/dapath.toml' --corners typ_1p20V_25C";
    const std::string sdc = " --sdc '" + kSource + "/designs/path_design.sdc'";
    auto dapath = [&](const std::string& arguments) {
        return run_in(folder, "timeout 600 '" + test_helpers::dapath_binary() + "' " + arguments);
    };

    Outcome corners = dapath("corners" + corner);
    ASSERT_EQ(corners.status, 0) << corners.output;
    Outcome placed = dapath("place" + corner + sdc + " --design '" + kSource + "/designs/path_design.v'");
    ASSERT_EQ(placed.status, 0) << placed.output;

    // complete results of an earlier run
    const fs::path complete = folder / "build" / "paths" / "typ_1p20V_25C";
    const std::string stages = "# run complete\npath,stage\n";
    const std::string selection = selection_text({"complete", "", 10, 10});
    write_file((complete / "stages.csv").string(), stages);
    write_file((complete / "selection.txt").string(), selection);

    // a cell that the library does not hold, refused before any deck
    Outcome unknown = dapath("paths" + corner + sdc + " -j 2 --through sg13g2_xor2_9");
    EXPECT_EQ(unknown.status, 2);
    EXPECT_TRUE(contains(unknown.output, "--through sg13g2_xor2_9 is not a cell of")) << unknown.output;
    EXPECT_FALSE(contains(unknown.output, "decks done")) << unknown.output;
    EXPECT_FALSE(fs::exists(folder / "build" / "paths_through_sg13g2_xor2_9"));

    auto start = std::chrono::steady_clock::now();
    Outcome narrowed = dapath("paths" + corner + sdc + " -j 2 --through sg13g2_xor2_1");
    const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    ASSERT_EQ(narrowed.status, 0) << narrowed.output;
    std::cout << fmt::format("dapath paths --through sg13g2_xor2_1 took {:.1f} s\n", seconds);

    // the complete results stay as they were
    EXPECT_EQ(read_file((complete / "stages.csv").string()), stages);
    EXPECT_EQ(read_file((complete / "selection.txt").string()), selection);
    EXPECT_EQ(std::distance(fs::directory_iterator(complete), fs::directory_iterator()), 2);

    // the narrowed folder says what it holds
    const fs::path through = folder / "build" / "paths_through_sg13g2_xor2_1" / "typ_1p20V_25C";
    Selection held = read_selection((through / "selection.txt").string());
    std::set<std::string> listed = path_ids((through / "paths.csv").string());
    std::set<std::string> decks = path_ids((through / "stages.csv").string());
    EXPECT_EQ(held.through, "sg13g2_xor2_1");
    EXPECT_EQ(held.listed, static_cast<int>(listed.size()));
    EXPECT_EQ(held.decks, static_cast<int>(decks.size()));
    EXPECT_GT(held.decks, 0);
    EXPECT_LT(held.decks, held.listed);
    for (const std::string& id : decks)
        EXPECT_TRUE(contains(cells_of_path((through / "stages.csv").string(), id), ",sg13g2_xor2_1,")) << id;
    EXPECT_TRUE(held.confirmed);

    // paths.tcl searches both Q edges, so every central cell has a listed
    // path of each
    std::istringstream cover(read_file((through / "cover.csv").string()));
    int cells = 0;
    for (std::string line; std::getline(cover, line);) {
        if (line.empty() || line[0] == '#' || line.rfind("cell,", 0) == 0)
            continue;
        std::vector<std::string> fields;
        std::istringstream row(line);
        for (std::string field; std::getline(row, field, ',');)
            fields.push_back(field);
        fields.resize(4);
        EXPECT_FALSE(fields[1].empty()) << line;
        EXPECT_FALSE(fields[2].empty()) << line;
        EXPECT_TRUE(fields[3].empty()) << line;
        ++cells;
    }
    EXPECT_EQ(cells, 6);

    // an unconfirmed pairing still runs, marks every result and exits 1, as
    // dapath corners does
    const fs::path pairing = folder / "build" / "corners" / "pairing.csv";
    std::string text = read_file(pairing.string());
    const size_t at = text.find(",confirmed,");
    ASSERT_NE(at, std::string::npos);
    text.replace(at, 11, ",unconfirmed,");
    write_file(pairing.string(), text);
    Outcome unconfirmed = dapath("paths" + corner + sdc + " -j 2 --through sg13g2_xor2_1");
    EXPECT_EQ(unconfirmed.status, 1) << unconfirmed.output;
    EXPECT_TRUE(contains(unconfirmed.output, "pairing unconfirmed: every result of this corner carries the mark"))
        << unconfirmed.output;
    EXPECT_FALSE(read_selection((through / "selection.txt").string()).confirmed);
    for (const char* file : {"stages.csv", "sides.csv"})
        EXPECT_EQ(read_file((through / file).string()).rfind("# pairing unconfirmed\n", 0), 0u) << file;
    EXPECT_TRUE(contains(read_file((through / "summary.txt").string()), "pairing unconfirmed\n"));
    fs::remove_all(folder);
}
