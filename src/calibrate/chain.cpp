// ---------------------------------------------------------------------------
// chain.cpp  calibration chain descriptions
// ---------------------------------------------------------------------------
#include "calibrate/chain.hpp"
#include "common/config.hpp"
#include "common/error.hpp"
#include "common/kit.hpp"
#include "spice/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <filesystem>
#include <fmt/format.h>
#include <set>
#include <toml++/toml.hpp>

namespace dapath::calibrate {

namespace fs = std::filesystem;

namespace {

using Ports = std::map<std::string, std::vector<std::string>>;

std::string text_of(const toml::node& node, const std::string& key, const std::string& path)
{
    const toml::value<std::string>* text = node.as_string();
    if (!text || text->get().empty())
        throw Error(toml_place(path, node) + ": " + key + " must be a name");
    return text->get();
}

double positive_of(const toml::node& node, const std::string& key, const std::string& path)
{
    std::optional<double> value;
    if (node.is_integer() || node.is_floating_point())
        value = node.value<double>();
    if (!value || !std::isfinite(*value))
        throw Error(toml_place(path, node) + ": " + key + " must be a number");
    if (!(*value > 0))
        throw Error(toml_place(path, node) + ": " + key + " must be above 0");
    return *value;
}

const toml::table& table_of(const toml::node& node, const std::string& key, const std::string& path)
{
    const toml::table* table = node.as_table();
    if (!table)
        throw Error(toml_place(path, node) + ": " + key + " must be a table");
    return *table;
}

const toml::array& list_of(const toml::node& node, const std::string& key, const std::string& path)
{
    const toml::array* array = node.as_array();
    if (!array)
        throw Error(toml_place(path, node) + ": " + key + " must be a list");
    if (array->empty())
        throw Error(toml_place(path, node) + ": " + key + " is an empty list");
    return *array;
}

const std::vector<std::string>& ports_of(const Ports& ports, const std::string& cell, const std::string& where)
{
    auto found = ports.find(cell);
    if (found == ports.end())
        throw Error(where + ": cell " + cell + " is not in the kit netlist " + kit::cell_netlist());
    return found->second;
}

void check_pin(const std::vector<std::string>& ports, const std::string& cell, const std::string& pin,
               const std::string& where)
{
    if (std::find(ports.begin(), ports.end(), pin) == ports.end())
        throw Error(where + ": " + cell + " has no pin " + pin);
    if (supply_port(pin))
        throw Error(where + ": " + pin + " of " + cell + " is a supply pin");
}

// {B = 1}: levels of side inputs, 0 or 1
std::map<std::string, bool> levels_of(const toml::table& owner, const std::string& cell,
                                      const std::vector<std::string>& ports, const std::set<std::string>& taken,
                                      const std::string& path)
{
    std::map<std::string, bool> levels;
    const toml::node* node = owner.get("sides");
    if (!node)
        return levels;
    const toml::table& table = table_of(*node, "sides", path);
    for (const auto& [key, value] : table) {
        std::string pin(key.str());
        const std::string where = toml_place(path, value);
        check_pin(ports, cell, pin, where);
        if (taken.count(pin))
            throw Error(where + ": sides sets " + pin + ", which is on the path");
        const toml::value<int64_t>* level = value.as_integer();
        if (!level || (level->get() != 0 && level->get() != 1))
            throw Error(where + ": sides." + pin + " must be 0 or 1");
        levels[pin] = level->get() == 1;
    }
    return levels;
}

std::string route_origin(const LayerCapacitance& layer, double length)
{
    return fmt::format("{} um of {} at {:.6g} fF/um (CPERSQDIST {}, WIDTH {}, EDGECAPACITANCE {})", length,
                       layer.layer, layer.farads_per_um() * 1e15, layer.area.where.str(), layer.width.where.str(),
                       layer.edge.where.str());
}

Net net_of(const toml::table& stage, const std::string& where, const std::string& path, const std::string& tech_lef,
           std::map<std::string, LayerCapacitance>& layers)
{
    const toml::node* fixed = stage.get("net_ff");
    const toml::node* route = stage.get("net_route");
    const toml::node* top = stage.get("net_top_load_index");
    int given = int(fixed != nullptr) + int(route != nullptr) + int(top != nullptr);
    if (given != 1)
        throw Error(where + ": give exactly one of net_ff, net_route and net_top_load_index");

    Net net;
    if (fixed) {
        double femtofarads = positive_of(*fixed, "net_ff", path);
        net.capacitance = femtofarads * 1e-15;
        net.origin = fmt::format("{} fF from {}", femtofarads, toml_place(path, *fixed));
    } else if (route) {
        const toml::table& table = table_of(*route, "net_route", path);
        const std::string inner = toml_place(path, *route) + ": net_route";
        toml_only_keys(table, {"layer", "length_um"}, inner);
        net.route_layer = text_of(toml_required(table, "layer", "layer", inner), "net_route.layer", path);
        net.route_um = positive_of(toml_required(table, "length_um", "length_um", inner), "net_route.length_um", path);
        auto found = layers.find(net.route_layer);
        if (found == layers.end())
            found = layers.emplace(net.route_layer, read_layer_capacitance(tech_lef, net.route_layer)).first;
        net.route = found->second;
        net.capacitance = net.route->farads_per_um() * net.route_um;
        net.origin = route_origin(*net.route, net.route_um);
    } else {
        const toml::value<bool>* flag = top->as_boolean();
        if (!flag || !flag->get())
            throw Error(toml_place(path, *top) + ": net_top_load_index must be true where it is given");
        net.top_load_index = true;
        net.origin = "top load index of the stage's kit arc";
    }
    return net;
}

bool plain_name(const std::string& name)
{
    if (name.empty())
        return false;
    for (char c : name)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '-'))
            return false;
    return true;
}

