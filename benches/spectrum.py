#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

SAMPLES = 128
TONE_BIN = 3
HARMONICS = range(2, 10)

HELP = """\
Reads the held samples of the sine test and prints THD and SNDR.

The file holds one sample per line, or two columns per line (time and
sample, as ngspice's wrdata writes them), separated by spaces or tabs.
Blank lines and lines starting with '#' are skipped. The record must hold
exactly the stated number of samples, with its largest tone in the stated
bin (3 cycles in 128 samples: 585.9375 kHz at 25 MHz). Units do not matter.

THD is the power of harmonics 2 to 9, folded into the first Nyquist zone,
against the tone. SNDR is the tone against everything but DC and the tone.
Both come from a least-squares fit of DC, the tone and its harmonics at the
tone's own frequency, searched within half a bin. For a coherent record the
fit equals the FFT, and a tone a little off its bin is still measured right.
"""


class SpectrumError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")

    values = []
    columns = None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) not in (1, 2):
            raise SpectrumError(f"{path}:{number}: expected 1 or 2 columns, found {len(fields)}")
        if columns is None:
            columns = len(fields)
        elif len(fields) != columns:
            raise SpectrumError(f"{path}:{number}: column count changes from {columns} to {len(fields)}")
        try:
            value = float(fields[-1])
            if columns == 2:
                float(fields[0])
        except ValueError:
            raise SpectrumError(f"{path}:{number}: not a number: {text!r}")
        if not math.isfinite(value):
            raise SpectrumError(f"{path}:{number}: not a finite number: {text!r}")
        values.append(value)

    if not values:
        raise SpectrumError(f"{path}: no samples")
    return np.array(values)


def folded_bin(harmonic, tone_bin, samples):
    position = (harmonic * tone_bin) % samples
    return min(position, samples - position)


def bin_powers(record):
    # Single-sided power of each bin from DC to Nyquist
    samples = len(record)
    spectrum = np.fft.rfft(record) / samples
    power = 2.0 * np.abs(spectrum) ** 2
    power[0] /= 2.0
    if samples % 2 == 0:
        power[-1] /= 2.0
    return power


def fit(record, cycles):
    # Least-squares DC, tone and harmonics at a given tone frequency (cycles
    # per record): DC, then cosine and sine weights of orders 1 to 9.
    phase = 2.0 * np.pi * cycles * np.arange(len(record)) / len(record)
    columns = [np.ones_like(phase)]
    for order in range(1, max(HARMONICS) + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    basis = np.column_stack(columns)
    weights, _, _, _ = np.linalg.lstsq(basis, record, rcond=None)
    return weights, record - basis @ weights


def tone_frequency(record, tone_bin):
    # Golden-section search of the residual within half a bin of the tone. A
    # coherent record returns the bin itself; a slightly detuned tone is
    # measured at its own frequency, so no leakage enters the harmonic bins.
    def cost(cycles):
        return float(np.sum(fit(record, cycles)[1] ** 2))

    ratio = (math.sqrt(5.0) - 1.0) / 2.0
    low, high = tone_bin - 0.5, tone_bin + 0.5
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    cost_left, cost_right = cost(left), cost(right)
    while high - low > 1e-9:
        if cost_left < cost_right:
            high, right, cost_right = right, left, cost_left
            left = high - ratio * (high - low)
            cost_left = cost(left)
        else:
            low, left, cost_left = left, right, cost_right
            right = low + ratio * (high - low)
            cost_right = cost(right)
    best = (low + high) / 2.0

    # The bin itself is kept unless detuning lowers the residual by more than
    # noise would (a chi-squared of 10 on one degree of freedom), so noise or
    # a spur off the harmonics cannot pull a coherent tone off its bin.
    freedom = len(record) - 2 * max(HARMONICS) - 2
    if cost(tone_bin) <= cost(best) * (1.0 + 10.0 / freedom):
        return float(tone_bin)
    return best


def measure(record, tone_bin=TONE_BIN, samples=SAMPLES):
    record = np.asarray(record, dtype=float)
    if len(record) != samples:
        raise SpectrumError(f"expected {samples} samples, found {len(record)}")
    if not 0 < tone_bin < samples // 2:
        raise SpectrumError(f"tone bin {tone_bin} is outside 1..{samples // 2 - 1}")
    for harmonic in HARMONICS:
        position = folded_bin(harmonic, tone_bin, samples)
        if position in (0, tone_bin):
            raise SpectrumError(f"harmonic {harmonic} folds onto bin {position}")

    power = bin_powers(record)
    peak = int(np.argmax(power[1:])) + 1
    if peak != tone_bin:
        raise SpectrumError(f"largest tone in bin {peak}, expected bin {tone_bin}")

    cycles = tone_frequency(record, tone_bin)
    weights, residual = fit(record, cycles)
    amplitudes = np.hypot(weights[1::2], weights[2::2])
    tone = amplitudes[0] ** 2 / 2.0
    if tone <= 0.0:
        raise SpectrumError("no tone in the record")
    distortion = sum(amplitudes[order - 1] ** 2 / 2.0 for order in HARMONICS)

    # Everything but DC and the tone: the harmonics and what the fit leaves
    rest = distortion + float(np.mean(residual ** 2))

    thd_dbc = 10.0 * math.log10(distortion / tone) if distortion > 0.0 else -math.inf
    sndr_db = 10.0 * math.log10(tone / rest) if rest > 0.0 else math.inf
    return thd_dbc, sndr_db


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=HELP, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("path", nargs="?",
                        help="sample file (default: $SIGNOFF_DIR/samples.txt)")
    parser.add_argument("--samples", type=int, default=SAMPLES,
                        help=f"record length (default {SAMPLES})")
    parser.add_argument("--bin", type=int, default=TONE_BIN,
                        help=f"FFT bin of the tone (default {TONE_BIN})")
    arguments = parser.parse_args(argv)

    path = arguments.path
    if path is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            print("spectrum: no sample file given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(directory, "samples.txt")

    try:
        record = read_samples(path)
        thd_dbc, sndr_db = measure(record, arguments.bin, arguments.samples)
    except SpectrumError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    print(f"thd_dbc = {thd_dbc:.3f}")
    print(f"sndr_db = {sndr_db:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
