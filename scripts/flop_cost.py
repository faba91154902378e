#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flop_cost.py  a flop's core-seconds by shard kind and phase
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tempfile

CONSTRAINT_GROUPS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
FAMILY_ORDER = ("arc", "probe", "power", "leakage")
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TOLERANCE = 1e-15


class CostError(Exception):
    pass


class Transient:
    def __init__(self, lines, step, stop, setup, first_window):
        self.lines = lines
        self.step = step
        self.stop = stop
        self.setup = setup
        self.first_window = first_window

    @property
    def points(self):
        return self.stop / self.step

    @property
    def setup_points(self):
        return self.setup / self.step


# ---------------------------------------------------------------------------
# shard folders
# ---------------------------------------------------------------------------

def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise CostError(f"{path}: {error}")


def family_of(kind, inputs, folder):
    if kind == "leakage":
        return "leakage", ()
    if kind.endswith("_power") and kind[:-len("_power")] in inputs:
        return "power", (inputs.index(kind[:-len("_power")]),)
    for order, group in enumerate(CONSTRAINT_GROUPS):
        pin = kind[len(group) + 1:]
        if kind.startswith(group + "_") and pin in inputs:
            return "probe", (order, inputs.index(pin))
    if kind in inputs:
        return "arc", (inputs.index(kind),)
    raise CostError(f"{folder}: shard kind {kind} is not known")


def shard_folders(run_folder, cell, corner):
    """(kind, folder) of every shard of CELL at CORNER"""
    pattern = re.compile(f"^{re.escape(cell)}__(.+)__{re.escape(corner)}$")
    try:
        names = sorted(os.listdir(run_folder))
    except OSError as error:
        raise CostError(f"{run_folder}: {error}")
    shards = [(match.group(1), os.path.join(run_folder, name))
              for name in names for match in [pattern.match(name)] if match]
    if not shards:
        raise CostError(f"{run_folder}: no shard of {cell} at {corner}")
    return shards


def core_seconds(result, path):
    if result.get("ok") is not True:
        raise CostError(f"{path}: the shard did not finish (ok is {result.get('ok')!r})")
    seconds = result.get("core_seconds")
    if isinstance(seconds, bool) or not isinstance(seconds, (int, float)) or not math.isfinite(seconds) \
            or seconds <= 0:
        raise CostError(f"{path}: core_seconds is not a positive number: {seconds!r}")
    return float(seconds)


# ---------------------------------------------------------------------------
# session.ctl
# ---------------------------------------------------------------------------

def session_commands(path):
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise CostError(f"{path}: {error}")
    if not lines or lines[0].strip() != "*ng_script" or ".control" not in lines:
        raise CostError(f"{path}: not an ngspice script with a .control block")
    start = lines.index(".control") + 1
    if ".endc" not in lines[start:]:
        raise CostError(f"{path}: no .endc, so the session did not end")
    return lines[start:start + lines[start:].index(".endc")]


def read_tran(line, where):
    fields = line.split()
    values = []
    for text in fields[1:]:
        if not re.fullmatch(NUMBER, text):
            raise CostError(f"{where}: cannot read the tran line: {line}")
        values.append(float(text))
    if len(values) != 4:
        raise CostError(f"{where}: the tran line is not 'tran STEP STOP 0 MAXSTEP': {line}")
    step, stop, start, limit = values
    if start != 0 or limit <= 0 or step <= 0 or stop <= limit:
        raise CostError(f"{where}: the tran line has no usable stop and step: {line}")
    return limit, stop


def measured_windows(lines, stop, where):
    """[start, end] of each integ i(VDD) with the quiet its avg i(VDD) takes before it"""
    integ = re.compile(rf"^meas tran \S+ integ i\(VDD\) from={NUMBER} to={NUMBER}$", re.I)
    quiet = re.compile(rf"^meas tran \S+ avg i\(VDD\) from={NUMBER} to={NUMBER}$", re.I)
    quiets = [(float(match.group(1)), float(match.group(2)))
              for line in lines for match in [quiet.match(line.strip())] if match]
    windows = []
    for line in lines:
        match = integ.match(line.strip())
        if not match:
            continue
        begin, end = float(match.group(1)), float(match.group(2))
        starts = [first for first, last in quiets if abs(last - begin) <= TOLERANCE]
        if len(starts) != 1:
            raise CostError(f"{where}: integ i(VDD) from={begin:g} has {len(starts)} avg i(VDD) "
                            "ending where it starts, not one")
        if not 0 <= starts[0] < begin < end:
            raise CostError(f"{where}: measured window {starts[0]:g} to {end:g} is out of order")
        if end > stop + TOLERANCE:
            raise CostError(f"{where}: measured window ends at {end:g}, after the stop {stop:g}")
        windows.append((starts[0], end))
    if not windows:
        raise CostError(f"{where}: no integ i(VDD), so no measured start")
    return sorted(windows)


