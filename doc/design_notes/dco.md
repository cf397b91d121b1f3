# DCO design notes

The DCO is a differential Colpitts oscillator around a 3.9 nH centre-tapped coil. The core
pair's gates sit on the tank, with the coil's centre tap at VDD, and each source drives the
opposite half of a tail DAC. The coarse bank sits across the gates, and the fine bank and the
next stages (cml_div2 and clk_mux) sit on the source taps, where C1/(C1+C2) shelters the tank
from them. The logic sets the bias code B3..B0, the coarse code C6..C0 and the thermometer
fine code F63..F0.

| Cell | Contents |
|---|---|
| coil_pi (models/coil.lib) | 3.9 nH differential, Q 10 at 4 GHz and 27 C, aluminium's 3.9e-3/K on its series resistance, so Q is about 7.2 at 125 C and 13.5 at -40 C |
| colpitts_core | 45 um core pair (l 0.13 um) in isolated p-wells with each bulk on its source, drains fed from VDD through 41 ohm of rhigh and 9.6 pF, C1 of 1.21 pF and no drawn C2, 4-bit tail DAC of 27 um units, tail gate filter with its fast-settle switch, tail headroom limiter |
| coarse_bank | 7-bit binary bank of 127 identical units (coarse_unit), grouped by bit, with their bit drivers (coarse_driver), each retiming its bit on CLK, and the off level VOFF and pull device gate VP made from the supply |
| fine_bank | 64 gate-driven varactor units of 0.15 by 0.22 um on each tap |

## Core and tail

The core runs at 0.105 to 0.116 mA/um at the default bias code 10, and code 8 would put it
below the 0.1 mA/um floor, so the default stays at 10. The source node has no drawn C2: its
capacitance is the tail, the fine bank, the core's isolated well and the tap loads, about
0.9 pF, which with C1 of 1.21 pF gives a tap ratio near 0.58. The drain node VD sits one IR
drop below VDD, so the core enters triode at the gate peaks first at ff, which limits the
amplitude there and keeps the bank's devices within the kit's 1.6 V. The drain feed is rhigh,
whose -2300 ppm/K makes it 48 ohm at -40 C and 33 ohm at 125 C (41 ohm at 27 C, typical
passives). The cold, fast corner, where the swing is largest, therefore gets the largest drop,
and the hot crossings, where the tail current is highest, keep the room the core needs.

