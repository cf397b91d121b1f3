PLL logic and registers
=======================

The PLL logic (``pll_logic``) runs on the buffered 125 MHz reference and has an
asynchronous active-low reset. Each reference cycle it takes the retimed
detector bit, updates the bang-bang loop filter and drives the capacitor banks.
You control it through a plain synchronous register port.

Ports
-----

=================== ========= ===================================================
Port                Direction Description
=================== ========= ===================================================
``clk``             in        Buffered reference, 125 MHz
``rst_n``           in        Asynchronous reset, active low
``early``           in        Retimed detector bit, 1 when the divided clock was early
``divider_state``   in        Johnson counter state latched at the reference edge
``addr[4:0]``       in        Register word address
``wdata[31:0]``     in        Write data
``we``              in        Write enable, sampled on the rising edge of ``clk``
``rdata[31:0]``     out       Read data of ``addr``, combinational
``coarse[7:0]``     out       Coarse bank code, binary
``fine[63:0]``      out       Fine bank units, thermometer (code n turns on bits 0 to n-1)
``bias[3:0]``       out       DCO tail current code
``restart``         out       Synchronous restart of the divider, one cycle
``lock``            out       LOCK
=================== ========= ===================================================

Every output is driven by a flip-flop with an asynchronous reset, so no output
is unknown after reset. At reset the coarse code is 128, the fine code is 32
and the bias code is 10. The ``divider_state`` input is reserved for the band
search and is not used in this version.

Loop filter
-----------

An early divided clock means that the DCO is fast. A larger fine code lowers
the DCO frequency, so ``early = 1`` raises the fine code and ``early = 0``
lowers it. With s = +1 for early and -1 for late, every reference cycle the
filter computes::

    integrator = integrator + Ki * s
    control    = integrator + Kp * s

Both the integrator and the control word are clamped to 0 to 64 fine LSB and
carry 16 fractional bits. A first-order error-feedback sigma-delta modulator
takes the integer part and the top 8 fractional bits of the control word and
gives an integer fine code from 0 to 64, which saturates at the rails. Its
average over any N cycles equals the control word, cut to 8 fractional bits,
within 1/N LSB.

The logic has one register between ``early`` and the bank outputs. Together
with the retiming flop ahead of it, the loop latency is two reference cycles
from the detector's sampling edge to the bank update.

Gears
-----

Each gear has its own Kp and Ki in fine LSB with 16 fractional bits. The reset
values assume K_fine = 140 kHz.

===== ============== ========= ============ ==========================
Gear  Kp x K_fine    Kp reset  Ki           Ki reset
===== ============== ========= ============ ==========================
0     2.0 MHz        936229    Kp/256       3657
1     500 kHz        234057    Kp/128       1828
2     125 kHz        58514     Kp/128       457
3     15.625 kHz     7314      Kp/128       57
===== ============== ========= ============ ==========================

For another K_fine, write Kp = round(2^16 x f_gear / K_fine) and Ki = Kp
shifted right by 8 in gear 0 and by 7 in the others. From 100 to 200 kHz every
Ki stays non-zero. Gear 0 has the smaller Ki because it must slew phase errors
of up to 500 ps, and a larger Ki winds the integrator up by more than the fine
range can hold while it does.

The gear ladder starts at ``MANUAL.GEAR``. A gear is left for the next one when
it has run for at least ``DWELL`` cycles and the last 64-cycle window had a
balanced sign count (within ``LOCKDET.SIGN_BOUND``). The ladder stops at gear 3,
or at the start gear when ``MANUAL.HOLD`` is set.

Lock detection
--------------

The lock detector looks at 64-cycle windows while the loop is closed. LOCK is
asserted at the end of a window in which the count of early minus late signs
lies within ``SIGN_BOUND`` and the integer part of the integrator has moved by
at most 1 LSB. LOCK is deasserted when ``RUN_LIMIT`` equal signs follow each
other or when the control word is pinned at 0 or 64. Either event sets the
sticky ``STATUS.LOSS_OF_LOCK`` flag, which you clear by writing 1 to it. LOCK
can be asserted again by a later window.

Starting from preset codes
--------------------------

Preset mode closes the loop from known codes and skips calibration. To use it:

1. Write the gains into ``GEARS`` if the reset values do not suit K_fine.
2. Write ``MANUAL`` with the coarse code, the fine code, the start gear and
   ``HOLD``.
3. Write ``CTRL`` with ``ENABLE = 1`` and ``MODE = 1`` (the value 0x3, or 0x43
   to pulse ``restart`` as the loop closes).

The integrator is loaded with the fine code, and the coarse code is held while
the loop runs. The first detector bit is used on the edge after the one that
closes the loop. Clearing ``ENABLE`` returns the logic to idle, where the banks
follow ``MANUAL``. In manual mode (``MODE = 2``) the loop stays open and the
banks follow ``MANUAL`` too.

Register map
------------

Registers are 32 bits wide. Bits that are not listed read 0 and ignore writes,
and so do addresses that are not listed.

