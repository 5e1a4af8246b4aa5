Controller
==========

The controller (``rtl/controller.sv``) sequences the loop from power-down to receive and declares lock. Its state machine and counters run on ``ref``, which is present in every state. Only the divide-by-4 and the phase sampler run on the prescaler's ``clk_i`` and ``clk_q``, which stop with the VCO, so that domain is held in reset while ``pd`` is high. Signals cross between the domains through two-flop synchronisers.

``pd`` is high while ``rst_n`` or ``en`` is low, taken from the pins without the synchroniser, so the core's start-up time counts from the receiver's enable pin. The state machine still leaves off only on the synchronised ``en``, two or three reference periods later. ``pfd_en`` drives the phase detector's enable, and with it low the detector's flip-flops are held reset and UP and DN are deasserted.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Entered on
     - Outputs
   * - off
     - ``en`` low, or reset
     - ``pd`` high (from the pins), loop open, pump off, detector disabled, LNA muted
   * - acquire
     - ``en`` high, or activity in settle or check
     - detector enabled, pump enabled once the divider has started aligned to the reference, hold gate closed a period later
   * - settle
     - 16 quiet periods with the loop closed
     - as acquire
   * - check
     - settle count reached without activity
     - detector disabled, hold gate closed, pump enabled and idle
   * - open
     - 5 check periods without activity
     - ``locked`` high, hold gate open, pump disabled half a period later, LNA muted
   * - receive
     - 8 periods after open
     - LNA unmuted

Any activity in acquire restarts the quiet count, and any activity in settle or check returns the controller to acquire, which restarts both counts. The settle count is set by ``settle[1:0]``: 32, 64, 128 or 256 periods. ``pfd_en``, like the hold gate, changes only on the falling reference edge, half a period away from the detector's pulses. It falls on the falling edge after settle ends, while the hold gate stays closed and the pump stays enabled. ``locked`` rises on the reference edge that ends check and stays high until ``en`` falls. The hold gate opens on the falling reference edge that follows, so that no pump pulse is cut short as the gate turns off, and the pump is disabled on the next rising edge. Opened on the rising edge, the gate turned off while the last pulse still flowed (``doc/failures/hold_opening_pulse.md``). The LNA is unmuted 8 periods after ``locked`` rises.

Check exists because the lock detector reports a period's phase several periods after its reference edge. Without it the detector stayed enabled up to the opening, so the pulses of the last rising edges flowed into the closed hold, and a late or lost divider edge kept UP asserted until the gate opened (about 6 ns of 50 uA). That period's phase reached the state machine only after the opening (``doc/failures/pump_before_opening.md``). In check the last enabled period's pulse is cut where ``pfd_en`` falls, half a period after its reference edge, and its phase reaches the state machine while the loop is still closed. A period's phase reaches the reference domain as activity three periods after its reference edge (36.9 ns, the prescaler-domain event itself 13.9 to 16.2 ns after it), and the state machine acts on it at the fourth edge. ``tb/controller_lock_tb.sv`` measures this with a divider edge lost in the last enabled period, at eight ``clk_i`` phases that reach every retimed divider copy, and check lasts one period more, 5 periods. A check of 3 periods opened the loop in that case.

The detector stays disabled in open and receive. Bit decisions, which are not in this cut, will need it enabled in receive with the pump disabled.

Divider start
-------------

The divide-by-4 starts aligned to the reference, so that its first rising edge follows a reference edge by less than a quarter of a ``clk_i`` cycle (0.77 ns at 325 MHz). ``ref`` is sampled with UP and DN at the 16 points of the phase sampler. The first sample point that sees it high after a cycle with no high sample marks the quarter in which it rose. The counter is preset so that its MSB rises within a cycle of the next reference edge (a cycle earlier for the ``clk_q`` rise), and the MSB is then retimed onto the clock edge of that quarter (none, ``clk_q`` rise, ``clk_i`` fall or ``clk_q`` fall). The ``clk_q`` rise copy is taken through the ``clk_i`` fall copy, so no retiming path is shorter than half a cycle. The select is set before the pump is enabled, changes only while every retimed copy is low, and holds until ``pd`` rises, so ``div`` never glitches and keeps exactly four ``clk_i`` cycles a period.

