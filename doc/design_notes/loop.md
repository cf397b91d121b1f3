# Closed-loop design notes

## CPU time of the transistor loop
The transistor deck (every analog block, the kit cells and the logic in d_cosim) was timed at tt
on one thread. At 5 ps steps (50 a DCO cycle) the ten-cycle transistor run of 122 ns took 1028 s of
CPU, or 8.4 s per simulated ns (`benches/loop.py`, transistor run). At 1.25 ps steps (200 a cycle)
a 30 ns run of the same deck took 28.3 s per simulated ns (a 30 ns probe run of the bench, since removed).
The 1.5 us settling that the loop needs would then take about 12 hours a corner, so the
loop bench takes the two-run form: a settling run with a behavioural oscillator and dividers fitted
at the corner, and twelve reference cycles on transistors. `make loop-full` keeps the whole settling
on transistors as a target, and it has not been run to its end.

## The fit assumed a linear coarse code
The first fit took 1/f^2 as linear in the coarse code from the band ends. At tt code 111 gave
3.983 GHz at mid fine code, so the preset fine code clipped at its rail and the settling run could
not reach 4 GHz. The fit now finds the lock code by secants on 1/f^2 at mid fine code and measures
both fine ends at that code.

## LOCK came too late in the settling run
Through the gear ladder from the 500 kHz gear, LOCK rises after about 190 reference cycles at tt and
257 at ss, so a 200-cycle run ended with LOCK high for fewer than 32 cycles although the phase had
settled within 1.5 ps. The settling run was then 320 cycles. It now starts warm in the 125 kHz gear
and takes 296 cycles with the phase step (see below).

## Eleven register writes before the loop closed
The co-simulation wrapper wrote the preset over the register bus on the first eleven reference
cycles, which cost 88 ns of transistor simulation. The wrapper can now load the preset as the
registers' reset values (parameter PRELOAD), so the loop closes on the first clock after reset.

## The DCO died after its kick in the closed loop
At the operating point the logic's bias code is not yet driven, so the tail DAC's mirror gates start
discharged and charge from the 100 uA reference for about 20 ns. A kick at time zero decayed and the
DCO started only at 40 ns. The kick then came 18 ns into the run. Since the DCO's nodes start from
their operating point (see below), the kick and the reset release both come at 4 ns.

## The divider restart leaves a phase error
After the restart the divider's edge lands about 1.7 ns after the reference at tt, because the restart
passes through the logic, its bridge and the divider's synchroniser. The ten transistor cycles
therefore showed the count and the sign of the correction from that error, not from lock. The
transistor run now measures the latency and moves the reference (next section).

## The behavioural DCO was fitted on an ideal bias
The settling run's oscillator was fitted to the dco bench's runs, which bias the core from an
ideal 100 uA and load the taps with an equivalent of the divider and mux inputs. On bias_gen the
DCO runs about 10 MHz higher a bias code and drifts the other way with temperature, so the preset
missed the transistor DCO. The loop bench now takes its fit from the model bench's DCO runs, with
bias_gen and the CML divider and output mux on the taps, at the bias code that the logic drives
(code 10 at tt gave coarse 104, fine 37). The closed-loop runs now use the bias code that the
sequencer would choose, the start-up acceptance plus the margin code (11 at tt, ss and ff), which
the logic takes as a reset value, so the fit's own runs give the preset.

## Repeated time points in the settling run
At an event ngspice can take steps shorter than the 10 fs that wrdata prints, so two rows of the
settling run's waveform had the same time and the crossing search refused them. Every waveform
read by the bench now drops a repeated time point and keeps the last sample.

