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

The whole-circuit run misses its budget. Its record is now 2.3 us, with the first symbol at 1.3 us so that slow_cold, which declares lock near 1.11 us, has unmuted before it, and it takes about 330,000 points at the 8 ps ceiling. At 186 devices, 3.45 iterations a point and 12.6 us a device iteration, that is about 44 CPU minutes on a busy machine, against 25. The four corners took 1923 to 1992 s in that run. A hand run at tt with the ceiling a quarter smaller, 6 ps, moved the four symbol errors by 0.041 MHz at most on the 217-device top (``doc/failures/wc_cpu.md``). What remains to be taken out is in the record, whose lock and settle counts take 48 reference periods after a preset that sits about 17 mV from the locking control voltage, and in the step ceiling.

The clean-clone run of ``.ci/run`` named in the README started at 10:51. Its pytest passed (200 tests), and every bench but the whole-circuit one had finished by 11:16, with the figures in the README. Its whole-circuit runs were still going at 11:25, so its wall time and verdict are not recorded here.
