// ---------------------------------------------------------------------------
// calibrate.cpp  calibration chains against stages driven alone
// ---------------------------------------------------------------------------
#include "calibrate/calibrate.hpp"
#include "calibrate/capacitance.hpp"
#include "calibrate/choice.hpp"
#include "calibrate/chain_run.hpp"
#include "calibrate/emulate.hpp"
#include "calibrate/net_shape.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <functional>
#include <map>
#include <optional>
#include <nlohmann/json.hpp>
#include <sched.h>
#include <sys/resource.h>
#include <chrono>
#include <fstream>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace dapath::calibrate {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// Waveforms and capacitance definitions tried, every pairing of the two.
// The first of each is the pair in force.
const std::vector<std::string> kWaveforms = {"straight ramp", "inv_1 fanout-of-4 net", "chains' own nets"};
const std::vector<std::string> kCapacitances = {"charge over swing", "delay-equivalent",
                                                "mean of delay- and slew-equivalent"};

json caps_json(const PinCaps& caps)
{
    json out = json::object();
    for (const auto& [pin, value] : caps)
        out[pin] = {value.rise, value.fall};
    return out;
}

PinCaps caps_from(const json& in, const std::string& where)
{
    PinCaps caps;
    for (const auto& [pin, value] : in.items()) {
        PinCapacitance capacitance;
        capacitance.rise = value.at(0);
        capacitance.fall = value.at(1);
        capacitance.where.file = where;
        caps[pin] = capacitance;
    }
    return caps;
}

struct Task {
    const Chain* chain = nullptr;  // none for the shapes of a whole corner
    std::string corner;
    std::string dir;
};

json waveform_json(const spice::Waveform& waveform) { return {{"times", waveform.times}, {"shares", waveform.shares}}; }

spice::Waveform waveform_from(const json& in)
{
    spice::Waveform waveform;
    waveform.times = in.at("times").get<std::vector<double>>();
    waveform.shares = in.at("shares").get<std::vector<double>>();
    return waveform;
}

struct Candidate {
    std::string waveform;
    std::string capacitance;
    std::string key() const { return waveform + " / " + capacitance; }
};

std::vector<Candidate> all_candidates()
{
    std::vector<Candidate> list;
    for (const auto& waveform : kWaveforms)
        for (const auto& capacitance : kCapacitances)
            list.push_back({waveform, capacitance});
    return list;
}

// Runs `work` for every task in a child process of its own, `jobs` at a
// time. A child writes TASK_DIR/result.json and exits 0 when it holds ok.
void run_children(const std::vector<Task>& tasks, int jobs, const std::string& what,
                  const std::function<json(const Task&)>& work)
{
    std::map<pid_t, size_t> running;
    size_t next = 0, done = 0;
    while (next < tasks.size() || !running.empty()) {
        while (int(running.size()) < jobs && next < tasks.size()) {
            const Task& task = tasks[next];
            fs::remove_all(task.dir);
            fs::create_directories(task.dir);
            pid_t pid = fork();
            if (pid < 0)
                throw Error("calibrate: cannot start a worker");
            if (pid == 0) {
                json result;
                try {
                    result = work(task);
                } catch (const std::exception& error) {
                    result = {{"ok", false}, {"failure", error.what()}};
                }
                result["corner"] = task.corner;
                result["chain"] = task.chain ? task.chain->name : "";
                try {
                    write_file(task.dir + "/result.json", result.dump(1));
                } catch (...) {
                    _exit(2);
                }
                _exit(result.value("ok", false) ? 0 : 1);
            }
            running[pid] = next++;
        }
        int status = 0;
        pid_t pid = waitpid(-1, &status, 0);
        if (pid > 0 && running.erase(pid))
            std::cerr << fmt::format("\rcalibrate: {} {} of {} done   ", what, ++done, tasks.size()) << std::flush;
    }
    std::cerr << "\n";
}

