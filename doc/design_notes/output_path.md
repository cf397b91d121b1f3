# Output path design notes

The output path selects the DCO source taps (4 GHz) or the output of cml_div2 (2 GHz) in clk_mux,
gates the selected clock with an enable that clk_mux retimes on that clock, and converts it in
cml2cmos to a rail-to-rail clock on the 50 fF spine. Both cells are drawn in xschem
(`cells/clk_mux.sch`, `cells/cml2cmos.sch`) and take their tail references from bias_gen (I_MUX
and I_BUF, about 100 uA each at tt).

The output path meets every row at tt. At ff it misses the narrowest-pulse row, and at ss it gives
no 4 GHz output. Both stay open, and the attempts are recorded below.

## clk_mux
The taps and the divider output are AC coupled and biased at about 0.75 VDD. A CML selector
(300 uA) picks one of them by switching the tail mirror gates with SEL, and a gate stage (450 uA)
passes the selected clock to OUTP and OUTN while the retimed enable ENR is high, and holds OUTP low
while it is low. EN passes a master latch that is transparent while the selected clock is high and
a slave latch that is transparent while it is low, so ENR changes only while the clock is low. The
latches are clocked from an AC-coupled copy of the selector output. At tt the output starts 0.7
to 1.1 ns after EN rises and stops 0.3 to 0.8 ns after it falls.

## cml2cmos
A CML gain stage (300 uA) drives a pair with PMOS diode loads (400 uA). Each side current is
mirrored into two push-pull outputs: Q is pulled up by a copy of the D1 current and pulled down by
a copy of the D2 current, and QB the other way round. Their net current is the pair's difference,
so it has no common part that could move their level. Q and QB are held about the trip point of a
copy of the first inverters (VM) through 4.6 kohm, and clamped against each other by two diodes
each way, which keeps the level held while the clock stops near the level between edges. Q drives
a taper with a fan-out of about 2 a stage into the spine driver, and QB drives an equal dummy
load.

## Testbench
You run the bench as `signoff sim signoff/pll.toml out --corner CORNER`, or directly as
`python3 benches/out.py` with SIGNOFF_CORNER set (it then works in build/out/CORNER, or in
OUT_BENCH_DIR). One transient contains:

| Interval | Content |
|---|---|
| 0 to 8 ns | 4 GHz output enabled, steady figures from 4 to 8 ns |
| first write | disable, SEL to 2 GHz, enable, steady figures over the 4 ns that follow 2 ns after EN rises |
| 15 more writes | each disables, toggles SEL and enables again, 1.5 ns apart |

The n-th disable and the n-th enable in each mode are delayed by n/8 of the clock they meet, a
4 GHz period in 4 GHz mode and a 2 GHz period in 2 GHz mode, so each of the four edge kinds meets
eight phases. EN and SEL come from sg13g2_dfrbp_1 flops clocked through sg13g2_buf_4. The taps are
sines through rppd at the DC level and peak amplitude of the DCO's source taps, taken from a 25 ns
transient of the dco level at the default bias code and mid band (0.61 V and 0.38 V at tt, 0.52 V
and 0.32 V at ss, 0.69 V and 0.40 V at ff). cml_div2 is driven by the same taps and loaded by
tspc_div16. bias_gen is enabled through sg13g2_tiehi, as in pll_analog.

The bench fails when OUT rises or stands above VDD/2 later than 1.2 ns after EN falls, and when it
gives fewer than two rising edges between EN rising and 1.2 ns after EN falls. The narrowest pulse
is taken over every high and low pulse from 4 ns on. A run takes 280 to 330 s of CPU time on one
core at each corner.

