# DCO design notes

The DCO is a differential Colpitts oscillator around a 4.0 nH centre-tapped coil. The core
pair's gates sit on the tank, with the coil's centre tap at VDD, and each source drives the
opposite half of a tail DAC. The coarse bank sits across the gates, and the fine bank and the
next stages (cml_div2 and clk_mux) sit on the source taps, where C1/(C1+C2) shelters the tank
from them. The logic sets the bias code B3..B0, the coarse code C6..C0 and the thermometer
fine code F63..F0.

| Cell | Contents |
|---|---|
| coil_pi (models/coil.lib) | 4.0 nH differential, Q 10 at 4 GHz and 27 C, aluminium's 3.9e-3/K on its series resistance, so Q is about 7.2 at 125 C and 13.5 at -40 C |
| colpitts_core | 45 um core pair (l 0.13 um), drains fed from VDD through 27 ohm of rppd and 9.6 pF, C1 of 1.39 pF and no drawn C2, 4-bit tail DAC of 27 um units |
| coarse_bank | 7-bit binary bank of 127 units of 3.2 fF cap_cmim an arm, an NMOS switch per unit, one minimum pull device a side, bit drivers retimed by kit flops on CLK |
| fine_bank | 64 gate-driven varactor units of 0.15 by 0.2 um on each tap |

## Core and tail

The core runs at 0.109 to 0.115 mA/um at the default bias code 10 and at 0.089 to
0.095 mA/um at code 8, below the 0.1 mA/um floor, so the default stays at 10. The source node has no drawn C2:
its capacitance is the tail, the fine bank, the core's own junction and the tap loads, about
0.85 pF, which with C1 gives a tap ratio near 0.6. The drain node VD sits one IR drop below
VDD, so the core enters triode at the gate peaks first at ff, which limits the amplitude there.

The tail DAC has four binary bits of 27 um units on each side. Every tail gate stays biased
from a filtered copy of the mirror node through 1 kohm, and each bit is switched in its
source, so a code step leaves no gap in the current and never disturbs the filter. The filter
(about 400 kohm of rppd and 19 pF) keeps the flicker noise of bias_gen and of the mirror
reference out of the tail. Without it that noise set the phase noise at 1 MHz to -99.65 dBc/Hz
at tt, 92 % of it from bias_gen (pn bench). The filter's time constant is about 8 us, so the
tail needs tens of microseconds to reach its current after power-up. The gates of each side follow the opposite tap through 0.6 pF,
which adds the tail's transconductance to the negative conductance at the taps. The mirror
reference carries a replica of a bit's switch in its source.

## Banks

Each coarse unit is a pair of 3.2 fF MIMs joined by an NMOS switch. A unit that is off has its
switch nodes held by one minimum NMOS pull device a side, whose gate sits at VM = 0.4 VDD
and whose source is the bit's inverted line. The pull device conducts only at the bottom of
the swing, so the nodes ride up on their own swing and never forward-bias their junctions. An
on unit's nodes are pulled to VSS. The bits are retimed by sg13g2_dfrbp_1 flops on CLK, and a
two-inverter taper sized with each bit's load drives the switch gates, so every bit changes
on the same clock edge. The bench simulates one unit per bit, scaled by its weight, with the MIM's
area and perimeter and the devices' junction areas and perimeters given as the weight times
the single unit's. The drawn bank keeps 127 units.

Each fine unit is an sg13_lv_nmos whose channel ends sit on the tap and whose gate is driven
by the unit's bit. A set bit inverts the channel with the full VDD, so the step depends little
on the tap's bias, which falls to 0.23 V at ss.

## Running the bench

Run `make build`, then one corner at a time:

```
signoff sim signoff/pll.toml dco --corner tt -j 1 --out /tmp/dco/tt
```

The bench biases the DCO from bias_gen at the corner, loads the taps with cml_div2 and clk_mux
biased from bias_gen, and clocks the coarse bank from a kit buffer. You can also run
`python3 benches/dco.py FOLDER`, with `SIGNOFF_CORNER`, `SIGNOFF_VDD` and `SIGNOFF_TEMP` to
pick a corner or a crossing.

