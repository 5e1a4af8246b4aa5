CPU time
========

Each ngspice run uses one thread. An sg13_lv device costs about 12.6 us of CPU per Newton iteration in every time point with every core busy, and 5 to 6 us on a lightly loaded machine, at about three iterations a point, so a bench costs its device count times its time points. The command benches print their simulators' CPU (``cpu_s``) and the time points that their decks report (``time_points``).

The figures below are from the clean-clone run of ``.ci/run`` named in the README, at the typical corner, with all eight cores busy for most of it, except the whole-circuit run's, which are from ``signoff sim signoff/hallock.toml wc`` at every corner, four at once beside the crossings (2026-12-21). The devices are the sg13_lv devices of the largest deck of the bench, kit cells included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Time points at tt
     - CPU at tt
     - Budget
   * - wc
     - 186
     - 327,700
     - 1988 s
     - 25 min
   * - step, one mismatch sample
     - 100
     - 22,143 to 25,167
     - 70 to 83 s
     - 2 min
   * - lockrange
     - 67
     - 147,264
     - 375 s
     - 8 min
   * - tuning
     - 67
     - 113,680
     - 255 s
     - 5 min
   * - pll_stability
     - 76 (VCO runs 67)
     - 75,405
     - 188 s
     - 4 min
   * - pushing
     - 67
     - 88,050
     - 227 s
     - 4 min
   * - startup
     - 72
     - 22,808
     - 64 s
     - 2 min
   * - prescaler
     - 73
     - not printed
     - under a minute
     -
   * - mute, lna_stability, bias_level
     - 68 or fewer
     - operating points and small-signal sweeps
     - a few seconds each
     -
   * - controller_reset
     - Icarus
     -
     - about 1 s
     -

The CPU of the benches other than wc and step is from a first clean-clone run of the same tree on 2026-12-21, stopped after them because the step bench could not read the capacitor corner of a mismatch sample's header. The fix touched only that reading, and the run named in the README reproduced the figures.

The top holds 186 devices, from 217: the detector lost its output inverters and resets through one OAI21 gate (18 devices, from 24), the pump stops its mirrors when disabled instead of gating its switches (19, from 24), and the logic reads and drives the analog blocks through twelve kit inverters (24 devices) in place of kit buffers (44). The step bench runs at a 6 ps step, from 5 ps: two samples at tt moved by at most 0.05 MHz against the 5 ps run (-0.33 to -0.26 MHz against -0.30 to -0.28 MHz) and took 102 to 105 CPU s in place of 111 to 123 s (``signoff sim signoff/hallock.toml step --corner tt --samples 2``, 2026-12-21).

The whole-circuit run still misses its budget, by less than before. Its record is 2.0 us, with the first symbol at 1.0 us, since every corner now declares lock by 791 ns with a preset that holds vctrl (``doc/failures/wc_vctrl_droop.md``). From en to the unmute the controller takes about 72 reference periods: 48 for the lock and settle counts at settle code 0, 8 for the guard and about 16 for the enable, the start-up and the divider's aligned start, so the record is at its floor. The ceiling is 10 ps, and the steps average 8.2 to 9.6 ps (208,817 to 243,292 points) at 3.5 to 3.6 iterations a point. At 186 devices and about 12 us a device iteration that came to 1708 to 1913 CPU s for the deck at the four corners, run five at once on eight cores (``signoff sim signoff/hallock.toml wc``, 2026-12-21), against 25 minutes. A hand run at tt with the ceiling a quarter smaller, 7.5 ps, moved the four symbol errors by 0.053 MHz at most and took 2110 CPU s. What is left over is in the step, which the truncation error at reltol 5e-3 keeps below a larger ceiling, and in the device count.

The clean-clone run of ``.ci/run`` named in the README started at 10:51. Its pytest passed (200 tests), and every bench but the whole-circuit one had finished by 11:16, with the figures in the README. Its whole-circuit runs were still going at 11:25, so its wall time and verdict are not recorded here.
