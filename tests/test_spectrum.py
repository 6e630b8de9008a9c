import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "spectrum.py"
spec = importlib.util.spec_from_file_location("spectrum", SCRIPT)
spectrum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spectrum)

N = 128
TONE = 25e-6
MIDSCALE = 50e-6


def record(harmonics=(), tone=TONE, cycles=3.0, samples=N, offset=MIDSCALE, phase=0.3):
    # harmonics: (order, level in dBc, sign)
    n = np.arange(samples)
    x = offset + tone * np.sin(2 * np.pi * cycles * n / samples + phase)
    for order, level_dbc, sign in harmonics:
        amplitude = abs(tone) * 10 ** (level_dbc / 20)
        x += sign * amplitude * np.cos(2 * np.pi * order * cycles * n / samples + 0.7 * order)
    return x


def total(*levels_dbc):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc))


def run_cli(*args, env=None, cwd=None):
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True,
                          text=True, env=env, cwd=cwd)


# KNOWN ANSWERS

def test_two_harmonics():
    thd, sndr = spectrum.measure(record([(2, -50, 1), (3, -60, 1)]))
    assert total(-50, -60) == pytest.approx(-49.586, abs=0.001)
    assert thd == pytest.approx(-49.586, abs=0.1)
    assert sndr == pytest.approx(49.586, abs=0.1)


def test_single_harmonic_level():
    thd, _ = spectrum.measure(record([(5, -46, 1)]))
    assert thd == pytest.approx(-46.0, abs=0.1)


def test_pure_tone_has_no_distortion():
    thd, sndr = spectrum.measure(record())
    assert thd < -200
    assert sndr > 200


def test_spur_off_the_harmonics_counts_in_sndr_only():
    n = np.arange(N)
    x = record() + TONE * 10 ** (-40 / 20) * np.sin(2 * np.pi * 20 * n / N)
    thd, sndr = spectrum.measure(x)
    assert thd < -200
    assert sndr == pytest.approx(40.0, abs=0.1)


def test_units_and_offset_do_not_matter():
    x = record([(2, -50, 1), (3, -60, 1)])
    thd_a, sndr_a = spectrum.measure(x)
    thd_b, sndr_b = spectrum.measure((x - MIDSCALE) * 1e6 + 3.0)
    assert thd_b == pytest.approx(thd_a, abs=1e-6)
    assert sndr_b == pytest.approx(sndr_a, abs=1e-6)


# SIGNS

def test_harmonic_of_opposite_sign():
    thd_plus, _ = spectrum.measure(record([(2, -50, 1), (3, -60, 1)]))
    thd_minus, _ = spectrum.measure(record([(2, -50, -1), (3, -60, 1)]))
    assert thd_minus == pytest.approx(thd_plus, abs=1e-6)
    assert thd_minus == pytest.approx(-49.586, abs=0.1)


def test_tone_of_opposite_sign():
    thd_plus, _ = spectrum.measure(record([(2, -50, 1), (3, -60, 1)]))
    thd_minus, _ = spectrum.measure(record([(2, -50, 1), (3, -60, 1)], tone=-TONE))
    assert thd_minus == pytest.approx(thd_plus, abs=1e-6)


# UNEQUAL HARMONICS IN BOTH ORDERS

@pytest.mark.parametrize("levels", [(-48, -62), (-62, -48)])
def test_unequal_harmonics_both_orders(levels):
    thd, _ = spectrum.measure(record([(2, levels[0], 1), (3, levels[1], 1)]))
    assert thd == pytest.approx(total(*levels), abs=0.1)


@pytest.mark.parametrize("orders", [(2, 9), (9, 2)])
def test_lowest_and_highest_harmonic(orders):
    thd, _ = spectrum.measure(record([(orders[0], -50, 1), (orders[1], -56, 1)]))
    assert thd == pytest.approx(total(-50, -56), abs=0.1)


def test_tenth_harmonic_is_not_counted():
    thd, sndr = spectrum.measure(record([(2, -60, 1), (10, -50, 1)]))
    assert thd == pytest.approx(-60.0, abs=0.1)
    assert sndr == pytest.approx(-total(-60, -50), abs=0.1)


def test_folded_harmonic():
    # Tone in bin 11 of 128: the 7th harmonic (bin 77) folds to bin 51.
    thd, _ = spectrum.measure(record([(7, -52, 1)], cycles=11), tone_bin=11)
    assert thd == pytest.approx(-52.0, abs=0.1)


