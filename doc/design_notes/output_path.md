# Output path design notes

The output path is not finished. At tt its first cut drives the 50 fF spine at 4 GHz and 2 GHz,
but the narrowest-pulse case cuts a pulse to about 50 ps, and at ss the buffer gives no output.
A second cut retimes the enable correctly at tt, but its 4 GHz duty cycle is 64 %. Both findings
stand in the pending list.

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

## The buffer lacks gain at ss
At 1.14 V and 125 C the inverter chain after the amplifier loses gain at 4 GHz and its DC level
drifts until OUT sits at VDD. A CML gain stage ahead of the converter, or per-stage DC restoration,
is the next step.
