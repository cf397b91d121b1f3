#!/usr/bin/env python3
# Model and closed-loop bench

import argparse
import json
from collections import deque
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import fit, measure, model, phase_noise, plant, spice  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF
DIVISION = 32
F_TARGET = DIVISION * F_REF
SEED = 1

# Start-up sequence of the logic
DEFAULT_BIAS = 10
HIGHEST_BIAS = 15
BIAS_MARGIN = 1
BIAS_WAIT = 100e-9
COUNT_WINDOW = 64

# DCO runs, 50 steps a 4 GHz cycle as in the dco bench
DCO_STEP = 5e-12
DCO_SETTLE = 4.5e-9
DCO_STOP = 11e-9
# The top coarse code at ss grew by 4.5 to 5.7 % between the halves of the 4.5 to 11 ns window
# after the kick (tail gate feed 10 and 1 kohm), so the band ends run longer and are judged later
END_SETTLE = 11e-9
END_STOP = 18e-9
DCO_KICK = 15e-3
SECANT_STEPS = 4
DRIFT_TEMPERATURES = (-40.0, 125.0)

# Detector runs
SWEEP_PERIOD = 2e-9
SWEEP_START = 2e-9
COARSE_SKEWS = np.arange(-150, 151, 10) * 1e-12
FINE_SKEW_STEP = 0.5e-12
FINE_SKEW_COUNT = 21
APERTURE_CLEARANCE = 20e-12
NOISE_BAND = (1e8, 1e10)

# Latency run: the sign turns late at cycle 8 and early again at cycle 16
LATENCY_CYCLES = 24
LATENCY_REVERSALS = {8: -1, 16: 1}
LATENCY_SKEW = 100e-12
LATENCY_JUMP = 4

# Loop design that the model runs: gains in Hz, Ki as a right shift of Kp
GEARS_HZ = [(2.0e6, 4, 64), (500e3, 4, 64), (125e3, 4, 64), (23.4375e3, 7, 0)]
RESET_K_FINE = 140e3
RECENTRE_DWELL = [32, 64, 64]
RECENTRE_LEVELS = [8, 56]
RECENTRE_RESIDUAL = 1.6e6
SETTLE = {"check_cycles": 32, "still_lsb": 1}
WINDOW = 64
SIGN_BOUND = 16
FRACTION_BITS = 16
MODULATOR_BITS = 8
SEARCH = {"window_cycles": 64, "refinements": 1, "growth": 2}

# DCO phase noise, sampled four times a decade for the model's profile
NOISE_OFFSETS = np.geomspace(1e3, 62.5e6, 20)
NOISE_POINT = 1e6

# Noise sources that no bench simulates yet, at their budget values
REFERENCE_PROFILE = [[1e4, -135], [1e5, -150], [1e6, -155], [62.5e6, -155]]
BUFFER_NOISE = 0.15e-12
RESTART_PHASE = 500e-12

# Closed-loop runs
SETTLING_GEAR = 2
SETTLING_STEP_PS = 40
PHASE_ERROR_PS = 20
REFERENCE_STEP = 30e-12
STEP_CYCLE = 56
COMPARE_CYCLES = 80
LOCK_CYCLES = 32
INTEGRATOR_WINDOW = 24
# Ladder to tracking after the comparison, then LOCK, and LOCK held. The last shift can leave the
# integrator 0.2 LSB off, which the tracking gear takes about 300 cycles to pull in.
LADDER_CYCLES = 512
SETTLING_CYCLES = STEP_CYCLE + COMPARE_CYCLES + LADDER_CYCLES + LOCK_CYCLES
TRANSISTOR_GEAR = 0
# The 2 MHz gear's limit cycle lasts up to eight reference cycles when the loop starts a few
# picoseconds off the detector's flip point, and a reversal's slope change is read two cycles
# after it, so twelve cycles hold two reversals at any phase of that cycle.
TRANSISTOR_CYCLES = 12
TRANSISTOR_STEP_PS = 5
RESET_RELEASE_NS = 4
KICK_NS = 4
# Nodes that move more than this in the compensation run's last nanosecond swing with the tank
SWING_WINDOW_NS = 1
SWING_LIMIT = 0.02
# The DCO settles within about 25 ns of its kick in the whole deck
CHECK_WINDOW_NS = (24, 32)
PRESET_TOLERANCE = 0.25e6
PRESET_TRIES = 3
START_TOLERANCE = 4e-12
SLOPE_TOLERANCE = 0.25
# Stop before the reference's own fall, so that the shifted train is high as well
ALIGN_MARGIN = 0.5e-9
PACKAGE = ROOT / "rtl/pll_logic_pkg.sv"


def log(message):
    print(f"[loop] {message}", file=sys.stderr, flush=True)


class BenchError(RuntimeError):
    pass


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


# Design widths

@dataclass
class Widths:
    coarse_bits: int
    fine_units: int
    bias_bits: int
    dco_ports: list
    logic_ports: list

    @property
    def top(self):
        return 2 ** self.coarse_bits - 1


def read_widths():
    """Bank widths from the DCO level's ports, checked against the logic's."""
    dco_ports = fit.subckt_ports((spice.LEVELS / "dco.spice").read_text(), "dco")
    logic_ports = fit.subckt_ports((spice.LEVELS / "pll_logic_preset.spice").read_text(), "pll_logic_preset")
    widths = Widths(fit.bus_width(dco_ports, "C"), fit.bus_width(dco_ports, "F"),
                    fit.bus_width(dco_ports, "B"), dco_ports, logic_ports)
    for prefix, width in (("C", widths.coarse_bits), ("F", widths.fine_units), ("B", widths.bias_bits)):
        if fit.bus_width(logic_ports, prefix) != width:
            raise fit.FitError(f"the logic drives {fit.bus_width(logic_ports, prefix)} {prefix} bits, "
                               f"the DCO takes {width}")
    return widths


def code_level(port, coarse, fine, bias):
    """Rail for one code pin of the DCO."""
    match = re.fullmatch(r"([BCF])(\d+)", port, re.IGNORECASE)
    kind, index = match.group(1).upper(), int(match.group(2))
    if kind == "F":
        high = index < fine
    else:
        high = ((coarse if kind == "C" else bias) >> index) & 1
    return "vdd" if high else "0"


# Decks

def preamble(workdir, levels, temperature=None, stdcells=True):
    """Include lines, with the corner's header moved to another temperature when asked."""
    Path(workdir).mkdir(parents=True, exist_ok=True)
    text = spice.preamble(workdir, levels, stdcells)
    if temperature is None:
        return text
    head = spice.header(workdir)
    lines = head.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise fit.FitError(f"{head} must hold exactly one .temp line")
    lines[found[0]] = f".temp {temperature:g}"
    variant = Path(workdir) / f"header_{temperature:g}C.spice"
    spice.write_whole(variant, "\n".join(lines) + "\n")
    return text.replace(f".include {head}", f".include {variant}", 1)


def read_waves(path, count):
    """A wrdata file as time and columns, repeated time points dropped."""
    t, columns = spice.read_wrdata(path, count)
    return fit.distinct_times(t, columns)


def pwl(points):
    return " ".join(f"{time:.7e} {value:.5g}" for time, value in points)


def reference_lines(start, period, supply="vdd"):
    """Reference from a pulse source through kit inverters, so it has a real impedance and edges."""
    return f"""* reference source and its driver
VREFSRC refsrc 0 PULSE(0 {{vdd}} {start * 1e9:.4f}n 30p 30p {period * 1e9 / 2 - 0.03:.4f}n {period * 1e9:.4f}n)
XREFDRV refd refsrc {supply} 0 sg13g2_inv_2
XREFDRV2 ref refd {supply} 0 sg13g2_inv_2
"""


def divider_stage(edges, period, vdd):
    """DIV and DIVB from a copy of the Johnson counter's output stage, fed by a kit inverter.

    edges holds the rising time of DIV in each cycle. The stage's devices and wire loads
    are those of tspc_div16 and the analog level, so the detector sees the divider's own edges.
    """
    points = [(0.0, 0.0)]
    for rise in edges:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + 30e-12, vdd), (fall, vdd), (fall + 30e-12, 0.0)]
    return f"""* divider output stage
VDIVSRC divsrc 0 PWL({pwl(points)})
XDIVPRE di divsrc vdd 0 sg13g2_inv_1
XMXN dx di 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMXP dx di vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMJN dj dx 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMJP dj dx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMKN dx vdd dk 0 sg13_lv_nmos w=1u l=0.13u ng=1
XMKP dx 0 dk vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMDN div dj 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMDP div dj vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
XMDBN divb dk 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1
XMDBP divb dk vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
CW_DIV div 0 8f
CW_DIVB divb 0 8f
"""


def held_bank(widths, coarse):
    """Testbench sources on each bank driver's slave node at its coarse bit, for an operating point only.

    A driver's latch holds either state at its operating point. With the clock low the master
    follows the code pin, so a held slave agrees with its own keeper and its source carries no
    current.
    """
    return "* bank drivers held at the coarse code for the operating point\n" + "\n".join(
        f"VHOLD{k} xdco.xcoarse.xd{k}.slave 0 {'{vdd}' if (coarse >> k) & 1 else 0}"
        for k in range(widths.coarse_bits))


