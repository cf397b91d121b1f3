# DCO phase noise

The pn bench estimates the phase noise of the DCO from its impulse sensitivity function (ISF)
and the noise of its devices at the bias points of one cycle. ngspice has no periodic noise
analysis and its devices are silent in a transient, so every figure here is an estimate from
simulated sensitivities and device noise, taken on the schematic. The bench runs the DCO at the
default bias code 10, biased from bias_gen, with cml_div2 and clk_mux on its taps as in the PLL.
The routines are in `pll/phase_noise.py` and the bench is `benches/pn.py`.

## Running the bench

Run `make build` first, then one corner with

```
signoff sim signoff/pll.toml pn --corner tt
```

You can also run the script itself, which can draw L(f) by source:

```
python3 benches/pn.py [FOLDER] [--jobs 2] [--plot FILE] [--step-ps 5]
```

With `--jobs 2` two ngspice runs go at once, which halves your wait and leaves the CPU time as it
is. The bench prints these figures:

| Figure | Meaning |
|---|---|
| pn_1mhz_dbc | L(f) at 1 MHz, the specification's phase-noise row |
| pn_100khz_dbc, pn_10mhz_dbc | L(f) at 100 kHz and 10 MHz |
| pn_1mhz_harmonic_dbc | the part of L(1 MHz) from noise near the carrier and its harmonics (the 1/f^2 part) |
| pn_share_GROUP_pct | each group's share of L(1 MHz) |
| pn_f_ghz, pn_coarse_code, pn_fine_code | oscillation frequency and codes of the run |
| pn_kick_linearity_pct | a kick at twice the charge against a single kick at the same phase |
| pn_tap_dc_kick_mrad_pc, pn_tap_dc_step_mrad_pc | dc term of the tap ISF from the kicks and from the common-mode step |

