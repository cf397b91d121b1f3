"""Phase-domain model of the loop"""

import argparse
import json
import math
import sys
from collections import deque
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np
from scipy import integrate, optimize, signal

# The latched Johnson state counts cycles of the CML divider's output
COUNT_PRESCALE = 2
GRID_POINTS = 4000


class ModelError(ValueError):
    """A parameter outside its domain, or a model step that cannot finish."""


def log(message):
    print(f"[model] {message}", file=sys.stderr, flush=True)


# Validation helpers

def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if value <= 0:
        raise ModelError(f"{name} must be positive, got {value}")
    return value


def _not_negative(name, value):
    value = _finite(name, value)
    if value < 0:
        raise ModelError(f"{name} must not be negative, got {value}")
    return value


def _integer(name, value, minimum):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ModelError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ModelError(f"{name} must be at least {minimum}, got {value}")
    return value


# Tuning law

@dataclass(frozen=True)
class TuningLaw:
    """1/f^2 = a + b * coarse + d * fine, in s^2."""

    a: float
    b: float
    d: float

    def __post_init__(self):
        _finite("tuning a", self.a)
        _positive("tuning b (coarse slope of 1/f^2)", self.b)
        _positive("tuning d (fine slope of 1/f^2)", self.d)

    @classmethod
    def from_steps(cls, frequency, coarse, fine, coarse_step, fine_lsb):
        """The law through one point with the given coarse step and fine LSB there."""
        frequency = _positive("tuning frequency_hz", frequency)
        coarse_step = _positive("tuning coarse_step_hz", coarse_step)
        fine_lsb = _positive("tuning fine_lsb_hz (K_fine)", fine_lsb)
        coarse = _not_negative("tuning coarse", coarse)
        fine = _not_negative("tuning fine", fine)
        b = 2 * coarse_step / frequency ** 3
        d = 2 * fine_lsb / frequency ** 3
        return cls(frequency ** -2 - b * coarse - d * fine, b, d)

    @classmethod
    def from_fit_file(cls, path):
        """The law from a DCO fit file with keys a, b and d."""
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"fit file {path} not found")
        try:
            fit = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ModelError(f"fit file {path} is not JSON: {error}") from None
        if not isinstance(fit, dict):
            raise ModelError(f"fit file {path} must hold an object")
        missing = [key for key in ("a", "b", "d") if key not in fit]
        if missing:
            raise ModelError(f"fit file {path} lacks {', '.join(missing)}")
        return cls(fit["a"], fit["b"], fit["d"])

    def frequency(self, coarse, fine):
        return (self.a + self.b * np.asarray(coarse) + self.d * np.asarray(fine)) ** -0.5

    def fine_lsb(self, coarse, fine):
        return self.frequency(coarse, fine) ** 3 * self.d / 2

    def coarse_step(self, coarse, fine):
        return self.frequency(coarse, fine) ** 3 * self.b / 2


# Parameters

@dataclass(frozen=True)
class Gear:
    """Register gains in fine LSB with the logic's fractional bits, and the dwell in cycles."""

    kp: int
    ki: int
    dwell: int

    def __post_init__(self):
        _integer("gear kp", self.kp, 1)
        _integer("gear ki", self.ki, 1)
        _integer("gear dwell", self.dwell, 0)


@dataclass(frozen=True)
class GearPlan:
    """Proportional gain in Hz a sign, the integral gain in Hz or as a right shift of Kp, the dwell."""

    kp_hz: float
    ki_shift: int = None
    dwell: int = 0
    ki_hz: float = None

    def __post_init__(self):
        _positive("gear kp_hz", self.kp_hz)
        if (self.ki_shift is None) == (self.ki_hz is None):
            raise ModelError("a gear needs exactly one of ki_shift and ki_hz")
        if self.ki_shift is not None:
            _integer("gear ki_shift", self.ki_shift, 0)
        else:
            _positive("gear ki_hz", self.ki_hz)
        _integer("gear dwell", self.dwell, 0)

    def registers(self, k_fine, fraction_bits):
        """The register values for a fine LSB of k_fine Hz, rounded to the nearest."""
        scale = 2 ** fraction_bits / _positive("K_fine for the gains", k_fine)
        kp = round(self.kp_hz * scale)
        ki = kp >> self.ki_shift if self.ki_hz is None else round(self.ki_hz * scale)
        if kp < 1 or ki < 1:
            raise ModelError(f"gear of {self.kp_hz:.6g} Hz rounds to a zero register at "
                             f"K_fine {k_fine:.6g} Hz")
        return Gear(kp, ki, self.dwell)


@dataclass(frozen=True)
class Drift:
    """DCO frequency offset from the tuning law over junction temperature, linear between points."""

    temperature_c: tuple
    offset_hz: tuple

    def __post_init__(self):
        if len(self.temperature_c) < 2 or len(self.temperature_c) != len(self.offset_hz):
            raise ModelError("drift needs at least two temperatures, each with one offset")
        for index, (temperature, offset) in enumerate(zip(self.temperature_c, self.offset_hz)):
            _finite(f"drift temperature {index}", temperature)
            _finite(f"drift offset {index}", offset)
        if any(high <= low for low, high in zip(self.temperature_c, self.temperature_c[1:])):
            raise ModelError("drift temperatures must increase")

    def offset(self, temperature):
        """Offset in Hz, held at the end values outside the table."""
        return np.interp(temperature, self.temperature_c, self.offset_hz)

    @property
    def span_hz(self):
        return max(self.offset_hz) - min(self.offset_hz)


@dataclass(frozen=True)
class Detector:
    offset_s: float
    noise_s: float

    def __post_init__(self):
        _finite("detector offset_s", self.offset_s)
        _not_negative("detector noise_s", self.noise_s)


def _profile(name, points):
    """Points of a phase-noise profile, [Hz, dBc/Hz] with rising frequency."""
    if len(points) < 1:
        raise ModelError(f"{name} needs at least one point")
    for index, point in enumerate(points):
        if len(point) != 2:
            raise ModelError(f"{name} point {index} must be [Hz, dBc/Hz]")
        _positive(f"{name} point {index} frequency", point[0])
        _finite(f"{name} point {index} level", point[1])
    frequencies = [point[0] for point in points]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise ModelError(f"{name} frequencies must increase")


@dataclass(frozen=True)
class NoiseSources:
    """Reference profile in dBc/Hz at its own carrier, DCO at the output carrier.

    The DCO is a 1/f^2 level at one offset, which the time-domain loop uses, and optionally
    a whole profile, which the noise budget then uses in its place.
    """

    reference_carrier_hz: float
    reference_dbc_hz: tuple
    dco_dbc_hz: float
    dco_offset_hz: float
    divider_s: float
    buffer_s: float
    dco_profile_dbc_hz: tuple = ()

    def __post_init__(self):
        _positive("noise reference_carrier_hz", self.reference_carrier_hz)
        _profile("noise reference_dbc_hz", self.reference_dbc_hz)
        if self.dco_profile_dbc_hz:
            _profile("noise dco_profile_dbc_hz", self.dco_profile_dbc_hz)
        _finite("noise dco_dbc_hz", self.dco_dbc_hz)
        _positive("noise dco_offset_hz", self.dco_offset_hz)
        _not_negative("noise divider_s", self.divider_s)
        _not_negative("noise buffer_s", self.buffer_s)

    @property
    def reference_bandwidth_hz(self):
        """Frequency beyond which the reference rolls off at 20 dB a decade."""
        return self.reference_dbc_hz[-1][0]


@dataclass(frozen=True)
class Startup:
    default_bias: int
    oscillating_bias: int
    highest_bias: int
    margin: int
    wait_s: float
    window_cycles: int

    def __post_init__(self):
        _integer("startup default_bias", self.default_bias, 0)
        _integer("startup oscillating_bias", self.oscillating_bias, 0)
        _integer("startup highest_bias", self.highest_bias, self.default_bias)
        _integer("startup margin", self.margin, 0)
        _not_negative("startup wait_s", self.wait_s)
        _integer("startup window_cycles", self.window_cycles, 1)


