"""Logic cases around the phase-domain plant"""

import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import model, plant  # noqa: E402

REFERENCE_NS = 8
TARGET_HZ = 4.0e9
DEFAULT_BIAS = 10
FRACTION = 1 << 16
TRACKING_HZ = 23438

# Register map, as in the package
CTRL, BIAS, MANUAL, DWELL, LOCKDET, KFINE_SET = 0x00, 0x01, 0x02, 0x03, 0x04, 0x05
GEARS_HZ, STATUS, CODES, KFINE, INTEGRATOR, SEARCH, RECENTRES, SCALED = (
    0x08, 0x10, 0x11, 0x12, 0x13, 0x14, 0x15, 0x18)

IDLE, STARTUP, SEARCHING, ACQUIRE, GAIN, LADDER, TRACK, MANUAL_STATE, FAIL, SCALE = range(10)
STATE_NAMES = ["idle", "start-up", "search", "acquire", "gain", "ladder", "track", "manual",
               "fail", "scale"]
CAUSES = ["no_oscillation", "no_margin", "band_range", "gain_range", "ladder_timeout"]

REVERSED = os.environ.get("LOGIC_REVERSE", "0") == "1"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.json"))
RECORDS = os.environ.get("LOGIC_RECORDS")


def nominal_law(coarse=59, fine=32.0, coarse_step=5.3e6, fine_lsb=2.0e5):
    """Tuning at tt (5.3 MHz coarse step, 200 kHz fine step), through 4 GHz at the given codes."""
    return plant.law_for(TARGET_HZ, coarse, fine, coarse_step, fine_lsb)


def unsigned(signal):
    """A signal's value as an unsigned integer, None when any bit is unknown."""
    try:
        return int(signal.value)
    except ValueError:
        return None


class Bench:
    """The logic, its plant and the records of one case."""

    def __init__(self, dut, name, loop):
        self.dut = dut
        self.name = name
        self.plant = loop
        self.failures = []
        self.figures = {}
        self.unknown_cycles = 0
        self.pending = (False, plant.johnson_state(0))
        self.watch_unknown = True
        self.watch_counts = False
        self.windows = []
        self.probe_modulator = False
        self.modulator_errors = 0
        self.modulator_checks = 0
        self.predicted_code = None
        self.records = {key: [] for key in ("coarse", "fine", "bias", "lock", "state", "error",
                                            "early", "integrator", "gear", "restart", "out_enable")}

    @classmethod
    async def create(cls, dut, name, loop):
        bench = cls(dut, name, loop)
        log(f"case {name}: start")
        cocotb.start_soon(Clock(dut.clk, REFERENCE_NS, unit="ns").start(start_high=False))
        await bench.reset()
        return bench

    # Bus and reset

    async def reset(self, release_ps=4000):
        """Assert reset, then release it release_ps after a rising clock edge."""
        dut = self.dut
        dut.we.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.early.value = 0
        dut.divider_state.value = 0
        dut.rst_n.value = 0
        await RisingEdge(dut.clk)
        await RisingEdge(dut.clk)
        await Timer(release_ps, unit="ps")
        dut.rst_n.value = 1
        await FallingEdge(dut.clk)
        await self.cycles(3)

    async def write(self, address, data):
        self.dut.addr.value = address
        self.dut.wdata.value = data
        self.dut.we.value = 1
        await self.cycles(1)
        self.dut.we.value = 0

    async def read(self, address):
        self.dut.addr.value = address
        await Timer(1, unit="ps")
        value = unsigned(self.dut.rdata)
        if value is None:
            self.check(False, f"register 0x{address:02x} reads unknown bits")
            return 0
        return value

    # One reference cycle from falling edge to falling edge

    async def cycles(self, count=1):
        dut = self.dut
        for _ in range(count):
            await FallingEdge(dut.clk)
            outputs = [unsigned(dut.coarse), unsigned(dut.fine), unsigned(dut.bias),
                       unsigned(dut.restart), unsigned(dut.lock), unsigned(dut.out_enable),
                       unsigned(dut.out_select)]
            if any(value is None for value in outputs):
                if self.watch_unknown:
                    self.unknown_cycles += 1
                coarse, fine, bias, restart, lock, out_enable = 0, 0, 0, 0, 0, 0
            else:
                coarse, fine, bias, restart, lock, out_enable = outputs[:6]
                fine = bin(fine).count("1")

            # Compare the fine code with the model's modulator step
            if self.predicted_code is not None:
                self.modulator_checks += 1
                if fine != self.predicted_code:
                    self.modulator_errors += 1
                self.predicted_code = None

            # Record a finished count window with the code it was taken at
            if self.watch_counts and unsigned(dut.sequencer.count_done) == 1:
                count = unsigned(dut.sequencer.count_sum)
                width = len(dut.sequencer.count_sum)
                if count is not None and count >= 1 << (width - 1):
                    count -= 1 << width
                self.windows.append((unsigned(dut.sequencer.coarse),
                                     unsigned(dut.sequencer.count_length), count))

            # Present the last edge's decision, as the retiming flop does on this edge
            early, state = self.pending
            dut.early.value = int(early != REVERSED)
            dut.divider_state.value = state
            self.pending = self.plant.advance(coarse, fine, bias, restart)
            if self.probe_modulator and unsigned(dut.sequencer.closed) == 1:
                await Timer(1, unit="ps")
                control = unsigned(dut.control)
                residue = unsigned(dut.modulator.residue)
                if control is not None and residue is not None:
                    self.predicted_code = model.modulate(control >> 8, residue, 8)[0]

            records = self.records
            records["coarse"].append(coarse)
            records["fine"].append(fine)
            records["bias"].append(bias)
            records["lock"].append(lock)
            records["restart"].append(restart)
            records["out_enable"].append(out_enable)
            records["state"].append(unsigned(dut.sequencer.state))
            records["gear"].append(unsigned(dut.sequencer.gear_now))
            records["integrator"].append((unsigned(dut.integrator) or 0) / FRACTION)
            records["error"].append(self.plant.time_error())
            records["early"].append(self.pending[0])

    async def run_until(self, condition, limit):
        """Cycles until condition() holds, at most limit. Returns the cycles taken or None."""
        for count in range(limit):
            if condition():
                return count
            await self.cycles(1)
        return None

    # Status

    @property
    def state(self):
        return unsigned(self.dut.sequencer.state)

    @property
    def lock(self):
        return unsigned(self.dut.lock) == 1

    async def status(self):
        word = await self.read(STATUS)
        return dict(state=word & 0xF, lock=(word >> 4) & 1, loss=(word >> 5) & 1,
                    cal_fail=(word >> 6) & 1,
                    causes={name: (word >> (7 + index)) & 1 for index, name in enumerate(CAUSES)},
                    gear=(word >> 12) & 3, bias=(word >> 16) & 0xF, out_enable=(word >> 20) & 1,
                    out_select=(word >> 21) & 1, recentring=(word >> 22) & 1)

    # Sequences

    async def cold_start(self, auto_relock=False):
        await self.write(CTRL, 1 | (int(auto_relock) << 3))

    async def warm_start(self, coarse, fine, gear, measure=False, restart=False, k_fine=None,
                         auto_relock=False):
        if k_fine is not None:
            await self.write(KFINE_SET, int(k_fine))
        await self.write(MANUAL, coarse | (fine << 8) | (gear << 16))
        await self.write(CTRL, 1 | (1 << 1) | (int(auto_relock) << 3) | (int(restart) << 6)
                         | (int(measure) << 7))

    async def stop(self):
        await self.write(CTRL, 0)
        await self.cycles(2)

    # Results

    def check(self, condition, message):
        if not condition:
            self.failures.append(message)
            log(f"  FAIL {self.name}: {message}")
        return bool(condition)

    def figure(self, name, value, unit=""):
        self.figures[name] = value
        log(f"  {name} = {value:.4g}{(' ' + unit) if unit else ''}")

    def finish(self):
        self.check(self.unknown_cycles == 0, f"{self.unknown_cycles} cycles with unknown outputs")
        result = "pass" if not self.failures else f"FAIL ({len(self.failures)} checks)"
        log(f"case {self.name}: {result}")
        results = json.loads(RESULTS.read_text()) if RESULTS.exists() else {}
        results[self.name] = dict(failures=self.failures, figures=self.figures)
        RESULTS.write_text(json.dumps(results, indent=1))
        if RECORDS:
            Path(RECORDS).mkdir(parents=True, exist_ok=True)
            (Path(RECORDS) / f"{self.name}.json").write_text(json.dumps(self.records, default=float))

    def durations(self):
        """Cycles spent in each state, in order of entry."""
        spans = []
        for state in self.records["state"]:
            if spans and spans[-1][0] == state:
                spans[-1][1] += 1
            else:
                spans.append([state, 1])
        return [(STATE_NAMES[state] if state is not None else "unknown", count) for state, count in spans]

    def first(self, key, value, start=0):
        """First cycle index from start at which a record holds the value, or None."""
        for index in range(start, len(self.records[key])):
            if self.records[key][index] == value:
                return index
        return None


