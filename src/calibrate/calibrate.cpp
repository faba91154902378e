// ---------------------------------------------------------------------------
// calibrate.cpp  calibration chains against stages driven alone
// ---------------------------------------------------------------------------
#include "calibrate/calibrate.hpp"
#include "calibrate/chain.hpp"
#include "calibrate/emulate.hpp"
#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/kit.hpp"
#include "spice/models.hpp"
#include "spice/session.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <iostream>
#include <map>
#include <nlohmann/json.hpp>
#include <sched.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace dapath::calibrate {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// the pair whose tables the library of record holds today
constexpr const char* kCandidate = "straight ramp, charge over swing";

struct Task {
    const Chain* chain = nullptr;
    std::string corner;
    std::string dir;
};

int usable_cores()
{
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0)
        return std::max(1, CPU_COUNT(&set));
    return int(std::max(1u, std::thread::hardware_concurrency()));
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

// One chain at one corner, in a child process of its own
json run_task(const Task& task, const ChainCorner& corner, const std::string& library)
{
    std::string deck = prepare_chain_run(task.dir + "/chain", *task.chain);
    ChainResult whole;
    {
        spice::Session session(task.dir + "/chain", deck);
        whole = run_chain(*task.chain, corner, session);
    }
    PinCaps pins = read_pin_caps(record_liberty(library, task.corner), corner.setup.conditions, load_pins(whole));
    Emulation alone = emulate_chain(*task.chain, corner, whole, pins, task.dir + "/alone",
                                    [](const std::string& dir, const std::string& name) {
                                        return std::make_unique<spice::Session>(dir, name);
                                    });

    json stages = json::array();
    double sums[2] = {0, 0};
    for (const auto& stage : alone.stages) {
        stages.push_back({{"cell", stage.cell}, {"input", stage.input}, {"output", stage.output},
                          {"edges", {edge_json(stage.edges[0]), edge_json(stage.edges[1])}}});
    }

    // path by source edge, from the stage edges that each source edge reaches
    for (size_t stage = 0; stage < whole.stages.size(); ++stage)
        for (int edge = 0; edge < 2; ++edge)
            sums[whole.stages[stage].edges[edge].source_edge] += alone.stages.at(stage).edges[edge].delay;
    return {{"chain", task.chain->name},
            {"corner", task.corner},
            {"ok", true},
            {"stages", stages},
            {"path_delay", {whole.path_delay[0], whole.path_delay[1]}},
            {"emulated_path_delay", {sums[0], sums[1]}}};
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
    std::vector<std::string> corners = options.corners.empty() ? config.corners : options.corners;
    if (options.jobs < 0)
        throw Error(fmt::format("calibrate: {} workers", options.jobs));
    spice::require_tool("ngspice");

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

    // one worker a chain and corner
    std::vector<Task> tasks;
    for (const auto& corner : corners)
        for (const auto& chain : chains)
            tasks.push_back({&chain, corner, config.build_dir + "/runs/calibrate/" + chain.name + "__" + corner});
    const int jobs = options.jobs > 0 ? options.jobs : usable_cores();
    std::map<pid_t, size_t> running;
    size_t next = 0;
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
                    result = run_task(task, setups.at(task.corner), options.library);
                } catch (const std::exception& error) {
                    result = {{"chain", task.chain->name}, {"corner", task.corner}, {"ok", false},
                              {"failure", error.what()}};
                }
                try {
                    write_file(task.dir + "/result.json", result.dump(1));
                } catch (...) {
                    _exit(2);
                }
                _exit(result.at("ok").get<bool>() ? 0 : 1);
            }
            running[pid] = next++;
        }
        int status = 0;
        pid_t pid = waitpid(-1, &status, 0);
        if (pid > 0) {
            running.erase(pid);
            std::cerr << fmt::format("\rcalibrate: {} of {} chain runs done   ", tasks.size() - running.size() -
                                                                                   (tasks.size() - next),
                                     tasks.size())
                      << std::flush;
        }
    }
    std::cerr << "\n";

    // results, worst stage a corner
    json results = json::array();
    std::string csv = "# run " + run_name() + "\ncorner,chain,stage,cell,input,output,input_edge,input_slew_ps,"
                      "load_fF,chain_ps,alone_ps,error_ps,error_pct,over_allowance\n";
    std::map<std::string, std::vector<double>> ratios, percents;
    std::map<std::string, std::pair<double, std::string>> worst;
    std::map<std::string, double> worst_path;
    bool failed = false;
    for (const auto& task : tasks) {
        json result;
        try {
            result = json::parse(read_file(task.dir + "/result.json"));
        } catch (const std::exception& error) {
            result = {{"chain", task.chain->name}, {"corner", task.corner}, {"ok", false},
                      {"failure", std::string("no result: ") + error.what()}};
        }
        results.push_back(result);
        if (!result.at("ok").get<bool>()) {
            failed = true;
            std::cerr << fmt::format("calibrate: {} at {} failed: {}\n", task.chain->name, task.corner,
                                     result.at("failure").get<std::string>());
            continue;
        }
        int number = 0;
        for (const auto& stage : result.at("stages")) {
            ++number;
            for (const auto& edge : stage.at("edges")) {
                double ratio = edge.at("over_allowance"), percent = edge.at("error_percent");
                ratios[task.corner].push_back(ratio);
                percents[task.corner].push_back(std::fabs(percent));
                std::string where = fmt::format("{} stage {} {} input {}", task.chain->name, number, stage_name(stage),
                                                edge.at("input_rises").get<bool>() ? "rising" : "falling");
                if (!worst.count(task.corner) || ratio > worst[task.corner].first)
                    worst[task.corner] = {ratio, where + fmt::format(" ({:+.2f}%)", percent)};
                csv += fmt::format("{},{},{},{},{},{},{},{:.4f},{:.4f},{:.4f},{:.4f},{:.4f},{:.3f},{:.4f}\n",
                                   task.corner, task.chain->name, number, stage.at("cell").get<std::string>(),
                                   stage.at("input").get<std::string>(), stage.at("output").get<std::string>(),
                                   edge.at("input_rises").get<bool>() ? "rise" : "fall",
                                   edge.at("input_slew").get<double>() * 1e12, edge.at("load").get<double>() * 1e15,
                                   edge.at("chain_delay").get<double>() * 1e12, edge.at("delay").get<double>() * 1e12,
                                   edge.at("error_seconds").get<double>() * 1e12, percent, ratio);
            }
        }
        for (int source = 0; source < 2; ++source) {
            double whole = result.at("path_delay").at(source), emulated = result.at("emulated_path_delay").at(source);
            double error = 100.0 * std::fabs(emulated - whole) / std::fabs(whole);
            worst_path[task.corner] = std::max(worst_path[task.corner], error);
        }
    }

    const std::string out = config.build_dir + "/calibrate";
    write_file(out + "/stages.csv", csv);
    write_file(out + "/results.json", json({{"run", run_name()}, {"candidate", kCandidate}, {"chains", results}}).dump(1));

    // report
    std::string report;
    report += "# Calibration\n\n";
    report += fmt::format("Generated by `dapath calibrate` in run `{}` from the chains of `{}` and the pin "
                          "capacitance of the library of record under `{}`. Do not edit.\n\n",
                          run_name(), options.chains, options.library);
    report += fmt::format("Each stage of each chain is simulated whole in ngspice and again alone, driven by its "
                          "propagated slew into the lumped load that OpenSTA would see, for the candidate pair "
                          "{}. A stage error is the stage alone less the stage in the chain, and its ratio is "
                          "taken over the larger of 10% of the chain delay and 2 ps. The path error compares the "
                          "sum of the stages alone with the whole chain, over both source edges.\n\n",
                          kCandidate);
    report += "| corner | candidate | stage edges | worst stage / allowance | median stage error % | "
              "worst stage | worst path error % |\n|---|---|---:|---:|---:|---|---:|\n";
    for (const auto& corner : corners) {
        if (!ratios.count(corner)) {
            report += fmt::format("| {} | {} | 0 | failed | | | |\n", corner, kCandidate);
            continue;
        }
        std::vector<double> sorted = percents.at(corner);
        std::sort(sorted.begin(), sorted.end());
        double median = sorted.size() % 2 ? sorted[sorted.size() / 2]
                                          : 0.5 * (sorted[sorted.size() / 2 - 1] + sorted[sorted.size() / 2]);
        report += fmt::format("| {} | {} | {} | {:.2f} | {:.2f} | {} | {:.2f} |\n", corner, kCandidate,
                              ratios.at(corner).size(), worst.at(corner).first, median, worst.at(corner).second,
                              worst_path.at(corner));
    }
    report += "\nThe other candidates of plan section 4.6 (normalised shapes of an sg13g2_inv_1 fanout-of-4 "
              "chain and of the chains' own nets, and the delay-equivalent and mean capacitances) are not "
              "measured yet and stand on `signoff/pending`.\n";
    write_file(out + "/report.md", report);
    std::cerr << report;
    return failed ? 1 : 0;
}

}  // namespace dapath::calibrate
