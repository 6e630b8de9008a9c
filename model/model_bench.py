#!/usr/bin/env python3
"""Model bench of s2i_sh: a signoff command bench (benches/benches.toml, bench "model").

At the corner signoff gives it ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR), it
  1. runs the block decks on the transistors: benches/model_dc.sp (held error curve and step
     residues at code 16), benches/model_dac.sp (trim DAC bit weights), benches/cmp_threshold.sp
     (comparator threshold and path difference), benches/noise.sp (the two noise parts), and
     the sine test benches/sine.sp (transistor THD, through benches/spectrum.py);
  2. fits the parameters of the real-number model (model/fit.py) and writes them to
     $SIGNOFF_DIR/s2i_sh.params;
  3. runs the SystemVerilog model's stream testbench (model/stream.py) on the sine test's 128
     samples without noise, checks it against the model's equation, and on 4096 samples of 83
     cycles of 506.6 kHz with noise;
  4. runs the model's calibration bench (model/tb_cal.sv) on the search as it ships
     (rtl/s2i_cal.sv) with this corner's parameters: CAL_POWERUPS seeded power-ups, the untrimmed
     error spread evenly over the trim window, this corner's held noise on every decision;
  5. prints the figures: thd_dbc (model), thd_transistor_dbc, thd_delta_db, sndr_db,
     cal_fail_ppm (share of power-ups whose trimmed error exceeds 200 nA), cal_cycles_worst and
     each parameter in a readable unit.
The decks run in two lanes at once, one ngspice thread each: the sine deck, and the four
block decks one after the other (two threads for one signoff job).
Any failed simulation, missing log line or failed measure exits non-zero.

With --dac it runs benches/model_dac.sp alone and prints the trim DAC's fitted bit weights
(w0_na .. w4_na): the short bench model_dac, which the row trim_lsb and its fault use.
"""

import concurrent.futures
import math
import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))

import numpy as np  # noqa: E402

import fit  # noqa: E402
import spectrum  # noqa: E402
import spice  # noqa: E402
import stream  # noqa: E402

BENCHES = spice.BENCHES
DECKS = {
    "sine": BENCHES / "sine.sp",
    "model_dc": BENCHES / "model_dc.sp",
    "model_dac": BENCHES / "model_dac.sp",
    "cmp_threshold": BENCHES / "cmp_threshold.sp",
    "noise": BENCHES / "noise.sp",
}

SINE_SAMPLES = 128
SINE_BIN = 3
SNDR_SAMPLES = 4096
SNDR_BIN = 83              # 83 cycles in 4096 samples at 25 MHz: 506.6 kHz
AMPLITUDE = 25e-6
NOISE_SEED = 1
CAL_POWERUPS = 20000       # 50 ppm resolution; about 20 s in Icarus
CAL_SEED = 1


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff)")
    return [Path(os.environ[name]) for name in names]


LANES = [["sine"], ["model_dc", "model_dac", "cmp_threshold", "noise"]]


def run_decks(header, netlist, directory):
    """Each deck's log and run time. Two lanes at once, one ngspice thread each: the sine deck
    alone, and the four block decks one after the other, which together take about as long."""
    logs, times, errors = {}, {}, []

    def lane(names):
        for name in names:
            start = time.monotonic()
            try:
                logs[name] = spice.run(name, DECKS[name], header, netlist, directory)
            except spice.SpiceError as error:
                errors.append(str(error))
                continue
            times[name] = time.monotonic() - start

    if sorted(sum(LANES, [])) != sorted(DECKS):
        raise BenchError("the lanes do not hold every deck once")
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(LANES)) as pool:
        for future in [pool.submit(lane, names) for names in LANES]:
            future.result()
    if errors:
        raise BenchError("; ".join(errors))
    return logs, times


def transistor_sine(directory):
    path = Path(directory) / "sine" / "samples.txt"
    try:
        record = spectrum.read_samples(str(path))
        thd, sndr = spectrum.measure(record, SINE_BIN, SINE_SAMPLES)
    except spectrum.SpectrumError as error:
        raise BenchError(f"sine: {error}")
    return thd, sndr