def covered(windows):
    total, reach = 0.0, -math.inf
    for start, end in windows:
        if end > reach:
            total += end - max(start, reach)
            reach = end
    return total


def measured_start(lines, signal, stop, where):
    find = re.compile(rf"^meas tran \S+ find v\({re.escape(signal)}\) at={NUMBER}$", re.I)
    times = [float(match.group(1)) for line in lines for match in [find.match(line.strip())] if match]
    if not times:
        raise CostError(f"{where}: no find v({signal}) at=, so no measured start")
    start = min(times)
    if not 0 < start <= stop + TOLERANCE:
        raise CostError(f"{where}: measured start {start:g} is not inside 0 to {stop:g}")
    return start


def read_transient(lines, family, q_pin, where):
    trans = [line for line in lines if line.split()[:1] == ["tran"]]
    step, stop = read_tran(trans[0], where)

    # the sequence that reaches a held state is set-up as a whole
    if any(line.startswith("echo @@H ") and "/held/" in line.split()[2] for line in lines):
        return Transient(lines, step, stop, stop, stop)
    if family in ("arc", "power"):
        windows = measured_windows(lines, stop, where)
        return Transient(lines, step, stop, stop - covered(windows), windows[0][0])
    if family == "probe":
        start = measured_start(lines, q_pin, stop, where)
    else:
        start = measured_start(lines, "VDD", stop, where)
    return Transient(lines, step, stop, start, start)


def read_session(path, family, q_pin):
    """(corner switch lines, transients, operating points) of one shard's session"""
    commands = session_commands(path)
    segments, segment = [], []
    for line in commands:
        segment.append(line)
        if line.strip() == "destroy all":
            segments.append(segment)
            segment = []
    if any(line.split()[:1] in (["tran"], ["op"]) for line in segment):
        raise CostError(f"{path}: the last analysis has no destroy all")

    # corner switch
    first_alter = next((index for index, line in enumerate(segments[0] if segments else [])
                        if line.startswith("alter ")), None)
    if first_alter is None:
        raise CostError(f"{path}: no alter line in the first transient")
    switch, segments[0] = segments[0][:first_alter], segments[0][first_alter:]

    transients, operating_points = [], 0
    for lines in segments:
        analyses = [line.split()[0] for line in lines if line.split()[:1] in (["tran"], ["op"])]
        if len(analyses) > 1:
            raise CostError(f"{path}: {len(analyses)} analyses before one destroy all")
        if analyses == ["op"]:
            operating_points += 1
        elif analyses == ["tran"]:
            where = f"{path}: transient {len(transients) + 1}"
            transients.append(read_transient(lines, family, q_pin, where))
    return switch, transients, operating_points


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------

class Shard:
    def __init__(self, kind, folder, family, order, seconds, run, switch, transients, operating_points):
        self.kind = kind
        self.folder = folder
        self.family = family
        self.order = order
        self.seconds = seconds
        self.run = run
        self.switch = switch
        self.transients = transients
        self.operating_points = operating_points


