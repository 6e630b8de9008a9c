"""Parameters of the real-number model of s2i_sh (model/s2i_sh.sv) from its block decks.

The model's held output of sample n (inverting cell; model/README.md):

    iout[n] = (2*i_mid - i[n]) + e0 + e1*x + e2*x^2 + e3*x^3
              + k_prev*(i[n-1] - i[n]) + k_next*(i[n+1] - i[n])
              + (sum_b trim[b]*w_b - w4)
              + sigma_frozen*g1[n] + sigma_hold*g2[n]          x = i[n] - i_mid

benches/model_dc.sp holds code 16 (no trim term) and steps the input through seven levels, so
each held sample is linear in (e0, e1, e2, e3, k_prev, k_next): one least-squares fit.
benches/model_dac.sp holds the input at midscale and steps the code, so each held sample is
linear in (e0, w0..w4). All currents in A.
"""

import math
import re

import numpy as np

I_MID = 50e-6
I_REF = 50e-6
I_HALF = 125e-9
CYCLE = 40e-9
SPAN = 25e-6          # x is fitted as x/SPAN, so the columns are of one size

PARAMETERS = ["i_mid", "i_ref", "e0", "e1", "e2", "e3", "k_prev", "k_next",
              "w0", "w1", "w2", "w3", "w4", "i_half", "thr", "path",
              "sigma_frozen", "sigma_hold"]


class FitError(Exception):
    pass


# THE MODEL'S EQUATION

def held(inputs, p, code=16, g1=None, g2=None, periodic=True):
    """Held output of each sample of an input record (the equation of model/README.md).

    periodic: the record is one period (sample 0 follows the last), as model/tb_stream.sv
    takes it; otherwise the first and last samples have no neighbour on one side, and that
    side's term is zero."""
    i = np.asarray(inputs, dtype=float)
    x = i - p["i_mid"]
    if periodic:
        prev, nxt = np.roll(i, 1), np.roll(i, -1)
    else:
        prev = np.concatenate(([i[0]], i[:-1]))
        nxt = np.concatenate((i[1:], [i[-1]]))
    trim = sum(((code >> b) & 1) * p[f"w{b}"] for b in range(5)) - p["w4"]
    out = ((2 * p["i_mid"] - i) + p["e0"] + p["e1"] * x + p["e2"] * x ** 2 + p["e3"] * x ** 3
           + p["k_prev"] * (prev - i) + p["k_next"] * (nxt - i) + trim)
    if g1 is not None:
        out = out + p["sigma_frozen"] * np.asarray(g1)
    if g2 is not None:
        out = out + p["sigma_hold"] * np.asarray(g2)
    return out


# READINGS FROM THE LOGS

HELD_PAIR = re.compile(r"^cycle\s+(\S+)\s*$")
SAMPLE_LINE = re.compile(r"^sample\s*=\s*(\S+)\s*$")
SENTINEL = 1.0     # a held reading the deck sets before each measure