| Figure | Meaning |
|---|---|
| gm_rp | Gm R_P at the default bias code, coarse 127, fine full: the loop gain times (C1+C2)^2/(C1 C2) from the tap ratio |
| loop_gain | negative conductance of the core and the cross-driven tail over the tank's loss at the small-signal resonance, same point |
| core_density_ma_um | core drain current over the core width at the operating point |
| tap_ratio | C1/(C1+C2), read as the tap voltage over the gate voltage with the active devices' gm cancelled |
| gm_rp_bN, loop_gain_bN, tail_vds_v_bN | the same at bias codes 8, 10, 12 and 15, with the VDS of the largest tail bit |
| gm_rp_coarse0 | Gm R_P at coarse 0, fine empty |
| unit_on_off_ratio | the bank's differential capacitance at code 127 over that at code 0, alone, at the top of the band |
| bank_loss_share_coarse0 | the bank's conductance at code 0 over the tank's loss at coarse 0, fine empty |
| startup_growth | envelope 7.5 to 8.05 ns over the envelope 0.7 to 1.05 ns, after a small kick at 0.6 ns at coarse 127, fine full, default code |
| f_low_ghz, f_high_ghz | coarse 127 with the fine bank full, and coarse 0 with it empty |
| overlap_pct | worst overlap of adjacent coarse bands in percent of the fine range, from a table fitted to seven measured codes |
| gate_amplitude_v, tap_amplitude_v | amplitude a side at the gate (largest of the two band ends) and at the tap (band bottom) |
| device_v_max | largest abs(VDS), abs(VGS) or abs(VGD) of any MOS device in the DCO during oscillation at both band ends |
| lock_code, fine_lsb_mhz, fine_range_mhz | the coarse code nearest 4 GHz at mid fine code, and the fine step and range measured there |
| coarse_step_mhz | the fitted step from the lock code to the next |
| f_lock_m40_ghz, f_lock_125_ghz | frequency at the lock code and mid fine code at -40 and 125 C, same process and supply |
| bias_step_envelope | lowest cycle peak within 10 ns after the bias code steps from 11 to 12 during oscillation, over the mean peak in the 2 ns before |

The kick that starts each transient is a testbench current pulse, and the sources that cancel
gm in the loss run and that hold the bank's flops while the operating point is solved belong to
the testbench too. None of them is part of the design. If the DCO does not start after the small
kick, the bench prints gm_rp, the loop gain and the growth and leaves the band figures
unprinted, so their rows fail as not measured.

## Results

The figures at the default bias code 10 are from the schematic (xschem netlists of every
cell), made by `make build` and then `signoff sim signoff/pll.toml dco --corner C -j 1 --out
/tmp/r/dco_C` for C in tt, ss and ff, with the tail gates fed through 1 kohm.
The rows marked as missed are not met by this design.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz | at most 3.9 | 3.597 | 3.465 | 3.688 |
| f_high_ghz | at least 4.1 | 4.286 | 4.184 | 4.349 |
| overlap_pct | at least 50 | 46.1 (missed) | 28.0 (missed) | 58.1 |
| gm_rp | at least 4 | 9.34 | 5.70 | 11.06 |
| loop_gain | at least 1.1 | 2.21 | 1.36 | 2.65 |
| core_density_ma_um | 0.1 to 0.2 | 0.109 | 0.115 | 0.114 |
| device_v_max (V) | at most 1.6 | 1.43 | 1.23 | 1.69 (missed) |
| bias_step_envelope | at least 0.5 | 0.986 | 0.931 | 0.990 |
| fine_lsb_mhz | | 0.223 | 0.257 | 0.228 |
| coarse_step_mhz | | 5.63 | 6.35 | 5.11 |
| f_lock_m40_ghz, f_lock_125_ghz | | 3.9985, 3.9977 | 4.0788, 4.0008 | 4.0006, 4.0553 |
| ngspice CPU (s) | | 696 | 896 | 718 |