def read_shards(run_folder, cell, corner):
    shards = []
    for kind, folder in shard_folders(run_folder, cell, corner):
        setup = read_json(os.path.join(folder, "shard.json"))
        inputs = setup.get("inputs")
        flop = setup.get("flop")
        q_pin = flop.get("q") if isinstance(flop, dict) else None
        if not isinstance(inputs, list) or not q_pin:
            raise CostError(f"{folder}/shard.json: no inputs or flop q pin")
        family, order = family_of(kind, inputs, folder)

        result_path = os.path.join(folder, "result.json")
        result = read_json(result_path)
        seconds = core_seconds(result, result_path)
        session = os.path.join(folder, "session.ctl")
        switch, transients, operating_points = read_session(session, family, q_pin)
        if not transients:
            raise CostError(f"{session}: no transient")
        if result.get("transients") != len(transients):
            raise CostError(f"{session}: {len(transients)} transients against {result.get('transients')!r} "
                            "in result.json")
        shards.append(Shard(kind, folder, family, (FAMILY_ORDER.index(family),) + order, seconds,
                            result.get("run"), switch, transients, operating_points))

    runs = sorted({str(shard.run) for shard in shards})
    if len(runs) != 1:
        raise CostError(f"{run_folder}: shards of {cell} at {corner} come from runs {', '.join(runs)}")
    return sorted(shards, key=lambda shard: shard.order)


def row(name, transients, seconds, whole, setup_seconds):
    steps = [transient.step for transient in transients]
    points = sum(transient.points for transient in transients)
    setup_points = sum(transient.setup_points for transient in transients)
    return (f"| {name} | {len(transients)} | {seconds:.1f} | {100.0 * seconds / whole:.1f} | "
            f"{seconds / len(transients):.2f} | {1e12 * statistics.median(steps):.2f} | {1e12 * min(steps):.2f} | "
            f"{1e9 * statistics.median(transient.stop for transient in transients):.2f} | "
            f"{points / len(transients):.0f} | {100.0 * setup_points / points:.1f} | "
            f"{setup_seconds:.1f} | {seconds - setup_seconds:.1f} |")


def setup_share(transients):
    return sum(transient.setup_points for transient in transients) / sum(transient.points for transient in transients)


