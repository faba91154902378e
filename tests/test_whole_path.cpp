// ---------------------------------------------------------------------------
// test_whole_path.cpp  twenty stages in column D against their deck
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "common/numbers.hpp"
#include "common/tool.hpp"
#include "correlate/column_d.hpp"
#include "helpers.hpp"
#include "lef/technology.hpp"
#include "liberty/library.hpp"
#include "paths/deck.hpp"
#include "paths/net_model.hpp"
#include "paths/paths.hpp"
#include "place/place.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/session.hpp"
#include "spice/waveform.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <sstream>

using namespace dapath;
using namespace dapath::paths;
using dapath::test_helpers::fresh_folder;

namespace fs = std::filesystem;

namespace {

const std::string kSource = project_root();
const std::string kCase = test_helpers::test_folder() + "/cases/long_path";

// the levels that the netlist ties, A2 and B high, B1, B2 and C1 low
std::vector<Sensitisation> tied_sides(const TimedPath& path, const liberty::Library& library,
                                      const spef::Spef& spef)
{
    std::vector<Sensitisation> sides = sensitise_path(path, library, spef);
    for (size_t s = 1; s < path.stages.size(); ++s) {
        const TimedStage& stage = path.stages[s];
        Sensitisation& side = sides[s - 1];
        if (stage.cell == "sg13g2_a221oi_1" && stage.input == "A1")
            side.side = {{"A2", true}, {"B1", false}, {"B2", false}, {"C1", false}};
        else if (stage.cell == "sg13g2_nand2_1" && stage.input == "A")
            side.side = {{"B", true}};
        else
            throw Error(fmt::format("stage {} ({}) {} is not a stage of the bench", stage.instance, stage.cell,
                                    stage.input));
    }
    return sides;
}

std::string stages_csv(const TimedPath& path, const PathDeck& deck, const PathTiming& timing)
{
    std::string text = "# run bench\npath,stage,instance,cell,input,output,input_edge,output_edge,net,net_um,"
                       "spice_arrival_ns,spice_slew_ns,spice_input_slew_ns\n";
    auto edge = [](bool rise) { return rise ? "rise" : "fall"; };
    for (size_t s = 0; s < path.stages.size(); ++s) {
        const TimedStage& stage = path.stages[s];
        const size_t point = 2 * s;
        const double input_slew = s == 0 ? kClockSlew * 1e9 : timing.slews[point - 1] * 1e9;
        text += fmt::format("0,{},{},{},{},{},{},{},{},,{:.6f},{:.6f},{:.6f}\n", s, stage.instance, stage.cell,
                            stage.input, stage.output, edge(stage.input_rise), edge(stage.output_rise),
                            csv_field(deck.nets[s].net), timing.arrivals[point] * 1e9, timing.slews[point] * 1e9,
                            input_slew);
    }
    const size_t last = path.points.size() - 1;
    text += fmt::format("0,{},{},{},{},,{},,{},,{:.6f},{:.6f},{:.6f}\n", path.stages.size(),
                        path.points.back().instance, path.points.back().cell, path.points.back().pin.substr(
                                                                                 path.points.back().instance.size() + 1),
                        edge(path.points.back().rise), csv_field(deck.nets.back().net), timing.arrivals[last] * 1e9,
                        timing.slews[last] * 1e9, timing.slews[last] * 1e9);
    return text;
}

std::string sides_csv(const TimedPath& path, const std::vector<Sensitisation>& sides)
{
    std::string text = "# run bench\npath,stage,instance,cell,pin,level\n";
    for (size_t s = 1; s < path.stages.size(); ++s)
        for (const auto& [pin, high] : sides[s - 1].side)
            text += fmt::format("0,{},{},{},{},{}\n", s, path.stages[s].instance, path.stages[s].cell, pin,
                                high ? 1 : 0);
    return text;
}

struct WholePath {
    double s_arrival = 0.0;  // ns
    double d_arrival = 0.0;
    double share = 0.0;      // (D - S) / S
    double worst_stage = 0.0;  // largest stage error over its allowance
    std::string worst_name;
    std::string failure;     // of dapath correlate, empty when it passed
};

// The path into a falling capturing D, timed in its deck and by column D
WholePath run_bench(const std::string& corner, const std::string& section)
{
    const std::string liberty_path = kSource + "/lib/" + corner + "/dapath_sg13g2_" + corner + ".lib";
    const liberty::Library library = liberty::read_library(liberty_path);
    const spef::Spef spef = spef::read_spef(kCase + "/long_path.spef");
    const fs::path build = fresh_folder("long_path_" + corner);
    Config config;
    config.build_dir = build.string();
    const std::string folder = result_folder(config, "", corner);
    fs::create_directories(folder);
    fs::create_directories(build / "place" / corner);

    // OpenSTA's path, as dapath paths lists it
    ToolRun timed = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("paths.tcl")},
                             {{"DAPATH_LIBERTY", liberty_path},
                              {"DAPATH_NETLIST", kCase + "/long_path.v"},
                              {"DAPATH_TOP", "long_path"},
                              {"DAPATH_SDC", kCase + "/long_path.sdc"},
                              {"DAPATH_SPEF", kCase + "/long_path.spef"},
                              {"DAPATH_KINDS", "sg13g2_a221oi_1"},
                              {"DAPATH_CLOCK_SLEW", fmt::format("{:.6f}", kClockSlew * 1e9)},
                              {"DAPATH_OUT", folder}},
                             folder + "/paths.log");
    if (timed.status != 0 || !place::warnings_of(timed.log).empty())
        throw Error(corner + ": paths.tcl failed or warned, " + folder + "/paths.log");
    const TimedPath* falling = nullptr;
    std::vector<TimedPath> paths = flop_to_flop(read_timed_paths(folder + "/timed_paths.txt"));
    for (const TimedPath& path : paths)
        if (path.stages.front().instance == "launch" && !path.points.back().rise)
            falling = &path;
    if (!falling || falling->stages.size() != 21)
        throw Error(corner + ": no path of twenty stages into a falling capture/D");

    // the deck
    auto sections = spice::read_model_sections(kit::corner_models());
    const auto setup = characterise::corner_setup(corner, library.header, sections.at(section));
    const auto waveform = spice::read_input_model(kSource + "/lib/input_model.toml", setup.thresholds).waveform;
    const double ohms = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));
    const auto sides = tied_sides(*falling, library, spef);
    const PathDeck deck = path_deck(*falling, sides, spef, ohms, spice::read_subckt_ports(kit::cell_netlist()),
                                    library);
    const fs::path run_dir = build / "deck";
    spice::prepare_run_dir(run_dir.string());
    write_file((run_dir / "path.sp").string(), deck.text);
    PathTiming timing;
    {
        spice::Session session(run_dir.string(), "path.sp");
        timing = run_path(deck, *falling, setup, waveform, false, session, corner + "/long_path");
    }

    // column D on the results, as dapath correlate reads them
    std::vector<NetModel> models;
    for (const NetPins& net : deck.nets) {
        auto found = std::find_if(spef.nets.begin(), spef.nets.end(),
                                  [&](const spef::Net& candidate) { return candidate.name == net.net; });
        models.push_back(model_net(*found, ohms));
    }
    write_file(folder + "/paths.spef", spef_text(models, "long_path"));
    write_file(folder + "/stages.csv", stages_csv(*falling, deck, timing));
    write_file(folder + "/sides.csv", sides_csv(*falling, sides));
    write_file(folder + "/selection.txt", selection_text({"bench", "", 1, 1, true}));
    fs::copy_file(kCase + "/long_path.v", build / "place" / corner / "placed.v");

    correlate::Options options;
    options.config.build_dir = build.string();
    options.corners = {corner};
    options.library = kSource + "/lib";
    options.sdc = kCase + "/long_path.sdc";
    options.top = "long_path";
    options.input_model = kSource + "/lib/input_model.toml";
    WholePath result;
    try {
        correlate::run(options);
    } catch (const Error& error) {
        result.failure = error.what();
    }
    const std::string csv = read_file(folder + "/column_d/paths.csv");
    std::istringstream lines(csv);
    for (std::string line; std::getline(lines, line);)
        if (line.rfind("0,", 0) == 0) {
            std::istringstream fields(line);
            std::string id, s, d;
            std::getline(fields, id, ',');
            std::getline(fields, s, ',');
            std::getline(fields, d, ',');
            result.s_arrival = std::stod(s);
            result.d_arrival = std::stod(d);
        }
    std::istringstream stage_lines(read_file(folder + "/column_d/stages.csv"));
    for (std::string line; std::getline(stage_lines, line);) {
        if (line.rfind("0,", 0) != 0)
            continue;
        std::vector<std::string> fields;
        std::istringstream row(line);
        for (std::string field; std::getline(row, field, ',');)
            fields.push_back(field);
        const double share = number_at(fields.at(15), Location{folder + "/column_d/stages.csv", 0}, "of_allowance");
        if (share > result.worst_stage) {
            result.worst_stage = share;
            result.worst_name = fields.at(2) + " " + fields.at(4);
        }
    }
    if (!(result.s_arrival > 0))
        throw Error(corner + ": column D wrote no path 0 in " + folder + "/column_d/paths.csv");
    result.share = (result.d_arrival - result.s_arrival) / result.s_arrival;
    std::cout << fmt::format("whole path: {}, 20 stages into capture/D fall, deck {:.4f} ns, column D {:.4f} ns, "
                             "{:+.2f}%, worst stage {} at {:.2f} of its allowance\n",
                             corner, result.s_arrival, result.d_arrival, 100 * result.share, result.worst_name,
                             result.worst_stage);
    fs::remove_all(build);
    return result;
}

