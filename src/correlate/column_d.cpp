// ---------------------------------------------------------------------------
// column_d.cpp  OpenSTA on the written Liberty and SPEF against the decks
// ---------------------------------------------------------------------------
#include "correlate/column_d.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/numbers.hpp"
#include "common/tool.hpp"
#include "correlate/clock_slew.hpp"
#include "liberty/library.hpp"
#include "paths/deck.hpp"
#include "paths/paths.hpp"
#include "place/place.hpp"
#include "spef/reader.hpp"
#include "spice/session.hpp"
#include "spice/waveform.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>

namespace fs = std::filesystem;

namespace dapath::correlate {

namespace {

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> fields;
    std::string field;
    std::istringstream stream(line);
    while (std::getline(stream, field, ','))
        fields.push_back(field);
    if (!line.empty() && line.back() == ',')
        fields.push_back("");
    return fields;
}

// rows of a CSV file after its "# run" line, by header name
std::vector<std::map<std::string, std::string>> read_csv(const std::string& path,
                                                         const std::vector<std::string>& needed,
                                                         std::vector<int>& lines)
{
    std::istringstream stream(read_file(path));
    std::string line;
    std::vector<std::string> header;
    std::vector<std::map<std::string, std::string>> rows;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::vector<std::string> fields = split(line);
        if (header.empty()) {
            header = fields;
            for (const auto& name : needed)
                if (std::find(header.begin(), header.end(), name) == header.end())
                    throw Error(fmt::format("{}:{}: no column {}", path, number, name));
            continue;
        }
        if (fields.size() != header.size())
            throw Error(fmt::format("{}:{}: {} fields, {} expected", path, number, fields.size(), header.size()));
        std::map<std::string, std::string> row;
        for (size_t k = 0; k < header.size(); ++k)
            row[header[k]] = fields[k];
        rows.push_back(row);
        lines.push_back(number);
    }
    if (rows.empty())
        throw Error(path + ": no rows");
    return rows;
}

bool edge_of(const std::string& text, const std::string& path, int line)
{
    if (text != "rise" && text != "fall")
        throw Error(fmt::format("{}:{}: edge {}", path, line, text));
    return text == "rise";
}

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

std::map<int, std::vector<StageRow>> read_stages(const std::string& path)
{
    std::vector<int> lines;
    auto rows = read_csv(path,
                         {"path", "stage", "instance", "cell", "input", "output", "input_edge", "output_edge", "net",
                          "net_um", "spice_arrival_ns", "spice_slew_ns", "spice_input_slew_ns"},
                         lines);
    std::map<int, std::vector<StageRow>> stages;
    for (size_t k = 0; k < rows.size(); ++k) {
        auto& row = rows[k];
        const int line = lines[k];
        StageRow stage;
        stage.path = static_cast<int>(number_at(row["path"], Location{path, line}, "path"));
        stage.stage = static_cast<int>(number_at(row["stage"], Location{path, line}, "stage"));
        stage.instance = row["instance"];
        stage.cell = row["cell"];
        stage.input = row["input"];
        stage.output = row["output"];
        stage.input_rise = edge_of(row["input_edge"], path, line);
        stage.output_rise = stage.output.empty() ? stage.input_rise : edge_of(row["output_edge"], path, line);
        stage.net = row["net"];
        stage.net_um = row["net_um"].empty() ? 0.0 : number_at(row["net_um"], Location{path, line}, "net_um");
        stage.s_arrival = number_at(row["spice_arrival_ns"], Location{path, line}, "spice_arrival_ns");
        stage.s_slew = number_at(row["spice_slew_ns"], Location{path, line}, "spice_slew_ns");
        stage.s_input_slew = number_at(row["spice_input_slew_ns"], Location{path, line}, "spice_input_slew_ns");
        std::vector<StageRow>& list = stages[stage.path];
        if (stage.stage != static_cast<int>(list.size()))
            throw Error(fmt::format("{}:{}: stage {} of path {} out of order", path, line, stage.stage, stage.path));
        list.push_back(stage);
    }
    for (const auto& [id, list] : stages)
        if (list.size() < 2 || !list.back().output.empty())
            throw Error(fmt::format("{}: path {} does not end at a capturing D", path, id));
    return stages;
}

