#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# report.py  characterisation cost and accuracy report
# ---------------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import os
import re
import statistics
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flop_cost  # noqa: E402
import liberty_read  # noqa: E402


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        sys.exit(f"report: {path}: {error}")


def field(row, index, name, path):
    if name not in row:
        sys.exit(f"report: {path}: cell row {index} ({row.get('corner', '?')} {row.get('cell', '?')}) "
                 f"has no field {name}")
    return row[name]


def number_field(row, index, name, path):
    value = field(row, index, name, path)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        sys.exit(f"report: {path}: cell row {index}: {name} is not a finite number: {value!r}")
    return value


def text_field(row, index, name, path):
    value = field(row, index, name, path)
    if not isinstance(value, str) or not value.strip():
        sys.exit(f"report: {path}: cell row {index}: {name} is not a text: {value!r}")
    return value.replace("|", "\\|")


FLOP = "sg13g2_dfrbp_1"
CONSTRAINTS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")


def numbers(text, path, what):
    try:
        return [float(value) for value in text.replace("\\", " ").replace(",", " ").split()]
    except ValueError:
        sys.exit(f"report: {path}: {what} is not a list of numbers: {text!r}")


def flop_constraints(path):
    """(pin, related pin, timing type, table) -> {(index_1, index_2): value} of the flop"""
    try:
        with open(path) as handle:
            root = liberty_read.parse(handle.read())
    except (OSError, ValueError, IndexError) as error:
        sys.exit(f"report: {path}: {error}")
    cells = [cell for library in root.groups for cell in library.find("cell") if cell.args == [FLOP]]
    if len(cells) != 1:
        sys.exit(f"report: {path}: {len(cells)} cells named {FLOP}")
    tables = {}
    for pin in cells[0].find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "")
            if kind not in CONSTRAINTS:
                continue
            for table in timing.groups:
                if table.kind not in ("rise_constraint", "fall_constraint"):
                    continue
                what = f"{pin.args[0]} {kind} {table.kind}"
                first = numbers(table.attributes.get("index_1", [""])[0], path, what + " index_1")
                second = numbers(table.attributes["index_2"][0], path, what + " index_2") \
                    if "index_2" in table.attributes else [0.0]
                values = [numbers(row, path, what + " values") for row in table.attributes.get("values", [])]
                flat = [value for row in values for value in row]
                if not first or len(flat) != len(first) * len(second):
                    sys.exit(f"report: {path}: {what}: {len(flat)} values for a "
                             f"{len(first)} by {len(second)} index")
                key = (pin.args[0], timing.attributes.get("related_pin", "").strip('"'), kind, table.kind)
                tables[key] = {(x, y): flat[i * len(second) + j]
                               for i, x in enumerate(first) for j, y in enumerate(second)}
    if not tables:
        sys.exit(f"report: {path}: {FLOP} has no constraint table")
    return tables


def flop_section(library, kit_pattern, corners):
    lines = ["## 4 Flop constraints against the kit", ""]
    lines.append(f"Each row compares one constraint table of {FLOP} in the library of record with the kit's "
                 "table of the same corner, at the index points both hold. The definitions differ (dapath "
                 "takes the offset where Q is stored and CLK to Q pushes out by at most 10%), so the "
                 "comparison is for information. Differences are own less kit, in ps.")
    lines.append("")
    lines.append("| corner | pin | related | type | table | points | own median ps | kit median ps | "
                 "difference median ps | difference range ps |")
    lines.append("|---|---|---|---|---|---:|---:|---:|---:|---|")
    for corner in corners:
        own_path = f"{library}/{corner}/cells/{FLOP}.lib"
        if not os.path.exists(own_path):
            lines.append(f"| {corner} | | | | left out | | | | | |")
            continue
        own = flop_constraints(own_path)
        kit = flop_constraints(kit_pattern.format(corner=corner))
        for key in sorted(own):
            if key not in kit:
                sys.exit(f"report: {own_path}: {' '.join(key)} has no kit table")
            shared = [point for point in own[key] if point in kit[key]]
            if not shared:
                sys.exit(f"report: {own_path}: {' '.join(key)} shares no index point with the kit")
            mine = [1000.0 * own[key][point] for point in shared]
            theirs = [1000.0 * kit[key][point] for point in shared]
            differences = [a - b for a, b in zip(mine, theirs)]
            lines.append(f"| {corner} | {key[0]} | {key[1]} | {key[2]} | {key[3]} | {len(shared)} | "
                         f"{statistics.median(mine):.1f} | {statistics.median(theirs):.1f} | "
                         f"{statistics.median(differences):+.1f} | {min(differences):+.1f} to "
                         f"{max(differences):+.1f} |")
    lines.append("")
    return lines


