// ---------------------------------------------------------------------------
// net_model.cpp  pi-segment RC trees of placed nets
// ---------------------------------------------------------------------------
#include "paths/net_model.hpp"
#include "place/layer_rc.hpp"

#include <fmt/format.h>
#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>

namespace dapath::paths {

namespace {

const lef::RoutingLayer& layer_of(const lef::Technology& technology, const char* name)
{
    for (const lef::RoutingLayer& layer : technology.routing)
        if (layer.name == name)
            return layer;
    throw Error(fmt::format("{}: no routing layer {} for the placement wires", technology.path, name));
}

// one SPEF resistor between two nodes of the net
struct Edge {
    int a = 0;
    int b = 0;
    double ohms = 0.0;
    bool via = false;
};

int segment_count(double length)
{
    int count = static_cast<int>(std::ceil(length / kSegmentLength - kLengthTolerance));
    return std::max(count, 1);
}

}  // namespace

double wire_ohms_per_um(const lef::Technology& technology)
{
    const lef::RoutingLayer& vertical = layer_of(technology, place::kVerticalLayer);
    const lef::RoutingLayer& horizontal = layer_of(technology, place::kHorizontalLayer);
    const double ohms = vertical.ohms_per_um();
    if (!(ohms > 0))
        throw Error(fmt::format("{}: {} has no resistance per um", technology.path, vertical.name));
    if (std::fabs(horizontal.ohms_per_um() - ohms) > 1e-9 * ohms)
        throw Error(fmt::format("{}: {} has {:.6g} ohm/um and {} {:.6g} ohm/um, so a wire's length cannot be "
                                "read from its resistance",
                                technology.path, vertical.name, ohms, horizontal.name, horizontal.ohms_per_um()));
    return ohms;
}

double NetModel::total_ohms() const
{
    double sum = 0.0;
    for (const Resistor& resistor : resistors)
        sum += resistor.ohms;
    return sum;
}

double NetModel::total_farads() const
{
    double sum = 0.0;
    for (const Capacitor& capacitor : capacitors)
        sum += capacitor.farads;
    return sum;
}

// ---------------------------------------------------------------------------
// model
// ---------------------------------------------------------------------------

NetModel model_net(const spef::Net& net, double ohms_per_um)
{
    if (!(ohms_per_um > 0))
        throw Error(fmt::format("net {}: wire resistance {} ohm/um is not above 0", net.name, ohms_per_um));
    const std::string where = net.where.str();
    NetModel model;
    model.net = net.name;
    model.where = net.where;

    // nodes of the SPEF, pins first
    std::vector<std::string> names;
    std::map<std::string, int> index;
    auto node_of = [&](const std::string& name) {
        auto [found, fresh] = index.emplace(name, static_cast<int>(names.size()));
        if (fresh)
            names.push_back(name);
        return found->second;
    };
    std::map<std::string, const spef::Connection*> pins;
    for (const spef::Connection& connection : net.connections) {
        if (!pins.emplace(connection.name, &connection).second)
            throw Error(fmt::format("{}: pin {} of net {} given twice", connection.where.str(), connection.name,
                                    net.name));
        node_of(connection.name);
    }

    // driver
    int driver = -1;
    for (const spef::Connection& connection : net.connections) {
        if (connection.direction == 'B')
            throw Error(fmt::format("{}: pin {} of net {} is bidirectional, so the driver is not known",
                                    connection.where.str(), connection.name, net.name));
        bool drives = connection.port ? connection.direction == 'I' : connection.direction == 'O';
        if (!drives)
            continue;
        if (driver >= 0)
            throw Error(fmt::format("{}: net {} has two drivers, {} and {}", connection.where.str(), net.name,
                                    names[driver], connection.name));
        driver = index.at(connection.name);
    }
    if (driver < 0)
        throw Error(fmt::format("{}: net {} has no driver (output pin or input port)", where, net.name));

    // resistors
    std::vector<Edge> edges;
    for (const spef::Resistor& resistor : net.resistors) {
        if (resistor.from == resistor.to) {
            ++model.dropped_loops;
            continue;
        }
        if (!(resistor.ohms > 0))
            throw Error(fmt::format("{}: resistor of net {} between {} and {} has no resistance",
                                    resistor.where.str(), net.name, resistor.from, resistor.to));
        bool via = pins.count(resistor.from) || pins.count(resistor.to);
        edges.push_back({node_of(resistor.from), node_of(resistor.to), resistor.ohms, via});
    }

    // capacitors, grounded
    for (const spef::Capacitor& capacitor : net.capacitors)
        if (capacitor.other.empty())
            node_of(capacitor.node);
    std::vector<double> at_node(names.size(), 0.0), lumped(names.size(), 0.0);
    for (const spef::Capacitor& capacitor : net.capacitors) {
        if (capacitor.other.empty()) {
            int node = index.at(capacitor.node);
            (pins.count(capacitor.node) ? lumped : at_node)[node] += capacitor.farads;
            continue;
        }
        bool first = index.count(capacitor.node), second = index.count(capacitor.other);
        if (first == second)
            throw Error(fmt::format("{}: coupling capacitor of net {} between {} and {} has {} of its nodes in the net",
                                    capacitor.where.str(), net.name, capacitor.node, capacitor.other,
                                    first ? "both" : "neither"));
        lumped[index.at(first ? capacitor.node : capacitor.other)] += capacitor.farads;
    }

    // tree from the driver
    const int count = static_cast<int>(names.size());
    if (static_cast<int>(edges.size()) > count - 1)
        throw Error(fmt::format("{}: net {} has {} resistors on {} nodes, so its RC network holds a loop", where,
                                net.name, edges.size(), count));
    std::vector<std::vector<int>> touching(count);
    for (size_t e = 0; e < edges.size(); ++e) {
        touching[edges[e].a].push_back(static_cast<int>(e));
        touching[edges[e].b].push_back(static_cast<int>(e));
    }
    std::vector<int> parent_edge(count, -1), parent(count, -1), order;
    std::vector<bool> reached(count, false);
    std::vector<int> stack = {driver};
    reached[driver] = true;
    while (!stack.empty()) {
        int node = stack.back();
        stack.pop_back();
        order.push_back(node);
        // reversed, so that children are visited in file order
        for (auto e = touching[node].rbegin(); e != touching[node].rend(); ++e) {
            int next = edges[*e].a == node ? edges[*e].b : edges[*e].a;
            if (*e == parent_edge[node])
                continue;
            if (reached[next])
                throw Error(fmt::format("{}: net {} has a loop through {}", where, net.name, names[next]));
            reached[next] = true;
            parent[next] = node;
            parent_edge[next] = *e;
            stack.push_back(next);
        }
    }
    for (int node = 0; node < count; ++node)
        if (!reached[node])
            throw Error(fmt::format("{}: {} of net {} is not connected to its driver {}", where, names[node],
                                    net.name, names[driver]));
    auto is_wire = [&](int e) { return e >= 0 && !edges[e].via; };

    // capacitance from the leaves of each wire group
    std::vector<double> wire_farads(edges.size(), 0.0), beyond(count, 0.0);
    std::vector<int> group(count, -1);
    for (int node : order)
        if (!pins.count(names[node]))
            group[node] = is_wire(parent_edge[node]) ? group[parent[node]] : node;
    for (auto it = order.rbegin(); it != order.rend(); ++it) {
        int node = *it;
        if (group[node] < 0 || !is_wire(parent_edge[node]))
            continue;
        double farads = 2 * at_node[node] - beyond[node];
        wire_farads[parent_edge[node]] = farads;
        beyond[parent[node]] += farads;
    }
    std::map<int, std::vector<int>> wires_of;  // group root to its wires
    std::map<int, double> node_sum;
    for (int node = 0; node < count; ++node) {
        if (group[node] < 0)
            continue;
        node_sum[group[node]] += at_node[node];
        if (is_wire(parent_edge[node]))
            wires_of[group[node]].push_back(parent_edge[node]);
    }
    for (const auto& [root, sum] : node_sum) {
        const std::vector<int>& wires = wires_of[root];
        if (wires.empty()) {
            lumped[root] += sum;
            continue;
        }
        double solved = 0.0, ohms = 0.0;
        bool negative = false;
        for (int e : wires) {
            solved += wire_farads[e];
            ohms += edges[e].ohms;
            negative = negative || wire_farads[e] < 0;
        }
        if (negative || !(solved > 0)) {
            if (sum > 0)
                ++model.shared_by_resistance;
            for (int e : wires)
                wire_farads[e] = sum * edges[e].ohms / ohms;
        } else {
            for (int e : wires)
                wire_farads[e] *= sum / solved;
        }
    }

    // tree nodes
    std::vector<bool> kept(count, false);
    for (int node = 0; node < count; ++node) {
        bool via = std::any_of(touching[node].begin(), touching[node].end(), [&](int e) { return edges[e].via; });
        kept[node] = pins.count(names[node]) || touching[node].size() != 2 || via || lumped[node] != 0;
    }

    // model nodes, numbered from the driver outwards
    std::vector<int> model_index(count, -1);
    std::vector<double> node_farads;
    int wire_nodes = 0;
    auto add_node = [&](Node node) {
        model.nodes.push_back(std::move(node));
        node_farads.push_back(0.0);
        return static_cast<int>(model.nodes.size()) - 1;
    };
    auto wire_node = [&]() { return add_node({net.name + ":" + std::to_string(wire_nodes++), false, false, 0, ""}); };
    auto model_node = [&](int node) {
        if (model_index[node] >= 0)
            return model_index[node];
        auto pin = pins.find(names[node]);
        if (pin != pins.end())
            model_index[node] = add_node({names[node], true, pin->second->port, pin->second->direction,
                                          pin->second->cell});
        else
            model_index[node] = wire_node();
        node_farads[model_index[node]] += lumped[node];
        return model_index[node];
    };
    model.driver = model_node(driver);

    // vias and branches
    for (int node : order) {
        if (!kept[node])
            continue;
        int from = model_node(node);
        for (int e : touching[node]) {
            int child = edges[e].a == node ? edges[e].b : edges[e].a;
            if (parent_edge[child] != e)
                continue;
            if (edges[e].via) {
                model.resistors.push_back({from, model_node(child), edges[e].ohms, true});
                continue;
            }

            // run of wire down to the next tree node
            std::vector<int> run = {e};
            int end = child;
            while (!kept[end]) {
                for (int next : touching[end])
                    if (next != parent_edge[end]) {
                        run.push_back(next);
                        end = edges[next].a == end ? edges[next].b : edges[next].a;
                        break;
                    }
            }

            Branch branch;
            branch.from = from;
            std::vector<double> lengths, farads;
            for (int wire : run) {
                branch.ohms += edges[wire].ohms;
                branch.farads += wire_farads[wire];
                lengths.push_back(edges[wire].ohms / ohms_per_um);
                farads.push_back(wire_farads[wire]);
            }
            branch.length = branch.ohms / ohms_per_um;
            const int segments = segment_count(branch.length);

            // capacitance of the branch from its start to a point along it
            auto farads_to = [&](double point) {
                if (point >= branch.length)
                    return branch.farads;
                double sum = 0.0, start = 0.0;
                for (size_t w = 0; w < lengths.size() && start < point; ++w) {
                    double share = std::min(1.0, (point - start) / lengths[w]);
                    sum += share * farads[w];
                    start += lengths[w];
                }
                return sum;
            };

            branch.nodes.push_back(from);
            for (int s = 0; s < segments; ++s) {
                int next = s + 1 == segments ? model_node(end) : wire_node();
                double start = branch.length * s / segments;
                double stop = s + 1 == segments ? branch.length : branch.length * (s + 1) / segments;
                double segment_farads = farads_to(stop) - farads_to(start);
                node_farads[branch.nodes.back()] += segment_farads / 2;
                node_farads[next] += segment_farads / 2;
                model.resistors.push_back({branch.nodes.back(), next, branch.ohms / segments, false});
                branch.nodes.push_back(next);
            }
            branch.to = branch.nodes.back();
            model.branches.push_back(branch);
        }
    }

    // pins, loads and capacitors
    for (const spef::Connection& connection : net.connections) {
        int node = model_index[index.at(connection.name)];
        model.pins[connection.name] = node;
        if (node != model.driver)
            model.loads.push_back(node);
    }
    for (size_t node = 0; node < node_farads.size(); ++node)
        if (node_farads[node] != 0)
            model.capacitors.push_back({static_cast<int>(node), node_farads[node]});
    return model;
}

std::vector<NetModel> model_nets(const spef::Spef& spef, double ohms_per_um)
{
    std::vector<NetModel> models;
    for (const spef::Net& net : spef.nets)
        models.push_back(model_net(net, ohms_per_um));
    return models;
}

// ---------------------------------------------------------------------------
// SPICE elements
// ---------------------------------------------------------------------------

namespace {

std::string spice_form(const std::string& name, std::map<std::string, std::string>& forms,
                       std::map<std::string, std::string>& taken, const char* kind)
{
    auto known = forms.find(name);
    if (known != forms.end())
        return known->second;
    if (name.empty())
        throw Error(fmt::format("empty {} name", kind));
    std::string form, folded;
    for (char c : name) {
        bool safe = std::isalnum(static_cast<unsigned char>(c)) || c == '_';
        form += safe ? c : '_';
        folded += safe ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
    }
    if (folded == "0" || folded == "gnd")
        throw Error(fmt::format("{} {} would be ground in ngspice", kind, name));
    auto [other, fresh] = taken.emplace(folded, name);
    if (!fresh)
        throw Error(fmt::format("{}s {} and {} both give ngspice name {}", kind, other->second, name, form));
    forms.emplace(name, form);
    return form;
}

}  // namespace

std::string SpiceNames::node(const std::string& name)
{
    return spice_form(name, nodes_, node_forms_, "node");
}

std::string SpiceNames::net(const std::string& name)
{
    return spice_form(name, nets_, net_forms_, "net");
}

SpiceNet spice_net(const NetModel& model, SpiceNames& names)
{
    SpiceNet result;
    const std::string stem = names.net(model.net);
    std::vector<std::string> nodes;
    for (const Node& node : model.nodes)
        nodes.push_back(names.node(node.name));

    result.elements = fmt::format("* net {}, {} nodes, {:.6e} ohm, {:.6e} F\n", model.net, model.nodes.size(),
                                  model.total_ohms(), model.total_farads());
    for (size_t r = 0; r < model.resistors.size(); ++r) {
        const Resistor& resistor = model.resistors[r];
        result.elements += fmt::format("R{}_{} {} {} {:.6e}\n", stem, r, nodes[resistor.from], nodes[resistor.to],
                                       resistor.ohms);
    }
    for (size_t c = 0; c < model.capacitors.size(); ++c) {
        const Capacitor& capacitor = model.capacitors[c];
        result.elements += fmt::format("C{}_{} {} 0 {:.6e}\n", stem, c, nodes[capacitor.node], capacitor.farads);
    }
    for (const auto& [pin, node] : model.pins)
        result.pins[pin] = nodes[node];
    return result;
}

// ---------------------------------------------------------------------------
// SPEF
// ---------------------------------------------------------------------------

namespace {

// SPEF escapes every character of a name but letters, digits, '_', the bus
// brackets and the hierarchy divider
std::string escaped(const std::string& name)
{
    std::string text;
    for (char c : name) {
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '[' || c == ']' || c == '/'))
            text += '\\';
        text += c;
    }
    return text;
}

