// ---------------------------------------------------------------------------
// config.cpp  dapath.toml
// ---------------------------------------------------------------------------
#include "common/config.hpp"
#include "common/error.hpp"

#include <set>
#include <sstream>
#include <toml++/toml.hpp>

namespace dapath {

namespace {

std::vector<std::string> strings(toml::node_view<toml::node> node, const std::string& where)
{
    const toml::array* array = node.as_array();
    if (!array)
        throw Error(where + ": expected a list of names");
    std::vector<std::string> list;
    for (const auto& item : *array) {
        auto text = item.value<std::string>();
        if (!text)
            throw Error(where + ": expected a list of names");
        list.push_back(*text);
    }
    return list;
}

void only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where)
{
    for (const auto& [key, value] : table)
        if (!allowed.count(std::string(key.str())))
            throw Error(where + ": unknown key " + std::string(key.str()));
}

}  // namespace

Config read_config(const std::string& path)
{
    toml::table root;
    try {
        root = toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream message;
        message << path << ":" << error.source().begin.line << ": " << error.description();
        throw Error(message.str());
    }

    Config config;
    config.path = path;
    only_keys(root, {"corners", "characterise", "sample"}, path);
    config.corners = strings(root["corners"], path + ": corners");

    const toml::table* characterise = root["characterise"].as_table();
    if (!characterise)
        throw Error(path + ": missing [characterise]");
    only_keys(*characterise, {"cells", "seed", "unseen_points", "halving_every"}, path + ": [characterise]");
    config.cells = strings(root["characterise"]["cells"], path + ": characterise.cells");
    config.seed = unsigned(root["characterise"]["seed"].value_or<int64_t>(1));
    config.unseen_points = int(root["characterise"]["unseen_points"].value_or<int64_t>(5));
    config.halving_every = int(root["characterise"]["halving_every"].value_or<int64_t>(10));

    if (const toml::table* sample = root["sample"].as_table())
        for (const auto& [corner, cells] : *sample) {
            std::string name(corner.str());
            config.sample[name] = strings(root["sample"][name], path + ": sample." + name);
        }
    return config;
}

}  // namespace dapath