## The transistor run starts in lock
The ten transistor cycles start from the warm start in the 2 MHz gear, because only there does
the loop's own correction (about 4 ps a cycle) show within ten cycles. The logic leaves reset with
the preset codes, the gains scaled by the fitted K_fine and the bias code that the sequencer would
choose, and holds the divider in restart until its first clock. The deck then stops one cycle
after the restart ends, measures where the divider's edge lands and the DCO's period just before
it, and moves the reference source's pulse train so that its next edge at the detector meets the
next divider edge. The move is made while the old and the moved train are both high, so no edge
is added or cut, and the deck refuses a move that would. The bench prints the restart latency
(1.72 to 1.97 ns over the corners) and the start error, which must lie within 4 ps.

The correction is judged by the change in the time error's slope at each reversal of the
detector's retimed decision. Only a reversal with two equal decisions on each side counts, because
a single decision blends into its neighbours. Each change must lie within 25 % of twice the 2 MHz
gear's step, 8 ps, and at least two must be seen. Every divided cycle must count 32 DCO cycles and
16 moves of the latched Johnson state, as the logic reads them. locked is 1 only when the settling
run locked and all of these hold.

## The tail gate filter started off its operating point
With the codes preset, the first transistor runs found the DCO 31 MHz (ss) and 33 MHz (tt) slow,
so the time error ran away by 30 to 60 ps a cycle and the detector never reversed. At the
operating point the logic drives no code, so the tail DAC's bits are off and the 400 kohm and 19 pF
tail gate filter starts far from its value. The logic's first codes also come only after 1 ns,
and the tail gates that then turn on draw 17 mV (ss) from the filter, which takes microseconds to
recover. The bench now presets every node inside the DCO from the dco deck's operating point at
the preset codes. A 4 ns run of the whole deck measures how far each node moves when the logic's
codes arrive, and that shift is added to the preset. The tail gate line then holds its operating
point (0.437 V at tt), and the kick and reset release move to 4 ns.

## The DCO runs a few MHz slower in the whole deck
With the gate line preset, the whole deck's DCO still ran 4.7 MHz (tt), 3.1 MHz (ss) and 4.2 MHz
(ff) below the dco deck's frequency at the same codes, measured 20 to 28 ns after the kick. The
dco deck measures from 4.5 to 11 ns after its kick, while its frequency still falls. A 4 MHz offset
is more than the 2 MHz gear can hold, so the time error ran away by 4.7 ps a cycle at tt. The
bench now runs the whole deck with the logic held in reset for 32 ns and moves the fine code by
the measured offset, and the coarse code by the fitted ratio where the fine code would come within
one proportional step of a rail. Before the restart ends the DCO then lies within 0.83 MHz of
4 GHz, still settling, and its edges meet the reference within 0.1 ps at the start.

## The fine code sat on its rail at ss
The first corrected preset at ss was fine code 3, so the 2 MHz gear's step of 16 LSB clipped at
code 0 on every late decision. The time error then turned by 2.65 ps instead of 8 ps, and
transistor_slope_ok failed. The preset now keeps the fine code a proportional step away from
either rail.

## The settling run started 159 ps early
The behavioural divider's edge reaches the detector through two kit inverters, the reference
through the detector's buffer, so the phase preset in the phase accumulator gave a start error of
-159 ps at ss instead of -20 ps, and the 125 kHz gear never caught up within 64 cycles. The settling
run now moves its reference source in the run, as the transistor run does, so that the divider is
20 ps early at the detector's pins (-18.2 to -19.5 ps one cycle later, because the logic is still
in reset).

