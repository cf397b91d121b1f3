# BagGear Colpitts PLL

BagGear is a 4 GHz core-clock PLL for a many-core accelerator on IHP SG13G2. It is a bang-bang
digital PLL with gear shifting around a differential Colpitts DCO. A 125 MHz reference is
compared with the DCO divided by 32 in a StrongARM detector, and a digital filter in the
125 MHz logic turns the detector's sign into codes for the DCO's capacitor banks. A register
selects a 2 GHz output taken after the first divider. The supply is 1.2 V (1.14 to 1.26 V) and
the junction runs from -40 to 125 °C.

```
 REF 125 MHz ─► ref_buf ─┬──────────────► strongarm ─► retime ─► logic ─► coarse[7:0] fine[63:0] bias[3:0]
                          │                   ▲                 ▲   ▲  │        │
                          │             DIV, DIVB (125 MHz)     │   │  └─ registers, LOCK
                          │                   │     state[7:0] ─┘   │
                          │                   │     (latched at REF) restart
                          └─► logic clock  tspc_div16 ◄── cml_div2 ◄─┬─ DCO source taps (4 GHz)
                                                  2 GHz ─┐            │
                                                      clk_mux ◄───────┘   (glitch-free enable)
                                                         │
                          bias_gen ─► currents    cml2cmos ─► CLK_OUT (50 fF spine)
```

## Results

RESULTS_TABLE

## Getting started

You need the tools of the chip machine on your PATH (ngspice 45 with d_cosim, Icarus Verilog,
Python 3 with pip) and the IHP SG13G2 PDK under `$PDK_ROOT`. The sign-off command `signoff`
must be installed too, because it is the project's sign-off. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the list of
open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the closed loop at the typical
corner and draws its plots, and the second passes the tests:

```
make loop
make test
```

CI (`.ci/run`) installs the Python packages, builds the logic, runs `make test`, prints
`signoff/pending` and then runs `signoff run` on every configuration in `signoff/`.

| Command | What it does |
|---|---|
| `make loop` | DCO fit, settling run and transistor run at typical, lock-transient plot |
| `make test` | unit tests of the measurement code, the logic benches and the d_cosim hookup |
| `make loop-full` | the whole settling on transistors at typical (hours, recorded in the design notes) |
| `signoff sim signoff/pll.toml BENCH --corner tt` | one bench at one corner |
| `signoff run signoff/pll.toml` | the sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells as SPICE subcircuits, one a file |
| `design/` | the levels above the leaf cells (`dco`, `pll_analog`) |
| `models/` | the coil's pi model |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | block benches and the closed-loop bench |
| `pll/` | ngspice runner and measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, registers and plots |
| `tests/` | unit tests, logic benches, planted faults and test inputs |
