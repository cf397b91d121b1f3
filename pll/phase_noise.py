"""DCO phase noise from impulse sensitivity and device noise"""

import re
import resource
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from pll import spice

BOLTZMANN = 1.380649e-23


class PhaseNoiseError(ValueError):
    pass


def _array(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise PhaseNoiseError(f"{name}: expected a non-empty 1-D array, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise PhaseNoiseError(f"{name}: contains NaN or infinity")
    return array


def _waveform(t, v, name="signal"):
    t = _array("time", t)
    v = _array(name, v)
    if t.size != v.size:
        raise PhaseNoiseError(f"time has {t.size} samples, {name} has {v.size}")
    if t.size < 8:
        raise PhaseNoiseError(f"{name}: {t.size} samples, need at least 8")
    if np.any(np.diff(t) <= 0):
        raise PhaseNoiseError("time is not strictly increasing")
    return t, v


# Waveform measurements

def zero_crossings(t, v):
    """Times of every zero crossing and the sign of its slope, refined on a cubic through four samples."""
    t, v = _waveform(t, v)
    high = v >= 0
    index = np.flatnonzero(high[:-1] != high[1:])
    index = index[(index >= 1) & (index <= t.size - 3)]
    times = np.empty(index.size)
    for n, k in enumerate(index):
        origin = t[k]
        window = slice(k - 1, k + 3)
        cubic = np.polyfit(t[window] - origin, v[window], 3)
        slope = np.polyder(cubic)

        # Start from the linear estimate and polish with Newton steps
        x = (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1])
        for _ in range(4):
            x -= np.polyval(cubic, x) / np.polyval(slope, x)
        if not t[k] - origin <= x <= t[k + 1] - origin:
            x = (t[k + 1] - t[k]) * v[k] / (v[k] - v[k + 1])
        times[n] = origin + x
    return times, np.where(high[index + 1], 1, -1)


def rising_phase(rising, times, period=None):
    """Phase in cycles of each time after the rising crossing before it.

    Without a period, the cycle is the interval between the rising crossings around
    the time. With one, only the crossing before is used, which suits a kicked run,
    where the crossing after a kick has moved by the kick's own shift.
    """
    rising = _array("rising crossings", rising)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    k = np.searchsorted(rising, times) - 1
    if np.any(k < 0) or np.any(k >= rising.size - 1):
        raise PhaseNoiseError("a time lies outside the span of the rising crossings")
    span = rising[k + 1] - rising[k] if period is None else period
    return (times - rising[k]) / span


def fundamental_amplitude(t, v, centres, period):
    """Amplitude of the fundamental in one period around each centre (least squares, three harmonics)."""
    t, v = _waveform(t, v)
    omega = 2 * np.pi / period
    out = np.full(len(centres), np.nan)
    for n, centre in enumerate(centres):
        inside = (t >= centre - period / 2) & (t <= centre + period / 2)
        if centre - period / 2 < t[0] or centre + period / 2 > t[-1] or np.count_nonzero(inside) < 12:
            continue
        x = omega * (t[inside] - centre)
        basis = [np.ones_like(x)] + [f(h * x) for h in (1, 2, 3) for f in (np.cos, np.sin)]
        c = np.linalg.lstsq(np.column_stack(basis), v[inside], rcond=None)[0]
        out[n] = np.hypot(c[1], c[2])
    return out


# Impulse sensitivity

def nearest_crossings(edges, targets):
    """Index into edges (at least two, increasing) of the crossing nearest each target time."""
    k = np.clip(np.searchsorted(edges, targets), 1, edges.size - 1)
    return np.where(np.abs(edges[k - 1] - targets) < np.abs(edges[k] - targets), k - 1, k)


def matched_phase(edges, sense, ref_edges, ref_sense, period, what):
    """Each reference crossing's match among edges, and its phase against the reference, in rad.

    A match more than an eighth of a period away, or of the other sense, fails, naming what
    moved it.
    """
    pick = nearest_crossings(edges, ref_edges)
    lag = edges[pick] - ref_edges
    if np.any(np.abs(lag) > period / 8) or np.any(sense[pick] != ref_sense):
        raise PhaseNoiseError(f"{what} moved a crossing by more than an eighth of a period")
    return pick, -2 * np.pi / period * lag


def kick_phase_shifts(t, reference, kicked, kick_times, period, start, stop, t_kicked=None):
    """Lasting phase shift of each kick, from a kicked run against the same run without kicks.

    The kicked run has its own time grid where given (t_kicked), else the reference's. The
    phase is read at every zero crossing of the differential output. A kick also moves the amplitude, which drifts back over a few
    envelope times and pulls the phase as it goes. That pull is taken as linear in the
    amplitude error and its rate, with two coefficients fitted over all kicks, so the
    phase less the pull is constant between kicks and each kick's lasting shift is the
    step of that constant.
    """
    t, reference = _waveform(t, reference, "reference")
    t_kicked, kicked = _waveform(t if t_kicked is None else t_kicked, kicked, "kicked run")
    kick_times = _array("kick times", kick_times)
    if np.any(np.diff(kick_times) <= 0):
        raise PhaseNoiseError("kick times are not strictly increasing")
    if not (start < kick_times[0] and kick_times[-1] < stop):
        raise PhaseNoiseError("kicks must lie between start and stop")
    if not period > 0:
        raise PhaseNoiseError(f"period must be positive, got {period}")

    # Match crossings of both runs
    ref_edges, ref_sense = zero_crossings(t, reference)
    kick_edges, kick_sense = zero_crossings(t_kicked, kicked)
    ref_keep = (ref_edges > start) & (ref_edges < stop)
    kick_keep = (kick_edges > start - period / 4) & (kick_edges < stop + period / 4)
    ref_edges, ref_sense = ref_edges[ref_keep], ref_sense[ref_keep]
    kick_edges, kick_sense = kick_edges[kick_keep], kick_sense[kick_keep]
    if kick_edges.size < 2:
        raise PhaseNoiseError("the kicked run has no crossings in the kick span")
    pick, phase = matched_phase(kick_edges, kick_sense, ref_edges, ref_sense, period, "a kick")

    # Amplitude error against the reference
    amplitude = (fundamental_amplitude(t_kicked, kicked, kick_edges[pick], period)
                 - fundamental_amplitude(t, reference, ref_edges, period))

    # Keep crossings whose amplitude window is clear of every kick
    count = kick_times.size
    window = np.searchsorted(kick_times, ref_edges)
    before = np.where(window > 0, kick_times[np.maximum(window - 1, 0)], start)
    after = np.where(window < count, kick_times[np.minimum(window, count - 1)], stop)
    usable = ((ref_edges - period / 2 > before + period / 4)
              & (ref_edges + period / 2 < after - period / 20)
              & np.isfinite(amplitude))
    rate = np.zeros_like(amplitude)
    for w in range(count + 1):
        members = np.flatnonzero(usable & (window == w))
        if members.size < 3:
            raise PhaseNoiseError(f"{members.size} usable crossings after kick {w}, need 3; "
                                  "space the kicks further apart")
        rate[members] = np.gradient(amplitude[members], ref_edges[members])

    # Fit the pull coefficients to the drift inside each window. A small ridge term
    # keeps them at zero where the amplitude does not move within a window, as in a
    # lossless tank, where the window means alone cannot tell pull from shift.
    rows = np.flatnonzero(usable)
    pulls = np.column_stack([amplitude[rows], rate[rows]])
    scale = np.sqrt(np.mean(pulls ** 2, axis=0))
    pulls = pulls / np.where(scale > 0, scale, 1)
    members = window[rows]

    def within(values):
        means = np.zeros((count + 1,) + values.shape[1:])
        np.add.at(means, members, values)
        means /= np.bincount(members, minlength=count + 1).reshape((-1,) + (1,) * (values.ndim - 1))
        return values - means[members]

    x, y = within(pulls), within(phase[rows])
    gain = np.linalg.solve(x.T @ x + 1e-3 * rows.size * np.eye(2), x.T @ y)
    settled = phase[rows] - pulls @ gain
    levels = np.bincount(members, weights=settled, minlength=count + 1) / np.bincount(members, minlength=count + 1)
    residual = settled - levels[members]
    return np.diff(levels), float(np.sqrt(np.mean(residual ** 2)))


@dataclass(frozen=True)
class Isf:
    """Impulse sensitivity in rad/C as a Fourier series in the phase (cycles).

    coefficients holds dc, then cos and sin of each harmonic in turn.
    """
    coefficients: tuple

    def __post_init__(self):
        c = np.asarray(self.coefficients, dtype=float)
        if c.ndim != 1 or c.size % 2 != 1 or not np.all(np.isfinite(c)):
            raise PhaseNoiseError("an ISF needs a dc term and cos, sin pairs, all finite")

    @property
    def harmonics(self):
        return (len(self.coefficients) - 1) // 2

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        c = np.asarray(self.coefficients)
        return float(np.sqrt(c[0] ** 2 + 0.5 * np.sum(c[1:] ** 2)))

    def __call__(self, phase):
        phase = np.asarray(phase, dtype=float)
        c = self.coefficients
        value = np.full(phase.shape, c[0])
        for h in range(1, self.harmonics + 1):
            value = value + c[2 * h - 1] * np.cos(2 * np.pi * h * phase) + c[2 * h] * np.sin(2 * np.pi * h * phase)
        return value

    def shifted(self, cycles):
        """The ISF of the mirror node, which sees the same waveform cycles later."""
        c = list(self.coefficients)
        out = [c[0]]
        for h in range(1, self.harmonics + 1):
            a, b = c[2 * h - 1], c[2 * h]
            angle = 2 * np.pi * h * cycles
            out += [a * np.cos(angle) + b * np.sin(angle), b * np.cos(angle) - a * np.sin(angle)]
        return Isf(tuple(out))

    def with_dc(self, value):
        return Isf((float(value),) + tuple(self.coefficients[1:]))


def fit_isf(phases, values, harmonics):
    """Least-squares Fourier series through ISF samples at the given phases."""
    phases = _array("phases", phases)
    values = _array("ISF values", values)
    if phases.size != values.size:
        raise PhaseNoiseError(f"{phases.size} phases for {values.size} ISF values")
    if harmonics < 1 or phases.size < 2 * harmonics + 3:
        raise PhaseNoiseError(f"{phases.size} kicks cannot fit {harmonics} harmonics with a check")
    basis = [np.ones_like(phases)]
    for h in range(1, harmonics + 1):
        basis += [np.cos(2 * np.pi * h * phases), np.sin(2 * np.pi * h * phases)]
    matrix = np.column_stack(basis)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise PhaseNoiseError("the kick phases do not cover the cycle")
    return Isf(tuple(np.linalg.lstsq(matrix, values, rcond=None)[0]))


# Conversion of device noise into phase noise

@dataclass
class PairNoise:
    """Noise currents of one source into a port and its mirror port.

    Each field is a (port, mirror, rho) triple of arrays indexed [phase, frequency].
    The port and mirror arrays are current densities in A/sqrt(Hz), and rho is the
    correlation of the two currents (1 for the same sign, -1 for opposite signs).
    white and flicker hold the two parts at each baseband offset, and harmonic the
    whole current at each harmonic of the carrier.
    """
    white: tuple
    flicker: tuple
    harmonic: tuple

    def __post_init__(self):
        for name in ("white", "flicker", "harmonic"):
            parts = getattr(self, name)
            if len(parts) != 3:
                raise PhaseNoiseError(f"{name}: expected (port, mirror, rho) arrays")
            shapes = {np.shape(p) for p in parts}
            if len(shapes) != 1 or len(next(iter(shapes))) != 2:
                raise PhaseNoiseError(f"{name}: port, mirror and rho must be 2-D of one shape")
            for part in parts:
                if not np.all(np.isfinite(part)):
                    raise PhaseNoiseError(f"{name}: contains NaN or infinity")
            if np.any(np.asarray(parts[0]) < 0) or np.any(np.asarray(parts[1]) < 0):
                raise PhaseNoiseError(f"{name}: noise amplitudes must not be negative")
            if np.any(np.abs(parts[2]) > 1 + 1e-9):
                raise PhaseNoiseError(f"{name}: correlation outside -1..1")


def _split(port, mirror, rho, h_port, h_mirror):
    """The effective sensitivity of a two-port source: the part coherent with the port and the rest."""
    rho = np.clip(rho, -1, 1)
    coherent = port * h_port[:, None] + rho * mirror * h_mirror[:, None]
    independent = np.sqrt(1 - rho ** 2) * mirror * h_mirror[:, None]
    return coherent, independent


def pair_rates(theta, isf, noise, low_isf=None):
    """Phase-drift density (rad^2/s^2/Hz) of one source through one port pair.

    theta are the phases (cycles) of the noise samples, evenly spread over one cycle.
    isf is the port's ISF, and the mirror port's is the same half a cycle later.
    low_isf, when given, serves the baseband instead, for a port whose slow response
    was measured apart. Returns the baseband term at each offset and the sum of the
    harmonic terms.
    """
    theta = _array("noise phases", theta)
    steps = np.diff(np.sort(np.mod(theta, 1)))
    if theta.size < 4 or np.ptp(np.append(steps, 1 - np.ptp(np.mod(theta, 1)))) > 1e-6:
        raise PhaseNoiseError("the noise phases must be at least 4 and evenly spread over one cycle")
    low_isf = low_isf or isf
    mirror = isf.shifted(0.5)
    low_mirror = low_isf.shifted(0.5)

    # Baseband, white and flicker apart
    baseband = 0.0
    for parts in (noise.white, noise.flicker):
        if np.shape(parts[0])[0] != theta.size:
            raise PhaseNoiseError(f"noise has {np.shape(parts[0])[0]} phases, expected {theta.size}")
        coherent, independent = _split(*map(np.asarray, parts), low_isf(theta), low_mirror(theta))
        baseband = baseband + np.mean(coherent, axis=0) ** 2 + np.mean(independent, axis=0) ** 2

    # Each harmonic of the carrier folds down through the matching ISF coefficient
    port, mirror_noise, rho = map(np.asarray, noise.harmonic)
    if port.shape[0] != theta.size:
        raise PhaseNoiseError(f"harmonic noise has {port.shape[0]} phases, expected {theta.size}")
    coherent, independent = _split(port, mirror_noise, rho, isf(theta), mirror(theta))
    harmonic = 0.0
    for h in range(1, port.shape[1] + 1):
        turn = np.exp(-2j * np.pi * h * theta)[:, None]
        harmonic += 2 * (abs(np.mean(coherent[:, h - 1:h] * turn)) ** 2
                         + abs(np.mean(independent[:, h - 1:h] * turn)) ** 2)
    return baseband, harmonic


def density_dbc(rate, offset):
    """L(f) in dBc/Hz from a phase-drift density at the offset."""
    rate = np.asarray(rate, dtype=float)
    offset = np.asarray(offset, dtype=float)
    if np.any(offset <= 0):
        raise PhaseNoiseError("offsets must be positive")
    return 10 * np.log10(rate / (2 * (2 * np.pi * offset) ** 2))


def leeson_dbc(offset, frequency, temperature, resistance, capacitance, amplitude):
    """Leeson's L(f) of an LC tank whose only noise is its parallel resistance, with F = 1."""
    power = amplitude ** 2 / (2 * resistance)
    q = 2 * np.pi * frequency * resistance * capacitance
    return 10 * np.log10(2 * BOLTZMANN * temperature / power * (frequency / (2 * q * offset)) ** 2)


@dataclass
class PhaseNoise:
    """L(f) of the DCO by source, from the measured rates at the offsets."""
    offsets: np.ndarray
    baseband: dict
    harmonic: dict
    groups: dict
    details: dict = field(default_factory=dict)

    def __post_init__(self):
        self.offsets = _array("offsets", self.offsets)
        if np.any(np.diff(self.offsets) <= 0) or self.offsets[0] <= 0:
            raise PhaseNoiseError("offsets must be positive and increasing")
        if set(self.baseband) != set(self.harmonic) or set(self.baseband) != set(self.groups):
            raise PhaseNoiseError("every source needs a baseband rate, a harmonic rate and a group")
        for name, values in self.baseband.items():
            if np.shape(values) != self.offsets.shape:
                raise PhaseNoiseError(f"{name}: baseband rate does not match the offsets")

    def _rate(self, names, offset):
        offset = np.atleast_1d(np.asarray(offset, dtype=float))
        if np.any(offset <= 0):
            raise PhaseNoiseError("offsets must be positive")
        log_f = np.log(self.offsets)
        total = np.zeros(offset.shape)
        for name in names:
            base = np.maximum(np.asarray(self.baseband[name], dtype=float), 1e-300)
            log_b = np.log(base)

            # Hold the top offset's level above it, and carry the first slope below
            slope = (log_b[1] - log_b[0]) / (log_f[1] - log_f[0]) if base.size > 1 else 0.0
            x = np.log(offset)
            inner = np.interp(np.minimum(x, log_f[-1]), log_f, log_b)
            below = log_b[0] + slope * (x - log_f[0])
            total += np.exp(np.where(x < log_f[0], below, inner)) + self.harmonic[name]
        return total

    def density(self, offset, group=None):
        """L(f) in dBc/Hz, of the whole DCO or of one group."""
        names = [n for n in self.groups if group is None or self.groups[n] == group]
        if not names:
            raise PhaseNoiseError(f"no source in group {group!r}")
        return density_dbc(self._rate(names, offset), offset)

    def harmonic_density(self, offset):
        """L(f) in dBc/Hz from noise near the carrier and its harmonics alone, the 1/f^2 part."""
        offset = np.atleast_1d(np.asarray(offset, dtype=float))
        return density_dbc(np.full(offset.shape, sum(self.harmonic.values())), offset)

    def shares(self, offset):
        """Each group's share of L at one offset, in percent."""
        total = self._rate(list(self.groups), offset)[0]
        out = {}
        for group in sorted(set(self.groups.values())):
            names = [n for n in self.groups if self.groups[n] == group]
            out[group] = 100 * self._rate(names, offset)[0] / total
        return out


# Raw files and noise vectors

def read_raw(path):
    """Names and real values [point, variable] of an ngspice binary rawfile."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise spice.SimulationError(f"{path}: no rawfile written")
    blob = path.read_bytes()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise spice.SimulationError(f"{path}: not a binary rawfile")
    head = blob[:mark].decode(errors="replace").splitlines()
    try:
        variables = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
        first = head.index("Variables:") + 1
        flags = next(l for l in head if l.startswith("Flags:")).split(":")[1].strip()
    except (StopIteration, ValueError):
        raise spice.SimulationError(f"{path}: rawfile header incomplete")
    if "complex" in flags:
        raise spice.SimulationError(f"{path}: complex data, expected real")
    names = [head[first + k].split("\t")[2] for k in range(variables)]
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) < 8 * variables * points:
        raise spice.SimulationError(f"{path}: {len(body)} bytes of data, expected {8 * variables * points}")
    data = np.frombuffer(body, dtype="<f8", count=variables * points).reshape(points, variables)
    return names, data


def device_noise(names, data):
    """Squared total and flicker noise of each device from a noise summary, by frequency.

    ngspice names a device's total onoise_DEVICE and its parts onoise_DEVICE_PART,
    where a device name may itself hold underscores, so a part is told from a device
    by its name beginning with another listed name and an underscore. Parts whose name
    mentions flicker or 1/f are the flicker noise.
    """
    listed = {name[len("onoise_"):] for name in names
              if name.startswith("onoise_") and name != "onoise_spectrum"}
    owner = {}
    for name in listed:
        cuts = [m.start() for m in re.finditer("_", name)]
        parent = next((name[:c] for c in cuts if name[:c] in listed), None)
        owner[name] = parent
    total, flicker = {}, {}
    for k, name in enumerate(names):
        key = name[len("onoise_"):] if name.startswith("onoise_") else None
        if key not in owner:
            continue
        power = data[:, k] ** 2
        parent = owner[key]
        if parent is None:
            total[key] = total.get(key, 0) + power
        elif "flicker" in key[len(parent):] or "1/f" in key[len(parent):]:
            flicker[parent] = flicker.get(parent, 0) + power
    if not total:
        raise spice.SimulationError("the noise summary lists no device")
    return {name: (total[name], flicker.get(name, np.zeros_like(total[name]))) for name in total}


# DCO testbench

TIME_STEP = 5e-12
TARGET = 4.0e9
DEFAULT_BIAS = 10
START_KICK = "ISTART gn gp PULSE(0 15m 50p 20p 20p 30p)"
TUNE_SETTLE = 3.0e-9
TUNE_WINDOW = 3.0e-9

# kicks, the check kick and the common-mode step
KICKS_PER_PORT = 20
SPACING_PERIODS = 4
FIRST_KICK = 3.5e-9
KICK_WIDTH = 5e-12
KICK_CHARGE = {"gp": 20e-15, "sp": 40e-15}
ISF_HARMONICS = 6
LINEARITY_LIMIT_PCT = 10.0
MIRROR_LIMIT_PCT = 5.0
CM_CURRENT = 50e-6
CM_START = 5e-9
CM_EARLY = (1e-9, 6e-9)
CM_WINDOW = (60e-9, 95e-9)
CM_SETTLE_PCT = 5.0
RUN_MARGIN = 1e-9

# device noise sampled over one cycle
NOISE_PHASES = 12
OFFSETS = (1e4, 1e5, 1e6, 1e7, 1e8)
CARRIER_HARMONICS = 3
PORT_PAIRS = (("gp", "gn"), ("sp", "sn"))

# Bias from bias_gen and the taps' next stages, from the shared level
NEXT_STAGES = "XSTAGES vdd 0 sp sn i_dco fast dco_stages"

# The bank clock, where the DCO has one, comes from a kit inverter, with three edges
# in the first 3 ns and low afterwards, so the retiming flops hold the code.
CLOCK = """
VCKIN ckin 0 PULSE({vdd} 0 0.3n 50p 50p 0.45n 1n 3)
XCKBUF clk ckin vdd 0 sg13g2_inv_1
CW_CLK clk 0 6f
"""

FIXED_PINS = {"VDD": "vdd", "VSS": "0", "GP": "gp", "GN": "gn", "SP": "sp", "SN": "sn",
              "IBIAS": "i_dco", "FAST": "fast", "CLK": "clk"}


def _noop(text):
    pass


@dataclass(frozen=True)
class Dco:
    """The dco subcircuit's pins, read from its netlist."""
    pins: tuple

    @classmethod
    def from_text(cls, text):
        lines = text.splitlines()
        start = next((k for k, line in enumerate(lines)
                      if re.match(r"\s*\.subckt\s+dco\s", line, re.IGNORECASE)), None)
        if start is None:
            raise PhaseNoiseError("no .subckt dco in the DCO netlist")
        words = lines[start].split()[2:]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            words += line[1:].split()
        pins = tuple(word.upper() for word in words if "=" not in word)
        for pin in pins:
            if pin not in FIXED_PINS and not re.fullmatch(r"[BCF]\d+", pin):
                raise PhaseNoiseError(f"dco pin {pin} has no known role")
        for pin in ("VDD", "VSS", "GP", "GN", "SP", "SN", "IBIAS"):
            if pin not in pins:
                raise PhaseNoiseError(f"dco has no {pin} pin")
        return cls(pins)

    def _bits(self, letter):
        bits = sorted(int(p[1:]) for p in self.pins if re.fullmatch(rf"{letter}\d+", p))
        if bits != list(range(len(bits))) or not bits:
            raise PhaseNoiseError(f"dco {letter} pins are not numbered 0 upward")
        return len(bits)

    @property
    def coarse_top(self):
        return 2 ** self._bits("C") - 1

    @property
    def fine_units(self):
        return self._bits("F")

    @property
    def bias_top(self):
        return 2 ** self._bits("B") - 1

    @property
    def clocked(self):
        return "CLK" in self.pins

    def instance(self, coarse, fine, bias):
        if not (0 <= coarse <= self.coarse_top and 0 <= fine <= self.fine_units and 0 <= bias <= self.bias_top):
            raise PhaseNoiseError(f"codes out of range: coarse {coarse}, fine {fine}, bias {bias}")
        nodes = []
        for pin in self.pins:
            if pin in FIXED_PINS:
                nodes.append(FIXED_PINS[pin])
                continue
            k = int(pin[1:])
            on = {"B": (bias >> k) & 1, "C": (coarse >> k) & 1, "F": k < fine}[pin[0]]
            nodes.append("vdd" if on else "0")
        return "XDUT " + " ".join(nodes) + " dco"


def bench_deck(workdir, dco, coarse, fine, bias, title, extra=""):
    """The DCO at its codes with bias_gen, the taps' next stages and its supply."""
    lines = [f"* {title}",
             spice.preamble(workdir, levels=["dco", "dco_stages"], stdcells=dco.clocked),
             f"VDD vdd 0 {spice.corner_vdd()}",
             NEXT_STAGES]
    if dco.clocked:
        lines.append(CLOCK.format(vdd=spice.corner_vdd()))
    lines += [dco.instance(coarse, fine, bias), extra]
    return "\n".join(lines)


def lock_code(codes, frequencies, target, top):
    """Coarse code whose frequency is nearest the target, with 1/f^2 linear in the code."""
    (c0, c1), (f0, f1) = codes, frequencies
    if c0 == c1 or f0 == f1 or min(f0, f1) <= 0 or not np.isfinite(f0 + f1):
        raise PhaseNoiseError(f"cannot interpolate codes {codes} at {frequencies}")
    u0, u1 = f0 ** -2, f1 ** -2
    code = c0 + (target ** -2 - u0) * (c1 - c0) / (u1 - u0)
    chosen = int(np.clip(round(code), 0, top))
    estimate = (u0 + (chosen - c0) * (u1 - u0) / (c1 - c0)) ** -0.5
    return chosen, estimate


def _tune_run(workdir, dco, coarse, fine, inventory, time_step):
    name = f"tune_c{coarse}"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    data = Path(workdir) / f"{name}.txt"
    # The inventory run keeps every vector, so that its operating point lists every node
    control = ["op", "display", "listing expand"] if inventory else []
    deck = "\n".join([
        bench_deck(workdir, dco, coarse, fine, DEFAULT_BIAS, f"DCO tuning at coarse {coarse}", START_KICK),
        ".option method=trap klu",
        "" if inventory else ".save v(gp) v(gn)",
        ".control", *control,
        f"tran {time_step} {TUNE_SETTLE + TUNE_WINDOW} 0 {time_step}",
        f"wrdata {data.name} v(gp) v(gn)",
        ".endc", ".end", ""])
    if data.exists():
        data.unlink()
    log = spice.run(deck, workdir, name)
    t, (gp, gn) = spice.read_wrdata(data, 2)
    rising = zero_crossings(t, gp - gn)
    edges = rising[0][(rising[1] > 0) & (rising[0] > TUNE_SETTLE)]
    if edges.size < 8:
        raise spice.SimulationError(f"{name}: {edges.size} rising crossings after the settling time, "
                                    "the DCO does not oscillate")
    return (edges.size - 1) / (edges[-1] - edges[0]), log


def inventory(log):
    """Node names and element terminals from an op display and an expanded listing."""
    # ngspice's warning about long listing lines lands on stderr, which the log interleaves
    # mid-line, so it is cut out before the lines are parsed.
    log = re.sub(r"Warning: output of command '\w+' will be truncated\n", "", log)
    nodes = []
    for match in re.finditer(r"^\s+(\S+)\s*:\s*voltage, real", log, re.MULTILINE):
        name = match.group(1)
        if "#" not in name and name not in nodes:
            nodes.append(name)
    elements = {}
    for match in re.finditer(r"^\s*\d+\s*:\s*([a-z]\.\S+)\s+(.*)$", log, re.MULTILINE):
        name, rest = match.group(1), match.group(2).split()
        terminals = []
        for word in rest:
            if ":" in word or "=" in word:
                break
            terminals.append(word)
        if name[0] in "lrc":
            terminals = terminals[:2]
        elif name[0] == "n":
            terminals = terminals[:4]
        elements[name] = terminals
    if not nodes or not elements:
        raise spice.SimulationError("the inventory run printed no nodes or no elements")
    return nodes, elements


def schedule(period):
    """Kick times, ports and charges, the check kick's index and the end of the kicks."""
    kicks = []
    t = FIRST_KICK
    check = None
    for port in ("gp", "sp"):
        for k in range(KICKS_PER_PORT):
            kicks.append((port, t, KICK_CHARGE[port]))
            t += (SPACING_PERIODS + 1 / KICKS_PER_PORT) * period
        if check is None:
            # Repeat the last gate kick at twice the charge, whole periods later
            t += -(1 / KICKS_PER_PORT) * period
            check = len(kicks)
            kicks.append((port, t, 2 * KICK_CHARGE[port]))
            t += (SPACING_PERIODS + 1 / KICKS_PER_PORT) * period
    return kicks, check, t + 0.5 * period


def _pwl(times_values):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in times_values) + ")"