def log(message):
    print(message, flush=True)




def lock_level(law, coarse, loop=None):
    """Fine level for 4 GHz at a coarse code, with the plant's step errors when given."""
    offset = 0.0 if loop is None else loop.offsets[coarse] + loop.frequency_offset_hz
    return plant.fine_level(law, coarse, TARGET_HZ, offset)


def expected_count(loop, coarse, fine, window):
    """Latched state moves over a window at a code, less 16 a cycle."""
    frequency = loop.frequency(coarse, fine)
    return (frequency / model.COUNT_PRESCALE * REFERENCE_NS * 1e-9 - plant.STATES) * window


def window_ok(bench, fine=32):
    """Every count window read within one count of the plant's frequency."""
    worst = 0.0
    for coarse, window, count in bench.windows:
        worst = max(worst, abs(count - expected_count(bench.plant, coarse, fine, window)))
    return worst


async def settle_lock(bench, limit):
    """Cycles until LOCK, or None if the loop failed or ran out of cycles unlocked."""
    taken = await bench.run_until(lambda: bench.lock or bench.state == FAIL, limit)
    if not bench.lock:
        return None
    offset = plant.peak(bench.records["error"][-8:])
    bench.check(offset < 20e-12, f"LOCK with the divider {offset * 1e12:.0f} ps off the reference")
    return taken


async def scaled_gains(bench):
    return [await bench.read(SCALED + index) for index in range(8)]


def expected_scaled(gain_hz, k_fine):
    """The gain scaler's arithmetic: a reciprocal of K_fine, then a product."""
    inverse = (1 << 40) // max(int(k_fine), 16384)
    return min((int(gain_hz) * inverse) >> 24, (1 << 24) - 1)


async def check_scaled(bench, gains, k_fine, label):
    gains_hz = [await bench.read(GEARS_HZ + index) for index in range(8)]
    wrong = [index for index, value in enumerate(gains)
             if value != expected_scaled(gains_hz[index], k_fine)]
    bench.check(not wrong, f"{label}: scaled gains {wrong} differ from Hz over {k_fine} Hz")
    bench.check(all(value > 0 for value in gains[1::2]), f"{label}: a Ki scales to zero")


# Cold start

@cocotb.test()
async def cold_start_lock(dut):
    """Cold start at the plan's tuning: start-up, search, gain, ladder, lock and the output."""
    law = nominal_law(fine=37.3)
    bench = await Bench.create(dut, "cold_start_lock", plant.Plant(law))
    await bench.write(CTRL, 1 | (1 << 4))
    taken = await settle_lock(bench, 3000)
    status = await bench.status()
    bench.check(taken is not None and status["lock"], f"no lock within 3000 cycles, state "
                f"{STATE_NAMES[status['state']]}, causes {status['causes']}")
    log(f"  steps: {bench.durations()}")
    if taken is None:
        bench.finish()
        return
    lock_us = taken * REFERENCE_NS / 1e3
    bench.figure("lock_us", lock_us, "us")
    bench.check(lock_us < 15, "lock takes 15 us or more")
    enabled = await bench.run_until(lambda: unsigned(dut.out_enable) == 1, 16)
    bench.check(enabled is not None, "output not enabled after LOCK")
    first_lock = bench.first("lock", 1)
    bench.check(not any(bench.records["out_enable"][:first_lock]), "output enabled before LOCK")
    first_track = bench.first("state", TRACK)

    # Fine step and gains
    k_fine = await bench.read(KFINE)
    true_k = float(law.fine_lsb(bench.records["coarse"][-1], lock_level(law, bench.records["coarse"][-1])))
    bench.figure("k_fine_khz", k_fine / 1e3, "kHz")
    bench.check(abs(k_fine / true_k - 1) < 0.1, f"K_fine {k_fine} Hz against {true_k:.0f} Hz")
    await check_scaled(bench, await scaled_gains(bench), k_fine, "after calibration")

    # Time error after the last shift and in steady tracking
    await bench.cycles(512)
    errors = bench.records["error"]
    after_shift = plant.peak(errors[first_track:first_track + 256]) * 1e12
    steady = plant.peak(errors[-256:]) * 1e12
    bench.figure("last_shift_peak_ps", after_shift, "ps")
    bench.figure("tracking_peak_ps", steady, "ps")
    bench.check(after_shift < 1.5, "time error after the last shift reaches 1.5 ps")
    bench.check(all(bench.records["lock"][-512:]), "LOCK fell in steady tracking")
    bench.finish()