// instance:pin and net:index with the delimiter left bare
std::string spef_node(const Node& node)
{
    if (node.port)
        return escaped(node.name);
    size_t split = node.name.rfind(':');
    if (split == std::string::npos)
        throw Error(fmt::format("node {} is not instance:pin or net:index", node.name));
    return escaped(node.name.substr(0, split)) + ":" + escaped(node.name.substr(split + 1));
}

}  // namespace

std::string spef_text(const std::vector<NetModel>& nets, const std::string& design)
{
    std::string text = fmt::format("*SPEF \"ieee 1481-1999\"\n"
                                   "*DESIGN \"{}\"\n"
                                   "*DATE \"\"\n"
                                   "*VENDOR \"dapath\"\n"
                                   "*PROGRAM \"dapath net model\"\n"
                                   "*VERSION \"1.0\"\n"
                                   "*DESIGN_FLOW \"NAME_SCOPE LOCAL\" \"PIN_CAP NONE\"\n"
                                   "*DIVIDER /\n"
                                   "*DELIMITER :\n"
                                   "*BUS_DELIMITER []\n"
                                   "*T_UNIT 1 NS\n"
                                   "*C_UNIT 1 FF\n"
                                   "*R_UNIT 1 OHM\n"
                                   "*L_UNIT 1 HENRY\n",
                                   design);

    // ports
    std::map<std::string, char> ports;
    for (const NetModel& net : nets)
        for (const Node& node : net.nodes)
            if (node.port)
                ports.emplace(node.name, node.direction);
    if (!ports.empty()) {
        text += "\n*PORTS\n";
        for (const auto& [name, direction] : ports)
            text += fmt::format("{} {}\n", escaped(name), direction);
    }

    std::set<std::string> written;
    for (const NetModel& net : nets) {
        if (!written.insert(net.net).second)
            throw Error(fmt::format("net {} modelled twice", net.net));
        std::vector<std::string> nodes;
        for (const Node& node : net.nodes)
            nodes.push_back(spef_node(node));

        text += fmt::format("\n*D_NET {} {:.9g}\n*CONN\n", escaped(net.net), net.total_farads() * 1e15);
        for (const auto& [pin, node] : net.pins) {
            const Node& held = net.nodes[node];
            text += fmt::format("{} {} {}{}\n", held.port ? "*P" : "*I", nodes[node], held.direction,
                                held.cell.empty() ? "" : " *D " + held.cell);
        }
        text += "*CAP\n";
        for (size_t c = 0; c < net.capacitors.size(); ++c)
            text += fmt::format("{} {} {:.9g}\n", c + 1, nodes[net.capacitors[c].node],
                                net.capacitors[c].farads * 1e15);
        text += "*RES\n";
        for (size_t r = 0; r < net.resistors.size(); ++r) {
            const Resistor& resistor = net.resistors[r];
            text += fmt::format("{} {} {} {:.9g}\n", r + 1, nodes[resistor.from], nodes[resistor.to], resistor.ohms);
        }
        text += "*END\n";
    }
    return text;
}

}  // namespace dapath::paths