@dataclass(frozen=True)
class Search:
    """Count windows at the band ends, a secant window, then refinements.

    Each window after the ends is growth times longer than the one before it.
    """

    window_cycles: int
    refinements: int
    growth: int = 1

    def __post_init__(self):
        _integer("search window_cycles", self.window_cycles, 1)
        _integer("search refinements", self.refinements, 0)
        _integer("search growth", self.growth, 1)


@dataclass(frozen=True)
class Settle:
    """How a gear judges its last window, checked every check_cycles cycles.

    The signs must balance. Where asked, the integrator's integer part may move by at most
    still_lsb across the window, each half must balance too, and the mean control word
    may differ by at most mean_lsb from that of the window before it.
    """

    check_cycles: int
    still_lsb: int = None
    halves: bool = False
    mean_lsb: float = None

    def __post_init__(self):
        _integer("settle check_cycles", self.check_cycles, 1)
        if self.still_lsb is not None:
            _integer("settle still_lsb", self.still_lsb, 0)
        if not isinstance(self.halves, bool):
            raise ModelError(f"settle halves must be true or false, got {self.halves!r}")
        if self.mean_lsb is not None:
            _positive("settle mean_lsb", self.mean_lsb)


@dataclass(frozen=True)
class Parameters:
    reference_hz: float
    division: int
    tuning: TuningLaw
    coarse_codes: int
    fine_units: int
    detector: Detector
    latency_cycles: int
    fraction_bits: int
    modulator_bits: int
    gear_plan: tuple
    reset_k_fine_hz: float
    recentre_dwell: tuple
    recentre_levels: tuple
    window_cycles: int
    sign_bound: int
    drift: Drift
    noise: NoiseSources
    startup: Startup
    search: Search
    restart_phase_s: float
    timeout_windows: int = 32
    recentre_residual_hz: float = 0.0
    coarse_step_error_hz: tuple = field(default=())
    gain_k_fine_hz: float = None
    settle: Settle = None
    ladder_settle: Settle = None
    recentre_undo_levels: tuple = ()
    recentre_ki_shift: int = None
    integral_hold_cycles: int = 0
    acquisition_loads_mean: bool = False
    coarse_lag_cycles: float = 0.0
    gears: tuple = field(init=False, repr=False, compare=False)

    def __post_init__(self):
        _positive("reference_hz", self.reference_hz)
        _integer("division", self.division, COUNT_PRESCALE)
        _integer("coarse_codes", self.coarse_codes, 2)
        _integer("fine_units", self.fine_units, 2)
        _integer("latency_cycles", self.latency_cycles, 1)
        _integer("fraction_bits", self.fraction_bits, 1)
        _integer("modulator_bits", self.modulator_bits, 1)
        if self.modulator_bits > self.fraction_bits:
            raise ModelError("modulator_bits cannot exceed fraction_bits")
        if not self.gear_plan or not all(isinstance(gear, GearPlan) for gear in self.gear_plan):
            raise ModelError("gears must list at least one gear")
        _positive("reset_k_fine_hz", self.reset_k_fine_hz)
        if len(self.recentre_dwell) > len(self.gear_plan) - 1:
            raise ModelError("recentre_dwell lists more gears than lie below tracking")
        for index, cycles in enumerate(self.recentre_dwell):
            _integer(f"recentre_dwell {index}", cycles, 0)
        if len(self.recentre_levels) != 2:
            raise ModelError("recentre_levels must give a low and a high fine level")
        low, high = (_integer(f"recentre level {index}", level, 1)
                     for index, level in enumerate(self.recentre_levels))
        if not low < high < self.fine_units:
            raise ModelError(f"recentre levels {low} and {high} must rise inside the fine range")
        _integer("window_cycles", self.window_cycles, 1)
        _integer("sign_bound", self.sign_bound, 0)
        if self.settle is None:
            object.__setattr__(self, "settle", Settle(self.window_cycles))
        if self.ladder_settle is None:
            object.__setattr__(self, "ladder_settle", self.settle)
        for name in ("settle", "ladder_settle"):
            test = getattr(self, name)
            if not isinstance(test, Settle):
                raise ModelError(f"{name} must be a Settle test")
            if self.window_cycles % test.check_cycles or (test.halves and self.window_cycles % 2):
                raise ModelError(f"{name} check_cycles {test.check_cycles} must divide "
                                 f"the window of {self.window_cycles} cycles")
        if self.recentre_undo_levels:
            if len(self.recentre_undo_levels) != 2:
                raise ModelError("recentre_undo_levels must give a low and a high fine level")
            undo_low, undo_high = (_integer(f"recentre undo level {index}", level, 1)
                                   for index, level in enumerate(self.recentre_undo_levels))
            if not undo_low <= low < high <= undo_high < self.fine_units:
                raise ModelError(f"recentre undo levels {undo_low} and {undo_high} must lie "
                                 f"outside the levels {low} and {high}, inside the fine range")
        if self.recentre_ki_shift is not None:
            _integer("recentre_ki_shift", self.recentre_ki_shift, 0)
        _finite("coarse_lag_cycles", self.coarse_lag_cycles)
        if not 0 <= self.coarse_lag_cycles < 1:
            raise ModelError(f"coarse_lag_cycles {self.coarse_lag_cycles} must lie in [0, 1)")
        _integer("integral_hold_cycles", self.integral_hold_cycles, 0)
        if not isinstance(self.acquisition_loads_mean, bool):
            raise ModelError("acquisition_loads_mean must be true or false")
        if not isinstance(self.drift, Drift):
            raise ModelError("drift must be a Drift table")
        _not_negative("restart_phase_s", self.restart_phase_s)
        _integer("timeout_windows", self.timeout_windows, 1)
        _finite("recentre_residual_hz", self.recentre_residual_hz)
        if self.coarse_step_error_hz and len(self.coarse_step_error_hz) != self.coarse_codes - 1:
            raise ModelError(f"coarse_step_error_hz needs {self.coarse_codes - 1} entries, "
                             f"got {len(self.coarse_step_error_hz)}")
        for index, error in enumerate(self.coarse_step_error_hz):
            _finite(f"coarse_step_error_hz {index}", error)

        # Reject a law whose band misses the target
        low = float(self.tuning.frequency(self.coarse_codes - 1, self.fine_units))
        high = float(self.tuning.frequency(0, 0))
        if not low < self.target_hz < high:
            raise ModelError(f"tuning law covers {low / 1e9:.3f} to {high / 1e9:.3f} GHz, "
                             f"not the target {self.target_hz / 1e9:.3f} GHz")

        # Scale the registers as the logic does, by the reset K_fine until one is measured
        scale = self.reset_k_fine_hz if self.gain_k_fine_hz is None else self.gain_k_fine_hz
        gears = tuple(gear.registers(scale, self.fraction_bits) for gear in self.gear_plan)
        object.__setattr__(self, "gears", gears)

    @property
    def period(self):
        return 1 / self.reference_hz

    @property
    def target_hz(self):
        return self.reference_hz * self.division

    @property
    def full_scale(self):
        return self.fine_units << self.fraction_bits

    @property
    def tracking(self):
        return len(self.gear_plan) - 1

    @property
    def lock_coarse(self):
        return lock_codes(self)[0]

    @property
    def k_fine(self):
        """Fine LSB in Hz at the lock codes."""
        coarse, level = lock_codes(self)
        return float(self.tuning.fine_lsb(coarse, level))

    @property
    def coarse_ratio(self):
        """Coarse step over fine LSB at the lock codes."""
        coarse, level = lock_codes(self)
        return float(self.tuning.coarse_step(coarse, level) / self.tuning.fine_lsb(coarse, level))

    @property
    def time_step(self):
        """Time error gained in one reference cycle per fine LSB, in s."""
        return self.period * self.k_fine / self.target_hz