def dco_deck(workdir, widths, coarse, fine, bias, temperature, data, operating_point=False,
             stop=DCO_STOP):
    """DCO at fixed codes on bias_gen, its taps loaded by the CML divider and the output mux.

    With operating_point the deck prints every node's voltage at its operating point instead,
    with the bank holding its coarse code.
    """
    nets = {"VDD": "vdd", "VSS": "0", "GP": "gp", "GN": "gn", "SP": "sp", "SN": "sn",
            "IBIAS": "idco", "FAST": "fast", "CLK": "clk"}
    pins = []
    for port in widths.dco_ports:
        if port.upper() in nets:
            pins.append(nets[port.upper()])
        elif re.fullmatch(r"[BCF]\d+", port, re.IGNORECASE):
            pins.append(code_level(port, coarse, fine, bias))
        else:
            raise fit.FitError(f"the dco level has a port {port} that the fit cannot drive")
    clock = ""
    if "CLK" in (port.upper() for port in widths.dco_ports):
        clock = reference_lines(0.5e-9, T_REF).replace(" ref ", " clk ")
    return f"""* DCO at coarse {coarse}, fine {fine}, bias {bias}
{preamble(workdir, ["dco", "dco_stages"], temperature)}
.option method=trap klu
VDD vdd 0 {{vdd}}
{clock}
* oscillator, bias_gen and the tap loads
XSTAGES vdd 0 sp sn idco fast dco_stages
XDCO {" ".join(pins)} dco

* Start the divider off balance and the tank with a kick, as the dco bench does
.ic v(xstages.d2p)={{vdd}} v(xstages.d2n)={{vdd - 0.4}}
IKICK gn gp PULSE(0 {DCO_KICK} 50p 20p 20p 30p)
{held_bank(widths, coarse) if operating_point else ""}
{".control" + chr(10) + "op" + chr(10) + "print all" if operating_point else
  ".save v(gp) v(gn)" + chr(10) + ".control" + chr(10) + f"tran {DCO_STEP} {stop} 0 {DCO_STEP}"
  + chr(10) + f"wrdata {data} v(gp)-v(gn)"}
.endc
.end
"""


# DCO fit

@dataclass
class DcoRun:
    name: str
    coarse: int
    fine: int
    bias: int
    temperature: float
    frequency: float
    amplitude: float


class DcoRuns:
    """DCO runs of this bench, each made once."""

    def __init__(self, workdir, widths):
        self.workdir = Path(workdir) / "dco"
        self.widths = widths
        self.done = {}

    def __call__(self, coarse, fine, bias, temperature=None):
        key = (coarse, fine, bias, temperature)
        if key in self.done:
            return self.done[key]
        name = f"dco_c{coarse}_f{fine}_b{bias}" + ("" if temperature is None else f"_{temperature:g}C")
        data = f"{name}.txt"
        self.workdir.mkdir(parents=True, exist_ok=True)
        settle, stop = (END_SETTLE, END_STOP) if coarse in (0, self.widths.top) else (DCO_SETTLE, DCO_STOP)
        deck = dco_deck(self.workdir, self.widths, coarse, fine, bias, temperature, data, stop=stop)

        # The loop and model benches run the same DCO runs at a corner, so each is made once
        def compute():
            spice.run(deck, self.workdir, name)
            return (self.workdir / data).read_bytes()

        waves, read = spice.shared("dco_run", spice.deck_key(deck, "dco run"), compute, log)
        if read:
            (self.workdir / data).write_bytes(waves)
        t, (v,) = read_waves(self.workdir / data, 1)
        try:
            frequency, amplitude = fit.oscillation(t, v, settle, stop)
        except fit.FitError as error:
            raise fit.FitError(f"run {name}: {error}") from None
        run = DcoRun(name, coarse, fine, bias, spice.corner_temp() if temperature is None else temperature,
                     frequency, amplitude)
        log(f"run {name}: {frequency / 1e9:.5f} GHz, {amplitude:.3f} V differential peak")
        self.done[key] = run
        return run

    def many(self, keys):
        """Runs that need none of each other's results, side by side; the first failure is raised."""
        with ThreadPoolExecutor(max_workers=len(keys)) as pool:
            futures = [pool.submit(self, *key) for key in keys]
        return [future.result() for future in futures]


@dataclass
class DcoFit:
    law: dict
    lock: DcoRun
    empty: DcoRun
    full: DcoRun
    neighbour: DcoRun
    oscillating_bias: int
    lock_bias: int
    k_fine: float
    coarse_step: float
    drift: tuple
    drift_runs: list
    runs: object = None

    @property
    def ratio(self):
        return self.coarse_step / self.k_fine


def startup_check(runs, widths):
    """Lowest bias code from the default at which both band ends oscillate, the lower one slower."""
    middle = widths.fine_units // 2
    for bias in range(DEFAULT_BIAS, HIGHEST_BIAS + 1):
        try:
            ends = runs.many([(0, middle, bias), (widths.top, middle, bias)])
        except fit.FitError as error:
            log(f"start-up check at bias code {bias}: {error}")
            continue
        if not ends[0].frequency > ends[1].frequency:
            raise fit.FitError(f"bias code {bias}: coarse code {widths.top} is not slower than code 0")
        return bias, ends
    raise fit.FitError(f"no oscillation at either band end up to bias code {HIGHEST_BIAS}")


def find_lock_code(runs, widths, bias, points):
    """Secants on 1/f^2 at mid fine code toward the target, then the code nearest it."""
    middle = widths.fine_units // 2
    points = list(points)
    for _ in range(SECANT_STEPS):
        code, _ = fit.secant_code([(run.coarse, run.frequency) for run in points], F_TARGET, widths.top)
        if code in (run.coarse for run in points):
            break
        points.append(runs(code, middle, bias))
    _, slope = fit.secant_code([(run.coarse, run.frequency) for run in points], F_TARGET, widths.top)
    lock = min(points, key=lambda run: abs(run.frequency ** -2 - F_TARGET ** -2))
    return lock, slope


def fit_dco(workdir, widths, whole=True):
    """Start-up, lock code and tuning law; whole adds the coarse step and the drift runs."""
    runs = DcoRuns(workdir, widths)
    middle = widths.fine_units // 2

    # Check start-up at the band ends, then add the margin code
    oscillating, ends = startup_check(runs, widths)
    lock_bias = min(oscillating + BIAS_MARGIN, HIGHEST_BIAS)
    log(f"start-up: both band ends oscillate at bias code {oscillating} (runs {ends[0].name}, "
        f"{ends[1].name}), lock at code {lock_bias}")

    # Find the lock code at the lock bias
    if lock_bias != oscillating:
        ends = runs.many([(0, middle, lock_bias), (widths.top, middle, lock_bias)])
    if not ends[1].frequency < F_TARGET < ends[0].frequency:
        raise fit.FitError(f"mid fine code spans {ends[1].frequency / 1e9:.4f} to "
                           f"{ends[0].frequency / 1e9:.4f} GHz, not the target")
    lock, slope = find_lock_code(runs, widths, lock_bias, ends)

    # Fine ends at the lock code, and with the whole fit the coarse step and the drift runs
    other = lock.coarse + 1 if lock.coarse < widths.top else lock.coarse - 1
    hot_cold = [temperature for temperature in DRIFT_TEMPERATURES if temperature != spice.corner_temp()]
    keys = [(lock.coarse, 0, lock_bias), (lock.coarse, widths.fine_units, lock_bias)]
    if whole:
        keys += [(other, middle, lock_bias)] + [(lock.coarse, middle, lock_bias, t) for t in hot_cold]
    empty, full, *rest = runs.many(keys)
    law = fit.tuning_law(lock.coarse, empty.frequency, full.frequency, widths.fine_units, slope)
    k_fine = (empty.frequency - full.frequency) / widths.fine_units
    if not whole:
        return DcoFit(law, lock, empty, full, None, oscillating, lock_bias, k_fine, None, None, [], runs)
    neighbour, *hot_cold_runs = rest
    coarse_step = abs(lock.frequency - neighbour.frequency)
    measured = dict(zip(hot_cold, hot_cold_runs))
    drift = fit.drift_offsets((spice.corner_temp(), lock.frequency),
                              {temperature: run.frequency for temperature, run in measured.items()})
    return DcoFit(law, lock, empty, full, neighbour, oscillating, lock_bias, k_fine, coarse_step,
                  drift, list(measured.values()), runs)


# Detector fit

def noise_deck(workdir):
    """Input-referred noise of the detector and of the reference buffer at their decision points.

    The StrongARM is held evaluating with both inputs at its input inverter's trip point,
    which is the latch's balanced operating point. The buffer's input sits at its own trip.
    """
    return f"""* detector input noise
{preamble(workdir, [])}
VDD vdd 0 {{vdd}}
VINP inp 0 dc 0.6 ac 1
VINN inn 0 dc 0.6
XSA vdd 0 vdd inp inn outp outn strongarm
VBUF bufin 0 dc 0.6 ac 1
XBUF bufout bufin vdd 0 sg13g2_buf_4
.control
dc VINP 0.2 1.0 0.5m
meas dc trip when v(xsa.dp1)={spice.corner_vdd() / 2:g}
set trip = "$&trip"
dc VBUF 0.2 1.0 0.5m
meas dc buftrip when v(bufout)={spice.corner_vdd() / 2:g}
set buftrip = "$&buftrip"
alter VINP dc = $trip
alter VINN dc = $trip
alter VBUF dc = $buftrip
noise v(xsa.oa, xsa.ob) VINP dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
setplot previous
wrdata strongarm_noise.txt inoise_spectrum
noise v(bufout) VBUF dec 10 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g} 1
setplot previous
wrdata buffer_noise.txt inoise_spectrum
.endc
.end
"""


def sweep_deck(workdir, skews):
    """Detector and its reference buffers, one DIV edge a cycle at each skew from the reference."""
    edges = [SWEEP_START + k * SWEEP_PERIOD + skew for k, skew in enumerate(skews)]
    stop = SWEEP_START + len(skews) * SWEEP_PERIOD + 1e-9
    return f"""* detector sweep
{preamble(workdir, ["detector"])}
.option method=trap reltol=1e-4
VDD vdd 0 {{vdd}}
{reference_lines(SWEEP_START, SWEEP_PERIOD)}
{divider_stage(edges, SWEEP_PERIOD, spice.corner_vdd())}
XDET vdd 0 ref div divb vdd refl early pll_detector
CW_EARLY early 0 2f
.tran 5p {stop * 1e9:.3f}n 0 50p
.control
run
wrdata sweep.txt v(xdet.refb) v(div) v(xdet.pdp) v(xdet.xpd.oa) v(xdet.xpd.ob)
.endc
.end
"""


@dataclass
class Sweep:
    skews: np.ndarray
    early: np.ndarray
    delays: np.ndarray
    slew_div: float
    slew_ref: float
    apertures: np.ndarray