json result_of(const Task& task)
{
    try {
        return json::parse(read_file(task.dir + "/result.json"));
    } catch (const std::exception& error) {
        return {{"ok", false}, {"failure", std::string("no result: ") + error.what()}};
    }
}

json edge_json(const EmulatedEdge& edge)
{
    return {{"input_rises", edge.input_rises}, {"output_rises", edge.output_rises},
            {"input_slew", edge.input_slew},   {"load", edge.load},
            {"delay", edge.delay},             {"output_slew", edge.output_slew},
            {"chain_delay", edge.chain_delay}, {"chain_output_slew", edge.chain_output_slew},
            {"error_seconds", edge.error.seconds}, {"error_percent", edge.error.percent},
            {"over_allowance", edge.error.over_allowance}};
}

// Both candidate shapes and the equivalent capacitances of one corner, from
// every chain run whole
json run_shapes(const Task& task, const std::vector<Chain>& chains, const ChainCorner& corner,
                const std::string& library)
{
    std::vector<ChainResult> results;
    for (const auto& chain : chains) {
        std::string dir = task.dir + "/" + chain.name;
        std::string deck = prepare_chain_run(dir, chain);
        spice::Session session(dir, deck);
        results.push_back(run_chain(chain, corner, session));
    }
    Shapes shapes = chain_shapes(results, corner);

    std::vector<std::string> pins;
    for (const auto& result : results)
        for (const auto& pin : load_pins(result))
            if (std::find(pins.begin(), pins.end(), pin) == pins.end())
                pins.push_back(pin);
    PinCaps record = read_pin_caps(record_liberty(library, task.corner), corner.setup.conditions, pins);
    auto measured = equivalent_pins(pins, record, corner, task.dir + "/pins",
                                    [](const std::string& dir, const std::string& name) {
                                        return std::make_unique<spice::Session>(dir, name);
                                    });
    auto shape_json = [](const Shape& shape) {
        return json{{"waveform", waveform_json(shape.waveform)},
                    {"largest_difference", shape.largest_difference},
                    {"widest_edge", shape.widest_edge},
                    {"edges", shape.edges}};
    };
    return {{"ok", true},
            {"fanout_of_four", shape_json(shapes.fanout_of_four)},
            {"own_nets", shape_json(shapes.own_nets)},
            {"delay_equivalent", caps_json(equivalent_caps(measured, Definition::delay_equivalent))},
            {"delay_slew_mean", caps_json(equivalent_caps(measured, Definition::delay_slew_mean))}};
}

// One chain at one corner: whole, then alone under every candidate
json run_task(const Task& task, const ChainCorner& corner, const std::string& library,
              const std::vector<std::optional<spice::Waveform>>& waveforms, const std::vector<PinCaps>& equivalent)
{
    std::string deck = prepare_chain_run(task.dir + "/chain", *task.chain);
    ChainResult whole;
    {
        spice::Session session(task.dir + "/chain", deck);
        whole = run_chain(*task.chain, corner, session);
    }
    std::vector<PinCaps> caps = {
        read_pin_caps(record_liberty(library, task.corner), corner.setup.conditions, load_pins(whole))};
    caps.insert(caps.end(), equivalent.begin(), equivalent.end());

    json candidates = json::array();
    for (size_t waveform = 0; waveform < kWaveforms.size(); ++waveform)
        for (size_t capacitance = 0; capacitance < kCapacitances.size(); ++capacitance) {
            json entry = {{"waveform", kWaveforms[waveform]}, {"capacitance", kCapacitances[capacitance]}};
            try {
                if (waveform > 0 && (waveform >= waveforms.size() || !waveforms[waveform]))
                    throw Error("no shape was made at some corner");
                if (capacitance >= caps.size())
                    throw Error("no equivalent capacitance was measured at this corner");
                Emulation alone = emulate_chain(*task.chain, corner, whole, caps[capacitance],
                                                fmt::format("{}/alone_{}_{}", task.dir, waveform, capacitance),
                                                [](const std::string& dir, const std::string& name) {
                                                    return std::make_unique<spice::Session>(dir, name);
                                                },
                                                waveforms[waveform]);
                json stages = json::array();
                for (const auto& stage : alone.stages)
                    stages.push_back({{"cell", stage.cell}, {"input", stage.input}, {"output", stage.output},
                                      {"edges", {edge_json(stage.edges[0]), edge_json(stage.edges[1])}}});

                // path by source edge, from the stage edges that each source edge reaches
                double sums[2] = {0, 0};
                for (size_t stage = 0; stage < whole.stages.size(); ++stage)
                    for (int edge = 0; edge < 2; ++edge)
                        sums[whole.stages[stage].edges[edge].source_edge] += alone.stages.at(stage).edges[edge].delay;
                entry["ok"] = true;
                entry["stages"] = stages;
                entry["emulated_path_delay"] = {sums[0], sums[1]};
            } catch (const std::exception& error) {
                entry["ok"] = false;
                entry["failure"] = error.what();
            }
            candidates.push_back(entry);
        }
    return {{"ok", true},
            {"candidates", candidates},
            {"path_delay", {whole.path_delay[0], whole.path_delay[1]}}};
}

