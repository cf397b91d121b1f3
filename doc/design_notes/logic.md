# Logic design notes

## The gear ladder wound up the integrator
With a fixed dwell and Ki = Kp/16 in the high gear, slewing a 300 ps error wound the integrator 8 LSB
past its target. The ladder shifted anyway and left the tracking gear an error of 5 LSB that it could
not pull in, and the time error grew to 3.9 ns. A gear is now left only after its dwell and a
balanced 64-cycle window, and Ki is Kp/256 in the high gear and Kp/128 in the others. The logic
bench passes residuals of ±16 LSB with ±500 ps of phase.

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
