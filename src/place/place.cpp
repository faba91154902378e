// ---------------------------------------------------------------------------
// place.cpp  path design mapped, placed and timed
// ---------------------------------------------------------------------------
#include "place/place.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "common/numbers.hpp"
#include "common/tool.hpp"
#include "lef/technology.hpp"
#include "liberty/parser.hpp"
#include "place/layer_rc.hpp"
#include "spice/session.hpp"
#include "spef/reader.hpp"

#include <algorithm>
#include <cerrno>
#include <chrono>
#include <cmath>
#include <fcntl.h>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <nlohmann/json.hpp>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>


namespace dapath::place {

namespace fs = std::filesystem;

const std::vector<std::string>& library_cells()
{
    static const std::vector<std::string> cells = {
        "sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_xor2_1",
        "sg13g2_mux2_2",  "sg13g2_nor3_2",  "sg13g2_buf_8",    "sg13g2_inv_1",
    };
    return cells;
}

const std::vector<std::string>& central_cells()
{
    static const std::vector<std::string> cells = {
        "sg13g2_nand2_1", "sg13g2_a221oi_1", "sg13g2_xor2_1",
        "sg13g2_mux2_2",  "sg13g2_nor3_2",   "sg13g2_buf_8",
    };
    return cells;
}

// ---------------------------------------------------------------------------
// tool results
// ---------------------------------------------------------------------------

std::map<std::string, int> read_cell_counts(const std::string& json_path, const std::string& top)
{
    nlohmann::json stat;
    try {
        stat = nlohmann::json::parse(read_file(json_path));
    } catch (const nlohmann::json::exception& error) {
        throw Error(json_path + ": not Yosys stat -json output (" + error.what() + ")");
    }
    const std::string module = "\\" + top;
    if (!stat.contains("modules") || !stat["modules"].contains(module))
        throw Error(json_path + ": no module " + top);
    const auto& counts = stat["modules"][module];
    if (!counts.contains("num_cells_by_type") || !counts["num_cells_by_type"].is_object())
        throw Error(json_path + ": module " + top + " has no num_cells_by_type");

    std::map<std::string, int> cells;
    for (const auto& [kind, count] : counts["num_cells_by_type"].items()) {
        if (!count.is_number_integer() || count.get<int>() <= 0)
            throw Error(json_path + ": count of " + kind + " is not a positive whole number");
        cells[kind] = count.get<int>();
    }
    if (cells.empty())
        throw Error(json_path + ": module " + top + " has no cells");
    return cells;
}

namespace {

std::vector<std::string> tagged_lines(const std::string& log)
{
    std::vector<std::string> lines;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("dapath: ", 0) == 0)
            lines.push_back(line.substr(8));
    return lines;
}

double number_in(const std::string& text, const std::string& what, const std::string& log_path)
{
    double value = 0.0;
    if (!parse_number(text, value))
        throw Error(fmt::format("{}: {} \"{}\" is not a number", log_path, what, text));
    return value;
}

int count_in(const std::string& text, const std::string& what, const std::string& log_path)
{
    double value = number_in(text, what, log_path);
    if (value < 0 || value != static_cast<int>(value))
        throw Error(fmt::format("{}: {} \"{}\" is not a count", log_path, what, text));
    return static_cast<int>(value);
}

}  // namespace

Placement read_placement(const std::string& log, const std::string& log_path)
{
    static const std::regex repaired(R"(repair_design inserted (\S+) sg13g2_buf_8)");
    static const std::regex core(R"(core (\S+) x (\S+) um, (\S+) instances)");

    Placement placement;
    bool sized = false;
    for (const std::string& line : tagged_lines(log)) {
        std::smatch match;
        if (std::regex_match(line, match, repaired)) {
            placement.buffers = count_in(match[1], "buffer count", log_path);
        } else if (std::regex_match(line, match, core)) {
            placement.core_width = number_in(match[1], "core width", log_path);
            placement.core_height = number_in(match[2], "core height", log_path);
            placement.instances = count_in(match[3], "instance count", log_path);
            sized = true;
        } else {
            throw Error(fmt::format("{}: unread line \"dapath: {}\"", log_path, line));
        }
    }
    if (placement.buffers < 0)
        throw Error(log_path + ": no buffer count from repair_design");
    if (!sized)
        throw Error(log_path + ": no core size, the placement did not finish");
    return placement;
}

