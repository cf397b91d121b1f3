# Loop model

The loop model in `pll/model.py` follows the time error at the detector once every reference cycle. The time error e is the divider edge minus the reference edge, so a positive error means a slow DCO. Every quantity is in SI units, and the filter gains are the integer register values that the logic loads, in fine LSB with 16 fractional bits. The gains are given in Hz a sign and divided by a fine LSB, the reset one until the cold start has measured K_fine and the measured one after it.

The model bench (`python3 benches/loop.py model`, the sign-off bench `model`) fits the model at the corner from short block runs on the schematic and then runs it. The loop bench (`python3 benches/loop.py`) makes the same fits and runs, and goes on to the closed-loop runs that the loop's design notes describe.

## Time-domain loop

Each cycle n runs these steps, with the filter and modulator bit for bit as in the logic:

```
early[n]         = e[n] - offset + noise[n] < 0,   s[n] = +1 if early else -1
I[n]             = clamp(I[n-1] + Ki s[n])                 (0 to 64 << 16)
c[n]             = clamp(I[n] + Kp s[n])
code[n], r[n+1]  = split((c[n] >> 8) + r[n])               (first-order error feedback)
f[n]             = law(coarse[n-L], code[n-L]) + step errors + drift(T[n])
d[n+1]           = d[n] + N / f[n] - T_ref + w[n],   e[n] = d[n] - x_ref[n]
law:             1/f^2 = a + b coarse + d fine
```

The latency L is the number of cycles from the detector's decision to the bank update, so the decision at edge n first changes e[n + L + 1]. The detector noise and the DCO's period noise w come from one seeded generator. The DCO's period variance is 2 pi^2 S(f1) f1^2 T_ref for a 1/f^2 phase noise S at offset f1. The drift is a table of frequency offsets over junction temperature, linear between its points.

In tracking, the integrator is re-centred when it passes the upper or lower re-centring level. The coarse code steps by one and the integrator moves by that step's coarse-to-fine ratio in the same cycle, both through the same latency. The loop then runs 32 cycles in gear 0 and 64 each in gears 1 and 2, after which the ratio of the crossed step is corrected by the integrator's settled change. Every ratio starts at b/d from the tuning law.

## Linearised loop

```
Kbb  = sqrt(2/pi) / sigma
g    = T_ref K_fine / f0                                  (s per LSB and cycle)
A(z) = Kbb g (Kp + Ki / (1 - 1/z)) z^-(L+1) / (1 - 1/z)
H    = A / (1 + A)
```

The bandwidth is the first frequency at which |H| falls below 1/sqrt(2), and the peaking is the largest |H|. The sign sees

```
v = (1 - H) (x_dco + x_modulator - x_reference + n_detector + n_divider) + (H / Kbb) q
```

where q is the part of the sign that the linear gain leaves out, white with a variance of 1 - 2/pi. Sigma is the rms of v from 1 kHz to the Nyquist frequency. Because Kbb depends on sigma, sigma is iterated to a fixed point, at most 100 times and to 1 ppm, and the model fails if it does not settle.

## Noise sources

| Source | One-sided PSD of time error | Path to the output |
|---|---|---|
| Reference | the profile in dBc/Hz at 125 MHz, log-linear between its points and 20 dB a decade beyond the last, folded into the Nyquist band (256 aliases each side and the rest of the tail as an integral) | H |
| DCO | 1/f^2 phase noise as a random walk sampled at the reference, 2 w^2 / fs / (4 sin^2(pi f / fs)) with w^2 the period variance | 1 - H |
| Modulator | white, variance g^2 / 12 (the residue uniform over one LSB) | 1 - H |
| Limit cycle | q, white, variance 1 - 2/pi | H / Kbb |
| Detector | white, its input-referred rms | H |
| Dividers | white, their rms at the detector | H |
| Buffer | white over the Nyquist band | 1 |