## Results
The figures are from the schematic, `signoff sim signoff/pll.toml out --corner CORNER`, with the
spine as a cap_cmim of 5.77 um square. At ss OUT has no edge in the 4 GHz window, so the bench
leaves the 4 GHz figures unprinted and their rows fail as not measured.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| out_f_ghz_4g | 4.001 | none | 4.000 | 3.996 to 4.004 |
| out_duty_pct_4g | 50.19 | none | 47.46 | 45 to 55 |
| out_swing_pct_4g | 108.3 | none | 108.2 | at least 90 |
| out_f_ghz_2g | 2.000 | 2.001 | 2.000 | 1.998 to 2.002 |
| out_duty_pct_2g | 50.34 | 50.87 | 49.27 | 45 to 55 |
| out_swing_pct_2g | 108.5 | 108.1 | 108.3 | at least 90 |
| narrowest_pulse_ps | 100.1 | 61.8 | 69.9 | at least 100 |

The swing exceeds 100 % because the spine overshoots the rails by Miller coupling through the
driver.

## Power
Power is drawn from each cell's own supply over whole cycles of the steady windows. The 100 uA
references are drawn by bias_gen and are not included.

| Cell | Budget at tt (mW) | tt, 4 GHz | tt, 2 GHz | ss, 2 GHz | ff, 4 GHz |
|---|---|---|---|---|---|
| clk_mux | 1.2 | 1.26 | 1.25 | 1.17 | 1.38 |
| cml2cmos with 50 fF | 2.5 | 2.73 | 2.13 | 1.91 | 3.18 |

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
100 uA with 4.5 kohm loads and the slave at 300 uA with 2 kohm loads. This gives 100.1 ps at tt and
about 70 ps at ff. The remaining short pulses at ff are the first pulses after an enable in 4 GHz mode,
where ENR still moves while the clock is high. The latch clocks swing only about 0.15 V a side,
which is the likely cause. This is open.

## No 4 GHz output at ss
At 1.14 V and 125 C a CMOS inverter chain with a fan-out of 2 passes a 4 GHz square wave at full
swing, but it does not pass a sine of 0.45 V peak at the trip point. Each stage's large-signal
response shifts the DC level of a sine, and the next stage amplifies the shift until a node stops
switching. These attempts were made, each at the bench's ss corner:

| Attempt | Converter | Result at ss, 4 GHz |
|---|---|---|
| first cut | amplifier into an inverter chain | no output, OUT at VDD |
| second cut | diode-loaded pair, push-pull mirrors and cross-coupled keepers (64 % duty at tt) | no output |
| this cut | gain stage, folded push-pull outputs about VM, clamps, fan-out 2 taper | no output; 2 GHz figures met |

Variants of this cut that were simulated, and why each was dropped:

| Variant | Result |
|---|---|
| feedback resistors across the first inverters (DC restoration) | outputs centred, but the gain at 4 GHz fell to about 1 a stage |
| cross-coupled inverter pairs after Q and QB | latched at ss and held their state |
| a weak latch on Q and QB | no effect, the push-pull current dominates |
| PMOS switches into a cross-coupled latch | the PMOS threshold against the CML levels moves the wrong way with the corners |
| NMOS-mirror fold with follower level shift | the follower's pole near 4 GHz left 0.25 V at Q |

The best figure at ss is the 2 GHz output, which meets its duty, swing and frequency rows. A 4 GHz
output at ss needs a node that swings rail to rail as a square wave before the first inverter, for
example a regenerative stage with more current than these cuts spend. This is open.

## The CMOS retiming flop was too slow
A clock converter and a TSPC flop came to about 150 ps against a 125 ps window at 4 GHz. The enable
is retimed by CML latches instead.

## The enable latches' clock pairs sat in triode
The clock's high level equalled the data level at 1.2 V, so the clock could not steer the tail, and
an enable change near a clock edge cut a pulse. The latch clocks now come from a level-shifted copy
of the selector output (AC coupled, biased at about 0.75 VDD).

## AC coupling inside cml2cmos
A self-biased inverter drifts to mid-rail while the output is disabled, so the first pulses after an
enable were runts. The buffer is DC coupled.

## 2 GHz feedthrough in 4 GHz mode
The unused input pair fed through its gate-drain capacitance, and periods alternated between 245 and
255 ps. Cross-coupled dummy pairs cancel it.