def kick_sources(kicks, kick_scale, step_scale):
    """Kick and step sources; a scale of 0 keeps the breakpoints and drops the charge."""
    lines = []
    for port in sorted({k[0] for k in kicks}):
        points = [(0.0, 0.0)]
        for node, t, charge in kicks:
            if node == port:
                peak = kick_scale * charge / KICK_WIDTH
                points += [(t - KICK_WIDTH, 0.0), (t, peak), (t + KICK_WIDTH, 0.0)]
        lines.append(f"IK{port.upper()} 0 {port} {_pwl(points)}")
    for port in ("sp", "sn"):
        step = [(0, 0), (CM_START, 0), (CM_START + 100e-12, step_scale * CM_CURRENT)]
        lines.append(f"IS{port.upper()} 0 {port} {_pwl(step)}")
    return "\n".join(lines)


def _kick_run(workdir, name, dco, coarse, bias, kicks, kick_scale, step_scale, stop, nodes, snapshot, time_step):
    Path(workdir).mkdir(parents=True, exist_ok=True)
    data = Path(workdir) / f"{name}.txt"
    saves = ["v(gp)", "v(gn)"]
    control = [f"tran {time_step} {stop} 0 {time_step}", f"wrdata {data.name} v(gp) v(gn)"]
    if snapshot:
        # Write every node over a little more than one period from the snapshot time
        start, rows = snapshot
        saves += [f"v({node})" for node in nodes if node not in ("gp", "gn")]
        control += [f"let k0 = floor(mean(time lt {start:.6e}) * length(time) + 0.5)",
                    f"let k1 = k0 + {rows - 1}",
                    "let snap_t = time[k0,k1]"]
        control += [f"let snap_{k} = v({node})[k0,k1]" for k, node in enumerate(nodes)]
        # Give the slices their own scale, because wrdata against the run's time reads past their ends
        control.append("setscale snap_t")
        control.append("wrdata snapshot.txt snap_t " + " ".join(f"snap_{k}" for k in range(len(nodes))))
    deck = "\n".join([
        bench_deck(workdir, dco, coarse, dco.fine_units // 2, bias, f"DCO {name} run",
                   START_KICK + "\n" + kick_sources(kicks, kick_scale, step_scale)),
        ".option method=trap klu",
        ".save " + " ".join(saves),
        ".control", *control, ".endc", ".end", ""])
    for stale in (data, Path(workdir) / "snapshot.txt"):
        if stale.exists() and (snapshot or stale == data):
            stale.unlink()
    spice.run(deck, workdir, name)
    t, (gp, gn) = spice.read_wrdata(data, 2)
    return t, gp - gn


