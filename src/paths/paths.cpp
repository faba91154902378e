// ---------------------------------------------------------------------------
// paths.cpp  path choice and path decks at each corner
// ---------------------------------------------------------------------------
#include "paths/paths.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "common/tool.hpp"
#include "lef/technology.hpp"
#include "liberty/library.hpp"
#include "paths/choice.hpp"
#include "paths/deck.hpp"
#include "paths/net_model.hpp"
#include "paths/sensitise.hpp"
#include "place/place.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/session.hpp"
#include "spice/waveform.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <charconv>
#include <chrono>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <map>
#include <mutex>
#include <set>
#include <sstream>
#include <thread>

namespace fs = std::filesystem;

namespace dapath::paths {

namespace {

void require_file(const std::string& path, const std::string& what)
{
    if (!fs::is_regular_file(path))
        throw Error(fmt::format("missing {}: {}", what, path));
}

double wire_length(const NetModel& model)
{
    double length = 0;
    for (const Branch& branch : model.branches)
        length += branch.length;
    return length;
}

struct Job {
    size_t path = 0;
    PathDeck deck;
    std::vector<Sensitisation> sides;
    std::string dir;
    std::string tag;
    bool halve = false;

    bool ok = false;
    std::string failure;
    PathTiming timing;
    double seconds = 0.0;
};

struct CornerWork {
    std::string corner;
    std::string fresh;
    characterise::CornerSetup setup;
    spice::Waveform waveform;
    std::vector<TimedPath> chosen;
    std::vector<std::string> refused;  // paths left out before the choice, with the reason
    std::map<std::string, std::string> left_out;  // cell -> the Q edge no candidate path gives it
    bool confirmed = true;
    std::vector<Job> jobs;
    std::vector<std::vector<double>> lengths;  // um of each stage's output net
};

std::string stages_csv(const CornerWork& work, const std::string& run)
{
    std::string text = "# run " + run + "\n";
    text += "path,stage,instance,cell,input,output,input_edge,output_edge,when,choice,net,net_um,"
            "sta_arrival_ns,sta_slew_ns,spice_arrival_ns,spice_slew_ns,sta_input_slew_ns,spice_input_slew_ns\n";
    for (const Job& job : work.jobs) {
        const TimedPath& path = work.chosen[job.path];
        for (size_t s = 0; s < path.stages.size(); ++s) {
            const TimedStage& stage = path.stages[s];
            const size_t point = 2 * s;  // the stage's output point
            std::string when, choice;
            // the clock edge at the launching flop, the input pin's point after it
            double sta_input_slew = kClockSlew * 1e9, spice_input_slew = kClockSlew * 1e9;
            if (s > 0) {
                when = job.sides[s - 1].when;
                choice = choice_name(job.sides[s - 1].choice);
                sta_input_slew = path.points[point - 1].slew;
                spice_input_slew = job.timing.slews[point - 1] * 1e9;
            }
            text += fmt::format("{},{},{},{},{},{},{},{},{},{},{},{:.3f},{:.6f},{:.6f},{:.6f},{:.6f},{:.6f},{:.6f}\n",
                                job.path, s,
                                csv_field(stage.instance), stage.cell, stage.input, stage.output,
                                stage.input_rise ? "rise" : "fall", stage.output_rise ? "rise" : "fall",
                                csv_field(when), choice, csv_field(job.deck.nets[s].net), work.lengths[job.path][s],
                                stage.output_arrival, stage.output_slew, job.timing.arrivals[point] * 1e9,
                                job.timing.slews[point] * 1e9, sta_input_slew, spice_input_slew);
        }
        // the net into the capturing D, driven by the last stage's output
        const size_t last = path.points.size() - 1;
        text += fmt::format("{},{},{},{},{},,{},,,,{},,{:.6f},{:.6f},{:.6f},{:.6f},{:.6f},{:.6f}\n", job.path,
                            path.stages.size(), csv_field(path.points.back().instance), path.points.back().cell,
                            path.points.back().port, path.points.back().rise ? "rise" : "fall",
                            csv_field(job.deck.nets.back().net), path.points.back().arrival, path.points.back().slew,
                            job.timing.arrivals[last] * 1e9, job.timing.slews[last] * 1e9,
                            path.points[last - 1].slew, job.timing.slews[last - 1] * 1e9);
    }
    return text;
}

// side input levels of every sensitised stage, as the decks tie them
std::string sides_csv(const CornerWork& work, const std::string& run)
{
    std::string text = "# run " + run + "\n";
    text += "path,stage,instance,cell,pin,level\n";
    for (const Job& job : work.jobs) {
        const TimedPath& path = work.chosen[job.path];
        for (size_t s = 1; s < path.stages.size(); ++s)
            for (const auto& [pin, high] : job.sides[s - 1].side)
                text += fmt::format("{},{},{},{},{},{}\n", job.path, s, csv_field(path.stages[s].instance),
                                    path.stages[s].cell, pin, high ? 1 : 0);
    }
    return text;
}

}  // namespace

// ---------------------------------------------------------------------------
// result folders
// ---------------------------------------------------------------------------

std::string result_folder(const Config& config, const std::string& through, const std::string& corner)
{
    const std::string folder = through.empty() ? "paths" : "paths_through_" + through;
    return config.build_dir + "/" + folder + "/" + corner;
}

std::string selection_text(const Selection& selection)
{
    return fmt::format("# run {}\nthrough {}\nlisted {}\ndecks {}\npairing {}\n", selection.run,
                       selection.through.empty() ? "all" : selection.through, selection.listed, selection.decks,
                       characterise::pairing_word(selection.confirmed));
}

namespace {

bool is_word(const std::string& text)
{
    return !text.empty() && std::all_of(text.begin(), text.end(), [](char c) {
        return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-' || c == '.';
    });
}

int whole_number(const std::string& text, const std::string& at, const std::string& key)
{
    int value = -1;
    const char* last = text.data() + text.size();
    bool digits = !text.empty() && std::all_of(text.begin(), text.end(), [](char c) { return c >= '0' && c <= '9'; });
    auto [stop, status] = std::from_chars(text.data(), last, value);
    if (!digits || status != std::errc() || stop != last)
        throw Error(fmt::format("{}: {} \"{}\" is not a whole number", at, key, text));
    return value;
}

}  // namespace

Selection read_selection(const std::string& path)
{
    if (!fs::is_regular_file(path))
        throw Error(path + ": no selection of paths (run dapath paths)");
    std::istringstream in(read_file(path));
    Selection selection;
    std::map<std::string, int> seen;  // key -> line
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        const std::string at = Location{path, ++number}.str();

        // header
        if (number == 1) {
            const std::string head = "# run ";
            selection.run = line.rfind(head, 0) == 0 ? line.substr(head.size()) : "";
            if (!is_word(selection.run))
                throw Error(fmt::format("{}: \"{}\" is not \"# run NAME\"", at, line));
            continue;
        }

        // KEY VALUE, one blank between
        const size_t blank = line.find(' ');
        const std::string key = line.substr(0, blank);
        const std::string value = blank == std::string::npos ? "" : line.substr(blank + 1);
        if (!is_word(key) || !is_word(value))
            throw Error(fmt::format("{}: \"{}\" is not KEY VALUE", at, line));
        if (key != "through" && key != "listed" && key != "decks" && key != "pairing")
            throw Error(fmt::format("{}: unknown key {}", at, key));
        if (auto first = seen.find(key); first != seen.end())
            throw Error(fmt::format("{}: {} given again, first at line {}", at, key, first->second));
        seen[key] = number;

        if (key == "through")
            selection.through = value == "all" ? "" : value;
        else if (key == "pairing" && (value == "confirmed" || value == "unconfirmed"))
            selection.confirmed = value == "confirmed";
        else if (key == "pairing")
            throw Error(fmt::format("{}: pairing \"{}\" is neither confirmed nor unconfirmed", at, value));
        else if (key == "listed")
            selection.listed = whole_number(value, at, key);
        else
            selection.decks = whole_number(value, at, key);
    }
    if (number == 0)
        throw Error(path + ": empty, no selection of paths");
    for (const char* key : {"through", "listed", "decks", "pairing"})
        if (!seen.count(key))
            throw Error(fmt::format("{}: no {} line", path, key));
    if (selection.decks > selection.listed)
        throw Error(fmt::format("{}: {} decks of {} listed paths", Location{path, seen.at("decks")}.str(),
                                selection.decks, selection.listed));
    return selection;
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

int run(const Options& options)
{
    for (const char* tool : {"sta", "ngspice"})
        try {
            spice::require_tool(tool);
        } catch (const Error&) {
            throw Error(fmt::format("missing tool {}: not found on PATH", tool));
        }
    require_file(options.sdc, "SDC");
    require_file(options.input_model, "input model");

    for (const std::string& corner : options.corners) {
        const std::string placed = options.config.build_dir + "/place/" + corner;
        require_file(placed + "/placed.v", "placed netlist (run dapath place first)");
        require_file(placed + "/placed.spef", "placement SPEF (run dapath place first)");
        require_file(options.library + "/" + corner + "/dapath_sg13g2_" + corner + ".lib", "corner library");
    }

    const std::string run = run_name();
    const auto ports = spice::read_subckt_ports(kit::cell_netlist());
    const double ohms_per_um = wire_ohms_per_um(lef::read_technology(kit::tech_lef()));
    const auto pairing = characterise::read_pairing(options.config.build_dir + "/corners/pairing.csv");
    const auto sections = spice::read_model_sections(kit::corner_models());

    std::vector<CornerWork> works;
    std::vector<Job*> queue;
    for (const std::string& corner : options.corners) {
        CornerWork work;
        work.corner = corner;
        const std::string placed = options.config.build_dir + "/place/" + corner;
        const std::string liberty_path = options.library + "/" + corner + "/dapath_sg13g2_" + corner + ".lib";

        // An unconfirmed corner still runs, so that the pairing's effect can be
        // seen, and every result of it carries the mark.
        auto paired = pairing.find(corner);
        if (paired == pairing.end())
            throw Error(corner + ": no pairing in build/corners/pairing.csv (run dapath corners)");
        work.confirmed = paired->second.confirmed;
        auto section = sections.find(paired->second.section);
        if (section == sections.end())
            throw Error(kit::corner_models() + ": no section " + paired->second.section);
        liberty::Library library = liberty::read_library(liberty_path);
        if (!options.through.empty() && !library.cell(options.through))
            throw Error(fmt::format("{}: --through {} is not a cell of {}", corner, options.through, liberty_path));
        work.setup = characterise::corner_setup(corner, library.header, section->second);
        work.waveform = spice::read_input_model(options.input_model, work.setup.thresholds).waveform;

        work.fresh = absolute(result_folder(options.config, options.through, corner) + ".new");
        fs::remove_all(work.fresh);
        fs::create_directories(work.fresh);

        // timed paths
        std::string kinds;
        for (const std::string& cell : place::central_cells())
            kinds += (kinds.empty() ? "" : " ") + cell;
        ToolRun timed = run_tool({"sta", "-no_init", "-no_splash", "-exit", script("paths.tcl")},
                                 {{"DAPATH_LIBERTY", absolute(liberty_path)},
                                  {"DAPATH_NETLIST", absolute(placed + "/placed.v")},
                                  {"DAPATH_TOP", options.top},
                                  {"DAPATH_SDC", absolute(options.sdc)},
                                  {"DAPATH_SPEF", absolute(placed + "/placed.spef")},
                                  {"DAPATH_KINDS", kinds},
                                  {"DAPATH_CLOCK_SLEW", fmt::format("{:.6f}", kClockSlew * 1e9)},
                                  {"DAPATH_OUT", work.fresh}},
                                 work.fresh + "/paths.log");
        if (timed.status != 0)
            throw Error(fmt::format("{}: OpenSTA failed, {}", corner, failure_of(timed, work.fresh + "/paths.log")));
        std::vector<std::string> warnings = place::warnings_of(timed.log);
        if (!warnings.empty())
            throw Error(fmt::format("{}: OpenSTA warned ({}): {}", corner, work.fresh + "/paths.log", warnings[0]));

        // choice, without paths whose nets reach their own side inputs
        spef::Spef spef = spef::read_spef(placed + "/placed.spef");
        std::vector<TimedPath> candidates;
        for (const TimedPath& path : flop_to_flop(read_timed_paths(work.fresh + "/timed_paths.txt"))) {
            std::string reason = reconvergence(path, spef);
            if (reason.empty())
                candidates.push_back(path);
            else
                work.refused.push_back(fmt::format("{}: {}", path.key(), reason));
        }
        PathList choice = choose_paths(candidates, place::central_cells());
        work.chosen = choice.paths;
        work.left_out = choice.left_out;
        write_file(work.fresh + "/paths.csv", paths_csv(work.chosen, run));
        write_file(work.fresh + "/cover.csv", cover_csv(choice, place::central_cells(), run));

        // the path nets as the decks model them, for OpenSTA
        std::vector<NetModel> models;
        std::set<std::string> modelled;
        for (const TimedPath& path : work.chosen)
            for (const TimedStage& stage : path.stages) {
                const spef::Net& net = net_of_pin(spef, stage.instance + "/" + stage.output);
                if (modelled.insert(net.name).second)
                    models.push_back(model_net(net, ohms_per_um));
            }
        write_file(work.fresh + "/paths.spef", spef_text(models, options.top));

        // sensitised decks
        for (size_t p = 0; p < work.chosen.size(); ++p) {
            const TimedPath& path = work.chosen[p];
            std::vector<double> lengths;
            for (const TimedStage& stage : path.stages)
                lengths.push_back(wire_length(model_net(net_of_pin(spef, stage.instance + "/" + stage.output),
                                                        ohms_per_um)));
            work.lengths.push_back(lengths);

            bool through = options.through.empty();
            for (const TimedStage& stage : path.stages)
                through = through || stage.cell == options.through;
            if (!through)
                continue;

            Job job;
            job.path = p;
            job.sides = sensitise_path(path, library, spef);
            job.deck = path_deck(path, job.sides, spef, ohms_per_um, ports, library);
            job.dir = fmt::format("{}/path_{}", work.fresh, p);
            job.tag = fmt::format("{}/path{}", corner, p);
            job.halve = p % kHalvingEvery == 0;
            work.jobs.push_back(std::move(job));
        }
        if (work.jobs.empty())
            throw Error(fmt::format("{}: no listed path passes {}", corner, options.through));
        works.push_back(std::move(work));
    }
    for (CornerWork& work : works)
        for (Job& job : work.jobs)
            queue.push_back(&job);

    // one ngspice session a deck, one thread a worker
    std::map<const Job*, const CornerWork*> owner;
    for (const CornerWork& work : works)
        for (const Job& job : work.jobs)
            owner[&job] = &work;
    std::atomic<size_t> next{0};
    std::mutex progress;
    size_t done = 0;
    auto worker = [&] {
        for (size_t k = next++; k < queue.size(); k = next++) {
            Job& job = *queue[k];
            const CornerWork& work = *owner.at(&job);
            auto start = std::chrono::steady_clock::now();
            try {
                spice::prepare_run_dir(job.dir);
                write_file(job.dir + "/path.sp", job.deck.text);
                spice::Session session(job.dir, "path.sp");
                job.timing = run_path(job.deck, work.chosen[job.path], work.setup, work.waveform, job.halve, session,
                                      job.tag);
                job.ok = true;
            } catch (const std::exception& error) {
                job.failure = error.what();
            }
            job.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
            std::lock_guard<std::mutex> lock(progress);
            ++done;
            std::cerr << fmt::format("paths: {}/{} decks done\r", done, queue.size());
        }
    };
    const int workers = options.workers > 0 ? options.workers : usable_cores();
    std::vector<std::thread> threads;
    for (int w = 0; w < std::min<int>(workers, static_cast<int>(queue.size())); ++w)
        threads.emplace_back(worker);
    for (auto& thread : threads)
        thread.join();
    std::cerr << "\n";

    // results
    std::vector<std::string> failures;
    std::string summary = fmt::format("dapath paths: run {}\n", run);
    summary += fmt::format("{:<18} {:>5} {:>6} {:>10} {:>8}  {}\n", "corner", "paths", "decks", "transients",
                           "core s", "refused before the choice");
    for (CornerWork& work : works) {
        int transients = 0;
        double seconds = 0;
        bool complete = true;
        for (const Job& job : work.jobs) {
            transients += job.timing.transients;
            seconds += job.seconds;
            if (!job.ok) {
                failures.push_back(fmt::format("{}: path {}: {}", work.corner, job.path, job.failure));
                complete = false;
            }
        }
        summary += fmt::format("{:<18} {:>5} {:>6} {:>10} {:>8.1f}  {}\n", work.corner, work.chosen.size(),
                               work.jobs.size(), transients, seconds, work.refused.size());
        if (!work.confirmed)
            summary += fmt::format("{:<18} {}: every result of this corner carries the mark\n", work.corner,
                                   characterise::kUnconfirmed);
        for (const auto& [cell, edge] : work.left_out)
            summary += fmt::format("{:<18} no candidate path through {} is launched by a {}\n", work.corner, cell,
                                   edge);
        if (!complete)
            continue;
        const std::string mark = characterise::unconfirmed_mark(work.confirmed);
        write_file(work.fresh + "/stages.csv", mark + stages_csv(work, run));
        write_file(work.fresh + "/sides.csv", mark + sides_csv(work, run));
        write_file(work.fresh + "/summary.txt",
                   fmt::format("# run {}\npaths {}\ndecks {}\ntransients {}\ncore_seconds {:.1f}\nrefused {}\n"
                               "pairing {}\n",
                               run, work.chosen.size(), work.jobs.size(), transients, seconds, work.refused.size(),
                               characterise::pairing_word(work.confirmed)));
        std::string refused = "# run " + run + "\n";
        for (const std::string& line : work.refused)
            refused += line + "\n";
        write_file(work.fresh + "/refused.txt", refused);
        write_file(work.fresh + "/selection.txt",
                   selection_text({run, options.through, static_cast<int>(work.chosen.size()),
                                   static_cast<int>(work.jobs.size()), work.confirmed}));
        swap_in(work.fresh, result_folder(options.config, options.through, work.corner));
    }
    if (!works.empty())
        summary += fmt::format(
            "results in {}\n",
            fs::path(result_folder(options.config, options.through, works.front().corner)).parent_path().string());
    std::cerr << summary;
    if (!failures.empty()) {
        for (const std::string& failure : failures)
            std::cerr << "dapath paths: " << failure << "\n";
        throw Error(fmt::format("{} path decks failed", failures.size()));
    }
    for (const CornerWork& work : works)
        if (!work.confirmed) {
            std::cerr << "dapath paths: the pairing of a corner is unconfirmed; its results carry the mark \""
                      << characterise::kUnconfirmed << "\", and the command exits 1\n";
            return 1;
        }
    return 0;
}

}  // namespace dapath::paths