def fit_all(logs):
    """The model's parameters from the block decks' logs, and the fit's side figures."""
    dc = fit.parse_held(logs["model_dc"], fit.DC_LOGGED, "model_dc")
    params, extras, dc_rms = fit.fit_dc(dc)
    dac = fit.parse_held(logs["model_dac"], fit.DAC_ALL, "model_dac")
    weights, e16_dac, dac_rms = fit.fit_dac(dac)
    params.update(weights)
    cmp = fit.parse_figures(logs["cmp_threshold"], ["thr_na", "path_na"], "cmp_threshold")
    noise = fit.parse_figures(logs["noise"], ["frozen_na", "hold_na"], "noise")
    params.update({
        "i_mid": fit.I_MID,
        "i_ref": fit.I_REF,
        "i_half": fit.I_HALF,
        # cmp_threshold's thr_na is the current into c at the flip point less the iref pin's
        # current and the half LSB, and its path_na the current into c less the load current of
        # the same held sample: the model's thr and path with the same signs
        "thr": cmp["thr_na"] * 1e-9,
        "path": cmp["path_na"] * 1e-9,
        "sigma_frozen": noise["frozen_na"] * 1e-9,
        "sigma_hold": noise["hold_na"] * 1e-9,
    })
    side = {
        "dc_fit_rms_na": dc_rms * 1e9,
        "dac_fit_rms_na": dac_rms * 1e9,
        "tail1": extras["tail1"],
        "tail2": extras["tail2"],
        "e0_dac_deck_na": e16_dac * 1e9,
        "each_prev": extras["each_prev"],
        "each_next": extras["each_next"],
    }
    return params, side


