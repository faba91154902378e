#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layer_rc_report.py  LEF layer RC beside the ORFS platform's
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import sys


def fail(message):
    sys.exit(f"layer_rc_report: {message}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f"{where}: \"{text}\" is not a number")
    if not math.isfinite(value):
        fail(f"{where}: \"{text}\" is not finite")
    return value


def read_lef_table(path):
    try:
        with open(path) as handle:
            first = handle.readline().strip()
            rows = list(csv.DictReader(handle))
    except OSError as error:
        fail(f"{path}: {error}")
    if not first.startswith("# run "):
        fail(f"{path}: first line is not \"# run NAME\"")
    layers, cuts = {}, {}
    for index, row in enumerate(rows, start=3):
        where = f"{path}:{index}"
        value = number(row["value"], where)
        source = f"{row['file']} lines {row['lines']}"
        if row["type"] == "ROUTING":
            layers.setdefault(row["layer"], {})[row["quantity"]] = (value, source)
        elif row["type"] == "CUT" and row["quantity"] == "RESISTANCE":
            cuts[row["layer"]] = (value, source)
        else:
            fail(f"{where}: unread row {row}")
    return first[len("# run "):], layers, cuts


# set_layer_rc and set_wire_rc of the platform, every other line a comment
def read_flow_rc(path):
    layer = re.compile(r"set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)$")
    via = re.compile(r"set_layer_rc -via (\S+) -resistance (\S+)$")
    wire = re.compile(r"set_wire_rc -(signal|clock) -resistance (\S+) -capacitance (\S+)$")
    layers, vias, wires = {}, {}, {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"{path}: {error}")
    for index, line in enumerate(lines, start=1):
        text = line.strip()
        where = f"{path}:{index}"
        if not text or text.startswith("#"):
            continue
        if match := layer.match(text):
            layers[match[1]] = (number(match[2], where), number(match[3], where), index)
        elif match := via.match(text):
            vias[match[1]] = (number(match[2], where), index)
        elif match := wire.match(text):
            wires[match[1]] = (number(match[2], where), number(match[3], where), index)
        else:
            fail(f"{where}: unread line \"{text}\"")
    return layers, vias, wires


# set_layer_rc takes the units of the first Liberty the flow reads
def read_flow_units(path):
    units = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail(f"{path}: {error}")
    for index, line in enumerate(lines, start=1):
        if match := re.match(r"\s*capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", line):
            units["capacitance"] = (match[1].lower(), index)
        elif match := re.match(r'\s*pulling_resistance_unit\s*:\s*"1(\w+)"', line):
            units["resistance"] = (match[1].lower(), index)
        if len(units) == 2:
            break
    if units.get("capacitance", ("",))[0] != "pf" or units.get("resistance", ("",))[0] != "kohm":
        fail(f"{path}: units are not pF and kohm: {units}")
    return units


