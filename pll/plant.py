"""Loop plant for the logic bench"""

import math
import re
from pathlib import Path

import numpy as np

from pll import model

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl/pll_logic_pkg.sv"

STATE_BITS = 8
STATES = 2 * STATE_BITS


class PlantError(ValueError):
    """A plant setting outside its domain, or a package constant that cannot be read."""


def package_constant(name, path=PACKAGE):
    """Integer value of `localparam int NAME = N;` in the logic's package."""
    path = Path(path)
    if not path.is_file():
        raise PlantError(f"package {path} not found")
    found = re.findall(rf"localparam\s+int\s+{re.escape(name)}\s*=\s*([^;]+);", path.read_text())
    if len(found) != 1:
        raise PlantError(f"{path.name} defines {name} {len(found)} times, expected once")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise PlantError(f"{name} = {value} is not a plain integer")
    return int(value)


LATENCY_CYCLES = package_constant("LATENCY_CYCLES")

# The bank retimes the coarse bits on the falling edge of the logic clock (PLL analog level)
COARSE_LAG_CYCLES = 0.5


# Johnson counter of the divider

def johnson_state(position):
    """Eight-stage Johnson state at a position of 0 to 15, filling from bit 0."""
    if not isinstance(position, (int, np.integer)) or not 0 <= position < STATES:
        raise PlantError(f"Johnson position must be an integer from 0 to {STATES - 1}, got {position!r}")
    position = int(position)
    if position <= STATE_BITS:
        return (1 << position) - 1
    return 0xFF & ~((1 << (position - STATE_BITS)) - 1)


def johnson_position(state):
    """Position of a legal Johnson state, None for an illegal one."""
    if not isinstance(state, (int, np.integer)) or not 0 <= state < 1 << STATE_BITS:
        raise PlantError(f"Johnson state must be an 8-bit integer, got {state!r}")
    for position in range(STATES):
        if johnson_state(position) == state:
            return position
    return None


def wrap_counts(counts):
    """Phase in divider-input counts wrapped into [-8, 8), the reach of a sampling detector."""
    return (np.asarray(counts, float) + STATES / 2) % STATES - STATES / 2


# Tuning

def law_for(frequency_hz, coarse, fine, coarse_step_hz, fine_lsb_hz):
    """The model's tuning law through one point, with its steps there."""
    return model.TuningLaw.from_steps(frequency_hz, coarse, fine, coarse_step_hz, fine_lsb_hz)


def fine_level(law, coarse, frequency_hz, offset_hz=0.0):
    """Fine level (in LSB, not rounded) at which a coarse code gives the frequency."""
    return float(((frequency_hz - offset_hz) ** -2 - law.a - law.b * coarse) / law.d)


