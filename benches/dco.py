#!/usr/bin/env python3
"""DCO bench"""

import argparse
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import measure, spice  # noqa: E402
from pll.phase_noise import NEXT_STAGES, read_raw  # noqa: E402

# 50 steps a 4 GHz cycle, shared with the loop bench
STEP = 5e-12

# codes
DEFAULT_BIAS = 10
BIAS_CODES = (8, 10, 12, 15)
BIAS_STEP = (11, 12)
COARSE_BITS = 7
TOP_COARSE = 2 ** COARSE_BITS - 1
FINE_UNITS = 64
MID_FINE = FINE_UNITS // 2
TARGET = 4.0e9
# The bank's off level, a sanity window: about 0.3 V, down to 0.14 V at ff and 125 C
OFF_LEVEL = (0.05, 0.6)
DRIFT_TEMPS = (-40.0, 125.0)

# windows
MIN_CYCLES = 20
SETTLE = 4.5e-9
SETTLE_LONG = 13e-9
WINDOW = 6.5e-9
KICK_LARGE = 15e-3
KICK_SMALL = 100e-6
GROWTH_MIN = 1.2
# The kick comes after the first clock edge, which sets the bank's code. A DCO with a loop
# gain of 2 saturates within 2 ns, so the early window sits just after the kick, and the
# late one ends before the next clock edge at 8.1 ns.
KICK_AT = 0.6e-9
STARTUP_EARLY = (0.7e-9, 1.05e-9)
STARTUP_LATE = (7.5e-9, 8.05e-9)
# The carry run: codes, pin change, the clock edge that loads the new code, end
CARRY = (63, 64)
CARRY_PINS = 4e-9
CARRY_EDGE = 8.1e-9
CARRY_STOP = 9.6e-9
ON_LEVEL = 0.1
OFF_NODE = "xdut.xcoarse.voff"
# Window before the clock edge for the off level's reference, about four tank cycles
OFF_BEFORE = 1e-9
STEP_AT = 10e-9
STEP_AFTER = 10e-9
STEADY_BEFORE = 2e-9

# Logic clock, 125 MHz through a kit buffer, first edge before the kick
CLOCK = """
VCKIN ckin 0 PULSE(0 {vdd} 0.1n 50p 50p 3.95n 8n)
RCKIN ckin ckr 50
XCKBUF clk ckr vdd 0 sg13g2_buf_4
CW_CLK clk 0 12f
"""

CORE_DEVICE = "XM1"
DUT_NODES = ["vdd", "0", "gp", "gn", "sp", "sn", "i_dco", "fast", "clk"]


def progress(text):
    print(f"dco: {text}", file=sys.stderr, flush=True)


def workdir_default():
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) if given else ROOT / "build" / "dco"


# Codes and pins

def check_codes(coarse, fine, bias):
    if not (0 <= coarse <= TOP_COARSE and 0 <= fine <= FINE_UNITS and 0 <= bias <= 15):
        raise ValueError(f"codes out of range: coarse {coarse}, fine {fine}, bias {bias}")


def code_nodes(coarse, fine, bias):
    """Pin levels for B0..B3, C0..C6 and the thermometer F0..F63."""
    check_codes(coarse, fine, bias)
    bits = [(bias >> k) & 1 for k in range(4)]
    bits += [(coarse >> k) & 1 for k in range(COARSE_BITS)]
    bits += [1 if k < fine else 0 for k in range(FINE_UNITS)]
    return ["vdd" if bit else "0" for bit in bits]


def dut_nodes(coarse, fine, bias, bias_pins=None, coarse_pins=None):
    """Nodes on the dco instance's pins, the bias or coarse pins replaced where given."""
    pins = code_nodes(coarse, fine, bias)
    if bias_pins:
        pins[:4] = bias_pins
    if coarse_pins:
        pins[4:4 + COARSE_BITS] = coarse_pins
    return DUT_NODES + pins


def forced_state(coarse, vdd, prefix="xdut.xcoarse."):
    """Testbench sources on each bank driver's slave node, at its coarse bit with the clock
    low, as after a clock edge. In that state the slave's own keeper agrees, so a source
    carries no current and the operating point is the circuit's own."""
    return "\n".join(f"VHOLD{k} {prefix}xd{k}.slave 0 {vdd if (coarse >> k) & 1 else 0}"
                     for k in range(COARSE_BITS))


def node_voltages(log):
    """Node voltages from a printed operating point, without branch currents or device
    parameters."""
    return {name: value for name, value in spice.printed(log).items()
            if "#" not in name and not name.startswith("@")}


STATES = {}


def retimed_state(workdir, coarse, fine, bias, temp=None):
    """Nodesets of every node at the operating point with the bank holding its code.

    A bank driver's latch holds either state at its operating point, and ngspice drops
    nodesets when it falls back to gmin stepping, so the state is first solved with the
    drivers' slave nodes held by testbench sources, and every node of that solution becomes a
    nodeset of the real circuit.
    """
    key = (coarse, fine, bias, temp, spice.corner_name())
    if key not in STATES:
        vdd = spice.corner_vdd()
        name = f"state_c{coarse}_f{fine}_b{bias}" + ("" if temp is None else f"_t{temp:+.0f}")
        deck = "\n".join([circuit(workdir, coarse, fine, bias, temp=temp, state=""),
                          forced_state(coarse, vdd),
                          ".control", "op", "print all", ".endc", ".end", ""])
        nodes = node_voltages(spice.run(deck, workdir, name))
        if len(nodes) < 10:
            raise spice.SimulationError(f"{name}: operating point lists {len(nodes)} nodes")
        STATES[key] = "\n".join(f".nodeset v({node})={value:.9g}" for node, value in sorted(nodes.items()))
    return STATES[key]


def circuit(workdir, coarse, fine, bias, bias_pins=None, temp=None, state=None, coarse_pins=None):
    """DCO at its codes with bias_gen, the taps' next stages, the logic clock and supply.

    bias_pins and coarse_pins replace the static code pins by nodes the caller drives, and
    state, where given, replaces the nodesets of the operating point.
    """
    Path(workdir).mkdir(parents=True, exist_ok=True)
    vdd = spice.corner_vdd()
    lines = [f"* DCO at coarse {coarse}, fine {fine}, bias {bias}",
             spice.preamble(workdir, levels=["dco", "dco_stages"], stdcells=True)]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [f"VDD vdd 0 {vdd}",
              NEXT_STAGES,
              CLOCK.format(vdd=vdd),
              f"XDUT {' '.join(dut_nodes(coarse, fine, bias, bias_pins, coarse_pins))} dco",
              retimed_state(workdir, coarse, fine, bias, temp) if state is None else state,
              "* more direct iterations, so the operating point keeps its nodesets",
              ".option itl1=2000"]
    return "\n".join(lines)


def check_bank(values, coarse, vdd):
    """Refuse a run whose bank switch gates do not hold the coarse code.

    A set bit's gates sit at VDD and a clear bit's at the bank's off level VOFF, which the
    run prints as bank_off.
    """
    if "bank_off" not in values:
        raise spice.SimulationError("bank off level not printed")
    off = values["bank_off"]
    if not OFF_LEVEL[0] <= off <= OFF_LEVEL[1]:
        raise spice.SimulationError(f"bank off level at {off:.3f} V, outside "
                                    f"{OFF_LEVEL[0]:g} to {OFF_LEVEL[1]:g} V")
    for k in range(COARSE_BITS):
        name = f"bank{k}"
        if name not in values:
            raise spice.SimulationError(f"bank bit {k} level not printed")
        want = vdd if (coarse >> k) & 1 else off
        if abs(values[name] - want) > 0.1 * vdd:
            raise spice.SimulationError(f"bank bit {k} at {values[name]:.3f} V, expected {want:.2f} V")


