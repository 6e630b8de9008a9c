"""Tests of the real-number model (model/s2i_sh.sv) through Icarus: the stream bench
(model/tb_stream.sv) and the calibration bench (model/tb_cal.sv). A missing simulator fails."""
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "s2i_sh.sv"
IDEAL = ROOT / "model" / "params" / "ideal.par"
I_MID = 50e-6


def tool(name):
    path = shutil.which(name)
    assert path, f"missing tool: {name}"
    return path


def ideal_params(**changes):
    values = {}
    for line in IDEAL.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            values[words[0]] = words[1]
    for name, value in changes.items():
        assert name in values, name
        values[name] = repr(value)
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} {value}\n" for name, value in values.items()))
    return path


@pytest.fixture(scope="module")
def build(tmp_path_factory):
    out = tmp_path_factory.mktemp("model")
    stream = out / "tb_stream.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(stream), str(MODEL),
                    str(ROOT / "model" / "tb_stream.sv")], check=True)
    cal = out / "tb_cal.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-o", str(cal), str(MODEL),
                    str(ROOT / "rtl" / "s2i_cal.sv"), str(ROOT / "model" / "tb_cal.sv")],
                   check=True)
    return {"dir": out, "stream": stream, "cal": cal}


def stream(build, params, samples, trim=16, noise=0, seed=None, name="run", expect_ok=True):
    work = build["dir"]
    inp = work / f"{name}_in.txt"
    out = work / f"{name}_out.txt"
    inp.write_text("".join((x if isinstance(x, str) else repr(float(x))) + "\n" for x in samples))
    if out.exists():
        out.unlink()
    args = [tool("vvp"), "-n", str(build["stream"]), f"+params={params}", f"+input={inp}",
            f"+output={out}", f"+trim={trim}", f"+noise={noise}"]
    if seed is not None:
        args.append(f"+seed={seed}")
    result = subprocess.run(args, capture_output=True, text=True)
    if not expect_ok:
        return result
    assert result.returncode == 0, result.stdout + result.stderr
    return np.array([float(line) for line in out.read_text().split()])


def sine(n=128, cycles=3, amplitude=25e-6):
    k = np.arange(n)
    return I_MID + amplitude * np.sin(2 * np.pi * cycles * k / n + 0.3)


# HELD OUTPUT

def test_ideal_cell_is_exactly_twice_midscale_less_input(build):
    params = write_params(build["dir"] / "ideal.par", ideal_params())
    x = sine()
    y = stream(build, params, x, name="ideal")
    assert len(y) == len(x)
    assert np.array_equal(y, 2 * I_MID - x)


def test_curvature_comes_back(build):
    e2 = 2000.0  # 1/A: 1.25 uA at 25 uA from midscale
    params = write_params(build["dir"] / "e2.par", ideal_params(e2=e2))
    x = sine()
    y = stream(build, params, x, name="e2")
    error = y - (2 * I_MID - x)
    assert error == pytest.approx(e2 * (x - I_MID) ** 2, rel=1e-9, abs=1e-18)
    assert error.max() == pytest.approx(e2 * (25e-6) ** 2, rel=0.01)


def test_settling_terms_use_previous_and_next_sample(build):
    params = write_params(build["dir"] / "k.par", ideal_params(k_prev=0.01, k_next=-0.002))
    x = sine(n=64, cycles=5)
    y = stream(build, params, x, name="k")
    prev, nxt = np.roll(x, 1), np.roll(x, -1)
    expected = 2 * I_MID - x + 0.01 * (prev - x) - 0.002 * (nxt - x)
    assert y == pytest.approx(expected, rel=1e-12, abs=1e-18)


def test_trim_code_moves_output_by_bit_weights(build):
    weights = [251e-9, 498e-9, 1.003e-6, 1.996e-6, 4.01e-6]
    params = write_params(build["dir"] / "w.par",
                          ideal_params(**{f"w{b}": w for b, w in enumerate(weights)}))
    x = [I_MID] * 4
    ref = stream(build, params, x, trim=16, name="w16")
    assert ref == pytest.approx(I_MID, abs=1e-18)
    for b in range(4):
        y = stream(build, params, x, trim=16 | (1 << b), name=f"w{b}")
        # a set bit adds its weight to the output current
        assert y - ref == pytest.approx(weights[b], rel=1e-9)
    y = stream(build, params, x, trim=0, name="w0code")
    assert y - ref == pytest.approx(-weights[4], rel=1e-9)
    y = stream(build, params, x, trim=31, name="w31")
    assert y - ref == pytest.approx(sum(weights[:4]), rel=1e-9)


# NOISE

def test_seed_repeats_and_another_seed_differs(build):
    params = write_params(build["dir"] / "noise.par",
                          ideal_params(sigma_frozen=80e-9, sigma_hold=60e-9))
    x = [I_MID] * 4096
    a = stream(build, params, x, noise=1, seed=11, name="n11a")
    b = stream(build, params, x, noise=1, seed=11, name="n11b")
    c = stream(build, params, x, noise=1, seed=12, name="n12")
    off = stream(build, params, x, noise=0, name="noff")
    assert np.array_equal(a, b)
    assert not np.allclose(a, c)
    assert np.array_equal(off, np.full(len(x), I_MID))
    sigma = np.std(a - I_MID)
    assert sigma == pytest.approx(100e-9, rel=0.05)
    assert abs(np.mean(a - I_MID)) < 5 * 100e-9 / math.sqrt(len(x))
    # fresh each sample: no correlation between neighbours
    d = a - I_MID
    assert abs(np.corrcoef(d[:-1], d[1:])[0, 1]) < 0.05


