CPU time
========

Each ngspice run uses one thread. An sg13_lv device costs about 12.6 us of CPU per Newton iteration in every time point with every core busy, and 5 to 6 us on a lightly loaded machine, at about three iterations a point, so a bench costs its device count times its time points. The command benches print their simulators' CPU (``cpu_s``) and the time points that their decks report (``time_points``).

The figures below are from the clean-clone run of ``.ci/run`` named in the README (commit bd5e4a9, 2026-12-21), at the typical corner, with all eight cores busy for most of it. The devices are the sg13_lv devices of the largest deck of the bench, kit cells included. The whole-circuit bench's figures include its free-running search, whose four runs took about 60 CPU s.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Time points at tt
     - CPU at tt
     - Budget
   * - wc
     - 186
     - 258,386 (235,414 in the whole-circuit deck)
     - 1717 s
     - 25 min
   * - step, one mismatch sample
     - 100
     - 23,655 to 25,167
     - 78 to 101 s
     - 2 min
   * - lockrange
     - 67
     - 147,264
     - 376 s
     - 8 min
   * - tuning
     - 67
     - 113,680
     - 250 s
     - 5 min
   * - pll_stability
     - 76 (VCO runs 67)
     - 75,405
     - 165 s
     - 4 min
   * - pushing
     - 67
     - 88,050
     - 210 s
     - 4 min
   * - startup
     - 72
     - 22,808
     - 72 s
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

The top holds 186 devices, from 217: the detector lost its output inverters and resets through one OAI21 gate (18 devices, from 24), the pump stops its mirrors when disabled instead of gating its switches (19, from 24), and the logic reads and drives the analog blocks through twelve kit inverters (24 devices) in place of kit buffers (44). The step bench runs at a 6 ps step, from 5 ps: two samples at tt moved by at most 0.05 MHz against the 5 ps run (-0.33 to -0.26 MHz against -0.30 to -0.28 MHz) and took 102 to 105 CPU s in place of 111 to 123 s (``signoff sim signoff/hallock.toml step --corner tt --samples 2``, 2026-12-21).

The whole-circuit run still misses its budget, by less than before. Its record is 2.0 us, with the first symbol at 1.0 us, since every corner now declares lock by 791 ns with a preset that holds vctrl (``doc/failures/wc_vctrl_droop.md``). From en to the unmute the controller takes about 72 reference periods: 48 for the lock and settle counts at settle code 0, 8 for the guard and about 16 for the enable, the start-up and the divider's aligned start, so the record is at its floor. The ceiling is 10 ps, and the steps average 8.2 to 9.6 ps (208,817 to 243,292 points in the deck) at 3.5 to 3.6 iterations a point. At 186 devices and 9 to 12 us a device iteration, the four corners took 1552 to 1832 CPU s in the CI run, against 25 minutes, and 1761 to 1964 s in hand runs made five at once (``signoff sim signoff/hallock.toml wc``, 2026-12-21). A hand run at tt with the ceiling a quarter smaller, 7.5 ps, moved the four symbol errors by 0.053 MHz at most and took 2110 CPU s. What is left over is in the step, which the truncation error at reltol 5e-3 keeps below a larger ceiling, and in the device count (``signoff/pending``, wc_cpu).

The clean-clone run of ``.ci/run`` named in the README started at 13:39 and ended at 14:29, 2982 s on 8 cores, against the 45 minutes of the plan. Its pytest passed (200 tests) in 39 s. signoff hands out its runs in the order of the specification's rows, so the four whole-circuit runs started at 13:58, once the tuning, lock-range, pushing, 48 step and start-up runs had been handed out, and they then ran for about 30 minutes beside the last short benches. Its command benches used 265 CPU minutes in all, against 300 for the whole run.

A second clean-clone run, of commit cf5a3ba (a docstring apart from bd5e4a9), gave the same figures but took 3742 s, with its command benches at 294 CPU minutes and the whole-circuit runs at 2082 to 2294 CPU s, on the same 8 cores with nothing else running. The CPU of a device iteration therefore moves by about a quarter between runs on this machine, and neither run fits the 45 minutes.
