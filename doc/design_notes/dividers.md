# Divider design notes

## The CML latch would not regenerate
With 8 um pairs, 450 ohm loads and 0.5 um tails, the tail sat in triode at 0.14 to 0.18 V and the
hold pair's loop gain was near 1, so a kick decayed and the output stayed balanced. The data and
hold pairs are now 16 um at a lower current density with 600 ohm loads, and the tail is 0.3 um long
with a wider diode for less overdrive.

## An 80 mV clock offset did not stop free-running
At ff the divider oscillated at rest with about 18 mV of swing, because the on-side clock device runs
in triode and the off side still carries current. The offset is now about 160 mV (a resistor
imbalance in the clock bias divider), and the band ends still divide at 0.3 V peak at every corner.

## A keeper on the TSPC precharge node froze the counter
The keeper was cross-coupled with the flop's output and held the old state against each evaluation.
Weak staticizers (0.15 um by 1 um) now sit on the output nodes, and the clock rests low, so every node
is static at rest.

## The clock-to-state delay was 130 to 270 ps at tt
The internal clock had edges of about 150 ps, and the first flop's output was loaded by the DIVB
transmission gate. The clock driver and the second and third TSPC stages were enlarged, and DIV and
DIVB are taken from a buffered copy of that node.

## The counter stopped at ss, 4.6 GHz and 0.3 V
A single self-biased inverter has little gain at ss because its overdrive at the trip point is small,
and the skewed stage made it worse, so the clock reached only 0.37 V. A second inverter was added in
each path, DC coupled and biased through the shared trip point.

## Illegal Johnson states
An eight-stage Johnson counter has 240 illegal states in loops of 16 clocks whose output rises 3, 5
or 7 times. Stage 4 takes the majority of S3, S4 and not S7. A search of all 256 states showed that
the legal loop is unchanged and every illegal state joins it within 13 clocks. The bench's
transistor case from 01000000 is legal from clock 4 at every corner.

## State latches
The eight state bits are latched by sg13g2_dfrbp_1 flops in pll_state_latch, a subcircuit of the
PLL's analog level. Their clock is the logic clock REFL through sg13g2_buf_1 and sg13g2_buf_4,
which puts its edge about 170 ps after the detector's clock at tt (240 ps at ss, 124 ps at ff).
In lock DIV rises on the reference edge and S0 rises with it, 45 to 89 ps before DIV at the
pins depending on the corner. The next change, S1, comes one 2 GHz clock later. The latch edge
falls between the two, so Q holds the state that S0's rise has just entered (10000000), and the
logic reads it on the next rising edge of REFL, 8 ns later. The analog level keeps its ports, so
the logic sees no change.

Note that the latch clock hangs on REFL, so a change of the logic clock's load moves the latch
edge with it. A heavier load takes from the hold margin at ss (118 ps), a lighter one from the
setup margin at ff (96 ps).

## The state latches sampled inside their window
With the latches on REFL, S0 changed about 65 ps before the latch clock at tt in lock, inside the
flop's window of 115 to 32 ps. A sg13g2_dlygate4sd1_1 and a buffer (229 ps at tt) left 177 ps of
setup and 168 ps of hold margin at tt, but only 33 ps of hold margin at ss, because the gate
slows by 41 % there while the two state changes around the edge close to 400 ps apart. Two
buffers (170 ps at tt) put the edge near the middle of the state at ss and ff.

## Testbench
You run the bench as `signoff sim signoff/pll.toml div --corner CORNER`, or as
`python3 benches/div.py --workdir DIR` with SIGNOFF_CORNER set. The dividers take their tail
reference from bias_gen, enabled through sg13g2_tiehi, and every net between blocks carries the
wire load of the PLL level. The taps also drive clk_mux (SEL low, enabled), cml_div2's outputs
also drive clk_mux's 2 GHz inputs, DIV and DIVB drive the detector level, and each state bit
drives the input pair of its latch, or the latch itself in the lock run. Every run except the
DCO's and the illegal state's holds RESTART for the first 1.3 ns and then counts from state 0.
The bench instantiates cml_div2, tspc_div16, bias_gen, clk_mux, strongarm and the three DCO
cells, and stops at once when the leaf netlist lacks one of them.

