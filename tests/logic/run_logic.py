#!/usr/bin/env python3
"""Runner of the trim search's logic benches (benches/benches.toml, benches "logic" and
"logic_reset"), from the project root:

    python3 tests/logic/run_logic.py logic   # tests/logic/tb_logic.sv around the model: failures = N
    python3 tests/logic/run_logic.py reset   # tests/logic/tb_reset.sv: unknown_outputs = N

It compiles the bench with Icarus (iverilog -g2012) into $SIGNOFF_DIR (build/run_logic/logic
or build/run_logic/logic_reset outside signoff), runs it with vvp, writes the simulator's log
beside it and checks the log before it prints the figure: a missing tool or source, a failed
compile, a non-zero exit, a time-out, a missing or repeated case or point, an unparsed line or a
count that disagrees with the lines above it exits non-zero and prints no figure.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
TIMEOUT_S = 600

# the cases of tests/logic/tb_logic.sv, each of which must be reported once
LOGIC_CASES = (
    "sweep_nearest_code",
    "release_1ps_before_edge",
    "release_on_edge",
    "release_1ps_after_edge",
    "reset_in_bit_trials",
    "reset_in_tracking",
    "reset_pulse_no_edge",
    "reset_after_done",
    "cmp_stuck_high",
    "cmp_stuck_low",
    "tracking_noise_window",
    "tracking_noise_low_end",
    "tracking_noise_high_end",
    "req_at_2ns",
    "req_at_5ns",
    "req_at_9p9ns",
    "req_at_10p1ns",
    "req_at_15ns",
    "req_at_25ns",
    "req_at_35ns",
    "req_in_search",
    "req_in_reset",
    "req_held_high",
    "req_as_done_rises",
    "req_pulse_one_cycle",
)
RESET_POINTS = 17

BENCHES = {
    "logic": {
        "dir": "logic",
        "sources": ["model/s2i_sh.sv", "rtl/s2i_cal.sv", "tests/logic/tb_logic.sv"],
        "files": ["model/params/ideal.par"],
        "plusargs": ["+params={root}/model/params/ideal.par"],
    },
    "reset": {
        "dir": "logic_reset",
        "sources": ["rtl/s2i_cal.sv", "tests/logic/tb_reset.sv"],
        "files": [],
        "plusargs": [],
    },
}

CASE_LINE = re.compile(r"^CASE (\w+) (PASS|FAIL): (.*)$")
POINT_LINE = re.compile(r"^point (\d+), (.*): trim ([01xz]{5}) cal_en ([01xz]) cal_done ([01xz]), "
                        r"(\d+) unknown bits$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NOTE_LINE = re.compile(r"^  note: \w+: [^=]*$")
FINISH_LINE = re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\d+[munpf]?s\)$")


class LogicError(Exception):
    pass


def figure_lines(lines, name):
    """The value of the one line `name = N` (a non-negative integer); any other figure-like line
    in the log is an error, as signoff would judge it."""
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        if match.group(1) != name:
            raise LogicError(f"unexpected figure line: {line!r}")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise LogicError(f"not a count: {line!r}")
        values.append(int(match.group(2)))
    if len(values) != 1:
        raise LogicError(f"{len(values)} lines '{name} = N' in the log, one expected")
    return values[0]


def parse_logic(text, cases=LOGIC_CASES):
    """(failures, the case lines) from tb_logic's log; LogicError when it does not parse."""
    lines = text.splitlines()
    failures = figure_lines(lines, "failures")
    results = {}
    reported = []
    declared = None
    for line in lines:
        if FIGURE_LINE.match(line):
            continue
        match = CASE_LINE.match(line)
        if match:
            name, verdict = match.group(1), match.group(2)
            if name not in cases:
                raise LogicError(f"unknown case {name}")
            if name in results:
                raise LogicError(f"case {name} reported twice")
            if "=" in match.group(3):
                raise LogicError(f"'=' in a case line: {line!r}")
            results[name] = verdict
            reported.append(line)
        elif line.startswith("tb_logic: ") and line.endswith(" cases"):
            declared = int(line.split()[1])
        elif line.startswith("tb_logic: params ") and "=" not in line:
            pass
        elif NOTE_LINE.match(line):
            reported.append(line)
        elif FINISH_LINE.match(line):
            pass
        else:
            raise LogicError(f"unparsed line: {line!r}")
    missing = [name for name in cases if name not in results]
    if missing:
        raise LogicError(f"cases missing from the log: {', '.join(missing)}")
    if declared != len(cases):
        raise LogicError(f"the bench declares {declared} cases, {len(cases)} expected")
    failed = sum(1 for verdict in results.values() if verdict == "FAIL")
    if failed != failures:
        raise LogicError(f"failures = {failures} but {failed} cases say FAIL")
    return failures, reported