@cocotb.test()
async def search_named_case(dut):
    """Code 64 runs 149 MHz fast: the search reads counts, not the wrapped sign."""
    law = plant.law_for(TARGET_HZ + 149e6, 64, 32.0, 5.3e6, 2.0e5)
    loop = plant.Plant(law)
    bench = await Bench.create(dut, "search_named_case", loop)
    bench.watch_counts = True
    ideal = model.lock_codes(replace_law(law))[0]
    await bench.cold_start()
    await bench.run_until(lambda: bench.state in (ACQUIRE, FAIL), 1500)
    code = bench.records["coarse"][-1]
    level = lock_level(law, code)
    worst = window_ok(bench)
    bench.figure("search_code", code)
    bench.figure("target_level_lsb", level, "LSB")
    bench.figure("worst_count_error", worst, "counts")
    bench.check(bench.state == ACQUIRE, f"search ended in {STATE_NAMES[bench.state]}")
    bench.check(abs(code - ideal) <= 1, f"search ended at code {code}, the target lies at {ideal}")
    bench.check(16 <= level <= 48, f"target at fine level {level:.1f}, outside the middle half")
    bench.check(worst <= 1.5, f"a window count is {worst:.2f} counts off the plant's frequency")

    # The detector alone over 24 cycles at code 64 wraps and gives both signs
    probe = plant.Plant(law, detector_noise_s=0.0)
    signs = [probe.advance(64, 32, 10, False)[0] for _ in range(24)]
    bench.check(0 < sum(signs) < 24, "the plant's detector does not wrap at 149 MHz")
    bench.figure("early_signs_of_24", sum(signs))
    bench.finish()


def replace_law(law, coarse_codes=128):
    """Model parameters at the plan's numbers with another tuning law."""
    from dataclasses import replace
    params = model.load_parameters(ROOT / "tests/cases/model_tt.json")
    return replace(params, tuning=law, coarse_codes=coarse_codes)


CORNER_STEPS = {"tt": (5.3e6, 2.0e5), "ss": (5.0e6, 1.85e5), "ff": (5.6e6, 2.15e5)}


@cocotb.test()
async def search_targets(dut):
    """Searches at each corner's steps for targets across the coarse range."""
    bench = await Bench.create(dut, "search_targets", plant.Plant(nominal_law()))
    bench.watch_counts = True
    worst_level = 0.0
    for corner, (step, lsb) in CORNER_STEPS.items():
        for target, fraction in ((1, 5.2), (32, -6.1), (60, 3.3), (80, -4.4), (100, 7.1)):
            law = plant.law_for(TARGET_HZ, target, 32 + fraction, step, lsb)
            bench.plant = plant.Plant(law, seed=target)
            bench.windows = []
            await bench.cold_start()
            await bench.run_until(lambda: bench.state in (ACQUIRE, FAIL), 1500)
            code = bench.records["coarse"][-1]
            level = lock_level(law, code)
            ideal = model.lock_codes(replace_law(law))[0]
            worst = window_ok(bench)
            log(f"  {corner} target code {target}: code {code}, level {level:.1f}, "
                f"count error {worst:.2f}")
            worst_level = max(worst_level, abs(level - 32))
            bench.check(bench.state == ACQUIRE, f"{corner} code {target}: ended in "
                        f"{STATE_NAMES[bench.state]}")
            bench.check(abs(code - ideal) <= 1, f"{corner} code {target}: ended at {code}")
            bench.check(16 <= level <= 48, f"{corner} code {target}: level {level:.1f}")
            bench.check(worst <= 1.5, f"{corner} code {target}: count {worst:.2f} off")
            await bench.stop()
    bench.figure("worst_level_from_middle_lsb", worst_level, "LSB")
    bench.finish()


# Gain measurement

async def warm_measure(bench, law, coarse, fine, k_fine=None):
    """Warm start with a gain measurement, run to the first shift after it."""
    await bench.warm_start(coarse, fine, 0, measure=True, k_fine=k_fine)
    await bench.run_until(lambda: bench.state in (LADDER, FAIL), 1200)
    measured_at = len(bench.records["state"])
    await bench.run_until(lambda: unsigned(bench.dut.sequencer.gear) != 0 or bench.state == FAIL, 800)
    shift = len(bench.records["state"])
    k_measured = await bench.read(KFINE)
    level = lock_level(law, coarse)
    true_k = float(law.fine_lsb(coarse, level))
    errors = bench.records["error"][shift - 8:shift + 1]
    return k_measured, true_k, plant.peak(errors) if errors else float("inf"), measured_at


@cocotb.test()
async def gain_lock_codes(dut):
    """K_fine from lock at fine codes 10, 32 and 54, and the time error at the next shift."""
    bench = await Bench.create(dut, "gain_lock_codes", plant.Plant(nominal_law()))
    for code in (10, 32, 54):
        law = nominal_law(fine=code + 0.3)
        bench.plant = plant.Plant(law, seed=code)
        k_measured, true_k, shift_error, _ = await warm_measure(bench, law, 59, code)
        error_pct = 100 * (k_measured / true_k - 1)
        log(f"  lock code {code}: K_fine {k_measured} Hz against {true_k:.0f} Hz ({error_pct:+.1f} %), "
            f"{shift_error * 1e12:.1f} ps at the shift")
        bench.check(abs(error_pct) < 10, f"lock code {code}: K_fine {error_pct:+.1f} % off")
        bench.check(shift_error < 20e-12, f"lock code {code}: {shift_error * 1e12:.1f} ps at the shift")
        await check_scaled(bench, await scaled_gains(bench), k_measured, f"lock code {code}")
        bench.figure(f"k_fine_error_pct_{code}", error_pct, "%")
        await bench.stop()
    bench.finish()


