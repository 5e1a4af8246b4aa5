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
   * - wc
     - over 100 min (not finished; 21 min for the first 400 ns of 1.9 us)
     - hand run of ``benches/wc.sp`` at tt, 8 ps ceiling, klu

The lockrange, step and pll_stability benches and the CI run are given in the sections below.

The whole-circuit run is far over the plan's 22 minutes. ``doc/failures/wc_cpu.md`` gives the cause and what was tried.