Each core device sits in an isolated p-well (the kit's isolbox, 12 by 8 um) whose bulk
contact is its own source. The core therefore has no body effect and no gmb. At a given
current the taps sit about 35 mV higher than with the bulks on VSS, which is headroom for the
tail, and the gmb term, about a fifth of the source node's loss at ss, is gone. The well's
junction to the buried n-layer adds about 55 fF to each tap.

The tail DAC has four binary bits of 27 um units on each side. Every tail gate stays biased
from a filtered copy of the mirror node through 1 kohm, and each bit is switched in its
source, so a code step leaves no gap in the current and never disturbs the filter. The filter
(about 400 kohm of rppd and 19 pF) keeps the flicker noise of bias_gen and of the mirror
reference out of the tail. Without it that noise set the phase noise at 1 MHz to -99.65 dBc/Hz
at tt, 92 % of it from bias_gen (pn bench). The filter's time constant is about 8 us, so a
switch across its resistor is closed for about half a microsecond after every enable (see Tail
power-up below). The gates of each side follow the opposite tap through 0.6 pF,
which adds the tail's transconductance to the negative conductance at the taps. The mirror
reference carries a replica of a bit's switch in its source.

## Tail headroom limiter

At 1.14 V the taps sit one core VGS below VDD, and a tail unit needs 0.21 to 0.24 V of VDS to
stay saturated. bias_gen's beta multiplier raises its current as the mobility falls with
temperature, and as 1/R^2 with the rppd, so with fast devices at 125 C, or slow devices with
low rppd, code 10 would carry 30 to 55 % more than at tt and push the tail into triode. Its
conductance then loads the taps, and the loop gain and the tap swing fall as the code rises.
The limiter holds the tail at the edge of saturation there and is off where there is headroom.

A replica of one core finger (MRC, in its own isolated well, with the core's drain drop in RRD)
sits on a code-10 tail slice (MRT, with a bit switch SR), so RT follows the taps' level at
code 10. MLD, in the replica's well, conducts once RT falls below IBIAS less its threshold,
which is the saturation edge of a tail unit. Two mirrors draw sixteen times its current from
the mirror node IBIAS, and the mirror current falls until RT recovers. The limiter acts ahead
of the tail filter, so it sets the tail's DC current and leaves the filter's attenuation of
the bias noise as it was.

| Device | Size (l 0.13 um unless given) | Reason |
|---|---|---|
| MRC | 3.46 um, one finger | one finger of the core, bulk on RT |
| RRD | rhigh 2 by 1.42 um, 1.09 kohm at 27 C | the core's drain drop at one finger's current, with RD's temperature coefficient |
| MRT, SR | 20.8 um and 18.4 um, 4 fingers | six times MRC, the code-10 tail at the core's density, and its bit switch |
| ISOR | isolbox 7 by 6 um | the well of MRC and MLD |
| MLD | 2 um | turns on at the tail's saturation edge |
| MPD, MPM | PMOS 1 and 4 um, l 0.26 um | first mirror, times 4 |
| MND, MSH | 1 and 4 um, l 0.26 um | second mirror, times 4, into IBIAS |

The replica draws about four times the mirror current, 0.38 mA at tt. The operating points
below are from DC runs of the dco bench's deck at coarse 127, fine full and code 10, and the
loop gain from an AC run with the loop broken at MSH's gate, all made outside the bench on
the schematic.

| Corner or crossing | Core current a side (mA) | Taps (V) | Tail VDS less VDSAT (mV) | Current drawn from IBIAS (uA) | Limiter loop gain |
|---|---|---|---|---|---|
| tt | 4.96 | 0.372 | 175 | 0.7 | 0.05 |
| ss | 4.70 | 0.279 | 56 | 14.7 | 0.78 |
| ff | 5.21 | 0.464 | 281 | 0.01 | under 0.01 |
| ff devices, bcs passives, 1.14 V, 125 C | 6.95 | 0.312 | 54 | 23.6 | 0.93 |
| ss devices, bcs passives, 1.14 V, 125 C | 5.46 | 0.254 | 19 | 32.4 | 1.37 |

Without the limiter (the same runs on an earlier cut, with the 27 ohm feed and the 4.0 nH coil)
the two crossings carried 7.8 and 6.5 mA a side, and the second sat 46 mV below VDSAT. The
loop has 123 degrees of phase margin where its gain passes 1, so it limits softly and does not
ring.

## Tail power-up

Without help the tail filter would take tens of microseconds to charge after power-up or
enable, and the sequencer's first start-up check would run on a partly biased tail. A
transmission gate (SFN and SFP) across the filter's resistor, from IBIAS to IBF, shorts the
resistor while FAST is high. bias_gen drives FAST high for about half a microsecond after every
rise of EN, and after the supply ramps up with EN high, so CF charges straight from the mirror
node and the tail reaches its current before the switch opens.

| Device | Cell | Size (l 0.13 um unless given) | Reason |
|---|---|---|---|
| SFN | colpitts_core | 16 um, 4 fingers | with SFP 0.47 kohm at ss, 1.14 V and -40 C, where IBIAS sits near 0.63 V and SFN alone gives 28 kohm |
| SFP | colpitts_core | 32 um, 8 fingers, n-well on IBIAS | carries most of the current at ss, and its well on IBIAS takes its leakage away from IBF and its body effect away |
| IFP, IFN | colpitts_core | 1 and 0.5 um | minimum inverter that makes SFP's gate (FASTB) |
| MC | bias_gen | 0.5 um, l 0.5 um | a tenth of M3, about 1 uA into COS once the reference has started |
| COS | bias_gen | cap_cmim 24 um square, 0.86 pF | sets the pulse to about 0.5 us at tt |
| MR | bias_gen | 1 um | empties COS within nanoseconds while EN is low |
| MI1P, MI1N | bias_gen | 0.5 and 0.3 um, l 0.5 um | threshold inverter, long to cut the through current of the slow ramp |
| MI2P, MI2N | bias_gen | 0.5 and 0.3 um | minimum inverter |
| MF1 to MF4 | bias_gen | PMOS 1 um, NMOS 0.5 um | NOR of the ramp's threshold and ENB, which drives the switch and its route, edges of 1 to 2 ns |

The transmission gate measures 0.47 kohm at ss and -40 C, 0.26 kohm at ss and 125 C, 0.18 kohm
at tt and 0.10 kohm at ff and -40 C, in a DC run of its two devices alone with 10 mV across them
at the mirror node's level. With CF of 19 pF this adds 2 to 9 ns to the filter's time constant while
the switch is closed, beside the mirror device's own 1/gm.

FAST rises with EN and falls when the ramp on COS crosses the threshold inverter's trip point.
The charging current is a mirror of the reference, so the pulse cannot end before the reference
has started. While EN is low, ENB holds both COS and FAST low. In steady state the ramp rests
at VDD, so FAST is low and the switch is open, which is the state the pn and loop benches start
from. FAST is an output of bias_gen and an input of colpitts_core, and the dco, dco_stages and
pll_analog levels carry it from one to the other.

The open switch leaves the filter alone. Each of its gates sits at least 0.5 V beyond the
channel, so no channel forms and it adds no channel noise. It adds the leakage of SFN's and
SFP's diffusions on IBF, which moves IBF by microvolts across the 400 kohm
(switch_leak_offset_uv below), and the overlap capacitance from IBF to the two gates, which is
negligible against CF. When the switch opens, the charge of its two channels nearly cancels,
and the tail steps up by 0.13 to 0.16 %, which then decays with the filter's own time constant.

### Measurement

The bias bench runs bias_gen into colpitts_core at bias code 10, with the coil model, MIM
capacitors standing for the banks (about 0.2 pF on each gate, 0.1 pF on each tap) and the
dco level's route loads. The core does not oscillate in this run. The supply ramps up in 1 us
with EN high, EN is low from 4 to 14 us, which empties the filter, and the run ends 2 us after
EN rises again. tail_settle_us is the time from EN's rise at bias_gen until the sum of the tail
devices' drain currents stays within 2 % of its value at the operating point with EN high. If
the tail has not settled by the end of the run, the bench prints the run's 2 us as a lower
bound and tail_settled = 0. fast_pulse_us is FAST's width at half VDD after that rise.

The noise runs solve the operating point with EN high and take the output noise at AGP at
100 kHz and 1 MHz. They are run on the netlist as built (switch open), on a copy with SFN's
and SFP's lines deleted, and on a copy with SFN's gate on VDD and SFP's on VSS, which stands
for a switch driven from EN by mistake. tail_noise_change_db is the larger change between the
first two, and tail_noise_closed_db the rise at 1 MHz in the third. switch_leak_offset_uv is
the change in IBF's offset from IBIAS between the first two, the switch's leakage across RF.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| tail_settle_us | at most 1 | 0.269 | 0.328 | 0.213 |
| fast_pulse_us | | 0.475 | 0.493 | 0.403 |
| fast_power_up_us (pulse at the supply ramp) | | 0.604 | 0.620 | 0.507 |
| tail_final_ma (operating point) | | 9.82 | 10.32 | 10.22 |
| tail_end_error_pct (2 us after EN) | | 0.16 | 0.10 | 0.17 |
| tail_noise_nv_100khz, tail_noise_nv_1mhz (nV/rtHz at AGP) | | 30.1, 4.29 | 31.0, 5.05 | 31.7, 3.78 |
| tail_noise_change_db (switch open against none) | | -0.010 | 0.005 | -0.010 |
| tail_noise_closed_db (1 MHz) | | 23.5 | 23.8 | 23.5 |
| switch_leak_offset_uv | | 2.4 | -1.2 | 6.0 |

These figures are from the schematic (xschem netlists of bias_gen and colpitts_core), made by
`make build` and then `signoff sim signoff/pll.toml bias --corner C -j 1 --out build/bias_C`
for C in tt, ss and ff. The tail_settle row is met at every corner. A switch left closed in
steady state would let about 23.5 dB more noise onto the tail gates at 1 MHz, which is the
filter's whole attenuation there.

The tail runs alone were also made at three crossings, through `tail_runs` in benches/bias.py
with `SIGNOFF_CORNER`, `SIGNOFF_VDD` and `SIGNOFF_TEMP` set. The whole bench was not used there,
because its start-up run fails its rise_dco measure at ss and -40 C, where I_DCO never reaches
the 90 uA that the measure waits for.

| Crossing | tail_settle_us | fast_pulse_us | tail_noise_closed_db |
|---|---|---|---|
| ss, 1.14 V, -40 C | 0.363 | 0.820 | 24.0 |
| ss, 1.26 V, 125 C | 0.297 | 0.491 | 23.7 |
| ff, 1.14 V, 125 C | 0.227 | 0.276 | 23.9 |

The pulse follows the reference current, which rises with temperature, so it spans 0.28 us
(ff, hot) to 0.82 us (ss, cold). At ff and 125 C it still ends 50 ns after the tail has
settled. At ss and -40 C the switch stays closed about 0.46 us after the tail has settled, and
the tail carries the unfiltered bias noise for that time.

The planted fault tail_fast_settle_open draws FAST's three gates in colpitts_core to VSS. On a
patched copy the tail was still 99 % short 2 us after EN at tt, and the bench printed
tail_settle_us = 2 (a lower bound), so the row failed at tt, ss and ff.

With the switch in the core and FAST carried by the levels, the dco bench at tt
(`signoff sim signoff/pll.toml dco --corner tt -j 1 --out build/dco_tt`) met every row with the
figures of the Results table, and the startup bench at ss gave gm_rp 5.457. In the CI run of
commit a26e0ae every bench ran with the switch, and the pn bench gave -115.36, -110.13 and
-117.47 dBc/Hz at 1 MHz at tt, ss and ff, against -115.35, -110.14 and -117.51 before it
(commit 23b64d0), so the open switch leaves the phase noise unchanged. The model's start-up
step does not yet take this power-up transient from the run.

The slip of leaving the switch closed in lock is planted as tail_switch_on_enable: the NOR
that makes FAST takes VSS in place of the one-shot's output, so FAST follows EN. On a patched
copy the pn bench at tt (`signoff sim signoff/pll.toml pn --corner tt -j 2`) gave -102.3 dBc/Hz
at 1 MHz with the bias path's share at 91.3 %, so the phase_noise row fails. Its runs take
about an hour a corner, so the fault is planted in release runs only. The model bench on the
same copy at tt gave jitter 0.586 ps against 0.247 ps, bandwidth 1.40 MHz and peaking 0.81 dB,
all inside their rows, because the loop high-passes the added flicker. No model row catches
this slip.


## Banks

### Coarse unit

Every coarse unit is the same cell. Its two 3.5 fF MIM arms hang from the gates (GP, GN) and
meet at the switch nodes AP and AN, which an NMOS switch joins when the unit is on.

| Device | Size | Junctions on the node | Role |
|---|---|---|---|
| CP, CN | cap_cmim 1.48 by 1.48 um, 3.5 fF | | arms, above the kit's smallest MIM (1.14 um wide, 1.30 um2) |
| PAP, PAN | cparasitic 0.3 fF | | bottom plate and route, an estimate until extraction |
| SW | 0.8/0.13 um | 0.272 um2, 2.28 um each end | switch, gate on the bit line D |
| DP, DN | 0.15/0.13 um | 0.057 um2, 0.68 um (VSS end 0.102 um2, 1.28 um) | discharge, gate on D |
| PP, PN | 0.15/0.13 um | 0.057 um2, 0.68 um (DB end 0.102 um2, 1.28 um) | pull device, gate on VP, drain on DB |

The discharge and pull devices of a node share one contacted diffusion on it, given half to
each, and their far ends are landings wide enough for a contact.

A set bit drives D to VDD and DB to VSS. The switch shorts AP to AN, and the discharge devices
take both nodes to VSS within about 0.1 ns of D's edge (see the results). DB is at VSS, so the
pull devices carry no static current.

A clear bit drives D to the bank's off level VOFF (about 0.3 V) and DB to VDD. Each node then
rides on its own swing, about k = 0.72 of the gate swing, because the arm shares it with the
node's own capacitance. A pull device conducts only where its node dips below VP less a
threshold, so it can only raise the node, and the discharge device sinks about 20 nA all the
time. The node's bottom therefore settles where the pull device's average current balances the
discharge device's, near 0.06 V, and its peak is that bottom plus about 1.5 V at ff. The off
current of the discharge device is far above every leak, so the bottom stays there instead of
creeping up over a tenth of a millisecond. The switch's gate sits at VOFF as well, which keeps
its gate-to-drain voltage near 1.25 V at ff.

On over off capacitance is about 3.5 (k 0.70 to 0.72) with the plate estimate, the junctions
and the pull devices counted, so an off unit keeps about 0.5 fF of dead capacitance against a
step of about 1.25 fF.

### Bank

The bank holds 127 unit instances grouped by bit as the layout will place them. Bit k is one
xschem instance array XU<k>[2^k-1:0], which xschem netlists as 2^k instances named XU<k>_<j>_
(`make netlists` replaces the brackets with underscores), so every unit keeps its own switch
nodes. No unit is scaled by its weight. Each bit has a driver XD<k>, which retimes the code on
CLK with its own static master-slave flop (see the bit drivers below).

| Line | Levels | Path from the slave |
|---|---|---|
| D<k> (switch and discharge gates) | VOFF to VDD | four inverters, the last NMOS's source on VOFF |
| DB<k> (pull device drains) | VSS to VDD | three inverters, DB is the input of D's last stage |

Each bit line carries an estimated route of 2 fF plus 0.2 fF a micrometre, with 5 um a unit
along its units and 30 um from its driver (9 to 72 fF). VOFF and VP pass every unit.

| Level | Made by | Value |
|---|---|---|
| VOFF | 81 kohm of rppd from VDD into MO, 800 minimum NMOS fingers as a diode, 7.4 pF of MIM | 0.30 to 0.32 V at the three corners, 0.14 V at ff and 125 C |
| VP | 215 kohm of rppd from VDD into MP, 32 minimum fingers as a diode whose source sits on 16 kohm, 1 pF of MIM | about 0.05 V above a threshold, 0.44 to 0.46 V |

VOFF is read by the dco bench in its carry run, before the carry, and at ff and 125 C in its
drift run. VP is from a DC run of the two generators alone, made outside the bench. MO is a
mirror of the discharge devices, so an off one carries about an 800th of MO's current
whatever the corner's threshold. MP is a replica of the pull devices with its source lifted by
about 0.05 V, so an off node's bottom settles near that lift.

### Bit drivers

Every bit's driver is the same circuit of 24 transistors, against 44 with the kit flop
(34 in sg13g2_dfrbp_1 and 10 in its taper). A static master latch (a clocked inverter on C
with a weak keeper, open while CLK is low) holds the code, and a clocked inverter on CLK and its
local inverse CLKB passes it to the slave node SLAVE when CLK rises. SLAVE is kept by a weak
inverter from DB. Four inverters follow: TAPER1, TAPER2, DB and D. DB is the input of D's last
stage, whose NMOS has its source on VOFF, so D swings from VOFF to VDD and DB from VSS to VDD
as before. With the clock stopped at either level, the master or the slave is held by its
keeper and the other is driven, so no state of the driver is kept on a floating node. The
drivers of bits 0 and 6, alone on their units with an ideal off level, held D at VDD and at VOFF
through 100 ns with the clock stopped high and 100 ns stopped low while C changed against them
(a run at tt made outside the bench).

The bank changes all its bits on one clock edge, so every stage after that edge is sized from
the load it drives, which gives each stage the same fan-out and the same delay in every bit.
The driver has two parameters, the bit's unit count (scale) and its line's estimated route in
farads (route, the value of WD<k> in the bank).

| Stage | Load it is sized from | Width at bit 0 (P, N) |
|---|---|---|
| D (FP, FN) | D line, 0.9 fF a unit plus the route | 5.5, 3.6 um (63.7, 41.8 um at bit 6) |
| DB (XP, XN) | DB line, 0.41 fF a unit plus the route, and the gates of FP and FN at 2.5 fF a micrometre | 4.2, 3.2 um |
| TAPER2, TAPER1, SLAVE, CLKB | the next stage, scaled with DB's load, plus a fixed share for the keeper and the smallest devices' junctions | 1.45, 0.9 um down to 1.25, 0.55 um |
| master | none on the timed path, so it is small and the same in every bit | 0.4, 0.2 um |

The unit's load of 0.9 fF was fitted to the delays of the drivers at tt in both directions
of the carry. It is well under the 2.2 fF that a ramp of D from 0.3 to 1.2 V puts into one
unit with its tank nodes at DC (a run made outside the bench), because the delay is read at
mid-swing. Every width above 2 um is split into an even number of fingers of at most 2 um,
because a single long finger's gate delay grows with the square of its width, and an odd count
gives the output a larger drain junction than its neighbours. The junction areas are the kit's
own for the finger count.

A falling D (bit cleared) starts from the slave's NMOS stack on CLK and ends on FN, whose gate
drive is only VDD less VOFF. A rising D starts one inverter later, from the PMOS stack on CLKB,
and ends on FP. The stages' P to N ratios set the two paths within about 15 ps of each other at
every corner. The clock inverter and the slave's PMOS stack carry larger fixed shares than
the slave's NMOS stack, so that a rising D is matched across the bits as well as a falling one.

The figures below are from the schematic, by `signoff sim signoff/pll.toml carry --corner C -j 1
--out build/carry_C` for C in tt, ss and ff, run side by side after `make build`. The carry
bench is the dco bench's carry run alone (`benches/dco.py --carry`). The last column is the
same bench on the kit flop drivers (`--out build/carry_base_C`).

| Figure | Target | tt | ss | ff | Kit flop drivers (tt, ss, ff) |
|---|---|---|---|---|---|
| bit_skew_ps | at most 20 | 14.0 | 13.6 | 6.9 | 166.3, 235.7, 124.6 |
| msb_on_settle_ps | at most 100 | 65.2 | 72.1 | 61.7 | 80.5, 94.9, 60.0 |
| coarse_off_step_mv | | 41.0 | 37.9 | 49.2 | 47.4, 40.1, 54.4 |
| ngspice CPU (s) | | 52 | 57 | 45 | 73, 55, 61 |

The gate lines now cross mid-swing 256 to 269 ps after the bank's CLK input crosses mid-supply
at tt, against 343 to 509 ps with the kit flops (the carry deck run outside the bench with CLK
recorded). coarse_off_step_mv is the largest rise of VOFF
after the clock edge over its mean in the nanosecond before.

The bench runs only the 63 to 64 carry. The reverse carry, 64 to 63, was run outside the bench
with the same deck and its code pins swapped, and gave a skew of 6.3, 11.4 and 8.6 ps at tt, ss
and ff. Other code changes were not run.

The bank's CLK input carries 29.2 um of gate (the clock inverters, the slave NMOS on CLK and
the master's PMOS), against seven kit flop clock pins of 2.8 fF each. Behind the kit
sg13g2_buf_4 and 12 fF of route its 10 to 90 % rise takes 121 ps at tt, against 80 ps with the
kit flops (the carry deck run outside the bench with CLK recorded). The edge is common to every
bit, so it adds delay but no skew.

The DCO subcircuit (design/dco.spice with its cells, flattened) holds 1209 MOS devices, against
1349 with the kit flop drivers, and the dco bench's netlist with its next stages (dco_stages,
79 devices) 1288 against 1428. The carry run alone did not become clearly cheaper, but the
whole dco bench in CI (commit a26e0ae) took 1328, 1827 and 1112 s of CPU at tt, ss and ff
against 2570, 2634 and 2275 s with the kit flops. In that CI run the carry bench gave a skew of
10.7, 13.6 and 6.7 ps and an off-level step of 44.8, 37.9 and 53.0 mV at tt, ss and ff, after
the tail's fast-settle switch was added (results above).

### Fine unit

Each fine unit is an sg13_lv_nmos whose channel ends sit on the tap and whose gate is driven
by the unit's bit. A set bit inverts the channel with the full VDD, so the step depends little
on the tap's bias, which falls to 0.23 V at ss.

## Off units at their equilibrium

An off node reaches its equilibrium over tens of nanoseconds from below and, from above, only
at the discharge device's 20 nA, about 4 mV a nanosecond. A transient of the whole DCO is too
short to show it, so the bench judges an off node at its DC equilibrium and never at the end of
a run.

The bench sweeps the two switch nodes of one off unit together in a DC run of the bank alone at
code 0, with the bank's own VOFF and VP, and records the DC current that the unit's devices
drive into a node. In a periodic steady state the capacitive currents average to zero over a
cycle, so the node settles where the time average of that DC current does. The bench takes an
off node's swing from the run's last 2 ns of whole cycles, shifts it to a trial bottom, and
finds by bisection the bottom at which the average DC current is zero. The swing hardly depends
on the bottom, and the switch between the two nodes adds nothing on average, because the two
nodes swing alike half a cycle apart.

The device voltages of every off unit's devices are taken with the node's waveform shifted to
that bottom, so the peak that enters them is the equilibrium bottom plus the node's own swing.

A frequency run's off nodes start from the operating point, below their equilibrium, and are
still rising slightly in the window. A run counts as settled only when the frequencies of its
window's two halves agree within 0.5 MHz. A run that misses is repeated with every off node
started (.ic) at the equilibrium mean that the first run gives, the balanced bottom plus the
mean of the node's swing, and a run that misses again is repeated with a later window. The bench
prints each run's drift, how far a recorded off node's bottom moved in its window
(off_bottom_move_mv) and how far it still lay from the balanced bottom at the end
(off_bottom_gap_mv). An AC run of one unit made outside the bench, with its nodes held at 0.4
and then 0.8 V, gave 0.02 fF less off capacitance at the higher level, so a shift of every off
node by 0.1 V moves the top of the band by about 4 MHz (hand estimate from that run).

## Running the bench

Run `make build`, then one corner at a time:

```
signoff sim signoff/pll.toml dco --corner tt --out /tmp/bank/dco_tt
```

The bench biases the DCO from bias_gen at the corner, loads the taps with cml_div2 and clk_mux
biased from bias_gen, and clocks the coarse bank from a kit buffer. You can also run
`python3 benches/dco.py FOLDER`, with `SIGNOFF_CORNER`, `SIGNOFF_VDD` and `SIGNOFF_TEMP` to
pick a corner or a crossing. The `carry` bench (`python3 benches/dco.py --carry`) runs the
63 to 64 carry alone in a few minutes and prints msb_on_settle_ps, bit_skew_ps and
coarse_off_step_mv.

| Figure | Meaning |
|---|---|
| gm_rp | Gm R_P at the default bias code, coarse 127, fine full: the loop gain times (C1+C2)^2/(C1 C2) from the tap ratio |
| loop_gain | negative conductance of the core and the cross-driven tail over the tank's loss at the small-signal resonance, same point |
| core_density_ma_um | core drain current over the core width at the operating point |
| tap_ratio | C1/(C1+C2), read as the tap voltage over the gate voltage with the active devices' gm cancelled |
| gm_rp_bN, loop_gain_bN, tail_vds_v_bN | the same at bias codes 8, 10, 12 and 15, with the VDS of the largest tail bit |
| gm_rp_coarse0 | Gm R_P at coarse 0, fine empty |
| unit_on_off_ratio | the bank's differential capacitance at code 127 over that at code 0, alone, at the top of the band, its off nodes at their operating point |
| bank_loss_share_coarse0 | the bank's conductance at code 0 over the tank's loss at coarse 0, fine empty |
| startup_growth | envelope 7.5 to 8.05 ns over the envelope 0.7 to 1.05 ns, after a small kick at 0.6 ns at coarse 127, fine full, default code |
| vth_n_v, vth_p_v | threshold of a minimum NMOS and PMOS at the corner (0.1 uA times W/L at 50 mV), which decides when a channel counts as inverted |
| off_bottom_v, off_peak_v, off_discharge_na | at coarse 0, the equilibrium bottom and peak of the off units' nodes and the average current of their discharge devices |
| f_low_ghz, f_high_ghz | coarse 127 with the fine bank full, and coarse 0 with it empty |
| overlap_pct | worst overlap of adjacent coarse bands in percent of the fine range, from a table fitted to seven measured codes |
| gate_amplitude_v, tap_amplitude_v | amplitude a side at the gate (largest of the two band ends) and at the tap (band bottom) |
| vgs_max_v, vgd_max_v, vds_max_v, vdb_max_v, vsb_max_v | largest of each voltage pair over every MOS of the DCO and its banks at both band ends, off coarse nodes at their equilibrium; the device is named in the log |
| oxide_max_v | largest gate-oxide voltage: the larger of abs VGS and abs VGD while the channel is inverted, abs VGB otherwise |
| vgb_max_v | largest bare abs VGB, with its device in the log |
| device_v_max | largest of the five pairs and the oxide figure |
| lock_code, fine_lsb_mhz, fine_range_mhz | the coarse code nearest 4 GHz at mid fine code, and the fine step and range measured there |
| coarse_step_mhz | the fitted step from the lock code to the next |
| f_lock_m40_ghz, f_lock_125_ghz | frequency at the lock code and mid fine code at -40 and 125 C, same process and supply |
| bias_step_envelope | lowest cycle peak within 10 ns after the bias code steps from 11 to 12 during oscillation, over the mean peak in the 2 ns before |
| msb_on_settle_ps | at the 63 to 64 carry during oscillation, time from the MSB's gate line crossing mid-swing until both nodes of one of its units stay within 0.1 V of VSS |
| bit_skew_ps | at the same carry, spread of the seven gate lines' mid-swing crossings |
| drift_mhz_RUN, drift_mhz_max | each frequency run's second-half frequency less its first-half frequency, and the largest |
| off_bottom_move_mv, off_bottom_gap_mv | over the frequency runs, the largest move of a recorded off node's cycle bottom within its window, and its largest distance from the equilibrium bottom at the end |

The kick that starts each transient is a testbench current pulse, and the sources that cancel
gm in the loss run, that hold the bank's drivers while the operating point is solved and that
sweep an off unit's nodes belong to the testbench too. None of them is part of the design. If the DCO does not start after the small
kick, the bench prints gm_rp, the loop gain and the growth and leaves the band figures
unprinted, so their rows fail as not measured.

## Results

The figures at the default bias code 10 are from the schematic (xschem netlists of every
cell), from the dco and carry benches of the CI run of commit a26e0ae (`signoff run
signoff/pll.toml`, the benches of every corner side by side on 8 cores). Every row below is met.

| Figure | Target | tt | ss | ff |
|---|---|---|---|---|
| f_low_ghz | at most 3.9 | 3.5596 | 3.4462 | 3.6601 |
| f_high_ghz | at least 4.1 | 4.2555 | 4.1521 | 4.3261 |
| overlap_pct | at least 50 | 51.8 | 52.7 | 57.7 |
| gm_rp | at least 4 | 8.99 | 5.46 | 10.82 |
| loop_gain | at least 1.1 | 2.18 | 1.33 | 2.66 |
| core_density_ma_um | 0.1 to 0.2 | 0.109 | 0.115 | 0.114 |
| bias_step_envelope | at least 0.5 | 0.989 | 0.928 | 0.993 |
| bank_loss_share_coarse0 | under 0.1 | 0.0056 | 0.0032 | 0.0089 |
| device_v_max (V) | at most 1.6 | 1.341 | 1.286 | 1.556 |
| msb_on_settle_ps | at most 100 | 65.2 | 72.1 | 61.8 |
| bit_skew_ps | at most 20 | 10.7 | 13.6 | 6.7 |
| coarse_off_step_mv (carry bench) | | 44.8 | 37.9 | 53.0 |
| unit_on_off_ratio | | 3.44 | 3.53 | 3.30 |
| off_bottom_v, off_peak_v | | 0.066, 1.322 | 0.078, 0.874 | 0.063, 1.556 |
| off_discharge_na | | 17.5 | 13.0 | 23.5 |
| gate_amplitude_v, tap_amplitude_v | | 0.866, 0.467 | 0.546, 0.220 | 1.040, 0.558 |
| fine_lsb_mhz | | 0.196 | 0.228 | 0.198 |
| coarse_step_mhz | | 5.92 | 6.53 | 5.28 |
| f_lock_m40_ghz, f_lock_125_ghz | | 3.9897, 4.0158 | 4.0198, 3.9996 | 3.9988, 4.0713 |
| drift_mhz_max | at most 0.5 a run | 0.477 | 0.469 | 0.363 |
| off_bottom_move_mv, off_bottom_gap_mv | | 31.0, 21.8 | 24.4, 34.2 | 24.3, 17.9 |
| ngspice CPU (s) | | 1328 | 1827 | 1112 |

The worst overlap now lies between codes 0 and 1 at every corner, where the coarse step is
largest against the fine range, and no longer at the 63 to 64 carry. It is thin at tt and ss,
because the smaller C1 lowered the tap ratio and with it the fine bank's share of the tank.

The largest device voltage at ff is that of an off unit's node at its equilibrium, the VDS and
VDB of its discharge device and the VSB of its pull device. At tt and ss it is a device of the
MSB's driver (xd6.xyn), whose internal nodes swing about 0.1 V beyond the rails. The bare
gate-to-bulk voltage of the core device XM1 reaches 2.180, 1.766 and 2.407 V at tt, ss and ff,
while its channel is inverted. The kit gives no limit for that case, so it stays a listed open
item.

The bench's CPU time rose from 696, 896 and 718 s to 2570, 2634 and 2275 s with the 127 units,
and fell to 1328, 1827 and 1112 s with the matched bit drivers, which hold 140 transistors fewer
than the kit flops and their tapers. One frequency run of 11 ns at coarse 0 and tt, made outside
the bench with its own routine, took 54 s of CPU before the 127 units and about 105 s after
them, with the kit flop drivers.

### Default code 8, tried and dropped

These figures predate the bank redesign (C1 of 1.39 pF, weight-scaled units).
The same runs at code 8 (`--out /tmp/bank/r1_C`) gave a loop gain at ss of 1.42 against 1.36
at code 10, but the core fell below 0.1 mA/um at every corner (0.0894, 0.0952 and 0.0926 at tt,
ss and ff), and device_v_max at ff rose from 1.70 V to 1.73 V, because the gate amplitude at ff
did not fall (1.007 V a side against 0.989 V). The overlap was 42.0, 21.9 and 54.9 %.

With the limiter and the isolated wells the loop gain at ss is 1.63, 1.66, 1.60 and 1.41 at
codes 8, 10, 12 and 15 (dco bench, loop_gain_bN), so code 10 sits at the slow corner's optimum.

### Crossings

The crossing bench (`benches/crossing.py`, signoff bench `crossing`) runs the DCO level with
its own bias_gen, the bank clock from a kit inverter, and on the taps what pll_analog hangs
there (cml_div2, tspc_div16, clk_mux with SEL low and the detector), with pll_analog's wire
loads, at two crossings of the specification's ranges, each with its own models: ff devices
with bcs passives, 1.14 V and 125 C, and ss devices with bcs passives, 1.14 V and 125 C. Each
run starts from a 1 fC differential kick and lasts 40 ns. The bench steps the bias code up
from the logic's reset code as the start-up check does, at coarse 0 and 127 with the fine
code at 32, accepts the first code at which DIV comes exactly 32 tap periods apart at both
ends, adds the reset margin, and checks DIV at both ends and mid band at that code. It prints
`NAME_started` (the DCO starts at both ends at every code from the first to the one a cold
start sets) and `NAME_div_ok`, which are project rows.

| Figure | ff devices, bcs | ss devices, bcs |
|---|---|---|
| code accepted, code a cold start sets | 10, 11 | 10, 11 |
| started, div_ok | 1, 1 | 1, 1 |
| taps at code 11, coarse 0, 64 and 127 (mV peak a side) | 348, 311, 276 | 378, 330, 281 |
| frequency at code 11, coarse 0 and 127, fine 32 (GHz) | 4.362, 3.738 | 4.363, 3.724 |
| ngspice CPU (s) | 1672 | 1663 |

These are from the schematic, `python3 benches/crossing.py fast_hot slow_passive --jobs 3`
on the tree of this change. Before the mend the same bench found no code from 10 to 15 that
divided at both ends at either crossing (Problems met). At the fast crossing's band bottom the
divider failed with 253 mV a side and divided with 276 mV (Problems met), so the margin there
is small. The bench does not
run the band search or the loop on transistors at the crossings. It shows the start-up check's
condition and divider edges across the band at the code the loop runs at.

The third crossing, ss devices with wcs passives at 1.14 V and -40 C, is in the bench's list
(`python3 benches/crossing.py slow_cold`) but not in signoff's command. Two of its points were
run by hand with the bench's `point` routine: at code 11, coarse 127, fine 32 the DCO runs at 3.433
GHz with 451 mV a side and divides, but at code 10, coarse 0, fine 32 it runs at 4.126 GHz
with 505 mV a side while tspc_div16's internal clock stays flat, so DIV stops. That divider
fault is listed in `signoff/pending`.

## Source-node conductance budget

This budget predates the bank redesign (C1 of 1.39 pF, weight-scaled units). At ss (1.14 V, 125 C), coarse 127, fine full and code 10, the tank's differential loss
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
step of the code adds to it. The core's bulks now sit on its sources, so the gmb term is gone. These figures come from one AC run of the bench's own routines
(small_signal and bank_admittance) and a coil-alone AC run, made for this note outside the
bench, on the schematic at ss.


## Tail VDS margin at 1.14 V and 125 C

The tail's VDS at ss is 0.305, 0.261, 0.223 and 0.175 V at codes 8, 10, 12 and 15 (dco bench,
tail_vds_v_bN), which is the tap voltage less the switch drop. The kit model's saturation
voltage of the largest bit is about 0.207 V at code 10, so the tail leaves saturation between
codes 12 and 15 and the loop gain falls from 1.60 to 1.41 there.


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
flop's slave node held by a testbench source at its bit (now each driver's SLAVE node), and every node of that solution becomes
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

