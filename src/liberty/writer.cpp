// ---------------------------------------------------------------------------
// writer.cpp  Liberty text from characterised cells
// ---------------------------------------------------------------------------
#include "liberty/writer.hpp"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <map>
#include <set>
#include <tuple>
#include <utility>

namespace dapath::liberty {

namespace {

// ---------------------------------------------------------------------------
// Text helpers
// ---------------------------------------------------------------------------

// Ten significant digits keep a re-read value within 5e-10 of the original,
// far below the 0.5 ps and 1% of the rebuild comparison.
std::string number(double value, const std::string& what)
{
    if (!std::isfinite(value))
        throw Error(what + ": value is not finite");
    if (value == 0.0)
        value = 0.0;
    return fmt::format("{:.10g}", value);
}

std::string number_list(const std::vector<double>& values, const std::string& what)
{
    std::string text;
    for (size_t i = 0; i < values.size(); ++i) {
        if (i)
            text += ", ";
        text += number(values[i], what);
    }
    return text;
}

bool is_identifier(const std::string& text)
{
    if (text.empty())
        return false;
    return std::all_of(text.begin(), text.end(), [](unsigned char c) {
        return std::isalnum(c) || c == '_';
    });
}

bool is_plain_identifier(const std::string& text)
{
    unsigned char first = text.empty() ? 0 : static_cast<unsigned char>(text.front());
    return (std::isalpha(first) || first == '_') && is_identifier(text);
}

bool is_number(const std::string& text)
{
    if (text.empty())
        return false;
    char* end = nullptr;
    std::strtod(text.c_str(), &end);
    return end == text.c_str() + text.size();
}

std::string quoted(const std::string& text, const std::string& what)
{
    if (text.find_first_of("\"\\\n\r") != std::string::npos)
        throw Error(what + ": quote, backslash or line break in \"" + text + "\"");
    return "\"" + text + "\"";
}

std::string name_text(const std::string& name, const std::string& what)
{
    if (name.empty())
        throw Error(what + ": empty name");
    return is_identifier(name) ? name : quoted(name, what);
}

std::string keyword(const std::string& word, const std::string& what)
{
    if (!is_identifier(word))
        throw Error(what + ": \"" + word + "\" is not a Liberty keyword");
    return word;
}

// "1,pf", "1, pf", "(1,pf)" and "1pF" all become "1pf"
std::string unit_key(const std::string& text)
{
    std::string key;
    for (unsigned char c : text)
        if (!std::isspace(c) && c != '"' && c != ',' && c != '(' && c != ')')
            key += static_cast<char>(std::tolower(c));
    return key;
}

class Out {
public:
    void line(int depth, const std::string& text)
    {
        text_.append(static_cast<size_t>(depth) * 2, ' ');
        text_ += text;
        text_ += '\n';
    }
    std::string& text() { return text_; }

private:
    std::string text_;
};

// ---------------------------------------------------------------------------
// Table templates
// ---------------------------------------------------------------------------

enum class Kind { delay, constraint, power };

Kind table_kind(const std::string& name, const std::string& what)
{
    static const std::set<std::string> delay = {
        "cell_rise", "cell_fall", "rise_transition", "fall_transition",
        "retaining_rise", "retaining_fall", "retain_rise_slew", "retain_fall_slew"};
    static const std::set<std::string> constraint = {"rise_constraint", "fall_constraint"};
    static const std::set<std::string> power = {"rise_power", "fall_power", "power"};
    if (delay.count(name))
        return Kind::delay;
    if (constraint.count(name))
        return Kind::constraint;
    if (power.count(name))
        return Kind::power;
    throw Error(what + ": unknown table \"" + name + "\"");
}

// A table's own index always overrides its template's, and OpenSTA 3.1 and
// Yosys read a template of another size without complaint. One template per
// kind and size is still written, so that stricter readers see templates
// that match the tables.
struct TemplateKey {
    Kind kind;
    size_t rows;     // 0 for scalar
    size_t columns;  // 0 for one-dimensional

