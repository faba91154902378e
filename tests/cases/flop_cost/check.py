#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# check.py  flop_cost.py and report.py on made-up run folders
# ---------------------------------------------------------------------------

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPTS = os.path.join(HERE, "..", "..", "..", "scripts")
CELL, CORNER = "sg13g2_dfrbp_1", "typ_1p20V_25C"

# case -> words the message must hold
FAILURES = {
    "no_result": "result.json",
    "bad_tran": "cannot read the tran line",
    "no_start_arc": "no measured start",
    "no_start_probe": "no measured start",
    "no_quiet": "avg i(VDD)",
    "window_past_stop": "after the stop",
    "start_past_stop": "is not inside",
    "unknown_kind": "shard kind skew_D is not known",
    "count_mismatch": "2 transients against 3",
    "not_finished": "did not finish",
    "no_seconds": "core_seconds is not a positive number",
    "open_session": "no .endc",
    "two_runs": "come from runs",
    "no_shard": "no shard of",
    "garbled_shard": "no inputs or flop q pin",
}

REPORT = """# Characterisation report

Generated from a made-up run. Do not edit.

## 1 Cells and corners

## 3 CI cost

Old text.

## 4 Flop constraints against the kit
"""


def run(command):
    return subprocess.run([sys.executable] + command, capture_output=True, text=True)


def flop_cost(folder):
    return run([os.path.join(SCRIPTS, "flop_cost.py"), folder, CELL, CORNER])


def report(folder, out, extra=()):
    with tempfile.NamedTemporaryFile("w", suffix=".md", delete=False) as handle:
        handle.write(REPORT)
    result = run([os.path.join(SCRIPTS, "report.py"), "--update", handle.name, "--source", "made-up runs",
                  "--ci", "machine=60", "--flop-cost", folder, "--out", out] + list(extra))
    os.unlink(handle.name)
    return result


def check(case):
    if case == "table":
        result = flop_cost(os.path.join(HERE, "table", "runs", "characterise"))
        with open(os.path.join(HERE, "table", "expected.md")) as handle:
            expected = handle.read()
        if result.returncode != 0 or result.stdout != expected:
            return f"exit {result.returncode}\n{result.stderr}\ngot:\n{result.stdout}\nexpected:\n{expected}"
        return None
    if case == "held":
        # 2,000 points reaching the state, 550 from it of which the first 5 are before the quiet mean
        result = flop_cost(os.path.join(HERE, "held", "runs", "characterise"))
        row = "| CLK | 2 | 10.0 | 100.0 | 5.00 | 1.50 | 1.00 | 1.55 | 1275 | 78.6 | 7.9 | 2.1 |"
        if result.returncode != 0 or row not in result.stdout.splitlines():
            return f"exit {result.returncode}\n{result.stderr}\ngot:\n{result.stdout}\nexpected the row:\n{row}"
        return None
    if case == "report":
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "report.md")
            result = report(os.path.join(HERE, "table", "runs", "characterise"), out)
            if result.returncode != 0:
                return f"report.py exited {result.returncode}: {result.stderr}"
            with open(out) as handle:
                text = handle.read()
        with open(os.path.join(HERE, "table", "expected.md")) as handle:
            table = handle.read()
        wanted = ["### 3.1 Flop cost by shard kind", "run `20990101T000000Z-0000000`", "2 workers",
                  "`scripts/flop_cost.py build/runs/characterise sg13g2_dfrbp_1 typ_1p20V_25C`", table]
        missing = [text_part for text_part in wanted if text_part not in text]
        if missing or "Old text." in text or not text.endswith("## 4 Flop constraints against the kit\n"):
            return f"missing {missing} in:\n{text}"
        return None
    if case == "report_corner_absent":
        with tempfile.TemporaryDirectory() as folder:
            result = report(os.path.join(HERE, "table", "runs", "characterise"), os.path.join(folder, "report.md"),
                            ["--flop-corners", "fast_1p65V_m40C"])
        if result.returncode == 0 or "no sg13g2_dfrbp_1 row at fast_1p65V_m40C" not in result.stderr:
            return f"exit {result.returncode}, message: {result.stderr}"
        return None
    if case == "report_mismatch":
        with tempfile.TemporaryDirectory() as folder:
            result = report(os.path.join(HERE, "summary_mismatch", "runs", "characterise"),
                            os.path.join(folder, "report.md"))
        if result.returncode == 0 or "summary" not in result.stderr:
            return f"exit {result.returncode}, message: {result.stderr}"
        return None
    if case in FAILURES:
        result = flop_cost(os.path.join(HERE, case))
        if result.returncode == 0 or FAILURES[case] not in result.stderr or result.stdout:
            return f"exit {result.returncode}, output {result.stdout!r}, message {result.stderr!r}"
        return None
    return f"no case {case}"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: check.py CASE")
    problem = check(sys.argv[1])
    if problem:
        sys.exit(f"{sys.argv[1]}: {problem}")
    print(f"{sys.argv[1]}: as expected")


if __name__ == "__main__":
    main()
