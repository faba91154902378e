#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# test_table_moves.py  table moves between hand-written Liberty files
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "table_moves.py")
CASES = os.path.join(ROOT, "tests", "cases", "table_moves")
OLD = os.path.join(CASES, "old.lib")
NEW = os.path.join(CASES, "new.lib")


def run(old, new, *cells):
    arguments = [sys.executable, SCRIPT, old, new]
    for cell in cells:
        arguments += ["--cell", cell]
    return subprocess.run(arguments, capture_output=True, text=True)


def rows(output):
    """(cell, kind) -> (points, largest move, where, limit, result)"""
    found = {}
    for line in output.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if len(parts) != 7 or parts[0] in ("cell", "---"):
            continue
        found[(parts[0], parts[1])] = tuple(parts[2:])
    return found


class TableMoves(unittest.TestCase):

    def moves(self, old, new, cells, status):
        result = run(old, new, *cells)
        self.assertEqual(result.returncode, status, result.stdout + result.stderr)
        return rows(result.stdout), result.stdout

    def refused(self, old, new, cells, message):
        result = run(old, new, *cells)
        self.assertEqual(result.returncode, 2, result.stdout + result.stderr)
        self.assertEqual(result.stdout, "")
        self.assertIn(message, result.stderr)

    # share and floor limits
    def test_share_inside(self):
        found, _ = self.moves(OLD, NEW, ["share_in"], 0)
        points, move, where, limit, result = found[("share_in", "A arcs")]
        self.assertEqual((points, move, result), ("8", "+0.990 ps (+0.495%)", "pass"))
        self.assertTrue(where.startswith("Y cell_rise at (0.02, 0.001)"))
        self.assertTrue(limit.startswith("1.000 ps"))

    def test_share_past(self):
        found, output = self.moves(OLD, NEW, ["share_out"], 1)
        self.assertEqual(found[("share_out", "A arcs")][1:2] + found[("share_out", "A arcs")][4:],
                         ("+1.010 ps (+0.505%)", "FAIL"))
        self.assertIn("101.0% of 1.000 ps", output)
        self.assertIn("1 of 1 limited rows fail", output)

    def test_floor_inside(self):
        found, _ = self.moves(OLD, NEW, ["floor_in"], 0)
        points, move, where, limit, result = found[("floor_in", "A arcs")]
        self.assertEqual((move, result), ("+0.190 ps (+1.900%)", "pass"))
        self.assertTrue(limit.startswith("0.200 ps"))

    def test_floor_past(self):
        found, _ = self.moves(OLD, NEW, ["floor_out"], 1)
        self.assertEqual(found[("floor_out", "A arcs")][1], "+0.210 ps (+2.100%)")
        self.assertEqual(found[("floor_out", "A arcs")][4], "FAIL")

    # constraint limit and the flop's shard kinds
    def test_flop_kinds(self):
        found, output = self.moves(OLD, NEW, ["flop_in"], 0)
        expected = {
            "CLK arcs (rising_edge)":       ("8", "+0.200 ps (+0.111%)", "pass"),
            "RESET_B arcs (clear, preset)": ("4", "+1.200 ps (+0.235%)", "pass"),
            "min_pulse_width CLK":          ("2", "+1.000 ps", "pass"),
            "setup_rising D":               ("8", "+1.900 ps", "pass"),
            "hold_rising D":                ("4", "+1.200 ps", "pass"),
            "recovery_rising RESET_B":      ("4", "+1.200 ps", "pass"),
            "removal_rising RESET_B":       ("4", "+1.500 ps", "pass"),
            "Q power":                      ("2", "+3.871%", "reported"),
            "pin capacitance":              ("3", "+2.500%", "reported"),
            "leakage":                      ("3", "+5.000%", "reported"),
        }
        self.assertEqual(set(found), {("flop_in", kind) for kind in expected})
        for kind, (points, move, result) in expected.items():
            row = found[("flop_in", kind)]
            self.assertEqual((row[0], row[1], row[4]), (points, move, result), kind)
        self.assertTrue(found[("flop_in", "setup_rising D")][2].startswith("rise_constraint at (1, 0.02)"))
        self.assertTrue(found[("flop_in", "leakage")][2].startswith("leakage_power when CLK&D"))
        self.assertIn("Largest move against its limit: flop_in setup_rising D, rise_constraint at (1, 0.02), "
                      "+1.900 ps, 95.0% of 2.000 ps; 0 of 7 limited rows fail.", output)

    def test_constraint_past(self):
        found, output = self.moves(OLD, NEW, ["flop_out"], 1)
        self.assertEqual(found[("flop_out", "hold_rising D")][1:2] + found[("flop_out", "hold_rising D")][4:],
                         ("-2.100 ps", "FAIL"))
        self.assertEqual(found[("flop_out", "setup_rising D")][4], "pass")
        self.assertIn("flop_out hold_rising D, rise_constraint at (1, 0.02), -2.100 ps, 105.0%", output)

    # shared index points
    def test_refined_grid(self):
        found, _ = self.moves(OLD, NEW, ["refined"], 0)
        self.assertEqual(found[("refined", "A arcs")][:2], ("8", "+0.100 ps (+0.050%)"))

    def test_refined_grid_swapped(self):
        found, _ = self.moves(NEW, OLD, ["refined"], 0)
        self.assertEqual(found[("refined", "A arcs")][:2], ("8 of 12", "-0.100 ps (-0.050%)"))

    def test_no_shared_point(self):
        self.refused(OLD, NEW, ["no_shared"], "shares no index point")

    # largest move, both orders
    def test_pick_first(self):
        found, _ = self.moves(OLD, NEW, ["pick_first"], 0)
        self.assertEqual(found[("pick_first", "A arcs")][1], "+0.150 ps (+1.500%)")
        self.assertTrue(found[("pick_first", "A arcs")][2].startswith("Y cell_rise at (0.02, 0.001)"))

    def test_pick_first_swapped(self):
        found, _ = self.moves(NEW, OLD, ["pick_first"], 0)
        self.assertEqual(found[("pick_first", "A arcs")][1], "-0.150 ps (-1.478%)")
        self.assertTrue(found[("pick_first", "A arcs")][2].startswith("Y cell_rise at (0.02, 0.001)"))

    def test_pick_last(self):
        found, _ = self.moves(OLD, NEW, ["pick_last"], 0)
        self.assertEqual(found[("pick_last", "A arcs")][1], "+0.150 ps (+1.500%)")
        self.assertTrue(found[("pick_last", "A arcs")][2].startswith("Y cell_rise at (0.5, 0.1)"))

    def test_pick_last_swapped(self):
        found, _ = self.moves(NEW, OLD, ["pick_last"], 0)
        self.assertEqual(found[("pick_last", "A arcs")][1], "-0.150 ps (-1.478%)")
        self.assertTrue(found[("pick_last", "A arcs")][2].startswith("Y cell_rise at (0.5, 0.1)"))

    def test_power_pick_swapped(self):
        found, _ = self.moves(NEW, OLD, ["flop_in"], 0)
        self.assertEqual(found[("flop_in", "Q power")][1], "-3.727%")
        self.assertEqual(found[("flop_in", "leakage")][1], "-4.762%")

    def test_largest_over_cells(self):
        for cells in (["share_in", "pick_first"], ["pick_first", "share_in"]):
            _, output = self.moves(OLD, NEW, cells, 0)
            self.assertIn("Largest move against its limit: share_in A arcs, Y cell_rise at (0.02, 0.001), "
                          "+0.990 ps", output)

    # time unit
    def test_time_unit(self):
        found, _ = self.moves(os.path.join(CASES, "tenps_old.lib"), os.path.join(CASES, "tenps_new.lib"),
                              ["ten"], 0)
        self.assertEqual(found[("ten", "A arcs")][1], "+0.150 ps (+1.500%)")

    def test_time_unit_differs(self):
        self.refused(os.path.join(CASES, "tenps_old.lib"), NEW, ["ten"], "time_unit differs")

    def test_time_unit_missing(self):
        self.refused(os.path.join(CASES, "tenps_old.lib"), os.path.join(CASES, "no_time_unit.lib"), ["ten"],
                     "no time_unit")

    # missing and garbled input
    def test_missing_table(self):
        self.refused(OLD, NEW, ["missing_table"], "Y cell_fall has no partner in NEW")

    def test_missing_table_swapped(self):
        self.refused(NEW, OLD, ["missing_table"], "Y cell_fall has no partner in OLD")

    def test_missing_cell(self):
        self.refused(OLD, NEW, ["share_in", "only_old"], "new.lib: no cell named only_old")

    def test_missing_cell_swapped(self):
        self.refused(NEW, OLD, ["only_old"], "new.lib: no cell named only_old")

    def test_nothing_limited(self):
        self.refused(OLD, NEW, ["power_only"], "no delay, transition or constraint table")

    def test_garbled_old(self):
        self.refused(os.path.join(CASES, "garbled.lib"), NEW, ["share_in"], "unreadable Liberty")

    def test_garbled_new(self):
        self.refused(OLD, os.path.join(CASES, "garbled.lib"), ["share_in"], "unreadable Liberty")

    def test_bad_number(self):
        self.refused(OLD, os.path.join(CASES, "bad_number.lib"), ["share_in"], "is not a list of numbers")

    def test_short_values(self):
        self.refused(OLD, NEW, ["short_values"], "has 3 values for a 2 by 2 index")

    def test_missing_file(self):
        self.refused(OLD, os.path.join(CASES, "absent.lib"), ["share_in"], "absent.lib")


if __name__ == "__main__":
    unittest.main()