def with_gains(params, k_fine):
    """The same loop with its registers scaled by a measured K_fine."""
    return replace(params, gain_k_fine_hz=_positive("measured K_fine", k_fine))


def coarse_offsets(params):
    """Frequency offset of each coarse code from the law, from the table of step errors."""
    errors = np.asarray(params.coarse_step_error_hz or np.zeros(params.coarse_codes - 1), float)
    return -np.concatenate([[0.0], np.cumsum(errors)])


def lock_codes(params, frequency=None):
    """Coarse code whose fine level for the frequency lies nearest mid-range, and that level."""
    frequency = params.target_hz if frequency is None else frequency
    law = params.tuning
    codes = np.arange(params.coarse_codes)
    offsets = coarse_offsets(params)
    levels = ((frequency - offsets) ** -2 - law.a - law.b * codes) / law.d
    coarse = int(np.argmin(np.abs(levels - params.fine_units / 2)))
    return coarse, float(levels[coarse])


# Parameter file

def _fields(name, table, required, optional=()):
    if not isinstance(table, dict):
        raise ModelError(f"{name} must be an object")
    unknown = sorted(set(table) - set(required) - set(optional))
    if unknown:
        raise ModelError(f"{name} has unknown keys: {', '.join(unknown)}")
    missing = [key for key in required if key not in table]
    if missing:
        raise ModelError(f"{name} lacks {', '.join(missing)}")
    return table


def read_table(path, what="parameter file"):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what} {path} not found")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{what} {path} is not JSON: {error}") from None
    if not isinstance(table, dict):
        raise ModelError(f"{what} {path} must hold an object")
    return table


def load_parameters(path, overlay=None):
    """Parameters from a JSON file, its keys replaced by an overlay's where one is given.

    A fit file named in it is read relative to the first file.
    """
    table = read_table(path)
    if overlay is not None:
        table.update(read_table(overlay, "overlay file"))
    return parameters_from_table(table, Path(path).parent)


def _list(name, value):
    if not isinstance(value, list):
        raise ModelError(f"{name} must be a list")
    return value


def parameters_from_table(table, folder=Path(".")):
    required = ("reference_hz", "division", "tuning", "coarse_codes", "fine_units", "detector",
                "latency_cycles", "fraction_bits", "modulator_bits", "gears", "reset_k_fine_hz",
                "recentre_dwell", "recentre_levels", "window_cycles", "sign_bound", "drift",
                "noise", "startup", "search", "restart_phase_s")
    optional = ("source", "timeout_windows", "recentre_residual_hz", "coarse_step_error_hz",
                "gain_k_fine_hz", "settle", "ladder_settle", "recentre_undo_levels",
                "recentre_ki_shift", "integral_hold_cycles", "acquisition_loads_mean",
                "coarse_lag_cycles")
    _fields("parameter file", table, required, optional)

    # Read the tuning law from steps or from a fit file
    tuning = table["tuning"]
    if isinstance(tuning, dict) and "fit_file" in tuning:
        _fields("tuning", tuning, ("fit_file",))
        law = TuningLaw.from_fit_file(Path(folder) / tuning["fit_file"])
    else:
        _fields("tuning", tuning, ("frequency_hz", "coarse", "fine", "coarse_step_hz", "fine_lsb_hz"))
        law = TuningLaw.from_steps(tuning["frequency_hz"], tuning["coarse"], tuning["fine"],
                                   tuning["coarse_step_hz"], tuning["fine_lsb_hz"])

    # Build the groups
    detector = Detector(**_fields("detector", table["detector"], ("offset_s", "noise_s")))
    noise_table = _fields("noise", table["noise"], ("reference_carrier_hz", "reference_dbc_hz",
                                                    "dco_dbc_hz", "dco_offset_hz", "divider_s",
                                                    "buffer_s"), ("dco_profile_dbc_hz",))
    profiles = {name: tuple(tuple(point) if isinstance(point, list) else (point,)
                            for point in _list(f"noise {name}", noise_table[name]))
                for name in ("reference_dbc_hz", "dco_profile_dbc_hz") if name in noise_table}
    noise = NoiseSources(**{**noise_table, **profiles})
    startup = Startup(**_fields("startup", table["startup"], (
        "default_bias", "oscillating_bias", "highest_bias", "margin", "wait_s", "window_cycles")))
    search = Search(**_fields("search", table["search"], ("window_cycles", "refinements"),
                              ("growth",)))
    gears = tuple(GearPlan(**_fields(f"gear {index}", gear, ("kp_hz", "dwell"), ("ki_shift", "ki_hz")))
                  for index, gear in enumerate(_list("gears", table["gears"])))
    drift_table = _fields("drift", table["drift"], ("temperature_c", "offset_hz"))
    drift = Drift(tuple(_list("drift temperature_c", drift_table["temperature_c"])),
                  tuple(_list("drift offset_hz", drift_table["offset_hz"])))
    for name in ("recentre_dwell", "recentre_levels", "recentre_undo_levels", "coarse_step_error_hz"):
        if name in table:
            _list(name, table[name])
    tests = {name: Settle(**_fields(name, table[name], ("check_cycles",), ("still_lsb", "halves", "mean_lsb")))
             for name in ("settle", "ladder_settle") if name in table}

    return Parameters(
        reference_hz=table["reference_hz"], division=table["division"], tuning=law,
        coarse_codes=table["coarse_codes"], fine_units=table["fine_units"], detector=detector,
        latency_cycles=table["latency_cycles"], fraction_bits=table["fraction_bits"],
        modulator_bits=table["modulator_bits"], gear_plan=gears,
        reset_k_fine_hz=table["reset_k_fine_hz"],
        recentre_dwell=tuple(table["recentre_dwell"]),
        recentre_levels=tuple(table["recentre_levels"]), window_cycles=table["window_cycles"],
        sign_bound=table["sign_bound"], drift=drift, noise=noise,
        startup=startup, search=search, restart_phase_s=table["restart_phase_s"],
        timeout_windows=table.get("timeout_windows", 32),
        recentre_residual_hz=table.get("recentre_residual_hz", 0.0),
        coarse_step_error_hz=tuple(table.get("coarse_step_error_hz", ())),
        gain_k_fine_hz=table.get("gain_k_fine_hz"), settle=tests.get("settle"),
        ladder_settle=tests.get("ladder_settle"),
        recentre_undo_levels=tuple(table.get("recentre_undo_levels", ())),
        recentre_ki_shift=table.get("recentre_ki_shift"),
        integral_hold_cycles=table.get("integral_hold_cycles", 0),
        acquisition_loads_mean=table.get("acquisition_loads_mean", False),
        coarse_lag_cycles=table.get("coarse_lag_cycles", 0.0))


# Linearised loop

def detector_gain(sigma):
    """Mean sign per second of time error for Gaussian jitter of rms sigma at the detector."""
    sigma = _positive("detector sigma", sigma)
    return math.sqrt(2 / math.pi) / sigma


@dataclass(frozen=True)
class LinearLoop:
    """Gains in fine LSB, time step in s per LSB and cycle, latency in whole cycles."""

    kp: float
    ki: float
    time_step: float
    latency: int
    reference_hz: float

    def __post_init__(self):
        _positive("linear kp", self.kp)
        _not_negative("linear ki", self.ki)
        _positive("linear time_step", self.time_step)
        _integer("linear latency", self.latency, 0)
        _positive("linear reference_hz", self.reference_hz)


def linear_loop(params, gear):
    scale = 2.0 ** params.fraction_bits
    return LinearLoop(params.gears[gear].kp / scale, params.gears[gear].ki / scale,
                      params.time_step, params.latency_cycles, params.reference_hz)


