// ---------------------------------------------------------------------------
// main.cpp  dapath command line
// ---------------------------------------------------------------------------
#include "calibrate/calibrate.hpp"
#include "characterise/characterise.hpp"
#include "characterise/shard.hpp"
#include "common/config.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "corners/pairing.hpp"
#include "correlate/column_d.hpp"
#include "paths/paths.hpp"
#include "place/place.hpp"
#include "record/record.hpp"

#include <CLI/CLI.hpp>
#include <filesystem>
#include <iostream>
#include <optional>

namespace {

struct Common {
    std::string config = "dapath.toml";
    std::optional<std::string> jobs_given;
    std::optional<std::string> corners_given;

    // checked against the configuration
    std::vector<std::string> corners;
    int jobs = 0;
};

void add_common(CLI::App* command, Common& common)
{
    command->add_option("--config", common.config, "configuration file")->capture_default_str();
    command->add_option("-j", common.jobs_given, "workers, at least 1 (default: one a core)");
    command->add_option("--corners", common.corners_given, "comma-separated corner names");
}

int corners_step(const dapath::Config& config, const Common& common)
{
    dapath::corners::Options options;
    options.out_dir = config.build_dir + "/corners";
    options.run_dir = config.build_dir + "/runs/corners";
    options.corners = common.corners;
    return dapath::corners::run(options);
}

int characterise_step(const dapath::Config& config, const Common& common, bool sample,
                      const std::string& jobs_file, bool collect)
{
    dapath::characterise::Options options;
    options.config = config;
    options.corners = common.corners;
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

    auto* calibrate = app.add_subcommand("calibrate", "calibration chains against their stages driven alone");
    add_common(calibrate, common);
    bool record_choice = false;
    calibrate->add_flag("--record", record_choice, "write the choice to lib/input_model.toml and its signoff include");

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

    auto* place = app.add_subcommand("place", "map, place and time the path design with the written library");
    add_common(place, common);
    dapath::place::Options place_options;
    place->add_option("--library", place_options.library, "folder of the corner libraries")->capture_default_str();
    place->add_option("--design", place_options.design, "Verilog of the path design")->capture_default_str();
    place->add_option("--sdc", place_options.sdc, "constraints of the path design")->capture_default_str();
    place->add_option("--top", place_options.top, "top module")->capture_default_str();
    place->add_option("--net", place_options.net, "net of the SPEF second calculation")->capture_default_str();

    auto* paths = app.add_subcommand("paths", "choose the placed paths and time each in a transistor-level deck");
    add_common(paths, common);
    dapath::paths::Options paths_options;
    paths->add_option("--library", paths_options.library, "folder of the corner libraries")->capture_default_str();
    paths->add_option("--sdc", paths_options.sdc, "constraints of the path design")->capture_default_str();
    paths->add_option("--top", paths_options.top, "top module")->capture_default_str();
    paths->add_option("--through", paths_options.through, "only the listed paths through this cell");

    auto* correlate = app.add_subcommand("correlate", "column D: each listed path alone in OpenSTA against its deck");
    add_common(correlate, common);
    dapath::correlate::Options correlate_options;
    correlate->add_option("--library", correlate_options.library, "folder of the corner libraries")
        ->capture_default_str();
    correlate->add_option("--sdc", correlate_options.sdc, "constraints of the path design")->capture_default_str();
    correlate->add_option("--top", correlate_options.top, "top module")->capture_default_str();
    correlate->add_option("--through", correlate_options.through,
                          "judge the narrowed set of dapath paths --through this cell");
    correlate->add_option("--stage", correlate_options.stage,
                          "a stage that must lie within 0.8 of its allowance: \"PATH INSTANCE INPUT EDGE OUTPUT EDGE\"");

    std::vector<CLI::App*> later;
    for (const char* name : {"wireloads"}) {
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
        common.corners = dapath::select_corners(config, common.corners_given);
        common.jobs = dapath::select_jobs(common.jobs_given);

        if (corners->parsed())
            return corners_step(config, common);
        if (calibrate->parsed()) {
            dapath::calibrate::Options options;
            options.config = config;
            options.corners = common.corners;
            options.jobs = common.jobs;
            options.record = record_choice;
            return dapath::calibrate::run(options);
        }
        if (characterise->parsed())
            return characterise_step(config, common, sample, jobs_file, collect);
        if (place->parsed()) {
            place_options.config = config;
            place_options.corners = common.corners;
            place_options.corners_given = common.corners_given.has_value();
            return dapath::place::run(place_options);
        }
        if (correlate->parsed()) {
            correlate_options.config = config;
            correlate_options.corners = common.corners;
            return dapath::correlate::run(correlate_options);
        }
        if (paths->parsed()) {
            paths_options.config = config;
            paths_options.corners = common.corners;
            paths_options.workers = common.jobs;
            return dapath::paths::run(paths_options);
        }
        if (run->parsed()) {
            dapath::record::Sources record_sources;
            record_sources.built = config.build_dir + "/lib";
            if (record) {
                if (sample)
                    throw dapath::Error("--record needs the whole library, not the sample");
                dapath::record::check_plan(record_sources, config.cells, common.corners);
            }

            std::cerr << "run " << dapath::run_name() << "\n";
            int status = corners_step(config, common);
            if (status != 0) {
                std::cerr << "dapath run: pairing unconfirmed, stopping\n";
                return status;
            }
            status = characterise_step(config, common, sample, "", false);
            if (status != 0 && !(record && status == 1))
                return status;
            if (record) {
                auto files = dapath::record::record_library(record_sources);
                std::cerr << "dapath run: " << files.size() << " files of run " << dapath::run_name()
                          << " swapped into lib/ as the library of record\n";
            }
            if (status != 0)
                return status;

            // placement and path decks on the library of record
            place_options.config = config;
            place_options.corners = common.corners;
            status = dapath::place::run(place_options);
            if (status != 0)
                return status;
            paths_options.config = config;
            paths_options.corners = common.corners;
            paths_options.workers = common.jobs;
            status = dapath::paths::run(paths_options);
            if (status != 0)
                return status;

            // column D on the same paths
            correlate_options.config = config;
            correlate_options.corners = common.corners;
            status = dapath::correlate::run(correlate_options);
            std::cerr << "dapath run: wireloads is not built yet\n";
            return status;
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
