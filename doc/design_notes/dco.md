# DCO design notes

## The planned core could not start
At 0.15 mA/um the 43 um core device left its source at 0.29 V at tt and 0.18 V at ss, which gives the
tail no headroom, and its gm was only 28 mS. The Colpitts factor 1/(1+x^2), with x = gm/(w(C1+C2)),
also caps the negative conductance near w Cs/2, so even 86 um gave gm_rp 3.46 at ss. The core is now
258 um wide at the same 6.5 mA a half (about 0.025 mA/um), and gm_rp is 4.94 at tt and 4.45 at ss
(schematic, `python3 benches/dco.py`). The specification's bias near 0.15 mA/um is therefore not met,
and the item stays on the pending list.

## The bank's tuning range fell short
Each rppd bias resistor adds about 47 aF/um at the switch's drain, so the on/off capacitance ratio of a
coarse unit came to about 2. C1 and C2 were reduced to 1.02 pF and 1.15 pF drawn, and the rppd bias
resistors to 0.5 um by 55 um (29 kohm), traded against bank loss at coarse code 0. The bench prints
gm_rp_coarse0 for that reason.

## The upper coarse bits came out heavy
With ng scaled by the bit weight, shared diffusions made the large bits about 8 % heavier per unit,
and the 127 to 128 carry was 1.63 LSB. The weight-scaled switch keeps ng=1, and the carry is now
1.04 LSB in the small-signal run.

## The gm-cancelling AC run found a wrong operating point
The source that cancels the core's gm in the AC run settled at vgs of -9.3 V. It is now driven by a
copy of vgs that is high-passed far below the band, and the bench checks that gm agrees between the
two runs.

## The tail loaded the tank
The tail added 0.94 mS across the tank. Its length went from 0.2 to 0.35 um.

## The transients were too slow
rfmode=1 selects the non-quasi-static varactor model and about doubled the CPU time. The varactors
use rfmode=0, and the transients use KLU.

## The planted tail fault crashed the bench instead of failing the row
With the tail's MSB devices left open, the bench measured gm_rp 3.08 and a decaying start-up
envelope, then exited with an error, so sign-off discarded every figure and counted the fault as a
crash rather than a catch. The bench now stops after the start-up check with gm_rp and the growth
printed, and leaves the band figures unprinted, so their rows fail as not measured.

## A redesign at 0.1 mA/um with a 4 nH coil did not start at ss
A second core was sized for the specification's current density and is not adopted, so the cells
above remain the first cut. It used a 4.0 nH coil (Q 10 at 27 C with aluminium's 3.9e-3/K on its
series resistance, so Q 7.2 at 125 C), a 55 um core at 0.106 to 0.112 mA/um, C1 0.66 pF and C2
0.48 pF drawn, a tail DAC of 96 um by 0.5 um units with its gates held on the mirror node and each
bit switched in its source, a 7-bit bank of 127 units of 3.2 fF with one minimum pull device a
side (gate at VDD/2) and retiming flops, and 64 fine varactors of 1.9 by 0.13 um. It was run on
the schematic with bias from bias_gen and the real divider and mux on the taps (`signoff sim
signoff/pll.toml dco --corner X` on its own branch).

| Figure | tt | ss | ff |
|---|---|---|---|
| current density (mA/um) | 0.106 | 0.112 | 0.109 |
| gm_rp, with (C1+C2)^2/(C1 C2) from the tap ratio | 7.15 | 4.44 | 10.23 |
| small-signal loop gain at the band bottom | 1.44 | 0.88 | 2.00 |
| f_low / f_high (GHz) | 3.651 / 4.347 | not measured, no start | 3.770 / 4.491 |
| largest device voltage (V) | 2.18 | 1.50 | 2.34 |

Three attempts at the ss start-up were recorded: a 52 um core at 0.125 mA/um (loop gain 0.90),
tail gds cancelled from the opposite tap (dropped, because the tail alone showed a negative loss
conductance at ff), and 58 to 62 um cores with 0.5 and 1 um tails (0.87 to 0.96). The tank sets
the ceiling. With Q 6.3 at the band bottom and the bank's off capacitance, C1 in series with the
source node is under half the gate's capacitance, which caps the loop gain near 1.4 before the
source conductance, and the tail's 4.7 mS at 26 mV of VDS margin takes most of the rest. Four
attempts at the device voltage failed too, because an off unit's switch carries 1.54 times the
gate amplitude and bias_gen gives nearly the same current at ff and -40 C as at ss and 125 C,
where R_P differs by two. An amplitude loop on a fast part of the tail, or a bias code chosen from
a measured amplitude, is the next step.

The redesign also showed that gm_rp can pass its row while the DCO does not start. The tail
drains and tap loads make the effective C2 about 1.6 pF against C1's 0.66 pF, so (C1+C2)^2/(C1 C2)
is 5.06 and gm_rp of 4.44 at ss is a loop gain of 0.88. A loop-gain figure of at least 1 must
stand beside gm_rp once C1 and C2 differ.
