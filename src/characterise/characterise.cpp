// ---------------------------------------------------------------------------
// characterise.cpp  shards, workers and the written library
// ---------------------------------------------------------------------------
#include "characterise/characterise.hpp"
#include "characterise/constraint.hpp"
#include "characterise/flop_runs.hpp"
#include "characterise/function.hpp"
#include "characterise/table.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"
#include "common/kit.hpp"
#include "lef/cells.hpp"
#include "liberty/library.hpp"
#include "liberty/writer.hpp"
#include "spice/models.hpp"
#include "spice/netlist.hpp"
#include "spice/session.hpp"
#include "spice/waveform.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <csignal>
#include <fcntl.h>
#include <filesystem>
#include <fmt/format.h>
#include <fstream>
#include <iostream>
#include <map>
#include <optional>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <sched.h>
#include <sys/wait.h>
#include <thread>
#include <unistd.h>

namespace dapath::characterise {

using nlohmann::json;
namespace fs = std::filesystem;

// ---------------------------------------------------------------------------
// pairing
// ---------------------------------------------------------------------------

std::map<std::string, Pairing> read_pairing(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(path + ": cannot read; run `dapath corners` first");
    std::map<std::string, Pairing> pairing;
    std::vector<std::string> columns;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        if (line.empty() || line[0] == '#')
            continue;
        std::vector<std::string> fields;
        std::stringstream stream(line);
        std::string field;
        while (std::getline(stream, field, ','))
            fields.push_back(field);
        if (columns.empty()) {
            columns = fields;
            continue;
        }
        auto column = [&](const std::string& name) -> std::string {
            auto found = std::find(columns.begin(), columns.end(), name);
            if (found == columns.end())
                throw Error(fmt::format("{}:{}: no column {}", path, number, name));
            size_t at = size_t(found - columns.begin());
            if (at >= fields.size())
                throw Error(fmt::format("{}:{}: short line", path, number));
            return fields[at];
        };
        pairing[column("corner")] = {column("section"), column("verdict").rfind("confirmed", 0) == 0};
    }
    if (pairing.empty())
        throw Error(path + ": no corners");
    return pairing;
}

// ---------------------------------------------------------------------------
// corner set-up
// ---------------------------------------------------------------------------

static double threshold(const liberty::Header& header, const std::string& name)
{
    auto found = header.thresholds.find(name);
    if (found == header.thresholds.end())
        throw Error(header.file.value + ": no " + name);
    return found->second.value;
}

Thresholds thresholds_of(const liberty::Header& header)
{
    Thresholds t;
    t.input_rise = threshold(header, "input_threshold_pct_rise") / 100;
    t.input_fall = threshold(header, "input_threshold_pct_fall") / 100;
    t.output_rise = threshold(header, "output_threshold_pct_rise") / 100;
    t.output_fall = threshold(header, "output_threshold_pct_fall") / 100;
    t.slew_lower_rise = threshold(header, "slew_lower_threshold_pct_rise") / 100;
    t.slew_upper_rise = threshold(header, "slew_upper_threshold_pct_rise") / 100;
    t.slew_lower_fall = threshold(header, "slew_lower_threshold_pct_fall") / 100;
    t.slew_upper_fall = threshold(header, "slew_upper_threshold_pct_fall") / 100;
    t.slew_derate = threshold(header, "slew_derate_from_library");
    return t;
}

CornerSetup corner_setup(const std::string& corner, const liberty::Header& header,
                         const spice::ModelSection& section)
{
    CornerSetup setup;
    setup.name = corner;
    setup.conditions.vdd = header.nom_voltage.value;
    setup.conditions.temperature = header.nom_temperature.value;
    setup.thresholds = thresholds_of(header);
    setup.switch_commands = spice::corner_switch(section, setup.conditions.vdd, setup.conditions.temperature);
    return setup;
}