@cocotb.test()
async def gain_lock_phase(dut):
    """K_fine with the latch at 0, 30, 250 and 470 ps after a state change, both step directions."""
    bench = await Bench.create(dut, "gain_lock_phase", plant.Plant(nominal_law()))
    worst = 0.0
    for code in (20, 44):
        for offset_ps in (0, 30, 250, 470):
            law = nominal_law(fine=code + 0.4)
            bench.plant = plant.Plant(law, latch_offset_s=offset_ps * 1e-12, seed=offset_ps + code)
            k_measured, true_k, _, _ = await warm_measure(bench, law, 59, code)
            error_pct = 100 * (k_measured / true_k - 1)
            worst = max(worst, abs(error_pct))
            log(f"  lock code {code}, latch {offset_ps} ps after a change: {error_pct:+.1f} %")
            bench.check(abs(error_pct) < 10, f"code {code}, {offset_ps} ps: K_fine {error_pct:+.1f} % off")
            await bench.stop()
    bench.figure("worst_k_fine_error_pct", worst, "%")
    bench.finish()


@cocotb.test()
async def gain_scaling(dut):
    """Cold starts at a fine step of 150 and 260 kHz: gains follow the measured step."""
    bench = await Bench.create(dut, "gain_scaling", plant.Plant(nominal_law()))
    for lsb in (150e3, 260e3):
        law = nominal_law(fine=30.6, fine_lsb=lsb)
        bench.plant = plant.Plant(law, seed=int(lsb / 1e3))
        await bench.cold_start()
        taken = await settle_lock(bench, 3000)
        k_fine = await bench.read(KFINE)
        gains = await scaled_gains(bench)
        tracking_hz = gains[6] / FRACTION * k_fine
        log(f"  fine step {lsb / 1e3:.0f} kHz: measured {k_fine / 1e3:.1f} kHz, tracking "
            f"Kp x K_fine {tracking_hz / 1e3:.2f} kHz, lock {taken}")
        bench.check(taken is not None and bench.lock, f"{lsb / 1e3:.0f} kHz: no lock")
        bench.check(abs(k_fine / lsb - 1) < 0.1, f"{lsb / 1e3:.0f} kHz: K_fine {k_fine} Hz")
        true_tracking = gains[6] / FRACTION * lsb
        bench.check(abs(true_tracking / TRACKING_HZ - 1) < 0.1,
                    f"{lsb / 1e3:.0f} kHz: tracking gain {true_tracking:.0f} Hz at the true step")
        await check_scaled(bench, gains, k_fine, f"{lsb / 1e3:.0f} kHz")
        await bench.stop()
    bench.finish()


@cocotb.test()
async def ki_nonzero(dut):
    """Every gear keeps a non-zero Ki for K_fine from 100 to 400 kHz."""
    bench = await Bench.create(dut, "ki_nonzero", plant.Plant(nominal_law()))
    for k_fine in (100e3, 150e3, 200e3, 300e3, 400e3):
        await bench.warm_start(59, 32, 0, k_fine=k_fine)
        await bench.run_until(lambda: bench.state in (LADDER, FAIL), 200)
        gains = await scaled_gains(bench)
        await check_scaled(bench, gains, k_fine, f"{k_fine / 1e3:.0f} kHz")
        bench.figure(f"tracking_ki_{int(k_fine / 1e3)}khz", gains[7])
        await bench.stop()
    bench.finish()


@cocotb.test()
async def warm_gains_scaled(dut):
    """A warm start carries gains scaled by the written K_fine of 140 kHz, and locks."""
    law = nominal_law(fine=33.6, fine_lsb=140e3)
    bench = await Bench.create(dut, "warm_gains_scaled", plant.Plant(law))
    await bench.warm_start(59, 34, 1, k_fine=140000)
    taken = await settle_lock(bench, 1500)
    await check_scaled(bench, await scaled_gains(bench), 140000, "warm start")
    bench.check(taken is not None and bench.lock, "no lock from the warm start")
    bench.finish()


# Acquisition

@cocotb.test()
async def acquisition_residuals(dut):
    """Residuals of 10 and 16 LSB after the search, with the restart's phase either side."""
    bench = await Bench.create(dut, "acquisition_residuals", plant.Plant(nominal_law()))
    for residual, phase_ps in ((10, 400), (-10, -400), (16, -400), (-16, 400)):
        law = nominal_law(fine=32 + residual, fine_lsb=160e3)
        bench.plant = plant.Plant(law, restart_phase_s=phase_ps * 1e-12, seed=abs(residual))
        await bench.cold_start()
        await bench.run_until(lambda: bench.state in (ACQUIRE, FAIL), 1500)
        start = len(bench.records["state"])
        await bench.run_until(lambda: bench.state != ACQUIRE, 1200)
        integrators = bench.records["integrator"][start:]
        railed = sum(1 for value in integrators if value <= 0 or value >= 64)

        # The window mean reaches the integrator two edges after the decision
        await bench.cycles(3)
        code = bench.records["coarse"][-1]
        level = lock_level(law, code)
        loaded = bench.records["integrator"][-1]
        log(f"  residual {residual:+d} LSB, restart {phase_ps:+d} ps: code {code}, target level "
            f"{level:.2f}, integrator {loaded:.2f} at the end, {railed} cycles at a rail")
        bench.check(abs(code - 59) <= 1, f"residual {residual}: search ended at code {code}")
        bench.check(railed == 0, f"residual {residual}: integrator at a rail for {railed} cycles")
        bench.check(abs(loaded - level) <= 1, f"residual {residual}: integrator {loaded:.2f} "
                    f"against {level:.2f}")
        await bench.stop()
    bench.finish()


@cocotb.test()
async def rail_targets(dut):
    """Warm start in the high gear for targets at fine codes 4 to 60: lock, never hang."""
    bench = await Bench.create(dut, "rail_targets", plant.Plant(nominal_law()))
    for target in (4, 8, 16, 48, 56, 60):
        law = nominal_law(fine=target + 0.3)
        bench.plant = plant.Plant(law, seed=target)
        await bench.write(STATUS, 1 << 5)
        await bench.warm_start(59, 32, 0)
        taken = await settle_lock(bench, 2500)
        status = await bench.status()
        level = bench.records["integrator"][-1]
        log(f"  target {target}: lock {status['lock']} after {taken} cycles, state "
            f"{STATE_NAMES[status['state']]}, coarse {bench.records['coarse'][-1]}, level {level:.1f}")
        locked = [index for index, lock in enumerate(bench.records["lock"]) if lock]
        railed = [index for index in locked if not 0 < bench.records["integrator"][index] < 64]
        bench.check(status["lock"] or status["cal_fail"], f"target {target}: neither LOCK nor a flag")
        bench.check(not status["loss"], f"target {target}: loss of lock while locking")
        bench.check(not railed, f"target {target}: LOCK with the integrator at a rail")
        bench.records["lock"] = [0] * len(bench.records["lock"])
        await bench.stop()
    bench.finish()


# Tracking

