"""pll_top joins the logic to pll_analog as the chip does

The output select and enable reach clk_mux from the logic's out_select and out_enable, the
register port reaches the top level's pins, and the co-simulated logic drives them: a register
written through the port reads back, and manual mode with OUT_SEL and OUT_EN set raises SEL
before OUT_EN.
"""

import subprocess
from pathlib import Path

import pytest

from pll import fit, spice

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design"
CASES = ROOT / "tests/cases"

# The logic's ports in the register description, as pll_logic's pins
REGISTER_PORTS = {
    "clk": ["REFL"], "rst_n": ["RSTB"], "early": ["EARLY"],
    "divider_state": [f"Q{bit}" for bit in range(8)],
    "addr": [f"ADDR{bit}" for bit in range(5)], "wdata": [f"WDATA{bit}" for bit in range(32)],
    "we": ["WE"], "rdata": [f"RDATA{bit}" for bit in range(32)],
    "coarse": [f"C{bit}" for bit in range(7)], "fine": [f"F{bit}" for bit in range(64)],
    "bias": [f"B{bit}" for bit in range(4)], "restart": ["RESTART"], "lock": ["LOCK"],
    "out_enable": ["OUT_EN"], "out_select": ["SEL"],
}
BUS_PORTS = REGISTER_PORTS["addr"] + ["WE"] + REGISTER_PORTS["wdata"] + REGISTER_PORTS["rdata"]
IMAGE = "pll_logic_chip_cosim.vvp"


