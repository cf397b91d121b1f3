"""Waveform measurements"""

import numpy as np

EDGES = ("rise", "fall", "both")
SENSES = ("max", "min")


def _samples(name, values):
    """A finite, non-empty 1-D float array."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinity")
    return array


def _increasing(name, values):
    array = _samples(name, values)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: not strictly increasing")
    return array


def _waveform(t, v):
    t = _increasing("time", t)
    v = _samples("signal", v)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} samples, signal has {v.size}")
    if t.size < 2:
        raise ValueError("a waveform needs at least 2 samples")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, interpolated linearly between samples."""
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, got {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"level must be finite, got {level}")
    t, v = _waveform(t, v)

    # Mark samples at or above the level
    high = v >= level
    rising = np.flatnonzero(~high[:-1] & high[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:])

    # Pick the requested edges
    if edge == "rise":
        index = rising
    elif edge == "fall":
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))

    # Interpolate inside each bracketing interval
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(t, v, level, skip=0):
    """Mean frequency from rising crossings, after dropping the first skip of them."""
    if int(skip) != skip or skip < 0:
        raise ValueError(f"skip must be a non-negative integer, got {skip!r}")
    edges = crossings(t, v, level, "rise")[int(skip):]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings left after skipping {skip}, need 3")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(t, v, level):
    """Intervals between successive rising crossings."""
    edges = crossings(t, v, level, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings, need 2 for a period")
    return np.diff(edges)


def time_error(ref_edges, div_edges):
    """Divider edge minus reference edge, for every reference edge that has a partner.

    Each reference edge is paired with the nearest divider edge when that edge lies
    within half the median reference period. A positive error means the divider is late.
    Reference edges without a partner (usually at the ends of the record) are dropped.
    """
    ref = _increasing("reference edges", ref_edges)
    div = _increasing("divider edges", div_edges)
    if ref.size < 2:
        raise ValueError("need at least 2 reference edges to know the period")
    half_period = 0.5 * np.median(np.diff(ref))

    # Find the nearest divider edge on either side
    after = np.searchsorted(div, ref)
    late = div[np.minimum(after, div.size - 1)] - ref
    early = div[np.maximum(after - 1, 0)] - ref
    error = np.where(np.abs(early) <= np.abs(late), early, late)

    # Keep pairs inside half a period
    paired = np.abs(error) < half_period
    if not np.any(paired):
        raise ValueError("no divider edge lies within half a reference period of any reference edge")
    return error[paired]


def band_overlap_pct(f_empty, f_full):
    """Worst overlap of adjacent coarse bands, in percent of the lower-code band's fine range.

    Returns (overlap, k) for the pair of codes k and k+1. A negative overlap is a gap.
    """
    empty = _samples("f_empty", f_empty)
    full = _samples("f_full", f_full)
    if empty.size != full.size:
        raise ValueError(f"f_empty has {empty.size} bands, f_full has {full.size}")
    if empty.size < 2:
        raise ValueError("need at least 2 bands")
    inverted = np.flatnonzero(full >= empty)
    if inverted.size:
        raise ValueError(f"code {inverted[0]}: full-bank frequency is not below the empty-bank one")

    overlap = (empty[1:] - full[:-1]) / (empty[:-1] - full[:-1]) * 100
    k = int(np.argmin(overlap))
    return float(overlap[k]), k


def average_power(t, i_supply, vdd, t_start, t_stop):
    """Mean power delivered by a supply over [t_start, t_stop], in watts.

    ngspice reports the current into the source's positive terminal, so a supply that
    delivers power shows a negative current. vdd is a scalar or one value per sample.
    """
    t, current = _waveform(t, i_supply)
    voltage = np.broadcast_to(_samples("vdd", np.atleast_1d(vdd)), t.shape)
    if not t_start < t_stop:
        raise ValueError(f"empty window {t_start} to {t_stop}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"window {t_start} to {t_stop} lies outside the data ({t[0]} to {t[-1]})")

    # Build the window with interpolated end points
    power = -voltage * current
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate([[t_start], t[inside], [t_stop]])
    values = np.concatenate([[np.interp(t_start, t, power)], power[inside],
                             [np.interp(t_stop, t, power)]])

    # Integrate by trapezoids
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return energy / (t_stop - t_start)


def worst(values, sense="max"):
    """(value, index) of the largest value for sense max, the smallest for min."""
    if sense not in SENSES:
        raise ValueError(f"sense must be one of {SENSES}, got {sense!r}")
    array = _samples("values", values)
    index = int(np.argmax(array) if sense == "max" else np.argmin(array))
    return float(array[index]), index


def locked(time_errors, lock_bits, window=32, bound_ps=10):
    """1 when the last window cycles have LOCK high and time errors within bound_ps of their mean.

    Time errors are in seconds, one a reference cycle. A lock bit above 0.5 is high.
    """
    if window < 1:
        raise ValueError(f"window must be at least 1 cycle, got {window}")
    errors = _samples("time errors", time_errors)
    bits = _samples("lock bits", lock_bits)
    if errors.size < window or bits.size < window:
        raise ValueError(f"need {window} cycles, got {errors.size} time errors and {bits.size} lock bits")

    recent = errors[-window:]
    spread = np.abs(recent - recent.mean())
    steady = np.all(spread <= bound_ps * 1e-12)
    return int(bool(np.all(bits[-window:] > 0.5)) and bool(steady))


def counts_between(marks, edges):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    marks = _increasing("marks", marks)
    edges = _increasing("edges", edges)
    if marks.size < 2:
        raise ValueError("need at least 2 marks for an interval")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def corrects(time_errors, codes, least_move=1):
    """1 when the fine code moved by at least least_move against the mean time error.

    A late divider (positive error) means a slow DCO, which a falling fine code speeds up.
    """
    errors = _samples("time errors", time_errors)
    codes = _samples("codes", codes)
    if codes.size < 2:
        raise ValueError("need at least 2 codes to see a move")
    moved = codes[-1] - codes[0]
    mean = errors.mean()
    if mean == 0:
        raise ValueError("a mean time error of exactly zero has no sign")
    return int(abs(moved) >= least_move and np.sign(moved) == -np.sign(mean))


def johnson_counts(states, bits=8):
    """State moves in each reference cycle from the latched states of a Johnson counter.

    Each state is the latched word, bit 0 first to fill. A cycle counts one full turn of
    2 x bits states plus the signed move of its position, as the logic reads it.
    """
    words = [int(word) for word in states]
    if len(words) < 2:
        raise ValueError("need at least 2 latched states for a count")
    turn = 2 * bits
    positions = []
    for index, word in enumerate(words):
        if not 0 <= word < 1 << bits:
            raise ValueError(f"state {index}: {word} is not a {bits}-bit word")
        ones = bin(word).count("1")
        if word >> (bits - 1) & 1:
            legal = (~word & ((1 << bits) - 1)) == (1 << (bits - ones)) - 1
            position = turn - ones
        else:
            legal = word == (1 << ones) - 1
            position = ones
        if not legal:
            raise ValueError(f"state {index}: {word:0{bits}b} is no Johnson state")
        positions.append(position)
    moves = (np.diff(positions) + turn // 2) % turn - turn // 2
    return turn + moves


def reversal_slopes(time_errors, late):
    """Change of the time error's slope at each reversal of the detector, with its cycle.

    late holds the detector's decision of each cycle, true for a late divider. Only a
    reversal with two equal decisions on each side counts, because the code changes within
    a cycle and a single decision blends into its neighbours. Each change is signed so that
    a loop that corrects gives a positive value: a late decision must bend the slope down.
    """
    errors = _samples("time errors", time_errors)
    decisions = np.asarray(late)
    if decisions.shape != errors.shape:
        raise ValueError(f"{errors.size} time errors but {decisions.size} decisions")
    if decisions.dtype != bool:
        raise ValueError("decisions must be booleans")
    values, cycles = [], []
    for n in range(2, errors.size - 2):
        if decisions[n - 2] == decisions[n - 1] != decisions[n] == decisions[n + 1]:
            bend = (errors[n + 2] - errors[n + 1]) - (errors[n] - errors[n - 1])
            values.append(-bend if decisions[n] else bend)
            cycles.append(n)
    return np.asarray(values), np.asarray(cycles, dtype=int)


def slopes_within(values, expected, tolerance=0.25, least=2):
    """1 when at least least slope changes exist and each lies within tolerance of expected."""
    if expected <= 0:
        raise ValueError(f"expected slope change must be positive, got {expected}")
    changes = np.asarray(values, dtype=float)
    if changes.ndim != 1 or not np.all(np.isfinite(changes)):
        raise ValueError("slope changes must be a finite 1-D array")
    if changes.size < least:
        return 0
    return int(bool(np.all(np.abs(changes - expected) <= tolerance * expected)))


def first_error(ref_edges, div_edges, start):
    """Time error of the first divider edge after start, against its nearest reference edge."""
    ref = _increasing("reference edges", ref_edges)
    div = _increasing("divider edges", div_edges)
    later = div[div > start]
    if later.size == 0:
        raise ValueError(f"no divider edge after {start}")
    edge = later[0]
    nearest = ref[np.argmin(np.abs(ref - edge))]
    if ref.size < 2 or abs(edge - nearest) >= 0.5 * np.median(np.diff(ref)):
        raise ValueError("the first divider edge has no reference edge within half a period")
    return float(edge - nearest)


def model_error_pct(measured, modelled, step):
    """Rms difference of two time-error records, cycle by cycle, over the step size, in percent."""
    ours = _samples("measured time errors", measured)
    theirs = _samples("modelled time errors", modelled)
    if ours.size != theirs.size:
        raise ValueError(f"{ours.size} measured cycles but {theirs.size} modelled")
    if ours.size < 2:
        raise ValueError("need at least 2 cycles to compare")
    if not np.isfinite(step) or step == 0:
        raise ValueError(f"step size must be finite and non-zero, got {step}")
    return float(np.sqrt(np.mean((ours - theirs) ** 2)) / abs(step) * 100)


class NotSettled(ValueError):
    """A signal still outside its band at the last sample; after is the time it had been given."""

    def __init__(self, message, after):
        super().__init__(message)
        self.after = after


def settling_time(t, v, start, final, tolerance):
    """Time after start from which v stays within tolerance (a fraction) of final.

    The entry into the band is interpolated between the last sample outside it and the next.
    """
    t, v = _waveform(t, v)
    if not np.isfinite(final) or final == 0:
        raise ValueError(f"final value must be finite and non-zero, got {final}")
    if not np.isfinite(tolerance) or not 0 < tolerance < 1:
        raise ValueError(f"tolerance must be a fraction between 0 and 1, got {tolerance}")
    if not np.isfinite(start) or not t[0] <= start < t[-1]:
        raise ValueError(f"start {start} lies outside the waveform's {t[0]} to {t[-1]}")

    # Last sample after start outside the band
    band = tolerance * abs(final)
    outside = np.flatnonzero((t >= start) & (np.abs(v - final) > band))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise NotSettled(f"still {abs(v[-1] - final) / abs(final):.1%} from the final value "
                         f"{t[-1] - start:.3g} s after start", t[-1] - start)

    # Interpolate onto the band edge on that sample's side
    edge = final + np.sign(v[last] - final) * band
    entry = t[last] + (edge - v[last]) * (t[last + 1] - t[last]) / (v[last + 1] - v[last])
    return float(max(entry, start) - start)


def pulse_width(t, v, level, start):
    """Width at level of the first high pulse that rises after start."""
    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= start]
    if rises.size == 0:
        raise ValueError(f"no rise through {level} after {start}")
    falls = crossings(t, v, level, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise ValueError(f"the pulse rising at {rises[0]} never falls through {level}")
    return float(falls[0] - rises[0])
