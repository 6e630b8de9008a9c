"""Runs the SystemVerilog model's stream testbench (model/tb_stream.sv) in Icarus.

The testbench reads one input current a line, treats the record as one period of a periodic
input, and writes one held output a line (A), at a fixed trim code, with the held noise on or
off. Any failure to build, run or read back is a StreamError.
"""

import math
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "s2i_sh.sv", ROOT / "model" / "tb_stream.sv"]


class StreamError(Exception):
    pass


def call(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise StreamError(f"{command[0]} is not on PATH")
    (Path(folder) / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StreamError(f"{what} exited with {result.returncode}: "
                          f"{(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout + result.stderr


def compile_bench(sources, name, folder):
    """Compiles a testbench with Icarus into FOLDER/NAME.vvp; every source must exist."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not source.is_file():
            raise StreamError(f"missing model source {source}")
    image = folder / f"{name}.vvp"
    call(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources], folder,
         "iverilog")
    return image


def build(folder):
    return compile_bench(SOURCES, "tb_stream", folder)


def run(params_path, inputs, noise, seed, folder, trim=16):
    """Held outputs of the model for an input record (A), as a numpy array."""
    folder = Path(folder).resolve()
    image = build(folder)
    source = folder / "input.txt"
    target = folder / "output.txt"
    if target.exists():
        target.unlink()
    source.write_text("".join(f"{value:.15e}\n" for value in inputs))
    command = ["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}", f"+input={source}",
               f"+output={target}", f"+trim={trim}", f"+noise={1 if noise else 0}"]
    if noise:
        command.append(f"+seed={seed}")
    text = call(command, folder, "vvp")
    if "tb_stream:" not in text or "FATAL" in text.upper():
        raise StreamError(f"the stream testbench did not finish: {text.strip()[-300:]}")
    if not target.is_file():
        raise StreamError("the stream testbench wrote no output")
    values = []
    for number, line in enumerate(target.read_text().splitlines(), start=1):
        try:
            value = float(line)
        except ValueError:
            raise StreamError(f"{target}:{number}: not a number: {line!r}")
        if not math.isfinite(value):
            raise StreamError(f"{target}:{number}: not finite")
        values.append(value)
    if len(values) != len(inputs):
        raise StreamError(f"the stream testbench wrote {len(values)} outputs for "
                          f"{len(inputs)} inputs")
    return np.array(values)


CAL_SOURCES = [ROOT / "model" / "s2i_sh.sv", ROOT / "rtl" / "s2i_cal.sv", ROOT / "model" / "tb_cal.sv"]
CAL_FIGURES = ("cal_fail_ppm", "cal_fail_count", "cycles_mean", "cycles_worst",
               "trimmed_error_worst_a")


def calibration(params_path, powerups, seed, folder):
    """The calibration bench (model/tb_cal.sv) on the search as it ships (rtl/s2i_cal.sv):
    its figures as a dict. Every figure must be printed once, as a finite number."""
    folder = Path(folder).resolve()
    image = compile_bench(CAL_SOURCES, "tb_cal", folder)
    text = call(["vvp", "-n", str(image), f"+params={Path(params_path).resolve()}",
                 f"+powerups={powerups}", f"+seed={seed}"], folder, "vvp")
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition("=")
        name = name.strip()
        if name in CAL_FIGURES:
            if name in found:
                raise StreamError(f"the calibration bench printed {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise StreamError(f"the calibration bench printed {name} as {value.strip()!r}")
            if not math.isfinite(found[name]):
                raise StreamError(f"the calibration bench printed {name} as not finite")
    missing = [name for name in CAL_FIGURES if name not in found]
    if missing:
        raise StreamError(f"the calibration bench did not print {', '.join(missing)}")
    return found
