// ---------------------------------------------------------------------------
// library.hpp  Liberty header, cells, arcs and tables
// ---------------------------------------------------------------------------
#pragma once

#include "liberty/parser.hpp"

#include <map>
#include <string>
#include <vector>

namespace dapath::liberty {

struct Value {
    double value = 0.0;
    Location where;
};

struct Text {
    std::string value;
    Location where;
};

struct OperatingConditions {
    Text name;
    Value process;
    Value temperature;
    Value voltage;
};

// header attributes for pairing and writer
struct Header {
    Text library_name;
    Value nom_process;
    Value nom_temperature;
    Value nom_voltage;
    OperatingConditions operating;  // the default_operating_conditions group
    Text default_operating_conditions;

    std::map<std::string, Value> thresholds;  // input_threshold_pct_rise ...,
                                              // slew_derate_from_library
    std::map<std::string, Text> units;        // time_unit, capacitive_load_unit ...
    Text file;                                // path of the Liberty file
};

// A table with only index_1 holds one row of one value per index_1 entry,
// however the file wrote it. A scalar table has no index and one row of one
// value.
struct Table {
    std::string name;               // cell_rise, rise_transition, rise_power ...
    std::string template_name;
    std::vector<double> index_1;    // slew (ns) or constrained pin transition
    std::vector<double> index_2;    // load (pF) or related pin transition
    std::vector<std::vector<double>> values;  // [index_1][index_2]
    Location where;
};

struct Arc {
    std::string pin;
    std::string related_pin;
    std::string timing_type;   // combinational, rising_edge, setup_rising ...
    std::string timing_sense;  // positive_unate, negative_unate, non_unate or empty
    std::string when;          // empty when unconditional
    std::string sdf_cond;
    std::vector<Table> tables;
    Location where;

    const Table* table(const std::string& name) const;
};

struct PowerArc {
    std::string pin;
    std::string related_pin;
    std::string when;
    std::vector<Table> tables;     // rise_power, fall_power
    Location where;
};

struct Pin {
    std::string name;
    std::string direction;     // input, output, inout, internal
    std::string function;      // empty for inputs
    double capacitance = 0.0;
    double rise_capacitance = 0.0;
    double fall_capacitance = 0.0;
    double max_capacitance = 0.0;
    double max_transition = 0.0;
    Location where;
};

struct LeakageState {
    std::string when;
    double value = 0.0;
    Location where;
};

struct Cell {
    std::string name;
    double area = 0.0;
    double cell_leakage_power = 0.0;
    std::vector<Pin> pins;
    std::vector<Arc> arcs;
    std::vector<PowerArc> power;
    std::vector<LeakageState> leakage;
    const Group* group = nullptr;  // into the Library's tree, for extras
    Location where;

    const Pin* pin(const std::string& name) const;
    std::vector<std::string> inputs() const;   // input and inout pins
    std::vector<std::string> outputs() const;  // output and inout pins
};

struct Library {
    Group tree;
    Header header;
    std::vector<Cell> cells;

    const Cell* cell(const std::string& name) const;

    // A copy points its cells at its own tree.
    Library() = default;
    Library(const Library& other);
    Library(Library&&) = default;
    Library& operator=(const Library& other);
    Library& operator=(Library&&) = default;
};

// Every value named in Header is required.
Header read_header(const Group& library, const std::string& file);

// An empty `only` reads every cell. The Library owns its tree, so
// Cell::group is valid only while that Library lives.
Library read_library(const std::string& path, const std::vector<std::string>& only = {});

}  // namespace dapath::liberty