The output jitter is integrated from 10 kHz to 62.5 MHz. The reference floor's folding depends on how far the floor extends, so the model prints that corner as `reference_noise_bandwidth_mhz` (62.5 MHz in every run below) together with the sampled reference's rms.

## Cold start

| Step | Model |
|---|---|
| Start-up | one check for each bias code from the default to the first that oscillates, each a 100 ns wait and two 64-cycle counts, then a 100 ns wait for the margin code. A DCO that needs more than code 15 ends in a calibration failure. |
| Band search | latched counts floor(phase + f/2 N T_ref) - floor(phase) with a random phase, read as frequencies over their own windows. Codes 0 and the top code are counted over 64 cycles at mid fine code. Each later window is counted at the code of the secant through the latest count and the nearest count at another code, and the secant after the last window gives the result. |
| Acquisition | the time-domain loop in gear 0 from the searched code, the integrator at mid-range and a restart phase of +500 ps and -500 ps, until the dwell has passed and the settle test holds. The slower of the two runs counts. |
| Gain measurement | the fine code steps to the farther rail. With M cycles for one 500 ps move, it stays there 2M cycles, because the first move can take a whole step, then steps the same distance the other way, clipped at the near rail, until the phase returns. K_fine is 250 MHz over M times the step. A level at a rail cannot step back, and the model fails there. |
| Gear ladder | gears 0 to 2, each for its dwell and until the settle test holds, and the integrator is loaded with the window's mean control word at each shift. The gears are scaled by the measured K_fine from here on. |
| Lock detect | tracking windows until one balances, the integrator's integer part moves by at most one LSB, and the time error stays within one latched count (500 ps) |

The settle test looks at the last 64-cycle window. Its signs must balance within 16, and where the test asks it, the integrator's integer part must have moved by at most one LSB across the window. The test is made every `check_cycles` cycles.

## Drift ramp

The junction runs from -40 to 125 °C and back, with the DCO's offset taken from the drift table and moved by at most 40 Hz a cycle. The ramp is far faster than a real one so that it fits a short run, yet slower than the tracking gear's integral step, which is what the loop needs to follow it. LOCK is held (`drift_hold = 1`) when the time error never moves a whole latched count (500 ps) from its start and the integrator never rests on a rail for a whole 64-cycle window. `drift_hit_ps` is the largest time error from each coarse move to a window after its ladder.

## Block fits

The bench reads the bank widths from the ports of the dco and pll_logic levels, so it follows the coarse bank's width. Every fit runs through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` at the corner, and a run at another temperature is the corner's header with its `.temp` line changed. The DCO runs use bias_gen with its other outputs loaded, and the taps drive the CML divider and the output mux, as in the analog level. Each DCO run is 11 ns at 5 ps steps after a 15 mA kick, and its frequency comes from the last 6.5 ns, where the envelope must hold within 5 %.

| Fit | Runs | Use in the model |
|---|---|---|
| Start-up code | codes 0 and top at mid fine code, from bias code 10 up until both oscillate | `oscillating_bias`; the tuning runs use this code plus the margin of one, where the loop locks |
| Lock code | codes 0 and top, then secants on 1/f^2 at mid fine code | lock coarse code and the law's coarse slope b |
| K_fine | the lock code with the fine bank empty and full | the law's a and d, so the law is exact at the lock code |
| Coarse step | the next code at mid fine code | the step error of the lock code's step, so that a re-centring there meets the measured step |
| Drift | the lock code at -40 and 125 °C, same process and supply | drift table |
| Detector offset | the detector level (reference buffers, StrongARM, retiming flop) driven by a copy of the Johnson counter's output stage, one DIV edge every 2 ns, swept over ±150 ps in 10 ps and then over ±5 ps in 0.5 ps | the flip point, referred to REFB and DIV at their pins |
| Detector noise | .noise of the StrongARM at its balanced operating point and of the reference buffer at its trip, input-referred, the lowest point from 0.1 to 10 GHz | rms time noise: each density over a boxcar of the decision time (REFB to the latch's outputs split by half the supply, in the coarse sweep), divided by its edge's slew at the pin |
| Latency | the detector level and the logic in d_cosim closed in gear 0, the divider's sign turned late at cycle 8 and early at cycle 16 | reference cycles from the turn to the fine code's jump at the bank |
| DCO phase noise | the phase-noise library's measurement at the corner (charge kicks for the impulse sensitivity, .noise at the cycle's bias points, bias code 10, its own lock code at mid fine code) | L(f) sampled four times a decade from 1 kHz to 62.5 MHz as the DCO's profile in the noise budget, and its 1/f^2 part at 1 MHz for the time-domain loop |

