# Pump pulse into the closed hold before the opening

In a whole-circuit run at slow_cold under a supply ripple of another frequency than 20 MHz (Design review of the hallock plan, "Review of the lean circuit", finding 19), the divider's edge of the period on which lock was declared never reached the detector. UP stayed asserted from 784.75 to 797.41 ns, the pump charged `vctrl` from 0.522 to 0.696 V before the hold opened at 791.0 ns, and the free-running VCO started 115 MHz high. It was still 14 MHz high at the unmute, outside the lock range.

Cause: the detector was enabled from `en` and stayed enabled up to the opening, so the pulses of the last rising reference edges flowed into the closed hold until the gate opened half a period later. A late or lost divider edge left UP asserted for that whole half period, and the lock detector, which reports a period's phase three to four periods after its reference edge, saw it only after the opening. The lost edge itself was a fault of the co-simulation (`doc/failures/cosim_two_instances.md`), but a late edge from the real divider would have done the same.

Fix: the controller drives the detector's enable (`pfd_en`, through a kit inverter like its other outputs), and a check state sits between settle and open. When the settle count ends, `pfd_en` falls on the next falling reference edge, which cuts any pulse still running, while the hold gate stays closed and the pump stays enabled and idle. Check then lasts 5 periods, one more than the edge on which the last enabled period's phase reaches the state machine, and any activity in it returns the controller to acquire with the loop still closed. Otherwise `locked` rises and the hold opens on the falling edge, as before. The detector stays disabled in open and receive.

Result: `tb/controller_lock_tb.sv` loses the divider edge of the last enabled period at eight `clk_i` phases, one pair in each retimed quarter. UP was held 6.154 ns, until `pfd_en` fell, activity reached the reference domain 36.9 ns after the period's reference edge, the state machine returned to acquire on the fourth edge with `locked` low and the loop closed, `pfd_en` rose again on the next falling edge, and lock was declared about 53 periods later. With check cut to 3 periods, the loop opened before the activity arrived. The co-simulated lock case with the real detector, pump and hold (`tests/cases/controller_cosim_lock.sp`, tt) found `vctrl` within 0.07 mV of its value one period before the opening, taken on the falling reference edge that opens the hold. No whole-circuit run has been made with this change.