async def lock_warm(bench, law, coarse=59, limit=1000):
    """Warm start in the high gear with a divider restart, then the ladder to LOCK."""
    fine = int(round(lock_level(law, coarse, bench.plant)))
    await bench.warm_start(coarse, fine, 0, restart=True)
    return await settle_lock(bench, limit)


@cocotb.test()
async def tracking_steps(dut):
    """Frequency steps of 2, 6 and 20 MHz in tracking drop LOCK before two counts slip."""
    bench = await Bench.create(dut, "tracking_steps", plant.Plant(nominal_law()))
    for step_hz in (2e6, 6e6, 20e6):
        law = nominal_law(fine=31.7)
        bench.plant = plant.Plant(law, seed=int(step_hz / 1e6))
        await bench.write(STATUS, 1 << 5)
        taken = await lock_warm(bench, law)
        bench.check(taken is not None, f"{step_hz / 1e6:.0f} MHz: no lock before the step")
        await bench.cycles(128)
        bench.check(all(bench.records["lock"][-128:]), f"{step_hz / 1e6:.0f} MHz: LOCK fell before the step")
        bench.plant.frequency_offset_hz = step_hz
        limit = int(1.5e-9 / (step_hz / TARGET_HZ * REFERENCE_NS * 1e-9)) + 80
        start = len(bench.records["lock"])
        fell = await bench.run_until(lambda: not bench.lock, limit)
        await bench.cycles(2)
        status = await bench.status()
        signs = bench.records["early"][start:start + (fell or limit)]
        log(f"  {step_hz / 1e6:.0f} MHz: LOCK fell after {fell} cycles (limit {limit}), "
            f"{sum(signs)} early of {len(signs)}")
        bench.check(fell is not None, f"{step_hz / 1e6:.0f} MHz: LOCK still high after {limit} cycles")
        bench.check(status["loss"] == 1, f"{step_hz / 1e6:.0f} MHz: no loss-of-lock flag")
        bench.figure(f"cycles_to_loss_{int(step_hz / 1e6)}mhz", fell if fell is not None else -1)
        await bench.stop()
    bench.finish()


@cocotb.test()
async def wrapping_detector(dut):
    """A 100 MHz slip gives the sampling detector balanced signs, so only the count sees it."""
    law = nominal_law(fine=31.7)
    bench = await Bench.create(dut, "wrapping_detector", plant.Plant(law))
    bench.check(await lock_warm(bench, law) is not None, "no lock before the step")
    await bench.cycles(64)
    bench.plant.frequency_offset_hz = 100e6
    start = len(bench.records["early"])
    fell = await bench.run_until(lambda: not bench.lock, 300)
    await bench.cycles(128)
    signs = bench.records["early"][start:start + 128]
    balance = abs(2 * sum(signs) - len(signs))
    bench.figure("slip_sign_balance", balance)
    bench.check(balance <= 32, f"signs during the slip are one-sided ({balance} of 128)")
    bench.check(fell is not None, "LOCK stayed high through a 100 MHz slip")
    bench.finish()


@cocotb.test()
async def register_writes_in_lock(dut):
    """MANUAL and GEARS writes in lock and mid-ladder wait for the next sequence."""
    law = nominal_law(fine=30.2)
    bench = await Bench.create(dut, "register_writes_in_lock", plant.Plant(law))
    await bench.warm_start(59, 30, 0)
    await bench.cycles(40)
    await bench.write(MANUAL, 70 | (5 << 8) | (0 << 16))
    await bench.write(GEARS_HZ + 6, 60000)
    taken = await settle_lock(bench, 1500)
    gears = [gear for gear in bench.records["gear"] if gear is not None]
    bench.check(all(b >= a for a, b in zip(gears, gears[1:])), "the gear went back during the ladder")
    bench.check(taken is not None and bench.lock, "no lock after mid-ladder writes")
    before = await scaled_gains(bench)
    start = len(bench.records["lock"])
    await bench.write(MANUAL, 40 | (60 << 8) | (1 << 16))
    await bench.write(GEARS_HZ + 6, 250000)
    await bench.write(GEARS_HZ + 7, 20000)
    await bench.cycles(400)
    after = await scaled_gains(bench)
    records = bench.records
    bench.check(all(records["lock"][start:]), "LOCK fell after writes in lock")
    bench.check(all(gear == 3 for gear in records["gear"][start:]), "the gear moved after writes in lock")
    bench.check(all(code == 59 for code in records["coarse"][start:]), "the coarse code moved")
    bench.check(before == after, "the gains in force changed before the next sequence")
    peak = plant.peak(records["error"][start:]) * 1e12
    bench.figure("peak_after_writes_ps", peak, "ps")
    bench.check(peak < 10, f"time error {peak:.1f} ps after writes in lock")

    # The next sequence takes the written codes and gains
    await bench.stop()
    await bench.write(CTRL, 1 | (1 << 1))
    await bench.run_until(lambda: bench.state not in (SCALE, IDLE), 200)
    await bench.cycles(2)
    bench.check(bench.records["coarse"][-1] == 40, "the next sequence ignored MANUAL")
    bench.check(unsigned(dut.sequencer.gear_now) == 1, "the next sequence ignored MANUAL.GEAR")
    gains = await scaled_gains(bench)
    bench.check(gains[6] == expected_scaled(250000, 200000), "the next sequence ignored GEARS")
    bench.finish()