### Units that had just switched on were still settling
The weight-scaled bank discharged an on unit's nodes only through pull devices biased near
threshold, so a unit that had just switched on kept settling for nanoseconds, and the 63 to 64
carry measured 1.4 steps at tt and 1.9 at ss in the running DCO. Its MIMs of weight 2 and up
were also narrower than the kit's 1.14 um. The bank is now 127 identical units, each with a
minimum discharge device on each node whose gate is the bit line, and the worst overlap has
moved from the carry to the top of the band (see the results). An AC run of the bank alone at
its operating point, made outside the bench, gave a 63 to 64 step of 1.000 mean steps at tt.

### An off node crept up on its leaks
With the pull devices alone holding an off node, nothing but a leak of about 1 pA lowered it,
so its bottom crept up over about a tenth of a millisecond and its peak with it. The discharge
device's gate sits at VOFF instead of VSS, so it sinks about 20 nA in an off unit, and the bench
judges the off nodes at the bottom that balances that current, never at the end of a run.

### The clear bits were checked against VSS
The dco and loop benches refused a run whose clear bits' gate lines were not at VSS. They now
compare them with the bank's off level, which each run prints.

### A parent's netlist kept its children's old sizes
`make build` netlisted a schematic only when its own file changed, while coarse_bank's
netlist holds copies of coarse_unit and coarse_driver, so a change to a driver left the bank's
netlist stale. Every netlist now depends on every schematic and symbol in `cells/`.