Chain read_chain_with(const std::string& path, const std::string& tech_lef, const Ports& ports,
                      std::map<std::string, LayerCapacitance>& layers)
{
    toml::table root = read_toml(path);

    Chain chain;
    chain.file = path;
    toml_only_keys(root, {"name", "source_slew_ns", "stage"}, path);
    chain.name = text_of(toml_required(root, "name", "name", path), "name", path);
    if (!plain_name(chain.name))
        throw Error(toml_place(path, *root.get("name")) + ": name must be letters, digits, _ and -");
    chain.source_slew = positive_of(toml_required(root, "source_slew_ns", "source_slew_ns", path), "source_slew_ns", path) * 1e-9;

    for (const char* pin : {kChainEndInput, kChainEndOutput})
        check_pin(ports_of(ports, kChainEndCell, path), kChainEndCell, pin, path);
    chain.ports[kChainEndCell] = ports.at(kChainEndCell);

    const toml::array& stages = list_of(toml_required(root, "stage", "stage", path), "stage", path);
    for (size_t number = 1; number <= stages.size(); ++number) {
        const toml::node& node = *stages.get(number - 1);
        const toml::table& table = table_of(node, "stage", path);
        const std::string where = fmt::format("{}: stage {}", toml_place(path, node), number);
        toml_only_keys(table, {"cell", "input", "output", "sides", "net_ff", "net_route", "net_top_load_index", "fanout"},
                  where);

        Stage stage;
        stage.where = {path, int(node.source().begin.line)};
        stage.cell = text_of(toml_required(table, "cell", "cell", where), "cell", path);
        const auto& cell_ports = ports_of(ports, stage.cell, where);
        stage.input = text_of(toml_required(table, "input", "input", where), "input", path);
        stage.output = text_of(toml_required(table, "output", "output", where), "output", path);
        check_pin(cell_ports, stage.cell, stage.input, where);
        check_pin(cell_ports, stage.cell, stage.output, where);
        if (stage.input == stage.output)
            throw Error(where + ": input and output are both " + stage.input);
        stage.sides = levels_of(table, stage.cell, cell_ports, {stage.input, stage.output}, path);
        stage.net = net_of(table, where, path, tech_lef, layers);
        chain.ports[stage.cell] = cell_ports;

        // fanout
        if (const toml::node* fanout = table.get("fanout")) {
            const toml::array& items = list_of(*fanout, "fanout", path);
            for (const toml::node& item : items) {
                const toml::table& entry = table_of(item, "fanout", path);
                const std::string inner = toml_place(path, item) + ": fanout";
                toml_only_keys(entry, {"cell", "pin", "sides"}, inner);
                Fanout load;
                load.cell = text_of(toml_required(entry, "cell", "cell", inner), "fanout.cell", path);
                const auto& load_ports = ports_of(ports, load.cell, inner);
                load.pin = text_of(toml_required(entry, "pin", "pin", inner), "fanout.pin", path);
                check_pin(load_ports, load.cell, load.pin, inner);
                load.sides = levels_of(entry, load.cell, load_ports, {load.pin}, path);
                chain.ports[load.cell] = load_ports;
                stage.fanout.push_back(load);
            }
        }
        chain.stages.push_back(stage);
    }
    return chain;
}

}  // namespace

bool supply_port(const std::string& port) { return port == "VDD" || port == "VSS"; }

Chain read_chain(const std::string& path, const std::string& tech_lef)
{
    std::map<std::string, LayerCapacitance> layers;
    return read_chain_with(path, tech_lef, spice::read_subckt_ports(kit::cell_netlist()), layers);
}

Chain read_chain(const std::string& path) { return read_chain(path, kit::tech_lef()); }

std::vector<Chain> read_chains(const std::string& folder)
{
    if (!fs::is_directory(folder))
        throw Error(folder + ": no such folder of chain descriptions");
    std::vector<std::string> files;
    for (const auto& entry : fs::directory_iterator(folder))
        if (entry.is_regular_file() && entry.path().extension() == ".toml")
            files.push_back(entry.path().string());
    std::sort(files.begin(), files.end());
    if (files.empty())
        throw Error(folder + ": no chain descriptions (*.toml)");

    Ports ports = spice::read_subckt_ports(kit::cell_netlist());
    std::map<std::string, LayerCapacitance> layers;
    std::vector<Chain> chains;
    std::map<std::string, std::string> named;
    for (const auto& file : files) {
        Chain chain = read_chain_with(file, kit::tech_lef(), ports, layers);
        auto [earlier, fresh] = named.emplace(chain.name, file);
        if (!fresh)
            throw Error(file + ": chain " + chain.name + " is also named in " + earlier->second);
        chains.push_back(std::move(chain));
    }
    return chains;
}

}  // namespace dapath::calibrate
