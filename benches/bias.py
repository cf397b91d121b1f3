#!/usr/bin/env python3
"""Bias generator testbench"""

import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import fit, measure, spice  # noqa: E402

OUTPUTS = ("dco", "div", "mux", "buf")
TARGET_UA = 100.0
STARTED_FRACTION = 0.5
OFF_LIMIT_UA = 1.0
RAMP = 1e-6
DISABLE_AT = 4e-6
ENABLE_AT = 5e-6
STOP = 8e-6

# Wire loads, 2 fF plus 0.2 fF per um of estimated route
WIRE = {"dco": 62e-15, "div": 42e-15, "mux": 42e-15, "buf": 62e-15, "fast": 62e-15}

# Tail power-up run
TAIL_ENABLE_AT = 14e-6
TAIL_STOP = 16e-6
TAIL_STEP = 2e-9
SETTLE_TOLERANCE = 0.02
BIAS_CODE = 10
SWITCHES = ("XSFN", "XSFP")
TAIL_GATES = ("AGP", "AGN")

# Tail gate noise
NOISE_FREQUENCIES = (1e5, 1e6)
NOISE_NODE = "xcore.agp"


class BenchError(RuntimeError):
    pass


def progress(message):
    print(f"bias: {message}", file=sys.stderr, flush=True)


def started(currents_ua, target_ua=TARGET_UA, fraction=STARTED_FRACTION):
    """True when every output carries at least the given fraction of its target."""
    if not currents_ua:
        raise BenchError("no output currents to judge")
    return all(current >= fraction * target_ua for current in currents_ua.values())


def switched_off(currents_ua, limit_ua=OFF_LIMIT_UA):
    """True when no output sources more than the limit."""
    if not currents_ua:
        raise BenchError("no output currents to judge")
    return all(abs(current) <= limit_ua for current in currents_ua.values())