def read_snapshot(path, nodes, rows):
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"{path}: no snapshot written")
    data = np.loadtxt(path, ndmin=2, max_rows=rows)
    if data.shape != (rows, 2 * (len(nodes) + 1)):
        raise spice.SimulationError(f"{path}: snapshot has shape {data.shape}, expected {(rows, 2 * (len(nodes) + 1))}")
    t = data[:, 1]
    if np.any(np.diff(t) <= 0):
        raise spice.SimulationError(f"{path}: snapshot times are not increasing")
    return t, {node: data[:, 2 * k + 3] for k, node in enumerate(nodes)}


def _inductor_groups(elements):
    """Nodes joined by inductors, which must share one DC source in the noise deck."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for name, terminals in elements.items():
        if name.startswith("l.") and len(terminals) == 2:
            parent[root(terminals[0])] = root(terminals[1])
    groups = {}
    for node in list(parent):
        groups.setdefault(root(node), set()).add(node)
    return [g for g in groups.values() if len(g) > 1]


def source_nodes(deck):
    """Nodes that the deck's own voltage sources drive, which the noise deck must not hold."""
    nodes = set()
    for line in deck.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0][0] in "vV":
            nodes |= {words[1].lower(), words[2].lower()}
    return nodes


def noise_deck(workdir, dco, coarse, bias, nodes, elements, levels, phases, frequency, tag):
    """Device noise at the cycle's bias points, collected at the tank and tap ports.

    Every node is held at its voltage at each phase through a large inductor, which is
    open at the noise frequencies, so the noise of every device flows through the real
    network into the ports. The ports are shorted to ground at those frequencies by a
    large capacitor whose current is the measured noise. Of nodes joined by inductors
    only one is held, because two held nodes would short through the coil at DC.
    """
    ports = [p for pair in PORT_PAIRS for p in pair]
    skip = {"vdd", "0"} | source_nodes(bench_deck(workdir, dco, coarse, dco.fine_units // 2, bias, ""))
    for group in _inductor_groups(elements):
        keep = next((n for n in sorted(group) if n in skip), None) or next(
            (n for n in sorted(group) if n in ports), sorted(group)[0])
        skip |= group - {keep}
    held = [node for node in nodes if node not in skip]
    lines = []
    for k, node in enumerate(held):
        lines.append(f"VH{k} h{k} 0 DC 0\nLH{k} h{k} {node} 1e9")
    for port in ports:
        lines.append(f"VP_{port} q_{port} 0 DC 0\nCP_{port} {port} q_{port} 1")
    for a, b in PORT_PAIRS:
        lines.append(f"HA_{a} o_{a} 0 VP_{a} 1\nHB_{a} s_{a} o_{a} VP_{b} 1")
    lines.append("VNIN nin 0 DC 0 AC 1\nRNIN nin 0 1k")

    control = ["set filetype=binary"]
    harmonics = f"lin {CARRIER_HARMONICS} {frequency:.6e} {CARRIER_HARMONICS * frequency:.6e} 1"
    baseband = f"dec 1 {OFFSETS[0]:.6e} {OFFSETS[-1]:.6e} 1"
    for j in phases:
        control += [f"alter VH{k} dc = {levels[node][j]:.6g}" for k, node in enumerate(held)]
        for a, b in PORT_PAIRS:
            for out, output in (("p", f"v(o_{a})"), ("n", f"v(s_{a},o_{a})"), ("s", f"v(s_{a})")):
                for band, sweep in (("lo", baseband), ("hi", harmonics)):
                    control += [f"noise {output} VNIN {sweep}", "setplot noise1",
                                f"write noise_{j}_{a}_{out}_{band}.raw", "destroy all"]
    return "\n".join([
        bench_deck(workdir, dco, coarse, dco.fine_units // 2, bias, f"DCO noise at the cycle's bias points, {tag}",
                   "\n".join(lines)),
        ".control", *control, ".endc", ".end", ""])


def _correlation(sum_power, port_power, mirror_power):
    scale = 2 * np.sqrt(port_power * mirror_power)
    tiny = scale <= 1e-12 * np.maximum(port_power + mirror_power, 1e-300)
    rho = np.where(tiny, 1.0, (sum_power - port_power - mirror_power) / np.where(tiny, 1, scale))
    return np.clip(rho, -1, 1)


def collect_noise(folders):
    """PairNoise of every device and pair from the noise runs' rawfiles, by phase index."""
    phases = sorted(folders)
    table = {}
    for j in phases:
        for a, _ in PORT_PAIRS:
            for out in ("p", "n", "s"):
                for band in ("lo", "hi"):
                    names, data = read_raw(Path(folders[j]) / f"noise_{j}_{a}_{out}_{band}.raw")
                    if band == "lo" and not np.allclose(data[:, 0], OFFSETS, rtol=1e-6):
                        raise spice.SimulationError(f"noise run at phase {j}: unexpected offsets {data[:, 0]}")
                    for device, power in device_noise(names, data).items():
                        table.setdefault(device, {})[(j, a, out, band)] = power
    out = {}
    for device, runs in table.items():
        pairs = {}
        for a, _ in PORT_PAIRS:
            def stack(out_, band, part):
                try:
                    return np.array([runs[(j, a, out_, band)][part] for j in phases])
                except KeyError:
                    raise spice.SimulationError(f"{device}: missing from a noise run")
            white, flicker = [], []
            for out_ in ("p", "n", "s"):
                total, flick = stack(out_, "lo", 0), stack(out_, "lo", 1)
                white.append(np.maximum(total - flick, 0))
                flicker.append(flick)
            hi = [stack(out_, "hi", 0) for out_ in ("p", "n", "s")]
            parts = []
            for p, n, s in (white, flicker, hi):
                parts.append((np.sqrt(p), np.sqrt(n), _correlation(s, p, n)))
            pairs[a] = PairNoise(*parts)
        out[device] = pairs
    return out


def grouping(devices, elements, cells):
    """Report group of each device: core, tail, coil, banks, bias, loads or its cell's name.

    The core devices are the MOS whose gate is a tank node, and the rest of their cell
    is the tail. Elements placed by the testbench itself are left out.
    """
    def gate_on_tank(name):
        terms = elements.get(name, [])
        return name.startswith("n.") and len(terms) == 4 and terms[1] in ("gp", "gn")

    core_cells = {name.split(".")[2] for name in elements
                  if name.startswith("n.xdut.") and gate_on_tank(name)}
    coil_cells = {name.split(".")[2] for name in elements if name.startswith("l.xdut.")}
    out = {}
    for device in devices:
        path = device.split(".")
        if len(path) < 3:
            continue
        if path[1:3] == ["xstages", "xbias"]:
            out[device] = "bias"
        elif path[1] != "xdut":
            out[device] = "loads"
        elif path[2] in coil_cells:
            out[device] = "coil"
        elif "bank" in cells.get(path[2], ""):
            out[device] = "banks"
        elif path[2] in core_cells:
            out[device] = "core" if gate_on_tank(device) else "tail"
        else:
            out[device] = cells.get(path[2], path[2])
    return out


def dut_cells(dco_text):
    """Cell name of each instance inside the dco subcircuit, by lower-case instance name."""
    cells = {}
    inside = False
    for line in dco_text.splitlines():
        if re.match(r"\s*\.subckt\s+dco\s", line, re.IGNORECASE):
            inside = True
            continue
        if inside and re.match(r"\s*\.ends", line, re.IGNORECASE):
            break
        words = line.split()
        if inside and words and words[0][0] in "xX":
            cells[words[0].lower()] = [w for w in words if "=" not in w][-1].lower()
    return cells


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _parallel(jobs, function, arguments):
    if jobs > 1:
        with ThreadPoolExecutor(max_workers=min(jobs, len(arguments))) as pool:
            return list(pool.map(lambda a: function(*a), arguments))
    return [function(*a) for a in arguments]


def local_value(phases, values, phase):
    """Value at one phase from a parabola through the three nearest samples on the cycle."""
    phases = np.mod(np.asarray(phases, dtype=float), 1)
    gap = np.mod(phases - phase + 0.5, 1) - 0.5
    nearest = np.argsort(np.abs(gap))[:3]
    return float(np.polyval(np.polyfit(gap[nearest], np.asarray(values)[nearest], 2), 0.0))


def tune(workdir, dco, jobs, log, time_step):
    """Coarse code nearest 4 GHz with the fine bank at mid-range, and the inventory of the deck."""
    fine = dco.fine_units // 2
    codes = (round(dco.coarse_top / 4), round(3 * dco.coarse_top / 4))
    runs = _parallel(jobs, _tune_run, [(workdir / f"tune_{k}", dco, c, fine, k == 0, time_step)
                                       for k, c in enumerate(codes)])
    frequencies = [f for f, _ in runs]
    nodes, elements = inventory(runs[0][1])
    missing = {"vdd", "gp", "gn", "sp", "sn"} - set(nodes)
    if missing:
        raise spice.SimulationError(f"the inventory run lists no node {sorted(missing)}")
    for c, f in zip(codes, frequencies):
        log(f"coarse {c}, fine {fine}: {f / 1e9:.4f} GHz")
    first, _ = lock_code(codes, frequencies, TARGET, dco.coarse_top)

    # Correct once from a run at the first estimate, on the secant to the nearer code
    measured, _ = _tune_run(workdir / "tune_2", dco, first, fine, False, time_step)
    log(f"coarse {first}, fine {fine}: {measured / 1e9:.4f} GHz")
    near = min(range(2), key=lambda k: abs(codes[k] - first))
    if first == codes[near]:
        return first, measured, nodes, elements
    coarse, estimate = lock_code((first, codes[near]), (measured, frequencies[near]), TARGET, dco.coarse_top)
    return coarse, estimate, nodes, elements


def mirror_mismatch(t, waves, origin, period):
    """Largest difference between each port and its mirror half a cycle later, in % of the swing."""
    out = {}
    span = origin + np.linspace(0, period, 101)
    if span[-1] + period / 2 > t[-1] or span[0] < t[0]:
        raise PhaseNoiseError("the snapshot is shorter than one and a half periods")
    for a, b in PORT_PAIRS:
        port = np.interp(span, t, waves[a])
        mirror = np.interp(span + period / 2, t, waves[b])
        swing = np.ptp(port)
        if not swing > 0:
            raise PhaseNoiseError(f"{a} does not swing in the snapshot")
        out[(a, b)] = 100 * float(np.max(np.abs(port - mirror))) / swing
    return out


def step_sensitivity(t, reference, stepped, step_time, period, t_stepped=None):
    """Phase drift rate per ampere a side after the common-mode step into both taps.

    The rate is the slope of the phase against the reference over CM_WINDOW after the
    step. Returns it with the difference between the rates of the window's two halves,
    in percent of the rate just after the step (CM_EARLY), which shows how much of the
    slow nodes' response was still moving. The settled rate can lie near zero, so it
    does not serve as the scale.
    """
    t, reference = _waveform(t, reference, "reference")
    t_stepped, stepped = _waveform(t if t_stepped is None else t_stepped, stepped, "stepped run")
    if not period > 0:
        raise PhaseNoiseError(f"period must be positive, got {period}")
    first, last = step_time + CM_WINDOW[0], step_time + CM_WINDOW[1]

    # Both runs must reach a period past the window, so every crossing in it has its match
    if last + period > min(t[-1], t_stepped[-1]):
        raise PhaseNoiseError(f"the runs end before {(last + period) * 1e9:.2f} ns, "
                              "a period past the common-mode window")
    ref_edges, ref_sense = zero_crossings(t, reference)
    step_edges, step_sense = zero_crossings(t_stepped, stepped)
    keep = (ref_edges > step_time + CM_EARLY[0]) & (ref_edges < last)
    inside, sense = ref_edges[keep], ref_sense[keep]
    if np.count_nonzero(inside > first) < 16 or step_edges.size < 2:
        raise PhaseNoiseError("too few crossings after the common-mode step")
    _, phase = matched_phase(step_edges, step_sense, inside, sense, period, "the common-mode step")

    # Rates just after the step, over the window and over its halves
    def slope(begin, end):
        part = (inside > begin) & (inside < end)
        return np.polyfit(inside[part], phase[part], 1)[0]

    early = slope(step_time + CM_EARLY[0], step_time + CM_EARLY[1])
    if early == 0:
        raise PhaseNoiseError("the common-mode step did not move the phase")
    rate = slope(first, last)
    middle = (first + last) / 2
    settle = 100 * abs(slope(middle, last) - slope(first, middle)) / abs(early)
    if settle > CM_SETTLE_PCT:
        raise PhaseNoiseError(f"the drift after the common-mode step changed by {settle:.1f} % across "
                              f"the window, more than {CM_SETTLE_PCT} %, so it had not settled")
    return rate / CM_CURRENT, settle


def measure(workdir, jobs=1, log=_noop, bias=DEFAULT_BIAS, time_step=TIME_STEP):
    """Tune the DCO near 4 GHz, measure its ISF and device noise, and return its PhaseNoise."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    dco_text = (spice.LEVELS / "dco.spice").read_text()
    dco = Dco.from_text(dco_text)

    # Tune
    used = _children_cpu()
    coarse, estimate, nodes, elements = tune(workdir, dco, jobs, log, time_step)
    fine = dco.fine_units // 2
    log(f"lock code coarse {coarse}, fine {fine}, estimated {estimate / 1e9:.4f} GHz "
        f"({_children_cpu() - used:.0f} s of ngspice CPU)")
    used = _children_cpu()

    # Reference, kicked and stepped runs with the same breakpoints
    period = 1 / estimate
    kicks, check, kicks_end = schedule(period)
    stop = max(kicks_end, CM_START + CM_WINDOW[1]) + RUN_MARGIN
    rows = int(np.ceil(3.2 * period / time_step)) + 2
    snapshot = (kicks_end - 3 * period, rows)
    log(f"{len(kicks)} kicks at gp and sp up to {kicks_end * 1e9:.2f} ns, "
        f"and a common-mode step at {CM_START * 1e9:.2f} ns in a run of its own")
    (t, reference), (t_kick, kicked), (t_step, stepped) = _parallel(jobs, _kick_run, [
        (workdir / "reference", "reference", dco, coarse, bias, kicks, 0.0, 0.0, stop, nodes, snapshot, time_step),
        (workdir / "kicked", "kicked", dco, coarse, bias, kicks, 1.0, 0.0, kicks_end + RUN_MARGIN, nodes, None,
         time_step),
        (workdir / "stepped", "stepped", dco, coarse, bias, kicks, 0.0, 1.0, stop, nodes, None, time_step)])

    # Read each run on its own grid where the solver cut a step in one run only
    for name, other in (("kicked", t_kick), ("stepped", t_step)):
        common = min(t.size, other.size)
        if np.max(np.abs(t[:common] - other[:common])) > 1e-18:
            log(f"the {name} run took its own time points; it is read on its own grid")

    # Measured period and the rising crossings that define phase zero
    edges, sense = zero_crossings(t, reference)
    rising = edges[(sense > 0) & (edges > FIRST_KICK - 1e-9)]
    period = float(np.mean(np.diff(rising[rising < kicks_end])))
    frequency = 1 / period
    log(f"oscillation at {frequency / 1e9:.4f} GHz")

    # Lasting phase shift of each kick, at its phase on the kicked run
    times = np.array([k[1] for k in kicks])
    shifts, residual = kick_phase_shifts(t, reference, kicked, times, period, FIRST_KICK - 1.5e-9, kicks_end,
                                         t_kicked=t_kick)
    log(f"kick fit residual {residual * 1e3:.3f} mrad")
    kick_edges, kick_sense = zero_crossings(t_kick, kicked)
    phases = rising_phase(kick_edges[kick_sense > 0], times, period)
    isf = {}
    for port in ("gp", "sp"):
        pick = [k for k, kick in enumerate(kicks) if kick[0] == port and k != check]
        isf[port] = fit_isf(phases[pick], shifts[pick] / np.array([kicks[k][2] for k in pick]), ISF_HARMONICS)
        log(f"ISF at {port}: rms {isf[port].rms:.3e} rad/C, dc {isf[port].dc:.3e} rad/C")

    # Check the kicks are small
    gate = [k for k, kick in enumerate(kicks) if kick[0] == "gp" and k != check]
    single = local_value(phases[gate], shifts[gate] / KICK_CHARGE["gp"], phases[check])
    linearity = 100 * (shifts[check] / kicks[check][2] / single - 1)
    log(f"kick at twice the charge: {linearity:+.1f} % against a single kick at phase {phases[check]:.3f}")

    # Slow response of the taps, from the common-mode step
    step_rate, settle = step_sensitivity(t, reference, stepped, CM_START, period, t_stepped=t_step)
    tap_dc = step_rate / 2
    log(f"tap dc sensitivity: {tap_dc:.3e} rad/C from the step ({settle:.1f} % of the early drift still moving), "
        f"{isf['sp'].dc:.3e} rad/C from the kicks ({_children_cpu() - used:.0f} s of ngspice CPU)")
    used = _children_cpu()

    # Device noise at evenly spread phases of one cycle
    snap_t, snap_v = read_snapshot(workdir / "reference" / "snapshot.txt", nodes, rows)
    origin = rising[np.searchsorted(rising, snap_t[0])]
    sample_t = origin + np.arange(NOISE_PHASES) * period / NOISE_PHASES
    if sample_t[-1] > snap_t[-1]:
        raise spice.SimulationError("the snapshot does not cover one period")
    levels = {node: np.interp(sample_t, snap_t, values) for node, values in snap_v.items()}

    # The mirror ports take their ISF from the port half a cycle on, so check they match
    mismatch = mirror_mismatch(snap_t, snap_v, origin, period)
    log("mirror mismatch " + ", ".join(f"{a}/{b} {pct:.2f} %" for (a, b), pct in mismatch.items()))
    if max(mismatch.values()) > MIRROR_LIMIT_PCT:
        raise PhaseNoiseError(f"the two halves differ by more than {MIRROR_LIMIT_PCT} % of the swing, "
                              "so the mirror ports cannot share one ISF")
    theta = np.arange(NOISE_PHASES) / NOISE_PHASES
    batches = [list(range(NOISE_PHASES))[b::jobs] for b in range(jobs)]
    folders = {j: workdir / f"noise_{b}" for b, batch in enumerate(batches) for j in batch}
    decks = []
    for b, batch in enumerate(batches):
        folder = workdir / f"noise_{b}"
        folder.mkdir(parents=True, exist_ok=True)
        decks.append((noise_deck(folder, dco, coarse, bias, nodes, elements, levels, batch, frequency,
                                 f"part {b}"), folder, "noise"))
    log(f"device noise at {NOISE_PHASES} phases")
    _parallel(jobs, spice.run, decks)
    noise = collect_noise(folders)
    log(f"noise of {len(noise)} devices collected ({_children_cpu() - used:.0f} s of ngspice CPU)")

    # Each device through both port pairs
    groups = grouping(noise, elements, dut_cells(dco_text))
    low = {"gp": isf["gp"], "sp": isf["sp"].with_dc(tap_dc)}
    baseband, harmonic = {}, {}
    for device in groups:
        base, harm = np.zeros(len(OFFSETS)), 0.0
        for port, pair in noise[device].items():
            b, h = pair_rates(theta, isf[port], pair, low[port])
            base, harm = base + b, harm + h
        baseband[device], harmonic[device] = base, harm

    details = dict(coarse=coarse, fine=fine, bias=bias, frequency=frequency, isf=isf,
                   tap_dc_step=tap_dc, step_settle_pct=settle, linearity_pct=linearity, kick_residual=residual)
    return PhaseNoise(np.array(OFFSETS), baseband, harmonic, groups, details)


def measure_shared(workdir, jobs=1, log=_noop, bias=DEFAULT_BIAS, time_step=TIME_STEP):
    """measure(), made once for the pn and model benches at a corner, which run the same DCO.

    The key holds the header, the cells, the DCO's levels and this module's code, so a
    changed netlist, corner or measurement is measured anew.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    key = spice.content_key("phase noise", bias, f"{time_step * 1e12:.6g} ps",
                            spice.header(workdir), spice.netlist(workdir),
                            spice.LEVELS / "dco.spice", spice.LEVELS / "dco_stages.spice",
                            str(spice.STDCELL_SPICE), Path(__file__), Path(spice.__file__))
    result, read = spice.shared("phase_noise", key,
                                lambda: measure(workdir, jobs, log, bias, time_step), log)
    if not read:
        log(f"phase noise measured here and kept as {key[:12]} for the other bench at this corner")
    return result