| Run | Source | Check |
|---|---|---|
| DCO | the dco level at bias code 10, mid coarse code, half the fine bank, 4.5 ns | tap level and the smaller tap's peak, settled within 3 % over the last 2 ns |
| band ends | sines at 3.5 and 4.6 GHz at the DCO's level and peak, through 33 ohm of rppd, 18.5 clocks | every OUTP and counter clock period is two input periods, the counter holds 0 while restarted and then counts 16 states, two DIV rises 32 input periods apart |
| input floor | the same at a lower peak, 12.5 clocks, bisected four times between 0 and the DCO's peak | the same over 10 states and one DIV rise |
| lock | 4 GHz at the DCO's peak, 18.5 clocks, then again with the latches and the reference edge on the second DIV rise | division, power, DIVB skew, latch margins |
| rest | taps held at the DCO's tap level for 100 ns | no edge at OUTP or DIV |
| illegal state | 4 GHz, counter started in 01000000 | legal within 13 clocks, then a whole loop with one DIV rise for each entry into state 1 |

The tap amplitude comes from the DCO run in the same bench, so it follows the DCO cells, with
bias_gen's current and the real tap loads. The floor is the smallest peak at which both band
ends divide, read at the tap node, and `tap_floor_margin_mv` is the band runs' tap peak less the
floor. In the lock run the reference edge is placed from the first run's DIV edge and reference
delay, and the bench fails when it lands more than 3 ps from DIV at the detector's pins after two
tries. The latch margins use the kit's Liberty window for sg13g2_dfrbp_1 at the smallest slews
(115 to 32 ps before the clock at typical, 188 to 46 ps at slow, 73 to 22 ps at fast) for either
direction of D. The setup margin is from the last state change before the window and the hold
margin to the first change after it. The window opens about 0.3 ps earlier for each ps of D
transition time, which the figures do not include. A corner takes about 300 s of CPU on one
core.

## Results
Schematic, `signoff sim signoff/pll.toml div --corner CORNER -j 1`.

| Figure | tt | ss | ff |
|---|---|---|---|
| DCO tap level (V) | 0.654 | 0.559 | 0.728 |
| DCO tap peak a side (mV) | 395.8 | 369.3 | 415.7 |
| DCO frequency at mid code (GHz) | 3.949 | 3.816 | 4.095 |
| tap peak in the band runs (mV) | 392.9 | 366.5 | 412.7 |
| input floor at the tap (mV) | 98.0 | 114.5 | 77.2 |
| margin to the floor (mV) | 294.8 | 252.0 | 335.5 |
| band end that sets the floor (GHz) | 3.5 | 4.6 | 3.5 |
| cml_div2 power with its tail reference (mW) | 1.875 | 1.761 | 2.041 |
| tspc_div16 power (mW) | 0.955 | 0.809 | 1.152 |
| DIVB fall against DIV rise (ps) | 2.7 | 5.2 | 2.3 |
| latch clock after the detector's (ps) | 170.4 | 239.5 | 123.6 |
| latch setup margin (ps) | 117.9 | 140.0 | 95.9 |
| latch hold margin (ps) | 227.3 | 117.8 | 301.6 |
| latched state in lock | 10000000 | 10000000 | 10000000 |
| divide by 32 from 3.5 to 4.6 GHz, restart holds 0 | yes | yes | yes |
| edges at rest, OUTP and DIV | 0, 0 | 0, 0 | 0, 0 |
| illegal start 01000000 legal from clock | 4 | 4 | 4 |
| simulator CPU (s) | 301 | 303 | 273 |

Four bisection steps leave each floor up to a sixteenth of the DCO's peak (about 25 mV) above
the true one. At rest the CML outputs settle within 0.3 mV of each other and DIV stays
high.
