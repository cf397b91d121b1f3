#!/usr/bin/env python3
# Model and closed-loop bench

import argparse
import json
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import fit, measure, model, phase_noise, spice  # noqa: E402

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
PRESET_GEAR = 1
SETTLING_CYCLES = 320
SETTLING_STEP_PS = 10
TRANSISTOR_CYCLES = 10
STARTUP_NS = 34
# The logic's two-flop reset synchroniser releases the divider restart two cycles late
RESET_SYNC_CYCLES = 2
PHASE_ERROR_PS = 60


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
    logic_ports = fit.subckt_ports((spice.LEVELS / "pll_logic.spice").read_text(), "pll_logic")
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
    variant.write_text("\n".join(lines) + "\n")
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


def dco_deck(workdir, widths, coarse, fine, bias, temperature, data):
    """DCO at fixed codes on bias_gen, its taps loaded by the CML divider and the output mux."""
    nets = {"VDD": "vdd", "VSS": "0", "GP": "gp", "GN": "gn", "SP": "sp", "SN": "sn",
            "IBIAS": "idco", "CLK": "clk"}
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
{preamble(workdir, ["dco"], temperature)}
.option method=trap klu
VDD vdd 0 {{vdd}}
{clock}
* bias generator, enabled, its divider, mux and buffer outputs into their cells
XBIAS vdd 0 vdd idco idiv imux ibuf bias_gen
CW_IDCO idco 0 12f
CW_IDIV idiv 0 12f
CW_IMUX imux 0 12f
CW_IBUF ibuf 0 12f
XLBUF ibuf ibuf 0 0 sg13_lv_nmos w=4u l=0.26u ng=2

* oscillator and its tap loads
XDCO {" ".join(pins)} dco
XDIV2 vdd 0 sp sn d2p d2n idiv cml_div2
CW_D2P d2p 0 8f
CW_D2N d2n 0 8f
XMUX vdd 0 sp sn d2p d2n 0 vdd mxp mxn imux clk_mux
CW_MXP mxp 0 6f
CW_MXN mxn 0 6f

* Start the divider off balance and the tank with a kick, as the dco bench does
.ic v(d2p)={{vdd}} v(d2n)={{vdd - 0.4}}
IKICK gn gp PULSE(0 {DCO_KICK} 50p 20p 20p 30p)
.save v(gp) v(gn)
.control
tran {DCO_STEP} {DCO_STOP} 0 {DCO_STEP}
wrdata {data} v(gp)-v(gn)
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
        spice.run(dco_deck(self.workdir, self.widths, coarse, fine, bias, temperature, data),
                  self.workdir, name)
        t, (v,) = read_waves(self.workdir / data, 1)
        try:
            frequency, amplitude = fit.oscillation(t, v, DCO_SETTLE, DCO_STOP)
        except fit.FitError as error:
            raise fit.FitError(f"run {name}: {error}") from None
        run = DcoRun(name, coarse, fine, bias, spice.corner_temp() if temperature is None else temperature,
                     frequency, amplitude)
        log(f"run {name}: {frequency / 1e9:.5f} GHz, {amplitude:.3f} V differential peak")
        self.done[key] = run
        return run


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

    @property
    def ratio(self):
        return self.coarse_step / self.k_fine


def startup_check(runs, widths):
    """Lowest bias code from the default at which both band ends oscillate, the lower one slower."""
    middle = widths.fine_units // 2
    for bias in range(DEFAULT_BIAS, HIGHEST_BIAS + 1):
        try:
            ends = [runs(0, middle, bias), runs(widths.top, middle, bias)]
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


