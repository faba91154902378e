// ---------------------------------------------------------------------------
// deck.cpp  deck templates and instance lines
// ---------------------------------------------------------------------------
#include "spice/deck.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/folders.hpp"

#include <cctype>
#include <fmt/format.h>
#include <filesystem>
#include <set>

namespace dapath::spice {

namespace {

bool field_name(const std::string& name)
{
    if (name.empty() || !(std::isupper(static_cast<unsigned char>(name[0])) || name[0] == '_'))
        return false;
    for (char c : name)
        if (!(std::isupper(static_cast<unsigned char>(c)) || std::isdigit(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

}  // namespace

std::string fill_template(const std::string& text, const std::string& template_name,
                          const std::map<std::string, std::string>& fields)
{
    std::string deck;
    std::set<std::string> used;
    int line = 1;
    size_t at = 0;

    auto where = [&] { return template_name + ":" + std::to_string(line); };

    while (at < text.size()) {
        size_t open = text.find("{{", at);
        size_t close = text.find("}}", at);
        size_t next = std::min(open, close);
        if (next == std::string::npos) {
            deck.append(text, at, std::string::npos);
            break;
        }
        for (size_t i = at; i < next; ++i)
            if (text[i] == '\n')
                ++line;
        deck.append(text, at, next - at);

        if (close < open)
            throw Error(where() + ": \"}}\" without \"{{\"");
        size_t end = text.find("}}", open + 2);
        size_t newline = text.find('\n', open);
        if (end == std::string::npos || (newline != std::string::npos && newline < end))
            throw Error(where() + ": \"{{\" without \"}}\" on its line");
        std::string name = text.substr(open + 2, end - open - 2);
        if (!field_name(name))
            throw Error(where() + ": {{" + name + "}} is not a field name (capitals, digits and _)");
        auto value = fields.find(name);
        if (value == fields.end())
            throw Error(where() + ": field {{" + name + "}} not filled");

        deck += value->second;
        used.insert(name);
        at = end + 2;
    }

    for (const auto& [name, value] : fields)
        if (!used.count(name))
            throw Error(template_name + ": field " + name + " given, but the template has no {{" + name + "}}");
    return deck;
}

std::string render_deck(const std::string& template_name,
                        const std::map<std::string, std::string>& fields)
{
    std::string path = deck_template(template_name);
    if (!std::filesystem::is_regular_file(path))
        throw Error("deck template " + template_name + ": no file " + path);
    return fill_template(read_file(path), template_name, fields);
}

std::string instance_line(const std::string& name, const std::string& cell, const std::vector<std::string>& ports,
                          const std::map<std::string, std::string>& nets, const std::string& open_prefix)
{
    std::string line = fmt::format("{:<7} ", name);
    for (const auto& port : ports) {
        auto found = nets.find(port);
        if (port == "VDD")
            line += "VDD ";
        else if (port == "VSS")
            line += "0 ";
        else if (found != nets.end())
            line += found->second + " ";
        else
            line += open_prefix + "_" + port + " ";
    }
    return line + cell;
}

}  // namespace dapath::spice
