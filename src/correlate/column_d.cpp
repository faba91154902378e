// ---------------------------------------------------------------------------
// column_d.cpp  OpenSTA on the written Liberty and SPEF against the decks
// ---------------------------------------------------------------------------
#include "correlate/column_d.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/numbers.hpp"
#include "common/tool.hpp"
#include "paths/deck.hpp"
#include "place/place.hpp"
#include "spice/session.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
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

double number_of(const std::string& text, const std::string& path, int line, const char* what)
{
    double value = 0;
    if (!parse_number(text, value))
        throw Error(fmt::format("{}:{}: {} is not a number: {}", path, line, what, text));
    return value;
}

bool edge_of(const std::string& text, const std::string& path, int line)
{
    if (text != "rise" && text != "fall")
        throw Error(fmt::format("{}:{}: edge {}", path, line, text));
    return text == "rise";
}

std::string script(const std::string& name) { return std::string(DAPATH_SOURCE_DIR) + "/tcl/" + name; }
std::string absolute(const std::string& path) { return fs::absolute(path).lexically_normal().string(); }

}  // namespace

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

std::map<int, std::vector<StageRow>> read_stages(const std::string& path)
{
    std::vector<int> lines;
    auto rows = read_csv(path,
                         {"path", "stage", "instance", "cell", "input", "output", "input_edge", "output_edge", "net",
                          "net_um", "spice_arrival_ns", "spice_slew_ns"},
                         lines);
    std::map<int, std::vector<StageRow>> stages;
    for (size_t k = 0; k < rows.size(); ++k) {
        auto& row = rows[k];
        const int line = lines[k];
        StageRow stage;
        stage.path = static_cast<int>(number_of(row["path"], path, line, "path"));
        stage.stage = static_cast<int>(number_of(row["stage"], path, line, "stage"));
        stage.instance = row["instance"];
        stage.cell = row["cell"];
        stage.input = row["input"];
        stage.output = row["output"];
        stage.input_rise = edge_of(row["input_edge"], path, line);
        stage.output_rise = stage.output.empty() ? stage.input_rise : edge_of(row["output_edge"], path, line);
        stage.net = row["net"];
        stage.net_um = row["net_um"].empty() ? 0.0 : number_of(row["net_um"], path, line, "net_um");
        stage.s_arrival = number_of(row["spice_arrival_ns"], path, line, "spice_arrival_ns");
        stage.s_slew = number_of(row["spice_slew_ns"], path, line, "spice_slew_ns");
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
        side.path = static_cast<int>(number_of(rows[k]["path"], path, lines[k], "path"));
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
        point.arrival = number_of(match[4], where, number, "arrival");
        point.slew = number_of(match[5], where, number, "slew");
        points[std::stoi(match[1])].push_back(point);
    }
    if (points.empty())
        throw Error(where + ": no path point");
    return points;
}

// ---------------------------------------------------------------------------
// comparison
// ---------------------------------------------------------------------------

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
                   const std::string& corner)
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
            const StageRow& stage = list[s];
            const bool last = s + 1 == list.size();
            const Point& point = points[last ? points.size() - 1 : 2 * s];
            const std::string pin = stage.instance + "/" + (last ? stage.input : stage.output);
            const bool rise = last ? stage.input_rise : stage.output_rise;
            if (point.pin != pin || point.rise != rise)
                throw Error(fmt::format("{}: path {} point {} {} in OpenSTA, {} {} in the deck", corner, id,
                                        point.pin, point.rise ? "rise" : "fall", pin, rise ? "rise" : "fall"));
            const double s_delay = stage.s_arrival - s_before, d_delay = point.arrival - d_before;
            if (past_stage_bound(s_delay, d_delay))
                result.findings.push_back(
                    {id, static_cast<int>(s),
                     fmt::format("{} path {} stage {} {} ({}) {} {} to {} {}, net {} {:.1f} um: S {:.2f} ps, D {:.2f} "
                                 "ps, {:+.1f}%",
                                 corner, id, s, stage.instance, stage.cell, last ? "net to" : stage.input.c_str(),
                                 s == 0 ? "rise" : (list[s - 1].output_rise ? "rise" : "fall"),
                                 last ? stage.input : stage.output, rise ? "rise" : "fall", stage.net, stage.net_um,
                                 s_delay * 1e3, d_delay * 1e3, 100 * (d_delay - s_delay) / s_delay)});
            s_before = stage.s_arrival;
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

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