Timing read_timing(const std::string& log, const std::string& log_path)
{
    static const std::regex worst(R"(worst (\S+) -> (\S+) arrival (\S+) slack (\S+))");
    static const std::regex through(R"(through (\S+) (\S+) cells (\S+) paths)");

    Timing timing;
    bool found = false;
    for (const std::string& line : tagged_lines(log)) {
        std::smatch match;
        if (std::regex_match(line, match, worst)) {
            timing.start = match[1];
            timing.end = match[2];
            timing.arrival = number_in(match[3], "arrival", log_path);
            timing.slack = number_in(match[4], "slack", log_path);
            found = true;
        } else if (std::regex_match(line, match, through)) {
            const std::string kind = match[1];
            if (timing.paths.count(kind))
                throw Error(fmt::format("{}: {} counted twice", log_path, kind));
            timing.cells[kind] = count_in(match[2], "cell count", log_path);
            timing.paths[kind] = count_in(match[3], "path count", log_path);
        } else {
            throw Error(fmt::format("{}: unread line \"dapath: {}\"", log_path, line));
        }
    }
    if (!found)
        throw Error(log_path + ": no worst register-to-register path");
    return timing;
}

std::vector<std::string> warnings_of(const std::string& log)
{
    std::vector<std::string> found;
    std::istringstream in(log);
    std::string line;
    while (std::getline(in, line))
        if (line.find("Warning") != std::string::npos || line.find("Error") != std::string::npos)
            found.push_back(line);
    return found;
}

std::vector<std::string> short_of_paths(const Timing& timing)
{
    std::vector<std::string> short_cells;
    for (const std::string& cell : central_cells()) {
        auto found = timing.paths.find(cell);
        int count = found == timing.paths.end() ? 0 : found->second;
        if (found == timing.paths.end())
            short_cells.push_back(cell + " (not counted)");
        else if (count < kPathsPerCell)
            short_cells.push_back(fmt::format("{} ({} paths)", cell, count));
    }
    return short_cells;
}

// ---------------------------------------------------------------------------
// second calculation of one net
// ---------------------------------------------------------------------------

WireCapacitance read_wire_capacitance(const std::string& report, const std::string& report_path)
{
    static const std::regex range(R"(\s*Wire capacitance:\s*(\S+?)(?:-(\S+))?\s*)");
    std::istringstream in(report);
    std::string line;
    std::optional<WireCapacitance> found;
    while (std::getline(in, line)) {
        std::smatch match;
        if (!std::regex_match(line, match, range))
            continue;
        if (found)
            throw Error(report_path + ": wire capacitance given twice");
        WireCapacitance wire;
        wire.low = number_in(match[1], "wire capacitance", report_path);
        wire.high = match[2].matched ? number_in(match[2], "wire capacitance", report_path) : wire.low;
        if (wire.low < 0 || wire.high < wire.low)
            throw Error(report_path + ": wire capacitance range \"" + line + "\" is not low-high");
        found = wire;
    }
    if (!found)
        throw Error(report_path + ": no wire capacitance");
    return *found;
}

std::string net_mismatch(double total, double elements, const WireCapacitance& wire)
{
    const double spef_allowed = kSpefRounding * total;
    if (std::fabs(total - elements) > spef_allowed)
        return fmt::format("SPEF total {:.6g} pF against {:.6g} pF summed over its elements", total, elements);
    const double report_allowed = kReportRounding + kSpefRounding * total;
    for (double value : {wire.low, wire.high})
        if (std::fabs(value - total) > report_allowed)
            return fmt::format("SPEF total {:.6g} pF against {:.6g} pF wire capacitance in report_net", total,
                               value);
    return "";
}

// ---------------------------------------------------------------------------
// tools
// ---------------------------------------------------------------------------

