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
