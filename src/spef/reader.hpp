// ---------------------------------------------------------------------------
// reader.hpp  SPEF parasitics of every net
// ---------------------------------------------------------------------------
#pragma once

#include "common/error.hpp"

#include <optional>
#include <string>
#include <vector>

namespace dapath::spef {

// ---------------------------------------------------------------------------
// whole file
// ---------------------------------------------------------------------------

// Names are held as the design writes them: *NAME_MAP indices are replaced
// and backslash escapes removed (w\[0\] reads as w[0]). A pin is
// instance:pin, a port is its bare name.
struct Connection {
    std::string name;
    bool port = false;     // *P, otherwise *I
    char direction = 'I';  // I, O or B
    std::string cell;      // *D, empty when not given
    Location where;
};

// A coupling capacitor names the node of the other net in `other`. The net
// model grounds it at the node of its own net, because every other net is
// held quiet in a path deck.
struct Capacitor {
    std::string node;
    std::string other;  // empty for a ground capacitor
    double farads = 0.0;
    Location where;
};

struct Resistor {
    std::string from;
    std::string to;
    double ohms = 0.0;
    Location where;
};

struct Net {
    std::string name;
    double total = 0.0;  // farads, as the *D_NET line gives it
    Location where;      // the *D_NET line
    std::vector<Connection> connections;
    std::vector<Capacitor> capacitors;
    std::vector<Resistor> resistors;
};

struct Port {
    std::string name;
    char direction = 'I';
    Location where;
};

// Values are converted to SI units as they are read. *T_UNIT and *L_UNIT
// are optional, *C_UNIT and *R_UNIT are not.
struct Spef {
    std::string path;
    std::string design;
    std::optional<double> seconds_per_unit;
    double farads_per_unit = 0.0;
    double ohms_per_unit = 0.0;
    std::optional<double> henries_per_unit;
    std::vector<Port> ports;
    std::vector<Net> nets;  // file order

    // an error naming the file when the net is not there
    const Net& net(const std::string& name) const;
};

// A missing *C_UNIT or *R_UNIT, an unknown unit word, a garbled or negative
// value, a *DELIMITER other than ':', a line the reader does not know, a *D_NET without *END and a net
// given twice are errors naming the file and line. Reduced nets (*R_NET)
// and inductances are refused in the same way.
Spef read_spef(const std::string& path);

// ---------------------------------------------------------------------------
// one net's capacitance (place command)
// ---------------------------------------------------------------------------

// capacitances in pF whatever *C_UNIT the file declares
struct NetCapacitance {
    std::string net;
    double total = 0.0;     // the *D_NET line
    double elements = 0.0;  // sum of the *CAP entries, ground and coupling
    int count = 0;          // *CAP entries
    Location where;         // the *D_NET line
};

// The whole file is read, so its errors are those of read_spef, and a
// missing net or a net without *CAP entries is an error too.
NetCapacitance read_net_capacitance(const std::string& path, const std::string& net);

}  // namespace dapath::spef
