PLL logic and registers
=======================

The PLL logic (``pll_logic``) runs on the buffered 125 MHz reference. It starts
the DCO, finds its band, measures its fine gain, closes the bang-bang loop,
shifts it down a ladder of gears and keeps it locked as the DCO drifts. You
control it through a plain synchronous register port and read its progress in
``STATUS``.

Ports
-----

=================== ========= ===================================================
Port                Direction Description
=================== ========= ===================================================
``clk``             in        Buffered reference, 125 MHz
``rst_n``           in        Reset, active low, asserted asynchronously
``early``           in        Retimed detector bit, 1 when the divided clock was early
``divider_state``   in        Johnson counter state latched at the reference edge
``addr[4:0]``       in        Register word address
``wdata[31:0]``     in        Write data
``we``              in        Write enable, sampled on the rising edge of ``clk``
``rdata[31:0]``     out       Read data of ``addr``, combinational
``coarse[6:0]``     out       Coarse bank code, binary
``fine[63:0]``      out       Fine bank units, thermometer (code n turns on bits 0 to n-1)
``bias[3:0]``       out       DCO tail current code
``restart``         out       Synchronous restart of the divider
``lock``            out       LOCK
``out_enable``      out       clk_mux enable (EN)
``out_select``      out       clk_mux select (SEL), 1 for the 2 GHz output
=================== ========= ===================================================

The coarse width is the parameter ``COARSE_WIDTH`` (``COARSE_BITS`` in the
package, 7). The reset is released through a two-flop synchroniser, so the
logic leaves reset on the second clock edge after ``rst_n`` rises, wherever
that rise falls in the cycle. Every output is driven by a flip-flop with an
asynchronous reset.

The latched state is decoded into its position among the 16 states of one
divided cycle. The move between two samples, taken as 16 plus a step from -8
to +7, counts the CML divider's output cycles in one reference cycle. A sum of
these counts over a window cannot wrap, and one count over N cycles is
250 MHz/N at the DCO. A count of exactly 16 a cycle means 4 GHz.

Loop latency
------------

A detector decision reaches the fine code at the bank one reference cycle
later (``LATENCY_CYCLES`` in the package). The retiming flop takes the decision
on the falling reference edge, and the logic's output registers take it on the
next rising edge. The coarse register is placed in the bank and clocked with
the fine register, so both codes change on the same edge. The phase-domain
model and the plant of the logic bench read the same constant.

Cold start
----------

Write ``CTRL`` with ``ENABLE = 1`` and ``MODE = 0``. The sequence runs through
the states below and ends in tracking with LOCK high, or in the calibration
failure state with its cause in ``STATUS``. The cycle counts are from the
``cold_start_lock`` case of the logic bench (RTL with the model plant at the tt
tuning, 5.3 MHz coarse step and 200 kHz fine step), which locked after
9.6 us.

============== ======= ================================================================
State          Cycles  What the logic does
============== ======= ================================================================
1 start-up     163     Counts at coarse codes 0 and 127 after each bias change
2 band search  443     Regula falsi on window counts, then one long window
3 acquisition  131     Restart, high gear until the window mean settles
4 gain         211     Measures K_fine and scales the gains
5 gear ladder  237     2.0 MHz, 500 kHz and 125 kHz gears
6 tracking     17      23.4 kHz gear until the first LOCK
============== ======= ================================================================

**Start-up.** The bias code starts at ``BIAS.CODE``. After a wait of 13 cycles
(104 ns) the logic counts divided cycles over 64 reference cycles at coarse
code 0 and again at code 127, with the fine code at 32. Oscillation is accepted
when both counts lie between 54 and 76 (3.375 to 4.75 GHz) and the count at
code 0 exceeds the one at code 127 by at least 32 state moves (125 MHz). A dead
DCO with a free-running divider gives equal counts and is refused. Otherwise
the bias code steps up by one and the check repeats. Code 15 without oscillation
ends in the failure state with ``NO_OSCILLATION``. After acceptance the bias
code rises by ``BIAS.MARGIN``, saturating at 15 with ``NO_MARGIN`` set. This
flag is a warning and the sequence goes on.