def fit_dco(workdir, widths):
    runs = DcoRuns(workdir, widths)
    middle = widths.fine_units // 2

    # Check start-up at the band ends, then add the margin code
    oscillating, ends = startup_check(runs, widths)
    lock_bias = min(oscillating + BIAS_MARGIN, HIGHEST_BIAS)
    log(f"start-up: both band ends oscillate at bias code {oscillating} (runs {ends[0].name}, "
        f"{ends[1].name}), lock at code {lock_bias}")

    # Find the lock code at the lock bias
    if lock_bias != oscillating:
        ends = [runs(0, middle, lock_bias), runs(widths.top, middle, lock_bias)]
    if not ends[1].frequency < F_TARGET < ends[0].frequency:
        raise fit.FitError(f"mid fine code spans {ends[1].frequency / 1e9:.4f} to "
                           f"{ends[0].frequency / 1e9:.4f} GHz, not the target")
    lock, slope = find_lock_code(runs, widths, lock_bias, ends)

    # Fine ends and the coarse step at the lock code
    empty = runs(lock.coarse, 0, lock_bias)
    full = runs(lock.coarse, widths.fine_units, lock_bias)
    law = fit.tuning_law(lock.coarse, empty.frequency, full.frequency, widths.fine_units, slope)
    k_fine = (empty.frequency - full.frequency) / widths.fine_units
    other = lock.coarse + 1 if lock.coarse < widths.top else lock.coarse - 1
    neighbour = runs(other, middle, lock_bias)
    coarse_step = abs(lock.frequency - neighbour.frequency)

    # Rerun the lock code at both ends of the junction range
    measured = {temperature: runs(lock.coarse, middle, lock_bias, temperature)
                for temperature in DRIFT_TEMPERATURES if temperature != spice.corner_temp()}
    drift = fit.drift_offsets((spice.corner_temp(), lock.frequency),
                              {temperature: run.frequency for temperature, run in measured.items()})
    return DcoFit(law, lock, empty, full, neighbour, oscillating, lock_bias, k_fine, coarse_step,
                  drift, list(measured.values()))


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