def ratio(flow, lef):
    return f"{flow / lef:.3g}" if lef > 0 else "n/a"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="build/place/layer_rc.csv")
    parser.add_argument("--flow", help="flow folder (default: $FLOW_HOME)")
    parser.add_argument("--out", default="reports/layer_rc.md")
    options = parser.parse_args()

    flow = options.flow or os.environ.get("FLOW_HOME")
    if not flow:
        fail("FLOW_HOME is not set, so the flow's platform files cannot be found (or give --flow)")
    platform = os.path.join(flow, "platforms", "ihp-sg13g2")
    set_rc = os.path.join(platform, "setRC.tcl")
    liberty = os.path.join(platform, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    run, lef_layers, lef_cuts = read_lef_table(options.table)
    flow_layers, flow_vias, flow_wires = read_flow_rc(set_rc)
    units = read_flow_units(liberty)
    flow_name = "$FLOW_HOME/platforms/ihp-sg13g2"

    lines = [
        "# Layer RC against the ORFS platform",
        "",
        f"Run `{run}`. This file is written by `scripts/layer_rc_report.py` from `build/place/layer_rc.csv` "
        f"of that run and from `{flow_name}/setRC.tcl`. Neither set of values is changed to match the other.",
        "",
        "## 1 Sources",
        "",
        "dapath takes each routing layer's resistance and capacitance per um at the layer's default width from "
        "the kit's technology LEF: `RESISTANCE RPERSQ / WIDTH` and `CAPACITANCE CPERSQDIST x WIDTH + "
        "2 x EDGECAPACITANCE`. The flow's values are those of `setRC.tcl`, which calls them a correlation result "
        "(aes, gcd, ibex, riscv32i, spi). They are in the units of the first Liberty the flow reads, "
        f"kohm (line {units['resistance'][1]}) and pF (line {units['capacitance'][1]}) of "
        f"`{flow_name}/lib/sg13g2_stdcell_typ_1p20V_25C.lib`, and are converted here to ohm and fF.",
        "",
        "## 2 Routing layers",
        "",
        "The table gives both values per layer and the ratio of the flow's value to the LEF's.",
        "",
        "| layer | LEF R (ohm/um) | flow R (ohm/um) | flow/LEF | LEF C (fF/um) | flow C (fF/um) | flow/LEF "
        "| LEF lines | setRC.tcl line |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, values in lef_layers.items():
        resistance, resistance_source = values["resistance at WIDTH"]
        capacitance, capacitance_source = values["capacitance at WIDTH"]
        capacitance *= 1e3
        lef_lines = f"R {resistance_source.split(' lines ')[1]}, C {capacitance_source.split(' lines ')[1]}"
        if name in flow_layers:
            flow_r, flow_c, line = flow_layers[name]
            flow_r *= 1e3
            flow_c *= 1e3
            lines.append(f"| {name} | {resistance:.4g} | {flow_r:.4g} | {ratio(flow_r, resistance)} | "
                         f"{capacitance:.4g} | {flow_c:.4g} | {ratio(flow_c, capacitance)} | {lef_lines} | {line} |")
        else:
            lines.append(f"| {name} | {resistance:.4g} | not set | | {capacitance:.4g} | not set | | "
                         f"{lef_lines} | |")
    lef_file = next(iter(lef_layers.values()))["WIDTH"][1].split(" lines ")[0]
    lines += [
        "",
        f"The LEF lines are those of `{lef_file}`. The flow sets Metal1's capacitance to 1e-10 pF/um, and its "
        "comment says that the fitted value was negative (-1.1e-05) and was replaced by a minuscule positive one.",
        "",
        "## 3 Cuts",
        "",
        "The table gives the resistance of one cut.",
        "",
        "| cut | LEF (ohm) | flow (ohm) | flow/LEF | LEF line | setRC.tcl line |",
        "|---|---|---|---|---|---|",
    ]
    for name, (resistance, source) in lef_cuts.items():
        if name in flow_vias:
            flow_r, line = flow_vias[name]
            flow_r *= 1e3
            lines.append(f"| {name} | {resistance:.4g} | {flow_r:.4g} | {ratio(flow_r, resistance)} | "
                         f"{source.split(' lines ')[1]} | {line} |")
        else:
            lines.append(f"| {name} | {resistance:.4g} | not set | | {source.split(' lines ')[1]} | |")

    vertical = lef_layers["Metal2"]
    horizontal = lef_layers["Metal3"]
    lines += [
        "",
        "## 4 Placement wires",
        "",
        "`estimate_parasitics -placement` uses the wire RC of `set_wire_rc`. dapath sets vertical wires to "
        "Metal2 and horizontal wires to Metal3 for signal and clock nets alike. The flow sets one value for each "
        "kind of net, and the table sets it beside both of dapath's.",
        "",
        "| wire | R (ohm/um) | C (fF/um) | flow/Metal2 R | flow/Metal2 C | flow/Metal3 R | flow/Metal3 C |",
        "|---|---|---|---|---|---|---|",
        f"| dapath vertical (Metal2) | {vertical['resistance at WIDTH'][0]:.4g} | "
        f"{vertical['capacitance at WIDTH'][0] * 1e3:.4g} | | | | |",
        f"| dapath horizontal (Metal3) | {horizontal['resistance at WIDTH'][0]:.4g} | "
        f"{horizontal['capacitance at WIDTH'][0] * 1e3:.4g} | | | | |",
    ]
    for use in ("signal", "clock"):
        if use not in flow_wires:
            fail(f"{set_rc}: no set_wire_rc -{use}")
        flow_r, flow_c, line = flow_wires[use]
        flow_r *= 1e3
        flow_c *= 1e3
        lines.append(
            f"| flow {use} (line {line}) | {flow_r:.4g} | {flow_c:.4g} | "
            f"{ratio(flow_r, vertical['resistance at WIDTH'][0])} | "
            f"{ratio(flow_c, vertical['capacitance at WIDTH'][0] * 1e3)} | "
            f"{ratio(flow_r, horizontal['resistance at WIDTH'][0])} | "
            f"{ratio(flow_c, horizontal['capacitance at WIDTH'][0] * 1e3)} |")
    lines.append("")

    text = "\n".join(lines)
    temporary = options.out + ".tmp"
    with open(temporary, "w") as handle:
        handle.write(text)
    os.replace(temporary, options.out)


if __name__ == "__main__":
    main()