A seeded transient cannot measure the detector's noise here. With seeded noise sources of a few mV in series with the pins, the share of early decisions came out the same at every skew within ±200 fs of the noiseless flip point, because the sources' breakpoints move the time steps and with them the flip point. The simulator's timing resolution is coarser than the noise it would measure, so the noise is taken from .noise as described.

These sources are the plan's budget, not simulated, and every run says so in its log: the dividers and buffer (0.15 ps, placed at the output), the reference profile (-135 dBc/Hz at 10 kHz, -150 dBc/Hz at 100 kHz, -155 dBc/Hz to 62.5 MHz) and the restart phase (±500 ps). The time-domain loop carries the DCO's 1/f^2 part only, so the cold start and the drift ramp do not see its flicker.

### Fits at each corner

All figures are from the schematic's block runs in `signoff sim signoff/pll.toml model --corner C -j 1` (C is tt, ss or ff), each run through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` of its corner.

| Fit | tt | ss | ff |
|---|---|---|---|
| Coarse bits, fine units | 8, 64 | 8, 64 | 8, 64 |
| Start-up code, lock bias code | 10, 11 | 10, 11 | 10, 11 |
| Band at mid fine code, code 0 to 255 (GHz) | 4.3076 to 3.7036 | 4.1794 to 3.5609 | 4.4473 to 3.8457 |
| Lock code, frequency at mid fine code (GHz) | 109, 3.99925 | 58, 3.99976 | 175, 3.99929 |
| K_fine (kHz) | 125.64 | 128.14 | 132.67 |
| Coarse step at the lock code (MHz) | 2.411 | 2.838 | 1.959 |
| Coarse-to-fine ratio (LSB) | 19.19 | 22.15 | 14.77 |
| Drift at -40 °C and 125 °C from the corner (MHz) | -26.85, +26.63 | -40.14, 0 | 0, +49.88 |
| Detector offset (ps) | -4.90 | -6.05 | -2.69 |
| Detector noise (fs rms) | 28.4 | 49.6 | 16.2 |
| Latency (reference cycles) | 1 | 1 | 1 |
| DCO phase noise at 1 MHz, its 1/f^2 part (dBc/Hz) | -87.91, -119.67 | -90.07, -118.24 | -87.94, -120.85 |
| Shares of bias and tail at 1 MHz | 96.48 %, 3.47 % | 95.94 %, 3.95 % | 96.76 %, 3.20 % |

On bias_gen the DCO speeds up with temperature, and its amplitude rises with the bias current (1.27 V at -40 °C and 1.54 V at 125 °C at tt). At a fixed bias current the first cut moved the other way, by -44 MHz over the range. The frequency also rises with the bias code, by 11.5 MHz at coarse code 0 and 8.9 MHz at code 255 from code 10 to 11 at tt, which is why the tuning runs use the code that the loop locks at.

## Rows at each corner