    bool operator<(const TemplateKey& other) const
    {
        return std::tie(kind, rows, columns) < std::tie(other.kind, other.rows, other.columns);
    }
};

struct Template {
    std::string name;
    std::vector<double> index_1;
    std::vector<double> index_2;
};

std::string template_name(const TemplateKey& key)
{
    std::string base = key.kind == Kind::delay        ? "delay_template_"
                       : key.kind == Kind::constraint ? "constraint_template_"
                                                      : "power_template_";
    if (key.columns == 0)
        return base + std::to_string(key.rows);
    return base + std::to_string(key.rows) + "x" + std::to_string(key.columns);
}

// ---------------------------------------------------------------------------
// Table checks
// ---------------------------------------------------------------------------

void check_index(const std::vector<double>& index, const std::string& what)
{
    for (size_t i = 0; i < index.size(); ++i) {
        number(index[i], what);
        if (i && !(index[i] > index[i - 1]))
            throw Error(what + ": index is not strictly increasing at entry " +
                        std::to_string(i + 1));
    }
}

// Flattened values in row order; a one-dimensional table may hold its values
// as one row or as one column.
std::vector<double> table_values(const Table& table, const std::string& what)
{
    const size_t rows = table.index_1.size();
    const size_t columns = table.index_2.size();
    std::vector<double> flat;
    for (const auto& row : table.values)
        flat.insert(flat.end(), row.begin(), row.end());

    if (rows == 0 && columns != 0)
        throw Error(what + ": index_2 without index_1");
    if (rows == 0) {
        if (flat.size() != 1)
            throw Error(what + ": scalar table holds " + std::to_string(flat.size()) + " values");
    } else if (columns == 0) {
        if (flat.size() != rows)
            throw Error(what + ": " + std::to_string(flat.size()) + " values for an index of " +
                        std::to_string(rows));
    } else {
        if (table.values.size() != rows)
            throw Error(what + ": " + std::to_string(table.values.size()) + " rows for an index_1 of " +
                        std::to_string(rows));
        for (const auto& row : table.values)
            if (row.size() != columns)
                throw Error(what + ": a row of " + std::to_string(row.size()) +
                            " values for an index_2 of " + std::to_string(columns));
    }
    for (double value : flat)
        number(value, what);
    check_index(table.index_1, what + " index_1");
    check_index(table.index_2, what + " index_2");
    return flat;
}

// ---------------------------------------------------------------------------
// Driver waveform
// ---------------------------------------------------------------------------

const std::string waveform_template = "driver_waveform_template";

void check_waveform(const DriverWaveform& waveform)
{
    if (!is_plain_identifier(waveform.name))
        throw Error("driver waveform name \"" + waveform.name + "\" is not a plain identifier");
    std::string what = "driver waveform " + waveform.name;

    check_index(waveform.slews, what + " slews");
    if (waveform.slews.size() < 2)
        throw Error(what + ": " + std::to_string(waveform.slews.size()) +
                    " slews, at least 2 are needed");
    if (!(waveform.slews.front() > 0.0))
        throw Error(what + ": slews must be positive");

    check_index(waveform.voltages, what + " voltages");
    if (waveform.voltages.empty() || waveform.voltages.front() != 0.0 || waveform.voltages.back() != 1.0)
        throw Error(what + ": voltages must run from 0 to 1");

    if (waveform.times.size() != waveform.slews.size())
        throw Error(what + ": " + std::to_string(waveform.times.size()) + " rows of times for " +
                    std::to_string(waveform.slews.size()) + " slews");
    for (size_t row = 0; row < waveform.times.size(); ++row) {
        const auto& times = waveform.times[row];
        std::string label = what + " times row " + std::to_string(row + 1);
        if (times.size() != waveform.voltages.size())
            throw Error(label + ": " + std::to_string(times.size()) + " values for " +
                        std::to_string(waveform.voltages.size()) + " voltages");
        for (size_t i = 0; i < times.size(); ++i) {
            number(times[i], label);
            if (i && !(times[i] > times[i - 1]))
                throw Error(label + ": time does not rise at entry " + std::to_string(i + 1));
        }
    }
}

// ---------------------------------------------------------------------------
// Library writer
// ---------------------------------------------------------------------------

class Writer {
public:
    Writer(const Header& header, const std::vector<Cell>& cells, const WriteOptions& options)
        : header_(header), cells_(cells), options_(options)
    {
    }

