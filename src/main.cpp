// ---------------------------------------------------------------------------
// main.cpp  dapath command line
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "characterise/shard.hpp"
#include "common/config.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "corners/pairing.hpp"

#include <CLI/CLI.hpp>
#include <filesystem>
#include <iostream>
#include <sstream>

namespace {

std::vector<std::string> split_list(const std::string& text)
{
    std::vector<std::string> items;
    std::stringstream stream(text);
    std::string item;
    while (std::getline(stream, item, ','))
        if (!item.empty())
            items.push_back(item);
    return items;
}

struct Common {
    std::string config = "dapath.toml";
    int jobs = 0;
    std::string corners;
};

void add_common(CLI::App* command, Common& common)
{
    command->add_option("--config", common.config, "configuration file")->capture_default_str();
    command->add_option("-j", common.jobs, "workers (default: one a core)");
    command->add_option("--corners", common.corners, "comma-separated corner names");
}

int corners_step(const dapath::Config& config, const Common& common)
{
    dapath::corners::Options options;
    options.out_dir = config.build_dir + "/corners";
    options.run_dir = config.build_dir + "/runs/corners";
    options.corners = common.corners.empty() ? config.corners : split_list(common.corners);
    return dapath::corners::run(options);
}

int characterise_step(const dapath::Config& config, const Common& common, bool sample,
                      const std::string& jobs_file, bool collect)
{
    dapath::characterise::Options options;
    options.config = config;
    options.corners = split_list(common.corners);
    options.sample = sample;
    options.jobs = common.jobs;
    options.jobs_file = jobs_file;
    options.collect = collect;
    return dapath::characterise::run(options);
}

}  // namespace

int main(int argc, char** argv)
{
    CLI::App app{"dapath: OpenSTA against ngspice on IHP SG13G2 paths"};
    app.require_subcommand(1);

    Common common;
    bool sample = false, collect = false, record = false;
    std::string jobs_file, shard_dir;

    auto* corners = app.add_subcommand("corners", "pair Liberty corners with model sections and confirm by IDSAT");
    add_common(corners, common);

    auto* characterise = app.add_subcommand("characterise", "characterise cells and write the Liberty");
    add_common(characterise, common);
    characterise->add_flag("--sample", sample, "the CI sample of dapath.toml");
    characterise->add_option("--jobs-file", jobs_file, "write one shard command a line and stop");
    characterise->add_flag("--collect", collect, "read the run folders a jobs file left");

    auto* run = app.add_subcommand("run", "every built step in order");
    add_common(run, common);
    run->add_flag("--sample", sample, "the CI sample of dapath.toml");
    run->add_flag("--record", record, "copy a complete library to lib/ as the library of record");

    auto* shard = app.add_subcommand("shard", "run one shard folder (a worker)");
    shard->add_option("folder", shard_dir, "run folder holding shard.json")->required();

    std::vector<CLI::App*> later;
    for (const char* name : {"place", "paths", "wireloads", "correlate"}) {
        auto* command = app.add_subcommand(name, "not built yet (signoff/pending)");
        add_common(command, common);
        later.push_back(command);
    }

    CLI11_PARSE(app, argc, argv);

    try {
        if (shard->parsed())
            return dapath::characterise::run_shard(shard_dir);
        for (auto* command : later)
            if (command->parsed()) {
                std::cerr << "dapath " << command->get_name() << ": not built yet; see signoff/pending\n";
                return 3;
            }

        dapath::Config config = dapath::read_config(common.config);
        if (corners->parsed())
            return corners_step(config, common);
        if (characterise->parsed())
            return characterise_step(config, common, sample, jobs_file, collect);
        if (run->parsed()) {
            std::cerr << "run " << dapath::run_name() << "\n";
            int status = corners_step(config, common);
            if (status != 0) {
                std::cerr << "dapath run: pairing unconfirmed, stopping\n";
                return status;
            }
            status = characterise_step(config, common, sample, "", false);
            if (status != 0)
                return status;
            if (record) {
                if (sample)
                    throw dapath::Error("--record needs the whole library, not the sample");
                std::filesystem::remove_all("lib");
                std::filesystem::copy(config.build_dir + "/lib", "lib", std::filesystem::copy_options::recursive);
                std::filesystem::remove("lib/summary.json");
                std::filesystem::remove("lib/left_out.txt");
                std::cerr << "dapath run: library of record copied to lib/\n";
            }
            std::cerr << "dapath run: place, paths, wireloads and correlate are not built yet\n";
            return 0;
        }
    } catch (const dapath::Error& error) {
        std::cerr << "dapath: " << error.what() << "\n";
        return 2;
    } catch (const std::exception& error) {
        std::cerr << "dapath: " << error.what() << "\n";
        return 2;
    }
    return 0;
}
