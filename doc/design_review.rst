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
       narrowest_pulse at every corner. *Built*, met at tt (100.1 ps) and *pending* at ss and ff
       (61.8 and 69.9 ps, output path in the design notes).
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
     - Hold the mirrored code until the excursion in LSB-cycles has returned, then close the loop
       in the high gear.
     - Logic bench case ``gain_lock_codes`` (time error at the next shift), *built*.
   * - R5
     - An automatic relock leaves the output on while the start-up check holds coarse code 0,
       which sends up to 4.6 GHz to the cores.
     - high
     - The sequencer disables clk_mux before any start-up or search step and enables it after
       LOCK.
     - Logic bench cases ``cold_start_lock`` (no output before LOCK) and ``output_select``,
       *built*. The loop decks drive EN and SEL themselves.