The runs are those of the fits above. Every figure is from the model, fitted from the schematic's block runs. The rows marked 1/f^2 alone come from the same parameter file with the DCO's profile left out (`python3 -m pll.model --params RUN/model.json`, whose `harmonic_` rows they are), and show the loop once the DCO's flicker is gone.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| lock_us | at most 15 | 11.78 | 11.15 | 11.11 |
| start-up, search, acquisition (us) | | 1.224, 4.096, 1.792 | 1.224, 4.096, 1.792 | 1.224, 4.096, 1.792 |
| gain measurement, ladder, lock detect (us) | | 2.112, 1.536, 1.024 | 1.992, 1.536, 0.512 | 1.952, 1.536, 0.512 |
| measured K_fine (kHz) | | 125.69 | 124.63 | 132.49 |
| tracking registers Kp, Ki | | 8147, 63 | 8217, 64 | 7729, 60 |
| sigma at the detector (ps) | | 883.2 | 321.4 | 861.9 |
| bandwidth_mhz | 1 to 4 | 0.0145 | 0.0244 | 0.0147 |
| peaking_db | at most 1.5 | 24.46 | 20.02 | 24.37 |
| jitter_ps | at most 2.5 (tt) | 303.3 | 317.8 | 331.4 |
| sigma, 1/f^2 alone (ps) | | 0.383 | 0.388 | 0.382 |
| bandwidth and peaking, 1/f^2 alone (MHz, dB) | | 1.615, 0.722 | 1.641, 0.718 | 1.624, 0.721 |
| jitter, 1/f^2 alone (ps) | | 0.206 | 0.212 | 0.205 |
| drift_hold | 1 | 1 | 1 | 1 |
| drift_hit_ps, re-centrings in the ramp | | 13.93, 42 | 15.46, 25 | 11.45, 45 |
| largest re-centring hit with 1.6 MHz of step error (ps) | | 15.90 | 16.81 | 13.56 |
| CPU of the whole bench (s, one core) | | 825 | 758 | 742 |

The DCO's flicker, 96 % of it from the bias path, decides the loop. At tt it gives -60 dBc/Hz at 100 kHz, and the tracking gear of 15.6 kHz a sign cannot follow the frequency wander that this implies. The linearised loop's sigma then runs away until the detector's gain has fallen a thousandfold, and the bandwidth, peaking and jitter rows fail at every corner. At that sigma the linearisation no longer holds, so the failing figures show the direction, not the size. The DCO carries 99.8 % of the jitter's variance at every corner (303.0 ps at tt) and the limit cycle the rest (12.7 ps). With the 1/f^2 part alone the rows hold with margin, and the tracking gear keeps the bandwidth inside the row for sigma from half to 1.5 times its value (1.09 to 3.51 MHz at tt). The phase-noise row asks for -108 dBc/Hz at 1 MHz, and a DCO that meets it leaves the loop about 20 dB below the flicker it faces now.

The bench took 742 to 825 s of CPU a corner on one core in these runs, of which the phase-noise measurement took 346 to 401 s and the model 36 to 43 s. The model's part now takes about 20 s, because its noise sums were taken out of the sigma iteration afterwards, without changing a figure.

| Jitter source at tt, 1/f^2 alone | ps rms | Share of the variance |
|---|---|---|
| Reference | 0.081 | 15.5 % |
| DCO | 0.068 | 10.8 % |
| Modulator | 0.074 | 12.9 % |
| Limit cycle | 0.058 | 7.9 % |
| Detector | 0.006 | 0.1 % |
| Dividers | 0 (placed with the buffer) | 0 % |
| Buffer | 0.150 | 52.8 % |

## Fits and rows on the redesigned DCO

The tables above are from the first DCO (8-bit bank, unfiltered tail). On the redesigned DCO (4 nH
coil, 7-bit bank, filtered tail gate line fed through 1 kohm) the model bench gave these figures
(`signoff sim signoff/pll.toml model --corner C -j 1 --out /tmp/r/model_C`, every figure from
the model fitted to the schematic's block runs at the corner; jitter is an estimate from
simulated sensitivities and device noise):

