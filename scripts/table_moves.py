#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# table_moves.py  table moves of cells between two Liberty files
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import liberty_read  # noqa: E402

DELAY_TABLES       = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES  = ("rise_constraint", "fall_constraint")
POWER_TABLES       = ("rise_power", "fall_power", "power")
CAPACITANCES       = ("capacitance", "rise_capacitance", "fall_capacitance")
UNITS              = ("time_unit", "capacitive_load_unit", "voltage_unit", "current_unit",
                      "leakage_power_unit", "pulling_resistance_unit")

DELAY_SHARE        = 0.005
DELAY_FLOOR_PS     = 0.2
CONSTRAINT_PS      = 2.0
INDEX_MATCH        = 1e-9

CONSTRAINT_TYPE = re.compile(r"^(setup|hold|recovery|removal|skew|nochange|non_seq_setup|non_seq_hold)_"
                             r"|^min_pulse_width$|^minimum_period$")
FUNCTION_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")
TIME_UNIT = re.compile(r"^(1|10|100)(ps|ns|us)$")
PS_PER = {"ps": 1.0, "ns": 1e3, "us": 1e6}

# row order in the table
ARCS, CONSTRAINT, POWER, CAPACITANCE, LEAKAGE = range(5)


class Unreadable(Exception):
    pass


class Table:
    def __init__(self, row, label, where, limit, first, second, values):
        self.row, self.label, self.where, self.limit = row, label, where, limit
        self.first, self.second, self.values = first, second, values


# ---------------------------------------------------------------------------
# reading
# ---------------------------------------------------------------------------