std::vector<SideRow> read_sides(const std::string& path)
{
    std::vector<int> lines;
    auto rows = read_csv(path, {"path", "instance", "pin", "level"}, lines);
    std::vector<SideRow> sides;
    for (size_t k = 0; k < rows.size(); ++k) {
        SideRow side;
        side.path = static_cast<int>(number_at(rows[k]["path"], Location{path, lines[k]}, "path"));
        side.instance = rows[k]["instance"];
        side.pin = rows[k]["pin"];
        if (rows[k]["level"] != "0" && rows[k]["level"] != "1")
            throw Error(fmt::format("{}:{}: level {}", path, lines[k], rows[k]["level"]));
        side.level = rows[k]["level"] == "1";
        sides.push_back(side);
    }
    return sides;
}

std::string paths_tcl(const std::map<int, std::vector<StageRow>>& stages, const std::vector<SideRow>& sides)
{
    std::string text = "set paths {\n";
    for (const auto& [id, list] : stages) {
        std::string through, cases, disables;
        auto edge = [](bool rise) { return rise ? "rise" : "fall"; };
        through += fmt::format("{}/{} {}", list[0].instance, list[0].output, edge(list[0].output_rise));
        for (size_t s = 1; s + 1 < list.size(); ++s)
            through += fmt::format(" {}/{} {} {}/{} {}", list[s].instance, list[s].input, edge(list[s].input_rise),
                                   list[s].instance, list[s].output, edge(list[s].output_rise));
        through += fmt::format(" {}/{} {}", list.back().instance, list.back().input, edge(list.back().input_rise));
        for (const SideRow& side : sides) {
            if (side.path != id)
                continue;
            cases += fmt::format(" {}/{} {}", side.instance, side.pin, side.level ? 1 : 0);
            for (const StageRow& stage : list)
                if (stage.instance == side.instance && !stage.output.empty())
                    disables += fmt::format(" {} {} {}", side.instance, side.pin, stage.output);
        }
        text += fmt::format("    {{{} {} {} {{{}}} {{{}}} {{{}}}}}\n", id, list.front().instance,
                            list.back().instance + "/" + list.back().input, through, cases, disables);
    }
    return text + "}\n";
}

std::map<int, std::vector<Point>> read_points(const std::string& log, const std::string& where)
{
    static const std::regex line_form(R"(dapath: path (\d+) point (\S+) (rise|fall) (\S+) (\S+))");
    std::map<int, std::vector<Point>> points;
    std::istringstream stream(log);
    std::string line;
    int number = 0;
    while (std::getline(stream, line)) {
        ++number;
        if (line.rfind("dapath: path ", 0) != 0)
            continue;
        std::smatch match;
        if (!std::regex_match(line, match, line_form))
            throw Error(fmt::format("{}:{}: unread line: {}", where, number, line));
        Point point;
        point.pin = match[2];
        point.rise = match[3] == "rise";
        point.arrival = number_at(match[4], Location{where, number}, "arrival");
        point.slew = number_at(match[5], Location{where, number}, "slew");
        points[std::stoi(match[1])].push_back(point);
    }
    if (points.empty())
        throw Error(where + ": no path point");
    return points;
}

// ---------------------------------------------------------------------------
// comparison
// ---------------------------------------------------------------------------

std::string StageResult::arc() const
{
    auto edge = [](bool rise) { return rise ? "rise" : "fall"; };
    if (output.empty())
        return fmt::format("net to {} {}", input, edge(input_rise));
    return fmt::format("{} {} to {} {}", input, edge(input_rise), output, edge(output_rise));
}

double StageResult::allowance() const { return std::max(kStageShare * std::fabs(s_delay), kStageFloor); }

bool past_stage_bound(double s_delay, double d_delay)
{
    return std::fabs(d_delay - s_delay) > std::max(kStageShare * std::fabs(s_delay), kStageFloor);
}

bool past_path_bound(double s_arrival, double d_arrival)
{
    if (!(s_arrival > 0) || !std::isfinite(d_arrival))
        throw Error(fmt::format("path arrivals {} and {} ns cannot be compared", s_arrival, d_arrival));
    return std::fabs(d_arrival - s_arrival) > kPathShare * s_arrival;
}

