# Opening error read through the simulator's vctrl offset

The whole-circuit bench now presets the loop filter so that the free-running VCO of the search deck sits about 4 MHz above 5.2 GHz at tt and slow_cold and below it at slow_hot and fast_cold, and the opening error (the free-running frequency after the opening, before the unmute, less 5.2 GHz) is held to 1 MHz by a row of the project's own. The first runs with the detector's enable and the check state (`signoff sim signoff/hallock.toml wc` at every corner on a copy of commit 6dae174 with the new preset, 2026-12-21) missed it at three corners with the frequency read over one ripple period after the pump's disable.

| corner | settle code 0 (MHz) | settle code 1 (MHz) | mean of vctrl less C1's plate, code 1 (mV) |
|---|---|---|---|
| tt | +0.55 | -0.31 | -1.28 |
| slow_hot | -2.26 | -1.57 | -1.50 |
| slow_cold | -1.41 | -1.05 | -1.45 |
| fast_cold | -2.24 | -2.95 | -2.69 |

The frequency over the 50 ns before the opening, with the hold still closed and the detector already stopped by the check state, was 1.1 to 1.9 MHz low at slow_hot, slow_cold and fast_cold, so the error came with the detector's stop and not with the gate.

Cause: at the deck's reltol of 5e-3, the Newton tolerance on the varactors' charge acts as 60 to 100 nA out of vctrl (`doc/failures/wc_vctrl_droop.md`). While the detector runs, the pump supplies it. Once the detector stops, it flows from C1 through R, and vctrl sits 1.3 to 2.7 mV below C1's plate, 1.2 to 2.5 MHz at the VCO gain. The droop bench finds the real current into vctrl at 1.4 nA at ff and 85 C (`doc/droop.rst`), 35 uV across R. Two other ways out were tried or weighed:

- Tightening reltol to 1e-3 from the lock declaration to the unmute (`stop when`, `option reltol`, `resume` in the deck's control block) halved the mean step, and the trapezoidal rule's numerical tank frequency rose by 24 MHz with it, so the free-running frequency read 23 to 26 MHz high at every corner. A change of tolerance inside the record moves the frequency that the preset and the loop were set at.
- reltol 2e-3 over the whole record takes about 1.6 times the time points, which puts the bench near 95 M device-points against its 60 M.

Fix: the row's figure is the settled free-running frequency, the frequency over the ripple period less the VCO gain (from the search deck, 10 mV above the preset) times the mean of vctrl less C1's plate over the same period. That is the frequency that vctrl gives once it rests on C1, where the real leakage holds it within 0.1 mV. The raw frequency and the offset are printed beside it (`open_error_raw_mhz`, `vctrl_offset_mv`). The window is one period of the bench's 20 MHz ripple, because its 1 ns edges swing the frequency by about 10 MHz and a window of 1.4 periods read up to 1 MHz of the ripple.

With the offset taken out, settle code 0 still left +2.10 MHz at tt, where C1 had not caught up with the locking vctrl after a pull-in of 3.9 MHz, through the filter's slow zero (R C1 is 600 ns). What is left at the opening is close to the pull-in times exp(-t / R C1), with t the time from the loop's closing, 0.67 us at settle code 0 and 1.06 us at code 1. Two ways to shorten it were run:

- R halved to 12.5 kOhm with C1 kept at 24 pF, at settle code 0 (hand runs at every corner, 2026-12-21). A linear model of the loop gave 0.16 MHz at the opening for a 5 MHz pull-in and a phase margin near 60 degrees, and pll_stability measured 57.8 to 60.3 degrees. In the whole circuit, though, the varactors' start-up kick puts the VCO 20 to 65 MHz off when the loop first closes, and the loop's halved bandwidth (1.2 to 1.5 MHz) recovered from it more slowly. At slow_hot the VCO was still 1.5 MHz high at 650 ns, and the opening errors were +1.10, -2.42, +0.03 and +1.09 MHz at tt, slow_hot, slow_cold and fast_cold. R stays at 25 kOhm.
- Settle code 1, 32 periods more, brings tt to +0.94 MHz. The record's first symbol moves to 1.3 us.

Result (`signoff sim signoff/hallock.toml wc` at every corner, commit d6d3d4a, 2026-12-21):

| corner | preset, search deck (MHz) | pull-in (MHz) | opening error, raw (MHz) | opening error (MHz) | symbol error (MHz) | time points |
|---|---|---|---|---|---|---|
| tt | +4.61 | -5.15 | -0.31 | +0.94 | 0.078 | 311,793 |
| slow_hot | -4.00 | +1.84 | -1.57 | -0.17 | 0.097 | 305,364 |
| slow_cold | +4.83 | -2.91 | -1.05 | +0.10 | 0.112 | 303,966 |
| fast_cold | -3.74 | +3.67 | -2.95 | -0.44 | 0.125 | 266,881 |

The pull-in is the move of C1's plate from the hold's first closing to its opening, at the search deck's VCO gain. It differs from the preset because the varactors' start-up kick moves the plate by up to 5 mV before the hold first closes. A dead pump leaves the opening error near minus the pull-in (1.8 to 5.2 MHz), so the row fails without the loop.

The margin at tt is 0.06 MHz, and it does not hold against the step. A hand run at tt with the ceiling a quarter smaller, 7.5 ps, preset at that step (`signoff sim signoff/hallock.toml wc --corner tt` on a copy of commit d6d3d4a with STEP at 7.5 ps), searched a preset 12.8 mV lower, pulled in by 6.15 MHz and opened 1.27 MHz off, outside the row, while its four symbol errors moved by 0.031 MHz at most. The residual is about a fifth of the pull-in at settle code 1, so a pull-in above about 5 MHz misses the row. Settle code 2 would leave about a twentieth, but adds 0.79 us to the record, about 80 M device-points a corner against the whole-circuit run's 60 M.
