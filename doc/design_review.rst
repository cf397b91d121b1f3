Design review
=============

The plan was reviewed before design work started. Reviewers who had no part in it received the
requirements and the plan only, worked concrete cases through it by hand and with short NumPy
scripts, and reported the faults they could show. No circuit was simulated in the review. A
second reading of the plan added the cases numbered R1 to R5. The table gives each failing case,
its severity, the fix taken into the plan and the test or run that covers it. A status of
*pending* names the part of the work that will build the test. Every pending item also stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - The band search took the detector's sign after a restart as the sign of the frequency
       error. At code 64 the DCO runs at 4.149 GHz, the divider slips 287 ps a cycle and wraps
       by 6.88 ns in a 24-cycle window, so the search ends near code 57, about 150 MHz high, and
       relock repeats it.
     - high
     - Frequency decisions use the difference of the Johnson state latched at reference edges,
       a count of 2 GHz cycles that cannot wrap.
     - Logic bench cases ``search_named_case`` (code 64 at +149 MHz, every window count within
       one count of the plant) and ``search_targets`` (tt, ss and ff steps, targets at codes 1,
       32, 60, 80 and 100, each ending at the target's code with the target in the middle half
       of the fine range). The start-up band admits no target beyond about code 108 at tt.
       *Built*.
   * - 2
     - The gain measurement stepped the fine code by its full range from lock. From code 32 only
       32 units remain, so the wrap takes 4.2 us and leaves the phase 4 ns off. The sequence
       totals 16.2 us against 15 us.
     - high
     - Step by the distance to the farther rail, time one 500 ps state step, step back for as
       long. K_fine comes from the step applied. Worst case 11.5 us.
     - Logic bench case ``gain_lock_codes`` (lock codes 10, 32 and 54 from a warm start with
       the measurement, K_fine within 10 % and under 20 ps at the next shift), *built*. The
       model's step durations at every corner are *pending* (model).
   * - 3
     - The start-up check accepted any divider edges. A dead DCO leaves the AC-coupled CML
       divider free to run, and a late start at code 15 plus margin wrapped to code 0.
     - high
     - Counts at coarse codes 0 and 255 must both lie in band and fall as the code rises. The
       CML divider has a static input offset. Bias code plus margin saturates at 15 with a flag.
       Loss of lock returns to the start-up check.
     - ``div`` bench rest test, no output edge in 100 ns with the taps at rest (rows
       divider_rest_cml and divider_rest_tspc, at every corner). Logic bench cases
       ``dead_dco_free_divider``, ``start_at_code_15``, ``dead_past_optimum`` and
       ``dco_dies_after_lock``, *built*.
   * - 4
     - G_m R_P was taken at 4 GHz. At the bottom of the band at ss, with fixed coil series
       resistance, R_P is 199 ohm and the margin is 4.04 before gds, gmb and bank loss.
     - high
     - Core sized for an effective G_m R_P of at least 5.2 at ss at the bottom of the band,
       about 43 um and 6.5 mA a half.
     - ``dco`` bench: gm_rp from an AC run of the whole tank and a start-up transient from a
       small kick, at every corner (row startup_margin).
   * - 5
     - The 2 MHz bandwidth was the proportional crossover. The jitter transfer's -3 dB point
       with two cycles of latency lies 1.6 times higher, and sigma is nearer 0.27 ps, so the
       tracking gear gave 5.7 MHz.
     - high
     - Tracking gear 15.6 kHz with Ki = Kp/128. The model fixes the final gain from its own
       sigma at each corner and states the reference's noise bandwidth.
     - Known-answer tests of the model's bandwidth routine and model rows at every corner.
       *Pending* (phase-domain model).
   * - 6
     - A 4 MHz high gear is 33 LSB, beyond the half range of 32, so the code clips every cycle
       and the integrator ends biased.
     - medium
     - High gear 2.0 MHz, ladder 2.0 MHz, 500 kHz, 125 kHz, 15.6 kHz.
     - Logic bench case ``acquisition_residuals`` (residuals of ±10 and ±16 LSB with the
       restart 400 ps early or late), *built*.
   * - 7
     - Ki = Kp/64 at 25 kHz falls below one step of an 8-bit fraction, so the integral path is
       absent or rounded.
     - medium
     - Integrator and gains carry 16 fractional bits. The modulator takes the top 8.
     - Logic bench case ``ki_nonzero`` (every scaled Ki non-zero for K_fine from 100 to
       400 kHz), *built*.
   * - 8
     - An output-select write in lock switches clk_mux at a corner-dependent point and can send
       a runt pulse to the spine.
     - medium
     - The write disables the output, changes SEL and enables it again. clk_mux retimes its
       enable on the running clock.
     - ``out`` bench in the sign-off: SEL and EN from kit flops at eight delays, row
       narrowest_pulse at every corner. *Built*, met at tt and ff (113.3 and 115.7 ps) with the
       output gate of case 48, and *pending* at ss, where the 4 GHz output is irregular (output
       path design notes).
   * - 9
     - The transistor closed loop at 200 steps a cycle is estimated at 60 to 100 minutes a
       corner.
     - medium
     - Measure the CPU time of the first typical run and use the two-run form where a corner
       would pass 30 minutes.
     - 28.3 s of CPU per simulated ns at 200 steps a cycle, about 12 hours for the settling, so
       the ``loop`` bench takes the two-run form (loop design notes).
   * - 10
     - cap_cmim moves by 10 % at the passive corners, not 4 %, so band_low at ff came to
       3.877 GHz.
     - medium
     - Range widened to 3.62 to 4.42 GHz at tt and the fine LSB raised to about 140 kHz.
     - ``dco`` bench band rows at every corner.
   * - R1
     - The Johnson divider can power up in one of 240 illegal states, whose outputs rise 3, 5
       or 7 times in 16 clocks. The start-up count then reads about 192 and calibration fails
       every time.
     - high
     - The counter corrects itself. Stage 4 takes the majority of S3, S4 and not S7, which leaves
       the legal loop unchanged and brings every illegal state into it within 13 clocks.
     - ``div`` bench: the counter started in 01000000 with a healthy input is legal from clock 4
       (row divider_illegal_state, at every corner).
   * - R2
     - The fine bank holds only about ±4.5 MHz, and a warm-up from -40 to 125 °C at a fixed coarse
       code can move the DCO by about 9 MHz, so lock is lost in normal use.
     - high
     - Not fixed yet. A tracking bank or a wider fine bank is needed.
     - *Pending*: a row for drift at a fixed coarse code over temperature and supply.
   * - R3
     - In lock the reference edge meets a state change, so the first latched state change after
       a gain step comes early in one direction, and K_fine reads up to nine times high.
     - high
     - Time the interval between the first and second state changes and test both directions.
     - Logic bench case ``gain_lock_phase`` (the latch 0, 30, 250 and 470 ps after a state
       change, steps to both rails), *built*.
   * - R4
     - The gain step's return cannot cancel its outward step unless the fine code is centred,
       leaving up to 407 ps of phase.
     - high
     - After the measurement, restore the code, restart the divider and repeat the high-gear
       acquisition.
     - Built another way: the mirrored code is held until the excursion in LSB-cycles has
       returned, then the loop closes in the high gear. Logic bench case ``gain_lock_codes``
       (time error at the next shift), *built*.
   * - R5
     - An automatic relock leaves the output on while the start-up check holds coarse code 0,
       which sends up to 4.6 GHz to the cores.
     - high
     - The sequencer disables clk_mux before any start-up or search step and enables it after
       LOCK.
     - Logic bench cases ``cold_start_lock`` (no output before LOCK) and ``output_select``,
       *built*. The loop decks drive EN and SEL themselves.

