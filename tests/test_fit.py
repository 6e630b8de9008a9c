"""Known answers of the model bench's fit (model/fit.py) and failures of model/model_bench.py."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import fit  # noqa: E402
import model_bench  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402
import stream  # noqa: E402

KNOWN = {"i_mid": 50e-6, "i_ref": 50e-6, "e0": -140e-9, "e1": 0.0154, "e2": -48.0,
         "e3": 2.1e5, "k_prev": 2.4e-3, "k_next": -3.0e-4,
         "w0": 248e-9, "w1": 501e-9, "w2": 994e-9, "w3": 1989e-9, "w4": 3979e-9,
         "i_half": 125e-9, "thr": -3.2e-9, "path": -8.6e-9,
         "sigma_frozen": 79e-9, "sigma_hold": 83e-9}


def synthetic_dc(params, tail1=0.0, tail2=0.0):
    """Held readings of benches/model_dc.sp's sequence from the model's equation, plus a share
    of each step left after one and two cycles (which the model leaves out)."""
    i = np.array(fit.DC_LEVELS)
    out = fit.held(i, params, periodic=False)
    roles = fit.dc_roles()
    for n in roles["tail1"]:
        out[n] += tail1 * (i[n - 2] - i[n])
    for n in roles["tail2"]:
        out[n] += tail2 * (i[n - 3] - i[n])
    return {n: float(out[n]) for n in fit.DC_LOGGED}


def log_of(readings):
    return "\n".join(f"cycle {n}\nsample = {value:.10e}" for n, value in readings.items())


# THE DC FIT

def test_known_cubic_and_step_residues_come_back():
    readings = synthetic_dc(KNOWN)
    params, extras, rms = fit.fit_dc(fit.parse_held(log_of(readings), fit.DC_LOGGED))
    for name in ("e0", "e1", "e2", "e3", "k_prev", "k_next"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-15), name
    assert rms < 1e-15


def test_one_scattered_cycle_a_level_does_not_bend_the_cubic():
    # the solver's scatter lands on one of the three cycles of a level, the first or the last
    # steady one; the median takes the other two
    roles = fit.dc_roles()
    for pick in (0, -1):
        readings = synthetic_dc(KNOWN)
        steady = roles["steady"]
        levels = {}
        for n in steady:
            levels.setdefault(fit.DC_LEVELS[n], []).append(n)
        for sign, cycles in zip((1, -1) * 10, levels.values()):
            readings[cycles[pick]] += sign * 8e-9
        params, _, _ = fit.fit_dc(readings)
        for name in ("e0", "e1", "e2", "e3"):
            assert params[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-15), name


def test_cubic_comes_back_beside_a_tail():
    params, extras, _ = fit.fit_dc(synthetic_dc(KNOWN, tail1=4.5e-4, tail2=1e-4))
    for name in ("e0", "e1", "e2", "e3", "k_prev", "k_next"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-15), name
    assert extras["tail1"] == pytest.approx(4.5e-4, rel=1e-6)
    assert extras["tail2"] == pytest.approx(1e-4, rel=1e-6)


def test_swapped_step_residues_are_told_apart():
    swapped = dict(KNOWN, k_prev=KNOWN["k_next"], k_next=KNOWN["k_prev"])
    params, _, _ = fit.fit_dc(synthetic_dc(swapped))
    assert params["k_prev"] == pytest.approx(KNOWN["k_next"], rel=1e-6)
    assert params["k_next"] == pytest.approx(KNOWN["k_prev"], rel=1e-6)


def test_curvature_sign_is_kept():
    flipped = dict(KNOWN, e2=-KNOWN["e2"])
    params, _, _ = fit.fit_dc(synthetic_dc(flipped))
    assert params["e2"] == pytest.approx(-KNOWN["e2"], rel=1e-6)


def test_dc_deck_sequence_has_the_readings_the_fit_needs():
    roles = fit.dc_roles()
    levels = {fit.DC_LEVELS[n] for n in roles["steady"]}
    assert len(levels) >= 5 and min(levels) == 25e-6 and max(levels) == 75e-6
    # eight levels and the return to midscale each start with a step; the last does not end
    assert len(roles["after_step"]) == 9 and len(roles["before_step"]) == 8
    # a steady sample's input did not change for three cycles and does not move in its hold
    levels = fit.DC_LEVELS + [fit.DC_LEVELS[-1]]
    for n in roles["steady"]:
        assert levels[n - 3] == levels[n] == levels[n + 1]


# THE DAC FIT

def synthetic_dac(params, e0=-140e-9, drift=0.0):
    last = max(fit.DAC_CYCLES)
    readings = {}
    for n in fit.DAC_ALL:
        code = fit.DAC_CODES[n]
        readings[n] = (params["i_mid"] + e0 + sum(((code >> b) & 1) * params[f"w{b}"]
                                                  for b in range(5)) - params["w4"]
                       + drift * n / last)
    return readings


def test_dac_weights_come_back():
    weights, e16, rms = fit.fit_dac(synthetic_dac(KNOWN))
    for b in range(5):
        assert weights[f"w{b}"] == pytest.approx(KNOWN[f"w{b}"], rel=1e-6), b
    assert e16 == pytest.approx(-140e-9, rel=1e-6)
    assert rms < 1e-15


def test_dac_weights_come_back_beside_a_drift():
    weights, _, _ = fit.fit_dac(synthetic_dac(KNOWN, drift=10e-9))
    for b in range(5):
        assert weights[f"w{b}"] == pytest.approx(KNOWN[f"w{b}"], rel=1e-6), b


def test_dac_bit_order_is_kept():
    # w0 and w4 swapped must come back swapped, not sorted
    swapped = dict(KNOWN, w0=KNOWN["w4"], w4=KNOWN["w0"])
    weights, _, _ = fit.fit_dac(synthetic_dac(swapped))
    assert weights["w0"] == pytest.approx(KNOWN["w4"], rel=1e-6)
    assert weights["w4"] == pytest.approx(KNOWN["w0"], rel=1e-6)


# THE LOGS

def test_a_measure_that_did_not_run_fails():
    readings = synthetic_dc(KNOWN)
    readings[12] = fit.SENTINEL
    with pytest.raises(fit.FitError, match="did not run"):
        fit.parse_held(log_of(readings), fit.DC_LOGGED)


def test_a_missing_cycle_fails():
    readings = synthetic_dc(KNOWN)
    del readings[20]
    with pytest.raises(fit.FitError, match="no held reading"):
        fit.parse_held(log_of(readings), fit.DC_LOGGED)


def test_a_garbled_reading_fails():
    text = log_of(synthetic_dc(KNOWN)).replace("cycle 9\nsample = ", "cycle 9\nsample = x")
    with pytest.raises(fit.FitError):
        fit.parse_held(text, fit.DC_LOGGED)


def test_a_cycle_without_its_sample_fails():
    text = log_of(synthetic_dc(KNOWN)).replace("cycle 9\nsample", "cycle 9\nsomething")
    with pytest.raises(fit.FitError, match="no 'sample"):
        fit.parse_held(text, fit.DC_LOGGED)


def test_a_figure_that_was_not_printed_fails():
    with pytest.raises(fit.FitError, match="path_na"):
        fit.parse_figures("thr_na = -3.2\n", ["thr_na", "path_na"])
    with pytest.raises(fit.FitError):
        fit.parse_figures("thr_na = nan\npath_na = 1\n", ["thr_na", "path_na"])
    assert fit.parse_figures("thr_na = -3.2\npath_na = -8.6\n",
                             ["thr_na", "path_na"]) == {"thr_na": -3.2, "path_na": -8.6}


def test_an_ngspice_error_in_the_log_fails():
    for line in ("Error: measure  held  (AVG) failed", "tran simulation(s) aborted",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-7",
                 "Error on line 12 : could not find a valid modelname"):
        with pytest.raises(spice.SpiceError):
            spice.check_log("deck", "ok\n" + line + "\n")
    spice.check_log("deck", "Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n")


def test_an_operating_point_found_by_a_later_homotopy_passes():
    failed = "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
    spice.check_log("deck", failed + "Note: Starting true gmin stepping\n"
                    "Note: True gmin stepping completed\nw0_na = 249\n")
    spice.check_log("deck", failed + "Note: Starting source stepping\n"
                    "Note: Source stepping completed\n")
    # no later homotopy completed, or the later one failed too: the run is void
    with pytest.raises(spice.SpiceError):
        spice.check_log("deck", failed + "w0_na = 249\n")
    with pytest.raises(spice.SpiceError):
        spice.check_log("deck", failed + "Note: Starting true gmin stepping\n"
                        "Warning: True gmin stepping failed\nNote: Source stepping completed\n")


# THE PARAMETER FILE

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "p.params"
    fit.write_parameters(path, KNOWN, ["a comment"])
    assert fit.read_parameters(path) == pytest.approx(KNOWN)
    with pytest.raises(fit.FitError):
        fit.write_parameters(path, {k: v for k, v in KNOWN.items() if k != "thr"})


# THE MODEL'S THD

def test_thd_of_the_model_output_for_a_known_second_harmonic():
    # e2 * x^2 on x = A sin: a second harmonic of e2 * A^2 / 2, against the tone (1 - e1) * A
    params = dict(KNOWN, e1=0.0, e3=0.0, k_prev=0.0, k_next=0.0, e2=-80.0)
    record = fit.held(model_bench.sine_input(128, 3), params)
    thd, _ = spectrum.measure(record, 3, 128)
    expected = 20 * math.log10(abs(params["e2"]) * 25e-6 / 2)
    assert expected == pytest.approx(-60.0, abs=0.01)
    assert thd == pytest.approx(expected, abs=0.05)
    # twice the curvature reads 6 dB higher, not the same
    thd2, _ = spectrum.measure(fit.held(model_bench.sine_input(128, 3),
                                        dict(params, e2=-160.0)), 3, 128)
    assert thd2 - thd == pytest.approx(6.02, abs=0.05)


def test_thd_of_the_model_output_for_a_known_third_harmonic():
    # e3 * x^3 on x = A sin: a third harmonic of e3 * A^3 / 4
    params = dict(KNOWN, e1=0.0, e2=0.0, k_prev=0.0, k_next=0.0, e3=1.0e6)
    record = fit.held(model_bench.sine_input(128, 3), params)
    thd, _ = spectrum.measure(record, 3, 128)
    tone = 25e-6 * (1 - 0.75 * params["e3"] * 25e-6 ** 2)    # the cubic also moves the tone
    expected = 20 * math.log10(params["e3"] * 25e-6 ** 3 / 4 / tone)
    assert thd == pytest.approx(expected, abs=0.05)


def test_thd_through_the_systemverilog_model(tmp_path):
    # the same known second harmonic through model/tb_stream.sv in Icarus: -60 dBc, and the
    # model's output is its equation to the digit
    params = dict(KNOWN, e1=0.0, e3=0.0, k_prev=0.0, k_next=0.0, e2=-80.0)
    path = tmp_path / "known.params"
    fit.write_parameters(path, params)
    sine = model_bench.sine_input(128, 3)
    out = stream.run(path, sine, noise=False, seed=1, folder=tmp_path / "run")
    assert np.max(np.abs(out - fit.held(sine, params))) < 1e-15
    thd, _ = spectrum.measure(out, 3, 128)
    assert thd == pytest.approx(-60.0, abs=0.05)
    # inverting cell: the held output falls as the input rises
    assert np.corrcoef(out, sine)[0, 1] < -0.999


def test_model_noise_and_sndr_through_the_systemverilog_model(tmp_path):
    # 100 nA rms of held noise on a 25 uA tone: SNDR = 20 log10(17.68 uA / 100 nA) = 44.95 dB
    params = dict(KNOWN, e1=0.0, e2=0.0, e3=0.0, k_prev=0.0, k_next=0.0,
                  sigma_frozen=60e-9, sigma_hold=80e-9)
    path = tmp_path / "noisy.params"
    fit.write_parameters(path, params)
    record = model_bench.sine_input(4096, 83)
    out = stream.run(path, record, noise=True, seed=1, folder=tmp_path / "run")
    assert np.std(out - fit.held(record, params)) == pytest.approx(100e-9, rel=0.05)
    _, sndr = spectrum.measure(out, 83, 4096)
    assert sndr == pytest.approx(44.95, abs=0.3)


def test_missing_model_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(stream, "SOURCES", [tmp_path / "absent.sv"])
    with pytest.raises(stream.StreamError, match="missing"):
        stream.run(tmp_path / "p", [50e-6], noise=False, seed=1, folder=tmp_path)


def test_model_sign_of_the_curve():
    # the held output is 2*i_mid - i + e(x): at x = +25 uA a positive e2 adds, at midscale e0
    params = dict(KNOWN, e1=0.0, e3=0.0, k_prev=0.0, k_next=0.0, e2=100.0)
    out = fit.held(np.array([75e-6, 75e-6, 75e-6]), params)
    assert out[1] == pytest.approx(25e-6 + KNOWN["e0"] + 100.0 * 25e-6 ** 2)
    out = fit.held(np.array([50e-6, 50e-6, 50e-6]), params, code=17)
    assert out[1] == pytest.approx(50e-6 + KNOWN["e0"] + KNOWN["w0"])


def test_model_step_residues_point_the_right_way():
    params = dict(KNOWN, e0=0.0, e1=0.0, e2=0.0, e3=0.0)
    out = fit.held(np.array([25e-6, 75e-6, 75e-6, 25e-6]), params, periodic=False)
    # sample 1 follows a rise of 50 uA: k_prev * (25 - 75) uA
    assert out[1] - 25e-6 == pytest.approx(params["k_prev"] * -50e-6)
    # sample 2 sees the input fall 50 uA during its hold: k_next * (25 - 75) uA
    assert out[2] - 25e-6 == pytest.approx(params["k_next"] * -50e-6)


# THE BENCH EXITS NON-ZERO WHEN IT CANNOT RUN

def run_bench(env):
    return subprocess.run([sys.executable, str(ROOT / "model" / "model_bench.py")],
                          capture_output=True, text=True, env=env, cwd=ROOT)


def test_bench_without_signoff_environment_fails():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = run_bench(env)
    assert result.returncode != 0
    assert " = " not in result.stdout


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "ngspice"
    tool.write_text("#!/bin/sh\n" + script)
    tool.chmod(0o755)
    return str(folder) + os.pathsep + os.environ["PATH"]


def deck_files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    return header, netlist


def test_ngspice_that_writes_no_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "exit 0\n"))
    header, netlist = deck_files(tmp_path)
    with pytest.raises(spice.SpiceError, match="no log"):
        spice.run("noise", ROOT / "benches" / "noise.sp", header, netlist, tmp_path / "run")


def test_ngspice_that_exits_non_zero_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, 'echo "frozen_na = 1" > "$4"\nexit 1\n'))
    header, netlist = deck_files(tmp_path)
    with pytest.raises(spice.SpiceError, match="exited"):
        spice.run("noise", ROOT / "benches" / "noise.sp", header, netlist, tmp_path / "run")


def test_garbled_log_fails_the_fit():
    # a log cut short: the readings stop at cycle 30
    text = log_of(synthetic_dc(KNOWN))
    text = text[:text.index("cycle 30")] + "cycle 30\nsam"
    with pytest.raises(fit.FitError):
        fit.parse_held(text, fit.DC_LOGGED)


def test_bench_with_a_garbled_header_fails(tmp_path):
    # a header that ngspice cannot read voids every deck
    header = tmp_path / "header.spice"
    header.write_text(".include /nonexistent/models.spice\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path / "run"))
    (tmp_path / "run").mkdir()
    result = run_bench(env)
    assert result.returncode != 0
    assert " = " not in result.stdout
