CPU time
========

Each ngspice run uses one thread. The times are CPU seconds of one run at the typical corner, from the runs named, on an 8-core machine shared with other runs, so they read somewhat high.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU at tt
     - Run
   * - tuning
     - 435 s
     - ``signoff sim signoff/hallock.toml tuning --corner tt``
   * - pushing
     - 223 s
     - ``signoff sim signoff/hallock.toml pushing --corner tt``
   * - startup
     - 123 s
     - ``signoff sim signoff/hallock.toml startup --corner tt``
   * - lna_stability
     - 2 s
     - ``signoff sim signoff/hallock.toml lna_stability --corner tt``
   * - controller_reset
     - 1 s
     - ``signoff sim signoff/hallock.toml controller_reset``
   * - lockrange
     - about 12 min (21 min of wall time beside other runs)
     - ``signoff sim signoff/hallock.toml lockrange --corner tt``
   * - step, one mismatch sample
     - about 9 min
     - ``signoff sim signoff/hallock.toml step --corner tt --samples 3``
   * - pll_stability
     - over 6 min
     - ``signoff sim signoff/hallock.toml pll_stability --corner tt``
   * - wc
     - over 100 min (not finished; 21 min for the first 400 ns of 1.9 us)
     - hand run of ``benches/wc.sp`` at tt, 8 ps ceiling, klu

A complete CI run has not finished yet. The open_step row alone is 48 mismatch samples, about 430 CPU minutes, so a CI run on 8 cores is estimated at 95 minutes with the whole-circuit runs cut off at their 10-minute time-out, against the 30 minutes that CI aims at.

The whole-circuit run is far over the plan's 22 minutes. ``doc/failures/wc_cpu.md`` gives the cause and what was tried.