namespace {

// ---------------------------------------------------------------------------
// pairing
// ---------------------------------------------------------------------------

// ---------------------------------------------------------------------------
// planning
// ---------------------------------------------------------------------------

struct Plan {
    std::vector<ShardSpec> shards;
    std::map<std::string, liberty::Library> kit;  // corner -> kit cells asked for
    std::map<std::string, liberty::DriverWaveform> waveform;  // corner -> input edge of every table
    std::string input_model;                      // the model's run and pair, for the header
    std::string input_model_run;
};

// The committed input model drives every point. A missing or unreadable
// file stops the run, and a capacitance other than charge over swing is
// refused because the decks measure only that one.
spice::InputModel input_model(const std::string& path, const Thresholds& thresholds)
{
    spice::InputModel model = spice::read_input_model(path, thresholds);
    if (model.capacitance != spice::Capacitance::charge_over_swing)
        throw Error(fmt::format("{}: capacitance {} is not measured by the deck engine", path,
                                spice::capacitance_name(model.capacitance)));
    return model;
}

// the model's edge at every slew index of the corner's kit arcs
liberty::DriverWaveform driver_waveform(const spice::Waveform& waveform, const liberty::Library& library,
                                        const Thresholds& thresholds)
{
    std::set<double> slews;
    for (const auto& cell : library.cells)
        for (const auto& arc : cell.arcs)
            for (const auto& table : arc.tables)
                if (table.name == "cell_rise" || table.name == "cell_fall")
                    slews.insert(table.index_1.begin(), table.index_1.end());
    if (slews.size() < 2)
        throw Error("input waveform: the kit arcs give fewer than two slews");

    liberty::DriverWaveform driver;
    driver.name = "dapath_input";
    driver.slews.assign(slews.begin(), slews.end());
    for (double slew : driver.slews) {
        std::vector<double> times;
        std::vector<double> voltages;
        for (const auto& [time, share] : spice::stretch(waveform, slew * 1e-9, 0.0, 1.0, true, thresholds)) {
            times.push_back(time * 1e9);
            voltages.push_back(share);
        }
        if (driver.voltages.empty())
            driver.voltages = voltages;
        else if (voltages != driver.voltages)
            throw Error(fmt::format("input waveform: shares differ at slew {} ns", slew));
        driver.times.push_back(times);
    }
    return driver;
}

// ---------------------------------------------------------------------------
// flip-flops
// ---------------------------------------------------------------------------

const liberty::Group* ff_group(const liberty::Cell& cell)
{
    if (!cell.group)
        return nullptr;
    const liberty::Group* found = nullptr;
    for (const auto& child : cell.group->groups) {
        if (child.type == "latch" || child.type == "ff_bank" || child.type == "latch_bank" || child.type == "statetable")
            throw Error(cell.where.str() + ": " + cell.name + " holds a " + child.type + " group, which is not built yet");
        if (child.type == "ff") {
            if (found)
                throw Error(cell.where.str() + ": " + cell.name + " holds two ff groups");
            found = &child;
        }
    }
    return found;
}

// The ff group's form that the flop decks drive: a rising clock, a plain
// data pin and an active-low clear, with no preset.
FlopPins flop_pins(const liberty::Cell& cell, const liberty::Group& ff)
{
    const std::string what = ff.where.str() + ": ff group of " + cell.name;
    if (ff.args.size() != 2)
        throw Error(what + ": two state variables are needed");
    for (const char* name : {"preset", "clear_preset_var1", "clear_preset_var2", "next_state_scan"})
        if (ff.attribute(name))
            throw Error(what + ": " + name + " is not built yet");
    auto input = [&](const std::string& name) {
        const liberty::Pin* pin = cell.pin(name);
        if (!pin || pin->direction != "input")
            throw Error(what + ": \"" + name + "\" is not an input pin, a form that is not built yet");
        return name;
    };

    FlopPins pins;
    pins.clock = input(ff.simple("clocked_on").value_or(""));
    pins.data = input(ff.simple("next_state").value_or(""));
    std::string clear = ff.simple("clear").value_or("");
    if (clear.size() < 2 || clear[0] != '!')
        throw Error(what + ": clear \"" + clear + "\" is not an active-low pin, a form that is not built yet");
    pins.clear = input(clear.substr(1));
    for (const auto& pin : cell.pins) {
        if (pin.direction != "output")
            continue;
        if (pin.function == ff.args[0])
            pins.q = pin.name;
        else if (pin.function == ff.args[1])
            pins.q_n = pin.name;
        else
            throw Error(what + ": output " + pin.name + " has function \"" + pin.function + "\"");
    }
    if (pins.q.empty())
        throw Error(what + ": no output follows " + ff.args[0]);
    return pins;
}

std::vector<double> scaled(const std::vector<double>& values, double scale)
{
    std::vector<double> out;
    for (double value : values)
        out.push_back(value * scale);
    return out;
}

bool is_delay_type(const std::string& type)
{
    return type == "rising_edge" || type == "falling_edge" || type == "clear" || type == "preset";
}

// Sequential arcs by related pin, one shard for each constraint group and for
// each input's internal power, and the leakage of held states.
void plan_flop(Plan& plan, const ShardSpec& base, const liberty::Cell& cell, const liberty::Group& ff,
               const std::string& corner)
{
    FlopPins pins = flop_pins(cell, ff);
    FlopSpec flop{pins.clock, pins.data, pins.clear, pins.q, pins.q_n, 0.0, 0.0,
                  spice::read_subckt_nodes(kit::cell_netlist(), cell.name)};

    // state-setting edges and quiet loads at the least index values of the delay tables
    double least_slew = 1e300, least_load = 1e300;
    for (const auto& arc : cell.arcs)
        if (is_delay_type(arc.timing_type))
            for (const auto& table : arc.tables)
                if (!table.index_1.empty() && !table.index_2.empty()) {
                    least_slew = std::min(least_slew, table.index_1.front());
                    least_load = std::min(least_load, table.index_2.front());
                }
    if (least_slew == 1e300)
        throw Error(cell.where.str() + ": " + cell.name + " has no delay table");
    flop.prepare_slew = least_slew * 1e-9;
    flop.quiet_load = least_load * 1e-12;
    ShardSpec flop_base = base;
    flop_base.flop = flop;

    // sequential arcs, in the kit's order of related pins
    std::vector<std::string> related;
    for (const auto& arc : cell.arcs)
        if (is_delay_type(arc.timing_type) &&
            std::find(related.begin(), related.end(), arc.related_pin) == related.end())
            related.push_back(arc.related_pin);
    for (const auto& pin : related) {
        ShardSpec shard = flop_base;
        shard.kind = "sequential";
        shard.related = pin;
        shard.name = fmt::format("{}__{}__{}", cell.name, pin, corner);
        for (const auto& arc : cell.arcs) {
            if (arc.related_pin != pin || !is_delay_type(arc.timing_type))
                continue;
            const liberty::Table* table = arc.table("cell_rise");
            if (!table)
                table = arc.table("cell_fall");
            if (!table)
                throw Error(fmt::format("{}: arc from {} has no delay table", arc.where.str(), pin));
            KitArc kit_arc{arc.pin, arc.when, arc.sdf_cond, arc.timing_sense, arc.timing_type,
                           scaled(table->index_1, 1e-9), scaled(table->index_2, 1e-12), {}};
            for (const auto& kit_table : arc.tables)
                kit_arc.tables.push_back(kit_table.name);
            shard.arcs.push_back(kit_arc);
        }
        plan.shards.push_back(shard);
    }

    // constraints, one group a shard
    for (const auto& arc : cell.arcs) {
        if (is_delay_type(arc.timing_type))
            continue;
        if (arc.timing_type != "setup_rising" && arc.timing_type != "hold_rising" &&
            arc.timing_type != "recovery_rising" && arc.timing_type != "removal_rising" &&
            arc.timing_type != "min_pulse_width")
            throw Error(fmt::format("{}: arc type {} from {} is not built yet", arc.where.str(), arc.timing_type,
                                    arc.related_pin));
        ShardSpec shard = flop_base;
        shard.kind = "constraint";
        shard.related = arc.related_pin;
        shard.name = fmt::format("{}__{}_{}__{}", cell.name, arc.timing_type, arc.pin, corner);
        KitConstraint constraint{arc.pin, arc.related_pin, arc.timing_type, {}};
        for (const auto& table : arc.tables) {
            if (table.name != "rise_constraint" && table.name != "fall_constraint")
                throw Error(fmt::format("{}: table {} of {} is not built yet", table.where.str(), table.name,
                                        arc.timing_type));
            constraint.tables.push_back({table.name, scaled(table.index_1, 1e-9), scaled(table.index_2, 1e-9)});
        }
        shard.constraints = {constraint};
        plan.shards.push_back(shard);
    }

    // internal power and capacitance of every input
    for (const auto& pin : cell.inputs()) {
        ShardSpec shard = flop_base;
        shard.kind = "pin_power";
        shard.pin = pin;
        shard.name = fmt::format("{}__{}_power__{}", cell.name, pin, corner);
        for (const auto& power : cell.power) {
            if (power.pin != pin || !power.related_pin.empty())
                continue;
            std::vector<double> index;
            for (const auto& table : power.tables)
                if (!table.index_1.empty()) {
                    if (!index.empty() && table.index_1 != index)
                        throw Error(power.where.str() + ": rise and fall power of one group on different indexes");
                    index = table.index_1;
                }
            if (index.empty())
                throw Error(power.where.str() + ": power group of " + pin + " with no index");
            shard.pin_power.push_back({power.when, scaled(index, 1e-9)});
        }
        if (shard.pin_power.empty())
            throw Error(cell.where.str() + ": " + cell.name + " lists no internal power of " + pin);
        plan.shards.push_back(shard);
    }

    ShardSpec leakage = flop_base;
    leakage.kind = "leakage";
    leakage.name = fmt::format("{}__leakage__{}", cell.name, corner);
    for (const auto& state : cell.leakage)
        leakage.leakage_when.push_back(state.when);
    if (leakage.leakage_when.empty())
        throw Error(cell.where.str() + ": " + cell.name + " lists no leakage states");
    plan.shards.push_back(leakage);
}

std::string shard_dir(const Options& options, const std::string& name)
{
    return options.config.build_dir + "/runs/characterise/" + name;
}

Plan plan(const Options& options, const std::vector<std::string>& corners,
          const std::map<std::string, std::vector<std::string>>& cells_at, const std::map<std::string, Pairing>& pairing)
{
    Plan plan;
    auto sections = spice::read_model_sections(kit::corner_models());
    auto ports = spice::read_subckt_ports(kit::cell_netlist());

    for (const auto& corner : corners) {
        const auto& cells = cells_at.at(corner);
        plan.kit.emplace(corner, liberty::read_library(kit::liberty(corner), cells));
        const liberty::Library& library = plan.kit.at(corner);
        auto paired = pairing.find(corner);
        if (paired == pairing.end())
            throw Error("pairing has no corner " + corner);
        auto section = sections.find(paired->second.section);
        if (section == sections.end())
            throw Error(kit::corner_models() + ": no section " + paired->second.section);
        CornerSetup setup = corner_setup(corner, library.header, section->second);
        const spice::InputModel model = input_model(options.input_model, setup.thresholds);
        plan.waveform.emplace(corner, driver_waveform(model.waveform, library, setup.thresholds));
        plan.input_model_run = model.run;
        plan.input_model = fmt::format("input model of calibration run {}, {} points, {}", model.run,
                                       model.waveform.times.size(),
                                       spice::capacitance_name(model.capacitance));
        std::vector<std::pair<double, double>> shape_points;
        if (auto shape = spice::deck_shape(model.waveform, setup.thresholds))
            shape_points = shape->points;

        for (const auto& cell_name : cells) {
            const liberty::Cell* cell = library.cell(cell_name);
            if (!cell)
                throw Error(kit::liberty(corner) + ": no cell " + cell_name);
            auto port_list = ports.find(cell_name);
            if (port_list == ports.end())
                throw Error(kit::cell_netlist() + ": no subcircuit " + cell_name);

            ShardSpec base;
            base.cell = cell_name;
            base.ports = port_list->second;
            base.inputs = cell->inputs();
            for (const auto& pin : cell->pins)
                if (pin.direction == "output")
                    base.functions[pin.name] = pin.function;
            base.corners = {setup};
            base.seed = options.config.seed;
            base.unseen_points = options.config.unseen_points;
            base.halving_every = options.config.halving_every;
            base.input_run = model.run;
            base.waveform = shape_points;

            if (const liberty::Group* ff = ff_group(*cell)) {
                plan_flop(plan, base, *cell, *ff, corner);
                continue;
            }

            // one shard per related pin, in the kit's arc order
            std::vector<std::string> related;
            for (const auto& arc : cell->arcs)
                if (std::find(related.begin(), related.end(), arc.related_pin) == related.end())
                    related.push_back(arc.related_pin);
            for (const auto& pin : related) {
                ShardSpec shard = base;
                shard.kind = "arc";
                shard.related = pin;
                shard.name = fmt::format("{}__{}__{}", cell_name, pin, corner);
                for (const auto& arc : cell->arcs) {
                    if (arc.related_pin != pin)
                        continue;
                    if (arc.timing_type != "combinational")
                        throw Error(fmt::format("{}: arc type {} from {} is not built yet", cell_name,
                                                arc.timing_type, pin));
                    const liberty::Table* table = arc.table("cell_rise");
                    if (!table)
                        table = arc.table("cell_fall");
                    if (!table)
                        throw Error(fmt::format("{}: arc from {} has no delay table", arc.where.str(), pin));
                    KitArc kit_arc;
                    kit_arc.output = arc.pin;
                    kit_arc.when = arc.when;
                    kit_arc.sdf_cond = arc.sdf_cond;
                    kit_arc.timing_sense = arc.timing_sense;
                    kit_arc.timing_type = arc.timing_type;
                    for (double slew : table->index_1)
                        kit_arc.index_1.push_back(slew * 1e-9);
                    for (double load : table->index_2)
                        kit_arc.index_2.push_back(load * 1e-12);
                    shard.arcs.push_back(kit_arc);
                }
                plan.shards.push_back(shard);
            }

            ShardSpec leakage = base;
            leakage.kind = "leakage";
            leakage.name = fmt::format("{}__leakage__{}", cell_name, corner);
            for (const auto& state : cell->leakage)
                leakage.leakage_when.push_back(state.when);
            if (leakage.leakage_when.empty())
                throw Error(cell->where.str() + ": " + cell_name + " lists no leakage states");
            plan.shards.push_back(leakage);
        }
    }
    return plan;
}

// ---------------------------------------------------------------------------
// workers
// ---------------------------------------------------------------------------


std::string self_path()
{
    std::error_code error;
    auto path = fs::read_symlink("/proc/self/exe", error);
    if (error)
        throw Error("cannot find the dapath binary");
    return path.string();
}

int points_done(const std::string& dir)
{
    // session.ctl holds one tran line a transient
    std::ifstream in(dir + "/session.ctl");
    int count = 0;
    std::string line;
    while (std::getline(in, line))
        if (line.rfind("tran ", 0) == 0)
            ++count;
    return count;
}

bool run_workers(const Options& options, const std::vector<ShardSpec>& shards, int jobs)
{
    const std::string binary = self_path();
    std::vector<size_t> order(shards.size());
    for (size_t k = 0; k < order.size(); ++k)
        order[k] = k;
    // Side states times grid points, largest first, so that a shard such
    // as a221oi_1 C1 (nine states) does not start last and set the wall time.
    auto weight = [](const ShardSpec& shard) -> size_t {
        // Flop shards in probes. A sequential point holds all its edges in one
        // transient, which ran five times as long as a probe at typ_1p20V_25C.
        if (shard.kind == "sequential" && !shard.arcs.empty())
            return 5 * switching_events(flop_logic(shard), shard.related).size() *
                   shard.arcs.front().index_1.size() * shard.arcs.front().index_2.size();
        if (shard.kind == "constraint") {
            size_t points = 0;
            for (const auto& constraint : shard.constraints)
                for (const auto& table : constraint.tables) {
                    size_t states = constraint_case(flop_logic(shard), constraint.timing_type, constraint.pin,
                                                    constraint.related, table.name)
                                        .states.size();
                    points += table.index_1.size() * std::max<size_t>(1, table.index_2.size()) * states;
                }
            return 16 * points;
        }
        if (shard.kind == "pin_power") {
            size_t points = 0;
            for (const auto& group : shard.pin_power)
                points += group.index_1.size();
            return points;
        }
        if (shard.kind != "arc" || shard.arcs.empty())
            return 0;
        const std::string& output = shard.arcs.front().output;
        size_t states = sensitising_states(Function(shard.functions.at(output)), shard.inputs, shard.related).size();
        return states * shard.arcs.front().index_1.size() * shard.arcs.front().index_2.size();
    };
    std::vector<size_t> weights;
    for (const auto& shard : shards)
        weights.push_back(weight(shard));
    std::stable_sort(order.begin(), order.end(), [&](size_t a, size_t b) { return weights[a] > weights[b]; });

    std::map<int, size_t> running;
    size_t next = 0, done = 0, failed = 0;
    auto last_report = std::chrono::steady_clock::now();
    auto report = [&] {
        int transients = 0;
        for (const auto& shard : shards)
            transients += points_done(shard_dir(options, shard.name));
        std::cerr << fmt::format("\rcharacterise: {} transients, shards {}/{} done, {} failed, {} running   ",
                                 transients, done, shards.size(), failed, running.size())
                  << std::flush;
    };

    while (done < shards.size()) {
        while (int(running.size()) < jobs && next < order.size()) {
            const ShardSpec& shard = shards[order[next]];
            std::string dir = shard_dir(options, shard.name);
            std::string run = run_name();
            pid_t pid = fork();
            if (pid < 0)
                throw Error("cannot start a worker");
            if (pid == 0) {
                setenv("DAPATH_RUN", run.c_str(), 1);
                int log = ::open((dir + "/worker.log").c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
                if (log >= 0) {
                    dup2(log, STDOUT_FILENO);
                    dup2(log, STDERR_FILENO);
                }
                execl(binary.c_str(), binary.c_str(), "shard", dir.c_str(), static_cast<char*>(nullptr));
                _exit(127);
            }
            running[pid] = order[next++];
        }
        int status = 0;
        pid_t pid = waitpid(-1, &status, WNOHANG);
        if (pid > 0) {
            auto found = running.find(pid);
            if (found != running.end()) {
                bool ok = WIFEXITED(status) && WEXITSTATUS(status) == 0;
                if (!ok)
                    ++failed;
                ++done;
                running.erase(found);
            }
            continue;
        }
        std::this_thread::sleep_for(std::chrono::milliseconds(200));
        if (std::chrono::steady_clock::now() - last_report > std::chrono::seconds(2)) {
            report();
            last_report = std::chrono::steady_clock::now();
        }
    }
    report();
    std::cerr << "\n";
    return failed == 0;
}

// ---------------------------------------------------------------------------
// collection
// ---------------------------------------------------------------------------

liberty::Table table_from(const std::string& name, const json& in, double x_scale, double y_scale, double v_scale)
{
    liberty::Table table;
    table.name = name;
    for (double x : in.at("index_1"))
        table.index_1.push_back(x * x_scale);
    for (double y : in.at("index_2"))
        table.index_2.push_back(y * y_scale);
    for (const auto& row : in.at("values")) {
        std::vector<double> values;
        for (double v : row)
            values.push_back(v * v_scale);
        table.values.push_back(values);
    }
    return table;
}

std::string unseen_place(const std::string& arc_name, const json& at)
{
    return fmt::format("{} {} at {:.4g} ns, {:.4g} pF", arc_name, at.at("table").get<std::string>(),
                       at.at("slew").get<double>() * 1e9, at.at("load").get<double>() * 1e12);
}

// one-dimensional table: one value a row
liberty::Table row_table(const std::string& name, const json& index, const json& values, double x_scale,
                         double v_scale)
{
    liberty::Table table;
    table.name = name;
    for (double x : index)
        table.index_1.push_back(x * x_scale);
    for (const auto& value : values)
        table.values.push_back({value.get<double>() * v_scale});
    if (table.values.size() != table.index_1.size())
        throw Error(name + ": " + std::to_string(table.values.size()) + " values for an index of " +
                    std::to_string(table.index_1.size()));
    return table;
}

struct CycleFigure {
    std::optional<double> percent;
    std::string where;
};

struct CellOutcome {
    bool ok = true;
    std::vector<std::string> reasons;
    liberty::Cell cell;
    std::vector<UnseenFigure> unseen;
    int transients = 0;
    double core_seconds = 0;
    std::vector<std::string> grids;
    int constraint_points = 0;
    int constraint_failures = 0;
    CycleFigure bare_cycle;  // worst group without `when` at the unseen points
    CycleFigure any_cycle;   // worst group
};

// constraint tables of one kit group, in ns; a failed point leaves its
// corner failed, so only whole tables are written
void collect_constraint(const json& at, CellOutcome& outcome)
{
    if (!at.contains("tables"))
        return;
    liberty::Arc own;
    own.pin = at.at("pin");
    own.related_pin = at.at("related");
    own.timing_type = at.at("timing_type");
    bool whole = true;
    const std::string group = fmt::format("{} {} from {}", own.pin, own.timing_type, own.related_pin);
    for (const auto& table : at.at("tables")) {
        const std::string name = table.at("name");
        // a centre that two probes held within half the bound has no value
        for (const auto& point : table.at("points")) {
            ++outcome.constraint_points;
            if (!point.contains("value") && !point.contains("within"))
                ++outcome.constraint_failures;
        }
        // the table's worst unseen points, which its shard has judged
        for (const char* key : {"unseen_worst_over_bound_at", "unseen_worst_percent_at"}) {
            if (!table.contains(key))
                continue;
            const json& entry = table.at(key);
            Judgement verdict = judge(entry.at("model").get<double>(), entry.at("ngspice").get<double>());
            outcome.unseen.push_back(
                {std::fabs(verdict.error) / verdict.bound, verdict.percent(), verdict.error,
                 fmt::format("{} {} at {:.4g} ns{}", group, name, entry.at("slew").get<double>() * 1e9,
                             entry.at("related_slew").is_null()
                                 ? std::string()
                                 : fmt::format(", {:.4g} ns", entry.at("related_slew").get<double>() * 1e9))});
        }
        for (const auto& row : table.at("values"))
            for (const auto& value : row)
                whole = whole && value.is_number();
        if (!whole)
            continue;
        if (table.at("index_2").empty()) {
            json flat = json::array();
            for (const auto& row : table.at("values"))
                flat.push_back(row.at(0));
            own.tables.push_back(row_table(table.at("name"), table.at("index_1"), flat, 1e9, 1e9));
        } else {
            own.tables.push_back(table_from(table.at("name"), table, 1e9, 1e9, 1e9));
        }
    }
    if (whole)
        outcome.cell.arcs.push_back(own);
}

// internal power of an input pin by `when`, its capacitance and max_transition
void collect_pin_power(const json& at, CellOutcome& outcome)
{
    if (!at.contains("groups"))
        return;
    const std::string pin_name = at.at("pin");
    for (const auto& group : at.at("groups")) {
        liberty::PowerArc power;
        power.pin = pin_name;
        power.when = group.at("when");
        for (const char* name : {"rise_power", "fall_power"})
            if (group.contains(name))
                power.tables.push_back(row_table(name, group.at("index_1"), group.at(name), 1e9, 1e12));
        outcome.cell.power.push_back(power);
    }
    const json& capacitance = at.at("capacitance");
    for (auto& pin : outcome.cell.pins)
        if (pin.name == pin_name) {
            pin.rise_capacitance = capacitance.at("rise").get<double>() * 1e12;
            pin.fall_capacitance = capacitance.at("fall").get<double>() * 1e12;
            pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
            pin.max_transition = at.at("max_transition").get<double>() * 1e9;
        }
}

}  // namespace

CellWorst cell_worst(const std::vector<UnseenFigure>& figures)
{
    if (figures.empty())
        throw Error("no unseen-point figures to pick from");
    std::vector<double> over_bound, percent;
    for (const auto& figure : figures) {
        over_bound.push_back(figure.over_bound);
        percent.push_back(std::fabs(figure.percent));
    }
    return {figures[slowest(over_bound)], figures[slowest(percent)]};
}

int run(const Options& options)
{
    const Config& config = options.config;
    const auto started = std::chrono::steady_clock::now();
    std::vector<std::string> corners = options.corners.empty() ? config.corners : options.corners;
    if (options.jobs < 0)
        throw Error(fmt::format("characterise: {} workers", options.jobs));

    std::map<std::string, std::vector<std::string>> cells_at;
    for (const auto& corner : corners) {
        if (options.sample) {
            auto found = config.sample.find(corner);
            if (found == config.sample.end())
                throw Error(fmt::format("characterise: {} has no [sample] list in {}", corner, config.path));
            cells_at[corner] = found->second;
        } else {
            cells_at[corner] = config.cells;
        }
    }
    if (corners.empty())
        throw Error("characterise: no corner to run");

    spice::require_tool("ngspice");
    auto pairing = read_pairing(config.build_dir + "/corners/pairing.csv");
    bool unconfirmed = false;
    for (const auto& corner : corners)
        if (!pairing.count(corner) || !pairing.at(corner).confirmed) {
            std::cerr << "characterise: pairing of " << corner << " is unconfirmed; its Liberty and summary rows "
                      << "will carry the mark \"" << kUnconfirmed << "\"\n";
            unconfirmed = true;
        }

    Plan work = plan(options, corners, cells_at, pairing);

    // shard folders
    if (!options.collect) {
        for (const auto& shard : work.shards) {
            std::string dir = shard_dir(options, shard.name);
            fs::remove_all(dir);
            fs::create_directories(dir);
            write_file(dir + "/shard.json", to_json(shard).dump(1));
        }
        if (!options.jobs_file.empty()) {
            std::string text;
            std::string binary = self_path();
            std::string root = fs::current_path().string();
            for (const auto& shard : work.shards)
                text += fmt::format("cd '{}' && DAPATH_RUN='{}' '{}' shard '{}'\n", root, run_name(), binary,
                                    shard_dir(options, shard.name));
            write_file(options.jobs_file, text);
            std::cerr << "characterise: " << work.shards.size() << " shard commands written to "
                      << options.jobs_file << "\n";
            return 0;
        }
        int jobs = options.jobs > 0 ? options.jobs : usable_cores();
        run_workers(options, work.shards, jobs);
    }

    // cells from shard results
    auto areas = lef::read_cell_areas(kit::cell_lef());
    json summary = json::array();
    std::vector<std::string> left_out;
    for (const auto& corner : corners) {
        const liberty::Library& kit_library = work.kit.at(corner);
        std::map<std::string, CellOutcome> outcomes;
        for (const auto& cell_name : cells_at.at(corner)) {
            CellOutcome& outcome = outcomes[cell_name];
            const liberty::Cell* kit_cell = kit_library.cell(cell_name);
            outcome.cell.name = cell_name;
            auto area = areas.find(cell_name);
            if (area == areas.end())
                throw Error(kit::cell_lef() + ": no macro " + cell_name);
            outcome.cell.area = area->second;
            // the writer copies the kit's ff group and clock marks from here
            outcome.cell.group = kit_cell->group;
            for (const auto& pin : kit_cell->pins) {
                liberty::Pin own;
                own.name = pin.name;
                own.direction = pin.direction;
                own.function = pin.function;
                outcome.cell.pins.push_back(own);
            }
        }

        for (const auto& shard : work.shards) {
            if (shard.corners.front().name != corner)
                continue;
            CellOutcome& outcome = outcomes.at(shard.cell);
            std::string path = shard_dir(options, shard.name) + "/result.json";
            json result;
            try {
                result = json::parse(read_file(path));
            } catch (const std::exception& error) {
                outcome.ok = false;
                outcome.reasons.push_back(shard.name + ": no result (" + error.what() + ")");
                continue;
            }
            outcome.transients += result.value("transients", 0);
            outcome.core_seconds += result.value("core_seconds", 0.0);
            const json& at = result.at("corners").at(0);
            if (!at.value("ok", false)) {
                outcome.ok = false;
                if (at.contains("failure"))
                    outcome.reasons.push_back(shard.name + ": " + at.at("failure").get<std::string>());
                for (const char* key : {"refinement_misses", "power_refinement_misses"})
                    if (at.contains(key) && !at.at(key).empty()) {
                        const json& miss = at.at(key).at(0);
                        outcome.reasons.push_back(fmt::format(
                            "{}: a {} probe at {:.4g} ns, {:.4g} pF still misses by {:.2f} of the bound with 13 "
                            "points along {} ({} such probes)",
                            shard.name, std::string(key) == "refinement_misses" ? "timing" : "power",
                            miss.at("slew").get<double>() * 1e9, miss.at("load").get<double>() * 1e12,
                            miss.at("worst_over_bound").get<double>(), miss.at("axis").get<std::string>(),
                            at.at(key).size()));
                    }
            }
            if (shard.kind == "leakage") {
                if (!at.contains("states"))
                    continue;
                outcome.cell.cell_leakage_power = at.at("average").get<double>() * 1e12;
                for (const auto& state : at.at("states"))
                    outcome.cell.leakage.push_back({state.at("when"), state.at("power").get<double>() * 1e12, {}});
                continue;
            }
            if (shard.kind == "constraint") {
                collect_constraint(at, outcome);
                continue;
            }
            if (shard.kind == "pin_power") {
                collect_pin_power(at, outcome);
                continue;
            }
            if (!at.contains("arcs"))
                continue;
            outcome.grids.push_back(fmt::format("{} {}x{}", shard.related, at.at("index_1").size(),
                                                at.at("index_2").size()));
            for (const auto& arc : at.at("arcs")) {
                std::string arc_name = shard.related + "->" + arc.at("output").get<std::string>() +
                                       (arc.at("when").get<std::string>().empty()
                                            ? ""
                                            : " when " + arc.at("when").get<std::string>());
                const json& bound_at = arc.at("unseen_worst_over_bound_at");
                const json& percent_at = arc.at("unseen_worst_percent_at");
                auto figure = [&](const json& entry) {
                    double model = entry.at("model"), reference = entry.at("ngspice");
                    Judgement verdict = judge(model, reference);
                    return UnseenFigure{std::fabs(verdict.error) / verdict.bound, verdict.percent(), verdict.error,
                                        unseen_place(arc_name, entry)};
                };
                // worst cycle energy of the groups without `when`, and of every group
                if (arc.contains("cycle_unseen_worst_percent")) {
                    const double percent = arc.at("cycle_unseen_worst_percent");
                    const json& at_point = arc.at("cycle_unseen_worst_at");
                    const std::string where = fmt::format("{} at {:.4g} ns, {:.4g} pF", arc_name,
                                                          at_point.at("slew").get<double>() * 1e9,
                                                          at_point.at("load").get<double>() * 1e12);
                    auto keep = [&](CycleFigure& figure) {
                        if (!figure.percent || farthest({*figure.percent, percent}) == 1) {
                            figure.percent = percent;
                            figure.where = where;
                        }
                    };
                    keep(outcome.any_cycle);
                    if (arc.at("when").get<std::string>().empty())
                        keep(outcome.bare_cycle);
                }
                if (shard.kind == "arc" && !arc.at("cycle_unseen_passes").get<bool>())
                    outcome.reasons.push_back(fmt::format(
                        "{}: cycle energy {:+.2f}% past 5% at the unseen point {}", shard.name,
                        arc.at("cycle_unseen_worst_percent").get<double>(),
                        fmt::format("{} at {:.4g} ns, {:.4g} pF", arc_name,
                                    arc.at("cycle_unseen_worst_at").at("slew").get<double>() * 1e9,
                                    arc.at("cycle_unseen_worst_at").at("load").get<double>() * 1e12)));
                UnseenFigure worst = figure(bound_at);
                outcome.unseen.push_back(worst);
                outcome.unseen.push_back(figure(percent_at));
                if (!arc.at("unseen_passes").get<bool>())
                    outcome.reasons.push_back(fmt::format(
                        "{}: unseen-point error {:+.2f}% ({:+.2f} ps, {:.2f} of the bound) past 5% or 2 ps at {}",
                        shard.name, worst.percent, worst.seconds * 1e12, worst.over_bound, worst.where));

                liberty::Arc own;
                own.pin = arc.at("output");
                own.related_pin = shard.related;
                own.timing_type = arc.at("timing_type");
                own.timing_sense = arc.at("timing_sense");
                own.when = arc.at("when");
                own.sdf_cond = arc.at("sdf_cond");
                // a sequential arc holds only the tables of the edges it makes
                for (const char* name : {"cell_rise", "rise_transition", "cell_fall", "fall_transition"})
                    if (shard.kind == "arc" || arc.at("tables").contains(name))
                        own.tables.push_back(table_from(name, arc.at("tables").at(name), 1e9, 1e12, 1e9));
                outcome.cell.arcs.push_back(own);

                liberty::PowerArc power;
                power.pin = own.pin;
                power.related_pin = own.related_pin;
                power.when = own.when;
                for (const char* name : {"rise_power", "fall_power"})
                    if (shard.kind == "arc" || arc.contains(name))
                        power.tables.push_back(table_from(name, arc.at(name), 1e9, 1e12, 1e12));
                outcome.cell.power.push_back(power);

                for (auto& pin : outcome.cell.pins)
                    if (pin.name == own.pin) {
                        pin.max_capacitance = std::max(pin.max_capacitance, own.tables[0].index_2.back());
                    }
            }
            if (shard.kind == "sequential")
                continue;
            const json& capacitance = at.at("capacitance");
            for (auto& pin : outcome.cell.pins)
                if (pin.name == capacitance.at("pin").get<std::string>()) {
                    pin.rise_capacitance = capacitance.at("rise").get<double>() * 1e12;
                    pin.fall_capacitance = capacitance.at("fall").get<double>() * 1e12;
                    pin.capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance);
                    pin.max_transition = at.at("index_1").back().get<double>() * 1e9;
                }
        }

        // write the cells that passed
        std::vector<liberty::Cell> written;
        const bool confirmed = pairing.count(corner) && pairing.at(corner).confirmed;
        for (const auto& cell_name : cells_at.at(corner)) {
            CellOutcome& outcome = outcomes.at(cell_name);
            json row = {{"corner", corner},
                        {"cell", cell_name},
                        {"written", outcome.ok},
                        {"pairing", pairing_word(confirmed)},
                        {"transients", outcome.transients},
                        {"core_seconds", outcome.core_seconds},
                        {"grids", outcome.grids},
                        {"reasons", outcome.reasons}};
            if (outcome.constraint_points > 0) {
                row["constraint_points"] = outcome.constraint_points;
                row["constraint_failures"] = outcome.constraint_failures;
            }
            if (!outcome.unseen.empty()) {
                CellWorst worst = cell_worst(outcome.unseen);
                row["worst_unseen_over_bound"] = worst.by_bound.over_bound;
                row["worst_unseen_over_bound_percent"] = worst.by_bound.percent;
                row["worst_unseen_over_bound_where"] = worst.by_bound.where;
                row["worst_unseen_percent"] = worst.by_percent.percent;
                row["worst_unseen_percent_where"] = worst.by_percent.where;
            }
            if (outcome.bare_cycle.percent) {
                row["worst_cycle_percent"] = *outcome.bare_cycle.percent;
                row["worst_cycle_where"] = outcome.bare_cycle.where;
            }
            if (outcome.any_cycle.percent) {
                row["worst_group_cycle_percent"] = *outcome.any_cycle.percent;
                row["worst_group_cycle_where"] = outcome.any_cycle.where;
            }
            summary.push_back(row);
            if (!outcome.ok) {
                left_out.push_back(fmt::format("{}/{}: {}", cell_name, corner,
                                               outcome.reasons.empty() ? "failed" : outcome.reasons.front()));
                continue;
            }
            written.push_back(outcome.cell);
        }

        const liberty::Header& header = kit_library.header;
        liberty::WriteOptions write_options;
        write_options.library_name = "dapath_sg13g2_" + corner;
        write_options.run_name = run_name();
        write_options.generator = "dapath characterise (" + work.input_model + ")";
        write_options.waveform = work.waveform.at(corner);
        if (!confirmed)
            write_options.mark = kUnconfirmed;

        // the corner's files are swapped in whole
        std::string dir = config.build_dir + "/lib/" + corner;
        std::string fresh = dir + ".new";
        fs::remove_all(fresh);
        fs::create_directories(fresh);
        if (!written.empty())
            write_file(fresh + "/dapath_sg13g2_" + corner + ".lib", liberty::write_library(header, written, write_options));
        for (const auto& cell : written)
            write_file(fresh + "/cells/" + cell.name + ".lib", liberty::write_library(header, {cell}, write_options));
        swap_in(fresh, dir);
    }

