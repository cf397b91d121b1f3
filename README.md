# BagGear Colpitts PLL

BagGear is a 4 GHz core-clock PLL for a many-core accelerator on IHP SG13G2. It is a bang-bang
digital PLL with gear shifting around a differential Colpitts DCO. A 125 MHz reference is
compared with the DCO divided by 32 in a StrongARM detector, and a digital filter in the
125 MHz logic turns the detector's sign into codes for the DCO's capacitor banks. A register
selects a 2 GHz output taken after the first divider. The supply is 1.2 V (1.14 to 1.26 V) and
the junction runs from -40 to 125 °C.

```
 REF 125 MHz ─► ref_buf ─┬──────────────► strongarm ─► retime ─► logic ─► coarse[6:0] fine[63:0] bias[3:0]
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

Every figure below comes from the CI run of commit fbbc249 (`.ci/run` on a clean clone, whose
`signoff run signoff/pll.toml` runs each bench at every corner), made on the schematic: leaf
cells with the kit's device models, junction areas and estimated wire loads. Nothing is laid out
or extracted yet. Model rows come from the phase-domain model fitted at each corner to the
schematic's block runs. Random jitter and phase noise are estimates from simulated sensitivities
and device noise. Rows that are not met or not built stand in `signoff/pending`, which CI prints.
To rerun one figure, use `signoff sim signoff/pll.toml BENCH --corner X` with the bench named.

| Row | Limit | tt | ss | ff | Source and bench |
|---|---|---|---|---|---|
| band_low (GHz) | at most 3.9 | 3.5492 | 3.4428 | 3.6467 | schematic, `dco` |
| band_high (GHz) | at least 4.1 | 4.2110 | 4.1369 | 4.2786 | schematic, `dco` |
| band_overlap (%) | at least 50 | 56.7 | 55.5 | 60.1 | schematic, `dco` (fitted tuning table, the 63 to 64 carry, each frequency run settled within 0.5 MHz) |
| startup_margin (gm_rp) | at least 4 | 10.368 | 6.857 | 13.287 | schematic, `dco` (AC run) |
| dco_loop_gain, project row | at least 1.1 | 2.527 | 1.657 | 3.271 | schematic, `dco` (AC run) |
| core_current_density (mA/um), project row | 0.1 to 0.2 | 0.1103 | 0.1044 | 0.1158 | schematic, `dco` |
| device_voltage (V), project row | at most 1.6 | 1.341 | 1.286 | 1.554 | schematic, `dco` (six voltage pairs and the oxide figure over every DCO device at both band ends, off nodes at their DC equilibrium; the largest bare VGB is 1.341, 1.286 and 1.386 V) |
| bias_step_envelope, project row | at least 0.5 | 0.985 | 0.968 | 0.992 | schematic, `dco` |
| coarse_on_settle (ps), project row | at most 100 | 75.8 | 86.1 | 53.7 | schematic, `dco` (the MSB's units at the 63 to 64 carry) |
| coarse_bit_skew (ps), project row | at most 20 | 7.5 | 14.5 | 6.5 | schematic, `carry` (the seven gate lines' mid-swing crossings at the 63 to 64 carry) |
| tail_settle (us), project row | at most 1 | 0.261 | 0.288 | 0.214 | schematic, `bias` (tail current within 2 % after enable, fast-settle switch closed by the one-shot) |
| static_phase_error (ps) | at most 8 | 3.435 worst of 20 samples | 5.455 (8.45 at sample 26 of 100 by `make bbpd-tail`, outside CI, `signoff/pending`) | 3.735 | schematic, `bbpd` (20 mismatch samples at each corner, flip point against the DIV-DIVB crossing; tt for the specification's row and ss and ff for the project's row static_phase_error_extremes) |
| crossing rows, project rows | 1 | 1, 1, 1, 1 | | | schematic, `crossing` (ff devices and ss devices against bcs passives, 1.14 V, 125 C: the DCO with its loads starts at both band ends and DIV divides by exactly 32; the bench sets each crossing itself) |
| latch_margin (ps), project row | at least 0 | 118.0 | 117.8 | 96.0 | schematic, `div` (state latches in lock against the kit flop's window) |
| divider rows, project rows | | met | met | met | schematic, `div`, driven by the DCO at its tap amplitude |
| lock_time (us) | at most 15 | 10.10 | 10.02 | 11.26 | model, `model`, with the model's own band search and gear table; the model with the logic's sequence gives 11.7 to 13.2 us (`signoff/pending`, model_logic_sequence) |
| bandwidth (MHz) | 1 to 4 | 2.39 | 2.26 | 2.45 | model, `model` |
| peaking (dB) | at most 1.5 | 0.54 | 0.56 | 0.53 | model, `model` |
| jitter (ps) | at most 2.5 | 0.250 | 0.278 | 0.241 | model, `model`, an estimate from simulated sensitivities and device noise (the row holds at tt) |
| drift_hold, project row | 1 | 1 | 1 | 1 | model, `model` |
| loop_latency (cycles), project row | 1 | 1 | 1 | 1 | schematic detector and co-simulated RTL, `latency` |
| phase_noise (dBc/Hz at 1 MHz) | at most -108 | -115.36 | -112.04 | -117.67 | schematic, `pn` (impulse sensitivity from charge kicks and a common-mode step, and .noise at the cycle's bias points), an estimate from simulated sensitivities and device noise |
| model_agreement (%) | at most 20 | 8.31 | 9.55 | 9.58 | schematic, `loop` settling run (behavioural DCO and dividers fitted at the corner, detector and logic as built), the 30 ps step against the model |
| power (mW) | at most 30 | 14.70 | 14.05 | 16.04 | schematic, `loop` transistor run, every analog block at bias code 11 (the row holds at tt) |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | schematic, `loop`: the settling run locks at every corner and the transistor run's slope changes at the reversals average 7.02, 6.81 and 6.97 ps at tt, ss and ff, against 8 within 25 % |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | | RTL in Icarus, `logic` (cocotb cases around the model as the plant, and the reset bench) |
| output rows, 2 GHz | | met | met | met | schematic, `out` (duty 52.61, 53.31 and 52.0 %) |
| output rows, 4 GHz, and narrowest_pulse | | met | pending | met | schematic, `out`; no regular 4 GHz output at ss, listed in `signoff/pending` with the attempts in the output path design notes |
| reference_spur, flow rows | | pending | | | spur bench and OpenROAD flow not built |

The bandwidth, peaking and jitter rows hold with the model's reference budget: -135 dBc/Hz at
10 kHz, -150 dBc/Hz at 100 kHz, -155 dBc/Hz from 1 MHz to 62.5 MHz, falling 20 dB a decade
beyond. A cleaner reference raises the tracking bandwidth, past 4 MHz at tt with a floor of
-162 dBc/Hz or lower (design review, case 42).

The closed loop is judged in two runs, because the whole settling on transistors would take
hours a corner (see the loop's design notes for the measured CPU time).

- The settling run has a behavioural oscillator and dividers, fitted to DCO runs at the same
  corner, with the reference buffers, the StrongARM detector, the retiming flop and the logic
  (in d_cosim) as built. It warm-starts in the 125 kHz gear 20 ps from lock, takes a 30 ps
  reference step at cycle 56, and runs the ladder to tracking and LOCK. It prints
  `settling_locked` and `model_error_pct`, the rms difference between the measured time error
  after the step and the model's response to the same step, over the step.
- The transistor run has every analog block as transistors. It warm-starts in the 2 MHz gear
  with the reference delayed by the divider's restart latency measured at that corner, so the
  first divider edge lands within a few picoseconds of the reference (`start_error_ps`). It runs
  twelve reference cycles and checks 32 DCO cycles and 16 Johnson state moves a cycle, and that
  the time error's slope turns by about 8 ps a cycle (within 25 %) at each reversal of the
  detector (`reversal_slope_ps`). It prints the power of every analog block at the bias code
  the sequencer would choose.

`locked` is 1 only when the settling run locks and every check of the transistor run holds.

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
`signoff/pending` and then runs `signoff run` on every configuration in `signoff/`. On a clean
clone of commit fbbc249 with an empty HOME and 8 cores it took 87.2 minutes (583 tests passed,
SIGNOFF OPEN with every miss on the pending list, faults 4 of 4 caught), against the 30 it aims
at. The figures above are that run's.

| Command | What it does |
|---|---|
| `make loop` | DCO fit, settling run and transistor run at typical, and the lock-transient plot `doc/lock_transient_tt.png`, which it regenerates |
| `make test` | unit tests of the measurement code, the logic benches and the d_cosim hookup |
| `make loop-full` | the whole settling on transistors at typical (hours, recorded in the design notes) |
| `make bbpd-tail` | the detector's mismatch run at ss with 100 samples, where its flip point spreads most (about 1.4 hours of CPU, outside CI, recorded in the detector design notes); it fails when a sample misses, as it does now (`signoff/pending`) |
| `make loop-share` | the transistor run at typical with 4, 10 and 20 reference cycles, for its CPU time against its share of the loop bench |
| `signoff sim signoff/pll.toml BENCH --corner tt` | one bench at one corner |
| `signoff run signoff/pll.toml` | the sign-off |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | leaf cells, one a file, as xschem schematics (`.sch`, netlisted into `build/cells/` by `make`), with the symbols of the DCO banks' unit cells |
| `design/` | the levels above the leaf cells (`dco`, `dco_stages` with the DCO's bias and tap loads for block benches, `detector`, `pll_analog`, `pll_logic` with the co-simulated logic and every port of the register description, `pll_top` joining them as the chip does, with the register port at its pins and clk_mux's EN and SEL from the logic, and for the loop benches `pll_logic_preset`, the logic warm-started from the bench's preset, and `pll_loop`, whose deck drives EN and SEL) |
| `models/` | the coil's pi model |
| `rtl/` | the logic in SystemVerilog |
| `benches/` | block benches and the closed-loop bench |
| `pll/` | ngspice runner and measurement code |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, design notes, registers and plots |
| `tests/` | unit tests, logic benches, planted faults and test inputs |