def open_loop(frequency, loop, sigma):
    """A(z) = Kbb * g * (Kp + Ki / (1 - 1/z)) * z^-(latency + 1) / (1 - 1/z)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / loop.reference_hz)
    accumulate = 1 / (1 - 1 / z)
    filter_gain = loop.kp + loop.ki * accumulate
    return detector_gain(sigma) * loop.time_step * filter_gain * z ** -(loop.latency + 1) * accumulate


def jitter_transfer(frequency, loop, sigma):
    """H = A / (1 + A), reference to divider time error."""
    gain = open_loop(frequency, loop, sigma)
    return gain / (1 + gain)


def error_response(loop, sigma, reference):
    """Linearised time error for a sequence of reference edge deviations, E = -X / (1 + A)."""
    reference = np.asarray(reference, float)
    if reference.ndim != 1 or reference.size == 0 or not np.all(np.isfinite(reference)):
        raise ModelError("error_response needs a finite 1-D reference sequence")
    gain = detector_gain(sigma) * loop.time_step
    twice_accumulated = np.array([1.0, -2.0, 1.0])
    forward = np.concatenate([np.zeros(loop.latency + 1),
                              [gain * (loop.kp + loop.ki), -gain * loop.kp]])
    denominator = np.zeros(max(3, forward.size))
    denominator[:3] += twice_accumulated
    denominator[:forward.size] += forward
    numerator = np.zeros_like(denominator)
    numerator[:3] = -twice_accumulated
    return signal.lfilter(numerator, denominator, reference)


def _grid(loop, low=None):
    nyquist = loop.reference_hz / 2
    low = nyquist * 1e-6 if low is None else low
    return np.geomspace(low, nyquist, GRID_POINTS)


def bandwidth(loop, sigma):
    """-3 dB frequency of |H|, the first crossing from below."""
    frequency = _grid(loop)
    magnitude = np.abs(jitter_transfer(frequency, loop, sigma))
    if magnitude[0] < 2 ** -0.5:
        raise ModelError(f"bandwidth lies below {frequency[0]:.3g} Hz")
    below = np.flatnonzero(magnitude < 2 ** -0.5)
    if below.size == 0:
        raise ModelError("no -3 dB point below the Nyquist frequency")
    index = below[0]

    def excess(f):
        return abs(jitter_transfer(f, loop, sigma)) ** 2 - 0.5

    return optimize.brentq(excess, frequency[index - 1], frequency[index], xtol=1e-9 * frequency[index])


def peaking_db(loop, sigma):
    """Largest |H| in dB, refined around the grid's peak."""
    frequency = _grid(loop)
    magnitude = np.abs(jitter_transfer(frequency, loop, sigma))
    index = int(np.argmax(magnitude))
    low, high = frequency[max(index - 1, 0)], frequency[min(index + 1, frequency.size - 1)]
    result = optimize.minimize_scalar(lambda f: -abs(jitter_transfer(f, loop, sigma)),
                                      bounds=(low, high), method="bounded",
                                      options={"xatol": 1e-9 * high})
    return 20 * math.log10(max(magnitude[index], -result.fun))


# Noise sources as one-sided PSDs of time error, s^2/Hz