class Plant:
    """DCO, dividers, detector and state latches, one reference cycle at a time.

    The divider's phase is kept as its count of divider-input cycles (the CML divider's
    output, 2 GHz in lock) minus 16 a reference cycle, so lock holds it still.
    """

    def __init__(self, law, coarse_codes=128, fine_units=64, reference_hz=125e6, division=32,
                 step_errors_hz=None, latch_offset_s=125e-12, detector_noise_s=0.3e-12,
                 restart_phase_s=0.0, coarse_lag_cycles=COARSE_LAG_CYCLES, seed=1):
        if not isinstance(law, model.TuningLaw):
            raise PlantError("law must be a model.TuningLaw")
        if division != model.COUNT_PRESCALE * STATES:
            raise PlantError(f"division must be {model.COUNT_PRESCALE * STATES}, got {division}")
        self.law = law
        self.coarse_codes = coarse_codes
        self.fine_units = fine_units
        self.reference_hz = reference_hz
        self.period = 1 / reference_hz
        self.target_hz = reference_hz * division
        errors = np.zeros(coarse_codes - 1) if step_errors_hz is None else np.asarray(step_errors_hz, float)
        if errors.shape != (coarse_codes - 1,):
            raise PlantError(f"step_errors_hz needs {coarse_codes - 1} entries")
        self.offsets = -np.concatenate([[0.0], np.cumsum(errors)])
        self.latch_offset_s = latch_offset_s
        self.detector_noise_s = detector_noise_s
        self.restart_phase_s = restart_phase_s
        if not 0 <= coarse_lag_cycles < 1:
            raise PlantError(f"coarse_lag_cycles {coarse_lag_cycles} must lie in [0, 1)")
        self.coarse_lag_cycles = coarse_lag_cycles
        self.coarse_applied = None
        self.rng = np.random.default_rng(seed)

        # Settings a case can change while it runs
        self.frequency_offset_hz = 0.0
        self.ramp_hz = 0.0
        self.reference_delay_s = 0.0
        self.live_bias = set(range(16))
        self.dead = False
        self.free_run_hz = None
        self.stuck_early = None

        # State
        self.phase = 0.0
        self.restart_pending = False
        self.cycle = 0
        self.frequency_hz = 0.0

    def frequency(self, coarse, fine):
        """DCO frequency at the codes with the step errors and the offsets in force."""
        if not 0 <= coarse < self.coarse_codes or not 0 <= fine <= self.fine_units:
            raise PlantError(f"codes outside the banks: coarse {coarse}, fine {fine}")
        return (float(self.law.frequency(coarse, fine)) + self.offsets[coarse]
                + self.frequency_offset_hz)

    def oscillating(self, bias):
        return not self.dead and bias in self.live_bias

    def time_error(self):
        """Divider edge minus reference edge (s) at the last decision, within half a period."""
        frequency = self.frequency_hz if self.frequency_hz > 0 else self.target_hz
        return -float(wrap_counts(self.sampled)) * model.COUNT_PRESCALE / frequency

    def advance(self, coarse, fine, bias, restart):
        """Run one reference cycle at the codes, then decide and latch at the next edge.

        Returns (early, state) as the detector and the latches give them at that edge.
        """
        if restart:
            self.restart_pending = True
        self.frequency_offset_hz += self.ramp_hz
        running = self.oscillating(bias)
        previous = coarse if self.coarse_applied is None else self.coarse_applied
        self.coarse_applied = coarse
        lag = self.coarse_lag_cycles
        self.frequency_hz = (lag * self.frequency(previous, fine) + (1 - lag) * self.frequency(coarse, fine)
                             if running else 0.0)
        if running:
            self.phase += self.frequency_hz / model.COUNT_PRESCALE * self.period - STATES
        elif self.free_run_hz is not None:
            self.phase += self.free_run_hz * STATES * self.period - STATES
        else:
            self.phase -= STATES
        self.phase %= STATES * 1 << 20

        # A synchronous restart puts the divider edge at a fixed delay after this edge
        rate = (self.frequency_hz if running else self.target_hz) / model.COUNT_PRESCALE
        if self.restart_pending:
            self.restart_pending = False
            self.phase = -self.restart_phase_s * rate

        # Decide and latch at the reference edge
        at_reference = self.phase + self.reference_delay_s * rate
        self.sampled = at_reference
        # A stopped divider holds DIV at one level, which the detector reads without noise
        noise = self.rng.standard_normal() * self.detector_noise_s * rate
        if not running and self.free_run_hz is None:
            noise = 0.0
        early = bool(((at_reference + noise) % STATES) < STATES / 2)
        if self.stuck_early is not None:
            early = bool(self.stuck_early)
        position = int(math.floor(at_reference + self.latch_offset_s * rate)) % STATES
        self.cycle += 1
        return early, johnson_state(position)


# Measurements on the bench's records

def slope_changes(errors, signs):
    """Change of the time error's slope at each detector reversal, in s a cycle.

    errors[n] is the time error decided at edge n and signs[n] that decision. The
    correction of decision n shows in the step from n + 1 to n + 2, so a reversal at n
    is judged by the slope change between edges n - 1 to n + 1 and n + 1 to n + 2.
    Returns (reversal index, slope change) pairs, each signed so that a correction
    against the new sign is positive (an early decision must make the error rise).
    """
    errors = np.asarray(errors, float)
    signs = np.asarray(signs, bool)
    if errors.ndim != 1 or errors.shape != signs.shape or errors.size < 4:
        raise PlantError("slope_changes needs equal 1-D records of at least 4 cycles")
    if not np.all(np.isfinite(errors)):
        raise PlantError("slope_changes got NaN or infinity")
    changes = []
    for n in range(1, errors.size - 2):
        if signs[n] == signs[n - 1]:
            continue
        before = errors[n + 1] - errors[n]
        after = errors[n + 2] - errors[n + 1]
        direction = 1.0 if signs[n] else -1.0
        changes.append((n, direction * (after - before)))
    return changes


def peak(values):
    """Largest magnitude of a finite record."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise PlantError("peak needs a finite, non-empty record")
    return float(np.max(np.abs(values)))
