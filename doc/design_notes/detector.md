# Detector and bias design notes

## The latch sampled late
The StrongARM decided about 58 ps after the CLK crossing at tt, which is a 58 ps static error.
DIV and DIVB now pass through two inverters inside the cell, sized to put the flip point near
zero skew at the pins. The 20-sample mismatch run gave a worst case of 4.40 ps at tt with DIV
from ideal-edged kit inverters, and was later re-centred for the divider's own edges (below).

## The latch stopped half decided
The inputs keep moving after the decision, which starved the winning side, so OA and OB stopped
at about 0.52 V and 0.9 V and the SR latch kept its previous state. A weak cross-coupled pair to
the tail lets the latch finish.

## The previous decision leaked into the next
The SR latch loaded OA and OB directly. Inverters now buffer them.

## The bench read the decision too early
At ss the bench read OUTP 0.6 ns after the edge, so slow decisions near the flip point looked like
2.9 ps of hysteresis. The bench reads the retiming flop after the falling edge instead.

## ngspice control language
Vectors are dropped at every `tran`, `!=` is always false inside `if`, and `>` inside `let` is an
output redirect. The search keeps its state in variables and uses `ne` and `gt`.

## Load on the detector's clock
The static error moves by about 0.18 ps per fF on CLK, so the reference buffer that feeds the
detector and the retiming flop drives nothing else. A second kit buffer clocks the state latches
and the logic.

## The flip point moved with the divider's own edges
Driven by tspc_div16's output stage through 8 fF routes, in place of ideal-edged kit inverters
into 22 fF, the flip point moved from +1.8 ps to -4.2 ps at tt without mismatch, and the
20-sample run gave a worst case of 8.73 ps against the specification's 8 ps. The divider's
faster edges and its DIV to DIVB skew of about 3 ps shortened the compensating delay that the
input inverters are sized for. The second input inverters went from 0.8/1.2 um to 0.6/0.9 um.
Larger ones move the flip point the wrong way (-7.4 ps at 1.0/1.5 um), because they load the
first inverters more than they speed up GP and GN. The nominal flip point was then +0.1 ps after
a late decision and +0.6 ps after an early one (before the entry below).

## A short reset moved the flip point
With 1 ns of reset between the previous decision and the tested edge the flip point sat about
1 ps further from zero than with the loop's 4 ns, and with 150 ps of reset the previous decision
was sometimes lost. The tail and latch nodes recover slowly while CLK is low. Each tested edge in
the bench follows 3 ns of reset, which lands within 0.3 ps of the 4 ns result.

## The mismatch run failed at ss
The 20-sample run had only been made at tt. At ss (1.14 V, 125 C, wcs passives) the bench
failed in every sample: DIV's second rise came at 8.99 ns and the bench read EARLY past the end
of its 9.9 ns run. With the run lengthened, the worst of 20 samples was 14.1 ps against the
specification's 8 ps, and the two orders of one sample differed by up to 11.8 ps. Two causes were
found, one in the bench and one in the circuit.

The bench held the tested reference edges high for 0.7 ns and the setting edges for 0.5 ns. At
ss the StrongARM and its SR latch take about 0.45 ns to a full-swing decision, so PDP reached
the retiming flop too late for its setup, a setting edge often left the previous decision
unchanged (EARLY did not hold it in 13 of 20 samples) and a slow decision near the flip point
counted as the other sign. The loop's reference is high for 4 ns. The tested edges now stay high
1.5 ns and the setting edges 1 ns, and each run ends 0.35 ns after the second read; with the
same circuit the worst of the ss run fell to 5.97 ps and the two orders agreed within 0.63 ps.

The spread was then split by runs at ss in which the kit's mismatch was switched off (mm_ok=0)
on all but one group of devices, with the same seeds, so each group's share is the sample by
sample difference from a run with all of the StrongARM switched off. The flip point was then
referred to DIV's mid-swing crossing.

| Devices with mismatch | sigma of the flip point at ss (ps) |
|---|---|
| outside the StrongARM (tspc_div16's output stage, kit cells) | 3.2 |
| XM16, XM17, the weak pair from OA and OB to the tail | 2.8 |
| XM1 to XM8, the input inverters | 1.0 |
| XM9 to XM11, tail and input pair | 0.6 |
| XM12, XM13 and XM14, XM15, the latch pairs | 0.5 each |
| XM18 to XM21, precharge | 0.2 |

The first share is the divider's DIV to DIVB skew (sigma 3.0 ps at ss), which moved the flip
point against DIV almost one for one (correlation -0.99), because the detector's decision
follows GN's fall more than GP's rise. Referred to the crossing of DIV and DIVB, the zero of
the detector's differential input, the divider's share is 1.7 ps. The bench now refers the flip
point there.

The weak pair was 0.3/0.13 um, whose threshold mismatch is about 20 mV a device, and it pulls OA
and OB toward the tail from the start of each decision, past the input pair's gain. Larger pairs
of the same W/L moved the nominal flip point at ss by +8.1 ps (0.9/0.39 um), +5.7 ps (0.6/0.26
um) and +3.1 ps (0.45/0.2 um), and each made some setting decisions wrong at one corner or more,
because their stronger common-mode pull races the input pair. A weaker, longer pair (0.3/0.26
um, half the current and twice the area) kept every decision and cut the ss sigma to 2.0 ps, but
put the mean at -3.6 ps (worst 7.3 ps). A 0.3/0.39 um pair moved the nominal flip point about
0.6 ps further negative than 0.3/0.26 um and was not taken further. Smaller second input
inverters delay GP and GN a little more and move the flip point positive. At 0.5/0.75 um (from
0.6/0.9 um) the means were +1.4, +0.3 and +2.3 ps at tt, ss and ff (worst 5.30, 4.86 and 4.93
ps), but the loop bench's transistor run at tt, started on the DIV edge, then met its second
reversal at cycle 8, one cycle too late for its ten-cycle window, and lock_typical read 0 (CI
run of commit 2d383bd; ss and ff locked). At 0.55/0.825 um the flip point sits between the two
(results below).

## The mismatch tail at ss passes 8 ps
With the 0.3/0.26 um cross-coupled weak pair and 0.55/0.825 um second inverters, as built, the
20-sample runs hold at each corner (worst 3.44, 5.46 and 3.73 ps at tt, ss and ff), but 100
samples at ss (`make bbpd-tail`, seeds 1 to 100) give a worst of 8.45 ps at sample 26 against
8 ps, with 7.33 ps and 6.75 ps next. Over the 200 searches the flip point sits at -0.90 ps mean
and 2.80 ps sigma, where samples 1 to 20 gave 2.01 ps, so the sizes were chosen on a draw that
missed the tail. Scaling the pair's 2.8 ps share at ss (table above) by the square root of its
doubled area gives about 2.0 ps, and the shares then add in quadrature to about 3.0 ps, so the
weak pair is still the largest share. The row stays open (`signoff/pending`).

The cause is the pair's gate drive: cross-coupled from OA and OB, both devices conduct from the
start of each decision, while OA and OB are still high together, and their threshold mismatch
enters as a differential current beside the input pair's. The second recorded attempt (the first
was the longer pair and smaller second inverters above) took each device's gate from its own
side's output inverter, XM16 from AB and XM17 from BB, so that it turns on only as its side falls.