    std::string run()
    {
        check_options();
        collect_templates();
        write_banner();
        out_.line(0, "library (" + options_.library_name + ") {");
        write_header();
        write_templates();
        write_waveform();
        for (const auto& cell : cells_)
            write_cell(cell);
        out_.line(0, "}");
        return std::move(out_.text());
    }

private:
    const Header& header_;
    const std::vector<Cell>& cells_;
    const WriteOptions& options_;
    std::map<TemplateKey, Template> templates_;
    Out out_;

    // -----------------------------------------------------------------------
    // Options and header
    // -----------------------------------------------------------------------

    void check_options() const
    {
        if (!is_identifier(options_.library_name))
            throw Error("library name \"" + options_.library_name + "\" is not a plain identifier");
        if (options_.run_name.empty())
            throw Error("library " + options_.library_name + ": run name is empty");
        quoted(options_.run_name, "run name");
        if (options_.run_name.find("*/") != std::string::npos ||
            options_.generator.find("*/") != std::string::npos)
            throw Error("library " + options_.library_name + ": \"*/\" in run name or generator");
        if (options_.mark.find("*/") != std::string::npos || options_.mark.find('"') != std::string::npos)
            throw Error("library " + options_.library_name + ": \"*/\" or a quote in the mark");
        if (options_.generator.find_first_of("\n\r") != std::string::npos)
            throw Error("library " + options_.library_name + ": line break in generator");

        std::set<std::string> names;
        for (const auto& cell : cells_)
            if (!names.insert(cell.name).second)
                throw Error("library " + options_.library_name + ": cell " + cell.name +
                            " given twice");

        if (options_.waveform)
            check_waveform(*options_.waveform);
    }

    std::string kit_file() const
    {
        return header_.file.value.empty() ? std::string("kit Liberty header") : header_.file.value;
    }

    std::string place(const Location& where) const
    {
        return where.file.empty() ? kit_file() : where.str();
    }

    const Text& unit(const std::string& name) const
    {
        auto found = header_.units.find(name);
        if (found == header_.units.end())
            throw Error(kit_file() + ": header has no " + name);
        return found->second;
    }

    void check_unit(const std::string& name, const std::string& expected) const
    {
        const Text& text = unit(name);
        if (unit_key(text.value) != expected)
            throw Error(place(text.where) + ": " + name + " is \"" + text.value +
                        "\", but cells are written in " + expected);
    }

    void write_banner()
    {
        std::string rule(75, '-');
        out_.line(0, "/* " + rule);
        out_.line(0, "   " + options_.library_name);
        std::string generator = options_.generator.empty() ? std::string("dapath") : options_.generator;
        out_.line(0, "   Generated by " + generator + " in run " + options_.run_name + ". Do not edit.");
        std::string source = std::filesystem::path(header_.file.value).filename().string();
        if (!source.empty())
            out_.line(0, "   Units, thresholds and operating conditions from " + source + ".");
        if (!options_.mark.empty())
            out_.line(0, "   Marked: " + options_.mark + ".");
        out_.line(0, "   " + rule + " */");
    }

