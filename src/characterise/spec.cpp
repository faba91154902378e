// ---------------------------------------------------------------------------
// spec.cpp  a shard's whole input and its JSON form
// ---------------------------------------------------------------------------
#include "characterise/spec.hpp"
#include "common/error.hpp"

#include <fmt/format.h>

namespace dapath::characterise {

using nlohmann::json;

json to_json(const ShardSpec& spec)
{
    json corners = json::array();
    for (const auto& corner : spec.corners) {
        const auto& t = corner.thresholds;
        corners.push_back({{"name", corner.name},
                           {"vdd", corner.conditions.vdd},
                           {"temperature", corner.conditions.temperature},
                           {"thresholds",
                            {t.input_rise, t.input_fall, t.output_rise, t.output_fall, t.slew_lower_rise,
                             t.slew_upper_rise, t.slew_lower_fall, t.slew_upper_fall, t.slew_derate}},
                           {"switch", corner.switch_commands}});
    }
    json arcs = json::array();
    for (const auto& arc : spec.arcs) {
        json entry = {{"output", arc.output},
                      {"when", arc.when},
                      {"sdf_cond", arc.sdf_cond},
                      {"timing_sense", arc.timing_sense},
                      {"timing_type", arc.timing_type},
                      {"index_1", arc.index_1},
                      {"index_2", arc.index_2}};
        if (!arc.tables.empty())
            entry["tables"] = arc.tables;
        arcs.push_back(entry);
    }
    json out = {{"name", spec.name},         {"kind", spec.kind},
                {"cell", spec.cell},         {"related", spec.related},
                {"ports", spec.ports},       {"inputs", spec.inputs},
                {"functions", spec.functions}, {"arcs", arcs},
                {"leakage_when", spec.leakage_when}, {"corners", corners},
                {"seed", spec.seed},         {"unseen_points", spec.unseen_points},
                {"halving_every", spec.halving_every}, {"input_run", spec.input_run},
                {"waveform", spec.waveform}};

    // flip-flop parts, only where a shard has them
    if (spec.flop) {
        const FlopSpec& flop = *spec.flop;
        out["flop"] = {{"clock", flop.clock},
                       {"data", flop.data},
                       {"clear", flop.clear},
                       {"q", flop.q},
                       {"q_n", flop.q_n},
                       {"prepare_slew", flop.prepare_slew},
                       {"quiet_load", flop.quiet_load},
                       {"nodes", flop.nodes}};
    }
    if (!spec.constraints.empty()) {
        json constraints = json::array();
        for (const auto& constraint : spec.constraints) {
            json tables = json::array();
            for (const auto& table : constraint.tables)
                tables.push_back({{"name", table.name}, {"index_1", table.index_1}, {"index_2", table.index_2}});
            constraints.push_back({{"pin", constraint.pin},
                                   {"related", constraint.related},
                                   {"timing_type", constraint.timing_type},
                                   {"tables", tables}});
        }
        out["constraints"] = constraints;
    }
    if (!spec.pin.empty())
        out["pin"] = spec.pin;
    if (!spec.pin_power.empty()) {
        json groups = json::array();
        for (const auto& group : spec.pin_power)
            groups.push_back({{"when", group.when}, {"index_1", group.index_1}});
        out["pin_power"] = groups;
    }
    return out;
}

ShardSpec shard_from_json(const json& in)
{
    ShardSpec spec;
    spec.name = in.at("name");
    spec.kind = in.at("kind");
    spec.cell = in.at("cell");
    spec.related = in.at("related");
    spec.ports = in.at("ports").get<std::vector<std::string>>();
    spec.inputs = in.at("inputs").get<std::vector<std::string>>();
    spec.functions = in.at("functions").get<std::map<std::string, std::string>>();
    for (const auto& arc : in.at("arcs"))
        spec.arcs.push_back({arc.at("output"), arc.at("when"), arc.at("sdf_cond"), arc.at("timing_sense"),
                             arc.at("timing_type"), arc.at("index_1").get<std::vector<double>>(),
                             arc.at("index_2").get<std::vector<double>>(),
                             arc.value("tables", std::vector<std::string>{})});
    spec.leakage_when = in.at("leakage_when").get<std::vector<std::string>>();
    for (const auto& corner : in.at("corners")) {
        CornerSetup setup;
        setup.name = corner.at("name");
        setup.conditions.vdd = corner.at("vdd");
        setup.conditions.temperature = corner.at("temperature");
        auto t = corner.at("thresholds").get<std::vector<double>>();
        if (t.size() != 9)
            throw Error("shard " + spec.name + ": thresholds need nine values");
        setup.thresholds = {t[0], t[1], t[2], t[3], t[4], t[5], t[6], t[7], t[8]};
        setup.switch_commands = corner.at("switch").get<std::vector<std::string>>();
        spec.corners.push_back(setup);
    }
    spec.seed = in.at("seed");
    spec.unseen_points = in.at("unseen_points");
    spec.halving_every = in.at("halving_every");
    spec.input_run = in.at("input_run");
    if (spec.input_run.empty())
        throw Error("shard " + spec.name + ": no input model run");
    spec.waveform = in.at("waveform").get<std::vector<std::pair<double, double>>>();

    if (in.contains("flop")) {
        const json& flop = in.at("flop");
        spec.flop = FlopSpec{flop.at("clock"),        flop.at("data"),       flop.at("clear"),
                             flop.at("q"),            flop.at("q_n"),        flop.at("prepare_slew"),
                             flop.at("quiet_load"),   flop.at("nodes").get<std::vector<std::string>>()};
    }
    if (in.contains("constraints"))
        for (const auto& constraint : in.at("constraints")) {
            KitConstraint kit{constraint.at("pin"), constraint.at("related"), constraint.at("timing_type"), {}};
            for (const auto& table : constraint.at("tables"))
                kit.tables.push_back({table.at("name"), table.at("index_1").get<std::vector<double>>(),
                                      table.at("index_2").get<std::vector<double>>()});
            spec.constraints.push_back(kit);
        }
    spec.pin = in.value("pin", std::string());
    if (in.contains("pin_power"))
        for (const auto& group : in.at("pin_power"))
            spec.pin_power.push_back({group.at("when"), group.at("index_1").get<std::vector<double>>()});

    // the specification's counts, whatever wrote the file
    if (spec.unseen_points < 5)
        throw Error(fmt::format("shard {}: unseen_points {} is below 5", spec.name, spec.unseen_points));
    if (spec.halving_every < 1 || spec.halving_every > 10)
        throw Error(fmt::format("shard {}: halving_every {} is outside 1 to 10", spec.name, spec.halving_every));
    return spec;
}

std::string side_source(const std::string& pin) { return "V_" + pin; }

}  // namespace dapath::characterise