The groups are core (the pair whose gates sit on the tank), tail (the rest of colpitts_core: the
tail DAC with its mirror reference and gate switches), coil, banks (coarse and fine), bias
(bias_gen) and loads (cml_div2, clk_mux and the current mirror on bias_gen's spare output).

## Method

The kicks, the current step and the elements that hold nodes in the noise deck belong to the
testbench, which drives the DCO with them the way a noise current would. None of them is part of
the design.

### Tuning

Three transients of 6 ns find the coarse code nearest 4 GHz with the fine code at mid-range,
where the loop keeps it by re-centring. The first two run at a quarter and three quarters of the
coarse range, the third at the code that 1/f^2 linear in the code gives, and one secant step from
there sets the code. The frequency of a short run lies about 0.2 % above the one the DCO settles
to, because the tail's mirror node takes some tens of nanoseconds to settle, so the run ends 5 to
8 MHz below 4 GHz.

### Impulse sensitivity

The ISF h(θ) is the lasting phase shift per unit charge injected into a node at phase θ, in
rad/C. Every noise current of the DCO reaches the oscillation through four ports, the gates GP
and GN and the source taps SP and SN, so the ISF is measured at these alone. One transient
carries 20 kicks into GP (20 fC each) and 20 into SP (40 fC each), 4 periods apart and stepping
1/20 of a cycle, then a kick into GP at twice the charge, 4 periods after the last single one.
Each kick is a 10 ps triangle of current. A second transient without charge (the same sources at
zero, so the time steps match) is the reference. The phase is read at every zero crossing of
V(GP) - V(GN), refined on a cubic through four samples:

```
phi(t_k) = -2 pi f0 (t_k,kicked - t_k,reference)
```

A kick also moves the amplitude, which relaxes over about 1 ns and pulls the phase as it goes.
Between kicks the phase less this pull is constant,

```
phi(t) - a dA(t) - b dA'(t) = c_j          for t between kicks j and j+1
h(theta_j) = (c_j - c_(j-1)) / q_j
```

where dA is the fundamental's amplitude against the reference and a, b are fitted over all kicks
to the drift inside each window. The kick phase θ is taken on the kicked run, after the rising
crossing of V(GP) - V(GN) that precedes it. A Fourier series of six harmonics is fitted to the 20
samples of each port. GN and SN take the ISF of GP and SP half a cycle on, and the bench checks
that each pair's waveforms agree within 5 % of the swing half a cycle apart.

The dc term of the tap ISF sets how low-frequency noise at the taps moves the frequency, and the
kicks misjudge it, because the tail's gate line settles far slower than the 1 ns windows between
kicks. A third transient of the same length as the reference, with the same breakpoints, steps
50 uA into both taps at 5 ns and carries no kicks. The drift rate of its phase against the
reference 60 to 95 ns after the step gives the dc term, h_dc = (dω/dI)/2. It replaces the kick
value in the baseband terms below and leaves the harmonic terms as they are.

The step is refused when a crossing in the window moves by more than an eighth of a period or
changes its sense, when either run ends less than a period after the window, and when the drift
rates of the window's two halves differ by more than 5 % of the rate 1 to 6 ns after the step.
The last check is scaled by the early rate because the settled rate can lie near zero (at ss).

### Device noise

The reference run writes every node over three periods just before the end of the kicks. At 12 phases spread evenly
over one cycle, a noise deck holds every node at its voltage at that phase through a 1 GH
inductor, which is open at every noise frequency, so each device's noise flows through the real
network. The four ports are shorted to ground at those frequencies by 1 F, and the current in
each short is a noise output. Of nodes joined by inductors, such as the coil's inner nodes, only
one is held, because two would short through the coil at DC. `.noise` summaries then give each
device's contribution, with its flicker parts apart, at 10 kHz to 100 MHz (one point a decade)
and at f0, 2 f0 and 3 f0. For each pair of ports, three outputs (each port and their sum) give
each device's current into both ports, a_P and a_N, and their correlation ρ.

### Conversion

For each device and port pair the effective sensitivity over the cycle is

```
x(θ) = a_P(θ) h_P(θ) + ρ a_N(θ) h_P(θ + 1/2),    y(θ) = sqrt(1 - ρ^2) a_N(θ) h_P(θ + 1/2)
```

with the currents and h taken at the frequency in question. The phase noise sums over devices and
pairs:

```
S_φ(f) = [ <x_w>^2 + <y_w>^2 + <x_fl>^2 + <y_fl>^2 + 2 Σ_{n=1..3} (|X_n|^2 + |Y_n|^2) ] / (2 π f)^2
L(f)   = S_φ(f) / 2
```

where <.> is the mean over the cycle, w and fl are the white and flicker parts at the offset f,
and X_n, Y_n are the n-th Fourier coefficients of x and y built from the currents at n f0. For one
white source i_n^2 on one node, with Γ = h q_max, this is L = Γ_rms^2 i_n^2 / (2 q_max^2 Δω^2),
and flicker folds through Γ_dc alone. The library's tests check both against the closed forms,
including Leeson's L(f) for an LC tank whose only noise is its parallel resistance.

## Results

Schematic, default bias code 10, from `signoff sim signoff/pll.toml pn --corner C`:

| Figure | tt | ss | ff |
|---|---|---|---|
| coarse, fine code | 106, 32 | 56, 32 | 171, 32 |
| oscillation (GHz) | 3.9920 | 3.9954 | 3.9931 |
| L at 100 kHz (dBc/Hz) | -60.44 | -62.47 | -60.48 |
| L at 1 MHz (dBc/Hz), row limit -108 | -87.91 | -90.07 | -87.94 |
| L at 10 MHz (dBc/Hz) | -116.58 | -121.46 | -115.28 |
| 1/f^2 part of L at 1 MHz (dBc/Hz) | -119.67 | -118.24 | -120.85 |
| share of bias at 1 MHz (%) | 96.48 | 95.94 | 96.76 |
| share of tail (%) | 3.47 | 3.95 | 3.20 |
| share of core (%) | 0.03 | 0.06 | 0.02 |
| share of coil (%) | 0.02 | 0.04 | 0.01 |
| share of banks (%) | 0.01 | 0.02 | 0.00 |
| share of loads (%) | 0.00 | 0.00 | 0.00 |
| ISF rms at GP, SP (mrad/pC) | 370, 130 | 387, 136 | 374, 122 |
| tap dc from kicks, step (mrad/pC) | -32.5, -40.4 | -22.5, -26.0 | -35.0, -43.3 |
| kick at twice the charge (%) | -2.5 | -1.4 | -4.0 |
| mirror mismatch GP/GN, SP/SN (%) | 0.13, 0.17 | 0.08, 0.10 | 0.11, 0.16 |
| ngspice CPU (s) | 366 | 340 | 302 |

The tail's share is almost all its mirror reference and the switch that passes the reference to
the DAC's largest bit, which belong to the bias path. The CPU times were taken while other
simulations shared the machine. The run that drew the figure below took 261 s at tt, of which the
three tuning runs took 36 s, the kicked and reference runs 188 s and the 144 noise analyses 36 s.

The figure `doc/phase_noise_tt.png` shows L(f) by group at tt, from the schematic, made by
`python3 benches/pn.py --plot doc/phase_noise_tt.png` on the redesigned DCO, whose figures match
the tt column of the table further down (-113.50 dBc/Hz at 1 MHz, an estimate from simulated
sensitivities and device noise).

The time step of 5 ps (50 steps a cycle) was checked once against 2.5 ps at tt
(`python3 benches/pn.py --step-ps 2.5`). The chosen code moved from 106 to 108 with the
integration error of the trap method, the ISF rms values moved by under 0.7 %, the tap dc from the
step by 0.3 %, and L at 100 kHz, 1 MHz and 10 MHz and every share agreed to 0.01 dB and 0.01 %.

## The bias reference set the phase noise

Without a filter the phase-noise row failed at every corner by about 20 dB. The flicker noise of bias_gen's beta
multiplier (chiefly its 5 by 0.5 um PMOS pair), of the tail's mirror reference and of its gate
switch reaches the tail DAC unfiltered. The tail mirrors the nominal 100 uA reference 65 times, so
at 1 MHz each tap carries about 4 nA/sqrt(Hz) of flicker current, and the two taps carry it in
phase. That current moves the frequency through the tap's dc sensitivity of about -40 mrad/pC, the
same as 13 MHz of pull for 1 mA more tail current in each half. Two 40 ns transients of the same
testbench at coarse 128 and fine 32, at bias codes 10 and 11, agree: the frequency rose by 10.5 MHz
for 0.65 mA more a half at tt. Without the bias path the DCO would be set by its thermal noise,
whose 1/f^2 part is -118 to -121 dBc/Hz at 1 MHz across the corners.

The redesign described in the DCO design notes (4 nH coil, 7-bit retimed bank) was run through
the same bench at tt with its cells in place of the first cut's (`python3 benches/pn.py --jobs 2`,
schematic). It locked at coarse 52 and 4.0004 GHz and gave -101.16 dBc/Hz at 1 MHz, with bias at
97.8 % and a tap dc of -9.4 mrad/pC, a quarter of the first cut's. It narrows the gap to about
7 dB and does not close it.