def parse_held(text, cycles, name="deck"):
    """{cycle: held current} from the log's 'cycle N' lines, each followed by 'sample = VALUE'.

    Every listed cycle must be there once, with a measured (not sentinel), finite value."""
    found = {}
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    for index, line in enumerate(lines):
        match = HELD_PAIR.match(line)
        if not match:
            continue
        following = SAMPLE_LINE.match(lines[index + 1]) if index + 1 < len(lines) else None
        if not following:
            raise FitError(f"{name}: no 'sample = VALUE' line after {line!r}")
        try:
            cycle = float(match.group(1))
            value = float(following.group(1))
        except ValueError:
            raise FitError(f"{name}: unreadable reading {line!r} {lines[index + 1]!r}")
        if cycle != int(cycle):
            raise FitError(f"{name}: cycle number {match.group(1)} is not whole")
        cycle = int(cycle)
        if cycle in found:
            raise FitError(f"{name}: cycle {cycle} logged twice")
        if not math.isfinite(value) or value == SENTINEL or abs(value) > 1e-3:
            raise FitError(f"{name}: the measure of cycle {cycle} did not run ({value})")
        found[cycle] = value
    missing = sorted(set(cycles) - set(found))
    if missing:
        raise FitError(f"{name}: no held reading for cycles {missing}")
    return {c: found[c] for c in cycles}


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def parse_figures(text, names, name="deck"):
    """The last 'name = number' line of each named figure in a log; all must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise FitError(f"{name}: {match.group(1)} is not a number: {match.group(2)!r}")
            found[match.group(1)] = value
    for key in names:
        if key not in found:
            raise FitError(f"{name}: {key} was not printed (its measure did not run)")
        if not math.isfinite(found[key]):
            raise FitError(f"{name}: {key} is not finite")
    return found


# THE DC DECK: LEVELS AND STEPS

LEVEL_CYCLES = 6
WARMUP = 8
DC_SEQUENCE = [25e-6, 75e-6, 37.5e-6, 62.5e-6, 31.25e-6, 68.75e-6, 43.75e-6, 56.25e-6]
# Input level of each cycle of benches/model_dc.sp (A): eight cycles at midscale, six cycles of
# each level of the sequence, five at midscale. A level's last cycle has the step to the next
# level in its phase 2, so its i[n+1] is the next cycle's level.
DC_LEVELS = ([I_MID] * WARMUP + [level for level in DC_SEQUENCE for _ in range(LEVEL_CYCLES)]
             + [I_MID] * (LEVEL_CYCLES - 1))
DC_LOGGED = range(3, len(DC_LEVELS))


def dc_roles(levels=DC_LEVELS):
    """Cycles of each kind: steady (fourth and later cycle of an unchanged input whose next
    input is the same), after_step (first cycle of a level), before_step (input moves in its
    hold), and the second and third cycles of a level (what is left of a step)."""
    i = list(levels)
    roles = {"steady": [], "after_step": [], "before_step": [], "tail1": [], "tail2": []}
    since = 0                       # cycles since the input last changed
    for n in range(len(i)):
        since = since + 1 if n > 0 and i[n] == i[n - 1] else 0
        if n < WARMUP:
            continue                # the memories converge from the operating point
        nxt = i[n + 1] if n + 1 < len(i) else i[n]
        if since == 0:
            roles["after_step"].append(n)
        elif nxt != i[n]:
            roles["before_step"].append(n)
        elif since == 1:
            roles["tail1"].append(n)
        elif since == 2:
            roles["tail2"].append(n)
        else:
            roles["steady"].append(n)
    return roles


def static_error(params, current):
    x = current - params["i_mid"] if "i_mid" in params else current - I_MID
    return params["e0"] + params["e1"] * x + params["e2"] * x ** 2 + params["e3"] * x ** 3


def fit_dc(readings, levels=DC_LEVELS):
    """e0..e3, k_prev, k_next from {cycle: held} readings of benches/model_dc.sp.

    e0..e3: a cubic least-squares fit of the held error, one point a level: the median of the
    level's third cycle and its steady samples (inputs unchanged for three cycles or more, and not
    moving in their hold). k_prev: least squares of each first
    sample after a step, less the cubic, against (i[n-1] - i[n]); k_next likewise of each sample
    whose input moves in its hold, against (i[n+1] - i[n]). Returns (parameters, extras, rms
    residual of the cubic); extras holds the share of a step left after one and two cycles (the
    tail the model leaves out) and each step's own k_prev and k_next."""
    i = np.asarray(levels, dtype=float)
    roles = dc_roles(levels)
    # one point a level: the median of its third and later cycles, so that one cycle's solver
    # scatter (up to 8 nA at reltol 1e-4) or a step's last trace does not bend the cubic
    groups = {}
    for n in sorted(roles["tail2"] + roles["steady"]):
        start = n
        while start > 0 and i[start - 1] == i[n]:
            start -= 1
        groups.setdefault(start, []).append(n)
    groups = {start: cycles for start, cycles in groups.items() if len(cycles) >= 3}
    u = np.array([(i[cycles[0]] - I_MID) / SPAN for cycles in groups.values()])
    if len(set(np.round(u, 9))) < 5:
        raise FitError("fewer than five steady input levels")
    error = np.array([np.median([readings[n] - (2 * I_MID - i[n]) for n in cycles])
                      for cycles in groups.values()])
    rows = np.column_stack([np.ones_like(u), u, u ** 2, u ** 3])
    weights, _, _, _ = np.linalg.lstsq(rows, error, rcond=None)
    residual = error - rows @ weights
    # x is fitted as x/SPAN
    params = {"e0": weights[0], "e1": weights[1] / SPAN, "e2": weights[2] / SPAN ** 2,
              "e3": weights[3] / SPAN ** 3}

    def departure(n):
        return readings[n] - (2 * I_MID - i[n]) - static_error(params, i[n])

    def share(cycles, step_of):
        steps = np.array([step_of(n) for n in cycles])
        left = np.array([departure(n) for n in cycles])
        if len(steps) == 0 or not np.any(steps):
            raise FitError("no step to read a residue from")
        return float(steps @ left / (steps @ steps)), [(n, s, d / s) for n, s, d in
                                                          zip(cycles, steps, left)]

    def since_step(n):
        # the size of the step that began the level of cycle n, i[previous level] - i[n]
        m = n
        while i[m - 1] == i[n]:
            m -= 1
        return i[m - 1] - i[n]

    params["k_prev"], each_prev = share(roles["after_step"], lambda n: i[n - 1] - i[n])
    params["k_next"], each_next = share(roles["before_step"], lambda n: i[n + 1] - i[n])
    tail1, _ = share(roles["tail1"], since_step)
    tail2, _ = share(roles["tail2"], since_step)
    extras = {"tail1": tail1, "tail2": tail2, "each_prev": each_prev, "each_next": each_next}
    return params, extras, float(np.sqrt(np.mean(residual ** 2)))