// transients sent to ngspice under a run folder, the capacitance searches
// apart
struct Transients {
    long searches = 0;
    long other = 0;
};

Transients count_transients(const std::string& folder)
{
    Transients count;
    for (const auto& entry : fs::recursive_directory_iterator(folder)) {
        if (!entry.is_regular_file() || entry.path().filename() != "session.ctl")
            continue;
        const bool search = entry.path().string().find("/pins/") != std::string::npos;
        std::ifstream in(entry.path());
        std::string line;
        while (std::getline(in, line))
            if (line.rfind("tran ", 0) == 0)
                ++(search ? count.searches : count.other);
    }
    return count;
}

double children_core_seconds()
{
    rusage usage{};
    if (getrusage(RUSAGE_CHILDREN, &usage) != 0)
        throw Error("calibrate: cannot read the workers' processor time");
    return double(usage.ru_utime.tv_sec) + 1e-6 * double(usage.ru_utime.tv_usec) + double(usage.ru_stime.tv_sec) +
           1e-6 * double(usage.ru_stime.tv_usec);
}

std::string stage_name(const json& stage)
{
    return fmt::format("{} {}->{}", stage.at("cell").get<std::string>(), stage.at("input").get<std::string>(),
                       stage.at("output").get<std::string>());
}

}  // namespace