def test_noise_needs_a_seed(build):
    params = write_params(build["dir"] / "noise2.par", ideal_params(sigma_frozen=80e-9))
    result = stream(build, params, [I_MID] * 4, noise=1, name="noseed", expect_ok=False)
    assert result.returncode != 0


def test_verilator_gives_the_same_noise(build):
    mdir = build["dir"] / "vl_stream"
    subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                    "-Wno-style", "--top-module", "tb_stream", "-Mdir", str(mdir), "-o",
                    "tb_stream", str(MODEL), str(ROOT / "model" / "tb_stream.sv")],
                   check=True, capture_output=True)
    params = write_params(build["dir"] / "vl.par",
                          ideal_params(sigma_frozen=80e-9, sigma_hold=60e-9, e3=1e5))
    x = sine(n=256, cycles=7)
    icarus = stream(build, params, x, noise=1, seed=5, name="icarus")
    inp = build["dir"] / "vl_in.txt"
    out = build["dir"] / "vl_out.txt"
    inp.write_text("".join(f"{float(v)!r}\n" for v in x))
    subprocess.run([str(mdir / "tb_stream"), f"+params={params}", f"+input={inp}",
                    f"+output={out}", "+trim=16", "+noise=1", "+seed=5"],
                   check=True, capture_output=True)
    verilator = np.array([float(line) for line in out.read_text().split()])
    assert verilator == pytest.approx(icarus, rel=1e-12, abs=1e-20)


# PARAMETER FILE

@pytest.mark.parametrize("case", ["missing_file", "garbled_value", "missing_name", "unknown_name",
                                  "repeated_name", "extra_word"])
def test_bad_parameter_file_fails(build, case):
    values = ideal_params()
    path = build["dir"] / f"bad_{case}.par"
    if case == "missing_file":
        path = build["dir"] / "no_such_file.par"
    else:
        text = "".join(f"{name} {value}\n" for name, value in values.items())
        if case == "garbled_value":
            text = text.replace("e2 0\n", "e2 0.0x1\n")
        elif case == "missing_name":
            text = text.replace("k_next 0\n", "")
        elif case == "unknown_name":
            text += "e4 0\n"
        elif case == "repeated_name":
            text += "e0 1e-6\n"
        elif case == "extra_word":
            text = text.replace("thr 0\n", "thr 0 1\n")
        path.write_text(text)
    result = stream(build, path, [I_MID] * 4, name=f"bad_{case}", expect_ok=False)
    assert result.returncode != 0, result.stdout


def test_garbled_input_file_fails(build):
    params = write_params(build["dir"] / "ok.par", ideal_params())
    good = stream(build, params, ["5e-5", "4e-5  # a comment", "", "3e-5"], name="goodin")
    assert len(good) == 3
    for bad in (["5e-5", "4e-5 3e-5"], ["5e-5", "4e-5x"], ["five"]):
        result = stream(build, params, bad, name="badin", expect_ok=False)
        assert result.returncode != 0, bad


# CALIBRATION BENCH

def cal(build, params, powerups):
    result = subprocess.run([tool("vvp"), "-n", str(build["cal"]), f"+params={params}",
                             f"+powerups={powerups}", "+seed=1"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict((m.group(1), float(m.group(2))) for m in
                   re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", result.stdout, re.M))
    for name in ["cal_fail_ppm", "cal_fail_count", "cycles_mean", "cycles_worst",
                 "trimmed_error_worst_a"]:
        assert name in figures, result.stdout
    return figures


def test_every_power_up_passes_without_noise(build):
    params = write_params(build["dir"] / "cal_ideal.par", ideal_params())
    f = cal(build, params, 311)
    assert f["cal_fail_count"] == 0
    assert f["cal_fail_ppm"] == 0
    assert f["trimmed_error_worst_a"] <= 125e-9 * (1 + 1e-9)
    assert f["cycles_worst"] == 40


# THE MODEL BENCH'S CALL OF THE CALIBRATION BENCH (model/stream.py)

def stream_module():
    import sys
    sys.path.insert(0, str(ROOT / "model"))
    import stream as module
    return module


def test_calibration_call_reads_the_benchs_figures(tmp_path):
    tool("iverilog")
    module = stream_module()
    params = tmp_path / "quiet.par"
    write_params(params, ideal_params())
    figures = module.calibration(params, 200, 1, tmp_path / "cal")
    assert figures["cal_fail_ppm"] == 0
    assert figures["cycles_worst"] == 40
    assert figures["trimmed_error_worst_a"] <= 125.1e-9


def test_calibration_call_counts_noisy_failures(tmp_path):
    tool("iverilog")
    module = stream_module()
    params = tmp_path / "noisy.par"
    write_params(params, ideal_params(sigma_frozen=150e-9, sigma_hold=150e-9))
    figures = module.calibration(params, 400, 1, tmp_path / "cal")
    assert figures["cal_fail_ppm"] > 0
    assert figures["cal_fail_ppm"] == pytest.approx(figures["cal_fail_count"] / 400 * 1e6)


def test_calibration_call_fails_on_a_missing_parameter_file(tmp_path):
    tool("iverilog")
    module = stream_module()
    with pytest.raises(module.StreamError):
        module.calibration(tmp_path / "none.par", 10, 1, tmp_path / "cal")