def kit_medians(folder, corners, figures, signoff_path):
    """Median error against the kit per corner and cell, from signoff's reference tables"""
    medians = {}
    for corner in corners:
        path = f"{folder}/reference.{corner}.csv"
        errors = {}
        try:
            with open(path, newline="") as handle:
                for number, row in enumerate(csv.DictReader(handle), start=2):
                    # delays and slews only, as signoff's median takes them
                    if row.get("table", "").endswith("_constraint"):
                        continue
                    try:
                        own, kit = float(row["own_ps"]), float(row["kit_ps"])
                    except (KeyError, TypeError, ValueError):
                        sys.exit(f"report: {path}:{number}: unreadable row")
                    if kit == 0:
                        sys.exit(f"report: {path}:{number}: kit value 0")
                    errors.setdefault(row["cell"], []).append(100.0 * abs(own - kit) / abs(kit))
        except OSError as error:
            sys.exit(f"report: {error}")
        if not errors:
            sys.exit(f"report: {path}: no rows")

        # the whole corner must come out as signoff's own figure
        key = f"kit_median_error_{corner}_plain_pct"
        if key not in figures:
            sys.exit(f"report: {signoff_path}: no figure {key}")
        whole = statistics.median([error for cell in errors.values() for error in cell])
        if abs(whole - figures[key]) > 0.01:
            sys.exit(f"report: {path}: median {whole:.3f}% differs from signoff's {figures[key]:.3f}%")
        for cell, values in errors.items():
            medians[(corner, cell)] = statistics.median(values)
    return medians


def csv_number(row, index, name, path):
    value = row.get(name)
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if not math.isfinite(number):
        sys.exit(f"report: {path}: row {index}: {name} is not a finite number: {value!r}")
    return number


def ci_runs(path):
    """LABEL,SECONDS rows of whole .ci/run times"""
    rows = []
    try:
        with open(path) as handle:
            reader = csv.DictReader(line for line in handle if not line.startswith("#"))
            for index, row in enumerate(reader, 1):
                rows.append((text_field(row, index, "label", path), csv_number(row, index, "seconds", path)))
    except OSError as error:
        sys.exit(f"report: {error}")
    if not rows:
        sys.exit(f"report: {path}: no runs")
    return rows


def fault_builds(path):
    """before and after of each fault copy, with the comment lines that name the runs"""
    notes, rows = [], []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        sys.exit(f"report: {error}")
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    reader = csv.DictReader(line for line in lines if not line.startswith("#"))
    for index, row in enumerate(reader, 1):
        rows.append((text_field(row, index, "fault", path), text_field(row, index, "copy", path),
                     csv_number(row, index, "before_s", path), csv_number(row, index, "after_s", path),
                     text_field(row, index, "objects_after", path)))
    if not rows:
        sys.exit(f"report: {path}: no faults")
    return notes, rows