| Figure | tt | ss | ff |
|---|---|---|---|
| lock code, frequency at mid fine code (GHz) | 45, 4.0019 | 27, 4.0026 | 59, 4.0024 |
| K_fine (kHz), coarse step (MHz), ratio (LSB) | 227.9, 5.40, 23.7 | 261.5, 6.48, 24.8 | 231.9, 5.01, 21.6 |
| drift at -40 and 125 °C from the corner (MHz) | +1.75, +4.45 | +85.59, 0 | 0, +64.03 |
| detector offset (ps), noise (fs rms) | -0.86, 27.3 | -0.73, 48.9 | +0.81, 15.9 |
| DCO phase noise at 1 MHz (dBc/Hz) | -114.36 | -109.28 | -116.70 |
| start-up, search, acquisition (us) | 1.224, 4.096, 1.280 | 1.224, 4.096, 1.280 | 1.224, 4.096, 1.536 |
| gain measurement, ladder, lock detect (us) | 1.200, 1.536, 1.024 | 1.152, 1.536, 1.536 | 1.312, 1.536, 0.512 |
| lock_us (limit 15) | 10.36 | 10.82 | 10.22 |
| sigma at the detector (ps) | 0.415 | 0.455 | 0.408 |
| bandwidth_mhz (1 to 4), peaking_db (at most 1.5) | 2.30, 0.56 | 2.14, 0.58 | 2.37, 0.54 |
| jitter_ps (at most 2.5, at tt) | 0.261 | 0.317 | 0.250 |
| drift_hold, drift_hit_ps, re-centrings in the ramp | 1, 0, 0 | 1, 10.94, 27 | 1, 9.69, 25 |
| bench wall time, three corners at once on 8 cores (min) | 18 | 18 | 18 |

At tt the buffer's budget (33 % of the variance), the modulator (27 %) and the DCO (19 %)
carry the jitter. The DCO's phase-noise measurement now runs beside the other fits, and the
fits that need none of each other's results run side by side; the bench took 18 minutes of
wall time a corner in these runs.

## Loop changes the model asks for

The bench models the loop with three changes from the plan, which the logic has to follow. The figures from here to the end of the section on a late detector decision come from the bench's runs before the DCO's phase noise entered the model, with the DCO at the budget's -118 dBc/Hz at 1 MHz. They concern the sequence and the re-centring, which the time-domain loop runs with the DCO's 1/f^2 part alone in either case.

**Re-centring levels.** With the plan's levels of 16 and 48 LSB, a jump of the coarse-to-fine ratio plus 1.6 MHz of step error lands past the opposite level when it exceeds 32 LSB, and the coarse code toggles. The fitted ss corner has 22.15 + 12.5 = 34.6 LSB and gives 10 coarse moves in a 2500-cycle re-centring run, and the plan's numbers give 34.5 LSB and 8 moves. The levels are now 8 and 56 LSB, 48 apart. One move is made at every corner, the margin is 13.3 LSB at ss, and the hit and the drift ramp stay as in the tables above. The plan's 5.3 MHz step and 200 kHz LSB leave 13.5 LSB.

**Settle test.** The plan's test, a balanced 64-cycle window, can end a gear while the integrator is still ringing after the slew from the restart phase. With the fitted tt parameters, residuals within ±16 LSB and restart phases within ±500 ps, acquisition ended after at most 1.536 us with the integrator up to 8.8 LSB from its lock level, which would bias the gain measurement that follows. The test now also asks that the integrator's integer part move by at most one LSB across the window, and it is made every 32 cycles on the last 64. Acquisition then takes at most 2.816 us with the integrator within 2.0 LSB at every corner. The plan's 1.5 us for acquisition is not reached with Ki = Kp/16 from a 500 ps restart, because the slew winds the integrator up.

