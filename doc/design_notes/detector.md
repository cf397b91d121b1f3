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
first inverters more than they speed up GP and GN. The nominal flip point is now +0.1 ps after
a late decision and +0.6 ps after an early one.

## A short reset moved the flip point
With 1 ns of reset between the previous decision and the tested edge the flip point sat about
1 ps further from zero than with the loop's 4 ns, and with 150 ps of reset the previous decision
was sometimes lost. The tail and latch nodes recover slowly while CLK is low. Each tested edge in
the bench follows 3 ns of reset, which lands within 0.3 ps of the 4 ns result.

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
| 0.2 ns, 500 ps high | low | previous decision late |
| on the first DIV rise (3.8 ns), 700 ps high | rises | tested edge after a late decision |
| 1.2 ns later, 500 ps high | high | previous decision early |
| on the second DIV rise (8.8 ns), 700 ps high | rises | tested edge after an early decision |

A first run measures the DIV rises and the reference delay, so the tested edges start on DIV
at the pins. Both searches then bisect together over ±16 ps in seven runs, reading EARLY after
each falling reference edge as the logic reads it. Each flip point is referred to the DIV and
CLK crossings at the StrongARM's pins, and the bench fails when one lies at an end of the bracket
or when EARLY does not hold the previous decision until the falling edge. You run it as
`signoff sim signoff/pll.toml bbpd --corner tt --samples 20`. A sample takes about 70 s of CPU.

## Results
Schematic, `signoff sim signoff/pll.toml bbpd --corner tt --samples 20 -j 1`, after the
inverter change above:

| Figure | Value |
|---|---|
| static_error_ps, worst of 20 samples (sample 16) | 4.75 |
| flip point over 40 searches, mean and sigma | -0.60 ps, 2.2 ps |
| largest difference between the two orders in one sample | 0.50 ps |
| retimed | 1 in every sample |