int run(const Options& options)
{
    const Config& config = options.config;
    const auto started = std::chrono::steady_clock::now();
    std::vector<std::string> corners = options.corners.empty() ? config.corners : options.corners;
    if (options.jobs < 0)
        throw Error(fmt::format("calibrate: {} workers", options.jobs));
    if (options.record && corners != config.corners)
        throw Error("calibrate --record needs every corner of the configuration");
    spice::require_tool("ngspice");
    const int jobs = options.jobs > 0 ? options.jobs : usable_cores();

    std::vector<Chain> chains = read_chains(options.chains);
    auto pairing = characterise::read_pairing(config.build_dir + "/corners/pairing.csv");
    auto sections = spice::read_model_sections(kit::corner_models());
    std::map<std::string, ChainCorner> setups;
    for (const auto& corner : corners) {
        auto paired = pairing.find(corner);
        if (paired == pairing.end())
            throw Error("pairing has no corner " + corner);
        if (!paired->second.confirmed)
            throw Error("calibrate: pairing of " + corner + " is unconfirmed");
        auto section = sections.find(paired->second.section);
        if (section == sections.end())
            throw Error(kit::corner_models() + ": no section " + paired->second.section);
        setups.emplace(corner, chain_corner(corner, section->second, chains));
    }
    const std::string runs = config.build_dir + "/runs/calibrate/";
    fs::remove_all(runs);

    // shapes of each corner's nets
    std::vector<Task> shape_tasks;
    for (const auto& corner : corners)
        shape_tasks.push_back({nullptr, corner, runs + "shapes__" + corner});
    run_children(shape_tasks, jobs, "corner shapes",
                 [&](const Task& task) { return run_shapes(task, chains, setups.at(task.corner), options.library); });
    std::map<std::string, std::vector<std::optional<spice::Waveform>>> waveforms;
    std::map<std::string, std::vector<PinCaps>> equivalent;
    std::map<std::string, json> shapes;
    bool failed = false;
    const spice::Thresholds& thresholds = setups.at(corners.front()).setup.thresholds;
    for (const auto& corner : corners)
        if (!same_thresholds(setups.at(corner).setup.thresholds, thresholds))
            throw Error(fmt::format("calibrate: {} and {} differ in thresholds, so one waveform cannot serve both",
                                    corners.front(), corner));
    std::vector<spice::Waveform> corner_shapes[2];
    for (const auto& task : shape_tasks) {
        json result = result_of(task);
        shapes[task.corner] = result;
        if (!result.value("ok", false)) {
            failed = true;
            std::cerr << fmt::format("calibrate: shapes at {} failed: {}\n", task.corner,
                                     result.value("failure", std::string("unknown")));
            continue;
        }
        corner_shapes[0].push_back(waveform_from(result.at("fanout_of_four").at("waveform")));
        corner_shapes[1].push_back(waveform_from(result.at("own_nets").at("waveform")));
        std::string where = fmt::format("{} at {}", task.dir, task.corner);
        equivalent[task.corner] = {caps_from(result.at("delay_equivalent"), "delay-equivalent, " + where),
                                   caps_from(result.at("delay_slew_mean"), "delay and slew mean, " + where)};
    }

    // One list of each shape serves every corner, the list a choice would
    // write. A corner without shapes leaves both shaped waveforms unjudged.
    std::vector<std::optional<spice::Waveform>> judged = {std::nullopt};
    std::vector<std::map<std::string, double>> corner_difference(2);
    if (!failed) {
        for (int kind = 0; kind < 2; ++kind) {
            spice::Waveform mean = spice::average_all(corner_shapes[kind], thresholds);
            for (size_t index = 0; index < corners.size(); ++index)
                corner_difference[kind][corners[index]] = spice::largest_difference(corner_shapes[kind][index], mean);
            judged.push_back(mean);
        }
    }
    for (const auto& corner : corners)
        waveforms[corner] = judged;

    // every chain alone under every candidate
    std::vector<Task> tasks;
    for (const auto& corner : corners)
        for (const auto& chain : chains)
            tasks.push_back({&chain, corner, runs + chain.name + "__" + corner});
    run_children(tasks, jobs, "chain runs", [&](const Task& task) {
        return run_task(task, setups.at(task.corner), options.library, waveforms.at(task.corner),
                        equivalent[task.corner]);
    });

    // figures a candidate and corner
    struct Figures {
        std::vector<double> ratios, percents, paths;
        std::pair<double, std::string> worst{-1.0, ""};
        std::vector<std::string> misses;  // table rows of stage edges past their allowance
        bool failed = false;
    };
    std::map<std::pair<std::string, std::string>, Figures> figures;  // (candidate, corner)
    json results = json::array();
    std::string csv = "# run " + run_name() + "\ncandidate,corner,chain,stage,cell,input,output,input_edge,"
                      "input_slew_ps,load_fF,chain_ps,alone_ps,error_ps,error_pct,over_allowance\n";
    for (const auto& task : tasks) {
        json result = result_of(task);
        results.push_back(result);
        if (!result.value("ok", false)) {
            failed = true;
            std::cerr << fmt::format("calibrate: {} at {} failed: {}\n", task.chain->name, task.corner,
                                     result.value("failure", std::string("unknown")));
            for (const auto& candidate : all_candidates())
                figures[{candidate.key(), task.corner}].failed = true;
            continue;
        }
        for (const auto& entry : result.at("candidates")) {
            const std::string candidate =
                Candidate{entry.at("waveform"), entry.at("capacitance")}.key();
            Figures& figure = figures[{candidate, task.corner}];
            if (!entry.at("ok").get<bool>()) {
                figure.failed = true;
                std::cerr << fmt::format("calibrate: {} at {} with {} failed: {}\n", task.chain->name, task.corner,
                                         candidate, entry.at("failure").get<std::string>());
                continue;
            }
            int number = 0;
            for (const auto& stage : entry.at("stages")) {
                ++number;
                for (const auto& edge : stage.at("edges")) {
                    double ratio = edge.at("over_allowance"), percent = edge.at("error_percent");
                    figure.ratios.push_back(ratio);
                    figure.percents.push_back(std::fabs(percent));
                    if (ratio > 1.0)
                        figure.misses.push_back(fmt::format(
                            "| {} | {} | {} | {} | {} | {:.1f} | {:.1f} | {:+.2f} | {:.2f} |", task.corner,
                            task.chain->name, number, stage_name(stage),
                            edge.at("input_rises").get<bool>() ? "rise" : "fall",
                            edge.at("input_slew").get<double>() * 1e12, edge.at("load").get<double>() * 1e15,
                            percent, ratio));
                    if (ratio > figure.worst.first)
                        figure.worst = {ratio, fmt::format("{} stage {} {} input {} ({:+.2f}%)", task.chain->name,
                                                           number, stage_name(stage),
                                                           edge.at("input_rises").get<bool>() ? "rising" : "falling",
                                                           percent)};
                    csv += fmt::format("{},{},{},{},{},{},{},{},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f},{:.3f},{:.4f}\n",
                                       candidate, task.corner, task.chain->name, number,
                                       stage.at("cell").get<std::string>(), stage.at("input").get<std::string>(),
                                       stage.at("output").get<std::string>(),
                                       edge.at("input_rises").get<bool>() ? "rise" : "fall",
                                       edge.at("input_slew").get<double>() * 1e12,
                                       edge.at("load").get<double>() * 1e15,
                                       edge.at("chain_delay").get<double>() * 1e12,
                                       edge.at("delay").get<double>() * 1e12,
                                       edge.at("error_seconds").get<double>() * 1e12, percent, ratio);
                }
            }
            for (int source = 0; source < 2; ++source) {
                double whole = result.at("path_delay").at(source);
                double emulated = entry.at("emulated_path_delay").at(source);
                figure.paths.push_back(100.0 * (emulated - whole) / std::fabs(whole));
            }
        }
    }

    const std::string out = config.build_dir + "/calibrate";
    write_file(out + "/stages.csv", csv);
    write_file(out + "/results.json",
               json({{"run", run_name()}, {"shapes", shapes}, {"chains", results}}).dump(1));

    // ranking: worst stage over allowance over every corner, path error second
    std::vector<CandidateFigures> summed;
    for (const auto& candidate : all_candidates()) {
        CandidateFigures summary{candidate.waveform, candidate.capacitance};
        for (const auto& corner : corners) {
            auto found = figures.find({candidate.key(), corner});
            if (found == figures.end() || found->second.failed || found->second.ratios.empty()) {
                summary.failed = true;
                break;
            }
            summary.worst = std::max(summary.worst, found->second.worst.first);
            for (double path : found->second.paths)
                summary.path = std::max(summary.path, std::fabs(path));
        }
        summed.push_back(summary);
    }
    const Ranking ranking = rank_candidates(summed);
    if (!ranking.failed.empty())
        failed = true;

    // report
    auto median = [](std::vector<double> values) {
        std::sort(values.begin(), values.end());
        size_t n = values.size();
        return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
    };
    std::string report = "# Calibration\n\n";
    report += fmt::format("Generated by `dapath calibrate` in run `{}` from the chains of `{}` and the pin "
                          "capacitance of the library of record under `{}`. Do not edit.\n\n",
                          run_name(), options.chains, options.library);
    report += "Each stage of each chain is simulated whole in ngspice and again alone, driven by its propagated "
              "slew with the candidate waveform into the lumped load that OpenSTA would see, the wire plus the "
              "candidate's pin capacitance: charge over swing from the library of record, or the capacitor that "
              "gives the same delay, or the mean of that and the capacitor that gives the same output slew, "
              "behind an sg13g2_inv_1 driver at 0.0966 ns. A stage error is the stage alone less the "
              "stage in the chain, and its ratio is taken over the larger of 10% of the chain delay and 2 ps. The "
              "path error compares the sum of the stages alone with the whole chain, for both source edges. "
              "The shaped waveforms are made at each corner from that corner's chains, and every corner is "
              "judged with their mean over the corners.\n\n";
    report += "## 1 Candidates by corner\n\n";
    report += "The table below gives every candidate at every corner.\n\n";
    report += "| waveform | capacitance | corner | stage edges | worst stage / allowance | median stage error % | "
              "worst stage | path error % |\n|---|---|---|---:|---:|---:|---|---|\n";
    for (const auto& candidate : all_candidates())
        for (const auto& corner : corners) {
            auto found = figures.find({candidate.key(), corner});
            if (found == figures.end() || found->second.failed || found->second.ratios.empty()) {
                report += fmt::format("| {} | {} | {} | 0 | failed | | | |\n", candidate.waveform,
                                      candidate.capacitance, corner);
                continue;
            }
            const Figures& figure = found->second;
            auto [low, high] = std::minmax_element(figure.paths.begin(), figure.paths.end());
            report += fmt::format("| {} | {} | {} | {} | {:.2f} | {:.2f} | {} | {:+.2f} to {:+.2f} |\n",
                                  candidate.waveform, candidate.capacitance, corner, figure.ratios.size(), figure.worst.first,
                                  median(figure.percents), figure.worst.second, *low, *high);
        }
    report += "\n## 2 Ranking\n\n";
    report += "Candidates are ranked by their worst stage error over its allowance at any corner, and then by "
              "their largest path error. A candidate with a failed run is listed and never ranked.\n\n";
    report += "| rank | waveform | capacitance | worst stage / allowance | largest path error % |\n"
              "|---:|---|---|---:|---:|\n";
    for (size_t k = 0; k < ranking.ranked.size(); ++k)
        report += fmt::format("| {} | {} | {} | {:.2f} | {:.2f} |\n", k + 1, ranking.ranked[k].waveform,
                              ranking.ranked[k].capacitance, ranking.ranked[k].worst, ranking.ranked[k].path);
    for (const auto& candidate : ranking.failed)
        report += fmt::format("| failed | {} | {} | | |\n", candidate.waveform, candidate.capacitance);
    report += "\n## 3 Shapes\n\n";
    report += "Each shape is the running maximum of the nets' averaged edges, in units of the 20 to 80% time from "
              "the 50% point. The largest difference is that of any contributing edge from the average.\n\n";
    report += "| corner | shape | edges | largest difference | widest edge | corner from the mean |\n"
              "|---|---|---:|---:|---|---:|\n";
    for (const auto& corner : corners) {
        const json& result = shapes.at(corner);
        if (!result.value("ok", false)) {
            report += fmt::format("| {} | both | 0 | failed | | |\n", corner);
            continue;
        }
        for (int kind = 0; kind < 2; ++kind) {
            const json& shape = result.at(kind == 0 ? "fanout_of_four" : "own_nets");
            auto difference = corner_difference[kind].find(corner);
            report += fmt::format("| {} | {} | {} | {:.3f} | {} | {} |\n", corner, kWaveforms[kind + 1],
                                  shape.at("edges").get<int>(), shape.at("largest_difference").get<double>(),
                                  shape.at("widest_edge").get<std::string>(),
                                  difference == corner_difference[kind].end()
                                      ? std::string("not made")
                                      : fmt::format("{:.3f}", difference->second));
        }
    }
    report += "\nEvery corner is judged with the mean of the six corners' shapes, which is the list that a choice "
              "of that shape writes.\n";

    // choice
    report += "\n## 4 Choice\n\n";
    std::optional<spice::InputModel> chosen;
    if (failed || ranking.ranked.empty()) {
        report += "No choice is made, because a candidate or a corner failed.\n";
    } else {
        const CandidateFigures& best = ranking.ranked.front();
        const size_t waveform = size_t(std::find(kWaveforms.begin(), kWaveforms.end(), best.waveform) -
                                       kWaveforms.begin());
        const size_t capacitance = size_t(std::find(kCapacitances.begin(), kCapacitances.end(), best.capacitance) -
                                          kCapacitances.begin());
        spice::InputModel model;
        model.waveform = waveform == 0 ? spice::straight_ramp(thresholds) : *judged.at(waveform);
        model.capacitance = spice::Capacitance(capacitance);
        model.run = run_name();
        chosen = model;
        if (options.record)
            report += fmt::format("The pair ranked first is the {} with {} pin capacitance, recorded as `{}` with "
                                  "its signoff include `{}`.", best.waveform, best.capacitance, options.model,
                                  options.include);
        else
            report += fmt::format("The pair ranked first is the {} with {} pin capacitance, written to "
                                  "`{}/input_model.toml` with its signoff include and not recorded.",
                                  best.waveform, best.capacitance, out);
        if (waveform == 0 && capacitance == 0)
            report += " It is the pair in force, so the deck engine is unchanged: its decks drive a two-point "
                      "ramp, which is the written straight line.";
        report += "\n\n";

        const std::string key = Candidate{best.waveform, best.capacitance}.key();
        std::vector<std::string> rows;
        for (const auto& corner : corners) {
            const auto& misses = figures.at({key, corner}).misses;
            rows.insert(rows.end(), misses.begin(), misses.end());
        }
        if (rows.empty()) {
            report += "Every stage of the chosen pair is within its allowance at every corner.\n";
        } else {
            report += fmt::format("The chosen pair misses the allowance on the {} stage edges below.\n\n",
                                  rows.size());
            report += "| corner | chain | stage | arc | input edge | input slew ps | load fF | error % | "
                      "over allowance |\n|---|---|---:|---|---|---:|---:|---:|---:|\n";
            for (const auto& row : rows)
                report += row + "\n";
        }
    }
    // budget
    const Transients transients = count_transients(runs);
    report += "\n## 5 Budget\n\n";
    report += fmt::format("The run took {:.0f} s on {} workers and {:.0f} core-seconds of its workers and their "
                          "ngspice processes. Its transients are counted from the commands sent to ngspice.\n\n",
                          std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count(), jobs,
                          children_core_seconds());
    report += "| part | transients |\n|---|---:|\n";
    report += fmt::format("| chains whole and stages alone | {} |\n", transients.other);
    report += fmt::format("| delay- and slew-equivalent capacitance searches | {} |\n", transients.searches);
    report += fmt::format("| all | {} |\n", transients.other + transients.searches);

    write_file(out + "/report.md", report);
    std::cerr << report;

    // the choice beside the run, and with --record in place
    if (chosen) {
        spice::write_input_model(out + "/input_model.toml", *chosen, thresholds);
        write_file(out + "/signoff_input_model.toml", spice::signoff_include(*chosen, options.model, thresholds));
    }
    if (options.record) {
        if (!chosen)
            throw Error("calibrate --record: the run is incomplete, so nothing is recorded");
        replace_file(out + "/input_model.toml", options.model);
        replace_file(out + "/signoff_input_model.toml", options.include);
        std::cerr << fmt::format("calibrate: recorded {} and {}\n", options.model, options.include);
    }
    return failed ? 1 : 0;
}

}  // namespace dapath::calibrate