@cocotb.test()
async def recentre_carry(dut):
    """Re-centring at the 63 to 64 carry with +1.6 MHz of DNL, and with a 10 % ratio error."""
    bench = await Bench.create(dut, "recentre_carry", plant.Plant(nominal_law()))
    for label, step_hz, dnl_hz in (("dnl", 5.3e6, 1.6e6), ("ratio", 5.83e6, 0.0)):
        law = plant.law_for(TARGET_HZ, 63, 47.8, step_hz, 2.0e5)
        errors = np.zeros(127)
        errors[63] = dnl_hz
        bench.plant = plant.Plant(law, step_errors_hz=errors, seed=7)
        await bench.write(STATUS, 1 << 5)
        taken = await lock_warm(bench, law, coarse=63)
        bench.check(taken is not None, f"{label}: no lock before the ramp")
        bench.plant.ramp_hz = 60.0
        start = len(bench.records["coarse"])
        moved = await bench.run_until(lambda: unsigned(dut.sequencer.coarse) != 63, 3000)
        await bench.cycles(600)
        bench.plant.ramp_hz = 0.0
        records = bench.records
        status = await bench.status()
        bench.check(moved is not None, f"{label}: no re-centring")
        if moved is None:
            await bench.stop()
            continue
        jump = start + moved
        peak = plant.peak(records["error"][jump:]) * 1e12
        late = plant.peak(records["error"][jump + 40:]) * 1e12
        ratio = unsigned(dut.sequencer.ratio[63]) / 256
        true_ratio = (float(law.frequency(63, 32)) - bench.plant.frequency(64, 32)
                      + bench.plant.frequency_offset_hz * 0) / float(law.fine_lsb(63, 32))
        log(f"  {label}: re-centred after {moved} cycles, peak {peak:.1f} ps, {late:.1f} ps "
            f"from 0.3 us on, learned ratio {ratio:.2f} LSB against {true_ratio:.2f}")
        bench.check(all(records["lock"][start:]), f"{label}: LOCK fell")
        bench.check(not status["loss"], f"{label}: loss of lock flagged")
        bench.check(all(code == 64 for code in records["coarse"][jump + 1:]), f"{label}: the coarse code toggled")
        bench.check(peak < 20, f"{label}: peak time error {peak:.1f} ps")
        bench.check(late < 10, f"{label}: {late:.1f} ps after 0.3 us")
        bench.check(abs(ratio - true_ratio) < 1.5, f"{label}: learned ratio {ratio:.2f} against {true_ratio:.2f}")
        bench.figure(f"recentre_peak_ps_{label}", peak, "ps")
        await bench.stop()
    bench.finish()


@cocotb.test()
async def drift_recentres(dut):
    """A drift up and back through several re-centrings with a faster tracking gear."""
    rng = np.random.default_rng(5)
    errors = rng.normal(0, 0.3e6, 127)
    law = plant.law_for(TARGET_HZ, 59, 44.0, 5.3e6, 2.0e5)
    loop = plant.Plant(law, step_errors_hz=errors)
    loop.frequency_offset_hz = -loop.offsets[59]
    bench = await Bench.create(dut, "drift_recentres", loop)
    await bench.write(GEARS_HZ + 6, 125000)
    await bench.write(GEARS_HZ + 7, 7812)
    taken = await lock_warm(bench, law, coarse=59)
    bench.check(taken is not None, "no lock before the drift")
    start = len(bench.records["coarse"])
    bench.plant.ramp_hz = 4000.0
    await bench.cycles(4500)
    turn = len(bench.records["coarse"])
    bench.plant.ramp_hz = -4000.0
    await bench.cycles(6500)
    bench.plant.ramp_hz = 0.0
    await bench.cycles(300)
    records = bench.records
    codes = records["coarse"][start:]
    moves = sum(1 for a, b in zip(codes, codes[1:]) if a != b)
    status = await bench.status()
    peak = plant.peak(records["error"][start:]) * 1e12
    bench.figure("recentres", moves)
    bench.figure("drift_peak_ps", peak, "ps")
    log(f"  coarse codes {min(codes)} to {max(codes)}, {moves} moves")
    rising = records["coarse"][start:turn]
    falling = records["coarse"][turn:]
    bench.check(moves >= 4, f"only {moves} re-centrings")
    bench.check(all(b >= a for a, b in zip(rising, rising[1:])), "the coarse code fell while the DCO sped up")
    bench.check(all(b <= a for a, b in zip(falling, falling[1:])), "the coarse code rose while the DCO slowed")
    bench.check(all(records["lock"][start:]), "LOCK fell during the drift")
    bench.check(not status["loss"], "loss of lock flagged during the drift")
    bench.check(peak < 25, f"peak time error {peak:.1f} ps")
    bench.finish()


@cocotb.test()
async def loss_and_relock(dut):
    """A 30 MHz jump in lock: loss of lock, start-up check, search and lock again."""
    law = nominal_law(fine=35.4)
    bench = await Bench.create(dut, "loss_and_relock", plant.Plant(law))
    await bench.cold_start(auto_relock=True)
    taken = await settle_lock(bench, 3000)
    bench.check(taken is not None, "no first lock")
    first_code = bench.records["coarse"][-1]
    bench.plant.frequency_offset_hz = 30e6
    start = len(bench.records["state"])
    fell = await bench.run_until(lambda: not bench.lock, 300)
    relocked = await settle_lock(bench, 3000)
    status = await bench.status()
    states = set(bench.records["state"][start:])
    code = bench.records["coarse"][-1]
    log(f"  LOCK fell after {fell}, locked again after {relocked}, coarse {first_code} to {code}")
    bench.check(fell is not None, "LOCK did not fall")
    bench.check(STARTUP in states and SEARCHING in states, "relock skipped the start-up check or the search")
    bench.check(relocked is not None and status["lock"], "no lock again")
    bench.check(status["loss"] == 1, "loss of lock not flagged")
    bench.check(abs((code - first_code) - 30e6 / 5.3e6) <= 1.5, f"relocked at code {code}")
    bench.finish()


# Calibration failures

@cocotb.test()
async def dead_dco_free_divider(dut):
    """A dead DCO with DIV free-running at 110 MHz ends in no oscillation."""
    loop = plant.Plant(nominal_law())
    loop.dead = True
    loop.free_run_hz = 110e6
    bench = await Bench.create(dut, "dead_dco_free_divider", loop)
    await bench.cold_start()
    ended = await bench.run_until(lambda: bench.state == FAIL, 1500)
    status = await bench.status()
    bench.check(ended is not None, "no calibration failure")
    bench.check(status["causes"]["no_oscillation"] == 1 and status["cal_fail"] == 1, f"causes {status['causes']}")
    bench.check(SEARCHING not in bench.records["state"], "the search ran on a free-running divider")
    bench.check(max(bench.records["bias"]) == 15, "the bias code did not reach 15")
    bench.finish()


@cocotb.test()
async def start_at_code_15(dut):
    """A DCO that starts only at bias code 15: code 15, the no-margin flag, and lock."""
    loop = plant.Plant(nominal_law(fine=28.5))
    loop.live_bias = {15}
    bench = await Bench.create(dut, "start_at_code_15", loop)
    await bench.cold_start()
    taken = await settle_lock(bench, 3500)
    status = await bench.status()
    bench.check(status["bias"] == 15, f"bias code {status['bias']}")
    bench.check(status["causes"]["no_margin"] == 1, "no-margin flag not set")
    bench.check(status["cal_fail"] == 0, "calibration failure flagged")
    bench.check(taken is not None and status["lock"], "no lock at code 15")
    bench.finish()


