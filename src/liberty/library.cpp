// ---------------------------------------------------------------------------
// library.cpp  Liberty header, cells, arcs and tables
// ---------------------------------------------------------------------------
#include "liberty/library.hpp"

#include <algorithm>
#include <cctype>
#include <set>

namespace dapath::liberty {

namespace {

// ---------------------------------------------------------------------------
// Header helpers
// ---------------------------------------------------------------------------

Value number_value(const Group& group, const std::string& name)
{
    double value = group.number(name);
    return Value{value, group.attribute(name)->where};
}

Text text_value(const Group& group, const std::string& name)
{
    const Attribute* attribute = group.attribute(name);
    if (!attribute)
        throw Error(group.where.str() + ": " + group.type + " has no attribute " + name);
    if (attribute->complex || attribute->values.size() != 1 || attribute->values.front().empty())
        throw Error(attribute->where.str() + ": " + name + " must be a single value");
    return Text{attribute->values.front(), attribute->where};
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

// "1ns" -> multiplier 1, unit "ns"; the multiplier must be 1, 10 or 100.
bool split_unit(const std::string& text, std::string& multiplier, std::string& unit)
{
    std::size_t digits = 0;
    while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits])))
        ++digits;
    multiplier = text.substr(0, digits);
    unit = lower(text.substr(digits));
    return multiplier == "1" || multiplier == "10" || multiplier == "100";
}

Text unit_value(const Group& library, const std::string& name, const std::set<std::string>& units)
{
    Text text = text_value(library, name);
    std::string multiplier, unit;
    if (!split_unit(text.value, multiplier, unit) || !units.count(unit))
        throw Error(text.where.str() + ": " + name + " is not a Liberty unit: '" + text.value + "'");
    return text;
}

Text load_unit(const Group& library)
{
    const Attribute* attribute = library.attribute("capacitive_load_unit");
    if (!attribute)
        throw Error(library.where.str() + ": library has no attribute capacitive_load_unit");
    bool good = attribute->complex && attribute->values.size() == 2;
    if (good) {
        std::string multiplier, unit;
        good = split_unit(attribute->values[0], multiplier, unit) && unit.empty() &&
               (lower(attribute->values[1]) == "ff" || lower(attribute->values[1]) == "pf");
    }
    if (!good) {
        std::string shown;
        for (const std::string& value : attribute->values)
            shown += (shown.empty() ? "" : ",") + value;
        throw Error(attribute->where.str() + ": capacitive_load_unit must be (1|10|100, ff|pf), not (" +
                    shown + ")");
    }
    return Text{attribute->values[0] + "," + attribute->values[1], attribute->where};
}

Value percent(const Group& library, const std::string& name)
{
    Value value = number_value(library, name);
    if (value.value < 0.0 || value.value > 100.0)
        throw Error(value.where.str() + ": " + name + " must lie in 0 to 100, not " +
                    std::to_string(value.value));
    return value;
}

// ---------------------------------------------------------------------------
// Cell helpers
// ---------------------------------------------------------------------------

std::string text_or_empty(const Group& group, const std::string& name)
{
    return group.simple(name).value_or(std::string());
}

double number_or(const Group& group, const std::string& name, double fallback)
{
    return group.attribute(name) ? group.number(name) : fallback;
}

struct Templates {
    std::vector<const Group*> groups;

    const Group* find(const std::string& name) const
    {
        for (const Group* group : groups)
            if (!group->args.empty() && group->args.front() == name)
                return group;
        return nullptr;
    }
};

std::vector<double> index_of(const Group& table, const Group* model, const std::string& name)
{
    const Attribute* attribute = table.attribute(name);
    if (!attribute && model)
        attribute = model->attribute(name);
    if (!attribute)
        return {};

    std::vector<double> index;
    for (const std::string& value : attribute->values) {
        std::vector<double> part = number_list(value, attribute->where);
        index.insert(index.end(), part.begin(), part.end());
    }
    if (index.empty())
        throw Error(attribute->where.str() + ": " + name + " is empty");
    return index;
}

std::string shape(std::size_t rows, std::size_t columns)
{
    return std::to_string(rows) + "x" + std::to_string(columns);
}

