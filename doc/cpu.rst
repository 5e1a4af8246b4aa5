CPU time
========

Each ngspice run uses one thread. An sg13_lv device costs about 12.6 us of CPU per Newton iteration in every time point with every core busy, and 5 to 6 us on a lightly loaded machine, at about three iterations a point, so a bench costs its device count times its time points. The command benches print their simulators' CPU (``cpu_s``) and the time points that their decks report (``time_points``).

The figures below are from the clean-clone run of ``.ci/run`` named in the README, at the typical corner, with all eight cores busy. The devices are the sg13_lv devices of the largest deck of the bench, kit cells included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Devices
     - Time points at tt
     - CPU at tt
     - Budget
   * - wc
     - 217
     - 305,957
     - 1368 s
     - 25 min
   * - step, one mismatch sample
     - 111
     - 27,796 to 33,229
     - 94 to 128 s
     - 2 min
   * - lockrange
     - 67
     - 147,264
     - 187 s
     - 8 min
   * - tuning
     - 67
     - 113,680
     - 138 s
     - 5 min
   * - pll_stability
     - 67 (VCO runs), 85 (pump and filter)
     - 75,404
     - 96 s
     - 4 min
   * - pushing
     - 67
     - 88,050
     - 140 s
     - 4 min
   * - startup
     - 74
     - 22,808
     - 46 s
     - 2 min
   * - prescaler
     - 79
     - not printed
     - 39 s (a ``signoff sim`` run at slow_hot, before the converter's plate node had its resistor)
     -
   * - mute, lna_stability, bias_level
     - 67 or fewer
     - operating points and small-signal sweeps
     - a few seconds each
     -
   * - controller_reset
     - Icarus
     -
     - about 1 s
     - 

The whole-circuit run met its budget in that run because, once the other benches had ended, the four corners of it had the machine largely to themselves, and an earlier clean-clone run on the same netlist took 1062 s. Its 305,957 points at 3.45 iterations each and 12.6 us a device would take about 48 CPU minutes on a machine busy throughout, against the 25 of the budget. Its record is 2.05 us (symbols from 1050 ns), and after the start-up noise about 95% of its steps sit on the 8 ps ceiling. A ceiling the free-running deck shares is needed because the trapezoidal rule lowers the tank's frequency by (w h)^2/12, so the preset only holds where both decks integrate alike (``doc/failures/wc_cpu.md``). What remains to be taken out is in the device count: the twelve kit cells hold 44 devices, and inverting cells in place of buffers at the co-simulation boundary would save 18 of them.

The clean-clone run of ``.ci/run`` started at 05:30 and gave its verdict at 06:08, 37 minutes on 8 cores, of which the specification check took 2171 s. The top holds 217 devices against the 180 that were aimed at.