    void write_header()
    {
        // units
        check_unit("time_unit", "1ns");
        check_unit("capacitive_load_unit", "1pf");
        check_unit("voltage_unit", "1v");
        check_unit("leakage_power_unit", "1pw");

        std::string comment = options_.run_name + (options_.mark.empty() ? "" : ", " + options_.mark);
        out_.line(1, "comment : " + quoted(comment, "run name") + ";");
        out_.line(1, "delay_model : table_lookup;");
        for (const auto& [name, text] : header_.units) {
            std::string what = place(text.where) + ": " + name;
            if (name == "capacitive_load_unit")
                out_.line(1, "capacitive_load_unit (1,pf);");
            else
                out_.line(1, keyword(name, what) + " : " + quoted(text.value, what) + ";");
        }

        // thresholds and derate
        static const std::vector<std::string> required = {
            "input_threshold_pct_fall",      "input_threshold_pct_rise",
            "output_threshold_pct_fall",     "output_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
            "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
            "slew_derate_from_library"};
        for (const auto& name : required)
            if (!header_.thresholds.count(name))
                throw Error(kit_file() + ": header has no " + name);
        for (const auto& [name, value] : header_.thresholds) {
            std::string what = place(value.where) + ": " + name;
            out_.line(1, keyword(name, what) + " : " + number(value.value, what) + ";");
        }

        // nominal and operating conditions
        out_.line(1, "nom_process : " + number(header_.nom_process.value, "nom_process") + ";");
        out_.line(1, "nom_temperature : " + number(header_.nom_temperature.value, "nom_temperature") + ";");
        out_.line(1, "nom_voltage : " + number(header_.nom_voltage.value, "nom_voltage") + ";");

        const OperatingConditions& operating = header_.operating;
        std::string what = place(operating.name.where) + ": operating_conditions";
        std::string name = name_text(operating.name.value, what);
        const std::string& chosen = header_.default_operating_conditions.value;
        if (!chosen.empty() && chosen != operating.name.value)
            throw Error(place(header_.default_operating_conditions.where) +
                        ": default_operating_conditions " + chosen + " is not the group " +
                        operating.name.value);
        out_.line(1, "operating_conditions (" + name + ") {");
        out_.line(2, "process : " + number(operating.process.value, what) + ";");
        out_.line(2, "temperature : " + number(operating.temperature.value, what) + ";");
        out_.line(2, "voltage : " + number(operating.voltage.value, what) + ";");
        out_.line(1, "}");
        out_.line(1, "default_operating_conditions : " + name + ";");
    }

    // -----------------------------------------------------------------------
    // Templates
    // -----------------------------------------------------------------------

    TemplateKey key_of(const Table& table, const std::string& what) const
    {
        return {table_kind(table.name, what), table.index_1.size(), table.index_2.size()};
    }

    void add_template(const Table& table, const std::string& what)
    {
        table_values(table, what);
        TemplateKey key = key_of(table, what);
        if (key.rows == 0 || templates_.count(key))
            return;
        templates_[key] = {template_name(key), table.index_1, table.index_2};
    }

    void collect_templates()
    {
        for (const auto& cell : cells_) {
            for (const auto& arc : cell.arcs)
                for (const auto& table : arc.tables)
                    add_template(table, table_context(cell, arc.pin, table));
            for (const auto& power : cell.power)
                for (const auto& table : power.tables)
                    add_template(table, table_context(cell, power.pin, table));
        }
    }

    void write_templates()
    {
        for (const auto& [key, entry] : templates_) {
            std::string group = key.kind == Kind::power ? "power_lut_template" : "lu_table_template";
            std::string first, second;
            if (key.kind == Kind::delay) {
                first = "input_net_transition";
                second = "total_output_net_capacitance";
            } else if (key.kind == Kind::constraint) {
                first = "constrained_pin_transition";
                second = "related_pin_transition";
            } else {
                first = "input_transition_time";
                second = "total_output_net_capacitance";
            }
            out_.line(1, group + " (" + entry.name + ") {");
            out_.line(2, "variable_1 : " + first + ";");
            if (key.columns)
                out_.line(2, "variable_2 : " + second + ";");
            out_.line(2, "index_1 (\"" + number_list(entry.index_1, entry.name) + "\");");
            if (key.columns)
                out_.line(2, "index_2 (\"" + number_list(entry.index_2, entry.name) + "\");");
            out_.line(1, "}");
        }
    }

