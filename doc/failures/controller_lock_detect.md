# Lock declared with the VCO off frequency

The first controller declared lock and opened the loop with the VCO held 5 to 20 MHz from 64 times the reference. With vctrl at a rail, so that the loop could not pull the frequency, it opened at +20, +15, +10, +5, -3 and -5 MHz at settle code 0. The new lock bench (tb/controller_lock_tb.sv) finds the same on the first RTL: at 1.5 times the resolvable error of each settle code, `locked` was high for 28 to 799 periods of a beat and the loop opened in the fast cases.

Cause: UP and DN were sampled once per `clk_i` period (3.1 ns), and settle began after 16 periods without a sample that caught either. While the reference and divider edges are less than about a prescaler cycle apart, the pulses can fall between the samples, and a drifting phase stays unseen for 1 to 2.6 ns of each beat. At 10 MHz the divided phase drifts 24 ps a period, so it stays in that blind interval for 40 to 110 periods, longer than the 16 quiet periods and the 32 of the settle count. `locked` also rose on entry to settle, before the settle count had run.

Fix: UP and DN are sampled on both edges of `clk_i` and `clk_q`, 16 points a divider period (0.77 ns). The phase of each divider period is the count of UP samples less DN samples, and any change of it by one step, or a phase more than one step from zero, restarts the quiet count or returns settle to acquire. Lock is declared, and `locked` rises, only when the settle count ends, so the phase must hold for the 16 quiet periods and the settle count. The frequency error each code can resolve is one step over those periods, 6.77, 4.06, 2.26 and 1.19 MHz (doc/controller.rst). The lock bench holds the VCO at 1.5 times each error, both ways, for a whole beat, and checks that the loop stays closed with `locked` low.

The rule was later widened to let the phase spread by one step, because at the slow corners supply ripple alone moved single periods of a locked loop by one step and lock was never declared (doc/failures/lock_detect_slow_corners.md). Two steps over the quiet and settle periods then bound the error, 13.54, 8.13, 4.51 and 2.39 MHz, and the lock bench holds the VCO at 1.5 times these.