### The tail's gate line is filtered

The tail's gate switches now take the reference through an rppd of about 400 kohm and a 19 pF
cap_cmim to ground (XRF and XCF in the core), with a corner near 18 kHz, which leaves the DC bias
as it was. Three sizes were run at tt with `signoff sim signoff/pll.toml pn --corner tt` (schematic):

| Filter | L at 1 MHz (dBc/Hz) | bias share (%) | tail share (%) |
|---|---|---|---|
| none | -87.91 | 96.48 | 3.47 |
| 200 kohm, 9.6 pF | -105.90 | 23.58 | 73.30 |
| 400 kohm, 19 pF (kept) | -107.58 | 3.01 | 92.39 |
| 800 kohm, 19 pF | -107.86 | 0.80 | 94.26 |

With the kept filter the same bench gives -107.77 dBc/Hz at ss and -109.05 at ff, so the row is met
at ff and missed by 0.2 to 0.4 dB at tt and ss. Doubling the resistor took the bias share under
1 % and moved L by only 0.3 dB, so what is left is the flicker noise of the tail DAC's own
devices (0.35 um long), which no filter on the gate line can reach. The dco bench at ss is
unchanged by the filter (gm_rp 4.45, band rows as before). The next step is a longer tail device,
since flicker falls with gate area, which belongs to the DCO's redesign. A short-channel tail, as
a cross-driven tail would use, raises this term.

### The redesigned core with its filtered gate line

The redesigned core (45 um core pair, tail DAC of 27 um units whose gates AGP and AGN take their
bias through 10 kohm and are cross-driven by 0.6 pF from the opposite tap) feeds the gate
resistors from node IBF. XRF (rppd, 0.5 by 760 um, about 400 kohm) and XCF (cap_cmim, 113 um
square, 19 pF) filter IBF from the mirror node IBIAS. Without them, the gates fed from IBIAS
directly, the bench gave -99.65 dBc/Hz at 1 MHz at tt, with 92 % from bias_gen.