The worst overlap is at the 63 to 64 carry at every corner. The bank alone, driven by a 4 GHz
sine at the gates, gives a 63 to 64 step of 1.07 mean steps at tt and 1.13 at ss, while the
oscillating DCO in the bench shows about 1.4 and 1.9, so most of the error comes from the
running DCO, not from the bank's steady capacitance. Whether the off units' nodes are still
settling in the bench's measurement window has not been checked. The largest device voltage at
ff is the VGD of the MSB's switch in an off unit. Both rows are open.

### Default code 8, tried and dropped

The same runs at code 8 (`--out /tmp/bank/r1_C`) gave a loop gain at ss of 1.42 against 1.36
at code 10, but the core fell below 0.1 mA/um at every corner (0.0894, 0.0952 and 0.0926 at tt,
ss and ff), and device_v_max at ff rose from 1.70 V to 1.73 V, because the gate amplitude at ff
did not fall (1.007 V a side against 0.989 V). The overlap was 42.0, 21.9 and 54.9 %.

The loop gain at ss falls as the bias code rises (1.42, 1.36, 1.25 and 1.08 at codes 8, 10, 12
and 15), because above code 10 the tail enters triode. Code 10 therefore sits above the slow
corner's optimum, and the sequencer's step up from code 10 finds a loop gain of 1.08 at
code 15 at ss.

### Crossing: ff process, 1.14 V, 125 C

The crossing was run as `SIGNOFF_CORNER=ff SIGNOFF_VDD=1.14 SIGNOFF_TEMP=125 python3
benches/dco.py /tmp/dco/cross_ff_114_125`, which writes the ff model header with the supply
and temperature replaced. At code 10 the core runs at 0.170 mA/um, the tap ratio falls to
0.52, and the loop gain at the band bottom is 1.096 (gm_rp 4.391), below the 1.1 target. At code
8 it is 1.28, and at codes 12 and 15 it is 0.94 and 0.72, so stepping the code up there loses
the start. The DCO still started after the small kick (growth 19.4), and coarse 0 with the fine
bank empty gave 4.3823 GHz. The remaining band figures of this crossing are not recorded here.


## Source-node conductance budget

At ss (1.14 V, 125 C), coarse 127, fine full and code 10, the tank's differential loss
conductance with every active gm cancelled is 4.25 mS at the small-signal resonance of
3.545 GHz. It splits as follows.

| Part | Differential conductance (mS) | Share |
|---|---|---|
| coil (Q about 6.6 at 3.5 GHz and 125 C) | 1.71 | 40 % |
| coarse bank at code 127 | 0.19 | 4 % |
| source nodes, through the tap ratio of 0.611 | 2.35 | 55 % |
| total | 4.25 | |

On each source node the tail's on bits give 6.6 mS of gds (5.3 mS of it from bit 3), the
core's gds 1.7 mS and its gmb 2.3 mS. The tail is therefore the largest single term, and every
step of the code adds to it. These figures come from one AC run of the bench's own routines
(small_signal and bank_admittance) and a coil-alone AC run, made for this note outside the
bench, on the schematic at ss.


## Tail VDS margin at 1.14 V and 125 C

The tail's VDS is the tap voltage less the switch drop. At ss the largest bit's VDS and the
kit model's saturation voltage (VDSAT) are:

| Bias code | Tail VDS (V) | Margin to VDSAT |
|---|---|---|
| 8 | 0.259 | not read |
| 10 | 0.220 | 7 mV (VDSAT 0.213 V) |
| 12 | 0.186 | below VDSAT |
| 15 | 0.146 | below VDSAT |

Above code 10 the tail enters triode at ss, and its gds grows faster than the core's gm, which
is why the loop gain falls with the code there. At the crossing of ff process, 1.14 V and
125 C the VDS at code 10 is 0.229 V with 7.7 mA a side, and the loop gain 1.10.


## Problems met

### The planned core could not start
At 0.15 mA/um the 43 um core device of the first plan left its source at 0.29 V at tt and
0.18 V at ss, which gave the tail no headroom. The first cut therefore ran a 258 um core at
0.025 mA/um with a 2 nH coil, against the specification's current density. The present core at
0.11 mA/um starts with a 4 nH coil, C1 in place of a drawn C2, and a cross-driven tail.