namespace {

void require_file(const std::string& path, const std::string& what)
{
    if (!fs::is_regular_file(path))
        throw Error(fmt::format("{}: {} missing", path, what));
}

// Yosys splits the arguments of its tcl command at blanks.
void require_plain(const std::string& path)
{
    if (path.find_first_of(" \t\n\"") != std::string::npos)
        throw Error(path + ": a path with a blank or quote cannot be passed to Yosys");
}

std::string library_file(const Options& options, const std::string& corner)
{
    return options.library + "/" + corner + "/dapath_sg13g2_" + corner + ".lib";
}

// cells of the library missing from its file, or a note why it cannot be read
std::vector<std::string> missing_cells(const std::string& path)
{
    if (!fs::is_regular_file(path))
        return {"(no file " + path + ")"};
    liberty::Group library = liberty::parse_file(path);
    std::set<std::string> present;
    for (const liberty::Group* cell : library.children("cell"))
        if (!cell->args.empty())
            present.insert(cell->args[0]);
    std::vector<std::string> missing;
    for (const std::string& cell : library_cells())
        if (!present.count(cell))
            missing.push_back(cell);
    return missing;
}

std::string joined(const std::vector<std::string>& words, const char* separator = ", ")
{
    std::string text;
    for (const auto& word : words)
        text += (text.empty() ? "" : separator) + word;
    return text;
}

struct CornerResult {
    std::map<std::string, int> cells;
    Placement placement;
    double place_seconds = 0.0;
    Timing timing;
    spef::NetCapacitance net;
    WireCapacitance wire;
};

CornerResult place_corner(const Options& options, const std::string& corner, const std::string& liberty,
                          const std::string& layer_rc, const std::string& out_dir)
{
    CornerResult result;
    const std::string design = absolute(options.design);
    const std::string sdc = absolute(options.sdc);

    // mapping
    ToolRun map = run_tool({"yosys", "-q", "-l", out_dir + "/map.log", "-p",
                            fmt::format("tcl {} {} {} {} {}", script("map.tcl"), liberty, design, options.top,
                                        out_dir)},
                           {}, out_dir + "/map.stdout");
    if (map.status != 0)
        throw Error(fmt::format("{}: mapping failed, {}", corner, failure_of(map, out_dir + "/map.stdout")));
    result.cells = read_cell_counts(out_dir + "/cells.json", options.top);
    for (const auto& [kind, count] : result.cells)
        if (std::find(library_cells().begin(), library_cells().end(), kind) == library_cells().end())
            throw Error(fmt::format("{}: {} holds {} {}, a cell outside the library", corner,
                                    out_dir + "/mapped.v", count, kind));

    ToolRun equivalence = run_tool({"yosys", "-q", "-l", out_dir + "/equiv.log", "-p",
                                    fmt::format("tcl {} {} {} {} {}", script("equiv.tcl"), liberty, design,
                                                options.top, out_dir + "/mapped.v")},
                                   {}, out_dir + "/equiv.stdout");
    if (equivalence.status != 0)
        throw Error(fmt::format("{}: mapped netlist not proven equivalent to {}, {}", corner, design,
                                failure_of(equivalence, out_dir + "/equiv.stdout")));

    // placement
    ToolRun placed = run_tool({"openroad", "-threads", "1", "-no_init", "-no_splash", "-exit", script("place.tcl")},
                              {{"DAPATH_TECH_LEF", kit::tech_lef()},
                               {"DAPATH_CELL_LEF", kit::cell_lef()},
                               {"DAPATH_LIBERTY", liberty},
                               {"DAPATH_NETLIST", out_dir + "/mapped.v"},
                               {"DAPATH_TOP", options.top},
                               {"DAPATH_SDC", sdc},
                               {"DAPATH_LAYER_RC", layer_rc},
                               {"DAPATH_OUT", out_dir}},
                              out_dir + "/place.log");
    if (placed.status != 0)
        throw Error(fmt::format("{}: placement failed, {}", corner, failure_of(placed, out_dir + "/place.log")));
    result.placement = read_placement(placed.log, out_dir + "/place.log");
    result.place_seconds = placed.seconds;

    // timing
    std::string kinds;
    for (const std::string& cell : library_cells())
        if (cell != "sg13g2_dfrbp_1")
            kinds += (kinds.empty() ? "" : " ") + cell;
    ToolRun timed = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("timing.tcl")},
                             {{"DAPATH_LIBERTY", liberty},
                              {"DAPATH_NETLIST", out_dir + "/placed.v"},
                              {"DAPATH_TOP", options.top},
                              {"DAPATH_SDC", sdc},
                              {"DAPATH_SPEF", out_dir + "/placed.spef"},
                              {"DAPATH_KINDS", kinds},
                              {"DAPATH_NET", options.net},
                              {"DAPATH_OUT", out_dir}},
                             out_dir + "/timing.log");
    if (timed.status != 0)
        throw Error(fmt::format("{}: OpenSTA failed, {}", corner, failure_of(timed, out_dir + "/timing.log")));
    std::vector<std::string> warnings = warnings_of(timed.log);
    if (!warnings.empty())
        throw Error(fmt::format("{}: OpenSTA warned on the placed design ({}):\n  {}", corner,
                                out_dir + "/timing.log", joined(warnings, "\n  ")));
    result.timing = read_timing(timed.log, out_dir + "/timing.log");

    // one net three ways
    result.net = spef::read_net_capacitance(out_dir + "/placed.spef", options.net);
    result.wire = read_wire_capacitance(read_file(out_dir + "/net.txt"), out_dir + "/net.txt");
    std::string mismatch = net_mismatch(result.net.total, result.net.elements, result.wire);
    if (!mismatch.empty())
        throw Error(fmt::format("{}: net {}: {} ({})", corner, options.net, mismatch, result.net.where.str()));
    return result;
}

