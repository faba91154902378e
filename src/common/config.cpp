// ---------------------------------------------------------------------------
// config.cpp  dapath.toml and command-line selections
// ---------------------------------------------------------------------------
#include "common/config.hpp"
#include "common/error.hpp"

#include <algorithm>
#include <charconv>
#include <limits>
#include <sched.h>
#include <set>
#include <thread>
#include <sstream>
#include <toml++/toml.hpp>

namespace dapath {

std::string toml_place(const std::string& path, const toml::node& node)
{
    const auto line = node.source().begin.line;
    return line > 0 ? path + ":" + std::to_string(line) : path;
}

void toml_only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where)
{
    for (const auto& [key, value] : table)
        if (!allowed.count(std::string(key.str())))
            throw Error(where + ": unknown key " + std::string(key.str()));
}

const toml::node& toml_required(const toml::table& table, const std::string& key, const std::string& name,
                                const std::string& path)
{
    const toml::node* node = table.get(key);
    if (!node)
        throw Error(path + ": " + name + " is missing");
    return *node;
}

namespace {

bool listed(const std::vector<std::string>& list, const std::string& name)
{
    return std::find(list.begin(), list.end(), name) != list.end();
}

std::vector<std::string> names(const toml::node& node, const std::string& name, const std::string& path)
{
    const toml::array* array = node.as_array();
    if (!array)
        throw Error(toml_place(path, node) + ": " + name + " must be a list of names");
    if (array->empty())
        throw Error(toml_place(path, node) + ": " + name + " lists no name");

    std::vector<std::string> list;
    for (const toml::node& item : *array) {
        const toml::value<std::string>* text = item.as_string();
        if (!text)
            throw Error(toml_place(path, item) + ": " + name + " must be a list of names");
        const std::string& value = text->get();
        if (value.empty())
            throw Error(toml_place(path, item) + ": " + name + " holds an empty name");
        if (listed(list, value))
            throw Error(toml_place(path, item) + ": " + name + " lists " + value + " twice");
        list.push_back(value);
    }
    return list;
}

int64_t whole_number(const toml::table& table, const std::string& key, int64_t least, int64_t most,
                     const std::string& path)
{
    const std::string name = "characterise." + key;
    const std::string range = "a whole number from " + std::to_string(least) + " to " + std::to_string(most);

    const toml::node& node = toml_required(table, key, name, path);
    const toml::value<int64_t>* number = node.as_integer();
    if (!number)
        throw Error(toml_place(path, node) + ": " + name + " must be " + range);
    const int64_t value = number->get();
    if (value < least || value > most)
        throw Error(toml_place(path, node) + ": " + name + " must be " + range + ", not " + std::to_string(value));
    return value;
}

}  // namespace

toml::table read_toml(const std::string& path)
{
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& error) {
        std::ostringstream message;
        message << path << ":" << error.source().begin.line << ": " << error.description();
        throw Error(message.str());
    }
}

// ---------------------------------------------------------------------------
// dapath.toml
// ---------------------------------------------------------------------------

Config read_config(const std::string& path)
{
    toml::table root = read_toml(path);

    Config config;
    config.path = path;
    toml_only_keys(root, {"corners", "characterise", "sample"}, path);
    config.corners = names(toml_required(root, "corners", "corners", path), "corners", path);

    // [characterise]
    const toml::node& section = toml_required(root, "characterise", "[characterise]", path);
    const toml::table* characterise = section.as_table();
    if (!characterise)
        throw Error(toml_place(path, section) + ": characterise must be a table");
    toml_only_keys(*characterise, {"cells", "seed", "unseen_points", "halving_every"}, path + ": [characterise]");
    config.cells = names(toml_required(*characterise, "cells", "characterise.cells", path), "characterise.cells", path);

    // Five unseen points an arc and a halved step every tenth point are the
    // specification's least checks, so a value that would weaken either gate
    // is refused rather than clamped.
    config.seed          = uint32_t(whole_number(*characterise, "seed", 0, std::numeric_limits<uint32_t>::max(), path));
    config.unseen_points = int(whole_number(*characterise, "unseen_points", 5, std::numeric_limits<int>::max(), path));
    config.halving_every = int(whole_number(*characterise, "halving_every", 1, 10, path));

    // [sample]
    if (const toml::node* node = root.get("sample")) {
        const toml::table* sample = node->as_table();
        if (!sample)
            throw Error(toml_place(path, *node) + ": sample must be a table");
        for (const auto& [key, cells] : *sample) {
            const std::string corner(key.str());
            const std::string name = "sample." + corner;
            if (!listed(config.corners, corner))
                throw Error(toml_place(path, cells) + ": " + name + " is not one of corners");
            std::vector<std::string> list = names(cells, name, path);
            for (const auto& cell : list)
                if (!listed(config.cells, cell))
                    throw Error(toml_place(path, cells) + ": " + name + " names " + cell +
                                ", which is not in characterise.cells");
            config.sample[corner] = list;
        }
    }
    return config;
}

// ---------------------------------------------------------------------------
// command line
// ---------------------------------------------------------------------------

std::vector<std::string> select_corners(const Config& config, const std::optional<std::string>& list)
{
    if (!list)
        return config.corners;

    std::vector<std::string> chosen;
    size_t start = 0;
    for (int position = 1;; ++position) {
        const size_t comma = list->find(',', start);
        const std::string name = list->substr(start, comma == std::string::npos ? std::string::npos : comma - start);
        if (name.empty())
            throw Error("--corners \"" + *list + "\": item " + std::to_string(position) + " is empty");
        if (listed(chosen, name))
            throw Error("--corners \"" + *list + "\": " + name + " is given twice");
        if (!listed(config.corners, name))
            throw Error("--corners \"" + *list + "\": " + name + " is not one of the corners of " + config.path);
        chosen.push_back(name);

        if (comma == std::string::npos)
            return chosen;
        start = comma + 1;
    }
}

int usable_cores()
{
    // the affinity mask, so that taskset and CI limits are obeyed
    cpu_set_t set;
    CPU_ZERO(&set);
    if (sched_getaffinity(0, sizeof set, &set) == 0)
        return std::max(1, CPU_COUNT(&set));
    return int(std::max(1u, std::thread::hardware_concurrency()));
}

int select_jobs(const std::optional<std::string>& jobs)
{
    if (!jobs)
        return 0;

    int count = 0;
    const char* end = jobs->data() + jobs->size();
    const auto [stop, status] = std::from_chars(jobs->data(), end, count);
    if (jobs->empty() || status != std::errc() || stop != end)
        throw Error("-j \"" + *jobs + "\": expected a whole number of workers");
    if (count < 1)
        throw Error("-j " + *jobs + ": at least one worker is needed");
    return count;
}

}  // namespace dapath