def fault_logs(config, folder):
    """each [[fault]] of the configuration in its clean and patched copy, from signoff's logs"""
    try:
        with open(config, "rb") as handle:
            faults = tomllib.load(handle).get("fault", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"report: {config}: {error}")
    if not faults:
        sys.exit(f"report: {config}: no [[fault]]")
    rows = []
    for fault in faults:
        name, command = fault.get("name"), fault.get("command")
        if not name or not command:
            sys.exit(f"report: {config}: a [[fault]] without name or command")
        clean = os.path.join(folder, f"clean-{hashlib.sha256(command.encode()).hexdigest()[:8]}.log")
        patched = os.path.join(folder, name, "command.log")
        for copy, log in (("clean", clean), ("patched", patched)):
            try:
                seconds = os.path.getmtime(log) - os.path.getmtime(log + ".cmd")
                with open(log, errors="replace") as handle:
                    text = handle.read()
            except OSError as error:
                sys.exit(f"report: {error}")
            objects = re.search(r"^fault_build: (\d+) of (\d+) objects from the cache in \d+ s, compiled: (.*)$",
                                text, re.M)
            if not objects:
                sys.exit(f"report: {log}: no fault_build line")
            stage = re.search(r"^(within|caught|undecided): .*? of its allowance", text, re.M)
            rows.append((name, copy, seconds, f"{objects.group(1)} of {objects.group(2)}",
                         objects.group(3), stage.group(0) if stage else ""))
    return rows


def flop_cost_section(run_folders, corners):
    """the flop's core-seconds by shard kind at each corner of each run, or at the corners named"""
    lines = ["### 3.1 Flop cost by shard kind", ""]
    for run_folder in run_folders:
        lines.extend(flop_cost_tables(run_folder, corners))
    return lines


def flop_cost_tables(run_folder, corners):
    summary_path = os.path.normpath(os.path.join(run_folder, "..", "..", "lib", "summary.json"))
    summary = read_json(summary_path)
    rows = sorted((row for row in summary.get("cells", []) if row.get("cell") == FLOP
                   and (not corners or row.get("corner") in corners)),
                  key=lambda row: row.get("corner", ""))
    if not rows:
        sys.exit(f"report: {summary_path}: no {FLOP} row" + (f" at {', '.join(corners)}" if corners else ""))
    lines = []
    for row in rows:
        corner = row.get("corner")
        try:
            table, shards = flop_cost.cost_table(run_folder, FLOP, corner)
        except flop_cost.CostError as error:
            sys.exit(f"report: {error}")
        run = shards[0].run
        seconds = sum(shard.seconds for shard in shards)
        transients = sum(len(shard.transients) for shard in shards)
        expected = row.get("core_seconds")
        if run != summary.get("run") or transients != row.get("transients") \
                or not isinstance(expected, (int, float)) or abs(seconds - expected) > 0.01:
            sys.exit(f"report: {run_folder}: {FLOP} at {corner} has {transients} transients and {seconds:.2f} "
                     f"core-seconds of run {run}, the summary {summary_path} says {row.get('transients')} and "
                     f"{expected} of run {summary.get('run')}")
        what = "CI sample" if summary.get("sample") else "full"
        lines.append(f"The table below splits the {seconds:.0f} core-seconds of {FLOP} at {corner} in the {what} "
                     f"run `{run}` ({summary.get('jobs')} workers) by shard kind, as printed by "
                     f"`scripts/flop_cost.py build/runs/characterise {FLOP} {corner}` in that run's tree.")
        lines.append("")
        lines.extend(table)
        operating_points = sum(shard.operating_points for shard in shards if shard.family == "leakage")
        if operating_points:
            lines.append("")
            lines.append("A leakage transient only sets the held state, so all of it counts as set-up, and the "
                         f"{operating_points} operating points that measure the leakage have no time points.")
        lines.append("")
    return lines


