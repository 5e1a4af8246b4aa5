CPU time
========

Each ngspice run uses one thread. An sg13_lv device costs about 12.6 us of CPU per Newton iteration in every time point with every core busy, and 5 to 6 us on a lightly loaded machine, at about three iterations a point, so a bench costs its device count times its time points. The command benches print their simulators' CPU (``cpu_s``) and the time points that their decks report (``time_points``).

The figures below are from the clean-clone run of ``.ci/run`` named in the README, at the typical corner, with all eight cores busy. The devices are the sg13_lv devices of the largest deck of the bench, kit cells included.

CPU_TABLE

The whole-circuit run misses its budget of 25 CPU minutes. Its record is 2.05 us (symbols from 1050 ns), and after the start-up noise about 95% of its steps sit on the 8 ps ceiling. A ceiling the free-running deck shares is needed because the trapezoidal rule lowers the tank's frequency by (w h)^2/12, so the preset only holds where both decks integrate alike (``doc/failures/wc_cpu.md``). What remains to be taken out is in the device count: the twelve kit cells hold 44 devices, and inverting cells in place of buffers at the co-simulation boundary would save 18 of them.

CI_WALL