### The off level slowed the falling bit lines
With the last NMOS of a driver at 0.3 um a unit of weight and its source on VOFF, it had only
VDD less VOFF of gate drive and a body bias, and bit 0's line took about 0.8 ns to fall at tt.
That NMOS is now 0.9 um a unit of weight.

### A carry moved VOFF by tens of millivolts
At the 63 to 64 carry the falling lines of bits 0 to 5 put about 0.3 pC into VOFF. With 3.9 pF
and 2.8 uA in MO, VOFF rose by about 70 mV at tt and recovered over about 100 ns. With 7.4 pF
and 11 uA in MO (800 fingers) it rises by 42 mV at tt, 35 mV at ss and 49 mV at ff (the bench's
carry run) and recovers over about 25 ns, during which the off nodes' discharge current is
higher and their bottoms sit lower. A larger capacitor lowers the step but lengthens the
recovery, so the area of the step is set by MO's current. This remains open. With the
matched bit drivers the carry bench gives 41.0, 37.9 and 49.2 mV, against 47.4, 40.1 and
54.4 mV for the kit flop drivers by the same measure. The recovery was not measured again.

### The new bank moved the band down
The identical units with k near 0.72 add about 21 fF of off capacitance to the tank, so with
C1 at 1.39 pF the band fell by about 2.5 %, and band_high at ss came to 4.072 GHz. C1 is now
1.21 pF (28.4 um square), which took the band up by about 2 % at every corner. It also raised
the gate amplitude at ff from 0.98 to 1.04 V a side and lowered the tap ratio from 0.61 to
0.58, which shrinks the fine range's share of the tank.

