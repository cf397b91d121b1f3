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

## CI did not end within 120 minutes with the 127-unit bank
With the redesigned coarse bank the DCO holds 1428 transistors (635 in the coarse units, 238 in
the bank's seven flops), and a DCO run costs about three times its earlier CPU. A CI run on a
clean clone was stopped at its 7200 s limit during `signoff run signoff/pll.toml`. Two of the
benches did the same work at each corner: the pn bench and the model bench each ran the whole
phase-noise measurement (about 65 CPU minutes a corner at tt), and the loop and model benches
each ran the same DCO fit runs (about 19 CPU minutes). Both now go through
`spice.shared`: a result is kept in build/shared under a digest of its inputs (the header's and
the cells' lines without comments, the DCO levels, the deck, and for the phase noise the
measurement's own code), and the first bench to ask makes it under a file lock while one that
asks meanwhile waits and reads it. A changed netlist, corner, deck or measurement gives another
key and is run anew. The pn bench lists the model bench's cells, so both read one netlist.
`tests/test_spice.py` checks that two copies of a file with other comment lines give one key,
that a changed value or a missing file does not, that a failed run keeps nothing, and that a
caller that waits reads the first caller's result instead of running again. The CI run that
follows this change is recorded in the README.

## The loop bench started last and ran longest
The sign-off starts the benches in the order of the limits' rows, so the loop bench, whose
transistor run is the longest single simulation, waited about 40 minutes for a free slot behind the
dco, model and pn benches and then ran for about 45 more (CI run of commit 23b64d0). The model
bench starts with the first benches at the same corner and spends most of its time waiting for the
phase noise. It now begins the loop bench's settling run and its transistor run (with the preset
runs of the whole deck before it) in threads as soon as its DCO is fitted, and keeps their waves in
build/shared under a key of the corner, the cells, the levels, the logic's sources, the preset and
the bench's own code. The loop bench asks for the same key and reads the waves, or runs them itself
when the model bench has not. The checks of both runs stay in the loop bench. Each run's CPU time
is now read from its own process (`os.wait4`), because the children's total of the bench also
counted the runs of the other threads.
Run together at tt (`signoff sim signoff/pll.toml model loop --corner tt -j 2`), the model bench
made the settling run (436 s of CPU) and the transistor run (1384 s) and the loop bench read both,
with the same figures as before the change (locked 1, model error 7.2 %, 13.75 mW, slope changes
7.51 and 7.05 ps against 8).

## A planted fault's patch stopped applying
The patch of dco_tail_bit_open carried no context after its last change, because that line was
once the last of colpitts_core.sch. Once the fast-settle switch's devices were added after it,
`patch` refused the hunk, and the sign-off would have failed the fault as not planted. The patch
was remade with context on both sides, and `tests/test_fault_patches.py` now checks that every
patch in tests/faults applies to the tree (a dry run) and opens with its test-bug line.
The CI run of commit a26e0ae, the first with this change and the matched coarse bit drivers, took
73.3 minutes against 88.5. Its loop benches read both runs from the model benches at every
corner and spent 22 to 27 s of their own ngspice CPU.