    void write_waveform()
    {
        if (!options_.waveform)
            return;
        const DriverWaveform& waveform = *options_.waveform;
        std::string what = "driver waveform " + waveform.name;
        std::string slews = number_list(waveform.slews, what + " slews");
        std::string voltages = number_list(waveform.voltages, what + " voltages");

        out_.line(1, "lu_table_template (" + waveform_template + ") {");
        out_.line(2, "variable_1 : input_net_transition;");
        out_.line(2, "variable_2 : normalized_voltage;");
        out_.line(2, "index_1 (\"" + slews + "\");");
        out_.line(2, "index_2 (\"" + voltages + "\");");
        out_.line(1, "}");

        out_.line(1, "normalized_driver_waveform (" + waveform_template + ") {");
        out_.line(2, "driver_waveform_name : \"" + waveform.name + "\";");
        out_.line(2, "index_1 (\"" + slews + "\");");
        out_.line(2, "index_2 (\"" + voltages + "\");");
        out_.line(2, "values ( \\");
        for (size_t row = 0; row < waveform.times.size(); ++row) {
            std::string end = row + 1 < waveform.times.size() ? ", \\" : " \\";
            out_.line(3, "\"" + number_list(waveform.times[row], what + " times") + "\"" + end);
        }
        out_.line(2, ");");
        out_.line(1, "}");
    }

    // -----------------------------------------------------------------------
    // Cells
    // -----------------------------------------------------------------------

    static std::string table_context(const Cell& cell, const std::string& pin, const Table& table)
    {
        return "cell " + cell.name + " pin " + pin + " " + table.name;
    }

    void write_table(int depth, const Cell& cell, const std::string& pin, const Table& table)
    {
        std::string what = table_context(cell, pin, table);
        std::vector<double> flat = table_values(table, what);
        TemplateKey key = key_of(table, what);
        std::string name = key.rows == 0 ? std::string("scalar") : templates_.at(key).name;

        out_.line(depth, table.name + " (" + name + ") {");
        if (key.rows == 0) {
            out_.line(depth + 1, "values (\"" + number(flat.front(), what) + "\");");
        } else if (key.columns == 0) {
            out_.line(depth + 1, "index_1 (\"" + number_list(table.index_1, what) + "\");");
            out_.line(depth + 1, "values (\"" + number_list(flat, what) + "\");");
        } else {
            out_.line(depth + 1, "index_1 (\"" + number_list(table.index_1, what) + "\");");
            out_.line(depth + 1, "index_2 (\"" + number_list(table.index_2, what) + "\");");
            out_.line(depth + 1, "values ( \\");
            for (size_t row = 0; row < table.values.size(); ++row) {
                std::string end = row + 1 < table.values.size() ? ", \\" : " \\";
                out_.line(depth + 2, "\"" + number_list(table.values[row], what) + "\"" + end);
            }
            out_.line(depth + 1, ");");
        }
        out_.line(depth, "}");
    }

    static void check_pairs(const Cell& cell, const Arc& arc)
    {
        static const std::vector<std::pair<std::string, std::string>> pairs = {
            {"cell_rise", "rise_transition"}, {"cell_fall", "fall_transition"}};
        for (const auto& [delay, slew] : pairs)
            if ((arc.table(delay) == nullptr) != (arc.table(slew) == nullptr))
                throw Error("cell " + cell.name + " arc " + arc.related_pin + " -> " + arc.pin +
                            ": " + delay + " and " + slew + " must come together");
    }

    void write_arc(const Cell& cell, const Arc& arc)
    {
        std::string what = "cell " + cell.name + " arc " + arc.related_pin + " -> " + arc.pin;
        if (!cell.pin(arc.related_pin))
            throw Error(what + ": related pin " + arc.related_pin + " is not a pin of the cell");
        if (arc.tables.empty())
            throw Error(what + ": no tables");
        check_pairs(cell, arc);

        out_.line(3, "timing () {");
        out_.line(4, "related_pin : " + quoted(arc.related_pin, what) + ";");
        if (!arc.timing_sense.empty())
            out_.line(4, "timing_sense : " + keyword(arc.timing_sense, what) + ";");
        if (!arc.timing_type.empty())
            out_.line(4, "timing_type : " + keyword(arc.timing_type, what) + ";");
        if (!arc.when.empty())
            out_.line(4, "when : " + quoted(arc.when, what) + ";");
        if (!arc.sdf_cond.empty())
            out_.line(4, "sdf_cond : " + quoted(arc.sdf_cond, what) + ";");
        std::set<std::string> seen;
        for (const auto& table : arc.tables) {
            if (!seen.insert(table.name).second)
                throw Error(what + ": table " + table.name + " given twice");
            write_table(4, cell, arc.pin, table);
        }
        out_.line(3, "}");
    }