======= ============ ====== ======================================================
Address Name         Access Contents
======= ============ ====== ======================================================
0x00    CTRL         RW     Enable and mode
0x01    BIAS         RW     DCO bias code
0x02    MANUAL       RW     Preset and manual codes, start gear
0x03    DWELL        RW     Minimum cycles in each gear
0x04    LOCKDET      RW     Lock detector limits
0x08    GEAR0_KP     RW     Gear 0 Kp
0x09    GEAR0_KI     RW     Gear 0 Ki
0x0A    GEAR1_KP     RW     Gear 1 Kp
0x0B    GEAR1_KI     RW     Gear 1 Ki
0x0C    GEAR2_KP     RW     Gear 2 Kp
0x0D    GEAR2_KI     RW     Gear 2 Ki
0x0E    GEAR3_KP     RW     Gear 3 Kp
0x0F    GEAR3_KI     RW     Gear 3 Ki
0x10    STATUS       RO/W1C State, lock and calibration flags
0x11    CODES        RO     Bank codes
0x12    KFINE        RO     Measured DCO fine gain
0x13    INTEGRATOR   RO     Loop filter integrator
======= ============ ====== ======================================================

CTRL (0x00)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
0     ENABLE       0     Starts the selected mode, 0 returns to idle
2:1   MODE         0     0 automatic, 1 preset, 2 manual
3     AUTO_RELOCK  0     Relock after loss of lock (automatic mode)
4     OUT_EN       0     Output enable (clk_mux)
5     OUT_SEL      0     Output select, 0 for 4 GHz and 1 for 2 GHz
6     RESTART      0     Pulse ``restart`` when preset mode closes the loop
===== ============ ===== =======================================================

Automatic mode, ``AUTO_RELOCK``, ``OUT_EN`` and ``OUT_SEL`` belong to the
start-up sequencer and the output-select sequence, which this version does not
contain. The bits are stored and read back but have no effect, and an enable
in automatic mode leaves the logic idle.

BIAS (0x01)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
3:0   CODE         10    Bias code driven on ``bias``
7:4   MARGIN       1     Codes added above the start-up code (automatic mode)
===== ============ ===== =======================================================

MANUAL (0x02)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
7:0   COARSE       128   Coarse code
14:8  FINE         32    Fine code, 0 to 64 (larger values act as 64)
17:16 GEAR         0     Start gear of preset mode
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
27:16 RUN_LIMIT    512   Equal signs in a row that drop LOCK
===== ============ ===== =======================================================

GEARn_KP, GEARn_KI (0x08 to 0x0F)

===== ============ ===== =======================================================
Bits  Field        Reset Description
===== ============ ===== =======================================================
23:0  GAIN         table Gain in fine LSB, 8 integer and 16 fractional bits
===== ============ ===== =======================================================

STATUS (0x10)

===== ============== ====== =====================================================
Bits  Field          Access Description
===== ============== ====== =====================================================
3:0   STATE          RO     0 idle, 4 acquire, 5 track, 6 manual
4     LOCK           RO     LOCK
5     LOSS_OF_LOCK   W1C    Set on loss of lock, write 1 to clear
6     CAL_FAIL       RO     Calibration failed
7     NO_OSCILLATION RO     Cause: no oscillation at bias code 15
8     NO_MARGIN      RO     Cause: bias margin saturated at 15
9     BAND_RANGE     RO     Cause: band search out of range
10    GAIN_RANGE     RO     Cause: measured K_fine out of range
13:12 GEAR           RO     Current gear
19:16 BIAS           RO     Bias code on ``bias``
===== ============== ====== =====================================================

State codes 1 (start-up), 2 (band search), 3 (gain measurement) and 7
(calibration failure) are reserved for the start-up sequencer, and bits 6 to
10 read 0 in this version.

CODES (0x11), KFINE (0x12), INTEGRATOR (0x13)

======= ===== ==================================================================
Address Bits  Description
======= ===== ==================================================================
0x11    7:0   Coarse code on ``coarse``
0x11    14:8  Fine code on ``fine``
0x12    19:0  Measured K_fine in Hz per LSB, 0 in this version
0x13    22:0  Integrator, 7 integer and 16 fractional bits
======= ===== ==================================================================

Co-simulation
-------------

``pll_logic_cosim`` wraps the logic for ngspice's d_cosim with Icarus. It
writes ``GEARS``, ``DWELL``, ``MANUAL`` and then ``CTRL`` (preset mode) on the
first 11 rising edges after reset, so the loop closes on the 12th. The banks
hold the preset codes from reset on. Its parameters are ``PRESET_COARSE``,
``PRESET_FINE``, ``PRESET_GEAR``, ``PRESET_HOLD``, ``PRESET_RESTART``,
``DWELL`` and the gains ``KP0`` to ``KI3``. ``make logic`` builds
``build/logic/pll_logic_cosim.vvp`` and takes the make variables of the same
names, with ``PRESET_DWELL`` for ``DWELL`` and ``PRESET_KP0`` and so on for the
gains.

The instance lists 11 inputs and 78 outputs, most significant bit first::

    .model cosim d_cosim simulation="ivlng" lib_args=["libvvp"]
    + sim_args=["/absolute/path/build/logic/pll_logic_cosim.vvp"]
    alogic [clk rst_n early s7 s6 s5 s4 s3 s2 s1 s0]
    + [c7 .. c0 f63 .. f0 b3 b2 b1 b0 restart lock] cosim

(``..`` stands for the bits in between, which the deck must list one by one.)
The path in ``sim_args`` is absolute or relative to the folder that ngspice
runs in. The shim passes at most 32 bits a port, so the wrapper splits its
outputs into four ports (``out_coarse``, ``out_fine_upper``, ``out_fine_lower``
and ``out_bias_flags``), which together form the one vector above. Note that
ngspice hangs when the ``.vvp`` file is missing, so check that it exists
before the run.