def integrate_psd(frequency, psd):
    """Integral of a PSD sampled on an increasing grid, trapezoids in log frequency."""
    frequency = np.asarray(frequency, float)
    psd = np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.size < 2 or frequency.shape != psd.shape:
        raise ModelError("integrate_psd needs two equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise ModelError("integrate_psd got NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("integrate_psd needs positive, increasing frequencies")
    return float(integrate.trapezoid(psd * frequency, np.log(frequency)))


def phase_to_time_psd(dbc_hz, carrier):
    """L(f) in dBc/Hz to the one-sided PSD of time error."""
    return 2 * 10 ** (np.asarray(dbc_hz, float) / 10) / (2 * np.pi * carrier) ** 2


def profile_psd(frequency, points, carrier):
    """A profile, log-linear between its points, 20 dB a decade beyond the last, as time error."""
    points = np.asarray(points, float)
    frequency = np.asarray(frequency, float)
    log_f = np.log10(np.maximum(frequency, 1e-30))
    if len(points) == 1:
        level = np.full_like(log_f, points[0, 1])
    else:
        # Extend the first segment's slope below the first point
        slope = (points[1, 1] - points[0, 1]) / np.log10(points[1, 0] / points[0, 0])
        level = np.interp(log_f, np.log10(points[:, 0]), points[:, 1])
        before = log_f < np.log10(points[0, 0])
        level[before] = points[0, 1] + slope * (log_f[before] - np.log10(points[0, 0]))
    beyond = frequency > points[-1, 0]
    level[beyond] = points[-1, 1] - 20 * (log_f[beyond] - np.log10(points[-1, 0]))
    return phase_to_time_psd(level, carrier)


def folded_psd(frequency, points, carrier, sample_hz, aliases=256):
    """A profile as a once-a-cycle sampler sees it, every alias folded into the Nyquist band.

    The sum stops after a fixed count of aliases and adds the rest of the 1/f^2 tail as an
    integral, which is exact to well under 0.1 % once the aliases lie beyond the last point.
    """
    frequency = np.asarray(frequency, float)
    total = profile_psd(frequency, points, carrier)
    for k in range(1, aliases + 1):
        total = total + profile_psd(k * sample_hz - frequency, points, carrier)
        total = total + profile_psd(k * sample_hz + frequency, points, carrier)
    corner = points[-1][0]
    last = phase_to_time_psd(points[-1][1], carrier)
    return total + 2 * last * corner ** 2 / (sample_hz ** 2 * (aliases + 0.5))


def reference_psd(frequency, noise):
    """Reference profile, log-linear between its points, 20 dB a decade beyond the last."""
    return profile_psd(frequency, noise.reference_dbc_hz, noise.reference_carrier_hz)


def folded_reference_psd(frequency, noise, sample_hz, aliases=256):
    """The reference as the detector samples it, every alias folded into the Nyquist band."""
    return folded_psd(frequency, noise.reference_dbc_hz, noise.reference_carrier_hz, sample_hz, aliases)


def dco_psd(frequency, params):
    """Free-running DCO sampled once a reference cycle: its profile folded where one is given,
    else 1/f^2 in phase as a random walk."""
    noise = params.noise
    if noise.dco_profile_dbc_hz:
        return folded_psd(frequency, noise.dco_profile_dbc_hz, params.target_hz, params.reference_hz)
    period_variance = dco_period_variance(params)
    sine = np.sin(np.pi * np.asarray(frequency, float) / params.reference_hz)
    return 2 * period_variance / params.reference_hz / (4 * sine ** 2)


def dco_period_variance(params):
    """Variance of the time error that the free-running DCO adds in one reference cycle."""
    noise = params.noise
    at_offset = phase_to_time_psd(noise.dco_dbc_hz, params.target_hz)
    return 2 * np.pi ** 2 * at_offset * noise.dco_offset_hz ** 2 * params.period


def white_psd(variance, sample_hz):
    return 2 * variance / sample_hz


def modulator_psd(params):
    """First-order modulator: time error -g * r with r uniform over one LSB."""
    return white_psd(params.time_step ** 2 / 12, params.reference_hz)


def limit_cycle_psd(params):
    """Sign quantisation left over from the detector's linear gain, in sign units^2/Hz."""
    return white_psd(1 - 2 / math.pi, params.reference_hz)


# Detector sigma and jitter budget

SOURCES = ("reference", "dco", "modulator", "limit_cycle", "detector", "divider", "buffer")


def source_psds(frequency, params, loop, sigma):
    """Each source's PSD at the divider output, s^2/Hz."""
    transfer = jitter_transfer(frequency, loop, sigma)
    tracked = np.abs(transfer) ** 2
    rejected = np.abs(1 - transfer) ** 2
    fs = params.reference_hz
    flat = np.ones_like(frequency)
    return {
        "reference": tracked * folded_reference_psd(frequency, params.noise, fs),
        "dco": rejected * dco_psd(frequency, params),
        "modulator": rejected * modulator_psd(params) * flat,
        "limit_cycle": tracked / detector_gain(sigma) ** 2 * limit_cycle_psd(params),
        "detector": tracked * white_psd(params.detector.noise_s ** 2, fs),
        "divider": tracked * white_psd(params.noise.divider_s ** 2, fs),
        "buffer": white_psd(params.noise.buffer_s ** 2, fs) * flat,
    }


def _disturbances(params, low):
    """Grid and PSD of everything that reaches the sign through 1 - H."""
    frequency = np.geomspace(low, params.reference_hz / 2, GRID_POINTS)
    fs = params.reference_hz
    psd = (folded_reference_psd(frequency, params.noise, fs) + dco_psd(frequency, params)
           + modulator_psd(params)
           + white_psd(params.detector.noise_s ** 2 + params.noise.divider_s ** 2, fs))
    return frequency, psd


def detector_variance(params, loop, sigma, low=1e3, disturbances=None):
    """Variance of the time error plus detector noise that the sign sees.

    v = (1 - H) (x_dco + x_modulator - x_reference + n) + (H / Kbb) q
    """
    frequency, psd = _disturbances(params, low) if disturbances is None else disturbances
    transfer = jitter_transfer(frequency, loop, sigma)
    psd = (np.abs(1 - transfer) ** 2 * psd
           + np.abs(transfer) ** 2 / detector_gain(sigma) ** 2 * limit_cycle_psd(params))
    return integrate_psd(frequency, psd)


def detector_sigma(params, gear=None, iterations=100, tolerance=1e-6):
    """Self-consistent sigma at the detector: the loop's gain depends on it and it on the gain."""
    gear = params.tracking if gear is None else gear
    loop = linear_loop(params, gear)
    disturbances = _disturbances(params, 1e3)
    sigma = 1e-12
    for _ in range(iterations):
        updated = math.sqrt(detector_variance(params, loop, sigma, disturbances=disturbances))
        if abs(updated - sigma) <= tolerance * sigma:
            return updated
        sigma = updated
    raise ModelError(f"detector sigma did not settle in {iterations} iterations")


@dataclass
class Budget:
    sigma: float
    bandwidth_hz: float
    peaking_db: float
    variances: dict

    @property
    def total(self):
        return math.sqrt(sum(self.variances.values()))

    def rms(self, source):
        return math.sqrt(self.variances[source])

    def share_pct(self, source):
        return 100 * self.variances[source] / sum(self.variances.values())


def jitter_budget(params, gear=None, low=10e3, high=None):
    """Integrated output jitter by source over the band, at the self-consistent sigma."""
    gear = params.tracking if gear is None else gear
    high = params.reference_hz / 2 if high is None else high
    sigma = detector_sigma(params, gear)
    loop = linear_loop(params, gear)
    frequency = np.geomspace(low, high, GRID_POINTS)
    variances = {name: integrate_psd(frequency, psd)
                 for name, psd in source_psds(frequency, params, loop, sigma).items()}
    return Budget(sigma, bandwidth(loop, sigma), peaking_db(loop, sigma), variances)


# Modulator and filter, bit for bit with the logic

def clamp(value, full):
    return 0 if value < 0 else full if value > full else value


def modulate(level, residue, bits):
    """First-order error-feedback step: (fine code, next residue).

    The filter clamps the control word at the top of the fine range, so the code never
    passes the last unit and needs no saturation here.
    """
    total = level + residue
    return total >> bits, total & ((1 << bits) - 1)


def modulate_sequence(level, cycles, bits, units):
    """Codes for a constant level, which must lie within the fine range."""
    level = _integer("modulator level", level, 0)
    cycles = _integer("cycles", cycles, 1)
    if level > units << bits:
        raise ModelError(f"modulator level {level} lies above the fine range")
    codes = np.empty(cycles, int)
    residue = 0
    for n in range(cycles):
        codes[n], residue = modulate(level, residue, bits)
    return codes


# Time-domain loop

@dataclass
class LoopState:
    coarse: int
    integrator: int
    residue: int
    divider: float
    pipeline: deque
    gear: int
    ratios: list
    ladder: list = field(default_factory=list)
    pending: tuple = None
    recentres: int = 0
    last_move: int = 0
    hold: int = 0
    last_sign: int = 0
    coarse_applied: int = None


@dataclass
class Trace:
    time_error: np.ndarray
    early: np.ndarray
    fine: np.ndarray
    coarse: np.ndarray
    control: np.ndarray
    integrator: np.ndarray
    gear: np.ndarray


def frequency_table(params):
    """DCO frequency at every coarse code and fine code, with the step errors."""
    coarse = np.arange(params.coarse_codes)[:, None]
    fine = np.arange(params.fine_units + 1)[None, :]
    table = params.tuning.frequency(coarse, fine) + coarse_offsets(params)[:, None]
    return table.tolist()


def initial_ratios(params):
    """Coarse-to-fine ratio of every step from the tuning law, with the fractional bits."""
    scale = 2 ** params.fraction_bits
    return [round(params.tuning.b / params.tuning.d * scale)] * (params.coarse_codes - 1)


def locked_state(params, gear, coarse=None, frequency=None):
    """Warm start: codes that give the frequency, the integrator at its level, zero time error."""
    frequency = params.target_hz if frequency is None else frequency
    if coarse is None:
        coarse, level = lock_codes(params, frequency)
    else:
        law = params.tuning
        offset = coarse_offsets(params)[coarse]
        level = ((frequency - offset) ** -2 - law.a - law.b * coarse) / law.d
    if not 0 <= level <= params.fine_units:
        raise ModelError(f"fine level {level:.2f} for coarse code {coarse} lies outside the bank")
    integrator = round(level * 2 ** params.fraction_bits)
    codes = deque([(coarse, round(level))] * params.latency_cycles)
    return LoopState(coarse, integrator, 0, 0.0, codes, gear, initial_ratios(params))


def ladder_gear(params, state):
    """Gear in force this cycle, counting down a re-centring ladder."""
    if not state.ladder:
        return state.gear
    gear, cycles = state.ladder[0]
    if cycles <= 1:
        state.ladder.pop(0)
        if not state.ladder:
            learn_ratio(state)
    else:
        state.ladder[0] = (gear, cycles - 1)
    return gear


def learn_ratio(state):
    """Correct the crossed step's ratio by the integrator's settled change since the jump."""
    if state.pending is None:
        return
    index, direction, after = state.pending
    state.ratios[index] += direction * (after - state.integrator)
    state.pending = None


def recentre(params, state, integrator):
    """Past either re-centring level, step the coarse code and move the integrator."""
    full = params.full_scale
    low, high = params.recentre_levels
    if params.recentre_undo_levels:
        # A move that would undo the last one waits for the wider level
        if state.last_move > 0:
            low = params.recentre_undo_levels[0]
        elif state.last_move < 0:
            high = params.recentre_undo_levels[1]
    low, high = low << params.fraction_bits, high << params.fraction_bits
    if integrator > high and state.coarse < params.coarse_codes - 1:
        index, direction = state.coarse, 1
    elif integrator < low and state.coarse > 0:
        index, direction = state.coarse - 1, -1
    else:
        return integrator
    state.coarse += direction
    state.last_move = direction
    integrator = clamp(integrator - direction * state.ratios[index], full)
    state.pending = (index, direction, integrator)
    state.ladder = [(gear, cycles) for gear, cycles in enumerate(params.recentre_dwell) if cycles]
    state.recentres += 1
    if not state.ladder:
        state.pending = None
    return integrator


def step(params, state, table, reference, offset, detector_noise, period_noise, recentring):
    """One reference cycle: decide, filter, modulate, delay, and advance the divider edge."""
    # Decide at the reference edge
    error = state.divider - reference
    early = error - params.detector.offset_s + detector_noise < 0
    sign = 1 if early else -1

    # Filter as the logic does
    in_ladder = bool(state.ladder)
    gear = ladder_gear(params, state)
    kp, ki = params.gears[gear].kp, params.gears[gear].ki
    if in_ladder and params.recentre_ki_shift is not None:
        ki = kp >> params.recentre_ki_shift
    if state.hold:
        # Hold the integral path until the first reversal or the end of the hold
        ki = 0
        state.hold = 0 if (state.last_sign and sign != state.last_sign) else state.hold - 1
    state.last_sign = sign
    full = params.full_scale
    integrator = clamp(state.integrator + sign * ki, full)
    if recentring and gear == params.tracking and not state.ladder:
        integrator = recentre(params, state, integrator)
    control = clamp(integrator + sign * kp, full)
    state.integrator = integrator

    # Modulate the top bits of the control word
    level = control >> (params.fraction_bits - params.modulator_bits)
    fine, state.residue = modulate(level, state.residue, params.modulator_bits)

    # Hold the codes for the latency
    state.pipeline.append((state.coarse, fine))
    coarse_applied, fine_applied = state.pipeline.popleft()
    previous = coarse_applied if state.coarse_applied is None else state.coarse_applied
    state.coarse_applied = coarse_applied

    # Advance the divider edge over this cycle
    # The bank retimes a coarse step a fraction of the cycle after the fine code moves,
    # so that fraction of the cycle still runs at the previous coarse code.
    lag = params.coarse_lag_cycles
    frequency = (lag * table[previous][fine_applied] + (1 - lag) * table[coarse_applied][fine_applied]
                 + offset)
    state.divider += params.division / frequency - params.period + period_noise
    return error, early, fine, control, gear


def _per_cycle(name, value, cycles):
    try:
        array = np.broadcast_to(np.asarray(value, float), (cycles,))
    except ValueError:
        raise ModelError(f"{name} needs one value or one a cycle ({cycles})") from None
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} contains NaN or infinity")
    return array.tolist()