def sweep(workdir, name, skews):
    """Decisions, source-to-pin delays, pin slews and decision times over one sweep.

    Each decision is read at the StrongARM's latch before the next edge, so that the sweep
    sees the detector alone and the retiming belongs to the latency run.
    """
    folder = Path(workdir) / name
    spice.run(sweep_deck(folder, skews), folder, name)
    t, (refb, div, decision, side_a, side_b) = read_waves(folder / "sweep.txt", 5)
    vdd = spice.corner_vdd()
    ref_edges = measure.crossings(t, refb, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    split = measure.crossings(t, np.abs(side_a - side_b), vdd / 2, "rise")
    decisions, delays, apertures = [], [], []
    for k, skew in enumerate(skews):
        nominal = SWEEP_START + k * SWEEP_PERIOD
        ref = ref_edges[np.argmin(np.abs(ref_edges - nominal))]
        pin = div_edges[np.argmin(np.abs(div_edges - nominal - skew))]
        later = split[split > ref]
        decisions.append(np.interp(nominal + 0.4 * SWEEP_PERIOD, t, decision) > vdd / 2)
        delays.append((pin - ref) - skew)
        apertures.append(later[0] - ref if later.size else np.nan)
    window = (SWEEP_START, t[-1])
    return Sweep(np.asarray(skews), np.asarray(decisions), np.asarray(delays),
                 fit.edge_slew(t, div, vdd / 2, "rise", window),
                 fit.edge_slew(t, refb, vdd / 2, "rise", window), np.asarray(apertures))


@dataclass
class DetectorFit:
    offset: float
    noise: float
    flip_width: float
    aperture: float
    densities: tuple
    slews: tuple


def fit_detector(workdir, noise=True):
    folder = Path(workdir) / "detector"

    # Sweep coarse, then fine around the flip
    coarse = sweep(folder, "sweep_coarse", COARSE_SKEWS)
    flip, _ = fit.flip_point(coarse.skews, coarse.early)
    fine_skews = flip + (np.arange(FINE_SKEW_COUNT) - FINE_SKEW_COUNT // 2) * FINE_SKEW_STEP
    fine = sweep(folder, "sweep_fine", fine_skews)
    flip, width = fit.flip_point(fine.skews, fine.early)
    offset = flip + float(np.mean(fine.delays))
    log(f"detector flip at {offset * 1e12:+.3f} ps from REFB to DIV at the pins, within "
        f"{width * 1e12:.2f} ps (runs sweep_coarse, sweep_fine)")

    # Take the decision time away from the flip, where the latch does not hang
    clear = np.abs(coarse.skews - flip) > APERTURE_CLEARANCE
    apertures = coarse.apertures[clear & np.isfinite(coarse.apertures)]
    if apertures.size == 0:
        raise fit.FitError("no decision time measured in the coarse sweep")
    aperture = float(np.median(apertures))
    slews = (coarse.slew_div, coarse.slew_ref)
    if not noise:
        return DetectorFit(offset, None, width, aperture, (), slews)

    # Refer each input's noise to time through its edge
    noise_folder = folder / "noise"
    spice.run(noise_deck(noise_folder), noise_folder, "noise")
    densities = []
    for name in ("strongarm_noise.txt", "buffer_noise.txt"):
        frequency, (density,) = read_waves(noise_folder / name, 1)
        densities.append(fit.plateau(frequency, density, *NOISE_BAND))
    noise = fit.detector_noise(densities, slews, aperture)
    log(f"detector noise {noise * 1e15:.1f} fs rms: input densities "
        f"{np.sqrt(densities[0]) * 1e9:.2f} and {np.sqrt(densities[1]) * 1e9:.2f} nV/sqrt(Hz) "
        f"(run noise), slews {slews[0] / 1e9:.1f} and {slews[1] / 1e9:.1f} mV/ps, decision time "
        f"{aperture * 1e12:.1f} ps (run sweep_coarse)")
    return DetectorFit(offset, noise, width, aperture, tuple(densities), slews)


# Latency fit

def logic_instance(widths, nets):
    """The logic's instance line, every port named from nets or a code bus."""
    pins = []
    for port in widths.logic_ports:
        name = port.upper()
        if name in nets:
            pins.append(nets[name])
        elif re.fullmatch(r"[BCF]\d+", name):
            pins.append(port.lower())
        else:
            raise fit.FitError(f"the logic has a port {port} that the bench does not connect")
    return f"XLOGIC {' '.join(pins)} pll_logic_preset"


def compile_logic(folder, parameters):
    """Compile the co-simulated logic into folder with the wrapper's parameters."""
    sources = [str(ROOT / name) for name in (ROOT / "rtl/pll_logic.f").read_text().split()]
    wrapper = ROOT / "rtl/sim/pll_logic_cosim.sv"
    missing = [name for name in sources + [str(wrapper)] if not Path(name).exists()]
    if missing:
        raise BenchError(f"logic sources missing: {missing}")
    wrapper_text = wrapper.read_text()
    absent = [name for name in parameters if not re.search(rf"\bparameter\s+int\s+{name}\b", wrapper_text)]
    if absent:
        raise BenchError(f"the co-simulation wrapper has no parameter {', '.join(absent)}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    output = Path(folder) / "pll_logic_cosim.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", "pll_logic_cosim",
               *(f"-Ppll_logic_cosim.{name}={value}" for name, value in parameters.items()),
               *sources, str(wrapper)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return output


def latency_deck(workdir, widths):
    """Detector and logic closed in the high gear, with the divider's sign turned twice."""
    signs, sign = [], 1
    for k in range(LATENCY_CYCLES):
        sign = LATENCY_REVERSALS.get(k, sign)
        signs.append(sign)
    start = 8e-9
    edges = [start + k * T_REF - sign * LATENCY_SKEW for k, sign in enumerate(signs)]
    fine = " + ".join(f"v(f{k})" for k in range(widths.fine_units))
    nets = {"REFL": "refl", "RSTB": "rstb", "EARLY": "early", "RESTART": "restart", "LOCK": "lock"}
    nets.update({f"Q{k}": "0" for k in range(16)})
    stop = start + LATENCY_CYCLES * T_REF
    return f"""* loop latency
{preamble(workdir, ["detector", "pll_logic_preset"])}
.option method=trap
VDD vdd 0 {{vdd}}
VRSTSRC rsts 0 PWL(0 0 {start * 1e9 - 4:.3f}n 0 {start * 1e9 - 3.97:.3f}n {{vdd}})
XRSTDRV rstm rsts vdd 0 sg13g2_inv_1
XRSTDRV2 rstb rstm vdd 0 sg13g2_inv_1
{reference_lines(start, T_REF)}
{divider_stage(edges, T_REF, spice.corner_vdd())}
XDET vdd 0 ref div divb rstb refl early pll_detector
{logic_instance(widths, nets)}
BFINE finecode 0 V = ({fine})/{{vdd}}
.tran 10p {stop * 1e9:.3f}n 0 50p
.control
run
wrdata latency.txt v(finecode)
.endc
.end
"""


def fit_latency(workdir, widths):
    """Reference cycles from a turn of the detector's sign to the fine code at the bank."""
    folder = Path(workdir) / "latency"
    compile_logic(folder, {"PRESET_COARSE": 0, "PRESET_FINE": widths.fine_units // 2,
                           "PRESET_GEAR": 0, "PRESET_HOLD": 1, "PRELOAD": 1})
    spice.run(latency_deck(folder, widths), folder, "latency")
    t, (code,) = read_waves(folder / "latency.txt", 1)
    start = 8e-9
    codes = [np.interp(start + (k + 0.5) * T_REF, t, code) for k in range(LATENCY_CYCLES)]
    cycles = fit.latency_cycles(codes, LATENCY_REVERSALS, LATENCY_JUMP)
    log(f"latency {cycles} reference cycle(s) from the detector's decision to the fine code "
        f"(run latency, codes {np.round(codes).astype(int).tolist()})")
    return cycles


# DCO noise fit

@dataclass
class DcoNoise:
    profile: list
    harmonic: float
    total: float
    shares: dict
    details: dict


def fit_dco_noise(workdir):
    """The DCO's phase noise at the corner from its impulse sensitivity and device noise."""
    # Two runs at once, because the noise runs are the longest chain of the model bench
    result = phase_noise.measure_shared(Path(workdir) / "pn", jobs=2, log=lambda text: log(f"pn: {text}"))
    linearity = result.details["linearity_pct"]
    if abs(linearity) > phase_noise.LINEARITY_LIMIT_PCT:
        raise fit.FitError(f"a kick at twice the charge moved the phase {linearity:+.1f} % off twice "
                           f"a single kick's shift, so the DCO's phase noise is not measured")
    levels = result.density(NOISE_OFFSETS)
    noise = DcoNoise([[float(f), float(level)] for f, level in zip(NOISE_OFFSETS, levels)],
                     float(result.harmonic_density(NOISE_POINT)[0]), float(result.density(NOISE_POINT)[0]),
                     result.shares(NOISE_POINT), result.details)
    log(f"DCO phase noise at 1 MHz {noise.total:.2f} dBc/Hz, its 1/f^2 part {noise.harmonic:.2f} dBc/Hz, "
        f"at coarse {noise.details['coarse']} and fine {noise.details['fine']} (runs in pn)")
    for group, share in sorted(noise.shares.items(), key=lambda item: -item[1]):
        log(f"DCO phase noise at 1 MHz from {group}: {share:.2f} %")
    return noise


# Model

def model_table(dco, detector, latency, widths, dco_noise):
    """The model's parameters at this corner, the tuning law in its own fit file."""
    errors = [0.0] * widths.top
    index = min(dco.lock.coarse, dco.neighbour.coarse)
    law = model.TuningLaw(dco.law["a"], dco.law["b"], dco.law["d"])
    middle = widths.fine_units // 2
    law_step = float(law.frequency(index, middle) - law.frequency(index + 1, middle))
    errors[index] = dco.coarse_step - law_step
    temperatures, offsets = dco.drift
    return {
        "source": f"fitted at corner {spice.corner_name()} from the block runs of benches/loop.py",
        "reference_hz": F_REF,
        "division": DIVISION,
        "tuning": {"fit_file": "fit.json"},
        "coarse_codes": widths.top + 1,
        "fine_units": widths.fine_units,
        "detector": {"offset_s": detector.offset, "noise_s": detector.noise},
        "latency_cycles": latency,
        "coarse_lag_cycles": plant.COARSE_LAG_CYCLES,
        "fraction_bits": FRACTION_BITS,
        "modulator_bits": MODULATOR_BITS,
        "gears": [{"kp_hz": kp, "ki_shift": shift, "dwell": dwell} for kp, shift, dwell in GEARS_HZ],
        "reset_k_fine_hz": RESET_K_FINE,
        "recentre_dwell": RECENTRE_DWELL,
        "recentre_levels": RECENTRE_LEVELS,
        "recentre_residual_hz": RECENTRE_RESIDUAL,
        "coarse_step_error_hz": errors,
        "window_cycles": WINDOW,
        "sign_bound": SIGN_BOUND,
        "settle": SETTLE,
        "drift": {"temperature_c": temperatures, "offset_hz": offsets},
        "noise": {"reference_carrier_hz": F_REF, "reference_dbc_hz": REFERENCE_PROFILE,
                  "dco_dbc_hz": dco_noise.harmonic, "dco_offset_hz": NOISE_POINT,
                  "dco_profile_dbc_hz": dco_noise.profile,
                  "divider_s": 0.0, "buffer_s": BUFFER_NOISE},
        "startup": {"default_bias": DEFAULT_BIAS, "oscillating_bias": dco.oscillating_bias,
                    "highest_bias": HIGHEST_BIAS, "margin": BIAS_MARGIN, "wait_s": BIAS_WAIT,
                    "window_cycles": COUNT_WINDOW},
        "search": SEARCH,
        "restart_phase_s": RESTART_PHASE,
    }


def fit_rows(dco, detector, latency, widths, dco_noise):
    temperatures, offsets = dco.drift
    rows = loop_fit_rows(dco, detector, latency, widths)
    rows += [("fit_coarse_step_mhz", dco.coarse_step / 1e6),
             ("fit_coarse_ratio_lsb", dco.ratio)]
    rows += [(f"fit_drift_{temperature:g}c_mhz".replace("-", "m"), offset / 1e6)
             for temperature, offset in zip(temperatures, offsets)]
    rows += [("fit_detector_noise_fs", detector.noise * 1e15),
             ("fit_pn_1mhz_dbc", dco_noise.total),
             ("fit_pn_1mhz_harmonic_dbc", dco_noise.harmonic)]
    rows += [(f"fit_pn_share_{group}_pct", share) for group, share in sorted(dco_noise.shares.items())]
    return rows


def run_model(workdir, dco, detector, latency, widths, dco_noise):
    """Write the fit files, read them back through the model's checks, run it."""
    fit_file = Path(workdir) / "fit.json"
    fit_file.write_text(json.dumps({**dco.law, "coarse": dco.lock.coarse, "bias": dco.lock_bias,
                                    "runs": [dco.lock.name, dco.empty.name, dco.full.name]}, indent=1))
    params_file = Path(workdir) / "model.json"
    params_file.write_text(json.dumps(model_table(dco, detector, latency, widths, dco_noise), indent=1))
    params = model.load_parameters(params_file)
    log(f"model parameters in {params_file}; the dividers and buffer ({BUFFER_NOISE * 1e12:g} ps), the "
        f"reference profile and the restart phase ({RESTART_PHASE * 1e12:g} ps) are budget "
        f"values, not simulated")
    return model.figures(params, SEED, ramp=True)


def fit_all(workdir, whole=True, started=None):
    """Block fits at the corner; the loop bench leaves out those that only the model's rows use.

    A list given as started receives the future of the loop bench's runs, which the whole
    fit begins once the DCO is fitted.
    """
    widths = read_widths()
    log(f"coarse bank {widths.coarse_bits} bits, fine bank {widths.fine_units} units, "
        f"bias {widths.bias_bits} bits (ports of the dco and pll_logic_preset levels)")
    # The phase-noise runs take longest and need no other fit, so they run beside the others
    with ProcessPoolExecutor(max_workers=1) as pool:
        noise = pool.submit(fit_dco_noise, workdir) if whole else None
        dco, detector, latency = fit_blocks(workdir, widths, whole)
        if started is not None:
            started.append(start_loop_runs(workdir, widths, dco))
        dco_noise = noise.result() if whole else None
    return widths, dco, detector, latency, dco_noise


def fit_blocks(workdir, widths, whole):
    """The DCO's tuning, the detector and the latency at the corner."""
    # The detector and latency runs need no DCO fit, so they run beside it
    with ThreadPoolExecutor(max_workers=2) as pool:
        detector_run = pool.submit(fit_detector, workdir, whole)
        latency_run = pool.submit(fit_latency, workdir, widths)
        dco = fit_dco(workdir, widths, whole)
        detector, latency = detector_run.result(), latency_run.result()
    log(f"tuning at bias code {dco.lock_bias}: lock code {dco.lock.coarse} ({dco.lock.frequency / 1e9:.5f} "
        f"GHz at mid fine code), K_fine {dco.k_fine / 1e3:.2f} kHz (runs {dco.empty.name}, "
        f"{dco.full.name})")
    if whole:
        log(f"coarse step {dco.coarse_step / 1e6:.3f} MHz (run {dco.neighbour.name}), ratio {dco.ratio:.2f} LSB")
    for run in dco.drift_runs:
        log(f"drift: {(run.frequency - dco.lock.frequency) / 1e6:+.2f} MHz at {run.temperature:g} C "
            f"(run {run.name})")
    return dco, detector, latency


# Closed-loop runs

def package_number(name):
    """A decimal constant of the logic's package."""
    match = re.search(rf"\b{name}\s*=\s*(?:\d+'d)?(\d+)\s*;", PACKAGE.read_text())
    if not match:
        raise BenchError(f"no {name} in {PACKAGE.relative_to(ROOT)}")
    return int(match.group(1))


@dataclass
class GearGains:
    kp_hz: int
    ki_hz: int
    kp_lsb: int
    ki_lsb: int


def logic_gains(k_fine):
    """Each gear's gains in Hz from the logic's package, scaled to register values as the logic does."""
    shift = package_number("RECIPROCAL_SHIFT")
    fraction = package_number("FRACTION_BITS")
    inverse = (1 << shift) // max(int(k_fine), 16384)
    gains = []
    for gear in range(package_number("GEARS")):
        kp, ki = package_number(f"KP_HZ_RESET_{gear}"), package_number(f"KI_HZ_RESET_{gear}")
        gains.append(GearGains(kp, ki, (kp * inverse) >> (shift - fraction), (ki * inverse) >> (shift - fraction)))
    return gains


@dataclass
class Preset:
    a: float
    b: float
    d: float
    coarse: int
    fine: int
    bias: int
    k_fine: float
    frequency: float
    run: str


def loop_preset(widths, dco):
    """Codes for 4 GHz at the sequencer's bias code, the fine code checked by a DCO run."""
    law = dco.law
    fine = int(np.clip(round(fit.lock_level(law, dco.lock.coarse, F_TARGET)), 1, widths.fine_units - 1))
    for _ in range(PRESET_TRIES):
        run = dco.runs(dco.lock.coarse, fine, dco.lock_bias)
        offset = run.frequency - F_TARGET
        if abs(offset) <= PRESET_TOLERANCE:
            break
        moved = int(np.clip(fine + round(offset / dco.k_fine), 1, widths.fine_units - 1))
        if moved == fine:
            break
        fine = moved
    if abs(offset) > PRESET_TOLERANCE:
        raise BenchError(f"no fine code at coarse {dco.lock.coarse} and bias {dco.lock_bias} gives 4 GHz within "
                         f"{PRESET_TOLERANCE / 1e6:g} MHz; the nearest ({run.name}) is {offset / 1e6:+.3f} MHz off")
    log(f"preset: bias code {dco.lock_bias} (start-up acceptance {dco.oscillating_bias} plus margin "
        f"{BIAS_MARGIN}), coarse {dco.lock.coarse}, fine {fine}, {offset / 1e6:+.3f} MHz from 4 GHz (run {run.name})")
    return Preset(law["a"], law["b"], law["d"], dco.lock.coarse, fine, dco.lock_bias, dco.k_fine,
                  run.frequency, run.name)


def dco_operating_point(dco, widths, preset):
    """Voltage of every node inside the DCO at the preset codes, from the dco deck's operating point.

    The transistor run starts from these, because its logic drives no code at the operating
    point and the tail gate filter would take microseconds to recover.
    """
    folder = dco.runs.workdir / "operating_point"
    deck = dco_deck(folder, widths, preset.coarse, preset.fine, preset.bias, None, None, operating_point=True)
    text = spice.run(deck, folder, "operating_point")
    pattern = rf"^[ \t]*(xdco\.[\w.]+)[ \t]*=[ \t]*({spice.NUMBER})[ \t]*$"
    # Leave out the bank drivers' clock nodes, because the whole deck's bank clock starts high
    voltages = {match.group(1)[len("xdco."):]: float(match.group(2))
                for match in re.finditer(pattern, text, re.MULTILINE)
                if not re.search(r"\.xd\d+\.clkb$", match.group(1))}
    if not voltages:
        raise BenchError(f"{folder}: the DCO's operating point printed no node inside the DCO")
    vdd = spice.corner_vdd()
    # A clear bit's switch gates sit at the bank's off level, not at VSS
    off = voltages.get("xcoarse.voff")
    if off is None:
        raise BenchError(f"{folder}: the operating point printed no bank off level (xcoarse.voff)")
    for k in range(widths.coarse_bits):
        level = voltages.get(f"xcoarse.d{k}")
        want = vdd if (preset.coarse >> k) & 1 else off
        if level is None or abs(level - want) > 0.1 * vdd:
            raise BenchError(f"{folder}: bank bit {k} at {level} V in the operating point, expected {want:g} V")
    log(f"DCO operating point at the preset codes: {len(voltages)} nodes (run operating_point)")
    return voltages


def node_shifts(nodes, voltages, t, columns):
    """Each node's shift from its operating point over the run's last nanosecond, and the swinging nodes.

    The bank drivers' internal nodes follow the clock's level and keep their held state. A node that
    swings with the tank keeps its operating point as well, because a snapshot of it is no DC shift
    (an off unit's plate has no DC path and would keep a wrong level). The others shift by their
    mean over the window.
    """
    if t.size < 2 or len(columns) != len(nodes):
        raise BenchError(f"compensation run: {len(columns)} waveforms for {len(nodes)} nodes")
    last = t >= t[-1] - SWING_WINDOW_NS * 1e-9
    shifts, swinging = {}, []
    for node, column in zip(nodes, columns):
        swing = float(np.ptp(column[last]))
        if swing > SWING_LIMIT:
            swinging.append(node)
        held = re.search(r"\.xd\d+\.", node) or swing > SWING_LIMIT
        shifts[node] = 0.0 if held else voltages[node] - float(np.mean(column[last]))
    return shifts, swinging


def compensated_voltages(workdir, widths, preset, voltages):
    """DCO node voltages that land on the operating point once the logic drives its codes.

    The co-simulated logic drives no code for its first nanosecond, so the tail's bias bits
    are off and their gates draw charge from the gate filter when they turn on, which then
    recovers over microseconds. A short run before the kick measures each node's shift, and
    the preset adds it once more.
    """
    folder = Path(workdir) / "compensation"
    compile_loop_logic(folder, preset, TRANSISTOR_GEAR, True, package_number("DWELL_RESET"))
    nodes = sorted(voltages)
    probe = (KICK_NS * 1e-9, [f"v(xtop.xana.xdco.{node})" for node in nodes])
    spice.run(transistor_deck(folder, widths, preset, 0, TRANSISTOR_STEP_PS, voltages, probe), folder, "compensation")
    t, columns = read_waves(folder / "probe.txt", len(nodes))
    shifts, swinging = node_shifts(nodes, voltages, t, columns)
    largest = max(shifts, key=lambda node: abs(shifts[node]))
    log(f"DCO nodes after the logic's first codes: largest shift {shifts[largest] * 1e3:+.1f} mV at {largest} "
        f"(run compensation), added to the preset; {len(swinging)} nodes swinging by more than "
        f"{SWING_LIMIT * 1e3:g} mV in the last {SWING_WINDOW_NS} ns keep their operating point")
    return {node: voltages[node] + shifts[node] for node in nodes}


def dco_in_deck(workdir, widths, preset, voltages):
    """Offset from 4 GHz of the DCO in the whole deck at the preset codes, settled, logic in reset."""
    folder = Path(workdir) / "preset_check"
    compile_loop_logic(folder, preset, TRANSISTOR_GEAR, True, package_number("DWELL_RESET"))
    probe = (CHECK_WINDOW_NS[1] * 1e-9, ["v(taps)"])
    spice.run(transistor_deck(folder, widths, preset, 0, TRANSISTOR_STEP_PS, voltages, probe), folder, "preset_check")
    t, (taps,) = read_waves(folder / "probe.txt", 1)
    edges = measure.crossings(t, taps, 0.0, "rise")
    edges = edges[(edges > CHECK_WINDOW_NS[0] * 1e-9) & (edges < CHECK_WINDOW_NS[1] * 1e-9)]
    if edges.size < 20:
        raise BenchError(f"{folder}: fewer than 20 DCO cycles from {CHECK_WINDOW_NS[0]} to {CHECK_WINDOW_NS[1]} ns")
    return (edges.size - 1) / (edges[-1] - edges[0]) - F_TARGET


def preset_in_deck(workdir, widths, dco, preset):
    """The preset codes moved by the DCO's offset in the whole deck, and their node voltages.

    The dco deck's tap loads and its short settling leave the DCO a few MHz off in the
    whole deck, so the fine code is corrected once from a run of the whole deck.
    """
    voltages = compensated_voltages(workdir, widths, preset, dco_operating_point(dco, widths, preset))
    offset = dco_in_deck(workdir, widths, preset, voltages)
    # Keep the code a proportional step from either rail, so that both signs act alike
    level, coarse, ratio = preset.fine + offset / preset.k_fine, preset.coarse, preset.b / preset.d
    margin = min(logic_gains(preset.k_fine)[TRANSISTOR_GEAR].kp_lsb / 2 ** FRACTION_BITS + 1,
                 widths.fine_units / 2 - 1)
    while level < margin and coarse > 0:
        coarse, level = coarse - 1, level + ratio
    while level > widths.fine_units - margin and coarse < widths.top:
        coarse, level = coarse + 1, level - ratio
    fine = int(np.clip(round(level), 1, widths.fine_units - 1))
    log(f"DCO in the whole deck {offset / 1e6:+.3f} MHz from 4 GHz at coarse {preset.coarse}, fine {preset.fine} "
        f"(run preset_check, {CHECK_WINDOW_NS[0]} to {CHECK_WINDOW_NS[1]} ns); transistor run preset coarse "
        f"{coarse}, fine {fine}")
    moved = replace(preset, coarse=coarse, fine=fine)
    if (coarse, fine) != (preset.coarse, preset.fine):
        voltages = compensated_voltages(workdir, widths, moved, dco_operating_point(dco, widths, moved))
    return moved, voltages, offset


def preset_law(preset):
    return {"a": preset.a, "b": preset.b, "d": preset.d}


def compile_loop_logic(folder, preset, gear, restart, dwell):
    """The co-simulated logic with the warm start in one gear held in its reset values."""
    return compile_logic(folder, {"PRESET_COARSE": preset.coarse, "PRESET_FINE": preset.fine,
                                  "PRESET_GEAR": gear, "PRESET_RESTART": int(restart), "PRELOAD": 1,
                                  "PRESET_BIAS": preset.bias, "DWELL": dwell,
                                  "K_FINE": round(preset.k_fine), "RATIO": round(preset.b / preset.d * 256)})


def code_sums(widths, prefix=""):
    coarse = " + ".join(f"{2 ** k}*v({prefix}c{k})" for k in range(widths.coarse_bits))
    fine = " + ".join(f"v({prefix}f{k})" for k in range(widths.fine_units))
    return f"(({coarse})/vdd)", f"(({fine})/vdd)"


def state_ports(widths):
    return [port.lower() for port in widths.logic_ports if re.fullmatch(r"Q\d+", port, re.IGNORECASE)]


def behavioural_dco_lines(preset, widths, phase_error_cycles):
    """Oscillator and dividers as one fitted phase accumulator, at this corner.

    XPH holds the divider's phase minus that of an exact 125 MHz, in divided cycles,
    so its voltage stays small and ngspice's tolerances stay in femtoseconds.
    """
    coarse, fine = code_sums(widths)
    return f"""
* behavioural oscillator and dividers, fitted to the DCO runs
.param fit_a={preset.a:.9e} fit_b={preset.b:.9e} fit_d={preset.d:.9e}
BFDCO FDCO 0 V = 1e-9/sqrt(fit_a + fit_b*{coarse} + fit_d*{fine})
BPHASE 0 XPH I = 1e-9*(v(FDCO)*1e9 - {F_TARGET:.6e})/{DIVISION}
CPHASE XPH 0 1n
RPHASE XPH 0 1e15
.ic v(XPH)={phase_error_cycles:.9e}
BDIVP DIVI 0 V = vdd*0.5*(1 + tanh(80*sin(2*pi*({F_REF:.6e}*time + v(XPH)))))
BDIVN DIVBI 0 V = vdd*0.5*(1 - tanh(80*sin(2*pi*({F_REF:.6e}*time + v(XPH)))))
XDIVBUF1 DIVM DIVI VDD 0 sg13g2_inv_2
XDIVBUF2 DIV DIVM VDD 0 sg13g2_inv_4
XDIVBBUF1 DIVBM DIVBI VDD 0 sg13g2_inv_2
XDIVBBUF2 DIVB DIVBM VDD 0 sg13g2_inv_4
CW_DIV DIV 0 8f
CW_DIVB DIVB 0 8f
"""


def reference_pulse(delay):
    """Pulse parameters of the reference source, its first edge at delay."""
    return (f"0 {spice.corner_vdd():g} {delay} 30p 30p {(T_REF / 2 - 30e-12) * 1e9:.4f}n "
            f"{T_REF * 1e9:.4f}n")


def reference_source(supply):
    """Reference from a pulse source through kit inverters, its edges moved by alter in the run."""
    return f"""* reference source and its driver
VREFSRC refsrc 0 PULSE({reference_pulse(f"{T_REF * 1e9:.4f}n")})
XREFDRV refd refsrc {supply} 0 sg13g2_inv_2
XREFDRV2 ref refd {supply} 0 sg13g2_inv_2
"""


def move_reference():
    """Control lines that move the reference's train by $&shift from the stop on.

    The stop must lie in a high half-cycle of the old train and of the moved one, or the
    move would add or cut an edge.
    """
    high = T_REF / 2 - 30e-12
    return f"""meas tran source_edge when v(refsrc)={spice.corner_vdd() / 2:g} rise=last
let held = time[length(time) - 1] - source_edge
if held > {high:.6e}
  echo "error: the reference is low at the stop, so its train cannot move"
  quit
end
if shift > held
  echo "error: the reference cannot move by $&shift s without adding an edge"
  quit
end
if shift < held - {high:.6e}
  echo "error: the reference cannot move by $&shift s without cutting an edge"
  quit
end
let delay = delay + shift
alter @VREFSRC[pulse] = [ {reference_pulse("$&delay")} ]
"""


def settling_deck(workdir, preset, widths):
    """Settling run: behavioural oscillator and dividers, detector and logic as built.

    The run stops on the first reference edge, moves the reference so that the divider
    is PHASE_ERROR_PS early at the detector's pins, and later delays it by the phase step.
    """
    stop_ns = (SETTLING_CYCLES + 2) * T_REF * 1e9
    nets = {"REFL": "refl", "RSTB": "RSTB", "EARLY": "early", "RESTART": "restart", "LOCK": "lock"}
    nets.update({port.upper(): port for port in state_ports(widths)})
    vdd = spice.corner_vdd()
    return f"""* closed loop, settling run
{preamble(workdir, ["detector", "pll_logic_preset"])}
.option method=trap
VDD VDD 0 {{vdd}}
VRST RSTB 0 PWL(0 0 1n 0 1.05n {{vdd}})
{chr(10).join(f"V{port.upper()} {port} 0 0" for port in state_ports(widths))}
{reference_source("VDD")}
XDET VDD 0 REF DIV DIVB RSTB refl early pll_detector
{behavioural_dco_lines(preset, widths, 0.0)}
{logic_instance(widths, nets)}
.control
stop when time > {(1.5 * T_REF - ALIGN_MARGIN) * 1e9:.4f}n
tran 2p {stop_ns:.3f}n 0 {SETTLING_STEP_PS}p

* start error: the divider's edge nearest the first reference edge, moved to the wanted error
let delay = {T_REF:.6e}
meas tran first_ref when v(xdet.refb)={vdd / 2:g} rise=1
let before = first_ref - {T_REF / 2:.6e}
meas tran first_div when v(div)={vdd / 2:g} rise=1 td=$&before
let shift = first_div - first_ref + {PHASE_ERROR_PS * 1e-12:.6e}
echo "settling start: reference moved by $&shift s"
{move_reference()}
* phase step: the reference delayed from cycle {STEP_CYCLE} on, moved while the train is low
let step_at = delay + {STEP_CYCLE * T_REF - 1e-9:.6e}
delete all
stop when time > $&step_at
resume
let delay = delay + {REFERENCE_STEP:.6e}
alter @VREFSRC[pulse] = [ {reference_pulse("$&delay")} ]
delete all
resume
wrdata settling.txt v(xdet.refb) v(div) v(lock) v(FDCO) v(XPH) v(early)
.endc
.end
"""


def paired_errors(ref_edges, div_edges):
    """Time error at each reference edge, which must all have a divider edge within half a period."""
    errors = measure.time_error(ref_edges, div_edges)
    if errors.size != ref_edges.size:
        raise BenchError(f"{ref_edges.size - errors.size} of {ref_edges.size} reference edges have no "
                         f"divider edge within half a period")
    return errors


def sample_at(t, v, times):
    return np.interp(times, t, v)


def comparison_model(workdir, dco, detector, latency, widths, preset):
    """The model at this corner with the logic's gears and gains, for a noiseless replay."""
    fit_file = Path(workdir) / "fit.json"
    fit_file.write_text(json.dumps({**dco.law, "coarse": dco.lock.coarse, "bias": dco.lock_bias,
                                    "runs": [dco.lock.name, dco.empty.name, dco.full.name]}, indent=1))
    table = {
        "source": f"fitted at corner {spice.corner_name()} from the block runs of benches/loop.py",
        "reference_hz": F_REF, "division": DIVISION, "tuning": {"fit_file": "fit.json"},
        "coarse_codes": widths.top + 1, "fine_units": widths.fine_units,
        "detector": {"offset_s": detector.offset, "noise_s": 0.0},
        "latency_cycles": latency,
        "coarse_lag_cycles": plant.COARSE_LAG_CYCLES, "fraction_bits": FRACTION_BITS, "modulator_bits": MODULATOR_BITS,
        "gears": [{"kp_hz": gain.kp_hz, "ki_hz": gain.ki_hz, "dwell": 0} for gain in logic_gains(preset.k_fine)],
        "reset_k_fine_hz": RESET_K_FINE, "gain_k_fine_hz": preset.k_fine,
        "recentre_dwell": RECENTRE_DWELL, "recentre_levels": RECENTRE_LEVELS,
        "window_cycles": WINDOW, "sign_bound": SIGN_BOUND,
        # The replay runs at the corner's temperature without noise, so drift and noise are never used
        "drift": {"temperature_c": list(DRIFT_TEMPERATURES), "offset_hz": [0.0, 0.0]},
        "noise": {"reference_carrier_hz": F_REF, "reference_dbc_hz": REFERENCE_PROFILE, "dco_dbc_hz": -200.0,
                  "dco_offset_hz": NOISE_POINT, "divider_s": 0.0, "buffer_s": 0.0},
        "startup": {"default_bias": DEFAULT_BIAS, "oscillating_bias": dco.oscillating_bias,
                    "highest_bias": HIGHEST_BIAS, "margin": BIAS_MARGIN, "wait_s": BIAS_WAIT,
                    "window_cycles": COUNT_WINDOW},
        "search": SEARCH, "restart_phase_s": RESTART_PHASE,
    }
    path = Path(workdir) / "comparison_model.json"
    path.write_text(json.dumps(table, indent=1))
    return model.load_parameters(path)


def modelled_step(params, preset, gear, before, cycles, step, integrator=None, code=None):
    """The model's time errors after a reference step, from the state of the cycle before.

    The state is lock at the preset coarse code with the measured time error, and where given
    the integrator (fine LSB) and the fine code in force that the run's codes show.
    """
    state = model.locked_state(params, gear, coarse=preset.coarse)
    state.divider = before
    if integrator is not None:
        state.integrator = round(integrator * 2 ** params.fraction_bits)
    if code is not None:
        state.pipeline = deque([(preset.coarse, int(code))] * params.latency_cycles)
    return model.replay(params, state, [0.0] + [step] * cycles)[1:]


def integrator_level(codes, early, kp):
    """The filter's integrator in fine LSB from the codes in force and the decisions before them.

    Each code is the integrator plus or minus Kp after the previous cycle's decision, plus the
    modulator's dither, which averages out over the window.
    """
    codes, signs = np.asarray(codes, float), np.where(np.asarray(early, bool), 1.0, -1.0)
    if codes.size != signs.size or codes.size < 2:
        raise BenchError("need a code and a decision for each of at least 2 cycles")
    return float(np.mean(codes[1:]) - kp * np.mean(signs[:-1]))


# Closed-loop runs shared with the model bench

def closed_loop_key(workdir, kind, widths, preset, *settings):
    """Key of a closed-loop run: the corner, the cells, the levels, the logic and this bench's code."""
    sources = sorted(spice.LEVELS.glob("*.spice")) + sorted((ROOT / "rtl").glob("*.sv"))
    return spice.content_key(kind, repr(widths), repr(preset), *map(str, settings),
                             spice.header(workdir), spice.netlist(workdir), str(spice.STDCELL_SPICE),
                             *sources, Path(__file__), Path(spice.__file__))


def simulate_settling(workdir, preset, widths):
    folder = Path(workdir) / "settling"
    compile_loop_logic(folder, preset, SETTLING_GEAR, False, STEP_CYCLE + COMPARE_CYCLES)
    usage = {}
    spice.run(settling_deck(folder, preset, widths), folder, "settling", stops=2, usage=usage)
    t, columns = read_waves(folder / "settling.txt", 6)
    return dict(t=t, columns=columns, cpu=usage["cpu"], folder=str(folder))


def shared_settling(workdir, preset, widths):
    key = closed_loop_key(workdir, "settling", widths, preset)
    return spice.shared("settling", key, lambda: simulate_settling(workdir, preset, widths), log)[0]


def simulate_transistor(workdir, widths, dco, preset, cycles, step_ps, name):
    """The preset moved into the whole deck, then the transistor run from it."""
    moved, voltages, offset = preset_in_deck(workdir, widths, dco, preset)
    folder = Path(workdir) / name
    gains = logic_gains(moved.k_fine)[TRANSISTOR_GEAR]
    log(f"{name} run: every analog block as transistors, warm start in the {gains.kp_hz / 1e6:g} MHz gear, "
        f"{cycles} reference cycles from lock, {step_ps} ps steps")
    compile_loop_logic(folder, moved, TRANSISTOR_GEAR, True, package_number("DWELL_RESET"))
    usage = {}
    spice.run(transistor_deck(folder, widths, moved, cycles, step_ps, voltages), folder, name, stops=2, usage=usage)
    t, columns = read_waves(folder / "transistor.txt", 8 + len(state_ports(widths)))
    return dict(moved=moved, voltages=voltages, offset=offset, t=t, columns=columns, cpu=usage["cpu"],
                folder=str(folder))


def shared_transistor(workdir, widths, dco, preset, cycles, step_ps, name):
    key = closed_loop_key(workdir, "transistor", widths, preset, cycles, step_ps, name)
    compute = lambda: simulate_transistor(workdir, widths, dco, preset, cycles, step_ps, name)  # noqa: E731
    return spice.shared("transistor", key, compute, log)[0]


def start_loop_runs(workdir, widths, dco):
    """Begin the loop bench's settling and transistor runs for this corner in the model bench.

    The model bench starts with the first benches and then waits for the phase noise, while
    the loop bench starts after them, so the model bench runs both closed-loop simulations
    in threads meanwhile and keeps them for the loop bench. A failure here is only logged,
    because the loop bench then runs them itself and fails on its own.
    """
    failures = (fit.FitError, model.ModelError, spice.SimulationError, BenchError, OSError, ValueError)

    def both():
        try:
            preset = loop_preset(widths, dco)
        except failures as error:
            log(f"no preset for the loop bench's runs here, so they are left to that bench: {error}")
            return
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {"settling": pool.submit(shared_settling, workdir, preset, widths),
                    "transistor": pool.submit(shared_transistor, workdir, widths, dco, preset, TRANSISTOR_CYCLES,
                                              TRANSISTOR_STEP_PS, "transistor")}
            for name, future in runs.items():
                try:
                    future.result()
                    log(f"the loop bench's {name} run is kept for it")
                except failures as error:
                    log(f"the loop bench's {name} run failed here and is left to that bench: {error}")

    pool = ThreadPoolExecutor(max_workers=1)
    future = pool.submit(both)
    pool.shutdown(wait=False)
    return future


def settling_run(workdir, preset, widths, params):
    log(f"settling run: behavioural oscillator and dividers, detector and logic as built, warm start in the "
        f"{logic_gains(preset.k_fine)[SETTLING_GEAR].kp_hz / 1e3:g} kHz gear {PHASE_ERROR_PS} ps from lock, "
        f"a {REFERENCE_STEP * 1e12:g} ps reference step at cycle {STEP_CYCLE}, {SETTLING_CYCLES} cycles")
    waves = shared_settling(workdir, preset, widths)
    cpu = waves["cpu"]
    t, (refb, div, lock, fdco, phase, early) = waves["t"], waves["columns"]
    vdd = spice.corner_vdd()
    ref_edges = measure.crossings(t, refb, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    if ref_edges.size < SETTLING_CYCLES:
        raise BenchError(f"settling run gave {ref_edges.size} reference edges, expected {SETTLING_CYCLES}")
    ref_edges = ref_edges[:SETTLING_CYCLES]
    errors = paired_errors(ref_edges, div_edges)
    lock_bits = sample_at(t, lock, ref_edges - 0.2e-9) / vdd
    locked = measure.locked(errors, lock_bits, LOCK_CYCLES, 10)

    # Read the state before the step: codes from the fitted law, decisions after retiming
    window = ref_edges[STEP_CYCLE - INTEGRATOR_WINDOW:STEP_CYCLE]
    frequencies = sample_at(t, fdco, window + 0.5 * T_REF) * 1e9
    codes = np.round((frequencies ** -2.0 - preset.a - preset.b * preset.coarse) / preset.d)
    decisions = sample_at(t, early, window + 0.75 * T_REF) > vdd / 2
    kp = params.gears[SETTLING_GEAR].kp / 2 ** params.fraction_bits
    integrator = integrator_level(codes, decisions, kp)

    # Compare the step's response with the model's from the cycle before
    measured = errors[STEP_CYCLE:STEP_CYCLE + COMPARE_CYCLES]
    modelled = modelled_step(params, preset, SETTLING_GEAR, errors[STEP_CYCLE - 1], COMPARE_CYCLES, REFERENCE_STEP,
                             integrator, codes[-1])
    log(f"settling run: integrator {integrator:.3f} LSB before the step against the law's "
        f"{fit.lock_level(preset_law(preset), preset.coarse, F_TARGET):.3f} LSB for 4 GHz")
    agreement = measure.model_error_pct(measured, modelled, REFERENCE_STEP)
    log(f"settling run: locked {locked}, last errors (ps) {np.round(errors[-8:] * 1e12, 1).tolist()}, "
        f"{cpu:.0f} s CPU")
    log(f"settling run: step response (ps, measured then model, every 8th cycle) "
        f"{np.round(measured[::8] * 1e12, 1).tolist()} {np.round(modelled[::8] * 1e12, 1).tolist()}, "
        f"model error {agreement:.1f} % of the step")
    return dict(locked=locked, errors=errors, lock_bits=lock_bits, cpu=cpu, agreement=agreement,
                measured=measured, modelled=modelled, start_error=errors[1])


def transistor_deck(workdir, widths, preset, cycles, step_ps, voltages, probe=None):
    """Every analog block as transistors: the loop bench's transistor run, or a probe.

    A probe (stop time, signals) runs from the preset with the logic held in reset and writes
    the signals, so the codes stay at their preset.
    """
    return transistor_lines(workdir, widths, preset, cycles, step_ps, voltages, probe)


def transistor_lines(workdir, widths, preset, cycles, step_ps, voltages, probe):
    """Every analog block as transistors, the loop warm-started in lock after the divider restart.

    The run stops after the restart, shifts the reference source by the measured restart
    latency so that its next edge meets the divider's, and resumes. The logic leaves reset
    in the warm start, which holds the divider in restart until its first clock.
    """
    vdd = spice.corner_vdd()
    # Reset release mid-cycle, two synchroniser cycles, then the restart ends on the next edge
    release = T_REF * (np.floor(RESET_RELEASE_NS * 1e-9 / T_REF) + 3)
    first_stop = release + T_REF / 2
    stop = release + (cycles + 2.5) * T_REF
    states = " ".join(f"v(xtop.{port})" for port in state_ports(widths))
    return f"""* closed loop, transistor run
{preamble(workdir, ["dco", "detector", "pll_analog", "pll_logic_preset", "pll_loop"])}
* KLU halves the whole deck's operating point and a third of each step. It fails on nodesets,
* and this deck starts from .ic lines only.
.option method=trap klu
VDD VDD 0 {{vdd}}
VLOGIC VDDL 0 {{vdd}}
{"VRSTSRC RSTS 0 0" if probe else f"VRSTSRC RSTS 0 PWL(0 0 {RESET_RELEASE_NS}n 0 {RESET_RELEASE_NS + 0.03}n {{vdd}})"}
XRSTDRV RSTM RSTS VDDL 0 sg13g2_inv_1
XRSTDRV2 RSTB RSTM VDDL 0 sg13g2_inv_1
XTIEEN EN VDDL 0 sg13g2_tiehi
XTIEOE OUTEN VDDL 0 sg13g2_tiehi
XTIESEL SEL VDDL 0 sg13g2_tielo
{reference_source("VDDL")}
XTOP VDD 0 REF EN RSTB SEL OUTEN CLKOUT lock pll_loop
XSPINE CLKOUT 0 cap_cmim w=5.77u l=5.77u
* DCO nodes at the preset codes' operating point
{chr(10).join(f".ic v(xtop.xana.xdco.{node})={value:.6g}" for node, value in sorted(voltages.items()))}
BTAPS taps 0 V = v(xtop.xana.sp) - v(xtop.xana.sn)
BFINE finecode 0 V = {code_sums(widths, "xtop.")[1]}
* start-up kick, as in the dco bench
IKICK xtop.xana.gn xtop.xana.gp PULSE(0 15m {KICK_NS}n 20p 20p 30p)
.control
{transistor_control(vdd, release, first_stop, stop, step_ps, states) if probe is None else
 f"tran {step_ps / 4}p {probe[0] * 1e9:.4f}n 0 {step_ps}p" + chr(10) + "wrdata probe.txt " + " ".join(probe[1])}
.endc
.end
"""


def transistor_control(vdd, release, first_stop, stop, step_ps, states):
    """Control lines of the transistor run: align the reference after the restart, then run on."""
    return f"""stop when time > {first_stop * 1e9:.4f}n
tran {step_ps / 4}p {stop * 1e9:.3f}n 0 {step_ps}p

* the restart's end and the reference edge that ended it
meas tran release when v(xtop.restart)={vdd / 2:g} fall=1
let before = release - {T_REF / 2:.6e}
meas tran release_ref when v(xtop.xana.xdet.refb)={vdd / 2:g} rise=1 td=$&before
let align_at = release_ref + {1.5 * T_REF - ALIGN_MARGIN:.6e}
delete all
stop when time > $&align_at
resume

* the divider's edge after the next reference edge, and the DCO's period since
meas tran div_last when v(xtop.xana.div)={vdd / 2:g} rise=last
let window = div_last - 2.2e-9
meas tran dco_first when v(taps)=0 rise=1 td=$&window
meas tran dco_last when v(taps)=0 rise=9 td=$&window
let latency = div_last - release_ref - {T_REF:.6e}
let predicted = div_last + {DIVISION} * (dco_last - dco_first) / 8
let shift = predicted - release_ref - {2 * T_REF:.6e}
echo "restart latency $&latency s, reference shifted by $&shift s"
let delay = {T_REF:.6e}
{move_reference()}delete all
resume
wrdata transistor.txt v(xtop.xana.xdet.refb) v(xtop.xana.div) v(lock) v(taps) i(VDD) v(xtop.restart) v(finecode) v(xtop.early) {states}"""


def transistor_run(waves, widths, preset, cycles, name="transistor"):
    """The transistor run's checks, from its waves."""
    gains = logic_gains(preset.k_fine)[TRANSISTOR_GEAR]
    cpu = waves["cpu"]
    t, columns = waves["t"], waves["columns"]
    refb, div, lock, taps, i_vdd, restart, fine, early = columns[:8]
    states = columns[8:]
    vdd = spice.corner_vdd()
    simulated_ns = t[-1] * 1e9

    # Restart latency and the DCO at its preset before the restart ends
    falls = measure.crossings(t, restart, vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError(f"{name} run: the divider restart never ends")
    released = falls[0]
    ref_edges = measure.crossings(t, refb, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    releasing = ref_edges[ref_edges < released]
    first = div_edges[div_edges > released]
    if releasing.size == 0 or first.size == 0:
        raise BenchError(f"{name} run: no reference edge before the restart's end or no divider edge after it")
    latency = first[0] - releasing[-1]
    dco_edges = measure.crossings(t, taps, 0.0, "rise")
    window = dco_edges[(dco_edges > KICK_NS * 1e-9 + 6e-9) & (dco_edges < released)]
    if window.size < 20:
        raise BenchError(f"{name} run: fewer than 20 DCO cycles between the kick and the restart's end")
    dco_offset = (window.size - 1) / (window[-1] - window[0]) - F_TARGET

    # Counted cycles: the shifted reference edges after the alignment
    aligned = releasing[-1] + 1.5 * T_REF - ALIGN_MARGIN
    counted = ref_edges[ref_edges > aligned][:cycles]
    if counted.size < cycles:
        raise BenchError(f"{name} run gave {counted.size} reference cycles after the restart, expected {cycles}")
    errors = paired_errors(counted, div_edges)
    start_error = measure.first_error(counted, div_edges, aligned + T_REF / 2)

    # DCO cycles a divided cycle, and state moves a cycle as the logic reads them
    divided = div_edges[div_edges > counted[0] - 1.5 * T_REF][:cycles + 1]
    counts = measure.counts_between(divided, dco_edges).tolist()
    bits = [sample_at(t, state, counted + T_REF / 2) > vdd / 2 for state in states]
    words = [sum(int(bit[k]) << index for index, bit in enumerate(bits)) for k in range(cycles)]
    moves = measure.johnson_counts(words, len(states)).tolist()

    # Slope change at each reversal of the detector's decision, retimed within the cycle
    late = sample_at(t, early, counted + 0.75 * T_REF) < vdd / 2
    slopes, reversals = measure.reversal_slopes(errors, late)
    expected = 2 * gains.kp_hz / F_TARGET * T_REF
    slope_ok = measure.slopes_within(slopes, expected, SLOPE_TOLERANCE)
    codes = sample_at(t, fine, counted + 0.75 * T_REF)

    # Power of every analog block over the last reference cycles
    power = measure.average_power(t, i_vdd, vdd, t[-1] - 3 * T_REF, t[-1])
    result = dict(cpu=cpu, cpu_per_ns=cpu / simulated_ns, latency=latency, dco_offset=dco_offset,
                  start_error=start_error, counts=counts, moves=moves, errors=errors, late=late,
                  slopes=slopes, slope_ok=slope_ok, expected=expected, power=power,
                  count_ok=int(len(counts) == cycles and all(c == DIVISION for c in counts)),
                  state_ok=int(all(m == 2 * len(states) for m in moves)),
                  signs_ok=int(bool(np.any(late)) and bool(np.any(~late))),
                  start_ok=int(abs(start_error) <= START_TOLERANCE))
    log(f"{name} run: restart latency {latency * 1e9:.4f} ns, DCO {dco_offset / 1e6:+.3f} MHz from 4 GHz "
        f"before the restart ends, start error {start_error * 1e12:+.2f} ps")
    log(f"{name} run: time errors (ps) {np.round(errors * 1e12, 2).tolist()}, late {late.astype(int).tolist()}, "
        f"fine codes {np.round(codes, 1).tolist()}")
    log(f"{name} run: DCO cycles {counts}, state moves {moves}, slope changes (ps) at cycles "
        f"{reversals.tolist()} {np.round(slopes * 1e12, 2).tolist()} against {expected * 1e12:.2f} ps, "
        f"power {power * 1e3:.2f} mW, {cpu:.0f} s CPU ({cpu / simulated_ns:.2f} s per simulated ns)")
    return result


def plot_lock(settling, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(settling["errors"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, settling["errors"] * 1e12, ".-", markersize=3, label="settling run")
    top.plot(STEP_CYCLE + np.arange(COMPARE_CYCLES), settling["modelled"] * 1e12, "-", label="model")
    top.set_ylabel("time error (ps)")
    top.legend(fontsize=8)
    top.grid(True, alpha=0.3)
    bottom.plot(cycles, settling["lock_bits"], drawstyle="steps-post")
    bottom.set_ylabel("LOCK")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, alpha=0.3)
    top.set_title(f"Settling run at {spice.corner_name()} (behavioural DCO and dividers)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    log(f"wrote {path}")


def loop_fit_rows(dco, detector, latency, widths):
    return [("fit_coarse_bits", widths.coarse_bits),
            ("fit_fine_units", widths.fine_units),
            ("fit_oscillating_bias", dco.oscillating_bias),
            ("fit_lock_bias", dco.lock_bias),
            ("fit_lock_coarse", dco.lock.coarse),
            ("fit_lock_mid_ghz", dco.lock.frequency / 1e9),
            ("fit_k_fine_khz", dco.k_fine / 1e3),
            ("fit_detector_offset_ps", detector.offset * 1e12),
            ("fit_latency_cycles", latency)]


def closed_loop(workdir, widths, dco, detector, latency, args):
    """The loop bench's runs after the fits: settling with the phase step, and transistor cycles from lock."""
    preset = loop_preset(widths, dco)
    gains = logic_gains(preset.k_fine)
    log(f"preset gains at K_fine {preset.k_fine / 1e3:.2f} kHz (Hz, then register LSB x 2^-16): "
        + ", ".join(f"gear {index} Kp {gain.kp_hz} Ki {gain.ki_hz} ({gain.kp_lsb}, {gain.ki_lsb})"
                    for index, gain in enumerate(gains)))
    rows = [("preset_fine", preset.fine),
            ("preset_offset_mhz", (preset.frequency - F_TARGET) / 1e6),
            ("preset_k_fine_khz", preset.k_fine / 1e3)]
    for index, gain in enumerate(gains):
        rows += [(f"preset_kp_lsb_gear{index}", gain.kp_lsb / 2 ** FRACTION_BITS),
                 (f"preset_ki_lsb_gear{index}", gain.ki_lsb / 2 ** FRACTION_BITS)]
    # The settling run needs none of the transistor runs, so it runs beside them in a process of its own
    with ProcessPoolExecutor(max_workers=1) as pool:
        settling = None
        if not args.transistor_only:
            params = comparison_model(workdir, dco, detector, latency, widths, preset)
            settling = pool.submit(settling_run, workdir, preset, widths, params)
        step = 1.25 if args.full else TRANSISTOR_STEP_PS
        name = "full" if args.full else "transistor"
        waves = shared_transistor(workdir, widths, dco, preset, args.cycles, step, name)
        moved, offset = waves["moved"], waves["offset"]
        log(f"transistor run preset coarse {moved.coarse}, fine {moved.fine}, the whole deck "
            f"{offset / 1e6:+.3f} MHz from 4 GHz at the fitted preset (runs in {waves['folder']})")
        transistors = transistor_run(waves, widths, moved, args.cycles, name)
        if settling is not None:
            settling = settling.result()
    if settling is not None:
        if args.plot:
            plot_lock(settling, ROOT / f"doc/lock_transient_{spice.corner_name()}.png")
        rows += [("settling_start_error_ps", settling["start_error"] * 1e12),
                 ("settling_locked", settling["locked"]),
                 ("settling_cpu_s", settling["cpu"]),
                 ("model_error_pct", settling["agreement"])]
        log("model_error_pct comes from the settling run (behavioural DCO and dividers, detector and logic as "
            f"built), the step in the {gains[SETTLING_GEAR].kp_hz / 1e3:g} kHz gear")
    rows += [("transistor_preset_offset_mhz", offset / 1e6),
             ("transistor_preset_coarse", moved.coarse),
             ("transistor_preset_fine", moved.fine)]
    rows += [("transistor_restart_latency_ns", transistors["latency"] * 1e9),
             ("transistor_dco_offset_mhz", transistors["dco_offset"] / 1e6),
             ("start_error_ps", transistors["start_error"] * 1e12),
             ("reversal_slope_ps", float(np.mean(transistors["slopes"])) * 1e12 if transistors["slopes"].size
              else float("nan")),
             ("transistor_reversals", transistors["slopes"].size),
             ("transistor_slope_ok", transistors["slope_ok"]),
             ("transistor_count_ok", transistors["count_ok"]),
             ("transistor_state_ok", transistors["state_ok"]),
             ("transistor_signs_ok", transistors["signs_ok"]),
             ("transistor_start_ok", transistors["start_ok"]),
             ("transistor_cpu_s", transistors["cpu"]),
             ("transistor_cpu_s_per_ns", transistors["cpu_per_ns"]),
             ("power_mw", transistors["power"] * 1e3)]
    if settling is not None:
        checks = (settling["locked"], transistors["count_ok"], transistors["state_ok"], transistors["signs_ok"],
                  transistors["slope_ok"], transistors["start_ok"])
        rows.append(("locked", int(all(checks))))
    log("power_mw, start_error_ps, reversal_slope_ps and the transistor_ rows come from the transistor run, "
        "settling_ rows from the settling run, preset_ rows from the fit's DCO runs")
    return rows


def main():
    parser = argparse.ArgumentParser(description="model and closed-loop bench")
    parser.add_argument("bench", nargs="?", choices=("loop", "model", "latency"), default="loop",
                        help="latency: the loop latency alone; model: block fits and the model's rows; "
                             "loop (default): also the closed loop")
    parser.add_argument("--plot", action="store_true", help="write the lock-transient plot")
    parser.add_argument("--full", action="store_true",
                        help=f"run the transistor deck for {SETTLING_CYCLES} cycles at 200 steps a DCO cycle (hours)")
    parser.add_argument("--cycles", type=int, default=TRANSISTOR_CYCLES,
                        help=f"reference cycles of the transistor run (default {TRANSISTOR_CYCLES})")
    parser.add_argument("--transistor-only", action="store_true",
                        help="leave out the settling run, so that locked is not printed")
    args = parser.parse_args()

    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / args.bench / corner))
    workdir.mkdir(parents=True, exist_ok=True)
    log(f"{args.bench} bench at corner {corner}, {spice.corner_vdd()} V, {spice.corner_temp():g} C, "
        f"work folder {workdir}")

    try:
        if args.bench == "latency":
            widths = read_widths()
            rows = [("fit_latency_cycles", fit_latency(workdir, widths))]
        elif args.bench == "model":
            started = []
            widths, dco, detector, latency, dco_noise = fit_all(workdir, started=started)
            rows = fit_rows(dco, detector, latency, widths, dco_noise)
            rows += run_model(workdir, dco, detector, latency, widths, dco_noise)
            print_rows(rows)
            rows = []
            log("waiting for the loop bench's runs to be kept")
            for future in started:
                future.result()
        else:
            if args.full:
                args.cycles = SETTLING_CYCLES
            widths, dco, detector, latency, _ = fit_all(workdir, whole=False)
            rows = loop_fit_rows(dco, detector, latency, widths)
            rows += closed_loop(workdir, widths, dco, detector, latency, args)
    except (fit.FitError, model.ModelError, phase_noise.PhaseNoiseError, spice.SimulationError,
            BenchError, OSError, ValueError) as error:
        print(f"{args.bench} bench failed: {error}", file=sys.stderr)
        return 1

    usage = os.times()
    log(f"CPU {usage.user + usage.system:.0f} s in Python, {child_cpu():.0f} s in ngspice and iverilog")
    print_rows(rows)
    return 0


def print_rows(rows):
    for name, value in rows:
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
