"""Block fits for the loop model"""

import math
import re

import numpy as np

from pll import measure


class FitError(ValueError):
    """A block run that cannot give its fitted value."""


# Netlist ports

def subckt_ports(text, name):
    """Port names of a subcircuit, with continuation lines joined."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port for port in ports if "=" not in port]
    raise FitError(f"no subcircuit {name} in the netlist")


def bus_width(ports, prefix):
    """Width of a bus PREFIX0..PREFIXn among the ports, which must run without a gap."""
    indices = sorted(int(match.group(1)) for port in ports
                     if (match := re.fullmatch(rf"{prefix}(\d+)", port, re.IGNORECASE)))
    if not indices:
        raise FitError(f"no {prefix} bus among the ports")
    if indices != list(range(len(indices))):
        raise FitError(f"{prefix} bus has gaps: {indices}")
    return len(indices)


# DCO frequency

def envelope(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise FitError(f"no samples between {start} and {stop}")
    return float(np.max(np.abs(v[inside])))


def oscillation(t, v, start, stop, least_cycles=20, least_amplitude=0.05, settle=0.05):
    """Frequency and amplitude of a settled oscillation between start and stop.

    A window whose envelope still grows or dies by more than settle, or stays below
    least_amplitude, is no oscillation and fails.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    middle = (start + stop) / 2
    early, late = envelope(t, v, start, middle), envelope(t, v, middle, stop)
    if late < least_amplitude or abs(late / early - 1) > settle:
        raise FitError(f"no settled oscillation: envelope {early:.3f} V then {late:.3f} V")
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < least_cycles + 1:
        raise FitError(f"{edges.size} rising crossings in the window, need {least_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0]), late


# Tuning law

def secant_code(points, target, top):
    """Next coarse code from the two measured (code, Hz) points nearest the target in 1/f^2."""
    if len(points) < 2:
        raise FitError("a secant needs two measured codes")
    (c0, f0), (c1, f1) = sorted(points, key=lambda point: abs(point[1] ** -2 - target ** -2))[:2]
    if c0 == c1 or f0 == f1:
        raise FitError(f"codes {c0} and {c1} give no slope")
    slope = (f1 ** -2 - f0 ** -2) / (c1 - c0)
    if slope <= 0:
        raise FitError(f"1/f^2 falls from code {min(c0, c1)} to {max(c0, c1)}: the coarse bank "
                       f"does not lower the frequency")
    return int(np.clip(round(c0 + (target ** -2 - f0 ** -2) / slope), 0, top)), slope


def tuning_law(coarse, empty, full, units, slope):
    """Law 1/f^2 = a + b coarse + d fine through the fine ends measured at one coarse code."""
    if not (empty > 0 and full > 0 and units > 0):
        raise FitError("fine ends and unit count must be positive")
    d = (full ** -2 - empty ** -2) / units
    if d <= 0:
        raise FitError(f"the full fine bank ({full / 1e9:.5f} GHz) is not below the empty one "
                       f"({empty / 1e9:.5f} GHz)")
    if slope <= 0:
        raise FitError("the coarse slope of 1/f^2 must be positive")
    return {"a": empty ** -2 - slope * coarse, "b": slope, "d": d}


def lock_level(law, coarse, target):
    """Fine level that reaches the target at a coarse code."""
    return (target ** -2 - law["a"] - law["b"] * coarse) / law["d"]


def drift_offsets(reference, measured):
    """Temperatures and offsets of the frequency from its value at the fit's temperature.

    reference is (temperature, Hz) of the fit and measured a dict of temperature to Hz.
    """
    points = dict(measured)
    temperature, frequency = reference
    if temperature in points and points[temperature] != frequency:
        raise FitError(f"two frequencies at {temperature} C")
    points[temperature] = frequency
    if len(points) < 2:
        raise FitError("a drift needs a second temperature")
    temperatures = sorted(points)
    return temperatures, [points[t] - frequency for t in temperatures]


# Detector

def flip_point(skews, early):
    """Skew where the decisions turn from early to late, midway between the last two.

    The sweep must start early and end late with one turn. A second turn, from simulator
    timing noise near the flip, is allowed only between neighbours.
    """
    skews, early = np.asarray(skews, float), np.asarray(early, bool)
    if skews.ndim != 1 or skews.size != early.size or skews.size < 2:
        raise FitError("flip_point needs equal 1-D arrays of at least 2 decisions")
    order = np.argsort(skews)
    skews, early = skews[order], early[order]
    if not early[0] or early[-1]:
        raise FitError("the sweep does not span the flip: it must start early and end late")
    turns = np.flatnonzero(early[:-1] != early[1:])
    if turns.size > 1 and turns[-1] - turns[0] > 2:
        raise FitError(f"decisions turn {turns.size} times across the sweep")
    first, last = turns[0], turns[-1] + 1
    return float((skews[first] + skews[last]) / 2), float(skews[last] - skews[first])


def edge_slew(t, v, level, edge="rise", window=None):
    """Median slope in V/s of the waveform at its crossings of level."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    times = measure.crossings(t, v, level, edge)
    if window is not None:
        times = times[(times >= window[0]) & (times <= window[1])]
    if times.size == 0:
        raise FitError("no edge to take a slew from")
    index = np.clip(np.searchsorted(t, times), 1, t.size - 1)
    slopes = np.abs((v[index] - v[index - 1]) / (t[index] - t[index - 1]))
    return float(np.median(slopes))


def detector_noise(densities, slews, aperture):
    """Rms time noise of inputs with white densities (V^2/Hz) and edge slews (V/s).

    Each input's noise is taken over the aperture as a boxcar of that length, whose noise
    bandwidth is 1 / (2 aperture).
    """
    if len(densities) != len(slews) or not densities:
        raise FitError("one slew is needed for each noise density")
    if not aperture > 0:
        raise FitError(f"aperture must be positive, got {aperture}")
    variance = 0.0
    for density, slew in zip(densities, slews):
        if not density >= 0 or not slew > 0 or not math.isfinite(density * slew):
            raise FitError(f"bad density {density} or slew {slew}")
        variance += density / (2 * aperture) / slew ** 2
    return math.sqrt(variance)


def plateau(frequency, density, low, high):
    """Lowest point of an input-referred density (V/sqrt(Hz)) between low and high, squared."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    inside = (frequency >= low) & (frequency <= high) & np.isfinite(density)
    if not np.any(inside):
        raise FitError(f"no noise points between {low:.3g} and {high:.3g} Hz")
    level = float(np.min(density[inside]))
    if not level > 0:
        raise FitError("noise density is not positive")
    return level ** 2


# Latency

def latency_cycles(codes, reversals, least_jump):
    """Reference cycles from each reversal of the detector's sign to the code's jump.

    codes holds the fine code applied during each reference cycle and reversals maps the
    cycle of each reversal to its new sign (+1 early, -1 late). An early sign must raise
    the code. Every reversal must give the same latency.
    """
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or not np.all(np.isfinite(codes)):
        raise FitError("codes must be a finite 1-D array")
    if not reversals:
        raise FitError("no reversal to time")
    found = []
    for cycle, sign in sorted(reversals.items()):
        if sign not in (1, -1):
            raise FitError(f"reversal sign must be +1 or -1, got {sign}")
        jumps = np.diff(codes[cycle:]) if cycle < codes.size else np.array([])
        wrong = np.flatnonzero(-sign * jumps >= least_jump)
        right = np.flatnonzero(sign * jumps >= least_jump)
        if wrong.size and (not right.size or wrong[0] < right[0]):
            raise FitError(f"the code jumped against the sign after cycle {cycle}: "
                           f"the loop's correction is reversed")
        if not right.size:
            raise FitError(f"no code jump of {least_jump} LSB after the reversal at cycle {cycle}")
        found.append(int(right[0]) + 1)
    if len(set(found)) != 1:
        raise FitError(f"reversals give different latencies: {found}")
    return found[0]


# Waveforms

def distinct_times(t, columns):
    """Drop samples whose printed time repeats the one before, keeping the last of each run.

    ngspice can take steps shorter than the time column's printed precision at an event, and
    a waveform must have strictly increasing time for its crossings.
    """
    t = np.asarray(t, float)
    if t.ndim != 1 or any(np.asarray(column).shape != t.shape for column in columns):
        raise FitError("time and every column must be equal 1-D arrays")
    if np.any(np.diff(t) < 0):
        raise FitError("time runs backwards")
    keep = np.append(np.diff(t) > 0, True)
    return t[keep], [np.asarray(column, float)[keep] for column in columns]