// Whole path within the specification's 10%, and every stage within the
// allowance of column D's findings. A stage that takes the output slew of
// another side state of the a221oi_1 before it is past its allowance.
void holds_within_ten_percent(const std::string& corner, const std::string& section)
{
    const WholePath path = run_bench(corner, section);
    EXPECT_EQ(path.failure, "");
    EXPECT_LE(std::fabs(path.share), correlate::kPathShare);
    EXPECT_LE(path.worst_stage, 1.0) << path.worst_name;
}

}  // namespace

// sg13g2_dfrbp_1 into ten pairs of sg13g2_a221oi_1 (A1 on the path, A2 high,
// B1, B2 and C1 low) and sg13g2_nand2_1 (A on the path, B high), each path
// net loaded by one more input of the next stage's kind and 2 fF of wire
TEST(WholePath, TwentyStagesWithinTenPercentAtTyp1p20)
{
    holds_within_ten_percent("typ_1p20V_25C", "mos_tt");
}

TEST(WholePath, TwentyStagesWithinTenPercentAtTyp1p50)
{
    holds_within_ten_percent("typ_1p50V_25C", "mos_tt");
}

TEST(WholePath, TwentyStagesWithinTenPercentAtSlow1p08)
{
    holds_within_ten_percent("slow_1p08V_125C", "mos_ss");
}

TEST(WholePath, TwentyStagesWithinTenPercentAtSlow1p35)
{
    holds_within_ten_percent("slow_1p35V_125C", "mos_ss");
}

TEST(WholePath, TwentyStagesWithinTenPercentAtFast1p32)
{
    holds_within_ten_percent("fast_1p32V_m40C", "mos_ff");
}

TEST(WholePath, TwentyStagesWithinTenPercentAtFast1p65)
{
    holds_within_ten_percent("fast_1p65V_m40C", "mos_ff");
}