Comparison compare(const std::map<int, std::vector<StageRow>>& stages, const std::map<int, std::vector<Point>>& d,
                   const std::string& corner, double clock_slew)
{
    Comparison result;
    for (const auto& [id, list] : stages) {
        auto found = d.find(id);
        if (found == d.end())
            throw Error(fmt::format("{}: OpenSTA gave no points for path {}", corner, id));
        const std::vector<Point>& points = found->second;
        if (points.size() != 2 * list.size() - 2)
            throw Error(fmt::format("{}: path {} has {} points in OpenSTA, {} in the deck", corner, id, points.size(),
                                    2 * list.size() - 2));

        // the output point of each stage, then D
        double s_before = 0.0, d_before = 0.0;
        for (size_t s = 0; s < list.size(); ++s) {
            const StageRow& row = list[s];
            const bool last = s + 1 == list.size();
            const size_t at = last ? points.size() - 1 : 2 * s;
            const Point& point = points[at];
            const std::string pin = row.instance + "/" + (last ? row.input : row.output);
            const bool rise = last ? row.input_rise : row.output_rise;
            if (point.pin != pin || point.rise != rise)
                throw Error(fmt::format("{}: path {} point {} {} in OpenSTA, {} {} in the deck", corner, id,
                                        point.pin, point.rise ? "rise" : "fall", pin, rise ? "rise" : "fall"));

            StageResult stage;
            stage.path = id;
            stage.stage = static_cast<int>(s);
            stage.instance = row.instance;
            stage.cell = row.cell;
            stage.input = row.input;
            stage.output = row.output;
            stage.input_rise = last ? list[s - 1].output_rise : row.input_rise;
            stage.output_rise = rise;
            stage.net = row.net;
            stage.net_um = last ? list[s - 1].net_um : row.net_um;
            stage.s_input_slew = row.s_input_slew;
            stage.d_input_slew = s == 0 ? clock_slew : points[at - 1].slew;
            stage.s_delay = row.s_arrival - s_before;
            stage.d_delay = point.arrival - d_before;
            stage.finding = past_stage_bound(stage.s_delay, stage.d_delay);
            result.stages.push_back(stage);
            s_before = row.s_arrival;
            d_before = point.arrival;
        }

        PathError error{id, list.back().s_arrival, points.back().arrival, 0.0};
        error.share = (error.d_arrival - error.s_arrival) / error.s_arrival;
        result.paths.push_back(error);
        if (past_path_bound(error.s_arrival, error.d_arrival))
            result.failures.push_back(fmt::format("{} path {}: D {:.4f} ns against S {:.4f} ns, {:+.1f}%", corner, id,
                                                  error.d_arrival, error.s_arrival, 100 * error.share));
    }
    return result;
}

double worst_share(const std::vector<PathError>& paths)
{
    double worst = 0;
    for (const PathError& error : paths)
        if (std::fabs(error.share) > std::fabs(worst))
            worst = error.share;
    return worst;
}

std::string finding_line(const std::string& corner, const StageResult& stage, double wire, double pins,
                         const std::string& input_model)
{
    return fmt::format("{} path {} stage {}: {} ({}) {}, input slew S {:.2f} ps D {:.2f} ps, load {:.2f} fF "
                       "(wire {:.2f}, pins {:.2f}), net {} {:.1f} um, input model {}: S {:.2f} ps, D {:.2f} ps, "
                       "{:+.2f} ps ({:+.1f}%, {:.2f} of its allowance)",
                       corner, stage.path, stage.stage, stage.instance, stage.cell, stage.arc(),
                       stage.s_input_slew * 1e3, stage.d_input_slew * 1e3, (wire + pins) * 1e3,
                       wire * 1e3, pins * 1e3, stage.net, stage.net_um, input_model, stage.s_delay * 1e3,
                       stage.d_delay * 1e3, (stage.d_delay - stage.s_delay) * 1e3,
                       100 * (stage.d_delay - stage.s_delay) / stage.s_delay,
                       std::fabs(stage.d_delay - stage.s_delay) / stage.allowance());
}