**Band search windows.** The first cut's fine bank spans only about 8 MHz (K_fine 126 to 133 kHz), and a 64-cycle count resolves 3.9 MHz, so a search of 64-cycle windows can leave the lock code up to 4 MHz off, at the edge of the fine range. The search now counts 128 cycles at the secant's code and 256 cycles at the next one, which leaves at most 1.65 MHz over 40 seeds in the known-answer test. The search then takes 4.1 us against the plan's 3.5 us.

With these changes the sequence takes 11.2 to 12.1 us of the 15 us limit, and 11.1 to 11.8 us in the runs with the DCO's measured phase noise.

The bench's gears are 2 MHz, 500 kHz, 125 kHz and 15.625 kHz a sign, with Ki = Kp/16 in the three acquisition gears and Kp/128 in tracking, and its reset registers assume a K_fine of 140 kHz. The first cut of the logic had Kp/256 in the high gear and Kp/128 in the others. With those ratios the tt sequence takes 12.34 us, and with Kp/64, Kp/32 and Kp/32 it takes 12.03 us (`python3 -m pll.model` on the tt run's parameters with `ki_shift` changed). Whichever ratios the logic settles on, the bench's gear table must carry the same.

### The sequence of the logic as written

The logic in `rtl/` answers the same findings in its own way. It keeps the quarter and three-quarter levels and waits for an eighth of the range before a move that undoes the last one, holds the integral path after the restart until the first reversal (at most 128 cycles), judges its windows every 16 cycles with each half balanced, and ends acquisition when the window's mean control word is within one LSB of the window before it. Its gains are 2 MHz, 500 kHz, 125 kHz and 15.625 kHz with Ki of 31.25 kHz, 15.625 kHz, 3.906 kHz and 122 Hz, and its reset K_fine is 200 kHz. `tests/cases/logic_sequence.json` holds these choices, and the model runs them on a bench's fitted parameters with

```
python3 -m pll.model --params RUN/model.json --with tests/cases/logic_sequence.json --ramp
```

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us | 13.69 | 12.05 | 12.78 |
| acquisition (us) | 3.200 | 2.688 | 2.944 |
| bandwidth_mhz, peaking_db | 1.624, 0.721 | 1.611, 0.729 | 1.619, 0.730 |
| Coarse moves in a re-centring with 1.6 MHz of step error | 1 | 1 | 1 |
| drift_hold, drift_hit_ps | 1, 14.02 | 1, 15.23 | 1, 11.56 |

Every row holds with the logic's choices too. The model still runs its own band search from mid fine code, while the logic's search loads the integrator with the residual of its last count before acquisition, so the logic's acquisition should come out shorter than these figures.

## A late detector decision

The patch `tests/faults/retime_other_edge.patch` clocks the retiming flop on the rising reference edge, so the logic reads each decision one cycle later. On a patched copy of the tree, the latency run measures 2 cycles (`signoff sim signoff/pll.toml model --corner C`). The model rows move but stay inside their limits, because one cycle is only 4.6° of phase at 1.6 MHz:

| Corner | Latency (cycles) | bandwidth_mhz | peaking_db | lock_us | Largest re-centring hit (ps) | Detector offset (ps) |
|---|---|---|---|---|---|---|
| tt | 1 to 2 | 1.609 to 1.771 | 0.721 to 0.744 | 11.25 to 12.58 | 15.90 to 22.81 | -4.90 to -4.25 |
| ss | 1 to 2 | 1.639 to 1.748 | 0.718 to 0.756 | 11.15 to 13.19 | 16.83 to 22.79 | -6.05 to -4.20 |
| ff | 1 to 2 | 1.606 to 1.749 | 0.728 to 0.751 | 12.14 to 12.17 | 13.51 to 20.43 | -2.69 to -1.98 |

Each entry reads from the tree as built to the patched one. The flop's clock pin adds load on REFB, which moves the offset. The measured latency itself shows the fault at once, so a row that holds the latency at the design's one cycle fails it at every corner.

## What the model leaves out