    json document = {{"run", run_name()},
                     {"input_model_run", work.input_model_run},
                     {"sample", options.sample},
                     {"jobs", options.jobs > 0 ? options.jobs : usable_cores()},
                     {"wall_seconds", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count()},
                     {"cells", summary}};
    write_file(config.build_dir + "/lib/summary.json", document.dump(1));
    std::string missing;
    for (const auto& line : left_out)
        missing += line + "\n";
    write_file(config.build_dir + "/lib/left_out.txt", missing);

    // summary table
    std::cerr << fmt::format("{:<18} {:<16} {:>7} {:>11} {:>10} {:>9} {:>9} {:>9}\n", "corner", "cell", "written",
                             "pairing", "transients", "core s", "unseen %", "of bound");
    for (const auto& row : summary) {
        bool judged = row.contains("worst_unseen_percent");
        std::cerr << fmt::format("{:<18} {:<16} {:>7} {:>11} {:>10} {:>9.1f} {:>9} {:>9}\n",
                                 row.at("corner").get<std::string>(), row.at("cell").get<std::string>(),
                                 row.at("written").get<bool>() ? "yes" : "no", row.at("pairing").get<std::string>(),
                                 row.at("transients").get<int>(), row.at("core_seconds").get<double>(),
                                 judged ? fmt::format("{:+.2f}", row.at("worst_unseen_percent").get<double>()) : "-",
                                 judged ? fmt::format("{:.3f}", row.at("worst_unseen_over_bound").get<double>()) : "-");
    }
    for (const auto& line : left_out)
        std::cerr << "left out: " << line << "\n";

    if (unconfirmed) {
        std::cerr << "characterise: unconfirmed pairing; the Liberty and summary rows of those corners are written "
                     "with the mark \"" << kUnconfirmed << "\", and the command exits 2\n";
        return 2;
    }
    return left_out.empty() ? 0 : 1;
}

}  // namespace dapath::characterise