def write_report(path, side):
    """Each step's own residues, for a look at size and direction (the model takes one each)."""
    lines = ["# kind cycle step_uA residue; step: i[n-1] - i[n] for k_prev, i[n+1] - i[n] for k_next"]
    for kind in ("prev", "next"):
        for cycle, step, share in side[f"each_{kind}"]:
            lines.append(f"k_{kind} {cycle} {step * 1e6:.3f} {share:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def sine_input(samples, cycles):
    n = np.arange(samples)
    return fit.I_MID + AMPLITUDE * np.sin(2 * np.pi * cycles * n / samples)


def model_figures(params_path, params, directory):
    """Model THD on the sine test (no noise) and SNDR on the long record (with noise)."""
    sine = sine_input(SINE_SAMPLES, SINE_BIN)
    out = stream.run(params_path, sine, noise=False, seed=NOISE_SEED,
                     folder=Path(directory) / "model_sine")
    expected = fit.held(sine, params)
    worst = float(np.max(np.abs(out - expected)))
    if worst > 1e-12:
        raise BenchError(f"the SystemVerilog model's output departs from its equation by "
                         f"{worst * 1e9:.4f} nA on the sine test")
    long = sine_input(SNDR_SAMPLES, SNDR_BIN)
    noisy = stream.run(params_path, long, noise=True, seed=NOISE_SEED,
                       folder=Path(directory) / "model_sndr")
    spread = float(np.std(noisy - fit.held(long, params)))
    expected_spread = math.hypot(params["sigma_frozen"], params["sigma_hold"])
    if not 0.8 * expected_spread < spread < 1.2 * expected_spread:
        raise BenchError(f"the model's noise is {spread * 1e9:.1f} nA rms, not the "
                         f"{expected_spread * 1e9:.1f} nA of its parameters")
    try:
        thd, _ = spectrum.measure(out, SINE_BIN, SINE_SAMPLES)
        _, sndr = spectrum.measure(noisy, SNDR_BIN, SNDR_SAMPLES)
    except spectrum.SpectrumError as error:
        raise BenchError(f"model record: {error}")
    return thd, sndr


def figures(params, side, thd_transistor, sndr_transistor, thd_model, sndr_model, cal):
    lines = [
        ("cal_fail_ppm", cal["cal_fail_ppm"], ".1f"),
        ("cal_cycles_worst", cal["cycles_worst"], ".0f"),
        ("cal_trimmed_worst_na", cal["trimmed_error_worst_a"] * 1e9, ".1f"),
        ("thd_dbc", thd_model, ".3f"),
        ("thd_transistor_dbc", thd_transistor, ".3f"),
        ("thd_delta_db", abs(thd_model - thd_transistor), ".3f"),
        ("sndr_db", sndr_model, ".3f"),
        ("sndr_transistor_db", sndr_transistor, ".3f"),
        ("e0_na", params["e0"] * 1e9, ".3f"),
        ("e1_ppm", params["e1"] * 1e6, ".2f"),
        ("e2_na_per_ua2", params["e2"] * 1e-3, ".5g"),
        ("e3_na_per_ua3", params["e3"] * 1e-9, ".5g"),
        ("k_prev_ppm", params["k_prev"] * 1e6, ".2f"),
        ("k_next_ppm", params["k_next"] * 1e6, ".2f"),
    ]
    lines += [(f"w{b}_na", params[f"w{b}"] * 1e9, ".3f") for b in range(5)]
    lines += [
        ("thr_na", params["thr"] * 1e9, ".3f"),
        ("path_na", params["path"] * 1e9, ".3f"),
        ("sigma_frozen_na", params["sigma_frozen"] * 1e9, ".3f"),
        ("sigma_hold_na", params["sigma_hold"] * 1e9, ".3f"),
        ("dc_fit_rms_na", side["dc_fit_rms_na"], ".3f"),
        ("dac_fit_rms_na", side["dac_fit_rms_na"], ".3f"),
        ("tail1_ppm", side["tail1"] * 1e6, ".2f"),
        ("tail2_ppm", side["tail2"] * 1e6, ".2f"),
        ("e0_dac_deck_na", side["e0_dac_deck_na"], ".3f"),
    ]
    for name, value, form in lines:
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
    return "\n".join(f"{name} = {value:{form}}" for name, value, form in lines)


def dac_only():
    """The trim DAC's bit weights alone, from benches/model_dac.sp."""
    try:
        header, netlist, directory = environment()
        text = spice.run("model_dac", DECKS["model_dac"], header, netlist, directory)
        dac = fit.parse_held(text, fit.DAC_ALL, "model_dac")
        weights, _, dac_rms = fit.fit_dac(dac)
        lines = [(f"w{b}_na", weights[f"w{b}"] * 1e9) for b in range(5)]
        lines.append(("dac_fit_rms_na", dac_rms * 1e9))
        for name, value in lines:
            if not math.isfinite(value):
                raise BenchError(f"figure {name} is not finite")
    except (BenchError, spice.SpiceError, fit.FitError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.3f}" for name, value in lines))
    return 0


def main():
    if sys.argv[1:] == ["--dac"]:
        return dac_only()
    if sys.argv[1:]:
        print(f"model_bench: unknown arguments {sys.argv[1:]}", file=sys.stderr)
        return 1
    start = time.monotonic()
    try:
        header, netlist, directory = environment()
        logs, times = run_decks(header, netlist, directory)
        thd_transistor, sndr_transistor = transistor_sine(directory)
        params, side = fit_all(logs)
        params_path = directory / "s2i_sh.params"
        corner = os.environ.get("SIGNOFF_CORNER", "unknown")
        fit.write_parameters(params_path, params, [
            f"s2i_sh model parameters, corner {corner}, fitted by model/model_bench.py from "
            "benches/model_dc.sp, model_dac.sp, cmp_threshold.sp and noise.sp"])
        write_report(directory / "model_fit.txt", side)
        thd_model, sndr_model = model_figures(params_path, params, directory)
        start_cal = time.monotonic()
        cal = stream.calibration(params_path, CAL_POWERUPS, CAL_SEED, directory / "model_cal")
        times["model_cal"] = time.monotonic() - start_cal
        text = figures(params, side, thd_transistor, sndr_transistor, thd_model, sndr_model, cal)
    except (BenchError, spice.SpiceError, fit.FitError, stream.StreamError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    print(text)
    for name, seconds in sorted(times.items()):
        print(f"model_bench: {name} ran {seconds:.0f} s", file=sys.stderr)
    print(f"model_bench: whole bench {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