def results(values):
    """Output currents in uA after the ramp, while disabled and after re-enabling, supply current and start time."""
    wanted = [f"{phase}_{name}" for phase in ("on", "off", "again") for name in OUTPUTS] + ["supply", "rise_dco"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    on, off, again = ({name: values[f"{phase}_{name}"] * 1e6 for name in OUTPUTS} for phase in ("on", "off", "again"))
    return on, off, again, -values["supply"] * 1e6, values["rise_dco"] * 1e6


def settle_us(t, current, start, final, tolerance=SETTLE_TOLERANCE):
    """Tail settling time in us, and whether it settled inside the run (else a lower bound)."""
    try:
        return measure.settling_time(t, current, start, final, tolerance) * 1e6, True
    except measure.NotSettled as error:
        return error.after * 1e6, False


def tail_devices(text):
    """Names of colpitts_core's devices whose gates sit on the tail gate lines."""
    names = [words[0] for words in core_lines(text)
             if len(words) >= 6 and words[2].upper() in TAIL_GATES and "nmos" in words[5].lower()]
    if not names:
        raise BenchError("colpitts_core has no NMOS on AGP or AGN")
    return names


def core_lines(text):
    """Device lines of the colpitts_core subcircuit, split into words."""
    body = re.search(r"^\.subckt\s+colpitts_core\b.*?^\.ends", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise BenchError("no colpitts_core subcircuit in the netlist")
    return [line.split() for line in body.group(0).splitlines()[1:-1]
            if line.strip() and line.lstrip()[0] not in "*+."]


def switch_variant(text, variant):
    """The netlist with the fast-settle switch as built, deleted, or held on (NMOS gate on VDD,
    PMOS gate on VSS)."""
    if variant == "open":
        return text
    if variant not in ("removed", "closed"):
        raise BenchError(f"unknown switch variant {variant}")
    for name in SWITCHES:
        found = [words for words in core_lines(text) if words[0].upper() == name]
        if len(found) != 1 or len(found[0]) < 6:
            raise BenchError(f"colpitts_core holds {len(found)} devices named {name}, expected 1")
        words = found[0]
        line = re.compile(rf"^[ \t]*{name}\s.*$", re.MULTILINE | re.IGNORECASE)
        if variant == "removed":
            text = line.sub(f"* {name} deleted", text, count=1)
        else:
            gate = "VSS" if "pmos" in words[5].lower() else "VDD"
            text = line.sub(" ".join([words[0], words[1], gate] + words[3:]), text, count=1)
    return text


def preamble(workdir, cells):
    """The corner's preamble with the given leaf-cell netlist in place of the bench's own."""
    text = spice.preamble(workdir)
    own = f".include {spice.netlist(workdir)}\n"
    if own not in text:
        raise BenchError("the preamble does not include the bench's netlist")
    return text.replace(own, f".include {cells}\n")


def core(text):
    """colpitts_core on the bias output, with the coil and lumped loads for the banks."""
    nodes = {"VDD": "vdd", "VSS": "vss", "GP": "gp", "GN": "gn", "SP": "sp", "SN": "sn",
             "IBIAS": "out_dco", "FAST": "fast"}
    pins = []
    for port in fit.subckt_ports(text, "colpitts_core"):
        bit = re.fullmatch(r"B(\d+)", port, re.IGNORECASE)
        if bit:
            pins.append("vdd" if (BIAS_CODE >> int(bit.group(1))) & 1 else "vss")
        elif port.upper() in nodes:
            pins.append(nodes[port.upper()])
        else:
            raise BenchError(f"colpitts_core port {port} has no bench node")
    return [
        f"* DCO core at bias code {BIAS_CODE}, which need not oscillate",
        f"XCORE {' '.join(pins)} colpitts_core",
        "XL gp gn vdd coil_pi",
        "* coarse bank at mid code (about 0.2 pF) and fine bank with tap loads (about 0.1 pF)",
        "XCBP gp vss cap_cmim w=11.5u l=11.5u",
        "XCBN gn vss cap_cmim w=11.5u l=11.5u",
        "XCFP sp vss cap_cmim w=8.1u l=8.1u",
        "XCFN sn vss cap_cmim w=8.1u l=8.1u",
        "* bank routing and tap routes as in the dco level",
        "XWGP gp vss cparasitic C=30f",
        "XWGN gn vss cparasitic C=30f",
        "XWSP sp vss cparasitic C=22f",
        "XWSN sn vss cparasitic C=22f",
    ]


def consumers(with_core):
    """Each output's next stage and route; with_core leaves I_DCO and FAST to colpitts_core."""
    lines = ["* consumer inputs, each the diode-connected NMOS that bias_gen's mirror feeds"]
    for name in OUTPUTS:
        lines.append(f"XW{name} out_{name} vss cparasitic C={WIRE[name]}")
        if name != "dco" or not with_core:
            lines += [f"VM{name} out_{name} load_{name} 0",
                      f"XL{name} load_{name} load_{name} vss vss sg13_lv_nmos w=2u l=0.5u"]
    lines.append(f"XWfast fast vss cparasitic C={WIRE['fast']}")
    if not with_core:
        lines += ["* gates of the fast-settle switch's NMOS and of its inverter",
                  "XLfast vss fast vss vss sg13_lv_nmos w=16u l=0.13u ng=4",
                  "XLfastn vss fast vss vss sg13_lv_nmos w=0.5u l=0.13u",
                  "XLfastp vdd fast vdd vdd sg13_lv_pmos w=1u l=0.13u"]
    return lines


def deck(workdir):
    """Supply ramp from 0 V, enable through a kit buffer, a diode-connected NMOS on every output."""
    lines = ["* bias generator start-up", spice.preamble(workdir)]
    lines += [
        f"VDD vdd 0 PWL(0 0 {RAMP} {{vdd}})",
        "VSS vss 0 0",
        "",
        "* enable follows the supply, then drops for one microsecond",
        f"VEN ensrc 0 PWL(0 0 {RAMP} {{vdd}} {DISABLE_AT} {{vdd}} {DISABLE_AT + 30e-12} 0"
        f" {ENABLE_AT} 0 {ENABLE_AT + 30e-12} {{vdd}})",
        "XEN en ensrc vdd vss sg13g2_buf_1",
        "",
        "XDUT vdd vss en out_dco out_div out_mux out_buf fast bias_gen",
        "",
    ]
    lines += consumers(with_core=False)
    on = (DISABLE_AT - 0.4e-6, DISABLE_AT - 0.1e-6)
    off = (ENABLE_AT - 0.4e-6, ENABLE_AT - 0.1e-6)
    again = (STOP - 0.4e-6, STOP - 0.1e-6)
    names = []
    lines += ["", ".option method=trap reltol=1e-4", ".control", f"tran 1n {STOP} uic"]
    for name in OUTPUTS:
        for phase, (start, stop) in (("on", on), ("off", off), ("again", again)):
            lines.append(f"meas tran {phase}_{name} avg i(vm{name}) from={start} to={stop}")
            names.append(f"{phase}_{name}")
    lines += [
        f"meas tran supply avg i(vdd) from={on[0]} to={on[1]}",
        f"meas tran rise_dco when i(vm{OUTPUTS[0]})={0.9 * TARGET_UA * 1e-6} rise=1",
        "print " + " ".join(names + ["supply", "rise_dco"]),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tail_deck(workdir, cells, text, data):
    """bias_gen into colpitts_core through a supply ramp and a long disable, tail current written."""
    devices = [f"@n.xcore.{name.lower()}.nsg13_lv_nmos[ids]" for name in tail_devices(text)]
    lines = ["* tail power-up", preamble(workdir, cells),
             f"VDD vdd 0 PWL(0 0 {RAMP} {{vdd}})",
             "VSS vss 0 0",
             "",
             "* enable follows the supply, then stays low long enough to empty the tail filter",
             f"VEN ensrc 0 PWL(0 0 {RAMP} {{vdd}} {DISABLE_AT} {{vdd}} {DISABLE_AT + 30e-12} 0"
             f" {TAIL_ENABLE_AT} 0 {TAIL_ENABLE_AT + 30e-12} {{vdd}})",
             "XEN en ensrc vdd vss sg13g2_buf_1",
             "",
             "XDUT vdd vss en out_dco out_div out_mux out_buf fast bias_gen",
             ""]
    lines += consumers(with_core=True) + [""] + core(text)
    lines += ["", "* Gear damps the tank, which these steps cannot resolve",
              ".option method=gear reltol=1e-4",
              ".save v(en) v(fast) " + " ".join(devices),
              ".control",
              f"tran {TAIL_STEP} {TAIL_STOP} uic",
              "let itail = " + " + ".join(devices),
              f"wrdata {data} itail v(en) v(fast)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(workdir, cells, text, variant):
    """The enabled bias_gen and colpitts_core at their operating point, and the tail gate's noise."""
    devices = [f"@n.xcore.{name.lower()}.nsg13_lv_nmos[ids]" for name in tail_devices(text)]
    low, high = NOISE_FREQUENCIES
    lines = [f"* tail gate noise, switch {variant}", preamble(workdir, cells),
             "* the supply is the noise run's input source, which needs an AC value",
             "VDD vdd 0 DC {vdd} AC 1",
             "VSS vss 0 0",
             "* enable held high through a kit buffer",
             "XEN en vdd vdd vss sg13g2_buf_1",
             "XDUT vdd vss en out_dco out_div out_mux out_buf fast bias_gen",
             ""]
    lines += consumers(with_core=True) + [""] + core(text)
    lines += ["", ".control", "op",
              "let itail = " + " + ".join(devices),
              "let fast_v = v(fast)",
              "let filter_offset = v(xcore.ibf) - v(out_dco)",
              "print itail fast_v filter_offset",
              f"noise v({NOISE_NODE}) vdd dec 1 {low:g} {high:g}",
              "let noise_low = noise1.onoise_spectrum[0]",
              "let noise_high = noise1.onoise_spectrum[1]",
              "let f_low = noise1.frequency[0]",
              "let f_high = noise1.frequency[1]",
              "print noise_low noise_high f_low f_high",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def operating_point(values):
    """Tail current, FAST level and filter offset at the operating point, and noise at both frequencies."""
    wanted = ["itail", "fast_v", "filter_offset", "noise_low", "noise_high", "f_low", "f_high"]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    for name, frequency in zip(("f_low", "f_high"), NOISE_FREQUENCIES):
        if abs(values[name] / frequency - 1) > 0.01:
            raise BenchError(f"noise reported at {values[name]:g} Hz, expected {frequency:g} Hz")
    for name in ("itail", "noise_low", "noise_high"):
        if values[name] <= 0:
            raise BenchError(f"{name} is {values[name]:g}, expected a positive value")
    return {name: values[name] for name in wanted}


def noise_change_db(noise, reference):
    """Change of a noise density (V/rtHz) against a reference, in dB."""
    if noise <= 0 or reference <= 0:
        raise BenchError("noise densities must be positive")
    return 20 * math.log10(noise / reference)


def tail_runs(workdir):
    """Tail power-up transient and the three noise runs; their figures as a dict."""
    own = spice.netlist(workdir)
    text = own.read_text()

    # Solve the operating point and the gate noise with the switch as built, deleted and closed
    points = {}
    for variant in ("open", "removed", "closed"):
        cells = own if variant == "open" else workdir / f"cells_switch_{variant}.spice"
        if variant != "open":
            spice.write_whole(cells, switch_variant(text, variant))
        progress(f"tail gate noise at the operating point, switch {variant}")
        log = spice.run(noise_deck(workdir, cells, text, variant), workdir, f"tail_noise_{variant}")
        try:
            points[variant] = operating_point(spice.printed(log))
        except BenchError as error:
            raise BenchError(f"{error} in {workdir / f'tail_noise_{variant}.log'}") from None

    # Run the power-up and find EN's rise after the disable
    progress(f"tail power-up, enable low from {DISABLE_AT * 1e6:g} to {TAIL_ENABLE_AT * 1e6:g} us")
    data = "tail.txt"
    spice.run(tail_deck(workdir, own, text, data), workdir, "tail")
    t, (itail, enable, fast) = spice.read_wrdata(workdir / data, 3)
    vdd = spice.corner_vdd()
    edges = measure.crossings(t, enable, vdd / 2, "rise")
    edges = edges[edges >= TAIL_ENABLE_AT]
    if edges.size == 0:
        raise BenchError("EN never rises after the disable")
    start = float(edges[0])

    # Time the tail against its operating point, and FAST's pulses
    final = points["open"]["itail"]
    settle, settled = settle_us(t, itail, start, final)
    if not settled:
        progress(f"the tail is still outside {SETTLE_TOLERANCE:.0%} at the end of the run, "
                 f"so tail_settle_us is a lower bound")
    open_, removed, closed = points["open"], points["removed"], points["closed"]
    changes = [noise_change_db(open_[key], removed[key]) for key in ("noise_low", "noise_high")]
    return {
        "tail_settle_us": settle,
        "tail_settled": int(settled),
        "tail_final_ma": final * 1e3,
        "tail_end_error_pct": (itail[-1] / final - 1) * 100,
        "fast_pulse_us": measure.pulse_width(t, fast, vdd / 2, TAIL_ENABLE_AT - 10e-9) * 1e6,
        "fast_power_up_us": measure.pulse_width(t, fast, vdd / 2, 0.0) * 1e6,
        "fast_end_v": float(fast[-1]),
        "fast_op_v": open_["fast_v"],
        "tail_noise_nv_100khz": open_["noise_low"] * 1e9,
        "tail_noise_nv_1mhz": open_["noise_high"] * 1e9,
        "tail_noise_change_db_100khz": changes[0],
        "tail_noise_change_db_1mhz": changes[1],
        "tail_noise_change_db": max(changes, key=abs),
        "tail_noise_closed_db": noise_change_db(closed["noise_high"], open_["noise_high"]),
        "switch_leak_offset_uv": (open_["filter_offset"] - removed["filter_offset"]) * 1e6,
    }


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bias"))
    workdir.mkdir(parents=True, exist_ok=True)
    corner = spice.corner_name()

    progress(f"corner {corner}: supply ramp of {RAMP * 1e6:g} us from 0 V, enable off and on again")
    try:
        log = spice.run(deck(workdir), workdir, "bias")
    except spice.SimulationError as error:
        sys.exit(f"bias: {error}")
    try:
        on, off, again, supply_ua, start_us = results(spice.printed(log))
    except BenchError as error:
        sys.exit(f"bias: {error} in {workdir / 'bias.log'}")

    # Report every output after the supply ramp
    for name in OUTPUTS:
        print(f"bias_i_{name}_ua = {on[name]:.3f}")
    print(f"bias_started = {int(started(on))}")
    print(f"bias_start_us = {start_us:.4f}")
    print(f"bias_supply_ua = {supply_ua:.3f}")
    print(f"bias_core_ua = {supply_ua - sum(on.values()):.3f}")
    print(f"bias_power_uw = {supply_ua * spice.corner_vdd():.2f}")

    # Report the disabled and re-enabled states
    print(f"bias_off_ua = {max(abs(current) for current in off.values()):.4f}")
    print(f"bias_disabled = {int(switched_off(off))}")
    print(f"bias_restarted = {int(started(again))}")

    # Report the tail's power-up and the switch's noise
    try:
        figures = tail_runs(workdir)
    except (BenchError, ValueError, spice.SimulationError) as error:
        sys.exit(f"bias: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    progress("done")


if __name__ == "__main__":
    main()
