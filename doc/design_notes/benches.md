# Bench infrastructure notes

## ngspice accepted a broken instance line
A capacitor line with no value printed only "is not a valid capacitor instance line, ignored" and
the run went on without the part. The runner in `pll/spice.py` now treats that message as an error.

## A deck title failed its own run
ngspice echoes the title, so a title containing "error" matched the runner's error pattern. The
runner skips the lines that repeat the title.

## Figures read across line breaks
The pattern for 'name = number' lines matched across a newline, so a name and a value on two lines
were read as one figure. It now matches within a line only.

## The corner header ignored the crossing settings
The generated header took temperature and supply from the corner table and ignored SIGNOFF_TEMP and
SIGNOFF_VDD, so a crossing run had to bring its own header. It now uses them.

## A run read a half-written .spiceinit
Once the loop and model benches ran their independent DCO runs side by side, a CI run failed in
the model bench at ss: ngspice reported "Unknown model type psp103va" for the run
dco_c27_f0_b11, because each run rewrote the folder's .spiceinit (the OSDI load lines) while
another ngspice was starting and read it half written. Without the sign-off's header and
netlist, the corner header and cells.spice were rewritten the same way. These files are now
written to a temporary file and swapped in whole (`spice.write_whole`), and left alone when
their text is unchanged; `tests/test_spice.py` reads the file from two threads while it is
rewritten 200 times, and fails on the old plain write.