**Band search.** The two start-up counts bracket the target. A code is
estimated by linear interpolation between the bracket's ends, counted over 64
cycles and made the new end on its side, three times at most. The end whose
count lies nearer the target is then counted over 128 cycles, and this residual,
converted to fine LSB at ``KFINE_SET``, presets the integrator. While the
residual lies outside the middle half of the fine range and a coarse step
brings it closer, the code moves by one and the residual by that step's ratio,
three times at most. A band that does not bracket 4 GHz, or a residual beyond
the fine range at the last code, ends in ``BAND_RANGE``.

**Acquisition.** The divider is restarted and the loop closes in gear 0 with
the preset integrator. The integral path is held until the detector first
reverses, or for 128 cycles at most, so the slew of the restart's phase error
cannot wind it up. The loop leaves gear 0 after ``DWELL`` cycles on a steady
window (below) whose mean control word lies within 1 LSB of the mean of the
window before it, which shares no cycle. The integrator is loaded with that
mean.

**Gain measurement.** The loop opens and the fine code steps from its level L
to the farther rail (64 when L is 32 or less, else 0). The logic counts the
cycles N between the first and the second latched state move in the expected
direction and takes

    K_fine = 250 MHz / (N x |rail - L|)

with L carrying its 16 fractional bits. Counting from the first move makes the
result independent of where the latch samples within a state. The code then
holds the mirror of the rail about L until the excursion in LSB-cycles has
returned within half a step, and the loop closes again at L. A second move that
does not come within 255 cycles, or a K_fine outside 100 to 400 kHz, ends in
``GAIN_RANGE``. K_fine replaces the value in use and the gains are scaled by it.

**Gear ladder.** Each gear runs for at least ``DWELL`` cycles and shifts on a
steady window, loading the integrator with the window's mean control word. A
gear that does not shift within 1024 cycles ends in ``LADDER_TIMEOUT``.

**Windows.** The ladder and the lock detector judge the last 64 cycles, every
16 cycles. A window is balanced when its early-minus-late count lies within
``LOCKDET.SIGN_BOUND``, and steady when each of its halves does too. A window
whose phase slewed through zero balances only as a whole, and its mean is then
no measure of the frequency.

Tracking and lock
-----------------

In tracking (gear 3) LOCK is asserted on a balanced window in which the
integer part of the integrator has moved by at most 1 LSB and the latched state
has moved within one count of 16 a cycle. The first such window after the
shift may reach back into gear 2. From then on
the state moves are summed against 16 a cycle. LOCK falls when that sum
reaches two counts either way, when the integrator stays at a rail for a whole
window, or when ``LOCKDET.RUN_LIMIT`` equal signs follow each other. The sum
sees a slow slip that a single window would round away, and a detector that
wraps gives balanced signs while it slips, so neither signs nor one window can
replace it. A stopped divider holds the state still, which reads as lock, so a
dead DCO shows only as a detector that never reverses. Loss of lock sets the
sticky ``LOSS_OF_LOCK`` flag, which you clear by writing 1 to it. With
``AUTO_RELOCK`` set, the logic returns to the start-up check. Otherwise it
stays in tracking and LOCK can return. If the first LOCK does not come within
1024 cycles of entering tracking, the sequence ends in ``LADDER_TIMEOUT``.

**Re-centring.** When the integrator passes three quarters of the fine range
and the coarse code can rise, the coarse code rises by one and the integrator
falls by that step's coarse-to-fine ratio in the same cycle (and the reverse
below a quarter). The loop then runs a short ladder: 32 cycles at gear 0's Kp,
64 at gear 1's and 64 at gear 2's, each with Ki = Kp/16, before it returns to
tracking. The integrator's change since the jump corrects the ratio of the
crossed step, which starts at ``RATIO_RESET`` for every step (26.5 LSB, from
the tuning at tt). A re-centring that would undo the previous one waits until
the integrator is an eighth of the range past the usual threshold, because a
step larger than half the range would otherwise toggle the code. LOCK stays
high through a re-centring.

Warm start
----------