### The off nodes peaked at 1.605 V at ff
With VP's replica source lifted by 0.1 V, the off nodes' bottom settled at 0.109 V at ff and
their peak at 1.605 V, over the kit's 1.6 V on the discharge device's VDS and VDB and the pull
device's VSB (run `signoff sim signoff/pll.toml dco --corner ff`, schematic). The lift is now
0.05 V, which lowers the bottom to about 0.06 V.

### The bank's check refused VOFF at ff and 125 C
MO holds the discharge current rather than the level, so VOFF falls to 0.14 V at ff and
125 C, and the bench's sanity window of 0.2 to 0.45 V stopped the drift run there. The window
is now 0.05 to 0.6 V.

### The MSB's units settled about 0.1 ns after its gate line
The first run of the carry gave 97 ps at tt, 114 ps at ss and 67 ps at ff from the MSB's gate
line crossing mid-swing to its unit's nodes staying within 0.1 V of VSS, with a two-stage
driver. The first three attempts below were run with the bench's carry_step routine outside
the bench at each corner, and the last is the dco bench's own result.

| Driver of D | tt | ss | ff | Bit skew at tt |
|---|---|---|---|---|
| two stages, first the square root of the weight | 97 ps | 114 ps | 67 ps | 182 ps |
| three stages, each a cube root of the weight above the last | 96 ps | 115 ps | 67 ps | 161 ps |
| the same with the PMOS doubled | 99 ps | 118 ps | 67 ps | 134 ps |
| the same with the first two stages larger again (kept) | 80.5 ps | 94.9 ps | 60.0 ps | 166 ps |