Table read_table(const Group& group, const Templates& templates)
{
    Table table;
    table.name = group.type;
    table.template_name = group.args.empty() ? std::string() : group.args.front();
    table.where = group.where;

    const Group* model = templates.find(table.template_name);
    table.index_1 = index_of(group, model, "index_1");
    table.index_2 = index_of(group, model, "index_2");
    if (group.attribute("index_3") || (model && model->attribute("index_3")))
        throw Error(group.where.str() + ": " + table.name + " has index_3, which is not read");
    if (table.index_1.empty() && !table.index_2.empty())
        throw Error(group.where.str() + ": " + table.name + " has index_2 without index_1");

    const Attribute* values = group.attribute("values");
    std::vector<std::vector<double>> rows;
    for (const std::string& row : values->values)
        rows.push_back(number_list(row, values->where));

    std::size_t count = 0;
    for (const auto& row : rows)
        count += row.size();
    std::string found = shape(rows.size(), rows.empty() ? 0 : rows.front().size());

    if (table.index_1.empty()) {
        if (count != 1)
            throw Error(values->where.str() + ": scalar " + table.name + " holds " +
                        std::to_string(count) + " values");
        for (const auto& row : rows)
            if (!row.empty())
                table.values = {{row.front()}};
        return table;
    }

    std::size_t size_1 = table.index_1.size();
    if (table.index_2.empty()) {
        // one row of n values or n rows of one value
        bool one_row = rows.size() == 1 && rows.front().size() == size_1;
        bool one_column = rows.size() == size_1 &&
                          std::all_of(rows.begin(), rows.end(), [](const auto& row) { return row.size() == 1; });
        if (!one_row && !one_column)
            throw Error(values->where.str() + ": " + table.name + " values are " + found +
                        ", index_1 has " + std::to_string(size_1));
        for (std::size_t i = 0; i < size_1; ++i)
            table.values.push_back({one_row ? rows.front()[i] : rows[i].front()});
        return table;
    }

    std::size_t size_2 = table.index_2.size();
    if (rows.size() != size_1)
        throw Error(values->where.str() + ": " + table.name + " has " + std::to_string(rows.size()) +
                    " rows, index is " + shape(size_1, size_2));
    for (std::size_t i = 0; i < size_1; ++i)
        if (rows[i].size() != size_2)
            throw Error(values->where.str() + ": " + table.name + " row " + std::to_string(i + 1) +
                        " has " + std::to_string(rows[i].size()) + " values, index is " +
                        shape(size_1, size_2));
    table.values = std::move(rows);
    return table;
}

template <typename Target>
void read_tables(const Group& group, const Templates& templates, Target& target)
{
    for (const Group& child : group.groups)
        if (child.attribute("values"))
            target.tables.push_back(read_table(child, templates));
}

void read_pin(const Group& group, const std::string& name, const Templates& templates, Cell& cell)
{
    Pin pin;
    pin.name = name;
    pin.direction = text_or_empty(group, "direction");
    pin.function = text_or_empty(group, "function");
    pin.capacitance = number_or(group, "capacitance", 0.0);
    pin.rise_capacitance = number_or(group, "rise_capacitance", 0.0);
    pin.fall_capacitance = number_or(group, "fall_capacitance", 0.0);
    pin.max_capacitance = number_or(group, "max_capacitance", 0.0);
    pin.max_transition = number_or(group, "max_transition", 0.0);
    pin.where = group.where;
    cell.pins.push_back(std::move(pin));

    for (const Group* timing : group.children("timing")) {
        Arc arc;
        arc.pin = name;
        arc.related_pin = text_or_empty(*timing, "related_pin");
        arc.timing_type = text_or_empty(*timing, "timing_type");
        arc.timing_sense = text_or_empty(*timing, "timing_sense");
        arc.when = text_or_empty(*timing, "when");
        arc.sdf_cond = text_or_empty(*timing, "sdf_cond");
        arc.where = timing->where;
        read_tables(*timing, templates, arc);
        cell.arcs.push_back(std::move(arc));
    }

    for (const Group* power : group.children("internal_power")) {
        PowerArc arc;
        arc.pin = name;
        arc.related_pin = text_or_empty(*power, "related_pin");
        arc.when = text_or_empty(*power, "when");
        arc.where = power->where;
        read_tables(*power, templates, arc);
        cell.power.push_back(std::move(arc));
    }
}

Cell read_cell(const Group& group, const Templates& templates)
{
    Cell cell;
    cell.name = group.args.front();
    cell.area = number_or(group, "area", 0.0);
    cell.cell_leakage_power = number_or(group, "cell_leakage_power", 0.0);
    cell.group = &group;
    cell.where = group.where;

    for (const Group* leakage : group.children("leakage_power")) {
        LeakageState state;
        state.when = text_or_empty(*leakage, "when");
        state.value = leakage->number("value");
        state.where = leakage->where;
        cell.leakage.push_back(std::move(state));
    }

    for (const Group* pin : group.children("pin")) {
        if (pin->args.empty())
            throw Error(pin->where.str() + ": pin group without a name");
        for (const std::string& name : pin->args)
            read_pin(*pin, name, templates, cell);
    }
    return cell;
}

}  // namespace

// ---------------------------------------------------------------------------
// Header
// ---------------------------------------------------------------------------

