# Output path design notes

The output path selects the DCO source taps (4 GHz) or the output of cml_div2 (2 GHz) in clk_mux,
gates the selected clock with an enable that clk_mux retimes on that clock, and converts it in
cml2cmos to a rail-to-rail clock on the 50 fF spine. A gate at the end of cml2cmos holds the spine
low while the output is disabled and opens several cycles after the retimed enable rises. Both
cells are drawn in xschem (`cells/clk_mux.sch`, `cells/cml2cmos.sch`) and take their tail
references from bias_gen (I_MUX and I_BUF, about 100 uA each at tt and 119 uA at ss).

The output path meets every row at tt and ff. At ss (1.14 V, 125 C) it meets the 2 GHz rows but
still gives no usable 4 GHz output, and that case stays open with the attempts recorded below.

## clk_mux
The taps and the divider output are AC coupled and biased at about 0.75 VDD. A CML selector
(300 uA) picks one of them by switching the tail mirror gates with SEL, and a gate stage (450 uA)
passes the selected clock to OUTP and OUTN while the retimed enable ENR is high, and holds OUTP low
while it is low. EN passes a master latch that is transparent while the selected clock is high and
a slave latch that is transparent while it is low, so ENR changes only while the clock is low. The
latches are clocked from an AC-coupled copy of the selector output. At tt the output starts 0.7
to 1.1 ns after EN rises and stops 0.3 to 0.8 ns after it falls.

A comparator of ENR against ENRB (10 uA, mirror load) and two inverters give ENO, the same retimed
enable at CMOS levels. ENO drives the output gate of cml2cmos, so that gate closes on the edge
that stops the mux's clock. An enable taken from the logic and retimed again inside cml2cmos
would close the gate at its own time, and the converted clock it would retime on is exactly the
one that drifts once the mux has stopped.

| Port | Direction | Function |
|---|---|---|
| AP, AN | in | 4 GHz source taps |
| BP, BN | in | 2 GHz from cml_div2 |
| SEL | in | high selects 2 GHz |
| EN | in | output enable from the logic |
| OUTP, OUTN | out | selected clock, OUTP held low while disabled |
| ENO | out | retimed enable at CMOS levels |
| IBIAS | in | 100 uA reference |

## cml2cmos
A pair with a PMOS mirror load (400 uA) turns the mux's 0.25 V a side into one node, GP, that
swings about 0.65 V at ss. GP is AC coupled (100 fF) into a first inverter (NMOS 2 um, PMOS 5 um)
that biases itself at its trip point through 20 kohm of rppd. Inverters of 3 and 6 um NMOS follow,
then a NAND with GATE and the spine driver (12 um NMOS, 30 um PMOS). Every PMOS is 2.5 times its
NMOS. X3, the NAND's clock input, also clocks the gate logic.

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | clock from clk_mux |
| IBIAS | in | 100 uA reference |
| EN | in | ENO from clk_mux |
| OUT | out | spine |

### Output gate
GATE comes from a flop on the rising edge of X3 followed by a latch transparent while X3 is high
and one transparent while X3 is low, so GATE changes only early in a low phase of X3. The NAND
therefore never cuts a pulse. The sequence is:

| Event | Result |
|---|---|
| ENO falls (the mux has just stopped its clock with OUTP low) | the flop and the first latch are cleared, X3 stays low, so GATE falls at once |
| GATE low with ENO low | HOLD: the input tail moves to a replica pair, GP is tied to the mirror diode, the first inverter is shorted |
| ENO rises | HOLD ends, the clock resumes, RD charges CD (node DT) |
| DT passes the Schmitt trigger | the flop takes it on the next rise of X3, GATE rises early in a later low phase |

The hold keeps the coupled input at its running level while the clock is stopped. Without it the
coupled input drifts to its trip point while GP sits at a rail, and starts half a swing off when the
clock resumes. From that offset a chain driven by an ideal sine needed 22 cycles at ss, 12 at tt
and 6 at ff before its output toggled, and a few more before the pulses reached 100 ps, far more
than the 8 cycles planned. With the hold the input resumes within some tens of millivolts, and the
gate opens after the delays below. The opening delay is an RC of rppd and cap_cmim with a Schmitt
trigger, so it is about the same time in both modes and fewer cycles at 2 GHz.