## Model agreement
The settling run takes its 30 ps phase step in the 125 kHz gear: the reference source's train is
delayed by 30 ps from cycle 56 on, moved while it is low. The model (`pll/model.py`, noiseless,
with the logic's gains in Hz from its package scaled by the fitted K_fine) replays the 80 cycles
after the step from the cycle before it. Its first model started from the tuning law's level for
4 GHz and gave 23.1 % at tt, because the logic's integrator sits about 1 LSB above that level
(36.2 against 35.1 LSB at tt) and a biased share of decisions holds the phase. The model now starts
from the integrator that the run shows, the mean fine code over 24 cycles less Kp times the mean
decision. model_error_pct is the rms difference over the step size. The step is not taken on the
transistor cycles, because it would leave no reversal to judge within ten cycles.

## Settling run time step
The settling run's largest step was 10 ps. At ss, a 40 ps step cut its CPU time from 675 s to
258 s, kept it locked, moved the steady time error from -3.2 to -4.0 ps and the model error from
11.4 to 12.1 % (both with the step at cycle 64). The bench uses 40 ps.

## Stops read as errors
ngspice prints "simulation interrupted" at each stop of a control block, which the runner took as
an error. The runner now takes the number of stops that a deck sets and fails when the count
differs.

## LOCK came after the settling run ended
At ff the settling run's phase settled within 0.3 ps, but LOCK never rose within 360 cycles, and
with the DCO redesign tt and ss missed it as well. A dump of the logic's signals at ff showed the
cause. The ladder left the 125 kHz gear at cycle 245 on a window that was balanced (+15 of 64)
while its phase still drifted by about 4 ps, so the window's mean loaded into the integrator was
40.71 LSB against about 40.89 LSB for 4 GHz. The tracking gear's integrator moves 0.0008 LSB a
cycle, so every decision then stayed early (a window balance of +49) until cycle 530, and LOCK rose
at cycle 531. The logic works as designed, but the mean loaded at the last shift can still be
0.2 LSB off. The settling run now allows 512 cycles after the comparison for the ladder and LOCK,
680 cycles in all.

## The bank's flops started in an unknown state
The operating point that presets the transistor run's DCO nodes was solved without a clock edge,
so the coarse bank's flops settled in an arbitrary state (all zero at tt), while their masters
followed the code pins. In the whole deck the bank's clock starts high, so at the first step the
slaves took the code, and the compensation run read that as a 1.2 V shift on the bank's drivers
and added it once more. The preset then drove the switch gates 1.2 V outside the rails. The
operating point now holds each flop's slave node (xf.net5) at its coarse bit with a testbench
source, as the dco bench does, and the bench refuses an operating point whose switch gates
(xcoarse.d0 to d6) do not show the code. The flops' clock nodes are left out of the preset, and the
flops' internal nodes are not compensated, because they follow the level of each deck's clock.

## The DCO runs faster in the whole deck
With the flops held, the whole deck's DCO still ran +37.2 MHz (tt), +38.1 MHz (ss) and +29.4 MHz (ff) from 4 GHz at
the preset codes, 24 to 32 ns into the run, against +49.7, +45.0 and +25.2 MHz before. The compensation
run is the likely cause. The redesigned DCO starts on its own within 3 ns of the logic's first
codes, before the kick at 4 ns, so the run's last sample catches the tank and the bank plates
mid-swing (xcoarse.xu0.an between 0.03 and 1.22 V over the last nanosecond at tt) and the preset
adds that snapshot once more. The plates of the off coarse units (xcoarse.xuN.ap and an) have no
DC path but their pull devices, which conduct only while a plate dips below the hold level
(ngspice reports xcoarse.xu0.ap as a singular node at the operating point). A plate preset to a
wrong level therefore keeps it, and the off units' capacitance with it. The run before the fix
showed it: the compensation moved xcoarse.xu1.xcp.1 by +231.7 mV at tt.

The compensation now leaves every node that moves by more than 20 mV in the run's last
nanosecond at its operating point (38 to 51 of the 311 nodes) and shifts the others by their mean
over that nanosecond. The whole deck then ran +3.65 MHz (tt), +3.11 MHz (ss) and +4.51 MHz (ff)
from 4 GHz at the preset codes (runs preset_check, with `python3 benches/loop.py --transistor-only`
at each corner), which the fine and coarse correction takes up, and before the restart ended the
DCO lay within 0.92 MHz of 4 GHz at every corner.

## Code changes landed a nanosecond after the clock
With the DCO in lock at the start, the slope change at each reversal came out at 6.15 to 6.71 ps
at the three corners (4.41 ps once at ss), against 8 ps within 25 %, so transistor_slope_ok failed.
The time errors showed why. Two cycles after a reversal the slope had changed by the full 8 ps (for
example +2.8 and -5.7 ps a cycle at tt), but the first cycle after each code change fell about
2 ps short. The fine code reached the bank 1.0 ns after the reference edge (fine code changes at
51.03, 83.03 and 107.03 ns against edges at 50.02, 82.02 and 106.02 ns at tt), so an eighth of that
divided cycle still ran at the old code, and the DCO's step was about 7 % below the fitted K_fine.
The nanosecond is d_cosim's default output delay, not the logic's: the timescale of the RTL
does not move it. The logic's model now carries `delay=0.3n` in design/pll_logic.spice, an
estimate of a kit flop's clock to Q and two decoder gates at ss, which the gate netlist from the
flow will replace. In a step run of the dco deck at ss (coarse 24, fine 46 to 62 at 20 ns, outside
the bench), 10 kohm in the tail gates' feed left a drift of about 2 MHz over the next 45 ns while
2 kohm settled within 2 ns, but 2 kohm also slowed the amplitude's settling at coarse 127 at ss
past the start-up check's window, so the feed stays at 10 kohm.

## The reversal check still fails on the redesigned DCO
With the compensation and the logic's delay above, the loop bench (`signoff sim signoff/pll.toml
loop --corner C -j 1`, schematic) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run locked, model error (%) | 1, 2.5 | 1, 5.6 | 1, 11.8 |
| whole deck against 4 GHz at the first preset, 24 to 32 ns (MHz) | +2.92 | +0.96 | +3.49 |
| DCO before the restart ends (MHz) | -0.91 | -1.28 | -0.38 |
| start error (ps) | -0.40 | -0.88 | -0.14 |
| slope changes at the reversals (ps), against 8 within 25 % | 7.2, 5.8 | none | 7.2, 6.99 |
| DCO cycles and state moves a cycle | 32, 16 | 32, 16 | 32, 16 |
| power at bias code 11 (mW) | 14.25 | 15.50 | 15.10 |
| transistor run CPU (s) | 1758 | 1480 | 2145 |
| locked | 0 | 0 | 1 |

At ff the loop locks. At tt the slope at code 41 fell from +2.03 to +1.64 ps a cycle over four cycles at a fixed
code, and the first cycle after each code change still fell about 1.1 ps short with the logic's
delay at 0.3 ns. At ss the DCO ran about 1.4 MHz off its corrected preset through the ten
cycles, so every decision was early and no reversal came. Both come from the tail's gate line:
each tail gate is fed from IBF through 10 kohm, and with the gate and cross-drive capacitance
that is a 15 to 30 ns time constant, so the DCO's frequency keeps moving for tens of
nanoseconds after its start and after each code step.

Attempts, in order: (1) the compensation that kept the swinging nodes at their operating point
(the whole deck's offset fell from +37 to +3 MHz, but the check still failed); (2) the logic's
output delay from 1 ns to 0.3 ns (the tt slope changes went from 6.29 and 6.15 to 7.2 and 5.8 ps);
(3) a 2 kohm gate feed, tried in a step run of the dco deck at ss, which settled the step within
2 ns but left the oscillation at coarse 127 still growing at the end of the loop bench's 11 ns DCO
runs at bias codes 10, 11 and 12, so the fit found no start-up code. The next step is the 2 kohm
feed with a DCO run long enough to settle at the band ends, and the dco, pn and loop benches rerun
on it.

## The tail gate feed at 1 kohm
The tail gates are now fed through 1 kohm (DCO design notes), a gate time constant near 2.5 ns.
Its first check was a DCO run of the loop bench's deck at ss, coarse 127, mid fine code, bias
code 10, for 20 ns (outside the bench): the envelope still grew by 4.5 % (10 kohm), 5.1 %
(2 kohm) and 5.7 % (1 kohm) between the halves of the fit's 4.5 to 11 ns window, against the
fit's 5 %, and by 0.4 to 0.8 % between 13.5 and 20 ns. That slow growth at the top code does
not depend on the feed, and 10 kohm had passed the fit's test by 0.5 %. The runs at coarse 0
and 127 now last 18 ns and are judged from 11 ns; the other DCO runs keep 4.5 to 11 ns. The
fit's runs that need none of each other's results (the two band ends, the fine ends, the
neighbour and the two temperatures), and the detector and latency fits, now run side by side.

The loop bench on this DCO (`signoff sim signoff/pll.toml loop --corner C -j 1 --out
/tmp/r/loop_C`, schematic, the three corners at once on 8 cores with other benches):

| Figure | tt | ss | ff |
|---|---|---|---|
| settling run locked, model error (%) | 1, 5.5 | 1, 10.1 | 1, 7.0 |
| whole deck against 4 GHz at the first preset, 24 to 32 ns (MHz) | +1.35 | -2.17 | +2.47 |
| DCO before the restart ends (MHz) | -0.27 | -0.22 | -0.22 |
| start error (ps) | -0.21 | +0.07 | -0.17 |
| slope changes at the reversals (ps), against 8 within 25 % | 7.58, 6.61 | 7.08, 7.08 | 7.49, 6.86 |
| DCO cycles and state moves a cycle | 32, 16 | 32, 16 | 32, 16 |
| power at bias code 11 (mW) | 14.23 | 15.52 | 15.11 |
| transistor run CPU (s) | 1159 | 949 | 1345 |
| bench wall time (min) | 37 | 32 | 45 |
| locked | 1 | 1 | 1 |

The loop locks at every corner. The smallest slope change, 6.61 ps at tt, is 0.6 ps above the
check's 6 ps. The model error rose from 2.5 to 5.5 % at tt and from 5.6 to 10.1 % at ss and
fell from 11.8 to 7.0 % at ff: the settling run's behavioural DCO follows the new fits, and the
figure stays under the specification's 20 %.

## The run with the fine path reversed
`tests/faults/fine_polarity_reversed.patch` (a deliberate test bug: the fine bits pass through
inverters between the logic and the bank) was applied to a copy of the tree and the transistor
run was made at tt with `python3 benches/loop.py --transistor-only` (the settling run does not
hold the loop benches' top level, now pll_loop, so it would not see the patch). The time error ran away from -0.15 ps to +110.7 ps
in ten cycles, about 13 ps a cycle, every decision after the first was late, no reversal came,
and transistor_slope_ok was 0, so locked would be 0. The run is not a [[fault]] of the
configuration, because the reversal check fails without it on the redesigned DCO.

The run was repeated at tt on the 1 kohm tail feed, where the unpatched tree locks (same command,
on a patched copy, the leaf cells and header of the loop bench's tt run): the time error went
from -0.10 to +44.95 ps in ten cycles, about 6 ps a cycle, every decision after the first was
late, no reversal came, transistor_slope_ok was 0, and the run took 927 s of CPU. The check now
tells the reversed loop from the correct one. It is still not a [[fault]] of the configuration,
because the sign-off would run the whole loop bench for it, about 35 minutes a corner, on top of
a CI whose last full run took 105 minutes.

## Bench time
Run in sequence, the loop bench took about 60 to 75 minutes a corner on a loaded machine: the
DCO fits about 12 to 15, the 680-cycle settling run about 800 s of CPU, the preset runs about 8
minutes and the transistor run 1480 to 2145 s. The sign-off schedules its benches in the order of
the locked limits, so the loop bench starts after the dco, model, pn and bbpd runs, and CI would
have passed two hours. The settling run needs none of the transistor runs, so it now runs in a
process of its own beside them, and the model bench runs the DCO's phase noise (about 30 minutes)
beside its other fits in the same way. Each of the two benches then uses two cores for part of
its run. On the 1 kohm feed the model bench's whole fit at tt (ten DCO runs, the detector with
its noise run, and the latency), run side by side with `fit_blocks` outside the bench, took 4.2
minutes of wall time, against 8.3 minutes for the loop bench's eight DCO runs in sequence at
tt before the change, and the transistor run took 950 to 1350 s.

`make -j3 loop-share` (tt, one run a cycle count side by side, with the DCO fits and preset
runs but no settling run, schematic) gave on the 1 kohm tail feed:

| Transistor cycles | 4 | 10 | 20 |
|---|---|---|---|
| transistor run CPU (s) | 553 | 882 | 1448 |
| CPU a simulated ns (s) | 7.28 | 7.11 | 7.10 |
| whole run's ngspice and iverilog CPU (s) | 1234 | 1571 | 2127 |
| reversals, slope changes (ps) | 0 | 2: 7.58, 6.61 | 5: 7.58, 6.61, 7.36, 6.25, 7.35 |
| transistor_slope_ok | 0 | 1 | 1 |

The first reversal comes at cycle 3 and its slope change is read two cycles later, so four
cycles cannot judge the correction, and ten hold two reversals. The run costs about 55 s of CPU a
cycle after a start of about 330 s (operating point, restart and first edges), and the fits and
preset runs about 680 s, so at ten cycles the transistor run is 56 % of this run's CPU; the
loop bench adds the settling run, about 520 s, beside it. The bench stays at ten cycles; it took 32 to 45 minutes a corner against the 20 aimed at.

In CI (`.ci/run` on a clean clone of the tree with the shared files swapped in whole, empty
HOME, 8 cores) the whole run took 48 minutes: the dco, pn and model benches ended about 17
minutes in, the loop bench then took 24, 20 and 30 minutes at tt, ss and ff, and the three
faults 30 s.

The sign-off also runs its faults after every row, so the tail-bit fault, which ran the whole dco
bench (15 minutes or more on a loaded machine), now fails the project row startup_small_signal
of a `startup` bench that makes only the dco bench's AC run at the band bottom (23 s). On a
patched copy (`signoff sim signoff/pll.toml startup --corner tt,ss,ff`) the fault gave gm_rp 4.955,
3.621 and 6.591 and a core density near 0.025 mA/um, so the row misses at ss; the unpatched tree
gives 5.727 at ss.

## The limit cycle at ff outlasted ten cycles
In the CI run of commit 68cdfc2 lock_corners read 0 at ff, with the settling run locked. The
transistor run at ff, made again alone (`SIGNOFF_CORNER=ff python3 benches/loop.py
--transistor-only --cycles 10`, schematic), started 0.04 ps early, and the detector there flips at
+2.32 ps from REFB to DIV at its pins (the model bench's detector sweep). The first early run
therefore lasted four cycles and the 2 MHz gear's limit cycle was eight cycles long: time errors
-0.04, -4.11, -1.34, +2.54, +6.50, +10.42, +7.41, +3.13, -0.80 and -5.10 ps, reversals at cycles
4 and 8. A reversal's slope change is read from the two cycles after it, so the reversal at
cycle 8 needed a run of eleven cycles, and the run counted one (6.97 ps) where the check asks
for two. The run at tt had missed the same way in the CI run of commit 2d383bd (detector design
notes). The loop corrected each time; the window was too short for the cycle.

The run is now twelve cycles, enough for two reversals at any phase of a cycle of up to eight.
The same runs at 12 cycles (`--cycles 12`, the three corners side by side on 8 cores) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| slope changes at the reversals (ps), against 8 within 25 % | 6.96, 6.76, 7.34 | 6.59, 7.04 | 6.97, 6.97 |
| reversals at cycles | 3, 6, 9 | 3, 6 | 4, 8 |
| transistor run CPU (s) | 1285 | 1056 | 1565 |
| transistor_slope_ok | 1 | 1 | 1 |

Their first ten cycles are those of the ten-cycle runs. Two more cycles cost about 16 ns of
simulated time, some 150 to 210 s of CPU a corner.