int run(const Options& options)
{
    spice::require_tool("sta");
    std::vector<std::string> failures;
    std::string summary = fmt::format("dapath correlate: run {}\n{:<18} {:>5} {:>9} {:>14}\n", run_name(), "corner",
                                      "paths", "findings", "worst path %");
    for (const std::string& corner : options.corners) {
        const std::string folder = options.config.build_dir + "/paths/" + corner;
        const std::string placed = options.config.build_dir + "/place/" + corner;
        const std::string liberty = options.library + "/" + corner + "/dapath_sg13g2_" + corner + ".lib";
        for (const std::string& file : {folder + "/stages.csv", folder + "/sides.csv", folder + "/paths.spef",
                                        placed + "/placed.v", liberty})
            if (!fs::is_regular_file(file))
                throw Error("missing " + file + " (run dapath place and dapath paths first)");

        auto stages = read_stages(folder + "/stages.csv");
        auto sides = read_sides(folder + "/sides.csv");
        const std::string out = absolute(folder + "/column_d");
        fs::remove_all(out);
        fs::create_directories(out);
        write_file(out + "/paths.tcl", paths_tcl(stages, sides));

        std::map<std::string, std::string> settings = {
            {"DAPATH_LIBERTY", absolute(liberty)},
            {"DAPATH_NETLIST", absolute(placed + "/placed.v")},
            {"DAPATH_TOP", options.top},
            {"DAPATH_SDC", absolute(options.sdc)},
            {"DAPATH_SPEF", absolute(folder + "/paths.spef")},
            {"DAPATH_CLOCK_SLEW", fmt::format("{:.6f}", paths::kClockSlew * 1e9)},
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
        Comparison comparison = compare(stages, points, corner);

        // each path's SDF read back alone
        for (const auto& [id, list] : stages) {
            std::map<int, std::vector<StageRow>> one = {{id, list}};
            const std::string tcl = fmt::format("{}/path_{}.tcl", out, id);
            write_file(tcl, paths_tcl(one, sides));
            auto back_settings = settings;
            back_settings["DAPATH_PATHS"] = tcl;
            back_settings["DAPATH_SDF"] = "1";
            const std::string log = fmt::format("{}/path_{}_sdf.log", out, id);
            ToolRun back = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("column_d.tcl")}, back_settings,
                                    log);
            if (back.status != 0)
                throw Error(fmt::format("{}: SDF of path {} failed, {}", corner, id, failure_of(back, log)));
            auto back_warnings = place::warnings_of(back.log);
            if (!back_warnings.empty())
                throw Error(fmt::format("{}: OpenSTA warned reading the SDF of path {} ({}): {}", corner, id, log,
                                        back_warnings[0]));
            const auto& again = read_points(back.log, log).at(id);
            const auto& first = points.at(id);
            if (again.size() != first.size())
                throw Error(fmt::format("{}: path {} has {} points from its SDF, {} from the SPEF", corner, id,
                                        again.size(), first.size()));
            for (size_t k = 0; k < first.size(); ++k)
                if (std::fabs(again[k].arrival - first[k].arrival) > kSdfAgreement) {
                    failures.push_back(fmt::format("{}: path {} {}: {:.6f} ns from its SDF, {:.6f} ns from the SPEF",
                                                   corner, id, first[k].pin, again[k].arrival, first[k].arrival));
                    break;
                }
        }

        std::string csv = "# run " + run_name() + "\npath,s_arrival_ns,d_arrival_ns,error_percent\n";
        double worst = 0;
        for (const PathError& error : comparison.paths) {
            csv += fmt::format("{},{:.6f},{:.6f},{:+.2f}\n", error.path, error.s_arrival, error.d_arrival,
                               100 * error.share);
            if (std::fabs(error.share) > std::fabs(worst))
                worst = error.share;
        }
        std::string findings = "# run " + run_name() + "\n";
        for (const StageFinding& finding : comparison.findings)
            findings += finding.text + "\n";
        write_file(out + "/paths.csv", csv);
        write_file(out + "/findings.txt", findings);
        summary += fmt::format("{:<18} {:>5} {:>9} {:>+14.2f}\n", corner, comparison.paths.size(),
                               comparison.findings.size(), 100 * worst);
        failures.insert(failures.end(), comparison.failures.begin(), comparison.failures.end());
    }
    std::cerr << summary;
    if (!failures.empty()) {
        for (const std::string& failure : failures)
            std::cerr << "dapath correlate: " << failure << "\n";
        throw Error(fmt::format("{} paths differ from their decks by more than {:.0f}% or from their SDF by more "
                                "than {:.1f} ps",
                                failures.size(), 100 * kPathShare, kSdfAgreement * 1e3));
    }
    return 0;
}

}  // namespace dapath::correlate