@cocotb.test()
async def dead_past_optimum(dut):
    """A DCO dead from the default code up, past its gm optimum, ends in no oscillation at 15."""
    loop = plant.Plant(nominal_law())
    loop.live_bias = set(range(0, DEFAULT_BIAS))
    bench = await Bench.create(dut, "dead_past_optimum", loop)
    await bench.cold_start()
    ended = await bench.run_until(lambda: bench.state == FAIL, 1500)
    status = await bench.status()
    bench.check(ended is not None and status["causes"]["no_oscillation"] == 1, f"causes {status['causes']}")
    bench.check(status["bias"] == 15, f"stopped at bias code {status['bias']}")
    bench.finish()


@cocotb.test()
async def dco_dies_after_lock(dut):
    """The DCO dies in lock: loss of lock, back to the start-up check, no oscillation."""
    law = nominal_law(fine=33.1)
    bench = await Bench.create(dut, "dco_dies_after_lock", plant.Plant(law))
    await bench.cold_start(auto_relock=True)
    taken = await settle_lock(bench, 3000)
    bench.check(taken is not None, "no lock before the DCO dies")
    bench.plant.dead = True
    start = len(bench.records["state"])
    fell = await bench.run_until(lambda: not bench.lock, 700)
    ended = await bench.run_until(lambda: bench.state == FAIL, 2000)
    status = await bench.status()
    log(f"  LOCK fell after {fell} cycles, failure after {ended} more")
    bench.check(fell is not None, "LOCK stayed high with a dead DCO")
    bench.check(STARTUP in bench.records["state"][start:], "no return to the start-up check")
    bench.check(ended is not None and status["causes"]["no_oscillation"] == 1, f"causes {status['causes']}")
    bench.finish()


@cocotb.test()
async def band_out_of_range(dut):
    """A band from about 4.05 to 4.6 GHz oscillates but cannot reach 4 GHz."""
    law = plant.law_for(4.27e9, 64, 32.0, 3.5e6, 2.0e5)
    bench = await Bench.create(dut, "band_out_of_range", plant.Plant(law))
    await bench.cold_start()
    ended = await bench.run_until(lambda: bench.state == FAIL, 1500)
    status = await bench.status()
    log(f"  band {bench.plant.frequency(127, 64) / 1e9:.3f} to {bench.plant.frequency(0, 0) / 1e9:.3f} GHz")
    bench.check(ended is not None and status["causes"]["band_range"] == 1, f"causes {status['causes']}")
    bench.check(status["causes"]["no_oscillation"] == 0, "an oscillating band read as no oscillation")
    bench.finish()


@cocotb.test()
async def gain_out_of_range(dut):
    """A fine step of 70 kHz ends in the gain-range flag."""
    law = nominal_law(fine=32.4, fine_lsb=70e3)
    bench = await Bench.create(dut, "gain_out_of_range", plant.Plant(law))
    await bench.cold_start()
    ended = await bench.run_until(lambda: bench.state == FAIL, 3000)
    status = await bench.status()
    bench.check(ended is not None and status["causes"]["gain_range"] == 1, f"causes {status['causes']}")
    bench.finish()


@cocotb.test()
async def ladder_timeout(dut):
    """A detector stuck at early leaves no balanced window, and the ladder times out."""
    law = nominal_law(fine=32.2)
    loop = plant.Plant(law)
    bench = await Bench.create(dut, "ladder_timeout", loop)
    loop.stuck_early = 1
    await bench.warm_start(59, 32, 0)
    ended = await bench.run_until(lambda: bench.state == FAIL, 1500)
    status = await bench.status()
    bench.check(ended is not None and status["causes"]["ladder_timeout"] == 1, f"causes {status['causes']}")
    bench.figure("timeout_cycles", ended if ended is not None else -1)
    bench.finish()


# Interfaces

@cocotb.test()
async def reset_release_near_edge(dut):
    """Reset released from 30 ps before to 30 ps after a clock edge leaves no unknown state."""
    bench = await Bench.create(dut, "reset_release_near_edge", plant.Plant(nominal_law()))
    for offset_ps in (-30, -5, 0, 5, 30):
        dut.rst_n.value = 0
        await RisingEdge(dut.clk)
        await RisingEdge(dut.clk)
        await Timer(REFERENCE_NS * 1000 + offset_ps, unit="ps")
        dut.rst_n.value = 1
        internal = []
        for _ in range(4):
            await RisingEdge(dut.clk)
            await Timer(1, unit="ps")
            internal.append(unsigned(dut.reset_n))
        log(f"  release at {offset_ps:+d} ps: internal reset {internal}")
        bench.check(None not in internal, f"{offset_ps:+d} ps: internal reset unknown")
        bench.check(internal[0] == 0 and internal[-1] == 1, f"{offset_ps:+d} ps: internal reset {internal}")
        await bench.cycles(4)
        bench.check(unsigned(dut.coarse) == 64 and unsigned(dut.bias) == DEFAULT_BIAS, f"{offset_ps:+d} ps: codes off")
    bench.finish()


@cocotb.test()
async def latency(dut):
    """A decision reaches the fine code at the bank after LATENCY_CYCLES."""
    law = nominal_law(fine=32.1)
    loop = plant.Plant(law)
    bench = await Bench.create(dut, "latency", loop)
    params = model.load_parameters(ROOT / "tests/cases/model_tt.json")
    bench.check(params.latency_cycles == plant.LATENCY_CYCLES, "the model and the package differ on latency")
    await bench.write(MANUAL, 59 | (32 << 8) | (0 << 16) | (1 << 20))
    await bench.write(CTRL, 1 | (1 << 1))
    await bench.cycles(20)
    delays = []
    for value in (1, 0, 1, 0):
        loop.stuck_early = value
        start = len(bench.records["early"])
        await bench.cycles(12)
        flipped = start
        while bench.records["early"][flipped] != bool(value):
            flipped += 1
        fine = bench.records["fine"]
        moved = next(index for index in range(flipped + 1, len(fine))
                     if abs(fine[index] - fine[index - 1]) >= 10)
        delays.append(moved - flipped - 1)
    loop.stuck_early = None
    bench.figure("latency_cycles", max(delays))
    bench.check(all(delay == plant.LATENCY_CYCLES for delay in delays),
                f"decision to bank {delays} cycles, package says {plant.LATENCY_CYCLES}")
    bench.finish()


@cocotb.test()
async def unknown_detector(dut):
    """An unknown detector bit shows as unknown codes instead of passing for early."""
    law = nominal_law(fine=32.3)
    bench = await Bench.create(dut, "unknown_detector", plant.Plant(law))
    await bench.warm_start(59, 32, 0)
    await bench.cycles(20)
    bench.watch_unknown = False
    await FallingEdge(dut.clk)
    dut.early.value = "x"
    await RisingEdge(dut.clk)
    await Timer(1, unit="ps")
    fine = unsigned(dut.fine)
    bench.check(fine is None, "an unknown detector bit gave a known fine code")
    await bench.reset()
    bench.watch_unknown = True
    await bench.cycles(4)
    bench.finish()