def bank_prints(prefix="xdut.xcoarse."):
    """Control lines that print each bank switch gate as bank0, bank1 and so on, and the
    off level as bank_off."""
    lines = [f"let bank{k} = v({prefix}d{k})" for k in range(COARSE_BITS)]
    lines.append(f"let bank_off = v({prefix}voff)")
    names = [f"bank{k}" for k in range(COARSE_BITS)] + ["bank_off"]
    return "\n".join(lines + ["print " + " ".join(names)])


# Waveforms

def envelope(t, v, start, stop):
    """Peak of |v| within a window."""
    inside = (t >= start) & (t <= stop)
    if not np.any(inside):
        raise ValueError(f"no samples between {start} and {stop}")
    return float(np.max(np.abs(v[inside])))


def steady_frequency(t, v, start, min_cycles=MIN_CYCLES):
    """Frequency from rising zero crossings after start, over at least min_cycles cycles."""
    edges = measure.crossings(t, v, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < min_cycles + 1:
        raise ValueError(f"{edges.size} rising crossings after {start * 1e9:.1f} ns, "
                         f"need {min_cycles + 1}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycle_peaks(t, v):
    """Times and heights of the positive peak of each whole cycle, between rising crossings."""
    edges = measure.crossings(t, v, 0.0, "rise")
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising crossings, need 2 for a cycle")
    times, heights = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t > start) & (t < stop)
        if not np.any(inside):
            raise ValueError("a cycle holds no samples")
        k = np.argmax(v[inside])
        times.append(t[inside][k])
        heights.append(v[inside][k])
    return np.array(times), np.array(heights)


def step_envelope(t, v, step_at, before, after):
    """Lowest cycle peak within after the step, over the mean cycle peak in before it."""
    times, heights = cycle_peaks(t, v)
    steady = heights[(times >= step_at - before) & (times < step_at)]
    through = heights[(times >= step_at) & (times <= step_at + after)]
    if steady.size < 3 or through.size < 3:
        raise ValueError(f"{steady.size} cycles before and {through.size} after the step, need 3 each")
    if np.mean(steady) <= 0:
        raise ValueError("no steady oscillation before the step")
    return float(np.min(through) / np.mean(steady))


def half_window_drift(t, v, start, stop):
    """Frequency of a window's second half less that of its first, from rising zero crossings."""
    if not start < stop:
        raise ValueError(f"empty window {start} to {stop}")
    middle = (start + stop) / 2
    first = measure.frequency(*_inside(t, v, start, middle), 0.0)
    second = measure.frequency(*_inside(t, v, middle, stop), 0.0)
    return second - first


def _inside(t, v, start, stop):
    keep = (t >= start) & (t <= stop)
    return t[keep], v[keep]


def cycle_minima(t, v, edges):
    """Lowest value of v between each pair of successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError(f"{edges.size} edges, need 2 for a cycle")
    minima = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (t >= start) & (t < stop)
        if not np.any(inside):
            raise ValueError("a cycle holds no samples")
        minima.append(float(np.min(v[inside])))
    return np.array(minima)


def whole_cycles(t, reference, start):
    """Index range from the first to the last rising zero crossing of reference after start."""
    edges = measure.crossings(t, reference, 0.0, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after {start * 1e9:.2f} ns, need 3")
    first = int(np.searchsorted(t, edges[0]))
    last = int(np.searchsorted(t, edges[-1]))
    return first, last, edges


def equilibrium_bottom(t, v, grid, current):
    """Bottom at which an off node's swing draws no average DC current from its devices.

    v is the node over whole cycles and current the DC current that its devices drive into
    it at each voltage of grid (a pull device raises the node, a discharge device and the
    leaks lower it). Over whole cycles the capacitive currents average to zero, so the node
    settles where the time average of the DC current does. The swing, v less its minimum,
    is shifted to a trial bottom and the average found by bisection, since it falls as the
    bottom rises.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    grid = np.asarray(grid, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.size < 3 or t.size != v.size or np.any(np.diff(t) <= 0):
        raise ValueError("node record is too short, unequal or not in time order")
    if grid.size < 2 or grid.size != current.size or np.any(np.diff(grid) <= 0):
        raise ValueError("node current sweep is too short, unequal or not increasing")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(current))):
        raise ValueError("node record or current sweep is not finite")
    swing = v - v.min()
    span = t[-1] - t[0]

    def average(bottom):
        flow = np.interp(swing + bottom, grid, current)
        return np.sum(np.diff(t) * (flow[1:] + flow[:-1]) / 2) / span

    low, high = grid[0], grid[-1] - swing.max()
    if not low < high:
        raise ValueError(f"a swing of {swing.max():.3f} V does not fit the sweep")
    if not average(low) > 0 > average(high):
        raise ValueError("the node's average current does not change sign within the sweep")
    for _ in range(60):
        middle = (low + high) / 2
        if average(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def settle_time(t, v, after, level):
    """Time from after until abs(v) stays within level to the end of the record, from the
    last crossing of the level."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size != v.size or t.size < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("record is too short, unequal or not in time order")
    if not level > 0:
        raise ValueError(f"level must be positive, got {level}")
    later = np.flatnonzero(t >= after)
    if later.size < 2:
        raise ValueError(f"no record after {after}")
    outside = later[np.abs(v[later]) > level]
    if outside.size == 0:
        return 0.0
    k = outside[-1]
    if k == t.size - 1:
        raise ValueError(f"still {v[-1]:.3g} V at the end of the record")
    a, b = abs(v[k]), abs(v[k + 1])
    return float(t[k] + (a - level) * (t[k + 1] - t[k]) / (a - b) - after)


# Netlist figures

def core_width(text):
    """Total width in metres of the core device XM1 in the colpitts_core netlist."""
    body = re.search(r"^\.subckt\s+colpitts_core\b(.*?)^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise ValueError("no colpitts_core subcircuit in the netlist")
    match = re.search(rf"^{CORE_DEVICE}\s+(?:\S+\s+){{4}}sg13_lv_nmos\b.*?\bw=({spice.NUMBER})(u?)\b",
                      body.group(1), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"no sg13_lv_nmos {CORE_DEVICE} with a width in colpitts_core")
    return float(match.group(1)) * (1e-6 if match.group(2) else 1.0)


def subcircuits(text):
    """Ports and element lines of every subcircuit, nested definitions taken as global."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found, stack = {}, []
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise ValueError(f"subcircuit without a name: {line}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            stack.append(words[1].lower())
            found[stack[-1]] = (ports, [])
        elif keyword == ".ends":
            if not stack:
                raise ValueError(".ends without .subckt")
            stack.pop()
        elif stack:
            found[stack[-1]][1].append(line)
    if stack:
        raise ValueError(f"subcircuit {stack[-1]} has no .ends")
    return found


def mos_terminals(text, top, instance="xdut", nodes=()):
    """Drain, gate, source and bulk nodes and the kind ("n" or "p") of every kit MOS under the
    top cell, named as ngspice flattens them (instance path and node, ports taken from the
    parent)."""
    found = subcircuits(text)
    devices = {}
    kinds = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

    def walk(cell, path, ports):
        if cell not in found:
            raise ValueError(f"subcircuit {cell} not in the netlist")
        names, body = found[cell]
        if len(names) != len(ports):
            raise ValueError(f"{path}: {cell} has {len(names)} ports, given {len(ports)}")
        outer = dict(zip(names, ports))

        def node(name):
            name = name.lower()
            if name in ("0", "gnd"):
                return "0"
            return outer.get(name, f"{path}.{name}")

        for line in body:
            words = line.split()
            if not words[0].lower().startswith("x"):
                continue
            args = [w for w in words[1:] if "=" not in w]
            model, pins = args[-1].lower(), [node(w) for w in args[:-1]]
            here = f"{path}.{words[0].lower()}"
            if model in kinds:
                if len(pins) != 4:
                    raise ValueError(f"{here}: {model} with {len(pins)} terminals")
                devices[here] = (*pins, kinds[model])
            elif model in found:
                walk(model, here, pins)

    walk(top.lower(), instance, [n.lower() for n in nodes] or found.get(top.lower(), ([], []))[0])
    if not devices:
        raise ValueError(f"no kit MOS devices under {top}")
    return devices


# The pairs that the kit's cards limit, besides the gate oxide
PAIRS = ("vgs", "vgd", "vds", "vdb", "vsb")


def waveforms(names, data, shifts=None):
    """A function giving each node's waveform from a run's vectors, shifted where given."""
    column = {name.lower(): k for k, name in enumerate(names)}
    shifts = shifts or {}

    def wave(node):
        if node in ("0", "gnd"):
            return np.zeros(data.shape[0])
        key = f"v({node})"
        if key in column:
            values = data[:, column[key]]
        elif node in column:
            values = data[:, column[node]]
        else:
            raise ValueError(f"node {node} not in the run's vectors")
        return values + shifts.get(node, 0.0)

    return wave


def device_stress(devices, names, data, threshold, shifts=None):
    """Largest voltage of each kind over a run, with the device that sees it.

    Returns {kind: (volts, device)} for abs VGS, VGD, VDS, VDB and VSB, the bare abs VGB, and
    the gate-oxide figure ("oxide"). The oxide sees the gate-to-channel voltage, the larger of
    abs VGS and abs VGD, while the channel is inverted, and abs VGB otherwise. An NMOS counts
    as inverted while its gate is more than threshold["n"] above the lower of its drain and
    source, a PMOS while its gate is more than threshold["p"] below the higher. "max" is the
    largest of the five pairs and the oxide figure. shifts moves a node's waveform by a
    constant, as for a node judged at its equilibrium.
    """
    for kind in ("n", "p"):
        if not threshold.get(kind, 0) > 0:
            raise ValueError(f"no positive threshold for kind {kind}")
    wave = waveforms(names, data, shifts)
    worst = {kind: (-1.0, "") for kind in PAIRS + ("vgb", "oxide")}
    for device, (drain, gate, source, bulk, kind) in sorted(devices.items()):
        d, g, s, b = wave(drain), wave(gate), wave(source), wave(bulk)
        found = {"vgs": g - s, "vgd": g - d, "vds": d - s, "vdb": d - b, "vsb": s - b, "vgb": g - b}
        channel = np.maximum(np.abs(found["vgs"]), np.abs(found["vgd"]))
        if kind == "n":
            inverted = g - np.minimum(d, s) > threshold["n"]
        else:
            inverted = g - np.maximum(d, s) < -threshold["p"]
        found["oxide"] = np.where(inverted, channel, np.abs(found["vgb"]))
        for name, value in found.items():
            peak = float(np.max(np.abs(value)))
            if peak > worst[name][0]:
                worst[name] = (peak, device)
    worst["max"] = max((worst[name] for name in PAIRS + ("oxide",)), key=lambda item: item[0])
    return worst


def threshold_voltage(vgs, current, level):
    """Gate voltage where a rising drain current first reaches level, interpolated in log current."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if vgs.size < 2 or vgs.size != current.size or not np.all(np.isfinite(current)):
        raise ValueError("threshold sweep is empty, unequal or not finite")
    above = np.flatnonzero(current >= level)
    if above.size == 0 or above[0] == 0:
        raise ValueError(f"the sweep does not cross {level:.3g} A from below")
    k = above[0]
    low, high = np.log(max(current[k - 1], 1e-30)), np.log(current[k])
    return float(vgs[k - 1] + (np.log(level) - low) * (vgs[k] - vgs[k - 1]) / (high - low))


# Transients

def transient(workdir, name, coarse, fine, bias, kick, stop, start=0.0, every=False, temp=None,
              extra="", exact=False, nodes=(), bias_pins=None, coarse_pins=None, final=None, ic=None):
    """Differential gate and tap voltages after a differential charge kick into the tank.

    The kick is an ideal current pulse of the testbench. It stands for the disturbance
    that starts a real oscillator and is no part of the design. With exact set, the run
    starts from the operating point with the bank holding its code. Otherwise the bank's
    flops start either way and take the code at the first clock edge, 0.1 ns in, and KLU
    is used, because it cuts the CPU time by about a quarter but fails on nodesets. With
    every set, all node voltages after start go to a rawfile for the device voltages. nodes
    are further voltages to record, returned under their names, and bias_pins and
    coarse_pins replace the static code pins by nodes that extra drives, and final is the
    coarse code that the bank must hold at the end, where it differs from coarse. ic sets
    the given nodes' voltages at the start, which needs the exact start.
    """
    if ic and not exact:
        raise ValueError("initial node voltages need the exact start")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    data = workdir / f"{name}.txt"
    raw = workdir / f"{name}.raw"
    watched = " ".join(f"v(xdut.xcoarse.d{k})" for k in range(COARSE_BITS)) + " v(xdut.xcoarse.voff)"
    control = [".control",
               f"tran {STEP} {stop} {start} {STEP}",
               f"wrdata {data.name} v(gp)-v(gn) v(sp)-v(sn) " + " ".join(f"v({n})" for n in nodes)]
    # Read the bank a few steps before the end, since a find at the last point can fall
    # outside the run by rounding
    control += [f"meas tran bank{k} find v(xdut.xcoarse.d{k}) at={stop - 4 * STEP:.4g}"
                for k in range(COARSE_BITS)]
    control += [f"meas tran bank_off find v(xdut.xcoarse.voff) at={stop - 4 * STEP:.4g}"]
    if every:
        control += [f"write {raw.name}"]
    state = None if exact else "* the bank takes its code at the first clock edge"
    if ic:
        held = {f"v({node})" for node in ic}
        state = "\n".join(line for line in retimed_state(workdir, coarse, fine, bias, temp).splitlines()
                          if line.split()[1].split("=")[0] not in held)
        state += "\n" + "\n".join(f".ic v({node})={level:.5f}" for node, level in sorted(ic.items()))
    deck = "\n".join([
        circuit(workdir, coarse, fine, bias, bias_pins, temp, state, coarse_pins=coarse_pins),
        extra,
        f"IKICK gn gp PULSE(0 {kick} {KICK_AT} 20p 20p 30p)",
        ".option method=trap" if exact else ".option method=trap klu",
        "" if every else f".save v(gp) v(gn) v(sp) v(sn) {watched} " + " ".join(f"v({n})" for n in nodes),
        *control,
        ".endc",
        ".end", ""])
    for path in (data, raw):
        if path.exists():
            path.unlink()
    log = spice.run(deck, workdir, name)
    check_bank(spice.printed(log), coarse if final is None else final, spice.corner_vdd())
    t, columns = spice.read_wrdata(data, 2 + len(nodes))
    result = {"t": t, "v": columns[0], "tap": columns[1], "nodes": dict(zip(nodes, columns[2:]))}
    if every:
        text = "\n".join(path.read_text() for path in
                         (spice.netlist(workdir), spice.LEVELS / "dco.spice", spice.STDCELL_SPICE))
        result["devices"] = mos_terminals(text, "dco", "xdut", dut_nodes(coarse, fine, bias, bias_pins, coarse_pins))
        result["names"], result["data"] = read_raw(raw)
    return result


def settled(t, v, start, window):
    """Whether the envelope in the window's second half is within 5 % of its first half."""
    early = envelope(t, v, start, start + window / 2)
    late = envelope(t, v, start + window / 2, start + window)
    return late >= 0.05 and abs(late / early - 1) <= 0.05, early, late


def off_nodes(t, v, nodes, start, sweep):
    """Each off node's bottom against its equilibrium, from a run's record.

    For each node: its per-cycle bottom at the window's start and end, the equilibrium
    bottom that balances its devices' average current over its swing in the run's last
    whole cycles, and that swing (peak less bottom).
    """
    first, last, edges = whole_cycles(t, v, max(start, t[-1] - BALANCE_SPAN))
    window = whole_cycles(t, v, start)[2]
    found = {}
    for node, wave in nodes.items():
        bottoms = cycle_minima(t, wave, window)
        tail = slice(first, last + 1)
        balance = equilibrium_bottom(t[tail], wave[tail], *sweep[:2])
        found[node] = dict(start=float(bottoms[0]), end=float(bottoms[-1]), equilibrium=balance,
                           swing=float(np.ptp(wave[tail])))
    return found


def equilibrium_levels(t, v, nodes, sweep):
    """Each off node's mean at its equilibrium: the balanced bottom plus the mean of its swing
    over the run's last whole cycles."""
    first, last, _ = whole_cycles(t, v, t[-1] - BALANCE_SPAN)
    tail = slice(first, last + 1)
    levels = {}
    for node, wave in nodes.items():
        part = wave[tail]
        mean = np.sum(np.diff(t[tail]) * (part[1:] + part[:-1]) / 2) / (t[last] - t[first])
        levels[node] = equilibrium_bottom(t[tail], part, *sweep[:2]) + mean - float(np.min(part))
    return levels


def frequency(workdir, coarse, fine, bias=DEFAULT_BIAS, every=False, temp=None, sweep=None):
    """Settled frequency and amplitudes at the given codes, refusing a window still moving.

    A window counts as settled when its envelope holds within 5 % and the frequencies of
    its halves agree within DRIFT_LIMIT. With sweep (the off node's current sweep), the off
    units' nodes are recorded and judged against their equilibrium. Off nodes that start
    from the operating point reach their equilibrium from below over tens of nanoseconds,
    so a run whose window still moves is repeated with every off node started at the
    equilibrium mean that its first run gives. Where the excess loop gain is small (ss),
    the envelope can take over 10 ns to settle after the kick, so a run still moving after
    that is repeated with a later window.
    """
    suffix = "" if temp is None else f"_t{temp:+.0f}"
    name = f"freq_c{coarse}_f{fine}_b{bias}{suffix}"
    watched = unit_nodes(coarse)[::2] if sweep is not None else []
    plan = [SETTLE, SETTLE, SETTLE_LONG] if watched else [SETTLE, SETTLE_LONG]
    ic = None
    for settle in plan:
        run = transient(workdir, name, coarse, fine, bias, KICK_LARGE, settle + WINDOW,
                        settle if every else 0.0, every, temp, nodes=watched, exact=ic is not None, ic=ic)
        t, v = run["t"], run["v"]
        steady, early, late = settled(t, v, settle, WINDOW)
        drift = half_window_drift(t, v, settle, settle + WINDOW)
        if steady and abs(drift) <= DRIFT_LIMIT:
            break
        if watched and ic is None:
            ic = spread_levels(equilibrium_levels(t, v, run["nodes"], sweep), coarse)
            how = "repeated from the off nodes' equilibrium"
        else:
            how = "repeated with a later window"
        progress(f"{name}: amplitude {early:.3f} V then {late:.3f} V, frequency drift "
                 f"{drift / 1e6:+.3f} MHz, {how}")
    else:
        raise spice.SimulationError(f"{name}: not settled (amplitude {early:.3f} V then {late:.3f} V, "
                                    f"frequency drift {drift / 1e6:+.3f} MHz)")
    run["name"] = name
    run["drift"] = drift
    run["f"] = steady_frequency(t, v, settle)
    run["gate"] = late
    run["tap_amplitude"] = envelope(t, run["tap"], settle + WINDOW / 2, settle + WINDOW)
    run["off"] = off_nodes(t, v, run["nodes"], settle, sweep) if watched else {}
    return run


def spread_levels(levels, coarse):
    """Start levels for both nodes of every off unit, from one recorded node of each clear bit."""
    spread = {}
    for k in range(COARSE_BITS):
        if (coarse >> k) & 1:
            continue
        level = levels.get(f"xdut.xcoarse.xu{k}_0_.ap")
        if level is None:
            raise ValueError(f"no equilibrium level for bit {k}")
        for j in range(2 ** k):
            for side in ("ap", "an"):
                spread[f"xdut.xcoarse.xu{k}_{j}_.{side}"] = level
    return spread


def startup(workdir):
    """Ratio of late to early envelope after a small kick at the start-up point."""
    run = transient(workdir, "startup", TOP_COARSE, FINE_UNITS, DEFAULT_BIAS, KICK_SMALL, STARTUP_LATE[1],
                    exact=True)
    early = envelope(run["t"], run["v"], *STARTUP_EARLY)
    late = envelope(run["t"], run["v"], *STARTUP_LATE)
    return late / early, early, late


def bias_step(workdir):
    """Lowest envelope through a bias code step during oscillation, over the steady one.

    The changing bits come from kit inverters fed by pulses with 50 ps edges, as from the
    logic's flops.
    """
    old, new = BIAS_STEP
    vdd = spice.corner_vdd()
    drive = []
    for k in range(4):
        a, b = (old >> k) & 1, (new >> k) & 1
        # Drive each bit through an inverter from its complement
        start, end = (0 if a else vdd), (0 if b else vdd)
        drive += [f"VBIN{k} bin{k} 0 PWL(0 {start} {STEP_AT - 25e-12} {start} {STEP_AT + 25e-12} {end})",
                  f"XBINV{k} b{k} bin{k} vdd 0 sg13g2_inv_1",
                  f"CW_B{k} b{k} 0 8f"]
    run = transient(workdir, "bias_step", TOP_COARSE, FINE_UNITS, old, KICK_LARGE,
                    STEP_AT + STEP_AFTER, extra="\n".join(drive), exact=True,
                    bias_pins=[f"b{k}" for k in range(4)])
    return step_envelope(run["t"], run["v"], STEP_AT, STEADY_BEFORE, STEP_AFTER)


def carry_step(workdir, record=()):
    """The 63 to 64 carry during oscillation, with the MSB's unit nodes and its gate line.

    The code pins change between clock edges through kit inverters fed by pulses with 50 ps
    edges, as from the logic's flops, and the bank's flops take the new code at the clock
    edge CARRY_EDGE.
    """
    old, new = CARRY
    vdd = spice.corner_vdd()
    drive = []
    for k in range(COARSE_BITS):
        a, b = (old >> k) & 1, (new >> k) & 1
        start, end = (0 if a else vdd), (0 if b else vdd)
        drive += [f"VCIN{k} cin{k} 0 PWL(0 {start} {CARRY_PINS - 25e-12} {start} {CARRY_PINS + 25e-12} {end})",
                  f"XCINV{k} c{k} cin{k} vdd 0 sg13g2_inv_1",
                  f"CW_C{k} c{k} 0 8f"]
    nodes = [f"xdut.xcoarse.xu{COARSE_BITS - 1}_0_.ap", f"xdut.xcoarse.xu{COARSE_BITS - 1}_0_.an",
             *[f"xdut.xcoarse.d{k}" for k in range(COARSE_BITS)], *record]
    return transient(workdir, "carry_step", old, MID_FINE, DEFAULT_BIAS, KICK_LARGE, CARRY_STOP,
                     extra="\n".join(drive), nodes=nodes, coarse_pins=[f"c{k}" for k in range(COARSE_BITS)],
                     final=new)


def line_crossings(run, vdd, bits=range(COARSE_BITS)):
    """Time at which each bit's switch gate line crosses mid-swing after the clock edge."""
    t = run["t"]
    found = {}
    for k in bits:
        line = run["nodes"][f"xdut.xcoarse.d{k}"]
        before = line[t < CARRY_EDGE]
        low, high = min(float(np.min(before)), float(np.min(line))), vdd
        edge = "rise" if before[-1] < (low + high) / 2 else "fall"
        times = measure.crossings(t, line, (low + high) / 2, edge)
        times = times[times > CARRY_EDGE - 0.1e-9]
        if times.size == 0:
            raise ValueError(f"bit {k}'s gate line does not move after the clock edge")
        found[k] = float(times[0])
    return found


def on_settle(run, vdd):
    """Time from the MSB's gate line crossing mid-swing until both nodes of one of its units
    stay within ON_LEVEL of VSS."""
    top = COARSE_BITS - 1
    edge = line_crossings(run, vdd, [top])[top]
    return max(settle_time(run["t"], run["nodes"][f"xdut.xcoarse.xu{top}_0_.{side}"], edge, ON_LEVEL)
               for side in ("ap", "an"))


def off_level_step(run):
    """Largest rise of the bank's off level after the clock edge over its mean in the
    OFF_BEFORE before it."""
    t = np.asarray(run["t"], dtype=float)
    level = np.asarray(run["nodes"][OFF_NODE], dtype=float)
    if t.size != level.size or not np.all(np.isfinite(level)):
        raise ValueError("off level record is unequal to its time or not finite")
    before = level[(t >= CARRY_EDGE - OFF_BEFORE) & (t < CARRY_EDGE)]
    after = level[t >= CARRY_EDGE]
    if t[0] > CARRY_EDGE - OFF_BEFORE or before.size < 10 or after.size < 10:
        raise ValueError(f"off level record does not cover {OFF_BEFORE * 1e9:.1f} ns around the clock edge")
    return float(np.max(after) - np.mean(before))


def carry_only(workdir, off_level=True):
    """The carry run: msb_on_settle_ps, bit_skew_ps and, with off_level, coarse_off_step_mv."""
    progress(f"carry from {CARRY[0]} to {CARRY[1]} during oscillation")
    carry = carry_step(workdir, record=[OFF_NODE] if off_level else [])
    vdd = spice.corner_vdd()
    print(f"msb_on_settle_ps = {on_settle(carry, vdd) * 1e12:.1f}")
    edges = line_crossings(carry, vdd)
    print(f"bit_skew_ps = {(max(edges.values()) - min(edges.values())) * 1e12:.1f}")
    if off_level:
        print(f"coarse_off_step_mv = {off_level_step(carry) * 1e3:.1f}")
    progress("gate lines cross mid-swing at " + ", ".join(
        f"bit {k} {time * 1e9:.3f} ns" for k, time in sorted(edges.items())))


# Small-signal runs

# Devices whose gm is cancelled for the loss run: the core pair and the cross-driven tail
ACTIVE = [("xm1", "xdut.xcore.vd", "gp", "sp"), ("xm2", "xdut.xcore.vd", "gn", "sn")]
ACTIVE += [(f"xt{k}{side}", f"s{side}", f"xdut.xcore.ag{side}", f"xdut.xcore.ts{k}{side}")
           for k in range(4) for side in "pn"]


def ac_deck(workdir, coarse, fine, bias, cancel=None, name=None):
    """Differential admittance of the tank; cancel removes the active devices' gm."""
    lines = [circuit(workdir, coarse, fine, bias), "IAC gn gp dc 0 ac 1"]
    if cancel:
        # Draw gm*vgs back out of each source into its drain. The copy of vgs is
        # high-passed far below the band so that the operating point stays that of the
        # real circuit.
        for device, drain, gate, source in ACTIVE:
            gm = cancel[device]
            lines += [f"EC{device} xc{device} 0 {gate} {source} 1",
                      f"CC{device} xc{device} yc{device} 1u",
                      f"RC{device} yc{device} 0 1k",
                      f"GC{device} {source} {drain} yc{device} 0 {gm:.9e}"]
    device = "@n.xdut.xcore.{}.nsg13_lv_nmos"
    lines += [".control",
              "op",
              bank_prints()]
    lines += [f"let gm_{d} = {device.format(d)}[gm]" for d, *_ in ACTIVE]
    lines += [f"let idp = {device.format('xm1')}[ids]",
              f"let idn = {device.format('xm2')}[ids]",
              "let vsp = v(sp)",
              "let vtail = v(sp) - v(xdut.xcore.ts3p)",
              "let vgate = v(gp)",
              "print " + " ".join(f"gm_{d}" for d, *_ in ACTIVE),
              "print idp idn vsp vtail vgate",
              "ac lin 201 3.0g 5.0g",
              "let y = 1/(v(gp) - v(gn))",
              "let ratio = (v(sp) - v(sn))/(v(gp) - v(gn))",
              f"wrdata {name}.txt real(y) imag(y) real(ratio)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def read_admittance(path):
    """Frequency, conductance, susceptance and tap ratio written by ac_deck."""
    f, (re_y, im_y, ratio) = spice.read_wrdata(path, 3)
    return f, re_y, im_y, ratio


def resonance(f, re_y, im_y):
    """Frequency where the susceptance crosses zero upward, and the conductance there."""
    up = np.flatnonzero((im_y[:-1] < 0) & (im_y[1:] >= 0))
    if up.size != 1:
        raise ValueError(f"expected one resonance in {f[0]:.3g}..{f[-1]:.3g} Hz, found {up.size}")
    k = up[0]
    f0 = f[k] + (0 - im_y[k]) * (f[k + 1] - f[k]) / (im_y[k + 1] - im_y[k])
    return f0, float(np.interp(f0, f, re_y))


def colpitts_factor(ratio):
    """(C1+C2)^2/(C1 C2) from the tap ratio C1/(C1+C2)."""
    if not 0 < ratio < 1:
        raise ValueError(f"tap ratio {ratio:.3f} is not between 0 and 1")
    return 1 / (ratio * (1 - ratio))


def margin(g_net, g_loss, ratio):
    """Loop gain and Gm Rp from the net and loss conductances and the tap ratio.

    The loop gain is the core's negative conductance over the tank's loss, so the DCO
    starts when it exceeds 1, and Gm Rp is that ratio times (C1+C2)^2/(C1 C2).
    """
    if g_loss <= 0:
        raise ValueError(f"tank loss conductance {g_loss:.3g} S is not positive")
    loop_gain = (g_loss - g_net) / g_loss
    return loop_gain, loop_gain * colpitts_factor(ratio)


def small_signal(workdir, coarse, fine, bias):
    """Loop gain, Gm Rp and operating point at the given codes.

    The loss conductance comes from a second AC run with the gm of the core and of the
    cross-driven tail cancelled, so it holds the coil, both banks, the taps and every
    device's gds and gmb, and the negative conductance is that of both. The tap ratio is
    read there too, where the core is a passive capacitance.
    """
    workdir = Path(workdir)
    vdd = spice.corner_vdd()
    name = f"ac_c{coarse}_f{fine}_b{bias}"
    log = spice.run(ac_deck(workdir, coarse, fine, bias, name=name), workdir, name)
    values = spice.printed(log)
    check_bank(values, coarse, vdd)
    try:
        cancel = {device: values[f"gm_{device}"] for device, *_ in ACTIVE}
    except KeyError as missing:
        raise spice.SimulationError(f"{name}: operating point lacks {missing}")
    f, re_full, im_full, _ = read_admittance(workdir / f"{name}.txt")

    name_c = name + "_cancel"
    log = spice.run(ac_deck(workdir, coarse, fine, bias, cancel, name_c), workdir, name_c)
    f_c, re_loss, _, ratio = read_admittance(workdir / f"{name_c}.txt")
    again = spice.printed(log)
    if abs(again.get("gm_xm1", 0) / values["gm_xm1"] - 1) > 1e-3:
        raise spice.SimulationError(f"{name_c}: operating point moved when gm was cancelled")
    if not np.array_equal(f, f_c):
        raise spice.SimulationError("AC runs used different frequency points")

    f0, g_net = resonance(f, re_full, im_full)
    g_loss = float(np.interp(f0, f, re_loss))
    tap = float(np.interp(f0, f, ratio))
    loop_gain, gm_rp = margin(g_net, g_loss, tap)
    return dict(loop_gain=loop_gain, gm_rp=gm_rp, f0=f0, g_loss=g_loss, ratio=tap, **values)


def bank_deck(workdir, coarse, name):
    """The coarse bank alone between gates held at VDD, for its capacitance and loss."""
    vdd = spice.corner_vdd()
    return "\n".join([
        f"* coarse bank alone at code {coarse}",
        spice.preamble(workdir, levels=[], stdcells=True),
        f"VDD vdd 0 {vdd}",
        CLOCK.format(vdd=vdd),
        "* the inductors only hold the gates at VDD, open at every AC frequency",
        "LHP vdd gp 1",
        "LHN vdd gn 1",
        "IAC gn gp dc 0 ac 1",
        "XDUT vdd 0 gp gn clk " + " ".join(code_nodes(coarse, 0, 0)[4:4 + COARSE_BITS]) + " coarse_bank",
        forced_state(coarse, vdd, "xdut."),
        ".control", "op",
        bank_prints("xdut."),
        "ac lin 201 3.0g 5.0g",
        "let y = 1/(v(gp) - v(gn))",
        f"wrdata {name}.txt real(y) imag(y) real(y)",
        ".endc", ".end", ""])


def bank_admittance(workdir, coarse, f0):
    """Differential capacitance and conductance of the bank alone at f0."""
    name = f"bank_c{coarse}"
    log = spice.run(bank_deck(workdir, coarse, name), workdir, name)
    check_bank(spice.printed(log), coarse, spice.corner_vdd())
    f, re_y, im_y, _ = read_admittance(Path(workdir) / f"{name}.txt")
    g = float(np.interp(f0, f, re_y))
    c = float(np.interp(f0, f, im_y)) / (2 * np.pi * f0)
    return c, g


# Off units at their equilibrium

# The unit whose nodes the sweep forces, and the sweep of those nodes
SWEPT_UNIT = "xu0_0_"
NODE_SWEEP = (-0.3, 1.9, 0.005)
# An off node is judged over the run's last whole cycles within this span
BALANCE_SPAN = 2e-9
# A frequency window counts as settled within this drift between its halves
DRIFT_LIMIT = 0.5e6


def unit_nodes(coarse, every=False):
    """Switch nodes of the off units, named as ngspice flattens them: one unit of each clear
    bit, or every off unit with every set."""
    nodes = []
    for k in range(COARSE_BITS):
        if (coarse >> k) & 1:
            continue
        for j in range(2 ** k if every else 1):
            nodes += [f"xdut.xcoarse.xu{k}_{j}_.ap", f"xdut.xcoarse.xu{k}_{j}_.an"]
    return nodes


def node_sweep_deck(workdir, name):
    """The bank alone at code 0 with one unit's two switch nodes forced together and swept.

    The gates sit at VDD, as the coil holds them, and the bank makes its own off level and
    pull device gate. The forced unit's switch sees no voltage, as in an oscillating unit
    whose two nodes swing alike, and every other unit stays at its own operating point.
    """
    vdd = spice.corner_vdd()
    unit = f"xdut.{SWEPT_UNIT}"
    device = f"@n.{unit}.{{}}.nsg13_lv_nmos[ids]"
    return "\n".join([
        "* coarse bank unit, switch nodes swept",
        spice.preamble(workdir, levels=[], stdcells=True),
        f"VDD vdd 0 {vdd}",
        CLOCK.format(vdd=vdd),
        "LHP vdd gp 1",
        "LHN vdd gn 1",
        "XDUT vdd 0 gp gn clk " + " ".join(code_nodes(0, 0, 0)[4:4 + COARSE_BITS]) + " coarse_bank",
        forced_state(0, vdd, "xdut."),
        f"VSWEEP {unit}.ap 0 DC 0",
        f"VTIE {unit}.an {unit}.ap DC 0",
        f".save all {device.format('xdp')} {device.format('xpp')}",
        ".control", "op",
        bank_prints("xdut."),
        f"dc VSWEEP {NODE_SWEEP[0]} {NODE_SWEEP[1]} {NODE_SWEEP[2]}",
        f"let discharge = {device.format('xdp')}",
        f"let pull = {device.format('xpp')}",
        f"wrdata {name}.txt i(VSWEEP) discharge pull",
        ".endc", ".end", ""])


def off_node_current(workdir):
    """Node voltages, and the DC current that an off unit's devices drive into one switch
    node, with its discharge device's current, from the sweep."""
    name = "off_node_sweep"
    log = spice.run(node_sweep_deck(workdir, name), workdir, name)
    check_bank(spice.printed(log), 0, spice.corner_vdd())
    grid, (total, discharge, _) = spice.read_wrdata(Path(workdir) / f"{name}.txt", 3)
    # The source takes the current of both tied nodes
    return grid, total / 2, np.abs(discharge)


def threshold_deck(workdir, name):
    """A minimum NMOS and PMOS swept at 50 mV of drain voltage."""
    vdd = spice.corner_vdd()
    return "\n".join([
        "* minimum devices for the threshold",
        spice.preamble(workdir, levels=[], stdcells=False),
        f"VDD vdd 0 {vdd}",
        "VGN gn 0 0",
        "VDN dn 0 0.05",
        "XN dn gn 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1",
        "VGP vdd gp 0",
        "VDP vdd dp 0.05",
        "XP dp gp vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1",
        ".control",
        f"dc VGN 0 {vdd} 0.002",
        f"wrdata {name}_n.txt i(VDN)",
        f"dc VGP 0 {vdd} 0.002",
        f"wrdata {name}_p.txt i(VDP)",
        ".endc", ".end", ""])


def thresholds(workdir):
    """Threshold of a minimum NMOS and PMOS at the corner, at 0.1 uA times W/L.

    A minimum device has the highest threshold of the kit's widths, so fewer samples count
    as inverted and more are judged by their gate-to-bulk voltage.
    """
    name = "threshold"
    spice.run(threshold_deck(workdir, name), workdir, name)
    level = 0.1e-6 * 0.15 / 0.13
    found = {}
    for kind in ("n", "p"):
        vgs, (current,) = spice.read_wrdata(Path(workdir) / f"{name}_{kind}.txt", 1)
        found[kind] = threshold_voltage(vgs, current, level)
    return found


# Tuning table

TABLE_CODES = [(0, 0), (0, FINE_UNITS), (63, 0), (63, FINE_UNITS), (64, 0),
               (TOP_COARSE, 0), (TOP_COARSE, FINE_UNITS)]


def tuning_table(measured):
    """Frequencies at every coarse code, fine empty and full, fitted from TABLE_CODES.

    1/f^2 is taken as linear in capacitance, so it is interpolated linearly in code on each
    side of the 63/64 carry, where the largest step error of a binary bank lies. The
    fine-bank step is interpolated in the same way from codes 0, 63 and 127.
    """
    missing = [code for code in TABLE_CODES if code not in measured]
    if missing:
        raise ValueError(f"tuning table lacks measured codes {missing}")
    u = {key: 1 / value ** 2 for key, value in measured.items()}
    half = TOP_COARSE // 2
    codes = np.arange(TOP_COARSE + 1)
    low = codes <= half
    empty = np.where(low,
                     np.interp(codes, [0, half], [u[(0, 0)], u[(half, 0)]]),
                     np.interp(codes, [half + 1, TOP_COARSE], [u[(half + 1, 0)], u[(TOP_COARSE, 0)]]))
    steps = [u[(c, FINE_UNITS)] - u[(c, 0)] for c in (0, half, TOP_COARSE)]
    full = empty + np.interp(codes, [0, half, TOP_COARSE], steps)
    return 1 / np.sqrt(empty), 1 / np.sqrt(full)


def lock_code(f_empty, f_full, target=TARGET):
    """Coarse code whose mid fine frequency is nearest the target, and that frequency."""
    u = (f_empty ** -2 + f_full ** -2) / 2
    mid = 1 / np.sqrt(u)
    code = int(np.argmin(np.abs(mid - target)))
    if not f_full[code] <= target <= f_empty[code]:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the band of its nearest code {code}")
    return code, float(mid[code])


def plot(f_empty, f_full, measured, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(TOP_COARSE + 1)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(codes, f_empty / 1e9, label="fine empty")
    axes.plot(codes, f_full / 1e9, label="fine full")
    points = sorted(measured.items())
    axes.plot([c for (c, _), _ in points], [f / 1e9 for _, f in points], "k.", label="measured")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO tuning, {spice.corner_name()} corner")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)


def equilibrium_shifts(run, coarse, sweep):
    """Shift that takes each off unit's node of a run to its equilibrium bottom."""
    names, data = run["names"], run["data"]
    wave = waveforms(names, data)
    t = data[:, 0]
    ends = whole_cycles(t, wave("gp") - wave("gn"), t[-1] - BALANCE_SPAN)
    tail = slice(ends[0], ends[1] + 1)
    shifts = {}
    for node in unit_nodes(coarse, every=True):
        v = wave(node)[tail]
        shifts[node] = equilibrium_bottom(t[tail], v, *sweep[:2]) - float(np.min(v))
    return shifts


def report_off_unit(run, shifts, sweep):
    """Print an off unit's equilibrium: bottom, peak and its discharge devices' current."""
    names, data = run["names"], run["data"]
    wave = waveforms(names, data, shifts)
    t = data[:, 0]
    first, last, _ = whole_cycles(t, wave("gp") - wave("gn"), t[-1] - BALANCE_SPAN)
    tail = slice(first, last + 1)
    bottoms, peaks, currents = [], [], []
    for node in shifts:
        v = wave(node)[tail]
        bottoms.append(float(np.min(v)))
        peaks.append(float(np.max(v)))
        flow = np.interp(v, sweep[0], sweep[2])
        currents.append(np.sum(np.diff(t[tail]) * (flow[1:] + flow[:-1]) / 2) / (t[last] - t[first]))
    print(f"off_bottom_v = {min(bottoms):.4f}")
    print(f"off_peak_v = {max(peaks):.4f}")
    print(f"off_discharge_na = {min(currents) * 1e9:.2f}")
    progress(f"off units at coarse 0: equilibrium bottoms {min(bottoms):.3f} to {max(bottoms):.3f} V, "
             f"peaks up to {max(peaks):.3f} V, discharge {min(currents) * 1e9:.1f} to "
             f"{max(currents) * 1e9:.1f} nA")


def report_stress(stress):
    """Print the largest voltage of each kind over the band ends, with its device."""
    for kind in PAIRS + ("oxide", "vgb", "max"):
        value, device = max((found[kind] for found in stress), key=lambda item: item[0])
        name = "device_v_max" if kind == "max" else f"{kind}_max_v"
        print(f"{name} = {value:.4f}")
        progress(f"largest {kind}: {value:.3f} V on {device}")


def report_drift(drifts):
    """Print each frequency run's drift between its window's halves, and the worst."""
    for name, drift in drifts.items():
        print(f"drift_mhz_{name[len('freq_'):].replace('-', 'm').replace('+', '')} = {drift / 1e6:.4f}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    print(f"drift_mhz_max = {abs(drifts[worst]) / 1e6:.4f}")
    progress(f"largest drift in a window {drifts[worst] / 1e6:+.3f} MHz ({worst})")


def report_off_nodes(off):
    """Print how far the off nodes moved in their windows and how far they lay from equilibrium."""
    moves = {key: value["end"] - value["start"] for key, value in off.items()}
    gaps = {key: value["equilibrium"] - value["end"] for key, value in off.items()}
    move = max(moves, key=lambda key: abs(moves[key]))
    gap = max(gaps, key=lambda key: abs(gaps[key]))
    print(f"off_bottom_move_mv = {moves[move] * 1e3:.2f}")
    print(f"off_bottom_gap_mv = {gaps[gap] * 1e3:.2f}")
    progress(f"off node bottoms moved up to {moves[move] * 1e3:+.1f} mV in a window ({move[0]}, {move[1]}) "
             f"and lay up to {gaps[gap] * 1e3:+.1f} mV from equilibrium at its end ({gap[0]}, {gap[1]})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DCO band, overlap and start-up bench")
    parser.add_argument("workdir", nargs="?", help="run folder (default $SIGNOFF_DIR or build/dco)")
    parser.add_argument("--plot", action="store_true", help="write doc/dco_tuning_CORNER.png")
    parser.add_argument("--startup", action="store_true",
                        help="only the AC run at the band bottom (gm_rp, loop gain, core density)")
    parser.add_argument("--carry", action="store_true",
                        help="only the 63 to 64 carry (MSB settling, bit skew, off level step)")
    args = parser.parse_args(argv)
    workdir = Path(args.workdir) if args.workdir else workdir_default()
    workdir.mkdir(parents=True, exist_ok=True)
    progress(f"corner {spice.corner_name()}, {spice.corner_vdd()} V, {spice.corner_temp()} C, "
             f"runs in {workdir}")

    try:
        if args.carry:
            carry_only(workdir)
            report_cpu()
            return 0

        # Measure the small-signal margin at the start-up point
        progress("AC runs at the band bottom, default bias code")
        bottom = small_signal(workdir, TOP_COARSE, FINE_UNITS, DEFAULT_BIAS)
        width = core_width(spice.netlist(workdir).read_text())
        density = bottom["idp"] / width * 1e-3
        progress(f"core gm {bottom['gm_xm1'] * 1e3:.1f} mS, {bottom['idp'] * 1e3:.2f} mA, "
                 f"resonance {bottom['f0'] / 1e9:.3f} GHz, tap ratio {bottom['ratio']:.3f}")
        print(f"gm_rp = {bottom['gm_rp']:.3f}")
        print(f"loop_gain = {bottom['loop_gain']:.3f}")
        print(f"core_density_ma_um = {density:.4f}")
        print(f"tap_ratio = {bottom['ratio']:.4f}")
        if args.startup:
            return 0

        # Sweep the bias code
        for code in BIAS_CODES:
            point = bottom if code == DEFAULT_BIAS else small_signal(workdir, TOP_COARSE, FINE_UNITS, code)
            print(f"gm_rp_b{code} = {point['gm_rp']:.3f}")
            print(f"loop_gain_b{code} = {point['loop_gain']:.3f}")
            print(f"tail_vds_v_b{code} = {point['vtail']:.4f}")
            progress(f"bias code {code}: core {point['idp'] * 1e3:.2f} mA, source {point['vsp']:.3f} V")

        # Compare the bank's loss with the tank's at the top of the band
        progress("AC runs at coarse 0, fine empty, and the bank alone")
        top = small_signal(workdir, 0, 0, DEFAULT_BIAS)
        print(f"gm_rp_coarse0 = {top['gm_rp']:.3f}")
        c_off, g_off = bank_admittance(workdir, 0, top["f0"])
        c_on, _ = bank_admittance(workdir, TOP_COARSE, top["f0"])
        if c_off <= 0:
            raise ValueError(f"bank off capacitance {c_off:.3g} F is not positive")
        print(f"unit_on_off_ratio = {c_on / c_off:.3f}")
        print(f"bank_loss_share_coarse0 = {g_off / top['g_loss']:.4f}")

        # Check the envelope grows
        progress("start-up transient from a small kick")
        growth, early, late = startup(workdir)
        print(f"startup_growth = {growth:.3g}")
        # Stop at a DCO that does not start. Its band figures stay unprinted, so their rows
        # fail as not measured, while gm_rp and the growth above are kept as measured.
        if not growth > GROWTH_MIN:
            print(f"dco: FAIL: the envelope does not grow after a small kick "
                  f"({early * 1e3:.2f} mV early, {late * 1e3:.2f} mV late), "
                  f"so the band is not measured", file=sys.stderr)
            return 0

        # Sweep an off unit's node and find the corner's thresholds
        progress("off unit's node current and the corner's thresholds")
        sweep = off_node_current(workdir)
        threshold = thresholds(workdir)
        print(f"vth_n_v = {threshold['n']:.4f}")
        print(f"vth_p_v = {threshold['p']:.4f}")

        # Measure the codes the tuning fit needs, with device voltages at both band ends
        measured, stress, gate, drifts, off = {}, [], 0.0, {}, {}
        for coarse, fine in TABLE_CODES:
            every = (coarse, fine) in ((0, 0), (TOP_COARSE, FINE_UNITS))
            run = frequency(workdir, coarse, fine, DEFAULT_BIAS, every, sweep=sweep)
            measured[(coarse, fine)] = run["f"]
            drifts[run["name"]] = run["drift"]
            off.update({(run["name"], node): value for node, value in run["off"].items()})
            if every:
                shifts = equilibrium_shifts(run, coarse, sweep)
                stress.append(device_stress(run["devices"], run["names"], run["data"], threshold, shifts))
                if coarse == 0:
                    report_off_unit(run, shifts, sweep)
                gate = max(gate, run["gate"])
                del run["data"]
            if (coarse, fine) == (TOP_COARSE, FINE_UNITS):
                print(f"tap_amplitude_v = {run['tap_amplitude'] / 2:.4f}")
            progress(f"coarse {coarse:3d} fine {fine:2d}: {run['f'] / 1e9:.4f} GHz, "
                     f"gate {run['gate'] / 2:.3f} V a side, drift {run['drift'] / 1e6:+.3f} MHz")

        # Fit the table and find the worst overlap
        f_empty, f_full = tuning_table(measured)
        overlap, code = measure.band_overlap_pct(f_empty, f_full)
        progress(f"worst overlap between coarse {code} and {code + 1} (fitted table)")
        print(f"f_low_ghz = {measured[(TOP_COARSE, FINE_UNITS)] / 1e9:.4f}")
        print(f"f_high_ghz = {measured[(0, 0)] / 1e9:.4f}")
        print(f"overlap_pct = {overlap:.1f}")
        print(f"gate_amplitude_v = {gate / 2:.4f}")
        report_stress(stress)

        # Measure the fine step and the drift at the lock code
        lock, f_lock = lock_code(f_empty, f_full)
        progress(f"lock code {lock}, {f_lock / 1e9:.4f} GHz at mid fine code (fitted)")
        runs = [frequency(workdir, lock, fine, sweep=sweep) for fine in (0, FINE_UNITS)]
        for run in runs:
            drifts[run["name"]] = run["drift"]
            off.update({(run["name"], node): value for node, value in run["off"].items()})
        f_lock_empty, f_lock_full = runs[0]["f"], runs[1]["f"]
        print(f"lock_code = {lock}")
        print(f"fine_lsb_mhz = {(f_lock_empty - f_lock_full) / FINE_UNITS / 1e6:.4f}")
        step = f_empty[lock] - f_empty[min(lock + 1, TOP_COARSE)] if lock < TOP_COARSE \
            else f_empty[lock - 1] - f_empty[lock]
        print(f"coarse_step_mhz = {step / 1e6:.3f}")
        print(f"fine_range_mhz = {(f_lock_empty - f_lock_full) / 1e6:.2f}")
        for temp in DRIFT_TEMPS:
            run = frequency(workdir, lock, MID_FINE, temp=temp)
            drifts[run["name"]] = run["drift"]
            tag = f"m{-temp:.0f}" if temp < 0 else f"{temp:.0f}"
            print(f"f_lock_{tag}_ghz = {run['f'] / 1e9:.4f}")
            progress(f"lock code at {temp:+.0f} C: {run['f'] / 1e9:.4f} GHz")

        # Step the bias code during oscillation
        progress(f"bias step from {BIAS_STEP[0]} to {BIAS_STEP[1]}")
        print(f"bias_step_envelope = {bias_step(workdir):.4f}")

        # Turn the MSB on during oscillation
        carry_only(workdir, off_level=False)

        # Report every run's drift and the off nodes against their equilibrium
        report_drift(drifts)
        report_off_nodes(off)
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"dco: FAIL: {error}", file=sys.stderr)
        return 1

    if args.plot:
        path = ROOT / "doc" / f"dco_tuning_{spice.corner_name()}.png"
        plot(f_empty, f_full, measured, path)
        progress(f"wrote {path}")

    report_cpu()
    return 0


def report_cpu():
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"ngspice CPU {cpu.ru_utime + cpu.ru_stime:.0f} s")


if __name__ == "__main__":
    sys.exit(main())
