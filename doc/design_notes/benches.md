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