def numbers(text, what):
    try:
        values = [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        raise Unreadable(f"{what} is not a list of numbers: {text!r}")
    if not all(math.isfinite(value) for value in values):
        raise Unreadable(f"{what} holds a value that is not finite: {text!r}")
    return values


def one_number(text, what):
    values = numbers(text if isinstance(text, str) else " ".join(text), what)
    if len(values) != 1:
        raise Unreadable(f"{what} is not one number: {text!r}")
    return values[0]


def read_library(path):
    try:
        with open(path) as handle:
            root = liberty_read.parse(handle.read())
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(str(error))
    except ValueError as error:
        raise Unreadable(f"unreadable Liberty ({error})")
    except IndexError:
        raise Unreadable("unreadable Liberty (the text ends inside a statement or group)")
    libraries = root.find("library")
    if len(libraries) != 1 or root.attributes or len(root.groups) != 1:
        raise Unreadable("the file does not hold exactly one library group")
    return libraries[0]


def ps_per_unit(library):
    unit = library.attributes.get("time_unit")
    if unit is None:
        raise Unreadable("library has no time_unit")
    match = TIME_UNIT.match(unit.replace(" ", ""))
    if not match:
        raise Unreadable(f"time_unit {unit!r} is not a Liberty time unit")
    return float(match.group(1)) * PS_PER[match.group(2)]


def templates(library):
    found = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for group in library.find(kind):
            if group.args:
                found[group.args[0]] = group
    return found


def words(text):
    return " ".join(str(text).split())


def grid(table, template, what):
    """index_1, index_2 and the value rows of one table, indices from the template where left out"""
    if "index_3" in table.attributes or (template is not None and "index_3" in template.attributes):
        raise Unreadable(f"{what} has three indices, which are not compared")
    indices = []
    for name in ("index_1", "index_2"):
        source = table if name in table.attributes else template
        if source is None or name not in source.attributes:
            indices.append(None)
            continue
        values = numbers(" ".join(source.attributes[name]), f"{what} {name}")
        if not values:
            raise Unreadable(f"{what} has an empty {name}")
        indices.append(values)
    first, second = indices
    if first is None and second is not None:
        raise Unreadable(f"{what} has index_2 without index_1")
    if "values" not in table.attributes:
        raise Unreadable(f"{what} has no values")
    flat = numbers(" ".join(table.attributes["values"]), f"{what} values")
    rows, columns = len(first or [0]), len(second or [0])
    if len(flat) != rows * columns:
        raise Unreadable(f"{what} has {len(flat)} values for a {rows} by {columns} index")
    values = [flat[row * columns:(row + 1) * columns] for row in range(rows)]
    return first, second, values


def timing_row(pin, timing):
    timing_type = timing.attributes.get("timing_type", "combinational")
    related = words(timing.attributes.get("related_pin", ""))
    if CONSTRAINT_TYPE.match(timing_type):
        return (CONSTRAINT, timing_type, pin), f"{timing_type} {pin}"
    if timing_type in ("rising_edge", "falling_edge"):
        return (ARCS, related, timing_type), f"{related} arcs ({timing_type})"
    if timing_type in ("clear", "preset"):
        return (ARCS, related, "clear/preset"), f"{related} arcs (clear, preset)"
    return (ARCS, related, ""), f"{related} arcs"


def cell_tables(cell, library):
    """key -> Table for every table, capacitance and leakage of one cell"""
    name = cell.args[0]
    shapes = templates(library)
    tables = {}

    def add(key, table):
        if key in tables:
            raise Unreadable(f"{name}: {' '.join(str(part) for part in key if part)} appears twice")
        tables[key] = table

    def read_table(group, what):
        template = shapes.get(group.args[0]) if group.args else None
        return grid(group, template, f"{name} {what}")

    for group in cell.groups:
        if group.kind not in ("pin", "leakage_power") + FUNCTION_GROUPS:
            raise Unreadable(f"{name}: group {group.kind} is not compared")

    # timing and internal power
    for pin_group in cell.find("pin"):
        pin = words(" ".join(pin_group.args))
        for group in pin_group.groups:
            if group.kind not in ("timing", "internal_power"):
                raise Unreadable(f"{name} pin {pin}: group {group.kind} is not compared")
        for timing in pin_group.find("timing"):
            row, label = timing_row(pin, timing)
            context = tuple(words(timing.attributes.get(attribute, ""))
                            for attribute in ("related_pin", "timing_type", "timing_sense", "when"))
            when = f" when {context[3]}" if context[3] else ""
            for group in timing.groups:
                if group.kind in DELAY_TABLES:
                    limit = "delay"
                elif group.kind in CONSTRAINT_TABLES:
                    limit = "constraint"
                else:
                    raise Unreadable(f"{name} pin {pin} {label}: table {group.kind} is not compared")
                where = f"{pin} {group.kind}{when}" if row[0] == ARCS else f"{group.kind}{when}"
                add(("timing", pin) + context + (group.kind,),
                    Table(row, label, where, limit, *read_table(group, f"{label} {pin} {group.kind}")))
        for power in pin_group.find("internal_power"):
            context = tuple(words(power.attributes.get(attribute, ""))
                            for attribute in ("related_pin", "related_pg_pin", "when"))
            qualifier = "".join(f" {word} {value}" for word, value in
                                zip(("related", "supply", "when"), context) if value)
            for group in power.groups:
                if group.kind not in POWER_TABLES:
                    raise Unreadable(f"{name} pin {pin} internal_power: table {group.kind} is not compared")
                add(("power", pin) + context + (group.kind,),
                    Table((POWER, pin), f"{pin} power", f"{group.kind}{qualifier}", None,
                          *read_table(group, f"{pin} internal_power{qualifier} {group.kind}")))
        for attribute in CAPACITANCES:
            if attribute in pin_group.attributes:
                value = one_number(pin_group.attributes[attribute], f"{name} pin {pin} {attribute}")
                add(("capacitance", pin, attribute),
                    Table((CAPACITANCE,), "pin capacitance", f"{pin} {attribute}", None, None, None, [[value]]))

    # leakage
    if "cell_leakage_power" in cell.attributes:
        value = one_number(cell.attributes["cell_leakage_power"], f"{name} cell_leakage_power")
        add(("leakage", ""), Table((LEAKAGE,), "leakage", "cell_leakage_power", None, None, None, [[value]]))
    for group in cell.find("leakage_power"):
        when = words(group.attributes.get("when", ""))
        if "value" not in group.attributes:
            raise Unreadable(f"{name} leakage_power {when}: no value")
        value = one_number(group.attributes["value"], f"{name} leakage_power {when} value")
        add(("leakage", when), Table((LEAKAGE,), "leakage", f"leakage_power when {when}" if when
                                     else "leakage_power", None, None, None, [[value]]))
    return tables


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------

def same_index(first, second):
    return abs(first - second) <= INDEX_MATCH * max(abs(first), abs(second))


def index_pairs(old, new, what):
    if old is None and new is None:
        return [(0, 0, None)]
    if old is None or new is None:
        raise Unreadable(f"{what} has the index in one file only")
    pairs = []
    for old_position, value in enumerate(old):
        partners = [position for position, other in enumerate(new) if same_index(value, other)]
        if len(partners) > 1:
            raise Unreadable(f"{what} repeats the index value {value:g}")
        if partners:
            pairs.append((old_position, partners[0], value))
    return pairs


class Move:
    def __init__(self, table, point, old, new, scale):
        self.table, self.point, self.old, self.new, self.scale = table, point, old, new, scale
        if table.limit is None:
            self.relative = (new - old) / abs(old) if old != 0 else (0.0 if new == 0 else math.inf)
            self.share = abs(self.relative)
            return
        self.move_ps = (new - old) * scale
        if table.limit == "delay":
            self.limit_ps = max(DELAY_SHARE * abs(old) * scale, DELAY_FLOOR_PS)
        else:
            self.limit_ps = CONSTRAINT_PS
        self.share = abs(self.move_ps) / self.limit_ps
        self.passes = abs(self.move_ps) <= self.limit_ps

    def values(self):
        if self.table.limit is None:
            return f"{self.old:g} to {self.new:g}"
        return f"{self.old * self.scale:.3f} to {self.new * self.scale:.3f} ps"

    def where(self):
        point = ", ".join(f"{value:g}" for value in self.point)
        return f"{self.table.where} at ({point})" if point else self.table.where

    def size(self):
        if self.table.limit is None:
            if math.isinf(self.relative):
                return f"from 0 to {self.new:g}"
            return f"{100 * self.relative:+.3f}%"
        if self.table.limit == "delay":
            percent = f" ({100 * (self.new - self.old) / abs(self.old):+.3f}%)" if self.old != 0 else ""
            return f"{self.move_ps:+.3f} ps{percent}"
        return f"{self.move_ps:+.3f} ps"

    def bound(self):
        if self.table.limit is None:
            return "none"
        if self.table.limit == "delay":
            return f"{self.limit_ps:.3f} ps (0.5% or 0.2 ps)"
        return f"{self.limit_ps:.3f} ps"


def compare(old_table, new_table, scale, what):
    firsts = index_pairs(old_table.first, new_table.first, f"{what} index_1")
    seconds = index_pairs(old_table.second, new_table.second, f"{what} index_2")
    if not firsts or not seconds:
        raise Unreadable(f"{what} shares no index point between the files")
    moves = []
    for old_row, new_row, first in firsts:
        for old_column, new_column, second in seconds:
            point = tuple(value for value in (first, second) if value is not None)
            moves.append(Move(old_table, point, old_table.values[old_row][old_column],
                              new_table.values[new_row][new_column], scale))
    points = len(old_table.first or [0]) * len(old_table.second or [0])
    return moves, points


def cell_rows(name, old_tables, new_tables, scale):
    problems = []
    for key in old_tables.keys() - new_tables.keys():
        problems.append(f"{name}: {old_tables[key].label}, {old_tables[key].where} has no partner in NEW")
    for key in new_tables.keys() - old_tables.keys():
        problems.append(f"{name}: {new_tables[key].label}, {new_tables[key].where} has no partner in OLD")
    rows = {}
    for key, table in old_tables.items():
        if key not in new_tables:
            continue
        try:
            moves, points = compare(table, new_tables[key], scale, f"{name} {table.label} {table.where}")
        except Unreadable as error:
            problems.append(str(error))
            continue
        row = rows.setdefault(table.row, {"label": table.label, "moves": [], "points": 0})
        row["moves"].extend(moves)
        row["points"] += points
    return [(key, rows[key]) for key in sorted(rows, key=lambda key: key[0])], problems


def largest(moves):
    """first move of the greatest share, so a tie keeps the order of OLD"""
    best = moves[0]
    for move in moves[1:]:
        if move.share > best.share:
            best = move
    return best


# ---------------------------------------------------------------------------
# report
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Table moves of cells between two Liberty files")
    parser.add_argument("old", metavar="OLD.lib")
    parser.add_argument("new", metavar="NEW.lib")
    parser.add_argument("--cell", action="append", required=True)
    arguments = parser.parse_args()
    names = list(dict.fromkeys(arguments.cell))

    def fail(message):
        print(f"table_moves: {message}", file=sys.stderr)
        sys.exit(2)

    libraries, scales = [], []
    for path in (arguments.old, arguments.new):
        try:
            library = read_library(path)
            scales.append(ps_per_unit(library))
        except Unreadable as error:
            fail(f"{path}: {error}")
        libraries.append(library)
    for unit in UNITS:
        old_unit, new_unit = (library.attributes.get(unit) for library in libraries)
        if words(old_unit) != words(new_unit):
            fail(f"{unit} differs between the files ({old_unit} in OLD, {new_unit} in NEW)")

    report, problems = [], []
    for name in names:
        cells = []
        for path, library in zip((arguments.old, arguments.new), libraries):
            found = [cell for cell in library.find("cell") if cell.args == [name]]
            if len(found) != 1:
                problems.append(f"{path}: no cell named {name}" if not found
                                else f"{path}: {len(found)} cells named {name}")
                continue
            try:
                cells.append(cell_tables(found[0], library))
            except Unreadable as error:
                problems.append(f"{path}: {error}")
        if len(cells) != 2:
            continue
        rows, trouble = cell_rows(name, cells[0], cells[1], scales[0])
        problems.extend(trouble)
        report.extend((name, row) for _, row in rows)
    if problems:
        fail("\n".join(problems) if len(problems) == 1 else "\n  " + "\n  ".join(problems))

    limited = [(name, row) for name, row in report if row["moves"][0].table.limit is not None]
    if not limited:
        fail("no delay, transition or constraint table was compared")

    # one row per shard kind
    print("| cell | kind | points | largest move | where | limit | result |")
    print("|---|---|---:|---:|---|---:|---|")
    worst, failures = None, 0
    for name, row in report:
        move = largest(row["moves"])
        compared = len(row["moves"])
        points = f"{compared}" if compared == row["points"] else f"{compared} of {row['points']}"
        if move.table.limit is None:
            result = "reported"
        else:
            passes = all(each.passes for each in row["moves"])
            failures += not passes
            result = "pass" if passes else "FAIL"
            if worst is None or move.share > worst[1].share:
                worst = (f"{name} {row['label']}", move)
        where = f"{move.where()}, {move.values()}"
        print(f"| {name} | {row['label']} | {points} | {move.size()} | {where} | {move.bound()} | {result} |")

    label, move = worst
    print()
    print(f"Largest move against its limit: {label}, {move.where()}, {move.size()}, "
          f"{100 * move.share:.1f}% of {move.bound()}; {failures} of {len(limited)} limited rows fail.")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
