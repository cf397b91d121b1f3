#!/usr/bin/env python3
"""Bias generator testbench"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from pll import spice  # noqa: E402

OUTPUTS = ("dco", "div", "mux", "buf")
TARGET_UA = 100.0
STARTED_FRACTION = 0.5
OFF_LIMIT_UA = 1.0
RAMP = 1e-6
DISABLE_AT = 4e-6
ENABLE_AT = 5e-6
STOP = 8e-6

# Wire loads, 2 fF plus 0.2 fF per um of estimated route
WIRE = {"dco": 62e-15, "div": 42e-15, "mux": 42e-15, "buf": 62e-15}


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
        "XDUT vdd vss en out_dco out_div out_mux out_buf bias_gen",
        "",
        "* consumer inputs, each the diode-connected NMOS that bias_gen's mirror feeds",
    ]
    for name in OUTPUTS:
        lines += [
            f"C{name} out_{name} 0 {WIRE[name]}",
            f"VM{name} out_{name} load_{name} 0",
            f"XL{name} load_{name} load_{name} vss vss sg13_lv_nmos w=2u l=0.5u",
        ]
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
    progress("done")


if __name__ == "__main__":
    main()