def parse_reset(text, points=RESET_POINTS):
    """(unknown_outputs, the point lines) from tb_reset's log; LogicError when it does not
    parse."""
    lines = text.splitlines()
    unknown = figure_lines(lines, "unknown_outputs")
    seen = []
    total = 0
    declared = None
    for line in lines:
        if FIGURE_LINE.match(line):
            continue
        match = POINT_LINE.match(line)
        if match:
            number = int(match.group(1))
            if number != len(seen) + 1:
                raise LogicError(f"point {number} out of order")
            bits = match.group(3) + match.group(4) + match.group(5)
            count = int(match.group(6))
            if count != sum(1 for bit in bits if bit in "xz"):
                raise LogicError(f"point {number}: count disagrees with its bits: {line!r}")
            total += count
            seen.append(line)
        elif re.fullmatch(r"tb_reset: \d+ points, 7 output bits each", line):
            declared = int(line.split()[1])
        elif FINISH_LINE.match(line):
            pass
        else:
            raise LogicError(f"unparsed line: {line!r}")
    if len(seen) != points or declared != points:
        raise LogicError(f"{len(seen)} points in the log ({declared} declared), {points} expected")
    if total != unknown:
        raise LogicError(f"unknown_outputs = {unknown} but the points sum to {total}")
    return unknown, seen


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"missing tool: {name}")
    return path


def run(bench, root=ROOT, out=None, timeout=TIMEOUT_S):
    """Compiles and runs one bench; returns (figure line, report lines)."""
    spec = BENCHES[bench]
    root = Path(root).resolve()
    if out is None:
        out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") \
            else root / "build" / "run_logic" / spec["dir"]
    out = Path(out).resolve()
    iverilog, vvp = tool("iverilog"), tool("vvp")
    for name in spec["sources"] + spec["files"]:
        if not (root / name).is_file():
            raise LogicError(f"missing file: {root / name}")
    out.mkdir(parents=True, exist_ok=True)
    image = out / f"tb_{bench}.vvp"
    if image.exists():
        image.unlink()
    log = out / f"tb_{bench}.log"
    try:
        compiled = subprocess.run(
            [iverilog, "-g2012", "-o", str(image)] + [str(root / name) for name in spec["sources"]],
            capture_output=True, text=True, timeout=timeout)
        if compiled.returncode != 0 or not image.is_file():
            raise LogicError(f"iverilog failed ({compiled.returncode}):\n{compiled.stderr}")
        plusargs = [arg.format(root=root) for arg in spec["plusargs"]]
        result = subprocess.run([vvp, "-n", str(image)] + plusargs, capture_output=True,
                                text=True, timeout=timeout, cwd=root)
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"time-out after {timeout} s: {error.cmd[0]}") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr}")
    if result.stderr.strip():
        raise LogicError(f"vvp wrote to stderr:\n{result.stderr}")
    if bench == "logic":
        failures, report = parse_logic(result.stdout)
        return f"failures = {failures}", report
    unknown, report = parse_reset(result.stdout)
    return f"unknown_outputs = {unknown}", report


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--root", default=str(ROOT), help="project root (sources read from it)")
    parser.add_argument("--out", default=None, help="work folder ($SIGNOFF_DIR by default)")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_S, help="seconds per step")
    args = parser.parse_args(argv)
    try:
        figure, report = run(args.bench, Path(args.root), args.out, args.timeout)
    except LogicError as error:
        print(f"run_logic {args.bench}: {error}", file=sys.stderr)
        return 1
    for line in report:
        print(line)
    print(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