### The bank's tuning range fell short
Each rppd bias resistor of the first cut added about 47 aF/um at the switch node, so the on/off
capacitance ratio of a coarse unit came to about 2. The units now use MOS pull devices, and the
ratio is above 4.

### The upper coarse bits came out heavy
With ng scaled by the bit weight, shared diffusions made the large bits about 8 % heavier per
unit. The weight-scaled devices keep one finger.

### The gm-cancelling AC run found a wrong operating point
The source that cancels gm settled at a vgs of -9.3 V. It is driven by a copy of vgs that is
high-passed far below the band, and the bench checks that gm agrees between the two runs.

### The transients were too slow
rfmode=1 selects the non-quasi-static varactor model and about doubled the CPU time. The
varactors use rfmode=0, and the transients that start at the first clock edge use KLU.

### The planted tail fault crashed the bench instead of failing the row
With the tail's MSB left open, the first cut's bench exited with an error, so sign-off counted a
crash rather than a catch. The bench stops after the start-up check with gm_rp, the loop gain
and the growth printed, and leaves the band figures unprinted.

### gm_rp passed while the DCO did not start
In the first redesign at 0.1 mA/um, the tail and tap loads made the effective C2 about 1.6 pF
against C1's 0.66 pF, so (C1+C2)^2/(C1 C2) was 5.06, and gm_rp of 4.44 at ss was a loop gain of
0.88. The bench prints the loop gain beside gm_rp, and C1 was made the larger capacitor.

### The tail alone gave the tank a negative loss
With only the core's gm cancelled, the cross-driven tail left a net negative conductance of
26 uS at ss, and the loss run failed. The loss run cancels the gm of every tail device as well,
so the negative conductance counts both.

### The bank's flops settled either way
The operating point of a kit flop holds either state, and ngspice drops nodesets when it falls
back to gmin stepping, which it did at tt and ff. The operating point is first solved with each
flop's slave node held by a testbench source at its bit, and every node of that solution becomes
a nodeset of the real deck. KLU failed with "out of memory" on any nodeset, so the runs that
need the exact start (start-up and bias step) run without KLU, and the others let the first
clock edge set the bank before the kick.

### The loop gain at ss fell with the bias code
With 18 um tail units and 5.3 mA a side, the tail's VDS at ss was 0.20 V, in triode, and the
loop gain at ss fell from 1.20 at code 8 to 0.85 at code 15 (1.13 at code 10). Units of 27 um
lower the saturation voltage, and the reference was resized for about 0.11 mA/um, which raised
the ss loop gain at code 10 to 1.39 in the AC run. The fall with the code remains (see the
results).

### The largest bank switch saw up to 1.69 V at ff
An off unit's nodes swing by about 0.79 of the gate amplitude and ride on the pull device's
clamp, so the largest switch's VGD reached 1.69 V at ff, with 0.90 V a side on the gates and VM
at VDD/2. These attempts were run, each at ff, coarse 0, fine empty:

| Attempt | Largest VGD (V) | Outcome |
|---|---|---|
| VM at VDD/2, 27 ohm drain feed, C1 1.74 pF | 1.687 | over the kit's 1.6 V |
| VM at VDD/3, 45 ohm drain feed, C1 1.39 pF | 1.523 | the 63 to 64 carry grew to 3.4 steps at tt |
| VM at 0.45 VDD, 45 ohm | 1.656 | over 1.6 V |
| VM at 0.4 VDD, 45 ohm | 1.599 | met, but the DCO did not oscillate at ff and 125 C (drift run), because about 14 mA through 45 ohm leaves the core near 0.1 V of VDS there (hand estimate), and the ss loop gain fell from 1.36 to 1.18 |
| VM at VDD/3, 27 ohm, junctions scaled with the weight | 1.622 | over 1.6 V, and the carry at tt was 3.3 steps again (overlap -34.6 %) |

The drain feed is back at 27 ohm and VM at 0.4 VDD, with the junctions scaled. At VDD/3 the
pull devices hardly conduct at tt and ff, so the nodes of an off unit are clamped by their
junctions and keep the charge of the largest swing they have seen, which makes the off
capacitance depend on the unit's history. See the results for where this leaves
device_v_max.