Header read_header(const Group& library, const std::string& file)
{
    if (library.type != "library")
        throw Error(library.where.str() + ": expected a library group, found " + library.type);
    if (library.args.size() != 1 || library.args.front().empty())
        throw Error(library.where.str() + ": library group must carry one name");

    Header header;
    header.library_name = Text{library.args.front(), library.where};
    header.file = Text{file, library.where};
    header.nom_process = number_value(library, "nom_process");
    header.nom_temperature = number_value(library, "nom_temperature");
    header.nom_voltage = number_value(library, "nom_voltage");

    // operating conditions named by the default
    header.default_operating_conditions = text_value(library, "default_operating_conditions");
    const std::string& name = header.default_operating_conditions.value;
    const Group* operating = library.child("operating_conditions", name);
    if (!operating)
        throw Error(header.default_operating_conditions.where.str() +
                    ": no operating_conditions group named " + name);
    header.operating.name = Text{name, operating->where};
    header.operating.process = number_value(*operating, "process");
    header.operating.temperature = number_value(*operating, "temperature");
    header.operating.voltage = number_value(*operating, "voltage");

    // thresholds
    for (const char* name : {"input_threshold_pct_rise", "input_threshold_pct_fall",
                             "output_threshold_pct_rise", "output_threshold_pct_fall",
                             "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                             "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"})
        header.thresholds[name] = percent(library, name);
    Value derate = number_value(library, "slew_derate_from_library");
    if (derate.value <= 0.0 || derate.value > 1.0)
        throw Error(derate.where.str() + ": slew_derate_from_library must lie in (0, 1], not " +
                    std::to_string(derate.value));
    header.thresholds["slew_derate_from_library"] = derate;

    // units
    header.units["time_unit"] = unit_value(library, "time_unit", {"ps", "ns", "us"});
    header.units["voltage_unit"] = unit_value(library, "voltage_unit", {"mv", "v"});
    header.units["current_unit"] = unit_value(library, "current_unit", {"ua", "ma", "a"});
    header.units["leakage_power_unit"] =
        unit_value(library, "leakage_power_unit", {"pw", "nw", "uw", "mw", "w"});
    header.units["pulling_resistance_unit"] =
        unit_value(library, "pulling_resistance_unit", {"ohm", "kohm"});
    header.units["capacitive_load_unit"] = load_unit(library);
    return header;
}

// ---------------------------------------------------------------------------
// Library
// ---------------------------------------------------------------------------

Library read_library(const std::string& path, const std::vector<std::string>& only)
{
    Library library;
    library.tree = parse_file(path);
    library.header = read_header(library.tree, path);

    Templates templates;
    for (const Group& group : library.tree.groups)
        if (group.type.size() > 9 && group.type.compare(group.type.size() - 9, 9, "_template") == 0)
            templates.groups.push_back(&group);

    std::set<std::string> wanted(only.begin(), only.end());
    for (const Group* group : library.tree.children("cell")) {
        if (group->args.size() != 1 || group->args.front().empty())
            throw Error(group->where.str() + ": cell group must carry one name");
        if (!wanted.empty() && !wanted.count(group->args.front()))
            continue;
        library.cells.push_back(read_cell(*group, templates));
    }

    for (const std::string& name : wanted)
        if (!library.cell(name))
            throw Error(path + ": no cell " + name);
    return library;
}

Library::Library(const Library& other) : tree(other.tree), header(other.header), cells(other.cells)
{
    for (Cell& cell : cells)
        if (cell.group)
            cell.group = tree.groups.data() + (cell.group - other.tree.groups.data());
}

Library& Library::operator=(const Library& other)
{
    if (this != &other) {
        Library copy(other);
        *this = std::move(copy);
    }
    return *this;
}

const Cell* Library::cell(const std::string& name) const
{
    for (const Cell& cell : cells)
        if (cell.name == name)
            return &cell;
    return nullptr;
}

// ---------------------------------------------------------------------------
// Cell and arc queries
// ---------------------------------------------------------------------------

const Pin* Cell::pin(const std::string& name) const
{
    for (const Pin& pin : pins)
        if (pin.name == name)
            return &pin;
    return nullptr;
}

std::vector<std::string> Cell::inputs() const
{
    std::vector<std::string> names;
    for (const Pin& pin : pins)
        if (pin.direction == "input" || pin.direction == "inout")
            names.push_back(pin.name);
    return names;
}

std::vector<std::string> Cell::outputs() const
{
    std::vector<std::string> names;
    for (const Pin& pin : pins)
        if (pin.direction == "output" || pin.direction == "inout")
            names.push_back(pin.name);
    return names;
}

const Table* Arc::table(const std::string& name) const
{
    for (const Table& table : tables)
        if (table.name == name)
            return &table;
    return nullptr;
}

}  // namespace dapath::liberty