@cocotb.test()
async def register_readback(dut):
    """Every field reads back, reserved bits read 0 and status bits ignore writes."""
    bench = await Bench.create(dut, "register_readback", plant.Plant(nominal_law()))
    patterns = {CTRL: (0xFE, 0xFE), BIAS: (0xA5, 0xA5), MANUAL: (0x1F7F7F, 0x137F7F),
                DWELL: (0xFFFF1234, 0x1234), LOCKDET: (0xFFFFFFFF, 0xFFF017F),
                KFINE_SET: (0xFFF12345, 0x12345)}
    for index in range(8):
        patterns[GEARS_HZ + index] = (0xFF000000 | (index * 0x111111), index * 0x111111)
    for address, (written, expected) in patterns.items():
        await bench.write(address, written)
        value = await bench.read(address)
        bench.check(value == expected, f"0x{address:02x} reads 0x{value:x}, expected 0x{expected:x}")
    before = [await bench.read(address) for address in (STATUS, CODES, KFINE, INTEGRATOR, SEARCH, RECENTRES)]
    for address in (STATUS, CODES, KFINE, INTEGRATOR, SEARCH, RECENTRES, SCALED, 0x06, 0x1F):
        await bench.write(address, 0xFFFFFFDF)
    after = [await bench.read(address) for address in (STATUS, CODES, KFINE, INTEGRATOR, SEARCH, RECENTRES)]
    bench.check(before == after, "a write changed a status register")
    bench.check(await bench.read(0x06) == 0 and await bench.read(0x07) == 0, "unused addresses read non-zero")
    bench.finish()


@cocotb.test()
async def loss_flag_clears(dut):
    """The sticky loss-of-lock flag holds until 1 is written to it."""
    law = nominal_law(fine=31.7)
    bench = await Bench.create(dut, "loss_flag_clears", plant.Plant(law))
    bench.check(await lock_warm(bench, law) is not None, "no lock before the step")
    bench.plant.frequency_offset_hz = 20e6
    await bench.run_until(lambda: not bench.lock, 300)
    bench.plant.frequency_offset_hz = 0
    await bench.cycles(4)
    bench.check((await bench.status())["loss"] == 1, "loss of lock not flagged")
    await bench.write(STATUS, 0)
    bench.check((await bench.status())["loss"] == 1, "loss flag cleared by writing 0")
    await bench.write(STATUS, 1 << 5)
    bench.check((await bench.status())["loss"] == 0, "loss flag not cleared by writing 1")
    bench.finish()


@cocotb.test()
async def output_select(dut):
    """An output-select write disables the mux, changes SEL, then enables it again."""
    bench = await Bench.create(dut, "output_select", plant.Plant(nominal_law()))
    await bench.write(CTRL, 1 | (2 << 1) | (1 << 4))
    await bench.cycles(8)
    bench.check(unsigned(dut.out_enable) == 1, "output not enabled in manual mode")
    trace = []
    await bench.write(CTRL, 1 | (2 << 1) | (1 << 4) | (1 << 5))
    for _ in range(20):
        await bench.cycles(1)
        trace.append((unsigned(dut.out_enable), unsigned(dut.out_select)))
    changed = next((index for index in range(1, len(trace)) if trace[index][1] != trace[index - 1][1]), None)
    bench.check(changed is not None, "SEL never changed")
    if changed is not None:
        bench.check(trace[changed - 1][0] == 0 and trace[changed][0] == 0, "SEL changed with the output enabled")
        disabled = [index for index, (enable, _) in enumerate(trace) if enable == 0]
        bench.check(min(disabled) <= changed - 4, "EN fell less than four cycles before SEL")
        bench.check(max(disabled) >= changed + 3, "EN rose less than four cycles after SEL")
    bench.check(trace[-1] == (1, 1), f"output ends as {trace[-1]}")
    bench.finish()


@cocotb.test()
async def warm_start_gear(dut):
    """Warm start in the 2 MHz gear within 4 ps: each reversal turns the slope by about 8 ps."""
    law = nominal_law(fine=32.0)
    # The DCO is taken to run at the MANUAL codes already, as the loop bench presets them at
    # reset, so no coarse step lands half a cycle late during the start.
    loop = plant.Plant(law, detector_noise_s=0.0, coarse_lag_cycles=0.0)
    bench = await Bench.create(dut, "warm_start_gear", loop)
    await bench.write(MANUAL, 59 | (32 << 8) | (0 << 16) | (1 << 20))
    loop.phase = 2e-12 * TARGET_HZ / 2
    await bench.write(CTRL, 1 | (1 << 1))
    await bench.run_until(lambda: unsigned(dut.sequencer.closed) == 1, 20)
    status = await bench.status()
    start = len(bench.records["error"])
    await bench.cycles(12)
    errors = bench.records["error"][start:]
    signs = bench.records["early"][start:]
    changes = [change for _, change in plant.slope_changes(errors, signs)]
    expected = 2 * 10 * 2.0e5 / TARGET_HZ * REFERENCE_NS * 1e-9
    log(f"  slope changes (ps): {[round(change * 1e12, 2) for change in changes]}")
    bench.check(status["gear"] == 0, f"started in gear {status['gear']}")
    bench.check(abs(errors[0]) < 4e-12, f"started {errors[0] * 1e12:.1f} ps from lock")
    bench.check(len(changes) >= 2, "fewer than two reversals in ten cycles")
    bench.check(all(abs(change / expected - 1) < 0.25 for change in changes),
                "a slope change lies more than 25 % from 8 ps")
    bench.finish()


@cocotb.test()
async def modulator_matches_model(dut):
    """The fine code follows the model's modulator bit for bit in a closed loop."""
    law = nominal_law(fine=27.4)
    bench = await Bench.create(dut, "modulator_matches_model", plant.Plant(law))
    await bench.warm_start(59, 27, 1)
    await bench.cycles(4)
    bench.probe_modulator = True
    await bench.cycles(300)
    bench.probe_modulator = False
    bench.figure("modulator_codes_checked", bench.modulator_checks)
    bench.check(bench.modulator_checks >= 250, f"only {bench.modulator_checks} codes checked")
    bench.check(bench.modulator_errors == 0, f"{bench.modulator_errors} codes differ from the model")
    bench.finish()
