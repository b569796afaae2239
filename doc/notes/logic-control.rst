Control logic
=============

The control logic runs from clk_logic (100 MHz, half the reference) and holds the start-up sequence, the gated fb
counter, the lock detector, the self-test and the register bus. Its top is ``ormeld_logic`` in ``rtl/``, one
module a file, and every output comes straight from a flop.

.. list-table::
   :header-rows: 1

   * - Module
     - Contents
   * - ormeld_logic
     - Registers, read multiplexer, retimed clear and swallow outputs
   * - ormeld_sequencer
     - Start-up, override, lock state, restarts
   * - ormeld_code_calc
     - Pump code from the gain step, by serial division
   * - ormeld_count_gate
     - Clear, gate and read of one count
   * - ormeld_fb_counter
     - Coarse counter in the cnt_clk domain
   * - ormeld_lock_detect
     - Flag watch, quiet count and loss windows
   * - ormeld_selftest
     - Count check and the two flag pairs
   * - ormeld_sync
     - Two-flop synchroniser

Start-up
--------

You start the sequence by writing CTRL with enable set and override clear. The phases run as below, and the model
locked 74 us after the write at both N with the plan values.

.. list-table::
   :header-rows: 1

   * - Phase
     - Outputs
     - Logic cycles
   * - Start
     - force high, PFD off. N reaches the swallow bits while vctrl is forced.
     - 200
   * - Band search
     - Binary search from band 4. Each trial settles for 16 cycles, clears the monitor, waits 3, opens the gate
       for 200 and reads 8 cycles after it closes.
     - About 230 a trial, three or four trials
   * - Gain step
     - Code 14. cal_dn for 200 cycles of settling and a gate of 3000, then cal_up the same way.
     - About 6430
   * - Code
     - Serial division, then the code is applied
     - 20
   * - Close
     - force low and pfd_en high one cycle after the last setting changed
     - 1
   * - Acquire
     - Lock after 32 logic cycles (64 reference cycles) with no flag
     - from 32

A trial keeps its bit when its count is below 400, the count of a 2 us gate at 200 MHz of fb for either N. The band
kept is the visited one whose count is nearest 400, the lower band on a tie. If no trial kept a bit, band 0 is
counted as a fourth trial. One band step is about 7.1 counts at N = 31 and 6.9 at N = 32, and 10 % more at ss, so
NO_BAND is reported when the nearest count is more than 8 from 400. The sequence then stops with vctrl forced and
the PFD off, and BAND reads the nearest band.

The code is round(24 x 98 / d - 10) with d the count with cal_up less the count with cal_dn, halves rounded up.
It is clamped to 0 to 31, and CAL_FAIL is set when it clamps or when d is not positive (code 31). The sequence goes
on with the clamped code. The target 98 is ``design_target`` of the calibration arithmetic for both N, and the
Python tests compare the logic's constants with it.

Counting
--------

The coarse counter counts cnt_clk rises in its own domain and is reset asynchronously by clear, together with the
monitor's Johnson counter. The count is four times the coarse count plus 0, 1, 2 or -1 for q1 q0 = 00, 01, 11 or
10, read through a synchroniser 8 cycles after the gate closes, when cnt_clk has stopped. Clear rises only while the
gate is closed: before each gate, and from the lock detector, which is paused while a count runs. COUNT_LO and
COUNT_HI hold the last count.

Lock and loss of lock
---------------------

The lock detector samples flag_up and flag_dn through two flops. Each flag it sees is cleared at once, and the next
three samples are ignored because they still hold the cleared flag. Lock rises after 32 logic cycles with no flag.
Once locked, lock stays high until a flag has been seen in each of four successive windows of 32 logic cycles, or
until a register write restarts the sequence. After a loss the sequence starts again if auto_relock is set. Otherwise
the loop stays closed with lock low until you set auto_relock. The windows are not counted while the self-test runs,
so the flags it raises on purpose never drop lock. A loop that never locks stays in the acquire phase.

Band and code are set for the temperature at which the sequence runs, and the logic does not retrim them while the
loop is locked, so the loop's rows hold near that temperature. Lock watches only the phase flags, so a loop whose
bandwidth has drifted with the temperature stays locked as long as the flags stay quiet. After the temperature has
moved, run the sequence again by writing CTRL with enable clear and then with enable set; a write with enable set to
a locked loop restarts nothing (Register writes). With auto_relock set, a loss of lock restarts the sequence. The
background retrim that would follow the drift is later work.

Register writes
---------------