    void write_power(const Cell& cell, const PowerArc& power)
    {
        std::string what = "cell " + cell.name + " internal_power of " + power.pin;
        if (!power.related_pin.empty() && !cell.pin(power.related_pin))
            throw Error(what + ": related pin " + power.related_pin + " is not a pin of the cell");
        if (power.tables.empty())
            throw Error(what + ": no tables");

        out_.line(3, "internal_power () {");
        if (!power.related_pin.empty())
            out_.line(4, "related_pin : " + quoted(power.related_pin, what) + ";");
        if (!power.when.empty())
            out_.line(4, "when : " + quoted(power.when, what) + ";");
        std::set<std::string> seen;
        for (const auto& table : power.tables) {
            if (table_kind(table.name, what) != Kind::power)
                throw Error(what + ": " + table.name + " is not a power table");
            if (!seen.insert(table.name).second)
                throw Error(what + ": table " + table.name + " given twice");
            write_table(4, cell, power.pin, table);
        }
        out_.line(3, "}");
    }

    // Logic and clock marks that the data model does not hold come from the
    // kit's own cell group, so a flip-flop keeps its ff group.
    static bool kit_clock(const Cell& cell, const std::string& pin)
    {
        const Group* group = cell.group ? cell.group->child("pin", pin) : nullptr;
        return group && group->simple("clock").value_or("") == "true";
    }

    void write_group(int depth, const Group& group)
    {
        std::string what = group.where.str() + ": " + group.type;
        std::string args;
        for (size_t i = 0; i < group.args.size(); ++i)
            args += (i ? "," : "") + name_text(group.args[i], what);
        out_.line(depth, keyword(group.type, what) + " (" + args + ") {");
        for (const auto& attribute : group.attributes) {
            std::string where = attribute.where.str() + ": " + attribute.name;
            std::vector<std::string> values;
            for (const auto& value : attribute.values)
                values.push_back(is_number(value) || value == "true" || value == "false"
                                     ? value
                                     : quoted(value, where));
            std::string text;
            for (size_t i = 0; i < values.size(); ++i)
                text += (i ? ", " : "") + values[i];
            if (attribute.complex)
                out_.line(depth + 1, keyword(attribute.name, where) + " (" + text + ");");
            else
                out_.line(depth + 1, keyword(attribute.name, where) + " : " + text + ";");
        }
        for (const auto& child : group.groups)
            write_group(depth + 1, child);
        out_.line(depth, "}");
    }

    // OpenSTA writes the IOPATHs of a pin pair in the reverse of the Liberty
    // order, and its SDF reader puts an IOPATH without COND on every arc of
    // the pair, the conditional ones too. The arc without when therefore goes
    // after the conditional arcs of its related pin, so that its IOPATH comes
    // first in the SDF and each COND that follows restores its own arc.
    static std::vector<const Arc*> arcs_in_sdf_order(const Cell& cell, const std::string& pin)
    {
        std::vector<std::string> related;
        std::vector<const Arc*> arcs;
        for (const auto& arc : cell.arcs) {
            if (arc.pin != pin)
                continue;
            arcs.push_back(&arc);
            if (std::find(related.begin(), related.end(), arc.related_pin) == related.end())
                related.push_back(arc.related_pin);
        }
        auto rank = [&](const Arc* arc) {
            auto place = std::find(related.begin(), related.end(), arc->related_pin) - related.begin();
            return std::make_pair(place, arc->when.empty());
        };
        std::stable_sort(arcs.begin(), arcs.end(), [&](const Arc* a, const Arc* b) { return rank(a) < rank(b); });
        return arcs;
    }

