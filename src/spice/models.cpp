// ---------------------------------------------------------------------------
// models.cpp  device corner sections and the corner switch
// ---------------------------------------------------------------------------
#include "spice/models.hpp"
#include "common/numbers.hpp"
#include "common/files.hpp"

#include <fmt/format.h>

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

namespace dapath::spice {

namespace {

struct Line {
    std::string text;
    int number = 0;
};

std::string lower(std::string text)
{
    for (auto& c : text)
        c = char(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string strip_comment(const std::string& text)
{
    std::string kept;
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] == ';')
            break;
        if (text[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(text[i - 1]))))
            break;
        kept += text[i];
    }
    return kept;
}

// comments dropped, continuations joined
std::vector<Line> logical_lines(const std::string& text)
{
    std::vector<Line> lines;
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    while (std::getline(in, raw)) {
        ++number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        size_t first = raw.find_first_not_of(" \t");
        if (first == std::string::npos || raw[first] == '*')
            continue;
        std::string body = strip_comment(raw.substr(first));
        if (body[0] == '+' && !lines.empty()) {
            lines.back().text += " " + body.substr(1);
            continue;
        }
        lines.push_back({body, number});
    }
    return lines;
}

std::vector<std::string> words(const std::string& text)
{
    std::vector<std::string> result;
    std::istringstream in(text);
    std::string word;
    while (in >> word)
        result.push_back(word);
    return result;
}

bool is_name(const std::string& text)
{
    if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_'))
        return false;
    for (char c : text)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

// `.param a = 1.0 b=2` -> {a, 1.0}, {b, 2}
std::vector<ModelParam> read_params(const std::string& body, const Location& where)
{
    std::string joined;
    for (size_t i = 0; i < body.size(); ++i) {
        if (body[i] == '=') {
            while (!joined.empty() && std::isspace(static_cast<unsigned char>(joined.back())))
                joined.pop_back();
            joined += '=';
            while (i + 1 < body.size() && std::isspace(static_cast<unsigned char>(body[i + 1])))
                ++i;
            continue;
        }
        joined += body[i];
    }

    std::vector<ModelParam> params;
    for (const auto& assignment : words(joined)) {
        auto equal = assignment.find('=');
        if (equal == std::string::npos)
            throw Error(where.str() + ": .param needs name=value, found '" + assignment + "'");
        std::string name = assignment.substr(0, equal);
        std::string text = assignment.substr(equal + 1);
        if (!is_name(name))
            throw Error(where.str() + ": bad .param name '" + name + "'");
        double value = 0.0;
        if (!parse_number(text, value))
            throw Error(where.str() + ": .param " + name + " is not a plain number ('" + text + "')");
        params.push_back({name, value, where});
    }
    if (params.empty())
        throw Error(where.str() + ": empty .param line");
    return params;
}

}  // namespace

std::map<std::string, ModelSection> read_model_sections(const std::string& path)
{
    std::string text = read_file(path);

    std::map<std::string, ModelSection> sections;
    ModelSection* open = nullptr;

    for (const auto& line : logical_lines(text)) {
        Location where{path, line.number};
        auto tokens = words(line.text);
        std::string keyword = lower(tokens[0]);

        if (keyword == ".lib") {
            // `.lib FILE SECTION` is a call into another file, not a section
            if (tokens.size() == 3)
                continue;
            if (tokens.size() != 2)
                throw Error(where.str() + ": .LIB needs one section name");
            if (open)
                throw Error(where.str() + ": .LIB " + tokens[1] + " inside section " + open->name
                            + " opened at line " + std::to_string(open->where.line));
            if (sections.count(tokens[1]))
                throw Error(where.str() + ": section " + tokens[1] + " already defined at line "
                            + std::to_string(sections[tokens[1]].where.line));
            open = &sections[tokens[1]];
            open->name = tokens[1];
            open->where = where;
            continue;
        }

        if (keyword == ".endl") {
            if (!open)
                throw Error(where.str() + ": .ENDL without .LIB");
            if (tokens.size() > 1 && tokens[1] != open->name)
                throw Error(where.str() + ": .ENDL " + tokens[1] + " closes section " + open->name);
            open = nullptr;
            continue;
        }

        if (keyword == ".param" && open) {
            for (auto& param : read_params(line.text.substr(tokens[0].size()), where)) {
                for (const auto& earlier : open->params)
                    if (lower(earlier.name) == lower(param.name))
                        throw Error(where.str() + ": .param " + param.name + " repeats line "
                                    + std::to_string(earlier.where.line));
                open->params.push_back(std::move(param));
            }
        }
    }

    if (open)
        throw Error(open->where.str() + ": section " + open->name + " has no .ENDL");
    return sections;
}

std::string spice_number(double value)
{
    return fmt::format("{}", value);
}

std::vector<std::string> corner_switch(const ModelSection& section, double vdd, double temp_c)
{
    if (section.params.empty())
        throw Error(section.where.str() + ": section " + section.name + " has no parameters to switch");

    std::vector<std::string> lines;
    lines.reserve(section.params.size() + 3);
    for (const auto& param : section.params)
        lines.push_back("alterparam " + param.name + "=" + spice_number(param.value));
    lines.push_back("alterparam vdd=" + spice_number(vdd));
    lines.push_back("reset");
    lines.push_back("option temp=" + spice_number(temp_c));
    return lines;
}

}  // namespace dapath::spice