// ---------------------------------------------------------------------------
// named stage
// ---------------------------------------------------------------------------

NamedStage parse_named_stage(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    const bool digits = !words.empty() && !words[0].empty() &&
                        std::all_of(words[0].begin(), words[0].end(), [](char c) { return c >= '0' && c <= '9'; });
    auto is_edge = [](const std::string& word) { return word == "rise" || word == "fall"; };
    if (words.size() != 6 || !digits || words[0].size() > 4 || !is_edge(words[3]) || !is_edge(words[5]))
        throw Error(fmt::format("stage \"{}\" is not PATH INSTANCE INPUT EDGE OUTPUT EDGE", text));
    NamedStage named;
    named.path = std::stoi(words[0]);
    named.instance = words[1];
    named.input = words[2];
    named.input_rise = words[3] == "rise";
    named.output = words[4];
    named.output_rise = words[5] == "rise";
    return named;
}

StageVerdict judge_named_stage(const Comparison& comparison, const NamedStage& named, const std::string& corner)
{
    auto edge = [](bool rise) { return rise ? "rise" : "fall"; };
    const std::string asked = fmt::format("path {} {} {} {} to {} {}", named.path, named.instance, named.input,
                                          edge(named.input_rise), named.output, edge(named.output_rise));
    bool judged = false;
    for (const StageResult& stage : comparison.stages) {
        if (stage.path != named.path)
            continue;
        judged = true;
        if (stage.instance != named.instance || stage.input != named.input || stage.output != named.output ||
            stage.input_rise != named.input_rise || stage.output_rise != named.output_rise)
            continue;

        const double share = std::fabs(stage.d_delay - stage.s_delay) / stage.allowance();
        StageVerdict result;
        std::string word, bound;
        if (share <= kCleanMargin) {
            result.verdict = Verdict::within;
            word = "within";
            bound = fmt::format("at most {:.1f}", kCleanMargin);
        } else if (share >= kCaughtMargin) {
            result.verdict = Verdict::caught;
            word = "caught";
            bound = fmt::format("at least {:.1f}", kCaughtMargin);
        } else {
            result.verdict = Verdict::undecided;
            word = "undecided";
            bound = fmt::format("between {:.1f} and {:.1f}", kCleanMargin, kCaughtMargin);
        }
        result.line = fmt::format("{}: {} path {} stage {} {} ({}) {}: S {:.2f} ps, D {:.2f} ps, {:+.1f}%, {:.2f} of "
                                  "its allowance, {}",
                                  word, corner, stage.path, stage.stage, stage.instance, stage.cell, stage.arc(),
                                  stage.s_delay * 1e3, stage.d_delay * 1e3,
                                  100 * (stage.d_delay - stage.s_delay) / stage.s_delay, share, bound);
        return result;
    }
    if (!judged)
        throw Error(fmt::format("{}: the named stage's path {} was not judged", corner, named.path));
    throw Error(fmt::format("{}: no stage {}", corner, asked));
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

namespace {

// "straight ramp of 21 points, charge_over_swing, calibration run NAME"
std::string input_model_text(const std::string& path, const liberty::Header& header)
{
    spice::InputModel model = spice::read_input_model(path, characterise::thresholds_of(header));
    return fmt::format("{} of {} points, {}, calibration run {}",
                       spice::is_straight(model.waveform) ? "straight ramp" : "shaped waveform",
                       model.waveform.times.size(), spice::capacitance_name(model.capacitance), model.run);
}

std::string stages_csv(const Comparison& comparison, const std::vector<paths::StageLoad>& loads,
                       const std::string& run)
{
    std::string text = "# run " + run + "\n";
    text += "path,stage,instance,cell,arc,net,net_um,wire_pf,pins_pf,s_input_slew_ns,d_input_slew_ns,s_delay_ns,"
            "d_delay_ns,error_ps,error_percent,of_allowance,finding\n";
    for (size_t k = 0; k < comparison.stages.size(); ++k) {
        const StageResult& stage = comparison.stages[k];
        const double error = stage.d_delay - stage.s_delay;
        text += fmt::format("{},{},{},{},{},{},{:.3f},{:.6f},{:.6f},{:.6f},{:.6f},{:.6f},{:.6f},{:+.3f},{:+.2f},{:.3f},{}\n",
                            stage.path, stage.stage, csv_field(stage.instance), stage.cell, stage.arc(),
                            csv_field(stage.net), stage.net_um, loads[k].wire, loads[k].pins, stage.s_input_slew,
                            stage.d_input_slew, stage.s_delay, stage.d_delay, error * 1e3,
                            100 * error / stage.s_delay, std::fabs(error) / stage.allowance(),
                            stage.finding ? 1 : 0);
    }
    return text;
}

// each path's arrivals from its SDF alone against the SPEF session's
std::vector<std::string> read_back(const std::map<int, std::vector<StageRow>>& stages,
                                   const std::vector<SideRow>& sides, const std::map<int, std::vector<Point>>& first,
                                   std::map<std::string, std::string> settings, const std::string& out,
                                   const std::string& corner)
{
    std::vector<std::string> misses;
    for (const auto& [id, list] : stages) {
        const std::string tcl = fmt::format("{}/path_{}.tcl", out, id);
        write_file(tcl, paths_tcl({{id, list}}, sides));
        settings["DAPATH_PATHS"] = tcl;
        settings["DAPATH_SDF"] = "1";
        const std::string log = fmt::format("{}/path_{}_sdf.log", out, id);
        ToolRun back = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("column_d.tcl")}, settings, log);
        if (back.status != 0)
            throw Error(fmt::format("{}: SDF of path {} failed, {}", corner, id, failure_of(back, log)));
        auto warnings = place::warnings_of(back.log);
        if (!warnings.empty())
            throw Error(fmt::format("{}: OpenSTA warned reading the SDF of path {} ({}): {}", corner, id, log,
                                    warnings[0]));
        const auto again = read_points(back.log, log);
        if (again.size() != 1 || !again.count(id))
            throw Error(fmt::format("{}: {} does not give path {} alone", corner, log, id));
        const auto& ours = first.at(id);
        const auto& theirs = again.at(id);
        if (theirs.size() != ours.size())
            throw Error(fmt::format("{}: path {} has {} points from its SDF, {} from the SPEF", corner, id,
                                    theirs.size(), ours.size()));
        for (size_t k = 0; k < ours.size(); ++k)
            if (theirs[k].pin != ours[k].pin || theirs[k].rise != ours[k].rise)
                throw Error(fmt::format("{}: path {} point {} is {} from its SDF, {} from the SPEF", corner, id, k,
                                        theirs[k].pin, ours[k].pin));
        for (size_t k = 0; k < ours.size(); ++k)
            if (std::fabs(theirs[k].arrival - ours[k].arrival) > kSdfAgreement) {
                misses.push_back(fmt::format("{}: path {} {}: {:.6f} ns from its SDF, {:.6f} ns from the SPEF", corner,
                                             id, ours[k].pin, theirs[k].arrival, ours[k].arrival));
                break;
            }
    }
    return misses;
}

}  // namespace

