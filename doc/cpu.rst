CPU time
========

Each ngspice run uses one thread. An sg13_lv device costs one device iteration per Newton iteration in every time point, switching or not, at about three iterations a point, and one device iteration takes from about 2.5 to 12.6 us depending on the machine and its load. A bench's cost is therefore counted in device-points, its sg13_lv devices (kit cells included) times its time points, and held to the budgets of the plan. The whole CI run is held to 550 M device-points. The command benches print their simulators' CPU (``cpu_s``) and the time points of all their runs (``time_points``), and each deck's own count is in its ``run.log``.

The figures below are from the clean-clone run of ``.ci/run`` named in the README (commit 8e16651, 2026-12-21, with ``../shared`` beside the clone and an empty HOME), at the typical corner, on 8 cores with nothing else running. An earlier clean-clone run of commit ce701e7, the same circuit and benches, gave the same figures while it shared the cores with up to eight hand runs, and its CPU times were 2.7 to 4.1 times these.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Time points at tt
     - Device-points at tt
     - CPU at tt
     - Budget
   * - wc
     - 188 (67 in the free-running search)
     - 271,129 in the whole-circuit deck, 40,664 in six search runs and one gain run
     - 53.7 M
     - 358 s
     - 60 M
   * - step, one mismatch sample
     - 100
     - 23,655 to 26,679
     - 2.4 to 2.7 M
     - 15 to 22 s (13 to 45 s over the 48 samples)
     - 3 M
   * - lockrange
     - 67
     - 147,264
     - 9.9 M
     - 80 s
     - 10 M
   * - tuning
     - 67
     - 113,680
     - 7.6 M
     - 62 s
     - 10 M
   * - pll_stability
     - 76 (VCO runs 67)
     - 75,405
     - 5.1 to 5.7 M
     - 32 s
     - 6 M
   * - pushing
     - 67
     - 88,050
     - 5.9 M
     - 48 s
     - 6 M
   * - startup
     - 74
     - 22,814
     - 1.7 M
     - 13 s
     - 2 M
   * - droop, fast_cold at 85 C only
     - 92
     - 158,840
     - 14.6 M
     - 80 s
     - a few M a tolerance, three tolerances
   * - prescaler
     - 73
     - not printed
     - under 1 M
     - under a minute
     -
   * - mute, lna_stability, bias_level
     - 68 or fewer
     - operating points and small-signal sweeps
     -
     - a few seconds each
     -
   * - controller_reset
     - Icarus
     -
     -
     - about 1 s
     -
   * - pytest, co-simulated lock case
     - 69
     - 96,261
     - 6.6 M
     - 35 to 37 s (hand run)
     -

The CI run as a whole holds about 472 M device-points: the four whole-circuit runs 210 M (199.7 M in their decks, 271,129, 270,944, 280,649 and 239,290 points at tt, slow_hot, slow_cold and fast_cold), the 48 step samples 117 M (1,171,728 points), lockrange 39 M, tuning 30 M, pushing 23 M, pll_stability 20 M, droop 15 M, startup 7 M and the co-simulated pytest cases about 7 M. Every bench is within its budget.

The whole-circuit run's record is 2.3 us. The loop closes about 96 ns after en, and the controller takes 16 quiet periods, 64 at settle code 1 and 5 of check before the hold opens at 1.16 us, then 8 guard periods to the unmute. The first symbol comes at 1.3 us. The settle code and the preset follow from the opening error (``doc/failures/wc_opening_error.md``). The ceiling is 10 ps. A hand run at tt with the ceiling a quarter smaller, 7.5 ps, preset at that step (``signoff sim signoff/hallock.toml wc --corner tt`` on a copy of commit d6d3d4a, 2026-12-21), moved the four symbol errors by 0.031 MHz at most (-0.068, -0.036, -0.078 and -0.039 MHz against -0.089, -0.017, -0.048 and -0.011 MHz) and took 433 CPU s for 349,715 points. It moved the opening error from +0.94 to +1.27 MHz, because its preset was searched 12.8 mV lower and the loop pulled in by 6.15 MHz in place of 5.15.

The clean-clone run of ``.ci/run`` named in the README took 538 s on 8 cores, and its pytest passed (264 tests) in 43 s. A clean-clone run of f9b6d03, which changed documents only, gave the same verdict and 17 of 22 spec items in 1422 s, with pytest at 128 s, on 8 cores and with no hand run beside it, and one of 2e4af26, documents only again, gave them in 2420 s, with pytest at 180 s. The run of ce701e7 took 2231 s with the hand runs beside it, and earlier clean-clone runs of the lean circuit, with 430 M device-points, took 2982 and 3742 s on the same machine, so wall time is not a figure of the design. The time-outs of the command benches leave room for the slowest machine seen: the whole-circuit run's 54 M device-points at tt, at 3.5 iterations a point and 12.6 us a device iteration, take about 40 minutes, against its 75.