def fit_detector(workdir):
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

    # Refer each input's noise to time through its edge
    noise_folder = folder / "noise"
    spice.run(noise_deck(noise_folder), noise_folder, "noise")
    densities = []
    for name in ("strongarm_noise.txt", "buffer_noise.txt"):
        frequency, (density,) = read_waves(noise_folder / name, 1)
        densities.append(fit.plateau(frequency, density, *NOISE_BAND))
    slews = (coarse.slew_div, coarse.slew_ref)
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
    return f"XLOGIC {' '.join(pins)} pll_logic"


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
{preamble(workdir, ["detector", "pll_logic"])}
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
    result = phase_noise.measure(Path(workdir) / "pn", jobs=1, log=lambda text: log(f"pn: {text}"))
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
    rows = [("fit_coarse_bits", widths.coarse_bits),
            ("fit_fine_units", widths.fine_units),
            ("fit_oscillating_bias", dco.oscillating_bias),
            ("fit_lock_bias", dco.lock_bias),
            ("fit_lock_coarse", dco.lock.coarse),
            ("fit_lock_mid_ghz", dco.lock.frequency / 1e9),
            ("fit_k_fine_khz", dco.k_fine / 1e3),
            ("fit_coarse_step_mhz", dco.coarse_step / 1e6),
            ("fit_coarse_ratio_lsb", dco.ratio)]
    rows += [(f"fit_drift_{temperature:g}c_mhz".replace("-", "m"), offset / 1e6)
             for temperature, offset in zip(temperatures, offsets)]
    rows += [("fit_detector_offset_ps", detector.offset * 1e12),
             ("fit_detector_noise_fs", detector.noise * 1e15),
             ("fit_latency_cycles", latency),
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


def fit_all(workdir):
    widths = read_widths()
    log(f"coarse bank {widths.coarse_bits} bits, fine bank {widths.fine_units} units, "
        f"bias {widths.bias_bits} bits (ports of the dco and pll_logic levels)")
    dco = fit_dco(workdir, widths)
    log(f"tuning at bias code {dco.lock_bias}: lock code {dco.lock.coarse} ({dco.lock.frequency / 1e9:.5f} "
        f"GHz at mid fine code), K_fine {dco.k_fine / 1e3:.2f} kHz (runs {dco.empty.name}, "
        f"{dco.full.name}), coarse step {dco.coarse_step / 1e6:.3f} MHz (run {dco.neighbour.name}), "
        f"ratio {dco.ratio:.2f} LSB")
    for run in dco.drift_runs:
        log(f"drift: {(run.frequency - dco.lock.frequency) / 1e6:+.2f} MHz at {run.temperature:g} C "
            f"(run {run.name})")
    detector = fit_detector(workdir)
    latency = fit_latency(workdir, widths)
    dco_noise = fit_dco_noise(workdir)
    return widths, dco, detector, latency, dco_noise


# Closed-loop runs

def logic_bias_code():
    """The bias code that the co-simulated logic drives from reset."""
    text = (ROOT / "rtl/pll_logic_pkg.sv").read_text()
    match = re.search(r"BIAS_CODE_RESET\s*=\s*\d*'d(\d+)", text)
    if not match:
        raise BenchError("no BIAS_CODE_RESET in rtl/pll_logic_pkg.sv")
    return int(match.group(1))


@dataclass
class LoopFit:
    a: float
    b: float
    d: float
    coarse: int
    fine: int
    f_fine_lsb: float


def fit_loop_preset(workdir, widths, dco):
    """Law and preset codes at the bias code that the logic drives in the closed-loop runs."""
    bias = logic_bias_code()
    if bias == dco.lock_bias:
        law, coarse = dco.law, dco.lock.coarse
        empty, full = dco.empty.frequency, dco.full.frequency
    else:
        runs = DcoRuns(workdir, widths)
        middle = widths.fine_units // 2
        first = runs(dco.lock.coarse, middle, bias)
        guess = int(np.clip(round(dco.lock.coarse + (F_TARGET ** -2 - first.frequency ** -2) / dco.law["b"]),
                            0, widths.top))
        points = [first] if guess == first.coarse else [first, runs(guess, middle, bias)]
        if len(points) < 2:
            other = guess + 1 if guess < widths.top else guess - 1
            points.append(runs(other, middle, bias))
        lock, slope = find_lock_code(runs, widths, bias, points)
        empty, full = runs(lock.coarse, 0, bias).frequency, runs(lock.coarse, widths.fine_units, bias).frequency
        law = fit.tuning_law(lock.coarse, empty, full, widths.fine_units, slope)
        coarse = lock.coarse
    level = fit.lock_level(law, coarse, F_TARGET)
    fine = int(np.clip(round(level), 1, widths.fine_units - 1))
    log(f"closed-loop preset at bias code {bias}: coarse {coarse}, fine {fine} (level {level:.2f})")
    return LoopFit(law["a"], law["b"], law["d"], coarse, fine, (empty - full) / widths.fine_units)


def code_sums(widths, prefix=""):
    coarse = " + ".join(f"{2 ** k}*v({prefix}c{k})" for k in range(widths.coarse_bits))
    fine = " + ".join(f"v({prefix}f{k})" for k in range(widths.fine_units))
    return f"(({coarse})/vdd)", f"(({fine})/vdd)"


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


def settling_deck(workdir, preset, widths):
    """Settling run: behavioural oscillator and dividers, detector and logic as built."""
    stop_ns = (SETTLING_CYCLES + 2) * T_REF * 1e9
    phase = -PHASE_ERROR_PS * 1e-12 * F_REF
    nets = {"REFL": "refl", "RSTB": "RSTB", "EARLY": "early", "RESTART": "restart", "LOCK": "lock"}
    nets.update({f"Q{k}": f"q{k}" for k in range(16)})
    states = sum(1 for port in widths.logic_ports if re.fullmatch(r"Q\d+", port, re.IGNORECASE))
    return f"""* closed loop, settling run
{preamble(workdir, ["detector", "pll_logic"])}
.option method=trap
VDD VDD 0 {{vdd}}
VRST RSTB 0 PWL(0 0 1n 0 1.05n {{vdd}})
{chr(10).join(f"VQ{k} q{k} 0 0" for k in range(states))}
{reference_lines(T_REF, T_REF, "VDD")}
XDET VDD 0 REF DIV DIVB RSTB refl early pll_detector
{behavioural_dco_lines(preset, widths, phase)}
{logic_instance(widths, nets)}
.tran 2p {stop_ns:.3f}n 0 {SETTLING_STEP_PS}p
.control
run
wrdata settling.txt v(xdet.refb) v(div) v(lock) v(FDCO) v(XPH)
.endc
.end
"""


def transistor_deck(workdir, widths, cycles, step_ps, stop_ns=None):
    """Every analog block as transistors: start-up, divider restart, then the loop acting."""
    stop_ns = stop_ns or STARTUP_NS + (cycles + 1 + RESET_SYNC_CYCLES) * T_REF * 1e9
    return f"""* closed loop, transistor run
{preamble(workdir, ["dco", "detector", "pll_analog", "pll_logic", "pll_top"])}
.option method=trap
VDD VDD 0 {{vdd}}
VLOGIC VDDL 0 {{vdd}}
VRSTSRC RSTS 0 PWL(0 0 {STARTUP_NS - 10}n 0 {STARTUP_NS - 9.97}n {{vdd}})
XRSTDRV RSTM RSTS VDDL 0 sg13g2_inv_1
XRSTDRV2 RSTB RSTM VDDL 0 sg13g2_inv_1
XTIEEN EN VDDL 0 sg13g2_tiehi
XTIEOE OUTEN VDDL 0 sg13g2_tiehi
XTIESEL SEL VDDL 0 sg13g2_tielo
{reference_lines(T_REF, T_REF, "VDDL")}
XTOP VDD 0 REF EN RSTB SEL OUTEN CLKOUT lock pll_top
XSPINE CLKOUT 0 cap_cmim w=5.77u l=5.77u
BTAPS taps 0 V = v(xtop.xana.sp) - v(xtop.xana.sn)
BFINE finecode 0 V = {code_sums(widths, "xtop.")[1]}
* start-up kick, as in the dco bench
* The kick waits for the tail DAC, whose mirror gates charge from the 100 uA reference
* for about 20 ns after the logic first drives the bias code.
IKICK xtop.xana.gn xtop.xana.gp PULSE(0 15m {STARTUP_NS - 16}n 20p 20p 30p)
.tran {step_ps / 4}p {stop_ns:.3f}n 0 {step_ps}p
.control
run
wrdata transistor.txt v(xtop.xana.xdet.refb) v(xtop.xana.div) v(lock) v(taps) i(VDD) v(xtop.restart) v(finecode)
.endc
.end
"""


def detector_errors(t, refb, div, vdd):
    """Time error at the detector's pins, divider minus reference, one a reference cycle."""
    ref_edges = measure.crossings(t, refb, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    return ref_edges, measure.time_error(ref_edges, div_edges)


def sample_at(t, v, times):
    return np.interp(times, t, v)


def settling_run(workdir, preset, widths):
    log("settling run: behavioural oscillator and dividers, detector and logic as built")
    before = child_cpu()
    spice.run(settling_deck(workdir, preset, widths), workdir, "settling")
    cpu = child_cpu() - before
    t, (refb, div, lock, fdco, phase) = read_waves(Path(workdir) / "settling.txt", 5)
    vdd = spice.corner_vdd()
    ref_edges, errors = detector_errors(t, refb, div, vdd)
    lock_bits = sample_at(t, lock, ref_edges[-len(errors):] - 0.2e-9) / vdd
    result = dict(locked=measure.locked(errors, lock_bits, 32, 10), errors=errors,
                  ref_edges=ref_edges, lock_bits=lock_bits, t=t, fdco=fdco, cpu=cpu)
    log(f"settling run: locked {result['locked']}, last errors (ps) "
        f"{np.round(errors[-8:] * 1e12, 1).tolist()}, {cpu:.0f} s CPU")
    return result


def transistor_run(workdir, widths, cycles, step_ps, preset_fine, name="transistor"):
    log(f"transistor run: {cycles} reference cycles after start-up, {step_ps} ps steps")
    before = child_cpu()
    spice.run(transistor_deck(workdir, widths, cycles, step_ps), workdir, name)
    cpu = child_cpu() - before
    t, (refb, div, lock, taps, i_vdd, restart, fine) = read_waves(
        Path(workdir) / "transistor.txt", 7)
    vdd = spice.corner_vdd()
    simulated_ns = t[-1] * 1e9

    # Count DCO cycles between divider edges after the restart
    released = t[np.flatnonzero(restart > vdd / 2)[-1]] if np.any(restart > vdd / 2) else t[0]
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    # Skip the first divided cycle, which the restart shortens
    div_edges = div_edges[div_edges > released + 1e-9][1:]
    dco_edges = measure.crossings(t, taps, 0.0, "rise")
    counts = measure.counts_between(div_edges, dco_edges).tolist()
    if len(counts) < cycles - 2:
        raise BenchError(f"transistor run gave {len(counts)} divided cycles, expected about {cycles}")

    # Correction sign: the fine code must move from its preset against the time error
    ref_edges, errors = detector_errors(t, refb, div, vdd)
    paired_refs = ref_edges[-len(errors):]
    late = paired_refs > released + 1e-9
    errors, paired_refs = errors[late], paired_refs[late]
    codes = np.concatenate([[preset_fine], sample_at(t, fine, paired_refs + 0.5 * T_REF)])
    moved = codes[-1] - codes[0]
    mean_error = float(np.mean(errors))
    sign_ok = measure.corrects(errors, codes)

    # Power of every analog block over the last reference cycles
    power = measure.average_power(t, i_vdd, vdd, t[-1] - 3 * T_REF, t[-1])
    lock_bits = sample_at(t, lock, paired_refs - 0.2e-9) / vdd
    result = dict(counts=counts, count_ok=int(all(c == DIVISION for c in counts)),
                  sign_ok=sign_ok, mean_error=mean_error, moved=moved, power=power, cpu=cpu,
                  cpu_per_ns=cpu / simulated_ns, t=t, errors=errors, codes=codes,
                  lock_bits=lock_bits)
    log(f"transistor run: counts {counts}, mean error {mean_error * 1e12:.1f} ps, "
        f"fine code moved {moved:+.1f}, power {power * 1e3:.2f} mW, {cpu:.0f} s CPU "
        f"({cpu / simulated_ns:.2f} s per simulated ns)")
    return result


def cpu_probe(workdir, widths, stop_ns):
    """CPU seconds per simulated ns of the transistor deck at 200 steps a DCO cycle."""
    log(f"CPU probe: transistor deck for {stop_ns} ns at 1.25 ps steps")
    before = child_cpu()
    spice.run(transistor_deck(workdir, widths, 0, 1.25, stop_ns), workdir, "probe")
    return (child_cpu() - before) / stop_ns


def plot_lock(settling, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    cycles = np.arange(len(settling["errors"]))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, settling["errors"] * 1e12, ".-", markersize=3)
    top.set_ylabel("time error (ps)")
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


def closed_loop(workdir, widths, dco, args):
    """The loop bench's runs after the model: settling and ten transistor cycles."""
    preset = fit_loop_preset(workdir, widths, dco)
    compile_logic(workdir, {"PRESET_COARSE": preset.coarse, "PRESET_FINE": preset.fine,
                            "PRESET_GEAR": PRESET_GEAR, "PRESET_RESTART": 1, "PRELOAD": 1,
                            "K_FINE": round(preset.f_fine_lsb),
                            "RATIO": round(preset.b / preset.d * 256)})
    if args.cpu_probe:
        return [("probe_cpu_s_per_ns", cpu_probe(workdir, widths, args.cpu_probe))]
    settling = settling_run(workdir, preset, widths)
    transistors = transistor_run(workdir, widths, TRANSISTOR_CYCLES, 5, preset.fine)
    if args.plot:
        plot_lock(settling, ROOT / f"doc/lock_transient_{spice.corner_name()}.png")
    locked = int(settling["locked"] and transistors["count_ok"] and transistors["sign_ok"])
    rows = [("settling_locked", settling["locked"]),
            ("settling_cpu_s", settling["cpu"]),
            ("transistor_count_ok", transistors["count_ok"]),
            ("transistor_sign_ok", transistors["sign_ok"]),
            ("transistor_cpu_s_per_ns", transistors["cpu_per_ns"]),
            ("locked", locked),
            ("power_mw", transistors["power"] * 1e3)]
    if args.full:
        full = transistor_run(workdir, widths, SETTLING_CYCLES, 1.25, preset.fine, name="full")
        rows += [("full_locked", measure.locked(full["errors"], full["lock_bits"], 32, 10)),
                 ("full_cpu_s_per_ns", full["cpu_per_ns"])]
    return rows


def main():
    parser = argparse.ArgumentParser(description="model and closed-loop bench")
    parser.add_argument("bench", nargs="?", choices=("loop", "model"), default="loop",
                        help="model: block fits and the model's rows; loop (default): also the closed loop")
    parser.add_argument("--plot", action="store_true", help="write the lock-transient plot")
    parser.add_argument("--full", action="store_true",
                        help="also run the whole settling on transistors (hours)")
    parser.add_argument("--cpu-probe", type=float, metavar="NS",
                        help="after the model, only time the transistor deck at 200 steps a cycle for NS ns")
    args = parser.parse_args()

    corner = spice.corner_name()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / args.bench / corner))
    workdir.mkdir(parents=True, exist_ok=True)
    log(f"{args.bench} bench at corner {corner}, {spice.corner_vdd()} V, {spice.corner_temp():g} C, "
        f"work folder {workdir}")

    try:
        widths, dco, detector, latency, dco_noise = fit_all(workdir)
        rows = fit_rows(dco, detector, latency, widths, dco_noise)
        rows += run_model(workdir, dco, detector, latency, widths, dco_noise)
        if args.bench == "loop":
            rows += closed_loop(workdir, widths, dco, args)
    except (fit.FitError, model.ModelError, phase_noise.PhaseNoiseError, spice.SimulationError,
            BenchError, OSError, ValueError) as error:
        print(f"{args.bench} bench failed: {error}", file=sys.stderr)
        return 1

    usage = os.times()
    log(f"CPU {usage.user + usage.system:.0f} s in Python, {child_cpu():.0f} s in ngspice and iverilog")
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