Review of the first loop
------------------------

The first cut, with every leaf as hand-written SPICE and the loop locking at tt, ss and ff in
the two-run form, was read again from its netlists, benches, design notes and sign-off logs,
with short ngspice runs of the DCO and bias_gen and Icarus runs of the logic outside the
project. A second reading of the revised plan added the cases 27 to 31. Each row below gives
the fix taken into the plan and the test or run that covers it, with its status on this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 11
     - The ten-cycle transistor run started 1.7 ns (21 % of a cycle) from lock, because the divider
       restart's latency was not allowed for, so the detector gave one sign for nine cycles and
       only the slew showed.
     - high
     - Delay the reference source by the restart latency measured at the corner, so the first divider edge
       lands within 4 ps of the reference.
     - ``loop`` bench's transistor run from a warm start in the 2 MHz gear with the reference delayed by
       the measured restart latency, printing the start error and the slope change at each reversal,
       *built*. On the redesigned DCO with the tail gates fed through 1 kohm the run starts within
       0.21 ps of the reference and the slope changes at the reversals are 7.58 and 6.61 ps (tt),
       7.08 and 7.08 ps (ss) and 7.49 and 6.86 ps (ff), so lock_typical and lock_corners are met in
       the loop bench (loop design notes).
   * - 12
     - The core ran at 0.025 mA/um (258 um at 6.5 mA) at its Colpitts ceiling, with gm_rp 4.45 at ss.
     - high
     - A coil of about 4 nH with C1, C2 and the banks scaled down, the core at 0.1 to 0.2 mA/um and the
       tail sized for its headroom.
     - ``dco`` bench prints the current density, gm_rp and the loop gain at every corner (project rows
       core_current_density and dco_loop_gain). The redesign runs at 0.109 to 0.115 mA/um with a loop gain
       of 2.18, 1.33 and 2.66 at tt, ss and ff with the 127-unit bank, *built*, and its band overlap
       and device voltage are met (cases 32 and 33, DCO design notes).
   * - 13
     - The coil's series resistance had no temperature coefficient, so Q = 10 held at 125 °C. With
       aluminium's coefficient gm_rp falls to about 3.6 at ss.
     - high
     - Q = 10 at 27 °C with 3.9e-3/K on the series resistance, margin from the C1 and C2 share of the tank
       and the larger coil.
     - startup_margin at ss with the coefficient (gm_rp 5.73), *built* in models/coil.lib. The fast,
       low-supply and hot crossing gave a loop gain of 1.096; the other crossings are *pending*.
   * - 14
     - Each coarse unit's rppd bias resistors added about 2.7 fF to a 4.5 fF unit, so on over off
       capacitance was about 2 and the off resistors took a third of the tank's loss.
     - medium
     - MOS pull devices, on over off capacitance of at least 3, bank loss at code 0 under a tenth of the
       tank's.
     - ``dco`` bench prints the unit's ratio and the bank's share of the loss, *built*. With the
       discharge devices of case 46 the ratio is 3.30 to 3.53 and the share at code 0 is 0.32 to
       0.89 % (DCO design notes).
   * - 15
     - The DCO drifts -0.34 MHz/K at a fixed code, -44 MHz over the junction range, against a fine range
       of 10 MHz, so lock falls after 15 K of warming.
     - high
     - Re-centring in lock: one coarse step, the integrator moved by the measured coarse-to-fine ratio,
       coarse bits retimed within 20 ps.
     - Logic bench case ``drift_recentres`` and the model's ramp over the junction range at every
       corner (project row drift_hold), *built*. The bank retimes on the logic clock's falling edge, so
       a coarse step lands half a cycle after the fine code's move, which the model and the plant
       include. The bit drivers are matched in delay (a static flop and taper a bit, sized from
       the bit's load), and the ``carry`` bench's project row coarse_bit_skew (at most 20 ps) gives
       14.0, 13.6 and 6.9 ps at tt, ss and ff at the 63 to 64 carry, *built*.
   * - 16
     - A bias code step from 11 to 12 tied a 1.85 pF mirror gate at 0 V to the reference node, and the
       tail collapsed for 8 to 10 ns.
     - medium
     - Every tail gate stays biased and the current is switched, and the logic waits 100 ns after a bias
       change.
     - ``dco`` bench steps the code from 11 to 12 in oscillation (project row bias_step_envelope), 0.975
       to 0.997 with the source-switched tail, *built*.
   * - 17
     - Every block bench biased its block from an ideal 100 uA, while bias_gen gives 82 and 147 uA at -40
       and 125 °C.
     - medium
     - Block benches take their bias from bias_gen at the corner.
     - ``out``, ``div``, ``dco`` and ``pn`` benches take bias_gen, *built*.
   * - 18
     - The 50 fF spine was a 10.6 fF cap_cmim, the detector bench was driven by ideal-edged inverters, and
       the divider bench stopped at 3.6 GHz.
     - medium
     - Each bench loads its block with its real next stage and drives it from its real source.
     - Spine of 50 fF in the ``loop`` and ``out`` benches, the ``bbpd`` deck driven by tspc_div16's
       own outputs (20 samples at tt, ss and ff, 5.46 ps worst), and the ``div`` bench from 3.5 to 4.6 GHz at the
       tap amplitude of a DCO run in the same bench, with its input floor, *built*.
   * - 19
     - LOCK was cleared only by a rail or 512 equal signs, so a slipping loop kept LOCK high.
     - high
     - Lock and loss of lock from the latched divider state count since lock, in tracking only.
     - Logic bench cases ``tracking_steps`` (2, 6 and 20 MHz) and ``wrapping_detector``, *built*.
   * - 20
     - The rail test looked at one cycle's control word, so some targets locked with a loss-of-lock flag
       and others hung in gear 0.
     - high
     - Rail test on the integrator over a window, LOCK only in tracking, a ladder time-out with its flag.
     - Logic bench case ``rail_targets``, *built*: targets at fine codes 8 to 56 lock, and 4 and 60
       end in the ladder time-out flag.
   * - 21
     - A write to MANUAL in lock wrapped the gear counter through the 2 MHz gear with LOCK still high.
     - medium
     - MANUAL and GEARS writes take effect at the next sequence.
     - Logic bench case ``register_writes_in_lock``, *built*.
   * - 22
     - The gains were never scaled by K_fine, and the preset dropped the gain parameters.
     - medium
     - The preset carries the gains scaled by the corner's fitted K_fine.
     - ``loop`` bench prints the gains it loaded. *Pending* (loop bench repair).
   * - 23
     - Reset was released on the logic clock's edge with no synchroniser.
     - medium
     - Two-flop synchroniser, asynchronous assert and synchronous release.
     - Logic bench case ``reset_release_near_edge`` and the reset bench, *built*.
   * - 24
     - The netlist had one cycle from sampling to bank update, the RTL bench and the documents two.
     - medium
     - One latency number everywhere.
     - Logic bench case ``latency``, *built*. The latency measured on the detector and the
       co-simulated logic (``latency`` bench, row loop_latency, 1 cycle at tt) and model_agreement
       (``loop`` settling run, 2.5, 5.6 and 11.8 % at tt, ss and ff), *built*.
   * - 25
     - At the last gear shift the integrator entered tracking up to 0.22 LSB off, and the time error
       reached 2.89 ps.
     - low
     - Load the integrator with the window's mean at each shift.
     - Logic bench case ``cold_start_lock`` (0.40 ps peak after the last shift), *built*.
   * - 26
     - The logic bench never wrapped its detector, never read back a register, read an unknown detector
       output as early and had no failing calibration.
     - medium
     - Add these cases.
     - Logic bench cases ``wrapping_detector``, ``register_readback``, ``unknown_detector``,
       ``dead_dco_free_divider``, ``band_out_of_range`` and ``gain_out_of_range``, *built*.
   * - 27
     - In lock the Johnson bit that makes DIV toggles inside the kit flop's window, so the latched count
       reads 16N ± 1 and K_fine can read 8.3 times high.
     - high
     - State latched mid-state, lock from the cumulative count since lock, K_fine from two successive
       state moves.
     - ``div`` bench prints the latch margin in lock at every corner (96 ps worst, at ff) and
       logic bench case ``gain_lock_phase`` (lock phases 0, 30, 250 and 470 ps), *built*.
   * - 28
     - A re-centring leaves up to 1.6 MHz of residual at a major carry, which the 125 kHz gear cannot
       absorb.
     - high
     - A short ladder after each re-centring, the ratio learned for each code.
     - Logic bench case ``recentre_carry``, *built*, with a guard that holds a re-centring which
       would undo the previous one until the integrator is an eighth of its range past the
       threshold. The model's peak phase hit is *pending* (model bench).
   * - 29
     - Scaled to a 4 nH coil, 255 units need MIMs below the kit's smallest, and an off switch node exceeds
       1.6 V or forward-biases its junction.
     - high
     - 7-bit bank of 127 units at about 5.3 MHz, off nodes near VDD/2, off capacitance counted with plate
       parasitics and the pull device.
     - ``dco`` bench at ff prints the gate amplitude and the largest device voltage, *built*. The off
       nodes sit near the pull devices' clamp instead of VDD/2 (case 46), and the largest voltage of
       any bank device is 1.557 V at ff.
   * - 30
     - At ss the coil's Q is about 6.3 at the band bottom, the source node's conductance costs about 0.5
       of gm_rp each 2.5 mS, and more bias current lowers the margin.
     - high
     - Source-node conductance budget, gm sized for its optimum at 125 °C, default code below the optimum
       at ss.
     - ``dco`` bench at ss prints gm_rp at codes 8, 10, 12 and 15 with the tail's VDS. *Pending* with the
       redesign.
   * - 31
     - The ten transistor cycles could not show a correction in the tracking gears, so a reversed loop
       passed as often as a correct one, and the logic could not start closed in a chosen gear.
     - medium
     - Warm start in a chosen gear, ten cycles in the 2 MHz gear from within 4 ps, judged by the slope
       change at each reversal.
     - Warm start in the logic (case ``warm_start_gear``), *built*. The ``loop`` bench's start in
       the 2 MHz gear, *built* (start error -0.21 ps at tt), its reversal check met at tt, ss and ff
       (loop design notes). The run with the fine path reversed
       (``tests/faults/fine_polarity_reversed.patch``) is recorded in the loop design notes.

Review of the corners
---------------------

The landed netlists, benches, logic, model and the logs of a clean-clone CI run were read again,
one reading each on the circuits, the loop and model, and the logic with the open items. Short
block decks were run at one corner, the logic bench was run with extra cases on copies, and the
model was run on CI's fitted parameters. A time-domain simulation of a bang-bang loop with a
sign detector on the model's fitted gains agreed with the model's bandwidth and jitter within a
few percent. A second reading of the revised plan added the cases 46 to 50, and the loop's
reading added case 51.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 32
     - band_overlap missed at tt and ss, because units that had just switched on settled for
       nanoseconds through pull devices biased below threshold at ss. The weight-scaled MIMs of
       weight 2 and up were narrower than the kit's 1.14 um.
     - high
     - A minimum NMOS on each switch node driven by the bit, 127 identical unit instances, and a
       frequency run that counts as settled only when its window's halves agree within 0.5 MHz.
     - 127 identical units in the schematic (one instance array a bit), a discharge device on every
       switch node, and the 0.5 MHz settling test on every frequency run, *built*. ``dco`` bench
       band_overlap 51.8, 52.7 and 57.7 % at tt, ss and ff, and the project row coarse_on_settle
       (the MSB's nodes within 0.1 V of VSS 80.5, 94.9 and 60.0 ps after its gate line crosses
       mid-swing) (DCO design notes).
   * - 33
     - The device voltage row checked VDS, VGS and VGD only, while the kit limits all six pairs.
       The core gates peak at 2.14 to 2.36 V against the bulk, and the off MSB switch saw VGD 1.69 V
       at ff.
     - high
     - Off switch gates at a low off level near 0.3 V. All six pairs printed, the oxide judged
       gate to channel while the channel is inverted, and the bare VGB printed beside it.
     - ``dco`` bench prints all six pairs and the oxide figure at both band ends, *built*.
       device_v_max 1.322, 1.227 and 1.557 V at tt, ss and ff. The bare VGB of the core reaches
       2.180, 1.766 and 2.408 V while inverted, and stays listed (``core_gate_bulk``).
   * - 34
     - No 4 GHz output at ss, because the first inverter after the CML stage had a gain of 1.13 at
       4 GHz and its replica bias sat 126 mV off its trip point.
     - high
     - AC-coupled self-biased inverters after a CML stage of at least 0.5 V a side.
     - ``out`` bench, *built* at tt and ff (every output row met) and at ss in 2 GHz mode. A
       mirror-loaded input stage replaced the resistor-loaded CML stage, which reached only
       0.47 V a side at ss. The 4 GHz output at ss is *pending* (output path design notes).
   * - 35
     - gm_rp of 4 equals a loop gain of 1 only for equal C1 and C2. At ff, 1.14 V and 125 °C the loop
       gain is 1.096.
     - medium
     - Project row dco_loop_gain (at least 1.1) beside startup_margin. The crossing is kept.
     - ``dco`` bench prints the loop gain at every corner, *built*. Run once at the crossing after
       the bank's repair (``signoff sim signoff/pll.toml dco --corner ff --at vdd=1.14 --at
       temp=125``): loop gain 1.089 at code 10, 1.269 at code 8 and 0.932 at code 12, band and
       overlap met. The crossing stays *pending* (``crossings_runs``, DCO design notes).
   * - 36
     - After a loss, LOCK came back while the loop slipped steadily at 4 MHz, because the 64-cycle
       window balanced.
     - high
     - LOCK also needs each half of the window balanced.
     - Logic bench case with a 4 MHz step held for 2500 cycles, *pending*.
   * - 37
     - No logic case set OUT_EN before a loss, so deleting the line that gates the output at a loss
       failed no case.
     - medium
     - Cases with OUT_EN set, checking out_enable through start-up, the ladder and LOCK.
     - Logic bench, *pending*.
   * - 38
     - No planted fault moved a model row past its limit.
     - medium
     - A circuit slip that takes a model row past its limit, such as the tail filter's fast-settle
       switch left closed.
     - The slip is planted as ``tail_switch_on_enable`` (FAST follows the enable, so the switch
       stays closed in lock), *built*. With the switch held closed the tail's gate line carries
       23.5 dB more noise at 1 MHz (``bias`` bench), and the phase_noise row is the one it fails,
       so the fault names phase_noise and runs in release runs only, because its ``pn`` runs take
       about an hour a corner (-102.3 dBc/Hz at tt on a patched copy). The ``model`` bench on that
       copy gave jitter 0.586 ps and bandwidth 1.40 MHz at tt, inside their rows, because the loop
       high-passes the added flicker, so a fault on a model row stays *pending*.
   * - 39
     - Two open items quoted figures that no note held, and the logic sequence's overlay kept an old
       tracking gear.
     - low
     - One source for the gear table, figures copied from the runs.
     - *Pending* with the model bench reading the logic's package.
   * - 40
     - At a loss the fine code jumped for one cycle to a stale code of the gain step while the
       output was still on.
     - low
     - Load the gain step's code with the present one at a loss.
     - Logic bench, *pending*.
   * - 41
     - model_agreement compared the model with the settling run, whose DCO is the model's own
       tuning law.
     - high
     - A 12 ps reference step in the ten transistor cycles, compared with the model from the
       measured start. The row takes the larger comparison.
     - ``loop`` bench, *pending*.
   * - 42
     - With a reference floor of -162 dBc/Hz or none, the tracking bandwidth is 4.36 or 7.34 MHz at
       tt.
     - medium
     - A lower tracking gear, and the reference profile stated as a condition.
     - Model rows with no reference noise, *pending*.
   * - 43
     - lock_time left out the tail filter's 7.6 us, so the first start-up check ran on a partly
       biased tail.
     - high
     - A fast-settle switch across the filter's resistor after enable, and the power-up transient
       in the model's start-up step.
     - Switch (a transmission gate of 16 and 32 um) and a one-shot in bias_gen, *built*. The
       ``bias`` bench's project row tail_settle (at most 1 us) gives 0.269, 0.328 and 0.213 us at
       tt, ss and ff, the one-shot lasting 0.475, 0.493 and 0.403 us, and its planted fault
       ``tail_fast_settle_open`` fails the row. With the switch open the ``pn`` bench gave -115.36,
       -110.13 and -117.47 dBc/Hz at 1 MHz, as before it (CI run of commit a26e0ae). The power-up
       run in the model's start-up step is *pending*.
   * - 44
     - lock_us was one seed of the bench's own sequence. With the logic's gear table the worst of
       60 seeds was 13.6 us.
     - high
     - The model reads the logic's gear table and step lengths and prints the worst of at least 50
       seeds.
     - Model lock_time at every corner, *pending*.
   * - 45
     - The transistor run's check accepted a proportional gain 25 % off, no integral path and no
       latency, and never moved the coarse code.
     - medium
     - The slope change at a reversal within 10 % of twice Kp times the measured fine step, and the
       12 ps step of case 41.
     - ``loop`` bench at every corner, *pending*.
   * - 46
     - An off node's peak is its bottom plus 2kA. With the pull device the only force and a 1.1 pA
       leak, the bottom creeps up over about 0.1 ms and the peak reaches about 1.87 V, which no
       20 ns run shows.
     - high
     - The discharge device's off gate at the 0.3 V level (16 to 28 nA), pull gates at a threshold
       replica plus 0.1 V, k near 0.72.
     - ``dco`` bench judges the off nodes at their DC equilibrium, from a sweep of one unit's
       devices balanced over the node's swing, *built*: bottoms near 0.066 V, discharge 17.5,
       12.9 and 23.5 nA at tt, ss and ff, peak 1.557 V at ff (DCO design notes).
   * - 47
     - The worst of 60 seeds, the 1 us one-shot and the gain scaler's division came to 15.07 us.
     - high
     - Reciprocal as a constant times the count, a 0.5 us one-shot, shorter windows for the
       search's upper bits.
     - The one-shot of about 0.5 us is *built* (case 43). Model lock_time, worst over seeds, with
       the reciprocal and the search's windows, *pending*.
   * - 48
     - After every enable and select change the coupled inputs sit half a swing off their trip
       points, so three or four pulses of 0 to 80 ps reach the spine.
     - high
     - The output gate opens about 8 cycles after the retimed enable rises.
     - cml2cmos's output gate, driven by clk_mux's retimed enable (ENO) through an RC delay, a flop
       and two latches on the converted clock, *built*. ``out`` bench narrowest_pulse 113.3 and
       115.7 ps at tt and ff, gate opening 10.3 to 10.4 cycles at tt and 7.7 to 7.8 at ff in 4 GHz
       mode. The ss case is *pending* with case 34.
   * - 49
     - No fixed tracking gain holds both reference extremes at every corner.
     - medium
     - About 12.5 kHz, or Kp scaled by the detector gain measured in lock.
     - Model rows with the budget's reference and with none, *pending*.
   * - 50
     - Re-centring at a quarter and three quarters of the range toggles the coarse code at a major
       carry.
     - medium
     - Levels at 8 and 56 LSB.
     - Logic bench case ``recentre_carry`` at the 63/64 carry with +3 sigma DNL, *pending*. The
       model uses 8 and 56 LSB, while the logic still re-centres at 16 and 48 LSB with a guard at
       8 and 56 after a move the other way.
   * - 51
     - 45.5 % of the jitter estimate's variance was not simulated, because the dividers' and the
       buffer's noise were budgets.
     - medium
     - The dividers' and the buffer's jitter from their own impulse sensitivity and .noise runs.
     - Model bench, *pending*.
   * - 52
     - Mismatch run made at tt only; at ss the bench read early and the worst of 20 reached
       14.1 ps.
     - high
     - Longer decision windows, DIV-DIVB crossing reference, longer weak latch pair, smaller
       input inverters.
     - ``bbpd`` at tt, ss and ff, *built*.
   * - 53
     - pll_top took clk_mux's SEL and OUT_EN to its pins and had no register port, so no register
       chose or enabled the output.
     - medium
     - Logic with every described port; loop benches use their own top.
     - ``tests/test_pll_top.py``, *built*.
   * - 54
     - 100 mismatch samples at ss reached 8.45 ps; 20 had missed the tail.
     - high
     - Weak latch pair gated by its own side's inverter: 5.05 ps, but the model's noise fit failed.
     - ``make bbpd-tail`` (100 samples at ss), *pending*.