.. list-table::
   :header-rows: 1

   * - Write
     - Result
   * - CTRL with enable clear
     - PFD off, forcing off, lock low. vctrl keeps its charge.
   * - CTRL with enable set, from stop
     - The start-up above, or with override the settings of BAND, CODE and n_sel at once and pfd_en two cycles
       after the write, with no forcing
   * - n_sel or override changed while enabled
     - lock low, PFD off and force high in the cycle of the write, then a forced start
   * - BAND or CODE while enabled in override
     - The same forced start, which applies the new setting while vctrl is forced
   * - CTRL with enable set after NO_BAND or a loss with auto_relock clear
     - The sequence starts again
   * - CTRL with enable set while running or locked, n_sel and override unchanged
     - Nothing restarts. auto_relock and selftest_start take effect. The selftest cases write CTRL so while
       locked, and lock stays high.
   * - CTRL with selftest_start set
     - The self-test, or selftest_fail at once if lock is low

In normal mode the sequencer writes its results to BAND and CODE, and a bus write there does not touch a running
loop. In override the forced start takes its band and code from these registers and skips the search and the
calibration. After a loss in override the forced start is repeated.

.. list-table::
   :header-rows: 1

   * - STATUS bit
     - Set
     - Cleared
   * - 0 lock
     - 32 quiet cycles in acquire
     - Loss, restart or stop
   * - 1 no_band
     - Search with no band within 8 counts
     - Next start
   * - 2 cal_fail
     - Code clamped or step not positive
     - Next start
   * - 3 loss_of_lock
     - Four flagged windows while locked
     - Start from a register write (kept through an automatic relock)
   * - 4, 5 selftest_pass, selftest_fail
     - End of the self-test
     - Self-test start and every sequence start
   * - 6 busy
     - Sequence or self-test running
     - Lock, NO_BAND, a loss with auto_relock clear, or stop

Self-test
---------

The self-test counts fb over a 2 us gate, which must read 400 within one count. It then sets the swallow bits to
N + 1 for one logic cycle (two reference cycles), records flag_up and waits for 64 quiet reference cycles, and does
the same with N - 1 and flag_dn. Each wait gives up after 2047 logic cycles. The self-test passes only with the
count in range, both flags seen and both waits met, so a monitor with a stuck flag fails it. The pair adds exactly
two oscillator periods because clk_logic toggles on the falling reference edge, half an fb period away from the fb
rising edge in lock (see the design note "Length of the self-test pair").

Timing
------

cnt_clk is a clock of its own, at most 60 MHz and asynchronous to clk. The paths from the coarse counter to the
count register are read only while cnt_clk is idle, and clear is the counter's asynchronous reset and changes only
while cnt_clk is idle. flag_up, flag_dn, cnt_q0 and cnt_q1 enter through two-flop synchronisers. Yosys maps the
logic to 1526 generic cells.

Verification
------------

``python3 tb/run_logic.py FOLDER`` (or with SIGNOFF_DIR set) lints the logic, builds the bench around the model with
Verilator, runs every case and then the reset test in Icarus. The model cases load their parameter file from
``tests/cases/``, which hold plan values. Every model case also checks that each count equals the edges that the
model's monitor passed, that clear never rises with a gate open, that swallow, band and code change only with the
loop open or during the self-test, and that force and pfd_en, and cal_up and cal_dn, are never high together.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
     - Result
   * - lock_n31, lock_n32
     - Lock within 100 us, band and code as expected, lock held for 20 us
     - pass, lock at 73.95 and 74.42 us
   * - no_band
     - NO_BAND, PFD off and the nearest band, for both N
     - pass
   * - cal_fail
     - CAL_FAIL, code clamped to 0 and applied, lock
     - pass
   * - relock_auto, relock_manual
     - fb stopped while locked: lock falls, loss_of_lock set, relock within 100 us, or lock held low for 20 us
       until auto_relock is set
     - pass, lock fell 1.26 us after fb stopped
   * - n_sel_write
     - n_sel written while locked, auto_relock off then on: lock low one cycle after the write, relock within
       100 us at the new N
     - pass
   * - selftest_tt, selftest_ss, selftest_ff
     - Self-test passes with the monitor thresholds of each corner (130, 180 and 190, 90 and 100 ps), lock stays
       high
     - pass
   * - selftest_ss_lead
     - The slow corner's thresholds with fb leading by 20 ps in lock
     - pass
   * - selftest_dead_monitor
     - flag_up stuck low: the self-test fails
     - pass
   * - override_stopped_fb
     - pfd_en within 4 cycles of the CTRL write, lock, then fb stopped: lock falls and a forced start follows
     - pass
   * - override_writes
     - CODE and BAND written under override: lock low one cycle after, relock with the new settings
     - pass
   * - counter_201, counter_232
     - Counts against the edges passed, fb at 201 and 232.25 MHz, first count 402 and 465
     - pass
   * - code_arithmetic
     - Code and CAL_FAIL against the rounded and clamped arithmetic, both clamps and non-positive steps
     - pass

The last run printed ``failures = 0``, ``cases = 17`` and ``reset_unknowns = 0`` in 48 s of wall time and 1.3 CPU
minutes, most of it the Verilator build (model with plan values, ``tests/cases/logic_*.params``).