### The MSB was heavy at the carry
The weight-scaled switch and pull devices were single fingers whose junctions the kit computed
from w alone. A wide finger has relatively less perimeter, so the MSB's off capacitance was
light, its step heavy, and the 63 to 64 carry measured 1.4 steps at tt (overlap 47.7 %) and
more at ss (20.7 %), with VM at 0.4 VDD. The junction areas and perimeters are now given as
the weight times the single unit's.

### The start-up check read a saturated envelope
After the first redesign the envelope grew ten times in 0.5 ns at ff and had saturated by the
old early window (1 to 2 ns), so the growth read 1.23. The first clock edge now comes at
0.1 ns, the kick at 0.6 ns, and the early window just after it.

### The envelope at ss took over 10 ns to settle
At ss the excess loop gain is small and the amplitude settles over 10 to 15 ns after a kick.
A frequency run whose window is still moving is repeated with its window at 13 ns.

### The tail gates drifted for tens of nanoseconds
Each tail gate was fed from the filtered mirror node through 10 kohm. With about 2.5 pF on a
gate (the tail devices and the 0.6 pF cross drive) that is a time constant near 25 ns, and the
gate's mean moves whenever the amplitude does, because its capacitance is nonlinear. The DCO
therefore kept moving for tens of nanoseconds after its start and after each code step: in the
div bench's deck at ss (mid coarse code, bias code 10, run outside the bench for 30 ns) the taps
still grew from 0.248 V to 0.271 V peak between 4 and 29 ns, so the div bench's settling check
failed at ss in CI, and in the loop bench the DCO drifted through the ten transistor cycles
(loop design notes). With 2 kohm the same run settled at 0.278 V near 15 ns, with 1 kohm
(w 0.5 um, l 1.9 um) at 0.276 V by 12 ns, and the feed is now 1 kohm. The div bench's DCO run
now lasts 8 ns and is judged over its last two nanoseconds (0.2715 and 0.2693 V at ss in the
run above, within the bench's 3 %). The gate's reactance at
4 GHz is about 16 ohm, so the cross drive loses nothing, and the feed's thermal noise on the
tail falls with its resistance. The top coarse code at ss grows by about 5 % between 4.5 and
11 ns after the kick with any of the three feeds, so the loop bench's runs at the band ends now
last 18 ns and are judged from 11 ns.

### The band sat 3 % low after the tail grew
The 27 um tail units added capacitance on the source node, which took f_high to 4.05 GHz at ss.
C1 went from 1.74 to 1.39 pF, and the varactors were turned so their gates are driven, which
also took K_fine at ss from 0.18 to about 0.25 MHz.

### The multi-finger bank devices did not cure the carry
Each weight-scaled switch and pull device was drawn as `ng` equal to the weight, with fingers
of the unit's width (0.8 um and 0.15 um) and the junction areas and perimeters still given as
the weight times the unit's. The run `signoff sim signoff/pll.toml dco --corner tt -j 1 --out
/tmp/bank/tt` at code 8 gave an overlap of 45.8 % at tt, against 42.0 % with single fingers at
the same code. It was run at tt only. The bank's off capacitance changed with the finger count. Alone on the bank,
under a 4 GHz drive of 0.8 V a side at tt, the capacitance at code 0 fell from 43.2 fF to
36.1 fF while code 127 stayed at 203 fF, and bit 0, which is the same device either way,
became 0.957 of the mean unit step against 0.999 before. The multi-finger form therefore does
not represent 64 unit cells either, and the single fingers were kept. The model's handling of
the given junctions with `ng` above 1 was not traced.

### The carry error is not in the bank's steady capacitance
The same bank-alone drive with single fingers gives a 63 to 64 step of 1.07 mean steps at tt
(0.8 V a side) and 1.13 at ss (0.47 V a side, 1.14 V, 125 C), while the DCO bench measures
about 1.4 and 1.9. Most of the error therefore comes from the oscillating DCO and not from the
bank's capacitance at a steady drive. A likely cause, not yet checked, is that an off unit's
nodes hold the charge of the largest swing they have seen, so their level depends on the
start-up transient and on the measurement window. These drives were run outside the bench as
a diagnosis and are not part of it.
