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
                          │                   │     (latched 170 ps after REF) restart
                          └─► logic clock  tspc_div16 ◄── cml_div2 ◄─┬─ DCO source taps (4 GHz)
                                                  2 GHz ─┐            │
                                                      clk_mux ◄───────┘   (glitch-free enable)
                                                         │
                          bias_gen ─► currents    cml2cmos ─► CLK_OUT (50 fF spine)
```

## Results

Figures from the runs named in the last column, made on the schematic (leaf cells with the kit's
device models and estimated wire loads). Nothing is laid out or extracted yet.
Rows that are not met or not built stand in `signoff/pending`, which CI prints. The output-path
figures come from `signoff sim signoff/pll.toml out --corner X` runs, and "none" means that the
buffer gave no 4 GHz output at ss.

| Row | Limit | tt | ss | ff | Source and run |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.9 | 3.690 | 3.535 | 3.835 | schematic, `benches/dco.py` |
| band_high (GHz) | at least 4.1 | 4.301 | 4.167 | 4.443 | schematic, `benches/dco.py` |
| band_overlap (%) | at least 50 | 64.7 | 62.6 | 71.5 | schematic, `benches/dco.py` (fitted tuning table) |
| startup_margin (gm_rp) | at least 4 | 4.94 | 4.45 | 5.31 | schematic, `benches/dco.py` (AC run) |
| static_phase_error (ps) | at most 8 | 4.75 worst of 20 samples | | | schematic, `benches/bbpd.sp` through `signoff sim --samples 20`, detector driven by tspc_div16's own outputs |
| latch_margin (ps), project row | at least 0 | 117.9 | 117.8 | 95.9 | schematic, `benches/div.py` (state latches in lock against the kit flop's window) |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | schematic, `benches/loop.py` (`signoff sim signoff/pll.toml loop --corner X`: settling run and transistor run, below) |
| power (mW) | at most 30 | 17.1 | | | schematic, `benches/loop.py` transistor run (`signoff sim signoff/pll.toml loop --corner tt`), last three reference cycles, 50 fF spine; read before the filtered tail gate line settles after the logic first drives the bias code, so the tail runs low (25.0 mW at a settled tail before the filter) |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL in Icarus, `benches/logic.py` (31 cocotb cases around the model as the plant, and the reset bench) |
| narrowest_pulse (ps), project row | at least 100 | 100.1 | 61.8 | 69.9 | schematic, `benches/out.py` (16 output-select writes at eight logic delays) |
| output duty, 4 / 2 GHz (%), project rows | 45 to 55 | 50.19 / 50.34 | none / 50.87 | 47.46 / 49.27 | schematic, `benches/out.py` |
| output swing, 4 / 2 GHz (% of VDD), project rows | at least 90 | 108.3 / 108.5 | none / 108.1 | 108.2 / 108.3 | schematic, `benches/out.py` |
| output frequency, 4 / 2 GHz (GHz), project rows | within 0.1 % | 4.001 / 2.000 | none / 2.001 | 4.000 / 2.000 | schematic, `benches/out.py` |
| lock_time (us) | at most 15 | 11.42 | 11.18 | 10.78 | model fitted from the schematic's block runs at the corner, `signoff sim signoff/pll.toml model --corner X` |
| bandwidth (MHz) | 1 to 4 | 1.84 | 1.98 | 1.88 | model, as above, tracking gear 23.4 kHz |
| peaking (dB) | at most 1.5 | 0.65 | 0.62 | 0.64 | model, as above |
| jitter (ps) | at most 2.5 | 0.387 | | | model, as above, an estimate from simulated sensitivities and device noise |
| drift_hold, loop_latency, project rows | 1, 1 | 1, 1 | 1, 1 | 1, 1 | model, as above (latency measured on the detector and the co-simulated logic) |
| phase_noise (dBc/Hz at 1 MHz) | at most -108 | -107.58 | -107.77 | -109.05 | schematic, `benches/pn.py` (impulse sensitivity from charge kicks and .noise at the cycle's bias points, an estimate from simulated sensitivities and device noise) |
| model_agreement, reference_spur | | pending | | | phase-step comparison and spur bench not built |
| flow rows | | pending | | | OpenROAD flow not run |

The closed loop is judged in two runs, because the whole settling on transistors would take
hours a corner (see the loop's design notes for the measured CPU time).

- The settling run has a behavioural oscillator and dividers, fitted to the dco bench at the
  same corner, with the reference buffers, the StrongARM detector, the retiming flop and the
  logic (in d_cosim) as built. It starts from the preset codes with a phase error and runs 320
  reference cycles through the gear ladder. It prints `settling_locked`.
- The transistor run has every analog block as transistors. It starts from the same preset codes,
  restarts the divider, and runs ten reference cycles. It prints `transistor_count_ok` (32 DCO
  cycles in every reference cycle) and `transistor_sign_ok` (the fine code moves against the time
  error, counted from the preset code), and the power of every analog block.

`locked` is 1 only when all three are 1. In the runs named above, the settling run locked at tt, ss and ff
with the time error within about ±0.2 ps of its mean over its last cycles, and the transistor run counted 32 in
each of nine whole cycles and moved the fine code by -4, -3 and -4 (tt, ss, ff) against a mean error of
about 2.1 ns left by the divider restart (a late divider, so a slow DCO).

## Getting started

You need the tools of the chip machine on your PATH (ngspice 45 with d_cosim, Icarus Verilog, xschem,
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
| `make loop` | DCO fit, settling run and transistor run at typical, and the lock-transient plot `doc/lock_transient_tt.png`, which it regenerates |
| `make test` | unit tests of the measurement code, the logic benches and the d_cosim hookup |
| `make loop-full` | the whole settling on transistors at typical (hours, recorded in the design notes) |
| `signoff sim signoff/pll.toml BENCH --corner tt` | one bench at one corner |
| `signoff run signoff/pll.toml` | the sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one a file: xschem schematics (`.sch`, netlisted into `build/cells/` by `make`) and the cells not drawn yet as hand-written SPICE subcircuits |
| `design/` | the levels above the leaf cells (`dco`, `detector`, `pll_analog`, `pll_logic` with the co-simulated logic, `pll_top`) |
| `models/` | the coil's pi model |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | block benches and the closed-loop bench |
| `pll/` | ngspice runner and measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, registers and plots |
| `tests/` | unit tests, logic benches, planted faults and test inputs |