def subckt_body(text, name):
    """Lines of one subcircuit's body, continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            body = []
            for more in joined[index + 1:]:
                if more.lower().startswith(".ends"):
                    return body
                body.append(more)
            raise fit.FitError(f"subcircuit {name} has no .ends")
    raise fit.FitError(f"no subcircuit {name} in the netlist")


def instance_pins(text, name, master, master_text):
    """Port to net map of the one instance of master in subcircuit name."""
    ports = fit.subckt_ports(master_text, master)
    found = [line.split() for line in subckt_body(text, name)
             if line[:1].upper() == "X" and line.split()[-1].lower() == master.lower()]
    if len(found) != 1:
        raise fit.FitError(f"{name} holds {len(found)} instances of {master}, not one")
    nets = found[0][1:-1]
    if len(nets) != len(ports):
        raise fit.FitError(f"{name}'s {master} instance has {len(nets)} pins for {len(ports)} ports")
    return {port.upper(): net.upper() for port, net in zip(ports, nets)}


def top_faults(top_text, logic_text, analog_text):
    """What keeps the top level from joining the blocks as the chip does, as a list of faults."""
    faults = []
    top_ports = {port.upper() for port in fit.subckt_ports(top_text, "pll_top")}
    logic_ports = {port.upper() for port in fit.subckt_ports(logic_text, "pll_logic")}
    for name, pins in REGISTER_PORTS.items():
        missing = [pin for pin in pins if pin not in logic_ports]
        if missing:
            faults.append(f"pll_logic lacks the register description's {name}: {missing}")
    analog = instance_pins(top_text, "pll_top", "pll_analog", analog_text)
    # A logic without the described ports cannot be matched pin by pin
    described = not faults
    logic = instance_pins(top_text, "pll_top", "pll_logic", logic_text) if described else {}
    for port in ("SEL", "OUT_EN"):
        net = analog[port]
        if net in top_ports:
            faults.append(f"clk_mux's {port} comes from the top level's pin {net}")
        if logic and logic.get(port) != net:
            faults.append(f"clk_mux's {port} is on {net}, not on the logic's {port}")
    for port in BUS_PORTS:
        if port not in top_ports:
            faults.append(f"the register port's {port} is not a pin of pll_top")
        elif logic and logic.get(port) != port:
            faults.append(f"pll_top's {port} does not reach the logic's {port}")
    return faults


def shipped():
    return [(DESIGN / f"{name}.spice").read_text() for name in ("pll_top", "pll_logic", "pll_analog")]


def test_top_joins_output_gating_and_register_port():
    assert top_faults(*shipped()) == []


def test_earlier_top_with_pins_at_the_deck_fails():
    top = (CASES / "pll_top_pins_at_top.spice").read_text()
    logic = (CASES / "pll_logic_without_port.spice").read_text()
    analog = (DESIGN / "pll_analog.spice").read_text()
    faults = top_faults(top, logic, analog)
    assert any("lacks the register description's out_enable" in fault for fault in faults)
    assert any("SEL comes from the top level's pin" in fault for fault in faults)
    assert any("OUT_EN comes from the top level's pin" in fault for fault in faults)
    assert any("register port's WE is not a pin" in fault for fault in faults)


@pytest.mark.parametrize("swap", [("OUT_EN SEL RDATA0", "SEL OUT_EN RDATA0")])
def test_swapped_output_pins_fail(swap):
    top, logic, analog = shipped()
    old, new = swap
    assert old in logic
    faults = top_faults(top, logic.replace(old, new, 1), analog)
    assert any("SEL is on" in fault for fault in faults)
    assert any("OUT_EN is on" in fault for fault in faults)


def test_register_pin_left_off_the_top_fails():
    top, logic, analog = shipped()
    head = top.index(".subckt pll_top")
    garbled = top[:head] + top[head:].replace(" WE ", " ", 1)
    faults = top_faults(garbled, logic, analog)
    assert any("register port's WE is not a pin" in fault for fault in faults)


def test_garbled_top_fails():
    top, logic, analog = shipped()
    with pytest.raises(fit.FitError):
        top_faults(top.replace(".ends pll_top", ""), logic, analog)
    with pytest.raises(fit.FitError):
        top_faults(top.replace("pll_analog\n", "pll_analog_x\n"), logic, analog)
    with pytest.raises(fit.FitError):
        top_faults("* empty\n", logic, analog)


# The logic in ngspice through its register port

def build_chip_logic(folder):
    subprocess.run(["make", "-s", "-f", "mk/logic.mk", f"LOGIC_BUILD={folder}", "logic"],
                   cwd=ROOT, check=True)
    return Path(folder) / IMAGE


def run_registers(folder):
    """Run the register deck on the chip's logic and return its printed figures."""
    deck = (f"* pll_logic through its register port\n.include {DESIGN / 'pll_logic.spice'}\n"
            + (CASES / "pll_logic_registers.sp").read_text())
    return spice.printed(spice.run_cosim(deck, folder, IMAGE, "pll_logic_registers"))


def word(values, when, vdd=1.2):
    keys = [f"rd{bit}_{when}" for bit in range(32)]
    missing = [key for key in keys if key not in values]
    if missing:
        raise spice.SimulationError(f"read data missing: {missing[:3]}")
    return sum(int(values[key] > vdd / 2) << bit for bit, key in enumerate(keys))


def test_register_port_drives_the_logic(tmp_path):
    build_chip_logic(tmp_path)
    values = run_registers(tmp_path)
    assert word(values, "reset") == 64          # DWELL's reset value
    assert word(values, "dwell") == 0xA5        # written through the port
    assert word(values, "ctrl") == 0x35         # ENABLE, manual mode, OUT_EN, OUT_SEL
    # SEL changes with the output disabled, and the enable follows 4 cycles or more later
    assert 76e-9 < values["sel_rise"] < values["out_en_rise"]
    assert values["out_en_rise"] - values["sel_rise"] >= 4 * 8e-9
    assert values["lock_max"] == pytest.approx(0.0, abs=0.01)


def test_register_deck_without_image_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_registers(tmp_path)


def test_register_deck_with_garbled_image_fails(tmp_path):
    build_chip_logic(tmp_path)
    (tmp_path / IMAGE).write_text("garbled\n")
    with pytest.raises(spice.SimulationError):
        run_registers(tmp_path)