std::string summary_of(const std::string& corner, const CornerResult& result)
{
    std::string text = fmt::format("{}\n  mapped cells:", corner);
    for (const auto& [kind, count] : result.cells)
        text += fmt::format(" {} {}", kind, count);
    text += fmt::format("\n  repair_design: {} sg13g2_buf_8, core {:.2f} x {:.2f} um, {} instances, {:.1f} s\n",
                        result.placement.buffers, result.placement.core_width, result.placement.core_height,
                        result.placement.instances, result.place_seconds);
    text += fmt::format("  worst register-to-register path: {} -> {}, arrival {:.4f} ns, slack {:.4f} ns\n",
                        result.timing.start, result.timing.end, result.timing.arrival, result.timing.slack);
    text += fmt::format("  net {}: SPEF total {:.6g} pF, {} elements summing to {:.6g} pF, report_net wire"
                        " {:.6g}-{:.6g} pF\n",
                        result.net.net, result.net.total, result.net.count, result.net.elements, result.wire.low,
                        result.wire.high);
    text += "  paths through:";
    for (const auto& [kind, count] : result.timing.paths)
        text += fmt::format(" {} {}", kind, count);
    return text + "\n";
}

}  // namespace

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

int run(const Options& options)
{
    for (const char* tool : {"yosys", "openroad", "sta"})
        try {
            spice::require_tool(tool);
        } catch (const Error&) {
            throw Error(fmt::format("missing tool {}: not found on PATH", tool));
        }

    require_file(kit::tech_lef(), "technology LEF");
    require_file(kit::cell_lef(), "cell LEF");
    require_file(options.design, "design");
    require_file(options.sdc, "SDC");
    require_plain(absolute(options.design));

    const std::string run = run_name();
    const std::string out = options.config.build_dir + "/place";
    lef::Technology technology = lef::read_technology(kit::tech_lef());

    // corners whose library is complete
    std::vector<std::string> corners;
    for (const std::string& corner : options.corners) {
        std::vector<std::string> missing = missing_cells(library_file(options, corner));
        if (missing.empty()) {
            corners.push_back(corner);
            continue;
        }
        std::string message =
            fmt::format("{}: library {} lacks {}", corner, library_file(options, corner), joined(missing));
        if (options.corners_given)
            throw Error(message);
        std::cerr << "dapath place: " << message << ", corner left out\n";
    }
    if (corners.empty())
        throw Error("no corner has a complete library under " + options.library);

    // Layer RC goes beside the old files and is renamed into place with the
    // first corner swapped in, so a run in which every corner fails leaves
    // the old table with the placements it made.
    const std::string csv = out + "/layer_rc.csv";
    const std::string tcl = out + "/layer_rc.tcl";
    write_file(csv + ".new", layer_rc_csv(technology, run));
    write_file(tcl + ".new", layer_rc_tcl(technology, run));
    std::string layer_rc = absolute(tcl + ".new");
    bool layer_rc_placed = false;

    std::string summary;
    for (const std::string& corner : corners) {
        const std::string liberty = absolute(library_file(options, corner));
        require_plain(liberty);
        const std::string fresh = absolute(out + "/" + corner + ".new");
        require_plain(fresh);
        fs::remove_all(fresh);
        fs::create_directories(fresh);

        CornerResult result = place_corner(options, corner, liberty, layer_rc, fresh);
        std::vector<std::string> short_cells = short_of_paths(result.timing);
        if (!short_cells.empty())
            throw Error(fmt::format("{}: fewer than {} timed register-to-register paths through {} ({})", corner,
                                    kPathsPerCell, joined(short_cells), fresh + "/timing.log"));

        std::string text = summary_of(corner, result);
        write_file(fresh + "/summary.txt", "# run " + run + "\n" + text);
        swap_in(fresh, out + "/" + corner);
        if (!layer_rc_placed) {
            for (const std::string& file : {csv, tcl}) {
                std::error_code error;
                fs::rename(file + ".new", file, error);
                if (error)
                    throw Error(fmt::format("{}: cannot rename {}.new into place ({})", file, file, error.message()));
            }
            layer_rc = absolute(tcl);
            layer_rc_placed = true;
        }
        summary += text;
    }
    std::cerr << "dapath place: run " << run << "\n" << summary;
    return 0;
}

}  // namespace dapath::place