def cost_table(run_folder, cell, corner):
    """markdown lines of the cost table and the shards it read"""
    shards = read_shards(run_folder, cell, corner)
    whole = sum(shard.seconds for shard in shards)
    lines = ["| shard kind | transients | core s | share of the cell % | s a transient | step limit median ps | "
             "step limit least ps | simulated ns median | time points a transient | set-up points % | "
             "set-up core s | measured core s |",
             "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    setup_total = 0.0
    for shard in shards:
        setup_seconds = shard.seconds * setup_share(shard.transients)
        setup_total += setup_seconds
        lines.append(row(shard.kind, shard.transients, shard.seconds, whole, setup_seconds))
    lines.append(row("all", [transient for shard in shards for transient in shard.transients], whole, whole,
                     setup_total))
    lines.append("")
    lines.append("Time points are counted as the stop over the step limit of each `tran`, and each shard kind's "
                 "core-seconds are split between set-up and measured part in proportion to them.")
    return lines, shards


# ---------------------------------------------------------------------------
# replay
# ---------------------------------------------------------------------------

def cut_lines(transient):
    """the transient's commands with its stop moved to the end of the leading set-up"""
    lines = []
    for line in transient.lines:
        fields = line.split()
        if fields[:1] == ["tran"]:
            fields[2] = f"{transient.first_window:.9e}"
            lines.append(" ".join(fields))
        elif fields[:1] not in (["meas"], ["echo"]):
            lines.append(line)
    return lines


def write_script(folder, name, commands):
    with open(os.path.join(folder, name + ".txt"), "w") as handle:
        handle.write("\n".join(commands + ["quit"]) + "\n")


def user_seconds(folder, name):
    """ngspice's user time and output on one script in pipe mode, as the workers run it"""
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    timing, output = os.path.join(folder, name + ".time"), os.path.join(folder, name + ".out")
    with open(os.path.join(folder, name + ".txt")) as stdin, open(output, "w") as stdout:
        status = subprocess.run(["/usr/bin/time", "-f", "%U", "-o", timing, "ngspice", "-p", "flop.sp"],
                                cwd=folder, stdin=stdin, stdout=stdout, stderr=subprocess.DEVNULL,
                                env=environment).returncode
    if status != 0:
        raise CostError(f"{folder}/{name}.txt: ngspice exited {status}")
    with open(timing) as handle, open(output) as text:
        return float(handle.read().split()[-1]), text.read()


def replay(shard, count, rounds):
    """leading set-up share of COUNT transients of SHARD, by time points and by ngspice user time"""
    total = len(shard.transients)
    if not 1 <= count <= total or rounds < 1:
        raise CostError(f"{shard.folder}: cannot replay {count} of {total} transients {rounds} times")
    picks = sorted({round(index * (total - 1) / max(count - 1, 1)) for index in range(count)})
    chosen = [shard.transients[index] for index in picks]
    folder = tempfile.mkdtemp(prefix="flop_cost.")
    for name in ("flop.sp", ".spiceinit"):
        shutil.copy(os.path.join(shard.folder, name), folder)
    write_script(folder, "load", shard.switch)
    write_script(folder, "recorded", shard.switch + [line for transient in chosen for line in transient.lines])
    write_script(folder, "cut", shard.switch + [line for index, transient in enumerate(chosen)
                                                for line in cut_lines(transient) + [f"echo @@cut {index}"]])

    # recorded result lines must come back unchanged
    with open(os.path.join(shard.folder, "ngspice.out"), errors="replace") as handle:
        recorded = set(line.rstrip("\n") for line in handle if line.startswith("@@"))
    _, output = user_seconds(folder, "recorded")
    results = [line for line in output.splitlines() if line.startswith("@@")]
    if len(results) != len(chosen) or not set(results) <= recorded:
        raise CostError(f"{folder}: the replay's result lines differ from {shard.folder}/ngspice.out")
    _, output = user_seconds(folder, "cut")
    if sum(line.startswith("@@cut ") for line in output.splitlines()) != len(chosen):
        raise CostError(f"{folder}: the cut replay did not reach every transient")

    # The three scripts take turns in every round because the user time of
    # one script varies by a third from run to run on a shared machine.
    shares, times = [], []
    for _ in range(rounds):
        load, cut, full = (user_seconds(folder, name)[0] for name in ("load", "cut", "recorded"))
        if full <= load:
            raise CostError(f"{folder}: the replay took no longer than loading the deck")
        shares.append((cut - load) / (full - load))
        times.append((load, cut, full))
    shutil.rmtree(folder)

    estimate = sum(transient.first_window / transient.step for transient in chosen) \
        / sum(transient.points for transient in chosen)
    return picks, estimate, shares, [statistics.median(column) for column in zip(*times)]


def replay_lines(shards, kinds, count, rounds):
    by_kind = {shard.kind: shard for shard in shards}
    if not kinds:
        kinds = [next(shard.kind for shard in shards if shard.family == family)
                 for family in ("arc", "probe") if any(shard.family == family for shard in shards)]
    lines = ["| shard kind | transients replayed | leading set-up, time points % | leading set-up, user time % "
             "median | range % | load s | cut s | as recorded s |",
             "|---|---|---:|---:|---|---:|---:|---:|"]
    for kind in kinds:
        if kind not in by_kind:
            raise CostError(f"no shard of kind {kind}")
        picks, estimate, shares, (load, cut, full) = replay(by_kind[kind], count, rounds)
        lines.append(f"| {kind} | {', '.join(str(index + 1) for index in picks)} | {100.0 * estimate:.1f} | "
                     f"{100.0 * statistics.median(shares):.1f} | {100.0 * min(shares):.1f} to "
                     f"{100.0 * max(shares):.1f} | {load:.2f} | {cut:.2f} | {full:.2f} |")
    lines.append("")
    lines.append(f"Each replay ran {rounds} times, and the times are medians of ngspice's user time.")
    return lines


def main():
    parser = argparse.ArgumentParser(description="core-seconds of a flop's shards by kind and phase")
    parser.add_argument("run_folder")
    parser.add_argument("cell")
    parser.add_argument("corner")
    parser.add_argument("--replay", type=int, metavar="N",
                        help="replay N transients of each --kind in ngspice and time their set-up")
    parser.add_argument("--kind", action="append", default=[],
                        help="shard kind to replay, by default the first arc kind and the first constraint")
    parser.add_argument("--rounds", type=int, default=5, help="runs of each replay script")
    arguments = parser.parse_args()
    try:
        lines, shards = cost_table(arguments.run_folder, arguments.cell, arguments.corner)
        if arguments.replay is not None:
            lines += [""] + replay_lines(shards, arguments.kind, arguments.replay, arguments.rounds)
    except CostError as error:
        sys.exit(f"flop_cost: {error}")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