The time-domain loop has an ideal reference apart from the applied phase step, and carries no divider or buffer noise. The fine units match exactly, and the coarse steps differ from the law only by the table of step errors, so the band search sees a tuning law that is linear in code. The bank's code holds for a whole divider period, although it changes at the reference edge. The detector is an ideal sign with Gaussian noise and offset, with no metastability. Supply noise, spurs and loss-of-lock detection are not modelled.

## Running the model alone

The bench writes the parameters it fitted to `model.json` and the tuning law to `fit.json` in its run folder, so you can rerun the model alone on them. You run the model with a JSON parameter file:

```
python3 -m pll.model --params tests/cases/model_tt.json [--with FILE] [--ramp] [--seed N]
```

It prints `name = number` lines on stdout and its progress on stderr. `--with FILE` replaces the keys of the parameter file by those of a second file. A parameter outside its domain, a missing or garbled file, or a step that cannot finish stops the run with a message and no figures. `--ramp` adds the drift ramp, which takes about 15 s. `make model` runs this case, which holds the plan's numbers at tt and the plan's levels and settle test, not a fit.

| Key | Meaning |
|---|---|
| `tuning` | either `frequency_hz`, `coarse`, `fine`, `coarse_step_hz` and `fine_lsb_hz` at one point, or `fit_file`, a JSON file with the law's a, b and d (as the bench writes it), relative to the parameter file |
| `coarse_step_error_hz` | optional, the extra frequency drop of each coarse step over the law, one entry a step |
| `detector` | `offset_s` (the time error at which the sign balances) and `noise_s` |
| `latency_cycles` | from decision to bank update, at least 1 |
| `gears` | `kp_hz`, `ki_shift` (Ki is Kp shifted right) and `dwell` in cycles, tracking last |
| `reset_k_fine_hz` | the fine LSB that the registers assume until the gain measurement, optionally overridden by `gain_k_fine_hz` |
| `recentre_levels`, `recentre_dwell` | the fine levels that start a re-centring, and the cycles in gears 0, 1 and 2 after it |
| `recentre_residual_hz` | the step error assumed at a re-centring for `recentre_hit_ps` |
| `settle` | optional, `check_cycles` and `still_lsb` of the settle test, by default a 64-cycle check without the integrator |
| `drift` | `temperature_c` and `offset_hz`, the DCO's offset from the law |
| `noise` | reference profile points, DCO phase noise at one offset, divider and buffer rms |
| `ladder_settle`, `recentre_undo_levels`, `recentre_ki_shift`, `integral_hold_cycles`, `acquisition_loads_mean` | optional, the logic's variants: the ladder's own settle test (which may also ask `halves` and `mean_lsb`), the wider levels before a move that undoes the last one, Ki as Kp shifted right in the re-centring ladder, the integral hold after the restart, and loading the acquisition's window mean. A gear may give `ki_hz` in place of `ki_shift`. |
| `startup`, `search`, `restart_phase_s` | the cold-start sequence. `search` has `window_cycles`, `refinements` and `growth`, the factor by which each window after the band ends is longer than the one before |

### Results at tt from the plan's numbers

The run `python3 -m pll.model --params tests/cases/model_tt.json --ramp` (seed 1) gives these figures from the model with the plan's numbers, not from fits. The jitter figures are estimates from the plan's noise numbers.

| Figure | Value |
|---|---|
| Sampled reference, 10 kHz to 62.5 MHz (floor to 62.5 MHz) | 0.360 ps |
| Sigma at the detector | 0.399 ps |
| Bandwidth and peaking | 1.60 MHz, 0.73 dB |
| Output jitter | 0.231 ps |
| Start-up, search, acquisition, gain, ladder, lock detect | 1.224, 2.560, 2.048, 1.280, 1.536, 1.536 us |
| Lock from cold start | 10.18 us |
| Coarse moves in a re-centring with 1.6 MHz of step error, levels 16 and 48 | 8 |
| Drift ramp: re-centrings, largest time error, LOCK | 20, 9.2 ps, held |