The rest of the time is the minimum discharge devices taking about 5 fF a node from about
0.6 V, so the last driver is kept, with ss 5 ps inside the row. The larger early stages load
the flops of the upper bits, which is why the skew grew again.

### Frequency runs drifted while the off nodes rose
Off nodes that start from the operating point reach their equilibrium from below, and the
last tens of millivolts take about 10 ns (about 5 fF times 35 mV over 20 nA). In the first
full runs the frequency still rose by up to 0.75 MHz at tt and 1.1 MHz at ss between the
halves of a window, and such a run was repeated with a window 8.5 ns later. A run that misses
is now repeated from its off nodes' equilibrium, which the first run gives, with the same
window.

### The bits crossed over 166 ps at the carry
Each bit's kit flop drove a taper sized by the cube root of the weight, so the flops of the upper
bits saw the heaviest loads, and the wire loads (9 to 72 fF) did not follow the unit count. At
the 63 to 64 carry the seven gate lines crossed mid-swing over 166, 236 and 125 ps at tt, ss and
ff, the MSB last. The drivers are now the matched circuit of the bit drivers section. Its sizing
went through the runs below, of the carry deck at tt, made outside the bench with the same deck.
They are the main steps. Further runs of the same kind at all three corners set the fixed shares
and the balance of the rising and falling paths.