# THE DAC DECK: CODES AT MIDSCALE

# Trim code of each cycle of benches/model_dac.sp: 16 for cycles 0-7, then two cycles each
DAC_CODES = [16] * 8 + [c for c in (17, 18, 20, 24, 0, 31, 15, 16) for _ in range(2)]
# the second cycle of each code, and the last of the first 16
DAC_CYCLES = [7] + list(range(9, len(DAC_CODES), 2))
DAC_ALL = range(3, len(DAC_CODES))


def fit_dac(readings, codes=DAC_CODES, cycles=DAC_CYCLES):
    """w0..w4, the code-16 error and the rms residual from {cycle: held} at midscale.

    A drift of the output in time, linear over the readings, is fitted beside the weights."""
    last = max(cycles)
    rows = [[1.0] + [float((codes[n] >> b) & 1) for b in range(5)] + [n / last] for n in cycles]
    rows = np.array(rows)
    error = np.array([readings[n] for n in cycles]) - I_MID
    weights, _, rank, _ = np.linalg.lstsq(rows, error, rcond=None)
    if rank < rows.shape[1]:
        raise FitError("the DAC readings do not determine every bit weight")
    residual = error - rows @ weights
    # the constant is the output at code 0: the code-16 error is it plus w4
    result = {f"w{b}": weights[b + 1] for b in range(5)}
    return result, weights[0] + weights[5], float(np.sqrt(np.mean(residual ** 2)))


# PARAMETER FILE

def write_parameters(path, params, comments=()):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise FitError(f"parameters not fitted: {missing}")
    lines = [f"# {line}" for line in comments]
    for name in PARAMETERS:
        value = float(params[name])
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        lines.append(f"{name} {value:.9e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_parameters(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise FitError(f"{path}:{number}: expected 'name value'")
            params[fields[0]] = float(fields[1])
    return params