A warm start closes the loop from stored codes and skips the start-up check,
the search and the gain measurement. To use it:

1. Write ``KFINE_SET`` with the fine step in Hz, and ``GEARS`` if needed.
2. Write ``MANUAL`` with the coarse code, the fine code (the integrator's
   preset), the start gear and ``HOLD``.
3. Write ``CTRL`` with ``ENABLE = 1`` and ``MODE = 1`` (0x3). Add ``RESTART``
   (0x43) to restart the divider as the loop closes, and ``MEASURE`` (0x83) to
   measure K_fine after gear 0 as a cold start does.

If ``GEARS`` or ``KFINE_SET`` changed since the gains were last scaled, the
logic first spends about 60 cycles in state 9 scaling them, with the banks at
the ``MANUAL`` codes. The ladder then runs from the start gear, with the
integral path held as in acquisition. With ``HOLD`` set the loop stays in the
start gear, without LOCK unless that gear is 3.

Writes to ``MANUAL``, ``DWELL``, ``GEARS`` and ``KFINE_SET`` while a sequence
runs take effect when the next sequence starts, never in the middle of one.
Clearing ``ENABLE`` returns the logic to idle, where the banks follow
``MANUAL`` and the bias code follows ``BIAS.CODE``. Manual mode (``MODE = 2``)
does the same with the sequence stopped and the output allowed.

Gains
-----

The gains are written in Hz, as Kp x K_fine and Ki x K_fine, and the logic
divides them by the K_fine in use into fine LSB with 16 fractional bits. It
takes 2^40/K_fine once and multiplies each gain by it, so a gain reads
back in ``SCALED`` as (gain x floor(2^40/K_fine)) >> 24, saturating at 2^24 - 1.
K_fine below 16384 Hz is taken as 16384 Hz.

===== ============== ============ ========== ====================================
Gear  Kp x K_fine    Ki x K_fine  Ki         Use
===== ============== ============ ========== ====================================
0     2 000 000 Hz   31 250 Hz    Kp/64      Acquisition and the gain measurement
1     500 000 Hz     15 625 Hz    Kp/32      Ladder
2     125 000 Hz     3 906 Hz     Kp/32      Ladder
3     23 438 Hz      183 Hz       Kp/128     Tracking
===== ============== ============ ========== ====================================

Every Ki stays non-zero for K_fine from 100 to 400 kHz.

Output
------

``OUT_EN`` asks for the output, which is given only in tracking after the
first LOCK and in manual mode. A change of ``OUT_SEL`` first drops
``out_enable``, waits 4 cycles, changes ``out_select``, waits 4 more cycles and
enables the output again, so that clk_mux retimes each change of EN on the
running clock and never switches SEL while it drives the spine.

Register map
------------

Registers are 32 bits wide. Bits that are not listed read 0 and ignore writes,
and so do addresses that are not listed.

======= ============ ====== ======================================================
Address Name         Access Contents
======= ============ ====== ======================================================
0x00    CTRL         RW     Enable, mode and output
0x01    BIAS         RW     Start-up bias code and margin
0x02    MANUAL       RW     Warm start and manual codes, start gear
0x03    DWELL        RW     Minimum cycles in each gear
0x04    LOCKDET      RW     Lock detector limits
0x05    KFINE_SET    RW     Fine step in Hz for scaling until a measurement
0x08    GEAR0_KP     RW     Gear 0 Kp x K_fine in Hz
0x09    GEAR0_KI     RW     Gear 0 Ki x K_fine in Hz
0x0A    GEAR1_KP     RW     Gear 1 Kp x K_fine in Hz
0x0B    GEAR1_KI     RW     Gear 1 Ki x K_fine in Hz
0x0C    GEAR2_KP     RW     Gear 2 Kp x K_fine in Hz
0x0D    GEAR2_KI     RW     Gear 2 Ki x K_fine in Hz
0x0E    GEAR3_KP     RW     Gear 3 Kp x K_fine in Hz
0x0F    GEAR3_KI     RW     Gear 3 Ki x K_fine in Hz
0x10    STATUS       RO/W1C State, lock and calibration flags
0x11    CODES        RO     Bank codes
0x12    KFINE        RO     Fine step in use, in Hz
0x13    INTEGRATOR   RO     Loop filter integrator
0x14    SEARCH       RO     Last count window of the band search
0x15    RECENTRES    RO     Re-centrings since reset
0x18    SCALED0_KP   RO     Gain in force, gear 0 Kp in fine LSB (to 0x1F, in the
                            order of 0x08 to 0x0F)
