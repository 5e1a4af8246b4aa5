Controller
==========

The controller (``rtl/controller.sv``) sequences the loop from power-down to receive and declares lock. Its state machine and counters run on ``ref``, which is present in every state. Only the divide-by-4 and the phase sampler run on the prescaler's ``clk_i`` and ``clk_q``, which stop with the VCO, so that domain is held in reset while ``pd`` is high. Signals cross between the domains through two-flop synchronisers.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Entered on
     - Outputs
   * - off
     - ``en`` low, or reset
     - ``pd`` high, loop open, pump off, LNA muted
   * - acquire
     - ``en`` high
     - pump enabled once the divider has started aligned to the reference, hold gate closed a period later
   * - settle
     - 16 quiet periods with the loop closed
     - as acquire
   * - open
     - settle count reached without activity
     - ``locked`` high, hold gate open, pump disabled a period later, LNA muted
   * - receive
     - 8 periods after open
     - LNA unmuted

Any activity in acquire restarts the quiet count, and any activity in settle returns the controller to acquire, which restarts both counts. ``locked`` rises on the same reference edge as the hold gate opens, and stays high until ``en`` falls. The settle count is set by ``settle[1:0]``: 32, 64, 128 or 256 periods.

Lock detector
-------------

UP and DN are sampled on both edges of ``clk_i`` and of ``clk_q``, which gives 16 sample points in each divider period, 0.77 ns or 22.5 degrees apart at 325 MHz. Each sample is retimed by a second flop at least half a clock period later, and the four samples of a ``clk_i`` cycle are gathered on ``clk_i``. The phase of a divider period is the number of UP samples less the number of DN samples over the four cycles from divider count 0 to 3, so the pulses of a locked loop, which follow the rising edge of ``div``, fall in the middle of the window. The reset pulse of the detector is common to UP and DN and cancels, so the phase counts the sample points between the reference and divider edges.

A divider period raises activity when its phase is more than one step from zero, or when it differs from the previous period's phase by one step or more. Each activity event is stretched to the event and five more ``clk_i`` cycles, longer than a reference period while ``clk_i`` stays below 480 MHz, and synchronised into the reference domain. Lock is therefore declared only when the phase has held at one value, within one step of zero, for the 16 quiet periods and the settle count. Settle begins about 21 periods after the last UP or DN pulse long enough to be seen.

A VCO held off frequency by f_err moves the divided phase by 16 f_err / 5.2 GHz steps a period. One step over the quiet and settle periods bounds the error that each code can resolve. Above it the phase always changes before the count ends and the loop stays closed. Below it lock can be declared with the VCO off frequency by up to that error.

.. list-table::
   :header-rows: 1

   * - ``settle[1:0]``
     - Settle periods
     - Quiet and settle periods
     - Resolvable error
   * - 0
     - 32
     - 48
     - 6.77 MHz
   * - 1
     - 64
     - 80
     - 4.06 MHz
   * - 2
     - 128
     - 144
     - 2.26 MHz
   * - 3
     - 256
     - 272
     - 1.19 MHz

The error is 325 MHz divided by the quiet and settle periods. ``tb/controller_lock_tb.sv`` holds a behavioural VCO at 1.5 times each error, both ways, for a whole beat of the divided phase against the reference and at least four windows, and checks that ``locked`` stays low and the loop stays closed.

A locked loop is quiet when the reference and divider edges, as UP and DN reach the controller, are less than one step (0.77 ns) apart. Between one and two steps it depends on where the sample points fall, and beyond two steps it is never quiet. The detector is blind to the width of the reset pulse only while UP and DN fall together. A sample point within the jitter of a UP or DN edge makes the phase toggle by one step and keeps the controller in acquire.