| Driver | Bit skew at tt |
|---|---|
| three stages after the clock, slave and inverters scaled with the D line | bit 0 failed to latch, its keeper outweighed the minimum master |
| the same, larger slave and master, long keepers | 85 ps, the CLK edge took 250 ps under about 150 fF of clock gates |
| five stages after the clock, all scaled with the bit's load | 68 ps, bits 0 and 1 slowest |
| the same, unit load refitted to 1.1 fF on the falling bits | 15 ps, but msb_on_settle_ps 101 |
| larger final stage and DB stage | 25 to 36 ps, bits 5 and 6 slow again |
| fingers of at most 2 um | 64 ps, bits 0 to 3 now slow |
| fixed shares for the keepers and small junctions, rise path faster | 14.9 ps (12.7 and 10.7 ps at ss and ff, bench runs), but 24.2, 39.7 and 19.2 ps on the reverse carry |
| unit load 0.9 fF, larger fixed shares in CLKB and the PMOS stack, even finger counts (kept) | 14.0 ps (13.6 and 6.9 ps at ss and ff), 6.3 to 11.4 ps on the reverse carry |

### A long single finger slowed the upper bits
The final and DB stages of bits 5 and 6 were drawn as single fingers of 20 to 77 um. A driver
alone on its units, with the tank nodes at DC, took 415 ps to its falling edge at bit 6 against
292 ps at bit 4, and making those stages larger made it slower. The delay of a finger's gate grows
with the square of its width, so it does not scale with the load. Every width is now split into
fingers of at most 2 um, which took bit 6 to 274 ps in the same run. That run was made outside
the bench.