def simulate(params, cycles, state=None, gear=None, reference=0.0, offset=0.0, seed=1,
             recentring=True, rng=None):
    """Run the loop cycle by cycle from a state, by default locked in the tracking gear.

    reference is the reference edge's time deviation (s) and offset the DCO's frequency
    offset from the tuning law (Hz), each a scalar or one value a cycle.
    """
    cycles = _integer("cycles", cycles, 1)
    if state is None:
        state = locked_state(params, params.tracking if gear is None else gear)
    elif gear is not None:
        state.gear = gear
    rng = np.random.default_rng(seed) if rng is None else rng
    table = frequency_table(params)
    references = _per_cycle("reference", reference, cycles)
    offsets = _per_cycle("offset", offset, cycles)
    detector_noise = (rng.standard_normal(cycles) * params.detector.noise_s).tolist()
    period_noise = (rng.standard_normal(cycles) * math.sqrt(dco_period_variance(params))).tolist()

    rows = [step(params, state, table, references[n], offsets[n], detector_noise[n],
                 period_noise[n], recentring) + (state.coarse, state.integrator)
            for n in range(cycles)]
    error, early, fine, control, gears, coarse, integrator = (np.array(column) for column in zip(*rows))
    scale = 2.0 ** params.fraction_bits
    return Trace(error, early.astype(bool), fine, coarse, control / scale, integrator / scale, gears)


def replay(params, state, reference, offset=0.0):
    """Time errors from a state without noise, for comparison with a noiseless transient.

    reference holds the reference edge's deviation (s) in each cycle and offset the DCO's
    frequency offset from the tuning law (Hz).
    """
    references = _per_cycle("reference", reference, len(np.atleast_1d(reference)))
    offsets = _per_cycle("offset", offset, len(references))
    table = frequency_table(params)
    errors = [step(params, state, table, references[n], offsets[n], 0.0, 0.0, False)[0]
              for n in range(len(references))]
    return np.array(errors)


def phase_step_response(params, gear, step_s=30e-12, settle_cycles=512, cycles=512, seed=1):
    """Time error per cycle after a reference phase step, from a settled lock in one gear."""
    state = locked_state(params, gear)
    rng = np.random.default_rng(seed)
    if settle_cycles:
        simulate(params, settle_cycles, state, gear, rng=rng, recentring=False)
    return simulate(params, cycles, state, gear, reference=step_s, rng=rng, recentring=False)


def peak_hit(errors):
    """Largest time error either side of zero."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ModelError("peak_hit needs finite time errors")
    return float(np.max(np.abs(errors)))


@dataclass
class Recentring:
    hit: float
    trace: Trace
    state: LoopState


def recentre_hit(params, direction, residual_hz=0.0, rate_hz=40.0, cycles=2500, seed=1):
    """Peak time error through one re-centring that a drift forces in the given direction.

    The DCO's offset starts with the integrator a quarter LSB inside the re-centring level and
    moves by rate_hz a cycle, upward to drive the integrator up. The crossed step carries an
    extra frequency error of residual_hz.
    """
    if direction not in (1, -1):
        raise ModelError(f"direction must be 1 or -1, got {direction}")
    _positive("rate_hz", rate_hz)
    coarse, _ = lock_codes(params)
    low, high = params.recentre_levels
    start = (high if direction > 0 else low) - direction / 4
    index = coarse if direction > 0 else coarse - 1
    errors = list(params.coarse_step_error_hz or [0.0] * (params.coarse_codes - 1))
    errors[index] += residual_hz
    params = replace(params, coarse_step_error_hz=tuple(errors))

    # Offset the DCO so that the target needs the start level
    law_frequency = float(params.tuning.frequency(coarse, start) + coarse_offsets(params)[coarse])
    first = params.target_hz - law_frequency
    state = locked_state(params, params.tracking, coarse, law_frequency)
    offsets = first + direction * rate_hz * np.arange(cycles)
    trace = simulate(params, cycles, state, params.tracking, offset=offsets, seed=seed)
    if state.recentres == 0:
        raise ModelError(f"no re-centring within {cycles} cycles of the ramp")
    return Recentring(peak_hit(trace.time_error), trace, state)


def ramp_offsets(drift, low_c, high_c, rate_hz):
    """Temperatures and DCO offsets from low_c to high_c and back, at most rate_hz a cycle."""
    _positive("rate_hz", rate_hz)
    if not high_c > low_c:
        raise ModelError(f"ramp needs high_c above low_c, got {low_c} and {high_c}")
    corners = [low_c] + [t for t in drift.temperature_c if low_c < t < high_c] + [high_c]
    temperatures = []
    for start, stop in zip(corners, corners[1:]):
        change = abs(float(drift.offset(stop) - drift.offset(start)))
        count = max(1, math.ceil(change / rate_hz))
        temperatures.append(np.linspace(start, stop, count, endpoint=False))
    rising = np.concatenate(temperatures + [[high_c]])
    temperature = np.concatenate([rising, rising[-2::-1]])
    return temperature, drift.offset(temperature)


@dataclass
class DriftRun:
    trace: Trace
    state: LoopState
    temperature: np.ndarray
    held: bool
    hit: float
    recentres: int


def lock_held(params, trace):
    """LOCK stays up while the time error keeps within one latched count of its start and the
    integrator never rests on a rail for a whole window."""
    count_step = COUNT_PRESCALE / params.target_hz
    slipped = np.max(np.abs(trace.time_error - trace.time_error[0])) >= count_step
    railed = (trace.integrator <= 0) | (trace.integrator >= params.fine_units)
    longest, run = 0, 0
    for at_rail in railed:
        run = run + 1 if at_rail else 0
        longest = max(longest, run)
    return not slipped and longest < params.window_cycles


def recentring_hit(params, trace):
    """Largest time error from each coarse move to a window after its ladder."""
    moves = np.flatnonzero(np.diff(trace.coarse)) + 1
    if moves.size == 0:
        return 0.0
    span = sum(params.recentre_dwell) + params.window_cycles
    return max(peak_hit(trace.time_error[move:move + span]) for move in moves)


def drift_ramp(params, low_c=-40.0, high_c=125.0, rate_hz=40.0, seed=1):
    """Junction temperature from low_c to high_c and back, the drift moving rate_hz a cycle.

    The ramp is far faster than a real one so that it fits a short run, yet slower than the
    tracking gear's integral step, which is what the loop needs to follow it.
    """
    temperature, offsets = ramp_offsets(params.drift, low_c, high_c, rate_hz)
    if np.ptp(offsets) == 0:
        raise ModelError("the drift table gives no frequency change over the ramp")

    # Lock at the starting temperature
    state = locked_state(params, params.tracking, frequency=params.target_hz - offsets[0])
    trace = simulate(params, temperature.size, state, params.tracking, offset=offsets, seed=seed)
    return DriftRun(trace, state, temperature, lock_held(params, trace),
                    recentring_hit(params, trace), state.recentres)


# Cold start

def startup_time(params):
    """Counts at the band's two ends after each bias change, then the margin code's wait."""
    startup = params.startup
    if startup.oscillating_bias > startup.highest_bias:
        raise ModelError(f"calibration failure: no oscillation up to bias code {startup.highest_bias}")
    accepted = max(startup.oscillating_bias, startup.default_bias)
    checks = accepted - startup.default_bias + 1
    check = startup.wait_s + 2 * startup.window_cycles * params.period
    margin_code = min(accepted + startup.margin, startup.highest_bias)
    return checks * check + (startup.wait_s if margin_code != accepted else 0.0)


def latched_count(frequency, cycles, period, phase):
    """Latched state moves over a window; phase is the count's fraction at the window start."""
    return math.floor(phase + frequency / COUNT_PRESCALE * cycles * period) - math.floor(phase)


