// ---------------------------------------------------------------------------
// reader.cpp  SPEF parasitics of every net
// ---------------------------------------------------------------------------
#include "spef/reader.hpp"
#include "common/files.hpp"
#include "common/numbers.hpp"

#include <fmt/format.h>
#include <cctype>
#include <map>
#include <sstream>

namespace dapath::spef {

namespace {

std::vector<std::string> words_of(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    std::string word;
    while (in >> word)
        words.push_back(word);
    return words;
}

std::string unescaped(const std::string& name)
{
    std::string text;
    for (size_t i = 0; i < name.size(); ++i) {
        if (name[i] == '\\' && i + 1 < name.size())
            ++i;
        text += name[i];
    }
    return text;
}

bool is_index(const std::string& word)
{
    if (word.size() < 2 || word[0] != '*')
        return false;
    for (size_t i = 1; i < word.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(word[i])))
            return false;
    return true;
}

bool is_whole(const std::string& word)
{
    if (word.empty())
        return false;
    for (char c : word)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            return false;
    return true;
}

// unit words and their SI value
const std::map<std::string, std::map<std::string, double>>& unit_words()
{
    static const std::map<std::string, std::map<std::string, double>> words = {
        {"*T_UNIT", {{"S", 1.0}, {"NS", 1e-9}, {"PS", 1e-12}}},
        {"*C_UNIT", {{"F", 1.0}, {"PF", 1e-12}, {"FF", 1e-15}}},
        {"*R_UNIT", {{"OHM", 1.0}, {"KOHM", 1e3}}},
        {"*L_UNIT", {{"HENRY", 1.0}, {"MH", 1e-3}, {"UH", 1e-6}}},
    };
    return words;
}

class Reader {
public:
    explicit Reader(const std::string& path) : path_(path) { spef_.path = path; }

    Spef read()
    {
        std::istringstream in(read_file(path_));
        std::string line;
        while (std::getline(in, line)) {
            ++line_;
            words_ = words_of(line);
            if (words_.empty() || words_[0].rfind("//", 0) == 0)
                continue;
            take_line();
        }
        if (net_)
            throw Error(fmt::format("{}: net {} has no *END", net_->where.str(), net_->name));
        return std::move(spef_);
    }

private:
    enum class Section { header, name_map, ports, connections, capacitors, resistors };

    std::string at() const { return Location{path_, line_}.str(); }

    [[noreturn]] void fail(const std::string& message) const { throw Error(at() + ": " + message); }

    double value_of(const std::string& text, const char* what) const
    {
        double value = 0.0;
        if (!parse_number(text, value) || value < 0)
            fail(fmt::format("{} \"{}\" is not a number of at least 0", what, text));
        return value;
    }

    // *12 or *12:A through the name map, then unescaped
    std::string name_of(const std::string& word) const
    {
        std::string head = word, tail;
        size_t split = word.find(':');
        if (split != std::string::npos) {
            head = word.substr(0, split);
            tail = word.substr(split);
        }
        if (is_index(head)) {
            auto found = names_.find(head);
            if (found == names_.end())
                fail(fmt::format("{} is not in *NAME_MAP", head));
            return found->second + unescaped(tail);
        }
        return unescaped(word);
    }

    char direction_of(const std::string& word) const
    {
        if (word != "I" && word != "O" && word != "B")
            fail(fmt::format("direction \"{}\" is not I, O or B", word));
        return word[0];
    }

    void take_line()
    {
        const std::string& key = words_[0];
        if (net_) {
            take_net_line(key);
            return;
        }
        if (key == "*D_NET") {
            start_net();
        } else if (unit_words().count(key)) {
            take_unit(key);
        } else if (key == "*NAME_MAP") {
            section_ = Section::name_map;
        } else if (key == "*PORTS") {
            section_ = Section::ports;
        } else if (key == "*DESIGN") {
            if (words_.size() != 2)
                fail("*DESIGN must read \"*DESIGN \"name\"\"");
            spef_.design = words_[1];
            if (spef_.design.size() >= 2 && spef_.design.front() == '"' && spef_.design.back() == '"')
                spef_.design = spef_.design.substr(1, spef_.design.size() - 2);
        } else if (key == "*DELIMITER") {
            if (words_.size() != 2 || words_[1] != ":")
                fail("*DELIMITER must be ':'");
        } else if (key == "*SPEF" || key == "*DATE" || key == "*VENDOR" || key == "*PROGRAM" ||
                   key == "*VERSION" || key == "*DESIGN_FLOW" || key == "*DIVIDER" || key == "*BUS_DELIMITER" ||
                   key == "*POWER_NETS" || key == "*GROUND_NETS") {
            section_ = Section::header;
        } else if (section_ == Section::name_map && is_index(key)) {
            if (words_.size() != 2)
                fail("*NAME_MAP entry must read \"*index name\"");
            if (!names_.emplace(key, unescaped(words_[1])).second)
                fail(fmt::format("{} mapped twice", key));
        } else if (section_ == Section::ports && (key[0] != '*' || is_index(key))) {
            if (words_.size() < 2)
                fail("*PORTS entry must read \"name direction\"");
            spef_.ports.push_back({name_of(key), direction_of(words_[1]), {path_, line_}});
        } else {
            fail(fmt::format("\"{}\" is not read here", key));
        }
    }