### The tail filter took tens of microseconds after enable
The tail filter's 7.6 us time constant left the tail's gate line at about 16 % of its level
at the end of the sequencer's first start-up check (design review, finding 43). A switch across the filter's resistor, closed by
a one-shot in bias_gen for about 0.5 us after every enable, now brings the tail within 2 % in
0.21 to 0.36 us.

### A 4 um switch left the filter short at ss
At ss, 1.14 V and 125 C the switch's channel sits near 0.63 V with 1.14 V on its gate, and a
4 um NMOS measured 7.3 kohm there. In a trial deck outside the bench, the tail was still at
least 3.6 % low 0.5 us after EN and then recovered only at the filter's own time constant. A
32 um NMOS (0.91 kohm) cured ss at 125 C.

### The NMOS switch did not close at ss and -40 C
At ss and -40 C the mirror node sits at 0.63 V and the threshold is higher, so the 32 um NMOS
measured 14 kohm, and the bench's tail run there ended 5.8 % short with tail_settle_us at its
2 us lower bound. The switch became a transmission gate of a 16 um NMOS and a 32 um PMOS, with
a minimum inverter in colpitts_core for the PMOS gate, and settles in 0.36 us there.

### The PMOS switch leaked into the filter at ss and 125 C
With its n-well on VDD, the PMOS's diffusion on IBF leaked about 1.7 nA, which moved IBF by
0.70 mV across RF at ss and 125 C. The well now sits on IBIAS, where the leak goes into the
mirror node, and the offset is 1.2 uV. The PMOS lost its body effect too, which lowered its
resistance at ss and -40 C from 1.1 to 0.47 kohm with SFN.

### The tail's last value hid an unsettled filter
The trial deck first took the tail's final current from the end of its run. A filter left a
few millivolts short after the switch opened decays over 7.6 us, so the end of a 3 us window
still carried that error and the settling time came out short. The bias bench now takes the
final current from the operating point with EN high.

### At 1.14 V and 125 C the loop could not start
With fast devices, or with slow devices and low rppd, the beta multiplier's current rose with
the mobility's fall and as 1/R^2, and the tail left saturation at code 10, 1.14 V and 125 C.
The loop gain and the tap swing then fell as the code rose. The crossing bench (schematic,
commit 43a7853) found no bias code from 10 to 15 at which the divider counted at both band
ends: at the fast crossing the DCO ran with 130 to 210 mV a side on the taps, too little for
cml_div2, or died away, and with slow devices and bcs passives it died away at the bottom of
the band at every code. The start-up check begins at code 10 and only steps up, away from the
codes that worked.

The attempts below were judged by the small-signal loop gain at coarse 127, fine full (AC runs
of the dco bench's deck, made outside the bench), except where a bench is named.

| Attempt | Slow devices, bcs, codes 10 and 11 | Fast devices, bcs, codes 10 and 11 | Outcome |
|---|---|---|---|
| as built | 0.88, 0.82 | 1.09, 1.01 | no start at the slow crossing |
| core bulks on their sources | 1.07, 0.99 | 1.36, 1.24 | still no start at the slow crossing |
| the same, tail units twice as wide | 0.89, 0.80 | 1.02, 0.94 | tap ratio 0.50, band 6 % lower, worse |
| bulks on sources, mirror reference 6 um (17 % less current) | 1.54, 1.46 | 1.71, 1.66 | core at 0.098 mA/um at ss, under the 0.1 floor |
| headroom limiter, bulks on VSS | 1.24, 1.18 | 1.33, 1.27 | crossing bench: 172 and 204 mV a side at the band bottom at code 11, no DIV |
| headroom limiter and bulks on sources | 1.57, 1.49 | 1.64, 1.57 | crossing bench: both crossings start and divide |

The isolated wells raised the amplitude at every corner and put 55 fF on each tap, so the dco
bench then missed four rows: band_high at ss (4.092 GHz), the overlap at tt and ss (45.4 and
44.5 %), device_voltage at ff (1.651 V on an off unit's discharge device) and coarse_on_settle
at ss (103.5 ps). These dco bench runs, each at tt, ss and ff, followed, the drain feed of rppd
unless named:

| Change | band_high at ss (GHz) | overlap at tt, ss (%) | device_v_max at ff (V) | msb_on_settle_ps at ss |
|---|---|---|---|---|
| drain feed 33 ohm | 4.088 | 44.9, 46.8 | 1.610 | 102.5 |
| drain feed 36 ohm | 4.086 | 48.0, 48.0 | 1.588 | 101.0 |
| 33 ohm, varactors l 0.22 um | 4.088 | 53.1, 54.6 | not run | 103.0 |
| 36 ohm, varactors l 0.22 um, coil 3.9 nH | 4.137 | 55.5, 55.5 | 1.587 | 86.1 |
| the same, discharge devices 0.3 um | 4.111 | 56.7, 56.7 | 1.546 | 72.3 |
| 41 ohm of rhigh, varactors l 0.22 um, coil 3.9 nH (kept) | 4.137 | 56.7, 55.5 | 1.554 | 86.1 |

The larger, higher tap swing depletes the on varactors near its peaks, which took the fine
range down by 13 % at tt, so the varactors are 10 % longer. The 3.9 nH coil lifts the whole
band by 1.3 % without moving the fine range against the coarse step. The wider discharge
devices also met every row but lowered the band by 0.6 % and widened the bit skew at ss to
18 ps, so the bank was left as it was.

A fixed drain feed could not serve both ff and the fast crossing, where the core carries a
third more current. With the crossing bench's deck at ff devices, bcs passives, 1.14 V, 125 C,
code 11, coarse 127, the taps swung 278, 253, 227 and 196 mV a side with 27, 30, 33 and 36 ohm
of rppd, and cml_div2 divided only at 27 ohm, which fails device_voltage at ff. With bcs
passives the rhigh feed gives about 36 ohm at ff (-40 C) and 25 ohm at that crossing (125 C),
where the same run gave 276 mV a side and divided.