======= ============ ====== ======================================================

CTRL (0x00)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
0     ENABLE       0     Starts the selected mode, 0 returns to idle
2:1   MODE         0     0 cold start, 1 warm start, 2 manual, 3 idle
3     AUTO_RELOCK  0     Return to the start-up check after loss of lock
4     OUT_EN       0     Output enable
5     OUT_SEL      0     Output select, 0 for 4 GHz and 1 for 2 GHz
6     RESTART      0     Restart the divider as a warm start closes the loop
7     MEASURE      0     Measure K_fine after gear 0 of a warm start
===== ============ ===== =======================================================

BIAS (0x01)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
3:0   CODE         10    First bias code of the start-up check, and the code in
                         idle and manual mode
7:4   MARGIN       1     Codes added after the start-up check
===== ============ ===== =======================================================

MANUAL (0x02)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
7:0   COARSE       64    Coarse code (the low ``COARSE_WIDTH`` bits)
14:8  FINE         32    Fine code, 0 to 64 (larger values act as 64)
17:16 GEAR         0     Start gear of a warm start
20    HOLD         0     Stay in the start gear
===== ============ ===== =======================================================

DWELL (0x03)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
15:0  CYCLES       64    Minimum reference cycles in each gear
===== ============ ===== =======================================================

LOCKDET (0x04)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
6:0   SIGN_BOUND   16    Largest early-minus-late count of a balanced window
8     STATE_CHECK  1     Use the latched state count for LOCK and its loss
27:16 RUN_LIMIT    512   Equal signs in a row that drop LOCK
===== ============ ===== =======================================================

KFINE_SET (0x05), GEARn_KP and GEARn_KI (0x08 to 0x0F)

======= ===== ====== ============================================================
Address Bits  Reset  Description
======= ===== ====== ============================================================
0x05    19:0  200000 Fine step in Hz used to scale the gains until a measurement
0x08-0F 23:0  table  Gain in Hz, see the gain table
======= ===== ====== ============================================================

STATUS (0x10)

===== ============== ====== =====================================================
Bits  Field          Access Description
===== ============== ====== =====================================================
3:0   STATE          RO     0 idle, 1 start-up, 2 band search, 3 acquisition,
                            4 gain measurement, 5 gear ladder, 6 tracking,
                            7 manual, 8 calibration failure, 9 gain scaling
4     LOCK           RO     LOCK
5     LOSS_OF_LOCK   W1C    Set on loss of lock, write 1 to clear
6     CAL_FAIL       RO     Calibration failed (any cause but NO_MARGIN)
7     NO_OSCILLATION RO     No oscillation up to bias code 15
8     NO_MARGIN      RO     Bias code and margin saturated at 15
9     BAND_RANGE     RO     The band does not reach 4 GHz
10    GAIN_RANGE     RO     K_fine outside 100 to 400 kHz, or not measurable
11    LADDER_TIMEOUT RO     A gear, or the first LOCK, timed out
13:12 GEAR           RO     Gear in force
19:16 BIAS           RO     Bias code on ``bias``
20    OUT_EN         RO     ``out_enable``
21    OUT_SEL        RO     ``out_select``
22    RECENTRING     RO     A re-centring ladder is running
===== ============== ====== =====================================================

The causes are cleared when a sequence starts.

CODES (0x11), KFINE (0x12), INTEGRATOR (0x13), SEARCH (0x14), RECENTRES (0x15)