    void take_unit(const std::string& key)
    {
        const auto& words = unit_words().at(key);
        if (words_.size() != 3 || !words.count(words_[2])) {
            std::string known;
            for (const auto& [word, scale] : words)
                known += (known.empty() ? "" : "|") + word;
            fail(fmt::format("{} must read \"{} number {}\"", key, key, known));
        }
        double number = value_of(words_[1], key.c_str());
        if (number <= 0)
            fail(fmt::format("{} must be above 0", key));
        double unit = number * words.at(words_[2]);
        if (key == "*T_UNIT")
            spef_.seconds_per_unit = unit;
        else if (key == "*C_UNIT")
            capacitance_unit_ = unit;
        else if (key == "*R_UNIT")
            resistance_unit_ = unit;
        else
            spef_.henries_per_unit = unit;
    }

    void start_net()
    {
        if (words_.size() != 3)
            fail("*D_NET must read \"*D_NET name total\"");
        if (!capacitance_unit_)
            fail("*D_NET before *C_UNIT");
        if (!resistance_unit_)
            fail("*D_NET before *R_UNIT");
        spef_.farads_per_unit = *capacitance_unit_;
        spef_.ohms_per_unit = *resistance_unit_;

        Net net;
        net.name = name_of(words_[1]);
        net.total = value_of(words_[2], "total capacitance") * spef_.farads_per_unit;
        net.where = {path_, line_};
        auto [first, fresh] = first_line_.emplace(net.name, line_);
        if (!fresh)
            fail(fmt::format("net {} given again, first at line {}", net.name, first->second));
        net_ = std::move(net);
        section_ = Section::header;
    }

    void take_net_line(const std::string& key)
    {
        if (key == "*D_NET")
            throw Error(fmt::format("{}: net {} has no *END before the *D_NET of line {}", net_->where.str(),
                                    net_->name, line_));
        if (key == "*CONN") {
            section_ = Section::connections;
        } else if (key == "*CAP") {
            section_ = Section::capacitors;
        } else if (key == "*RES") {
            section_ = Section::resistors;
        } else if (key == "*END") {
            if (words_.size() != 1)
                fail("*END takes nothing after it");
            spef_.nets.push_back(std::move(*net_));
            net_.reset();
            section_ = Section::header;
        } else if (section_ == Section::connections && (key == "*I" || key == "*P")) {
            take_connection(key == "*P");
        } else if (section_ == Section::capacitors && is_whole(key)) {
            if (words_.size() != 3 && words_.size() != 4)
                fail(fmt::format("*CAP entry of net {} has {} words, not 3 or 4", net_->name, words_.size()));
            Capacitor capacitor;
            capacitor.node = name_of(words_[1]);
            if (words_.size() == 4)
                capacitor.other = name_of(words_[2]);
            capacitor.farads = value_of(words_.back(), "capacitance") * spef_.farads_per_unit;
            capacitor.where = {path_, line_};
            net_->capacitors.push_back(capacitor);
        } else if (section_ == Section::resistors && is_whole(key)) {
            if (words_.size() != 4)
                fail(fmt::format("*RES entry of net {} has {} words, not 4", net_->name, words_.size()));
            net_->resistors.push_back({name_of(words_[1]), name_of(words_[2]),
                                       value_of(words_[3], "resistance") * spef_.ohms_per_unit,
                                       {path_, line_}});
        } else {
            fail(fmt::format("\"{}\" is not read in net {}", key, net_->name));
        }
    }

    // *I pin direction or *P port direction, then *C x y, *L load, *S slews, *D cell
    void take_connection(bool port)
    {
        if (words_.size() < 3)
            fail("connection must read \"*I|*P name direction\"");
        Connection connection;
        connection.name = name_of(words_[1]);
        connection.port = port;
        connection.direction = direction_of(words_[2]);
        connection.where = {path_, line_};
        static const std::map<std::string, size_t> counts = {{"*C", 2}, {"*L", 1}, {"*S", 2}, {"*D", 1}};
        for (size_t i = 3; i < words_.size();) {
            auto count = counts.find(words_[i]);
            if (count == counts.end() || i + count->second >= words_.size())
                fail(fmt::format("connection attribute \"{}\" is not *C x y, *L, *S or *D", words_[i]));
            if (words_[i] == "*D")
                connection.cell = words_[i + 1];
            else
                for (size_t k = 1; k <= count->second; ++k)
                    value_of(words_[i + k], words_[i].c_str());
            i += count->second + 1;
        }
        net_->connections.push_back(connection);
    }

    std::string path_;
    int line_ = 0;
    std::vector<std::string> words_;
    Spef spef_;
    Section section_ = Section::header;
    std::optional<double> capacitance_unit_;
    std::optional<double> resistance_unit_;
    std::map<std::string, std::string> names_;
    std::map<std::string, int> first_line_;
    std::optional<Net> net_;
};

}  // namespace

const Net& Spef::net(const std::string& name) const
{
    for (const Net& net : nets)
        if (net.name == name)
            return net;
    throw Error(fmt::format("{}: no *D_NET {}", path, name));
}

Spef read_spef(const std::string& path)
{
    return Reader(path).read();
}

NetCapacitance read_net_capacitance(const std::string& path, const std::string& net)
{
    Spef spef = read_spef(path);
    const Net& found = spef.net(net);
    if (found.capacitors.empty())
        throw Error(fmt::format("{}: net {} has no *CAP entry", found.where.str(), net));

    NetCapacitance result{net, found.total * 1e12, 0.0, 0, found.where};
    for (const Capacitor& capacitor : found.capacitors)
        result.elements += capacitor.farads * 1e12;
    result.count = static_cast<int>(found.capacitors.size());
    return result;
}

}  // namespace dapath::spef