int run(const Options& options)
{
    spice::require_tool("sta");
    std::optional<NamedStage> named;
    if (!options.stage.empty())
        named = parse_named_stage(options.stage);
    const std::string run = run_name();
    std::vector<std::string> failures, unconfirmed;
    std::string summary = fmt::format("dapath correlate: run {}\n{:<18} {:>5} {:>9} {:>14} {:>10}\n", run, "corner",
                                      "paths", "findings", "worst path %", "SDF misses");
    for (const std::string& corner : options.corners) {
        const std::string folder = paths::result_folder(options.config, options.through, corner);
        const std::string placed = options.config.build_dir + "/place/" + corner;
        const std::string liberty_path = options.library + "/" + corner + "/dapath_sg13g2_" + corner + ".lib";
        for (const std::string& file : {folder + "/selection.txt", folder + "/stages.csv", folder + "/sides.csv",
                                        folder + "/paths.spef", placed + "/placed.v", liberty_path,
                                        options.input_model})
            if (!fs::is_regular_file(file))
                throw Error("missing " + file + " (run dapath place and dapath paths first)");

        // a complete set unless a narrowed one is asked for by name
        const paths::Selection selection = paths::read_selection(folder + "/selection.txt");
        if (selection.through != options.through)
            throw Error(fmt::format("{}: the paths of run {} are {}, not {}", folder, selection.run,
                                    selection.through.empty() ? "all listed paths" : "narrowed to " + selection.through,
                                    options.through.empty() ? "all listed paths" : "narrowed to " + options.through));
        if (options.through.empty() && selection.decks != selection.listed)
            throw Error(fmt::format("{}: run {} has decks for {} of {} listed paths, not a complete set", folder,
                                    selection.run, selection.decks, selection.listed));
        if (!selection.confirmed)
            unconfirmed.push_back(corner);
        auto stages = read_stages(folder + "/stages.csv");
        if (static_cast<int>(stages.size()) != selection.decks)
            throw Error(fmt::format("{}: stages.csv holds {} paths, selection.txt {} decks", folder, stages.size(),
                                    selection.decks));
        auto sides = read_sides(folder + "/sides.csv");
        const std::string judged =
            options.through.empty()
                ? fmt::format("all {} listed paths", selection.listed)
                : fmt::format("{} of {} listed paths, narrowed to those through {}", selection.decks,
                              selection.listed, options.through);
        const liberty::Library library = liberty::read_library(liberty_path);
        const spef::Spef spef = spef::read_spef(folder + "/paths.spef");
        const std::string model = input_model_text(options.input_model, library.header);

        // beside the old result until this one is whole
        const std::string out = absolute(folder + "/column_d.new");
        fs::remove_all(out);
        fs::create_directories(out);
        write_file(out + "/paths.tcl", paths_tcl(stages, sides));

        std::map<std::string, std::string> settings = {
            {"DAPATH_LIBERTY", absolute(liberty_path)},
            {"DAPATH_NETLIST", absolute(placed + "/placed.v")},
            {"DAPATH_TOP", options.top},
            {"DAPATH_SDC", absolute(options.sdc)},
            {"DAPATH_SPEF", absolute(folder + "/paths.spef")},
            {"DAPATH_CLOCK_SLEW", fmt::format("{:.6f}", paths::kClockSlew * 1e9)},
            {"DAPATH_SDF_DIGITS", std::to_string(kSdfDigits)},
            {"DAPATH_PATHS", out + "/paths.tcl"},
            {"DAPATH_OUT", out}};
        ToolRun timed = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("column_d.tcl")}, settings,
                                 out + "/column_d.log");
        if (timed.status != 0)
            throw Error(fmt::format("{}: OpenSTA failed, {}", corner, failure_of(timed, out + "/column_d.log")));
        auto warnings = place::warnings_of(timed.log);
        if (!warnings.empty())
            throw Error(fmt::format("{}: OpenSTA warned ({}): {}", corner, out + "/column_d.log", warnings[0]));
        auto points = read_points(timed.log, out + "/column_d.log");
        Comparison comparison = compare(stages, points, corner, paths::kClockSlew * 1e9);

        // the clock slew by its effect on every launching CLK to Q
        const liberty::Cell* flop = library.cell(paths::kFlop);
        if (!flop)
            throw Error(fmt::format("{}: no {}", liberty_path, paths::kFlop));
        for (const auto& [id, list] : stages) {
            const std::string file = fmt::format("{}/dcalc_{}.txt", out, id);
            if (!fs::is_regular_file(file))
                throw Error(fmt::format("{}: OpenSTA wrote no {}", corner, file));
            const std::vector<DcalcArc> arcs = read_dcalc(read_file(file), file);
            const DcalcArc& arc = dcalc_arc(arcs, true, list[0].output_rise, file);
            ClockToQ check = check_clock_to_q(*flop, arc, paths::kClockSlew * 1e9);
            for (const std::string& failure : check.failures)
                comparison.failures.push_back(fmt::format("{} path {}: {}", corner, id, failure));
            const double arrival = points.at(id).front().arrival;
            if (std::fabs(arrival - arc.delay) > kClockToQAgreement)
                comparison.failures.push_back(fmt::format("{} path {}: arrival {:.6f} ns at {}, CLK to Q {:.6f} ns in "
                                                          "report_dcalc",
                                                          corner, id, arrival, points.at(id).front().pin, arc.delay));
        }
        std::vector<std::string> misses = read_back(stages, sides, points, settings, out, corner);

        // loads of every stage from the nets the decks model
        std::vector<paths::StageLoad> loads;
        for (const StageResult& stage : comparison.stages) {
            auto net = std::find_if(spef.nets.begin(), spef.nets.end(),
                                    [&](const spef::Net& candidate) { return candidate.name == stage.net; });
            if (net == spef.nets.end())
                throw Error(fmt::format("{}: no net {} of path {} stage {}", spef.path, stage.net, stage.path,
                                        stage.stage));
            loads.push_back(paths::stage_load(*net, library));
        }

        // results
        std::string csv = "# run " + run + "\npath,s_arrival_ns,d_arrival_ns,error_percent\n";
        for (const PathError& error : comparison.paths)
            csv += fmt::format("{},{:.6f},{:.6f},{:+.2f}\n", error.path, error.s_arrival, error.d_arrival,
                               100 * error.share);
        const double worst = worst_share(comparison.paths);
        const std::string mark = characterise::unconfirmed_mark(selection.confirmed);
        csv = mark + csv;
        std::string findings = mark + "# run " + run + "\n";
        size_t found = 0;
        for (size_t k = 0; k < comparison.stages.size(); ++k)
            if (comparison.stages[k].finding) {
                findings += finding_line(corner, comparison.stages[k], loads[k].wire, loads[k].pins, model) + "\n";
                ++found;
            }
        std::string misses_text = "# run " + run + "\n";
        for (const std::string& miss : misses)
            misses_text += miss + "\n";
        write_file(out + "/paths.csv", csv);
        write_file(out + "/stages.csv", mark + stages_csv(comparison, loads, run));
        write_file(out + "/findings.txt", findings);
        write_file(out + "/sdf_misses.txt", misses_text);
        write_file(out + "/summary.txt",
                   fmt::format("# run {}\njudged {}\npaths_run {}\npaths {}\nstages {}\nfindings {}\n"
                               "worst_path_percent {:+.2f}\nsdf_misses {}\ninput_model {}\nliberty {}\npairing {}\n",
                               run, judged, selection.run, comparison.paths.size(), comparison.stages.size(), found,
                               100 * worst, misses.size(), model, liberty_path,
                               characterise::pairing_word(selection.confirmed)));
        swap_in(out, folder + "/column_d");

        summary += fmt::format("{:<18} {:>5} {:>9} {:>+14.2f} {:>10}  {}{}\n", corner, comparison.paths.size(), found,
                               100 * worst, misses.size(), judged,
                               selection.confirmed ? "" : std::string(", ") + characterise::kUnconfirmed);

        // a fault's catch names its stage and never counts findings
        if (named) {
            StageVerdict verdict = judge_named_stage(comparison, *named, corner);
            summary += verdict.line + "\n";
            if (verdict.verdict != Verdict::within)
                failures.push_back(verdict.line);
        }
        failures.insert(failures.end(), comparison.failures.begin(), comparison.failures.end());
        failures.insert(failures.end(), misses.begin(), misses.end());
    }
    std::cerr << summary;
    for (const std::string& corner : unconfirmed)
        failures.push_back(fmt::format("{}: the paths ran on an unconfirmed pairing, so every figure of the corner "
                                       "carries the mark \"{}\"",
                                       corner, characterise::kUnconfirmed));
    if (!failures.empty()) {
        for (const std::string& failure : failures)
            std::cerr << "dapath correlate: " << failure << "\n";
        throw Error(fmt::format("{} failures: a whole path past {:.0f}% of its deck, an SDF read back past {:.1f} ps, "
                                "a launching CLK to Q off its table, a named stage not within {:.1f} of its "
                                "allowance or an unconfirmed pairing",
                                failures.size(), 100 * kPathShare, kSdfAgreement * 1e3, kCleanMargin));
    }
    return 0;
}

}  // namespace dapath::correlate