With the filter the bench was run with `signoff sim signoff/pll.toml pn --corner C -j 1`
(schematic, default bias code 10, the common-mode step read 60 to 95 ns after it):

| Figure | tt | ss | ff |
|---|---|---|---|
| coarse, fine code | 42, 32 | 25, 32 | 56, 32 |
| oscillation (GHz) | 4.0010 | 3.9907 | 4.0027 |
| L at 100 kHz (dBc/Hz) | -86.79 | -87.40 | -92.16 |
| L at 1 MHz (dBc/Hz), row limit -108 | -113.50 | -108.97 | -116.56 |
| L at 10 MHz (dBc/Hz) | -134.31 | -129.08 | -136.95 |
| 1/f^2 part of L at 1 MHz (dBc/Hz) | -114.91 | -109.16 | -117.26 |
| share of tail at 1 MHz (%) | 63.50 | 56.82 | 53.38 |
| share of core (%) | 27.53 | 29.65 | 38.38 |
| share of coil (%) | 7.54 | 12.67 | 6.78 |
| share of bias (%) | 0.53 | 0.04 | 0.27 |
| share of banks (%) | 0.56 | 0.56 | 0.73 |
| share of loads (%) | 0.35 | 0.26 | 0.46 |
| ISF rms at GP, SP (mrad/pC) | 610, 380 | 1010, 584 | 544, 321 |
| tap dc from kicks, step (mrad/pC) | -35.72, -26.75 | -18.58, 0.72 | -30.13, -22.64 |
| kick at twice the charge (%) | -0.28 | 1.21 | 0.91 |
| mirror mismatch GP/GN, SP/SN (%) | 0.08, 0.15 | 0.09, 0.17 | 0.06, 0.14 |
| ngspice CPU (s) | 1852 | 1655 | 1766 |

At ss the step's slow part nearly cancels the kicks' dc term (+0.72 against -18.58 mrad/pC), so
the common-mode path of the tail adds little there. The ss row meets its limit by 0.97 dB, with
the tail devices and the core pair at the hot, slow corner the largest sources.

At tt the bias share is below 1 %, so the filter's corner was left as it is. Its time constant is about
7.6 us (400 kohm and 19 pF, a corner near 21 kHz). Every testbench starts from the operating point,
where IBF already sits at the voltage of IBIAS, so neither the dco bench nor this one waits for
it. After power-up in silicon, IBF must charge through XRF, which takes about 35 us (4.6 time
constants) to come within 1 % of its final value, and the tail current follows it. What is left
at 1 MHz at tt is the noise of the tail DAC's own devices (0.13 um long), which reaches the taps
past the filter, and the thermal noise of the core pair and the coil. The 1/f^2 part alone is
-114.91 dBc/Hz.

With the tail gates fed through 1 kohm instead of 10 kohm (DCO design notes), the same bench
(`signoff sim signoff/pll.toml pn --corner C -j 1 --out /tmp/r/pn_C`, schematic) gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| coarse, fine code | 45, 32 | 27, 32 | 59, 32 |
| oscillation (GHz) | 3.9980 | 3.9937 | 4.0011 |
| L at 100 kHz (dBc/Hz) | -85.58 | -88.09 | -90.07 |
| L at 1 MHz (dBc/Hz), row limit -108 | -114.36 | -109.28 | -116.70 |
| L at 10 MHz (dBc/Hz) | -134.66 | -129.37 | -136.94 |
| 1/f^2 part of L at 1 MHz (dBc/Hz) | -114.85 | -109.40 | -117.09 |
| share of tail at 1 MHz (%) | 56.33 | 55.87 | 52.82 |
| share of core (%) | 32.78 | 30.54 | 38.50 |
| share of coil (%) | 8.86 | 12.71 | 6.92 |
| share of bias (%) | 0.90 | 0.02 | 0.53 |
| share of banks (%) | 0.70 | 0.60 | 0.77 |
| share of loads (%) | 0.43 | 0.27 | 0.47 |
| tap dc from kicks, step (mrad/pC) | -26.97, -24.40 | -16.76, 3.15 | -22.31, -20.18 |
| kick at twice the charge (%) | -0.67 | 2.53 | 1.70 |
| ngspice CPU (s) | 1015 | 818 | 870 |

L at 1 MHz fell by 0.86 dB at tt, 0.31 dB at ss and 0.14 dB at ff, and the tail's share by
about 7 points at tt: the feed's own thermal noise on the tail gates falls with its resistance.