@dataclass
class SearchResult:
    coarse: int
    counts: list
    duration: float
    residual_hz: float


def band_search(params, rng):
    """Counts at both band ends at mid fine code, then a window at each secant's code.

    Each count is read as a frequency over its own window, so that windows of different
    lengths compare. The next code is the secant from the latest count and the nearest
    count at another code, and the code after the last window is the search's result.
    """
    search = params.search
    table = frequency_table(params)
    middle = params.fine_units // 2
    top = params.coarse_codes - 1
    target = params.target_hz

    def estimate(code, cycles):
        count = latched_count(table[code][middle], cycles, params.period, rng.random())
        return code, count * COUNT_PRESCALE / (cycles * params.period), cycles

    def secant(points):
        code, frequency, _ = points[-1]
        others = [point for point in points[:-1] if point[0] != code and point[1] != frequency]
        if not others:
            return code
        other, other_frequency, _ = min(others, key=lambda point: abs(point[1] - target))
        slope = (frequency - other_frequency) / (code - other)
        return int(np.clip(round(code + (target - frequency) / slope), 0, top))

    points = [estimate(0, search.window_cycles), estimate(top, search.window_cycles)]
    cycles = search.window_cycles
    code = secant(points)
    for _ in range(1 + search.refinements):
        cycles *= search.growth
        points.append(estimate(code, cycles))
        code = secant(points)
    duration = sum(cycles for _, _, cycles in points) * params.period
    return SearchResult(code, points, duration, table[code][middle] - params.target_hz)


def balanced(signs, bound):
    return abs(int(np.sum(np.where(signs, 1, -1)))) <= bound


def run_window(params, state, gear, rng):
    return simulate(params, params.window_cycles, state, gear, rng=rng, recentring=False)


def last_cycles(first, second, size):
    """The last size cycles of two traces run one after the other."""
    if first is None:
        return second
    joined = (np.concatenate([a, b])[-size:] for a, b in zip(vars(first).values(), vars(second).values()))
    return Trace(*joined)