======= ===== ==================================================================
Address Bits  Description
======= ===== ==================================================================
0x11    7:0   Coarse code on ``coarse``
0x11    14:8  Fine code on ``fine``
0x12    19:0  K_fine in use, in Hz (the measured value after a cold start)
0x13    22:0  Integrator, 7 integer and 16 fractional bits
0x14    7:0   Coarse code of the last search window
0x14    31:16 Its count of state moves less 16 a cycle, two's complement
0x15    15:0  Re-centrings since reset
======= ===== ==================================================================

Co-simulation
-------------

``pll_logic_cosim`` wraps the logic for ngspice's d_cosim with Icarus. Its
coarse port is ``COARSE_WIDTH`` bits wide (8 by default, the width of the DCO
in the loop decks today). It holds a warm start in its parameters:
``PRESET_COARSE``, ``PRESET_FINE``, ``PRESET_GEAR``, ``PRESET_HOLD``,
``PRESET_RESTART``, ``DWELL``, ``K_FINE`` (Hz), ``RATIO`` (the coarse-to-fine
ratio in 1/256 LSB) and the gains ``KP0`` to ``KI3`` in Hz. These become the
logic's reset values. With ``PRELOAD = 1`` the logic leaves reset with the loop
closed in the preset gear and holds ``restart`` until then. With
``PRELOAD = 0`` it writes ``GEARS``, ``DWELL``, ``MANUAL`` and then ``CTRL``
on the first 11 edges after its own reset synchroniser releases. ``make logic``
builds ``build/logic/pll_logic_cosim.vvp`` and takes make variables of the same
names, with ``PRESET_DWELL``, ``PRESET_K_FINE``, ``PRESET_RATIO`` and
``PRESET_KP0`` and so on.

The instance lists 11 inputs and 78 outputs, most significant bit first::

    .model cosim d_cosim simulation="ivlng" lib_args=["libvvp"]
    + sim_args=["/absolute/path/build/logic/pll_logic_cosim.vvp"]
    alogic [clk rst_n early s7 s6 s5 s4 s3 s2 s1 s0]
    + [c7 .. c0 f63 .. f0 b3 b2 b1 b0 restart lock] cosim

(``..`` stands for the bits in between, which the deck must list one by one.)
The path in ``sim_args`` is absolute or relative to the folder that ngspice
runs in. The shim passes at most 32 bits a port, so the wrapper splits its
outputs into four ports (``out_coarse``, ``out_fine_upper``, ``out_fine_lower``
and ``out_bias_flags``), which together form the one vector above. The output
enable and select stay inside this wrapper, because the loop decks drive
clk_mux themselves (``design/pll_logic_preset.spice`` and ``pll_loop``). Note
that ngspice hangs when the ``.vvp`` file is missing, so check that it exists
before the run.

``pll_logic_chip_cosim`` wraps the logic with every port, as ``pll_top`` joins
it (``design/pll_logic.spice``). It leaves reset with the register reset values
and takes the register port from the deck. ``make logic`` builds
``build/logic/pll_logic_chip_cosim.vvp``. The instance lists 49 inputs and 111
outputs, most significant bit first::

    alogic [clk rst_n early s7 .. s0 we a4 .. a0 wd31 .. wd0]
    + [c6 .. c0 f63 .. f0 b3 b2 b1 b0 restart lock out_enable out_select
    + rd31 .. rd0] cosim

The wrapper's input ports are ``in_vector`` (the first 11 bits), ``in_bus``
(``we`` and ``addr``) and ``in_wdata``, and its outputs ``out_coarse``,
``out_fine_upper``, ``out_fine_lower``, ``out_bias_flags`` (``bias``,
``restart``, ``lock``, ``out_enable``, ``out_select``) and ``out_rdata``.

Logic bench
-----------

``python3 benches/logic.py`` runs the cases in ``benches/logic_cases.py`` with
cocotb on Icarus, each closing the loop around ``pll/plant.py``, which takes
its tuning law and modulator from the phase-domain model. It then runs the
reset testbench ``tests/logic/tb_pll_logic_reset.sv``. It prints one line for
each case and each failed check, then ``failures`` (failed checks, and one for
each case that ended on an error) and ``unknown_outputs`` (output bits that
were ever unknown after reset). ``--reverse-sign`` inverts the detector bit at
the logic input, which must fail the cases.