The step also shows the slow part of the tap sensitivity that the kicks cannot see. At tt a
step-only run of 100 ns against its reference (coarse 43, outside the bench) gave these drift
rates, as h_dc in mrad/pC:

| Time after the step (ns) | 0 to 5 | 10 to 15 | 30 to 35 | 60 to 65 | 90 to 95 |
|---|---|---|---|---|---|
| h_dc (mrad/pC) | -36.3 | -32.0 | -28.4 | -26.9 | -26.4 |

The bench's window of 60 to 95 ns gave -26.6 mrad/pC on the same runs. At ss the rate fell from
about -17 mrad/pC just after the step to about -1.5 mrad/pC at 45 ns, with a time constant near
23 ns, so the window had to move past 60 ns to read it.

## Limits of the estimate

- The ISF is measured at the four ports. A source inside a cell reaches them through its network
  frozen at each phase, so a cell that switches within the cycle, such as the divider, is
  linearised about its state at each of the 12 phases.
- A device that reaches both the gates and the taps is counted as two independent sources, since
  the bench does not measure the correlation between the pairs. In the run at 2.5 ps only the
  series resistance of the two C1 capacitors reached both within a factor of ten, at 0.0002 % of
  L(1 MHz).
- The harmonic terms stop at the third harmonic, and the 12 phases alias harmonics above the
  sixth.
- L(f) between the computed offsets is interpolated on log scales, and held white above 100 MHz.

## Problems met while building the bench

### The noise deck listed two nodes
The operating point that lists the nodes came from a tuning run that saved only V(GP) and V(GN),
so the noise deck held two nodes and every other node found its own DC point. The first tuning
run now saves every vector.

### The held coil shorted the noise deck
Holding both ends of a coil winding at different voltages left the operating point singular,
because an inductor is a short at DC. Only one node of each group joined by inductors is held.

### The pull fit drifted on a lossless tank
On an ideal LC tank the amplitude keeps each kick's change, so the window means cannot tell a
pull from a shift, and the fit split them arbitrarily (5 % errors in the test). The pull
coefficients are now fitted to the drift inside each window, with a small ridge term that keeps
them at zero where the amplitude does not move.

### Kick phases read on the reference were off
Earlier kicks move the oscillation, so the phase of a kick read on the reference was off by the
sum of the shifts before it, which gave errors of a few percent in the ideal-tank test. The phase
is read on the kicked run.

### The kicks missed the slow part of the tap sensitivity
The dc term of the tap ISF from the kicks came out 16 to 24 % below the pull that a step of
current into both taps gives, because the tail's mirror node settles over some tens of
nanoseconds. The step is now part of the bench, and its value serves the baseband.

### The common-mode step read past the end of the run
With the filtered gate line at tt the bench stopped with "the common-mode step moved a crossing
by more than an eighth of a period". The step then followed the kicks in the kicked run, and the
window ended at the run's last sample. The last reference crossing in the window lay 4.5 ps
before the end, and the kicked run's matching crossing, 3.5 ps later, fell among the final
samples, where no cubic can be fitted. The crossing half a period earlier was taken instead. The
step now has a run of its own, and the bench refuses a window that ends less than a period before
either run does.

### The step was read before the tail gate line settled
The drift read 4 to 8 ns after the step was about 30 % above the settled one at tt and several
times it at ss, because the tail's gates settle through 10 kohm with time constants of 15 to 25
ns. The window was moved to 60 to 95 ns after the step, and the bench checks that the rate no
longer moves across it.

## Use from the model bench

`phase_noise.measure(folder, jobs=1, log=progress)` runs the whole measurement at the corner that
`$SIGNOFF_HEADER` or `SIGNOFF_CORNER` sets and returns a `PhaseNoise`. Pass a progress function
that writes to stderr, so that its lines stay out of your bench's figures. `density(f, group=None)`
gives L(f) in dBc/Hz at any offsets, of the whole DCO or one group, `harmonic_density(f)` the 1/f^2
part, `shares(f)` each group's share in percent, and `details` the codes, frequency, ISFs and
checks. The tt run with the step read 30 to 45 ns after it took 1087 s of ngspice CPU (3 tuning
runs, three transients of 46 to 51 ns and the noise analyses). The present window makes two of
the transients 101 ns long, which the model bench must allow for.