- With no size changed, 100 samples at ss gave 5.26 ps, but the model bench's detector sweep at
  ss failed: the winning side stalled near 0.4 V, under the 0.3/0.3 um inverters' 0.55 V trip,
  and a decision 30 ps from the flip took 751 ps to 90 % of the swing.
- With the inverters' PMOS at 0.9 um (trip 0.61 V at ss) and the pair at 0.3/0.13 um, that
  decision took 491 ps (482 ps cross-coupled), and the runs outside CI gave 5.05 ps worst of 100
  at ss (mean +0.30, sigma 1.92 ps), 3.91 ps of 20 at tt and 2.15 ps of 20 at ff, every decision
  within 2 mV of the rails 1.2 ns after its edge. The loop bench locked at tt, ss and ff.
- But in CI (commit 53e6600, 108 minutes, SIGNOFF FAIL) the model bench's bandwidth fell to 0.33 to
  0.76 MHz over the three corners, below its 1 MHz, and peaking reached 2.89 dB at ss, because its
  detector noise fit, a .noise run at the balanced DC point with CLK high, gave 1220 fs at tt and
  3781 fs at ss. The gated devices and their inverters may form a second high-gain loop at that
  point; that, and whether the circuit is that noisy in a decision or only the fit's DC point is,
  was not run. The change was taken back, and the next attempt needs a detector noise measurement in
  the time domain or a gate drive that leaves the balanced point as it was.

## Testbench
The detector level (reference buffers, StrongARM, retiming flop) is driven by tspc_div16 itself.
Its clock input stands for cml_div2's outputs: a 2 GHz sine of 0.2 V a side at VDD - 0.2 V
through 650 ohm of rppd and 8 fF. The counter is held by RESTART and released for one count
at a time, so DIV rises at a known clock, and the clock runs only around those counts because
DIV is static in between. The reference reaches the detector through 650 ohm of rppd and the
level's sg13g2_buf_4.

One transient holds both orders of the previous decision:

| Reference edge | DIV | Purpose |
|---|---|---|
| 0.2 ns, 1 ns high | low | previous decision late |
| on the first DIV rise (about 4.9 ns), 1.5 ns high | rises | tested edge after a late decision |
| 0.5 ns after that edge falls, 1 ns high | high | previous decision early |
| on the second DIV rise (about 11.9 ns), 1.5 ns high | rises | tested edge after an early decision |

Each tested edge follows more than 3.5 ns of reset. A first run measures the DIV rises and the
reference delay, so the tested edges start on DIV at the pins. Both searches then bisect
together over ±16 ps in seven runs, reading EARLY 0.35 ns after each falling reference edge as
the logic reads it. Each flip point is referred to the crossing of DIV and DIVB, the zero of the
detector's differential input, and to the CLK crossing, both at the StrongARM's pins. The bench
fails when a flip point lies at an end of the bracket or when EARLY does not hold the previous
decision until the falling edge. You run it as
`signoff sim signoff/pll.toml bbpd --corner ss --samples 20`. A sample takes about 50 s of CPU
at ss. signoff runs the 20 samples at tt for the specification's row and at ss and ff for the
project's row `static_phase_error_extremes`, because the specification's row names no corner.
`make bbpd-tail` runs 100 samples at ss, where the flip point spreads most, and fails when one
misses; at about 1.4 hours of CPU it stays out of CI, whose run time is already past its aim.

## Results
Schematic, `signoff sim signoff/pll.toml bbpd --corner C --samples 20` at each corner, with the
0.3/0.26 um weak pair and 0.55/0.825 um second inverters, flip points against the DIV-DIVB
crossing (runs outside CI):

| Figure | tt | ss | ff |
|---|---|---|---|
| static_error_ps, worst of 20 samples | 3.44 (sample 16) | 5.46 (sample 16) | 3.73 (sample 17) |
| flip point over 40 searches, mean (ps) | -0.30 | -1.77 | +1.00 |
| flip point over 40 searches, sigma (ps) | 1.60 | 2.01 | 1.24 |
| largest difference between the two orders in one sample (ps) | 0.62 | 0.70 | 0.31 |
| retimed | 1 in every sample | 1 in every sample | 1 in every sample |
