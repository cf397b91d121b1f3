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
