# Logic design notes

The figures below come from the logic bench (`python3 benches/logic.py`), which runs the RTL in
Icarus around the phase-domain plant at the tt tuning (5.3 MHz coarse step, 200 kHz fine step)
unless a case says otherwise. The bench's case that showed each failure is named with it.

## The gear ladder wound up the integrator
With a fixed dwell and Ki = Kp/16 in the high gear, slewing a 300 ps error wound the integrator 8 LSB
past its target. The ladder shifted anyway and left the tracking gear an error of 5 LSB that it could
not pull in, and the time error grew to 3.9 ns. A gear is now left only after its dwell and a
balanced 64-cycle window.

## Acquisition railed after the restart
With Ki = Kp/32 in the high gear, a residual of +16 LSB after the search (160 kHz fine step) and the
divider restarting 400 ps late, the integrator sat at its rail for 24 cycles and left acquisition at
53.4 LSB against a target of 48.0 (`acquisition_residuals`). The window that ended acquisition had
balanced signs only because the phase slewed through zero in its middle. The integrator is now
preset from the search's last window, its integral path waits for the first sign reversal after the
restart, gear 0 has Ki = Kp/64, and acquisition ends only on a steady window whose mean control word
lies within 1 LSB of the window before it. The same case now loads 48.2 LSB with no cycle at a
rail.

## A mean load threw away a re-centring
A warm start in gear 0 with the target at fine code 4 never locked and raised no flag
(`rail_targets`). The shift into tracking loaded the window mean on the same edge at which the first
re-centring fired, so the coarse code stepped while the load discarded the integrator's jump of
26.5 LSB. The short ladder could not take up the rest, and the time error ran away in tracking,
where loss of lock counts only after a first LOCK. Re-centring now waits while a load is pending,
and a first LOCK that does not come within 1024 cycles of entering tracking ends in
`LADDER_TIMEOUT`. Since gear shifts wait for a steady window, the targets at fine codes 4 and 60 end
in `LADDER_TIMEOUT` in gear 0, whose control word clips at the rail on every cycle of one sign, and
the targets at 8 to 56 lock, re-centring in tracking where needed.

## A one-sided window is no loss of lock
A stopped divider holds the latched state still, which reads as exactly 16 counts a cycle, so a dead
DCO cannot be seen in the count. Dropping LOCK on a window of 56 equal signs or more caught it, but
it also dropped LOCK after every re-centring (`recentre_carry`): the tracking gear pulls a residual
offset of about 0.7 ps for more than 64 cycles with nearly all signs one way. LOCK now falls on a run
of 512 equal signs (`LOCKDET.RUN_LIMIT`). LOCK falls 512 cycles after the DCO dies
(`dco_dies_after_lock`).

## The loop bench's settling run ended before LOCK
The first loop bench run at tt with the sequencer (`signoff sim signoff/pll.toml loop --corner tt`,
behavioural DCO and dividers fitted to the schematic) printed `locked = 0`. The warm start in the
500 kHz gear slewed about 90 ps, wound up the integrator and overshot, so gear 1 shifted only at
cycle 192 and tracking began near cycle 250. LOCK, which now comes in tracking only, had not risen
by the end of the 320 cycles. The same start was then run in cocotb at the first cut's fitted tuning
with the state inputs held as in that deck. Three changes brought LOCK from no lock within 320
cycles to cycle 242 to 258 for starts of ±100 ps: the windows slide by 16 cycles, the integral
path is held from a warm start to the first reversal, and a gear shifts only on a steady window,
whose halves both balance. A window that slewed through zero balances only as a whole, and its mean
had left the integrator 1.5 LSB off at the shift into gear 2. A start 150 ps away still locks too
late for that run. The loop bench rerun at tt then printed `locked = 1`, with LOCK high from cycle
259 of the settling run.

The reset synchroniser releases the logic one edge later than before, and the warm start held in the
wrapper's reset values holds `restart` until then, so the divider restarts one cycle later. The
ten-cycle transistor run of that rerun counted 8 divided cycles after the restart, each of 32 DCO
cycles, which is the fewest its check accepts.

## Start-up band at the slow corner
The count limits of 56 to 74 divided cycles over 64 reference cycles put the slow corner's lowest
band edge (about 3.51 GHz, 56.1 cycles) on the limit. They are 54 and 76 (3.375 to 4.75 GHz). A
divider running free at 110 MHz still reads 56 cycles at both ends of the coarse range and is
refused because the count does not fall.

## Package constants in port connections
Icarus turned package constants written inside port-connection expressions into implicit wires.
They are computed into local signals first.

## d_cosim ports wider than 32 bits
The Icarus shim passes at most 32 bits a port and silently gives zeros above that. The co-simulation
wrapper splits its outputs into ports of 8, 32, 32 and 6 bits.

## d_cosim library arguments
`lib_args=["libvvp", "ivlng"]` fails here with "Unable to find a `ivlng.vpi' module" and only a
warning, after which every output stays at 0. The decks use `lib_args=["libvvp"]`, and the ngspice
runner treats "Unable to find" and "mismatched XSPICE" as errors.