def ci_section(arguments):
    lines = ["## 3 CI cost", ""]
    if arguments.sample:
        sample = read_json(arguments.sample)
        sample_transients = sum(row["transients"] for row in sample["cells"])
        sample_seconds = sum(row["core_seconds"] for row in sample["cells"])
        lines.append(f"The CI sample (run `{sample['run']}`, {sample['jobs']} workers) took "
                     f"{sample_transients} transients and {sample_seconds:.0f} core-seconds of ngspice, "
                     f"{sample['wall_seconds']:.0f} s wall.")
        lines.append("")
    runs = [(label, float(seconds)) for label, _, seconds in (item.rpartition("=") for item in arguments.ci)]
    if arguments.ci_runs:
        runs = ci_runs(arguments.ci_runs) + runs
    lines.append("Whole `.ci/run` on a fresh clone with an empty HOME, Debian packages already installed, "
                 "measured on this machine:")
    lines.append("")
    lines.append("| machine | seconds | minutes |")
    lines.append("|---|---:|---:|")
    for label, seconds in runs:
        lines.append(f"| {label} | {seconds:.0f} | {seconds / 60:.1f} |")
    lines.append("")
    lines.append("The budget is 60 minutes on 2 cores. The fixed list under `[sample]` in `dapath.toml` says "
                 "which cells CI rebuilds, and its comment says what was left out for the budget.")
    lines.append("")

    if arguments.faults:
        notes, rows = fault_builds(arguments.faults)
        lines.append("Each planted fault builds `dapath` in both of signoff's copies of the tree. The table below "
                     "gives each fault command's time, from the start to the end of its log under "
                     "`build/signoff/dapath/faults/`, before and after the fault builds went through ccache. "
                     + " ".join(notes))
        lines.append("")
        lines.append("| fault | copy | before (s) | after (s) | objects from the cache, after |")
        lines.append("|---|---|---:|---:|---|")
        for fault, copy, before, after, objects in rows:
            lines.append(f"| {fault} | {copy} | {before:.0f} | {after:.0f} | {objects} |")
        lines.append("")

    if arguments.fault_logs:
        if not arguments.config:
            sys.exit("report: --fault-logs needs --config")
        rows = fault_logs(arguments.config, arguments.fault_logs)
        lines.append(f"Each fault of `{arguments.config}` in the CI run named above, from signoff's logs: the "
                     "command's time in each copy, the objects that `scripts/fault_build` took from the cache and "
                     "those it compiled, and the named stage's verdict where the fault names one.")
        lines.append("")
        lines.append("| fault | copy | seconds | objects from the cache | compiled | named stage |")
        lines.append("|---|---|---:|---|---|---|")
        for name, copy, seconds, objects, compiled, stage in rows:
            lines.append(f"| {name} | {copy} | {seconds:.0f} | {objects} | {compiled} | {stage} |")
        lines.append("")

    if arguments.flop_cost:
        corners = arguments.flop_corners.split(",") if arguments.flop_corners else []
        lines.extend(flop_cost_section(arguments.flop_cost, corners))
    return lines