# BIN CHOICE AND COHERENCE

def test_tone_in_another_bin_is_rejected():
    with pytest.raises(spectrum.SpectrumError, match="bin 5"):
        spectrum.measure(record(cycles=5))


def test_tone_in_another_bin_measured_when_stated():
    thd, _ = spectrum.measure(record([(2, -50, 1)], cycles=5), tone_bin=5)
    assert thd == pytest.approx(-50.0, abs=0.1)


@pytest.mark.parametrize("cycles", [2.7, 3.3])
def test_non_coherent_record_is_measured(cycles):
    thd, sndr = spectrum.measure(record([(2, -50, 1), (3, -60, 1)], cycles=cycles))
    assert thd == pytest.approx(-49.586, abs=0.1)
    assert sndr == pytest.approx(49.586, abs=0.1)


def test_fit_equals_fft_for_a_coherent_record():
    rng = np.random.default_rng(7)
    x = record([(2, -50, 1), (4, -58, -1)]) + 2e-9 * rng.standard_normal(N)
    power = spectrum.bin_powers(x)
    tone = power[3]
    thd_fft = 10 * math.log10(sum(power[[6, 9, 12, 15, 18, 21, 24, 27]]) / tone)
    sndr_fft = 10 * math.log10(tone / (power[1:].sum() - tone))
    thd, sndr = spectrum.measure(x)
    assert thd == pytest.approx(thd_fft, abs=0.01)
    assert sndr == pytest.approx(sndr_fft, abs=0.01)


def test_rounded_tone_frequency_is_measured():
    # Measured by the FFT alone, this record reads 0.23 dB low.
    # 585.9 kHz instead of 585.9375 kHz at 25 MHz
    cycles = 585.9e3 * N / 25e6
    thd, _ = spectrum.measure(record([(2, -50, 1), (3, -60, 1)], cycles=cycles))
    assert thd == pytest.approx(-49.586, abs=0.1)


# FILES AND COMMAND LINE

def write(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_cli_one_column(tmp_path):
    x = record([(2, -50, 1), (3, -60, 1)])
    result = run_cli(str(write(tmp_path / "s.txt", [f"{v:.12e}" for v in x])))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["thd_dbc"]) == pytest.approx(-49.586, abs=0.1)
    assert float(values["sndr_db"]) == pytest.approx(49.586, abs=0.1)


def test_cli_two_columns_from_signoff_dir(tmp_path):
    x = record([(2, -55, 1)])
    write(tmp_path / "samples.txt", [f"{k * 40e-9:.6e}\t{v:.12e}" for k, v in enumerate(x)])
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_cli(env=env)
    assert result.returncode == 0, result.stderr
    assert "thd_dbc = -55.0" in result.stdout


def assert_fails(result):
    assert result.returncode != 0
    assert "thd_dbc" not in result.stdout
    assert "sndr_db" not in result.stdout
    assert result.stderr.startswith("spectrum: ")


def test_cli_missing_file(tmp_path):
    assert_fails(run_cli(str(tmp_path / "none.txt")))


def test_cli_no_path_and_no_signoff_dir(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert_fails(run_cli(env=env, cwd=tmp_path))


def test_cli_empty_file(tmp_path):
    assert_fails(run_cli(str(write(tmp_path / "s.txt", []))))


def test_cli_short_file(tmp_path):
    x = record()[:-1]
    assert_fails(run_cli(str(write(tmp_path / "s.txt", [f"{v:.12e}" for v in x]))))


def test_cli_long_file(tmp_path):
    x = np.append(record(), MIDSCALE)
    assert_fails(run_cli(str(write(tmp_path / "s.txt", [f"{v:.12e}" for v in x]))))


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "1.0 2.0 3.0", "0.5e-6,", "1 x"])
def test_cli_garbled_line(tmp_path, bad):
    lines = [f"{v:.12e}" for v in record()]
    lines[40] = bad
    assert_fails(run_cli(str(write(tmp_path / "s.txt", lines))))


def test_cli_mixed_columns(tmp_path):
    lines = [f"{k}e-9 {v:.12e}" for k, v in enumerate(record())]
    lines[10] = lines[10].split()[1]
    assert_fails(run_cli(str(write(tmp_path / "s.txt", lines))))