## Testbench
You run the bench as `signoff sim signoff/pll.toml out --corner CORNER`, or directly as
`python3 benches/out.py` with SIGNOFF_CORNER set (it then works in build/out/CORNER, or in
OUT_BENCH_DIR). The circuit is the deck `benches/out.sp`. The script writes two files that the
deck includes into the run folder, `out_models.spice` (the corner's model header, the leaf cells
from $SIGNOFF_HEADER and $SIGNOFF_NETLIST or the built netlists, and the kit's standard cells) and
`out_stimulus.spice` (tap levels, step, run length, logic clock and flop data). It then runs the
deck and measures `out.dat`.

One transient of 142 ns contains:

| Interval | Content |
|---|---|
| 0 to 3 ns | power-on reset of the flops, output disabled |
| 3 ns | enabled in 4 GHz mode, steady figures from 9 to 13.5 ns |
| first write | disable, SEL to 2 GHz, enable, steady figures from 6 ns after EN rises to the next write |
| 15 more writes | each disables, toggles SEL and enables again, 3 ns disabled and 4.5 ns enabled |

The logic period is 1.5 ns. The n-th disable and the n-th enable in each mode are delayed by n/8 of
the clock they meet, a 4 GHz period in 4 GHz mode and a 2 GHz period in 2 GHz mode, so each of the
four edge kinds meets eight phases. EN and SEL come from sg13g2_dfrbp_1 flops clocked through
sg13g2_buf_4. The taps are sines through rppd at the DC level and peak amplitude of the DCO's source
taps, taken from a 25 ns transient of the dco level at the default bias code and mid band (0.61 V
and 0.38 V at tt, 0.52 V and 0.32 V at ss, 0.69 V and 0.40 V at ff). cml_div2 is driven by the same
taps and loaded by tspc_div16. bias_gen is enabled through sg13g2_tiehi, as in pll_analog. The
step is 5 ps, 50 steps a 4 GHz cycle.

The bench fails when OUT rises or stands above VDD/2 later than 1.2 ns after EN falls, and when it
gives fewer than two rising edges between EN rising and 1.2 ns after EN falls. The narrowest pulse
is taken over every high and low pulse of the run. The gate's opening delay is measured from each
rise of ENO to the next rise of GATE and printed in cycles of the clock of that mode
(gate_cycles_min_4g and so on). A gate that does not open before ENO falls again fails the bench.

## Results
The figures are from the schematic, each made by
`signoff sim signoff/pll.toml out --corner CORNER --out /tmp/out/CORNER`, with the spine as a
cap_cmim of 5.77 um square. At ss the 4 GHz output is irregular, one 4 GHz enable window gives a
single edge and the gate does not open after another, so the bench leaves the 4 GHz figures, the
narrowest pulse and the gate figures unprinted there, and their rows fail as not measured.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| out_f_ghz_4g | 4.000 | none | 4.000 | 3.996 to 4.004 |
| out_duty_pct_4g | 52.29 | none | 51.95 | 45 to 55 |
| out_swing_pct_4g | 109.4 | none | 109.3 | at least 90 |
| out_f_ghz_2g | 2.000 | 2.001 | 2.000 | 1.998 to 2.002 |
| out_duty_pct_2g | 52.61 | 53.31 | 52.00 | 45 to 55 |
| out_swing_pct_2g | 109.7 | 109.2 | 108.9 | at least 90 |
| narrowest_pulse_ps | 113.3 | none | 115.7 | at least 100 |
| gate_cycles_min_4g, max_4g | 10.32, 10.44 | none | 7.65, 7.77 | |
| gate_cycles_min_2g, max_2g | 5.67, 5.77 | none | 3.37, 3.88 | |
| simulator CPU (s) | 379 | 369 | 401 | about 900 |

The swing exceeds 100 % because the spine overshoots the rails by Miller coupling through the
driver. The narrowest pulse at tt and ff is the first pulse after an opening of the gate.

## Power
Power is drawn from each cell's own supply over whole cycles of the steady windows, in the same
runs. The 100 uA references are drawn by bias_gen and are not included.

| Cell | Budget at tt (mW) | tt, 4 GHz | tt, 2 GHz | ss, 2 GHz | ff, 4 GHz |
|---|---|---|---|---|---|
| clk_mux | 1.2 | 1.28 | 1.26 | 1.19 | 1.40 |
| cml2cmos with 50 fF | 2.5 | 2.28 | 1.43 | 1.28 | 2.65 |

## The plan's inverter chain has no gain at ss
The chain of the plan (NMOS 2, 6 and 18 um, PMOS 2.5 times, fan-out 3) was driven through 60 fF
by an ideal 4 GHz sine. At ss the spine reached only 0.28 to 0.93 V with 0.5 V peak to peak at the
first inverter, and 0.18 to 1.12 V with 0.65 V. An AC analysis at ss gives a small-signal gain at
4 GHz of 0.73 for an inverter at fan-out 3 and 1.5 at fan-out 1. The chain now starts at fan-out
1.5 and 2.

## A resistor-loaded CML stage could not deliver 0.5 V a side at ss
Fed from the mux output (common mode about 0.91 V at ss), the pair's drains could not go below
about 0.5 V without the pair leaving saturation, and GP reached 0.47 V a side at best, with 600 uA
and 1.15 kohm. AC coupling the pair's gates to a lower bias starved the tail mirror, whose drain
then sat near 0.1 V. A second CML stage in front gave the same 0.47 V. The mirror-loaded pair
swings its single output 0.65 V with 400 uA.

## Duty error grows along DC-coupled stages that do not reach the rails
With the first inverter's input settling by a few millivolts, the spine's high time still moved
by 30 ps over 20 cycles at ss, because the second and third inverters did not reach the rails and
each widened the error. AC coupling the third inverter as well made it worse at tt (57.8 % duty),
because its own coupled input then needed to recover after every enable. The chain keeps one
coupled stage, with the hold described above. Coupling the second and third inverters too, each
shorted in hold, is recorded under the 4 GHz output at ss below.

## The replica pair shorted GP to D1
With its gates on VDD and its tail off, the replica pair's common source floated up, and the two
devices conducted backwards between GP and D1 whenever GP fell below it, which cut GP's swing from
0.68 to 0.53 V. The replica gates are on HOLD.

## GP settled slowly in hold
With only the replica pair steering the mirror, GP is a high-impedance node and took about 3 ns to
reach its quiescent level, so the coupled input was 30 to 130 mV off when the clock resumed. GP
is now tied to the mirror diode in hold, and the first inverter is shorted.

## A skewed inverter could not make ENO at ff
An inverter with a strong PMOS and a long NMOS on ENRB stayed low at ff, where ENRB's low level is
0.76 V. ENO now comes from a comparator of ENR and ENRB.

## The gate opened late in the low phase
The first version passed Q1 through a single latch transparent while X3 is low, with a small
driver for GATE. The flop's Q1 arrived up to 200 ps after the rise of X3 at tt, the latch passed it
late in the low phase, and GATE took 220 ps to rise, so the first pulse after every opening was
60 to 97 ps wide. GATE now passes a latch transparent while X3 is high first, and its driver is
4 um and 10 um.

## The first gate latch could not settle at ss
At ss X2 does not reach the rails, so the pass gate of the latch transparent while X3 is high
was weak, and its keeper held LM near 0.5 V. GATE then never opened, even with a clock from an
ideal source. The pass gate is 2 um and the keeper 3 um long.

## An inverter has almost no gain at its trip point at 4 GHz
At 1.2 V the trip point of an sg13_lv inverter sits near 0.6 V, where a 0.5 um NMOS carries only
9 uA. An AC analysis of such an inverter into its next stage gives a gain of 1.1 at 4 GHz. A CML
swing of 0.15 V a side, shifted to the trip point by a compensated divider and a common-mode loop,
therefore came out of the first inverter at 0.25 V, and its DC level, amplified about ten times
more than the clock, decided the duty cycle. The converter now folds the pair current into Q and QB,
which swing 0.3 to 0.4 V about the trip point, so the first inverter switches with a large signal.

## Small input offsets moved the converter's duty cycle
The enable switch XMO4 in clk_mux leaked into OUTP while the output was enabled, because ENRB's low
level (0.53 V) stood 0.4 V above ST at 125 C. This put 7 to 11 mV of offset on the mux output, and
the high DC gain at Q turned it into a DC shift of several tens of millivolts there. XMO3 and XMO4
were widened from 3 um to 8 um, which raises ST, and the mux's differential duty cycle at ss went
from 49.4 % to 49.7 %.

## The retimed enable cut pulses short
With the bias from bias_gen the master latch (50 uA) and the slave latch (150 uA) could not settle
within a 4 GHz half period, so ENR was still moving while the clock was high and the gate stage
passed partial pulses. At tt the narrowest pulse was 66 ps and at ff 20 ps. The master now runs at
100 uA with 4.5 kohm loads and the slave at 300 uA with 2 kohm loads. This gave 100.1 ps at tt and
about 70 ps at ff. The remaining short pulses were the first pulses after an enable in 4 GHz mode,
where ENR still moves while the clock is high, likely because the latch clocks swing only about
0.15 V a side. The output gate of cml2cmos now opens several cycles after ENO rises, so these
pulses no longer reach the spine.

## The CMOS retiming flop was too slow
A clock converter and a TSPC flop came to about 150 ps against a 125 ps window at 4 GHz. The enable
is retimed by CML latches instead.

## The enable latches' clock pairs sat in triode
The clock's high level equalled the data level at 1.2 V, so the clock could not steer the tail, and
an enable change near a clock edge cut a pulse. The latch clocks now come from a level-shifted copy
of the selector output (AC coupled, biased at about 0.75 VDD).

## AC coupling inside cml2cmos
An earlier self-biased inverter drifted to mid-rail while the output was disabled, so the first
pulses after an enable were runts, and that cut was DC coupled. The present cut is AC coupled and
holds the coupled input at its running level while disabled, and the output gate hides the first
cycles after an enable.

## 2 GHz feedthrough in 4 GHz mode
The unused input pair fed through its gate-drain capacitance, and periods alternated between 245 and
255 ps. Cross-coupled dummy pairs cancel it.
## No 4 GHz output at ss
At 1.14 V and 125 C the first inverters do not switch a 4 GHz clock of the swing that the input
stage delivers. In the bench GP swings about 0.65 V, the first inverter's output 0.3 to 0.9 V,
and the second inverter's output no longer reaches the rails, so X3 toggles irregularly, and the
output gate opens late or not at all. These attempts were made, each at the bench's ss corner:

| Attempt | Converter | Result at ss, 4 GHz |
|---|---|---|
| first cut | amplifier into an inverter chain | no output, OUT at VDD |
| second cut | diode-loaded pair, push-pull mirrors and cross-coupled keepers (64 % duty at tt) | no output |
| third cut | gain stage, folded push-pull outputs about VM, clamps, fan-out 2 taper | no output, 2 GHz met |
| the plan's chain | CML stage, AC-coupled inverters of 2, 6 and 18 um | 55 % duty, 0.28 to 0.93 V swing with an ideal input, no output from the mux |
| this cut | mirror-loaded pair, one coupled inverter, fan-out 1.5 and 2, hold | no output, 2 GHz met |

Variants of this cut that were simulated, and why each was dropped:

| Variant | Result at ss |
|---|---|
| tail of 500 uA and a 12 um pair | GP 0.66 V, spine at 0.23 to 1.19 V with 47 to 67 ps low pulses |
| a CML stage ahead of the pair | GP smaller, its output common mode settled over nanoseconds after the hold |
| third inverter AC coupled as well | no output, and 57.8 % duty at tt |
| a selector of 500 uA into 0.8 kohm and a gate stage of 700 uA into 0.7 kohm in clk_mux (0.35 mW more) | mux output 0.27 V a side instead of 0.23, spine running at 41 % duty and not yet periodic after 9 ns |
| first inverter with separately biased NMOS and PMOS gates (class A), ideal 0.66 V source through 2 kohm | first inverter's output 0.51 V, no better than the self-biased inverter |
| second and third inverters AC coupled as well (75 and 100 fF, 20 kohm), shorted in hold | from an ideal 0.66 V source through 2 kohm the spine ran at ss with 52.8 % duty, and 1 uA into the first coupled input no longer moved it. In the bench the 4 GHz output at ss stayed irregular and one enable window gave no edge, the first pulse after each opening in 4 GHz mode was 6 to 89 ps wide at tt and 91 ps at ff |
| the same with a 30 kohm RD, enable windows of 7.5 ns and steady windows from 8 ns after an enable | met at tt (112.5 ps), 85.6 ps at ff; at ss the gate opened 5.2 to 7.6 ns after a 4 GHz enable (20.6 to 30.4 cycles), one window gave no edge, and the 4 GHz steady window was irregular; 600 to 640 s of CPU a corner |
| the same with 10 kohm in the second and third stages and a 30 kohm RD | those stages drifted to mid-rail before GATE closed, so OUT was not held low after a disable at every corner |
| this chain, and one with an extra inverter at fan-out 1, from an ideal 0.66 V source through 2 kohm | no output from this chain; the longer one ran at 65 % duty, and 1 uA into its coupled input (3 mV) stopped it, so at ss the chain works as a linear amplifier, not as a switch |

The best figures at ss are those of the 2 GHz output, which meets its rows. At ss an inverter's
gain at 4 GHz is about 1.5 at fan-out 1 and below 1 at fan-out 2, while its DC gain is about 8, so
a chain that must both amplify a 0.65 V clock and hold its own DC levels needs AC coupling at every
stage that does not reach the rails, and those stages must then recover after each enable within
the gate's delay. A 4 GHz output at ss needs more swing at the first inverter than 0.65 V, for
example from a faster mux output stage, together with such a chain. This is open.
