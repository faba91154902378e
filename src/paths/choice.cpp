// ---------------------------------------------------------------------------
// choice.cpp  timed paths and the fixed path list
// ---------------------------------------------------------------------------
#include "paths/choice.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/numbers.hpp"

#include <algorithm>
#include <fmt/format.h>
#include <set>
#include <sstream>

namespace dapath::paths {

namespace {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

Point point_of(const std::vector<std::string>& words, const Location& where)
{
    if (words.size() != 7)
        throw Error(where.str() + ": a point line has pin, direction, cell, edge, arrival and slew");
    Point point;
    point.pin = words[1];
    auto slash = point.pin.rfind('/');
    if (slash == std::string::npos || slash == 0 || slash + 1 == point.pin.size())
        throw Error(where.str() + ": pin " + point.pin + " is not instance/port");
    point.instance = point.pin.substr(0, slash);
    point.port = point.pin.substr(slash + 1);
    point.direction = words[2];
    if (point.direction != "input" && point.direction != "output")
        throw Error(where.str() + ": direction " + point.direction);
    point.cell = words[3];
    if (words[4] != "rise" && words[4] != "fall")
        throw Error(where.str() + ": edge " + words[4]);
    point.rise = words[4] == "rise";
    point.arrival = number_at(words[5], where, "arrival");
    point.slew = number_at(words[6], where, "slew");
    if (!(point.slew >= 0))
        throw Error(where.str() + ": negative slew");
    return point;
}

// Q first, then input and output of each cell, then the capturing D
std::vector<TimedStage> stages_of(const std::vector<Point>& points, const Location& where)
{
    if (points.size() < 2 || points.front().direction != "output" || points.back().direction != "input" ||
        points.size() % 2 != 0)
        throw Error(where.str() + ": points do not run from an output to an input in pairs");

    std::vector<TimedStage> stages;
    TimedStage launch;
    launch.instance = points.front().instance;
    launch.cell = points.front().cell;
    launch.input = "CLK";
    launch.output = points.front().port;
    launch.input_rise = true;
    launch.output_rise = points.front().rise;
    launch.output_arrival = points.front().arrival;
    launch.output_slew = points.front().slew;
    stages.push_back(launch);

    for (size_t k = 1; k + 2 < points.size(); k += 2) {
        const Point& in = points[k];
        const Point& out = points[k + 1];
        if (in.direction != "input" || out.direction != "output" || in.instance != out.instance)
            throw Error(fmt::format("{}: {} and {} are not the input and output of one cell", where.str(), in.pin,
                                    out.pin));
        TimedStage stage;
        stage.instance = in.instance;
        stage.cell = in.cell;
        stage.input = in.port;
        stage.output = out.port;
        stage.input_rise = in.rise;
        stage.output_rise = out.rise;
        stage.input_arrival = in.arrival;
        stage.input_slew = in.slew;
        stage.output_arrival = out.arrival;
        stage.output_slew = out.slew;
        stages.push_back(stage);
    }
    return stages;
}

std::set<std::string> kinds_on(const TimedPath& path)
{
    std::set<std::string> kinds;
    for (size_t k = 1; k < path.stages.size(); ++k)
        kinds.insert(path.stages[k].cell);
    return kinds;
}

}  // namespace

std::string TimedPath::key() const
{
    std::string text;
    for (const Point& point : points)
        text += point.pin + (point.rise ? "^" : "v") + " ";
    return text;
}

// ---------------------------------------------------------------------------
// reading
// ---------------------------------------------------------------------------

std::vector<TimedPath> read_timed_paths(const std::string& path)
{
    std::istringstream stream(read_file(path));
    std::vector<TimedPath> paths;
    std::string line;
    Location where{path, 0};
    Location opened{path, 0};
    bool open = false;
    TimedPath current;
    while (std::getline(stream, line)) {
        ++where.line;
        std::vector<std::string> words = words_of(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        if (words[0] == "path") {
            if (open)
                throw Error(opened.str() + ": path without end");
            if (words.size() != 3)
                throw Error(where.str() + ": a path line has its number and slack");
            current = TimedPath();
            current.id = static_cast<int>(number_at(words[1], where, "path number"));
            current.slack = number_at(words[2], where, "slack");
            open = true;
            opened = where;
        } else if (words[0] == "point") {
            if (!open)
                throw Error(where.str() + ": point outside a path");
            current.points.push_back(point_of(words, where));
        } else if (words[0] == "end") {
            if (!open)
                throw Error(where.str() + ": end outside a path");
            current.stages = stages_of(current.points, opened);
            current.capture = current.points.back().pin;
            paths.push_back(current);
            open = false;
        } else {
            throw Error(where.str() + ": unknown line: " + line);
        }
    }
    if (open)
        throw Error(opened.str() + ": path without end");
    if (paths.empty())
        throw Error(path + ": no timed path");
    return paths;
}

std::vector<TimedPath> flop_to_flop(const std::vector<TimedPath>& paths)
{
    std::vector<TimedPath> kept;
    for (const TimedPath& path : paths)
        if (path.points.front().cell == kFlop && path.points.back().cell == kFlop && path.points.back().port == "D")
            kept.push_back(path);
    return kept;
}

// ---------------------------------------------------------------------------
// choice
// ---------------------------------------------------------------------------

bool launched_rising(const TimedPath& path) { return path.stages.front().output_rise; }

PathList choose_paths(const std::vector<TimedPath>& paths, const std::vector<std::string>& cells)
{
    // cover items: a cell kind and the Q edge that launches the path
    using Item = std::pair<std::string, bool>;
    std::map<Item, int> available, needed;
    for (const TimedPath& path : paths)
        for (const std::string& kind : kinds_on(path))
            ++available[{kind, launched_rising(path)}];

    PathList choice;
    std::vector<std::string> short_cells;
    for (const std::string& cell : cells) {
        const int rising = available[{cell, true}], falling = available[{cell, false}];
        if (rising + falling < kPassesNeeded) {
            short_cells.push_back(fmt::format("{} on {} of {} paths", cell, rising + falling, kPassesNeeded));
        } else if (rising > 0 && falling > 0) {
            needed[{cell, true}] = 1;
            needed[{cell, false}] = 1;
        } else {
            needed[{cell, rising > 0}] = kPassesNeeded;
            choice.left_out[cell] = rising > 0 ? "falling Q" : "rising Q";
        }
    }
    if (!short_cells.empty()) {
        std::string text;
        for (const std::string& item : short_cells)
            text += (text.empty() ? "" : ", ") + item;
        throw Error("the timed paths cannot pass every central cell twice: " + text);
    }

    std::vector<bool> taken(paths.size(), false);
    auto gain_of = [&](const TimedPath& path) {
        int gain = 0;
        for (const std::string& kind : kinds_on(path)) {
            auto item = needed.find({kind, launched_rising(path)});
            if (item != needed.end() && item->second > 0)
                ++gain;
        }
        return gain;
    };
    auto still_needed = [&] {
        return std::any_of(needed.begin(), needed.end(), [](const auto& entry) { return entry.second > 0; });
    };
    while (still_needed()) {
        int best = -1, best_gain = 0;
        for (size_t k = 0; k < paths.size(); ++k) {
            if (taken[k])
                continue;
            const int gain = gain_of(paths[k]);
            if (gain == 0)
                continue;
            bool better = false;
            if (best < 0 || gain > best_gain) {
                better = true;
            } else if (gain == best_gain) {
                double arrival = paths[k].points.back().arrival, best_arrival = paths[best].points.back().arrival;
                better = arrival > best_arrival || (arrival == best_arrival && paths[k].key() < paths[best].key());
            }
            if (better) {
                best = static_cast<int>(k);
                best_gain = gain;
            }
        }
        if (best < 0)
            throw Error("no timed path covers what is still needed");
        taken[best] = true;
        for (const std::string& kind : kinds_on(paths[best])) {
            auto item = needed.find({kind, launched_rising(paths[best])});
            if (item != needed.end() && item->second > 0)
                --item->second;
        }
        choice.paths.push_back(paths[best]);
    }
    if (static_cast<int>(choice.paths.size()) > kPathLimit)
        throw Error(fmt::format("{} paths are needed to pass every central cell twice with both Q edges, more than {}",
                                choice.paths.size(), kPathLimit));
    return choice;
}

std::string cover_csv(const PathList& choice, const std::vector<std::string>& cells, const std::string& run)
{
    std::string text = "# run " + run + "\n";
    text += "cell,rising_q_paths,falling_q_paths,left_out\n";
    for (const std::string& cell : cells) {
        std::string rising, falling;
        for (size_t p = 0; p < choice.paths.size(); ++p) {
            if (!kinds_on(choice.paths[p]).count(cell))
                continue;
            std::string& list = launched_rising(choice.paths[p]) ? rising : falling;
            list += (list.empty() ? "" : " ") + std::to_string(p);
        }
        auto left_out = choice.left_out.find(cell);
        text += fmt::format("{},{},{},{}\n", cell, rising, falling,
                            left_out == choice.left_out.end() ? "" : left_out->second);
    }
    return text;
}

std::string paths_csv(const std::vector<TimedPath>& chosen, const std::string& run)
{
    std::string text = "# run " + run + "\n";
    text += "path,stage,instance,cell,input,output,input_edge,output_edge,input_slew_ns,output_arrival_ns,"
            "output_slew_ns\n";
    for (size_t p = 0; p < chosen.size(); ++p)
        for (size_t s = 0; s < chosen[p].stages.size(); ++s) {
            const TimedStage& stage = chosen[p].stages[s];
            text += fmt::format("{},{},{},{},{},{},{},{},{:.6f},{:.6f},{:.6f}\n", p, s, csv_field(stage.instance),
                                stage.cell, stage.input, stage.output, stage.input_rise ? "rise" : "fall",
                                stage.output_rise ? "rise" : "fall", stage.input_slew, stage.output_arrival,
                                stage.output_slew);
        }
    return text;
}

}  // namespace dapath::paths