    void write_pin(const Cell& cell, const Pin& pin)
    {
        std::string what = "cell " + cell.name + " pin " + pin.name;
        bool output = pin.direction == "output";
        bool input = pin.direction == "input" || pin.direction == "inout";

        out_.line(2, "pin (" + name_text(pin.name, what) + ") {");
        out_.line(3, "direction : " + keyword(pin.direction, what) + ";");
        if (kit_clock(cell, pin.name))
            out_.line(3, "clock : true;");
        if (!pin.function.empty())
            out_.line(3, "function : " + quoted(pin.function, what) + ";");

        if (input) {
            if (!(pin.capacitance > 0.0) || !(pin.rise_capacitance > 0.0) || !(pin.fall_capacitance > 0.0))
                throw Error(what + ": input capacitance must be positive");
            if (!(pin.max_transition > 0.0))
                throw Error(what + ": max_transition must be positive");
        }
        if (input || pin.capacitance != 0.0 || pin.rise_capacitance != 0.0 || pin.fall_capacitance != 0.0) {
            out_.line(3, "capacitance : " + number(pin.capacitance, what) + ";");
            out_.line(3, "rise_capacitance : " + number(pin.rise_capacitance, what) + ";");
            out_.line(3, "fall_capacitance : " + number(pin.fall_capacitance, what) + ";");
        }
        if (input)
            out_.line(3, "max_transition : " + number(pin.max_transition, what) + ";");

        // OpenSTA keeps an unnamed waveform but never applies it, and applies a
        // named one only to the pins and edges that name it.
        if (input && options_.waveform) {
            out_.line(3, "driver_waveform_rise : \"" + options_.waveform->name + "\";");
            out_.line(3, "driver_waveform_fall : \"" + options_.waveform->name + "\";");
        }

        if (output) {
            if (!(pin.max_capacitance > 0.0))
                throw Error(what + ": max_capacitance must be positive");
            out_.line(3, "max_capacitance : " + number(pin.max_capacitance, what) + ";");
        }

        for (const Arc* arc : arcs_in_sdf_order(cell, pin.name))
            write_arc(cell, *arc);
        for (const auto& power : cell.power)
            if (power.pin == pin.name)
                write_power(cell, power);
        out_.line(2, "}");
    }

    void write_cell(const Cell& cell)
    {
        std::string what = "cell " + cell.name;
        if (cell.pins.empty())
            throw Error(what + ": no pins");
        std::set<std::string> names;
        for (const auto& pin : cell.pins)
            if (!names.insert(pin.name).second)
                throw Error(what + ": pin " + pin.name + " given twice");
        for (const auto& arc : cell.arcs)
            if (!names.count(arc.pin))
                throw Error(what + ": arc on unknown pin " + arc.pin);
        for (const auto& power : cell.power)
            if (!names.count(power.pin))
                throw Error(what + ": internal_power on unknown pin " + power.pin);
        if (!(cell.area > 0.0))
            throw Error(what + ": area must be positive");

        out_.line(1, "cell (" + name_text(cell.name, what) + ") {");
        out_.line(2, "area : " + number(cell.area, what + " area") + ";");
        out_.line(2, "cell_leakage_power : " + number(cell.cell_leakage_power, what + " leakage") + ";");
        for (const auto& state : cell.leakage) {
            out_.line(2, "leakage_power () {");
            out_.line(3, "value : " + number(state.value, what + " leakage") + ";");
            if (!state.when.empty())
                out_.line(3, "when : " + quoted(state.when, what + " leakage") + ";");
            out_.line(2, "}");
        }
        for (const auto& pin : cell.pins)
            write_pin(cell, pin);

        // sequential logic
        if (cell.group) {
            static const std::set<std::string> logic = {"ff", "latch", "ff_bank", "latch_bank",
                                                        "statetable"};
            for (const auto& child : cell.group->groups)
                if (logic.count(child.type))
                    write_group(2, child);
        }
        out_.line(1, "}");
    }
};

}  // namespace

std::string write_library(const Header& kit_header, const std::vector<Cell>& cells,
                          const WriteOptions& options)
{
    return Writer(kit_header, cells, options).run();
}

}  // namespace dapath::liberty