def settled(params, history, test):
    """The settle test on the last window of a history of cycles."""
    size = params.window_cycles
    window = Trace(*(values[-size:] for values in vars(history).values()))
    if window.early.size < size or not balanced(window.early, params.sign_bound):
        return False
    if test.halves and not (balanced(window.early[:size // 2], params.sign_bound)
                            and balanced(window.early[size // 2:], params.sign_bound)):
        return False
    if test.still_lsb is not None:
        moved = abs(math.floor(window.integrator[-1]) - math.floor(window.integrator[0]))
        if moved > test.still_lsb:
            return False
    if test.mean_lsb is not None:
        if history.control.size < 2 * size:
            return False
        change = abs(np.mean(history.control[-size:]) - np.mean(history.control[-2 * size:-size]))
        if change > test.mean_lsb:
            return False
    return True


def settle_gear(params, state, gear, dwell, rng, load_mean, test=None):
    """Checks in one gear until its dwell has passed and the last window has settled.

    Returns the time taken and the last window.
    """
    test = params.settle if test is None else test
    size = params.window_cycles
    keep = 2 * size if test.mean_lsb is not None else size
    history, elapsed = None, 0
    while elapsed < params.timeout_windows * size:
        history = last_cycles(history, simulate(params, test.check_cycles, state, gear, rng=rng,
                                                recentring=False), keep)
        elapsed += test.check_cycles
        if elapsed >= max(dwell, size) and settled(params, history, test):
            window = Trace(*(values[-size:] for values in vars(history).values()))
            if load_mean:
                state.integrator = round(np.mean(window.control) * 2 ** params.fraction_bits)
            return elapsed * params.period, window
    raise ModelError(f"gear {gear} did not settle within {params.timeout_windows} windows")


def acquisition_run(params, coarse, phase, rng):
    """Synchronous restart at a phase error, integrator at mid-range, the high gear."""
    middle = params.fine_units // 2
    state = LoopState(coarse, middle << params.fraction_bits, 0, phase,
                      deque([(coarse, middle)] * params.latency_cycles), 0, initial_ratios(params),
                      hold=params.integral_hold_cycles)
    duration, _ = settle_gear(params, state, 0, params.gears[0].dwell, rng,
                              load_mean=params.acquisition_loads_mean)
    state.hold = 0
    return duration, state


def worst_case(runs):
    """The run of longest duration from (duration, state) pairs."""
    if not runs:
        raise ModelError("worst_case needs at least one run")
    return max(runs, key=lambda run: run[0])


@dataclass
class GainResult:
    duration: float
    k_fine_measured: float
    step_units: int
    cycles_between: int
    cycles_up: int
    cycles_back: int
    phase_left: float


def measure_gain(params, state):
    """Fine step to the farther rail, cycles between two latched state moves, then back."""
    scale = 2 ** params.fraction_bits
    level = state.integrator / scale
    code = round(level)
    units = params.fine_units
    rail = units if code <= units / 2 else 0
    step_units = rail - code
    back = int(np.clip(code - step_units, 0, units))
    if step_units == 0:
        raise ModelError("fine code at both rails, no step for the gain measurement")

    # Time error gained a cycle at each code, against the lock
    law = params.tuning
    coarse = state.coarse

    def slope(fine):
        return params.division / float(law.frequency(coarse, fine)) - params.period

    moved = slope(rail) - slope(level)
    returned = slope(back) - slope(level)
    if returned * moved >= 0:
        raise ModelError(f"gain measurement from fine level {level:.2f} cannot step back past "
                         f"it, so the phase would not return")
    count_step = COUNT_PRESCALE / params.target_hz

    # The first move can come up to one whole step after the code change
    between = math.ceil(count_step / abs(moved))
    up = 2 * between
    cycles_back = math.ceil(up * abs(moved) / abs(returned))
    k_measured = count_step * params.target_hz / (between * params.period * abs(step_units))
    phase_left = up * moved + cycles_back * returned
    state.divider += phase_left
    state.residue = 0
    state.pipeline = deque([(coarse, code)] * params.latency_cycles)
    return GainResult((up + cycles_back) * params.period, k_measured, step_units, between, up,
                      cycles_back, phase_left)


def gear_ladder(params, state, rng):
    """Each gear below tracking for its dwell and a balanced window, loading the window mean."""
    duration = 0.0
    for gear in range(params.tracking):
        duration += settle_gear(params, state, gear, params.gears[gear].dwell, rng, load_mean=True,
                                test=params.ladder_settle)[0]
    state.gear = params.tracking
    return duration


def lock_window(params, trace, start_level, end_level):
    """A window locks when its signs balance, the integrator's LSB holds and no count slips."""
    count_step = COUNT_PRESCALE / params.target_hz
    still = abs(end_level - start_level) <= 1
    slipped = np.max(np.abs(trace.time_error - trace.time_error[0])) >= count_step
    return balanced(trace.early, params.sign_bound) and still and not slipped


def detect_lock(params, state, rng):
    """Tracking windows until one locks."""
    scale = 2 ** params.fraction_bits
    for windows in range(1, params.timeout_windows + 1):
        start_level = state.integrator // scale
        trace = run_window(params, state, params.tracking, rng)
        if lock_window(params, trace, start_level, state.integrator // scale):
            return windows * params.window_cycles * params.period
    raise ModelError(f"no lock within {params.timeout_windows} tracking windows")


@dataclass
class ColdStart:
    durations: dict
    search: SearchResult
    gain: GainResult
    tuned: Parameters

    @property
    def total(self):
        return sum(self.durations.values())


def cold_start(params, seed=1):
    """The whole sequence from power-up, with the worst restart phase of either sign."""
    rng = np.random.default_rng(seed)
    durations = {"startup": startup_time(params)}

    # Find the band
    search = band_search(params, rng)
    durations["search"] = search.duration
    reach = params.k_fine * params.fine_units / 2
    if abs(search.residual_hz) >= reach:
        raise ModelError(f"band search left {search.residual_hz / 1e6:.2f} MHz, beyond the fine "
                         f"range's {reach / 1e6:.2f} MHz")

    # Acquire from both restart phases, keep the slower
    runs = [acquisition_run(params, search.coarse, sign * params.restart_phase_s, rng)
            for sign in (1, -1)]
    durations["acquisition"], state = worst_case(runs)

    # Measure the gain and load the gears scaled by it
    gain = measure_gain(params, state)
    durations["gain"] = gain.duration
    tuned = with_gains(params, gain.k_fine_measured)

    # Shift down and detect lock
    durations["ladder"] = gear_ladder(tuned, state, rng)
    durations["lock_detect"] = detect_lock(tuned, state, rng)
    return ColdStart(durations, search, gain, tuned)


# Command line

def figures(params, seed=1, ramp=False):
    """The model's figures as (name, value) pairs, with the drift ramp's when ramp is set."""
    start = cold_start(params, seed)
    for name, value in start.durations.items():
        log(f"{name.replace('_', ' ')}: {value * 1e6:.3f} us")
    log(f"lock after {start.total * 1e6:.2f} us, measured K_fine "
        f"{start.gain.k_fine_measured / 1e3:.2f} kHz")

    # Judge the tracking loop with the registers the gain measurement set
    tuned = start.tuned
    tracking = tuned.gears[tuned.tracking]
    log(f"tracking registers Kp {tracking.kp}, Ki {tracking.ki} "
        f"({tracking.kp / 2 ** tuned.fraction_bits * tuned.k_fine / 1e3:.2f} kHz a sign)")
    budget = jitter_budget(tuned)
    log(f"detector sigma {budget.sigma * 1e12:.3f} ps, bandwidth {budget.bandwidth_hz / 1e6:.2f} MHz")
    for name in SOURCES:
        log(f"jitter from {name.replace('_', ' ')}: {budget.rms(name) * 1e12:.3f} ps, "
            f"{budget.share_pct(name):.1f} % of the variance")

    # Re-centre both ways with the step error either side
    hits, counts = [], []
    for direction in (1, -1):
        for sign in (1, -1):
            run = recentre_hit(tuned, direction, sign * tuned.recentre_residual_hz, seed=seed)
            hits.append(run.hit)
            counts.append(int(np.count_nonzero(np.diff(run.trace.coarse))))
            log(f"re-centring {'up' if direction > 0 else 'down'} with "
                f"{sign * tuned.recentre_residual_hz / 1e6:+.2f} MHz on the step: "
                f"{counts[-1]} coarse moves, peak {run.hit * 1e12:.1f} ps")
    low, high = tuned.recentre_levels
    widest = tuned.coarse_ratio + abs(tuned.recentre_residual_hz) / tuned.k_fine

    band = np.geomspace(10e3, tuned.reference_hz / 2, GRID_POINTS)
    sampled = integrate_psd(band, folded_reference_psd(band, tuned.noise, tuned.reference_hz))
    rows = [("reference_noise_bandwidth_mhz", tuned.noise.reference_bandwidth_hz / 1e6),
            ("reference_sampled_ps", math.sqrt(sampled) * 1e12),
            ("k_fine_khz", tuned.k_fine / 1e3),
            ("sigma_ps", budget.sigma * 1e12),
            ("bandwidth_mhz", budget.bandwidth_hz / 1e6),
            ("peaking_db", budget.peaking_db),
            ("jitter_ps", budget.total * 1e12)]
    loop = linear_loop(tuned, tuned.tracking)
    for label, factor in (("low", 0.5), ("high", 1.5)):
        rows += [(f"bandwidth_sigma_{label}_mhz", bandwidth(loop, factor * budget.sigma) / 1e6),
                 (f"peaking_sigma_{label}_db", peaking_db(loop, factor * budget.sigma))]
    rows += [(f"jitter_{name}_ps", budget.rms(name) * 1e12) for name in SOURCES]
    rows += [(f"share_{name}_pct", budget.share_pct(name)) for name in SOURCES]
    if tuned.noise.dco_profile_dbc_hz:
        # Judge the loop again with the DCO's 1/f^2 part alone, which shows what its flicker costs
        harmonic = jitter_budget(replace(tuned, noise=replace(tuned.noise, dco_profile_dbc_hz=())))
        log(f"with the DCO's 1/f^2 part alone: sigma {harmonic.sigma * 1e12:.3f} ps, bandwidth "
            f"{harmonic.bandwidth_hz / 1e6:.3f} MHz, jitter {harmonic.total * 1e12:.3f} ps")
        rows += [("harmonic_sigma_ps", harmonic.sigma * 1e12),
                 ("harmonic_bandwidth_mhz", harmonic.bandwidth_hz / 1e6),
                 ("harmonic_peaking_db", harmonic.peaking_db),
                 ("harmonic_jitter_ps", harmonic.total * 1e12)]
    rows += [(f"{name}_us", value * 1e6) for name, value in start.durations.items()]
    rows += [("lock_us", start.total * 1e6),
             ("search_residual_mhz", start.search.residual_hz / 1e6),
             ("k_fine_measured_khz", start.gain.k_fine_measured / 1e3),
             ("tracking_kp", tracking.kp),
             ("tracking_ki", tracking.ki),
             ("recentre_hit_ps", max(hits) * 1e12),
             ("recentre_moves_max", max(counts)),
             ("recentre_margin_lsb", high - low - widest)]
    return rows + (ramp_figures(tuned, seed) if ramp else [])


def ramp_figures(tuned, seed=1):
    """Drift ramp over the junction range with the registers that a cold start loaded."""
    log("drift ramp from -40 to 125 C and back")
    run = drift_ramp(tuned, seed=seed)
    trace = run.trace
    log(f"{trace.time_error.size} cycles, {run.recentres} re-centrings, coarse codes "
        f"{trace.coarse.min()} to {trace.coarse.max()}, LOCK {'held' if run.held else 'lost'}")
    return [("drift_hold", int(run.held)),
            ("drift_hit_ps", run.hit * 1e12),
            ("ramp_peak_ps", peak_hit(trace.time_error) * 1e12),
            ("ramp_recentres", run.recentres)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pll.model", description="phase-domain loop model")
    parser.add_argument("--params", required=True, help="JSON parameter file")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--ramp", action="store_true",
                        help="also hold lock over a drift ramp from -40 to 125 C and back")
    parser.add_argument("--with", dest="overlay", metavar="JSON",
                        help="a second parameter file whose keys replace those of the first")
    args = parser.parse_args(argv)
    try:
        params = load_parameters(args.params, args.overlay)
        log(f"parameters from {args.params}" + (f" with {args.overlay}" if args.overlay else ""))
        rows = figures(params, args.seed, args.ramp)
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
