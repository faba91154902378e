// ---------------------------------------------------------------------------
// config.hpp  dapath.toml and command-line selections
// ---------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <map>
#include <optional>
#include <string>
#include <set>
#include <toml++/toml.hpp>
#include <vector>

namespace dapath {

struct Config {
    std::string path;
    std::vector<std::string> corners;
    std::vector<std::string> cells;                          // characterised cells
    std::map<std::string, std::vector<std::string>> sample;  // corner -> cells
    uint32_t seed = 1;
    int unseen_points = 5;
    int halving_every = 10;
    std::string build_dir = "build";
};

// a TOML file, a syntax error named by file and line
toml::table read_toml(const std::string& path);

// file:line of a node, or the file alone when the parser kept no line
std::string toml_place(const std::string& path, const toml::node& node);

// refuses a key of `table` that `allowed` does not hold
void toml_only_keys(const toml::table& table, const std::set<std::string>& allowed, const std::string& where);

// the node of a key that must be given, `name` naming it in the error
const toml::node& toml_required(const toml::table& table, const std::string& key, const std::string& name,
                                const std::string& path);

// Every key is required with its type. A [sample] corner or cell must also
// stand in corners or characterise.cells.
Config read_config(const std::string& path);

// ---------------------------------------------------------------------------
// command line
// ---------------------------------------------------------------------------

// --corners: the configuration's corners when not given, each name once
std::vector<std::string> select_corners(const Config& config, const std::optional<std::string>& list);

// cores this process may run on
int usable_cores();

// -j: 0 when not given, which means one worker a usable core
int select_jobs(const std::optional<std::string>& jobs);

}  // namespace dapath
