#!/usr/bin/env python3
"""Comparison of trim-search rules on the model's calibration bench (model/tb_cal.sv).

Run from the project root:  python3 model/cal_compare.py [--powerups N] [--jobs J]
(`make model-compare` does the same.) Each rule is built once with Verilator (--binary); each run
is one rule at one corner with N seeded power-ups (seed 1). Corners: noise per decision 80, 100,
110, 120 nA rms, split evenly between sigma_frozen and sigma_hold, ideal DAC (250 nA LSB), with
thr = path = 0, thr = path = -17 nA, and thr = +17 nA, path = -17 nA (the decision sees
path - thr, so equal values cancel; the third pair shifts it by -34 nA). The parameter files and logs go to
build/model/cal_compare/; the table (markdown) to build/model/cal_compare/table.md and stdout.
A failed build or run, or a missing figure, fails the script.
"""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model" / "cal_compare"
MODEL = ROOT / "model" / "s2i_sh.sv"
BENCH = ROOT / "model" / "tb_cal.sv"
IDEAL = ROOT / "model" / "params" / "ideal.par"
SEED = 1

# name shown, module, source, parameter override
RULES = [
    ("single-shot (shipped)", "s2i_cal_single", "model/rules/s2i_cal_single.sv", ""),
    ("majority of 7 per bit", "s2i_cal_majority", "model/rules/s2i_cal_majority.sv", "#(.VOTES(7))"),
    ("R9 redundant, 19 final votes", "s2i_cal_redundant", "model/rules/s2i_cal_redundant.sv",
     "#(.VOTES(19))"),
    ("R9 redundant, 31 final votes", "s2i_cal_redundant", "model/rules/s2i_cal_redundant.sv",
     "#(.VOTES(31))"),
    ("SAR + 32-trial tracking mean", "s2i_cal", "rtl/s2i_cal.sv", ""),
]
NOISE_NA = [80, 100, 110, 120]
OFFSETS_NA = [(0, 0), (-17, -17), (17, -17)]  # (thr, path)
FIGURES = ["cal_fail_ppm", "cal_fail_count", "cycles_mean", "cycles_worst"]


def corner_name(noise_na, offset_na):
    thr, path = offset_na
    return f"noise{noise_na}_thr{thr:+d}_path{path:+d}"


def write_params(noise_na, offset_na):
    values = {}
    for line in IDEAL.read_text().splitlines():
        line = line.split("#", 1)[0].split()
        if line:
            values[line[0]] = line[1]
    sigma = noise_na * 1e-9 / math.sqrt(2.0)
    values["sigma_frozen"] = repr(sigma)
    values["sigma_hold"] = repr(sigma)
    values["thr"] = repr(offset_na[0] * 1e-9)
    values["path"] = repr(offset_na[1] * 1e-9)
    path = OUT / f"{corner_name(noise_na, offset_na)}.par"
    text = (f"# Calibration comparison corner (model/cal_compare.py): {noise_na} nA per decision,"
            f" thr {offset_na[0]} nA, path {offset_na[1]} nA, ideal DAC\n")
    text += "".join(f"{name} {value}\n" for name, value in values.items())
    path.write_text(text)
    return path


def build(index):
    _, module, source, override = RULES[index]
    mdir = OUT / f"rule{index}"
    shutil.rmtree(mdir, ignore_errors=True)
    cmd = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "--top-module", "tb_cal", "-Mdir", str(mdir), "-o", "tb_cal",
           f"-DRULE={module}", f"-DRULE_PARAMS={override}",
           str(MODEL), str(ROOT / source), str(BENCH)]
    log = OUT / f"rule{index}_build.log"
    with open(log, "w") as f:
        result = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(f"build of {module} failed, see {log}")
    return mdir / "tb_cal"


def run(binary, params, powerups, log):
    cmd = [str(binary), f"+params={params}", f"+powerups={powerups}", f"+seed={SEED}"]
    result = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"run failed ({result.returncode}), see {log}")
    figures = {}
    for name in FIGURES:
        match = re.search(rf"^{name} = ([-+0-9.eE]+)$", result.stdout, re.M)
        if not match:
            raise RuntimeError(f"{name} missing in {log}")
        figures[name] = float(match.group(1))
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--powerups", type=int, default=200000)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args()
    if shutil.which("verilator") is None:
        sys.exit("missing tool: verilator")
    OUT.mkdir(parents=True, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        binaries = list(pool.map(build, range(len(RULES))))
        corners = [(n, o) for o in OFFSETS_NA for n in NOISE_NA]
        params = {c: write_params(*c) for c in corners}
        jobs = {}
        for c in corners:
            for r in range(len(RULES)):
                log = OUT / f"rule{r}_{corner_name(*c)}.log"
                jobs[(c, r)] = pool.submit(run, binaries[r], params[c], args.powerups, log)
        results = {key: job.result() for key, job in jobs.items()}

    lines = [f"Share of power-ups beyond 200 nA (cal_fail_ppm), {args.powerups} power-ups a cell, "
             f"seed {SEED}, model/cal_compare.py", ""]
    head = "| noise per decision | thr, path |" + "".join(f" {r[0]} |" for r in RULES)
    lines += [head, "|" + "---|" * (2 + len(RULES))]
    for c in corners:
        row = f"| {c[0]} nA | {c[1][0]:+d}, {c[1][1]:+d} nA |"
        for r in range(len(RULES)):
            row += f" {results[(c, r)]['cal_fail_ppm']:.0f} ppm |"
        lines.append(row)
    row = "| cycles, mean / worst | |"
    for r in range(len(RULES)):
        means = {results[(c, r)]["cycles_mean"] for c in corners}
        worst = max(results[(c, r)]["cycles_worst"] for c in corners)
        row += f" {'/'.join(f'{m:g}' for m in sorted(means))} / {worst:.0f} |"
    lines.append(row)
    table = "\n".join(lines) + "\n"
    (OUT / "table.md").write_text(table)
    print(table)
    over = [RULES[r][0] for r in range(len(RULES))
            if max(results[(c, r)]["cycles_worst"] for c in corners) > 40]
    if over:
        print("rules over 40 cycles: " + ", ".join(over))


if __name__ == "__main__":
    main()