A later first edge leaves UP on for up to a cycle (3.08 ns) each period as the loop closes. Through the 25 kOhm resistor into C2 and the varactors, this kicks ``vctrl`` by about 0.3 V, and the loop's zero then takes about 1.5 us to bring the phase back within one step, which doubles the time to lock. A first edge ahead of the reference edge is worse, because the detector still holds the UP of the reference edges seen before the divider ran and would start a whole period out of step.

Lock detector
-------------

UP and DN are sampled on both edges of ``clk_i`` and of ``clk_q``, which gives 16 sample points in each divider period, 0.77 ns or 22.5 degrees apart at 325 MHz. Each sample is retimed by a second flop at least half a clock period later, and the four samples of a ``clk_i`` cycle are gathered on ``clk_i``. The phase of a divider period is the number of UP samples less the number of DN samples over a window of four cycles. The window ends at divider count 3 when ``div`` is the MSB itself and at count 0 when it is a retimed copy, which places the rising edge of ``div`` 1.5 to 2.25 cycles into the window, so the pulses of a locked loop fall near its middle. The reset pulse of the detector is common to UP and DN and cancels, so the phase counts the sample points between the reference and divider edges.

A divider period raises activity when its phase is more than one step from zero, or when it takes the spread of the phase since the last event, its largest value less its smallest, beyond one step. Each activity event is stretched to the event and five more ``clk_i`` cycles, longer than a reference period while ``clk_i`` stays below 480 MHz, and synchronised into the reference domain. Lock is therefore declared only when the phase has stayed within one step of zero, and within two neighbouring values, for the 16 quiet periods and the settle count. Settle begins about 21 periods after the last UP or DN pulse long enough to be seen.

The spread of one step is allowed because the detector's pulses of a locked loop can end next to a sampling edge. At the slow corners UP ends 35 to 40 ps after DN and both end 730 to 770 ps after the sampling edge that launched the divider's edge, so the next sampling edge, 770 ps on, reads UP alone in single periods as the supply ripple moves the edges. A detector that raised activity on any change of the phase never declared lock there (``doc/failures/lock_detect_slow_corners.md``).

A VCO held off frequency by f_err moves the divided phase by 16 f_err / 5.2 GHz steps a period. Two steps over the quiet and settle periods bound the error that each code can resolve. Above it the phase always spreads by two steps before the count ends and the loop stays closed. Below it lock can be declared with the VCO off frequency by up to that error.

.. list-table::
   :header-rows: 1

   * - ``settle[1:0]``
     - Settle periods
     - Quiet and settle periods
     - Resolvable error
   * - 0
     - 32
     - 48
     - 13.54 MHz
   * - 1
     - 64
     - 80
     - 8.13 MHz
   * - 2
     - 128
     - 144
     - 4.51 MHz
   * - 3
     - 256
     - 272
     - 2.39 MHz

The error is 650 MHz divided by the quiet and settle periods. ``tb/controller_lock_tb.sv`` holds a behavioural VCO at 1.5 times each error, both ways, for a whole beat of the divided phase against the reference and at least four windows, and checks that ``locked`` stays low and the loop stays closed. Its case ``on_tail_dither`` ends UP 60 ps later in two periods of every four, across a sampling edge, and checks that lock is declared.

A locked loop is quiet when the reference and divider edges, as UP and DN reach the controller, are less than one step (0.77 ns) apart. Between one and two steps it depends on where the sample points fall, and beyond two steps it is never quiet. The detector is blind to the width of the reset pulse only while UP and DN fall together. A sample point within the jitter of a UP or DN edge makes the phase toggle by one step, which the allowed spread absorbs.
