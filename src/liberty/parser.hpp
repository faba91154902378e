// ---------------------------------------------------------------------------
// parser.hpp  Liberty syntax tree with file and line
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"

#include <optional>
#include <string>
#include <vector>

namespace dapath::liberty {

// name : value ;          simple, one value
// name (v1, v2, ...) ;    complex, quoted strings unquoted, numbers as text
struct Attribute {
    std::string name;
    std::vector<std::string> values;
    bool complex = false;
    Location where;
};

struct Group {
    std::string type;               // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> args;  // names inside the parentheses, unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    Location where;

    const Attribute* attribute(const std::string& name) const;
    std::optional<std::string> simple(const std::string& name) const;
    double number(const std::string& name) const;  // required simple attribute
    std::vector<const Group*> children(const std::string& type) const;
    const Group* child(const std::string& type, const std::string& arg) const;
};

Group parse_file(const std::string& path);
Group parse_text(const std::string& text, const std::string& file_name);

// "0.0186, 0.0966, 0.174" -> {0.0186, 0.0966, 0.174}
std::vector<double> number_list(const std::string& text, const Location& where);

}  // namespace dapath::liberty