def update_ci_section(path, arguments):
    """the report at PATH with section 3 written afresh and its header saying so"""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"report: {error}")
    start, end = text.find("## 3 CI cost\n"), text.find("\n## 4 ")
    if start < 0 or end < start:
        sys.exit(f"report: {path}: no section 3 followed by section 4")
    header_end = text.find("\n\n## 1 ")
    if header_end < 0:
        sys.exit(f"report: {path}: no section 1")
    header = text[:header_end]
    mark = " Section 3 was written again by `scripts/report.py --update`"
    if mark in header:
        header = header[:header.index(mark)]
    header += f"{mark} from {arguments.source}."
    return header + text[header_end:start] + "\n".join(ci_section(arguments)) + text[end:]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--summary")
    parser.add_argument("--signoff")
    parser.add_argument("--reference", help="signoff's models folder with reference.CORNER.csv")
    parser.add_argument("--sample", help="summary.json of the CI sample run")
    parser.add_argument("--ci", action="append", default=[], help="LABEL=SECONDS of a whole .ci/run")
    parser.add_argument("--ci-runs", help="CSV of label,seconds of whole .ci/run times")
    parser.add_argument("--faults", help="CSV of fault builds before and after ccache")
    parser.add_argument("--fault-logs", help="build/signoff/dapath/faults of a CI run")
    parser.add_argument("--config", help="signoff configuration whose [[fault]] entries --fault-logs reads")
    parser.add_argument("--flop-cost", action="append", default=[],
                        help="build/runs/characterise of a run, for the flop's cost by shard kind (repeatable)")
    parser.add_argument("--flop-corners", help="comma-separated corners of the --flop-cost tables (default every one)")
    parser.add_argument("--update", help="an earlier report whose section 3 alone is written again")
    parser.add_argument("--source", help="with --update, what section 3 comes from, for the header")
    parser.add_argument("--library", help="library of record, for the flop's constraints")
    parser.add_argument("--kit", help="kit Liberty with {corner}, for the flop's constraints")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    if arguments.update:
        if not arguments.source:
            sys.exit("report: --update needs --source")
        text = update_ci_section(arguments.update, arguments)
        with open(arguments.out, "w") as handle:
            handle.write(text)
        return
    for name in ("summary", "signoff", "reference"):
        if not getattr(arguments, name):
            sys.exit(f"report: --{name} is needed")

    summary = read_json(arguments.summary)
    signoff = read_json(arguments.signoff)
    figures = signoff.get("figures", {})
    if not summary.get("cells"):
        sys.exit(f"report: {arguments.summary}: no cells")
    corners = sorted({row["corner"] for row in summary["cells"]})
    medians = kit_medians(arguments.reference, corners, figures, arguments.signoff)

    lines = []
    lines.append("# Characterisation report")
    lines.append("")
    lines.append(f"Generated by `scripts/report.py` from run `{summary['run']}` "
                 f"(`dapath run --record`, {summary['jobs']} workers, "
                 f"{summary['wall_seconds']:.0f} s wall) and the signoff report of the same library. "
                 "Do not edit.")
    lines.append("")

    # per cell and corner
    lines.append("## 1 Cells and corners")
    lines.append("")
    lines.append("Each row is one cell at one corner of the library of record. Transients count every "
                 "ngspice `tran` of its shards, pilots and halving reruns included, and a point of a "
                 "combinational arc is two, one for each input edge. Both error columns "
                 "judge the five unseen points per arc over all four timing tables. The first gives the "
                 "entry with the largest percent error, signed as table less ngspice. The second gives "
                 "the largest ratio of an error to its bound, the greater of 5% of the value and 2 ps, "
                 "and a ratio above 1 misses the bound.")
    lines.append("")
    lines.append("The last column is the median error of the cell's delays and slews against the kit's "
                 "tables of the same corner, from the rows of signoff's `reference` check.")
    lines.append("")
    lines.append("| corner | cell | written | grids (pin slews x loads) | transients | core s | ms a transient "
                 "| worst unseen % | worst unseen error / bound | kit median % |")
    lines.append("|---|---|---|---|---:|---:|---:|---|---|---:|")
    total_transients = 0
    total_seconds = 0.0
    for index, row in enumerate(summary["cells"]):
        percent = number_field(row, index, "worst_unseen_percent", arguments.summary)
        percent_where = text_field(row, index, "worst_unseen_percent_where", arguments.summary)
        over_bound = number_field(row, index, "worst_unseen_over_bound", arguments.summary)
        over_bound_where = text_field(row, index, "worst_unseen_over_bound_where", arguments.summary)
        if over_bound < 0:
            sys.exit(f"report: {arguments.summary}: cell row {index}: worst_unseen_over_bound is negative")
        if row["written"] and (row["corner"], row["cell"]) not in medians:
            sys.exit(f"report: {arguments.reference}: no reference rows of {row['cell']} at {row['corner']}")
        median = f"{medians[(row['corner'], row['cell'])]:.2f}" if row["written"] else "left out"
        transients = row["transients"]
        seconds = row["core_seconds"]
        total_transients += transients
        total_seconds += seconds
        per = 1000.0 * seconds / transients if transients else float("nan")
        lines.append(f"| {row['corner']} | {row['cell']} | {'yes' if row['written'] else 'no'} | "
                     f"{', '.join(row.get('grids', []))} | {transients} | {seconds:.1f} | {per:.0f} | "
                     f"{percent:+.2f} ({percent_where}) | {over_bound:.2f} ({over_bound_where}) | "
                     f"{median} |")
    lines.append(f"| all | | | | {total_transients} | {total_seconds:.1f} | "
                 f"{1000.0 * total_seconds / max(total_transients, 1):.0f} | | | |")
    lines.append("")

    # groups without when
    cycles = [row for row in summary["cells"] if "worst_cycle_percent" in row]
    if cycles:
        lines.append("### 1.1 Cycle energy of the internal power groups")
        lines.append("")
        lines.append("A group without `when` holds, entry by entry, the mean of its states' energies. The "
                     "table gives, for each cell and corner, the worst error of its rise_power plus "
                     "fall_power, interpolated at the five unseen points of each arc, against the mean of "
                     "the cycle energies that the shard measured for its states at the same point. Every "
                     "group is judged there at 5%, and a cell with a group past it is left out.")
        lines.append("")
        lines.append("The last two columns give the same figure over every group of the cell, conditional "
                     "groups against their one state.")
        lines.append("")
        lines.append("| corner | cell | without `when`, worst cycle error % | where | every group, worst % | where |")
        lines.append("|---|---|---:|---|---:|---|")
        for index, row in enumerate(cycles):
            percent = number_field(row, index, "worst_cycle_percent", arguments.summary)
            where = text_field(row, index, "worst_cycle_where", arguments.summary)
            every = number_field(row, index, "worst_group_cycle_percent", arguments.summary)
            every_where = text_field(row, index, "worst_group_cycle_where", arguments.summary)
            lines.append(f"| {row['corner']} | {row['cell']} | {percent:+.2f} | {where} | {every:+.2f} | "
                         f"{every_where} |")
        lines.append("")

    # kit median
    lines.append("## 2 Median error against the kit")
    lines.append("")
    lines.append("signoff's `reference` check gives, per corner, the median error of every delay and slew "
                 "against the kit's table of the same corner. The bound for plain netlists is 25%. The "
                 "flop's constraints, whose definitions differ from the kit's, have a median of their own "
                 "that signoff reports and does not judge.")
    lines.append("")
    lines.append("| corner | delays and slews, median error % | constraints, median difference % |")
    lines.append("|---|---:|---:|")
    plain = {key[len("kit_median_error_"):-len("_plain_pct")]: value for key, value in figures.items()
             if key.startswith("kit_median_error_") and key.endswith("_plain_pct")}
    constraints = {key[len("kit_median_error_"):-len("_constraints_pct")]: value for key, value in figures.items()
                   if key.startswith("kit_median_error_") and key.endswith("_constraints_pct")}
    if not plain:
        sys.exit(f"report: {arguments.signoff}: no kit median figures")
    for corner in sorted(plain):
        other = f"{constraints[corner]:.2f}" if corner in constraints else "none"
        lines.append(f"| {corner} | {plain[corner]:.2f} | {other} |")
    lines.append("")

    lines.extend(ci_section(arguments))

    # flop
    if bool(arguments.library) != bool(arguments.kit):
        sys.exit("report: --library and --kit go together")
    if arguments.library:
        lines.extend(flop_section(arguments.library, arguments.kit, corners))

    with open(arguments.out, "w") as handle:
        handle.write("\n".join(lines))


if __name__ == "__main__":
    main()
