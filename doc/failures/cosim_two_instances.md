# Second co-simulated controller instance

d_cosim with Icarus lost a divider edge in a whole-circuit run, in the analog step where the reference and `clk_i` inputs changed together and `div` and `locked` changed with them, and the next edge of `div` with it (Design review of the hallock plan, "Review of the lean circuit", finding 19). The work-round planned was to drive `div` and the reference-domain outputs from two instances of the whole controller on the same input bridges. ngspice 45 cannot run two Icarus instances in one process:

| form | result |
|---|---|
| two models, one wrapper each, both at the default `irreversible` | "Warning: Duplicate value 1 in cm_irreversible()", "This VVP simulation has already run and can not be reused" twice, then a segmentation fault |
| two models with `irreversible` 1 and 2 | assertion `vpi_mode_flag != VPI_MODE_NONE` in `vpi_iterate`, and ngspice stops |
| the second instance given renamed copies of `libvvp.so` and `ivlng.vpi` through `lib_args` | assertion `current_chunk == 0` in `codespace_init`, and ngspice stops |

Cause: libvvp holds one simulation a process and refuses a second run, and d_cosim loads its libraries with `RTLD_GLOBAL`, so a renamed copy of libvvp resolves its own symbols to the first copy.

What was done: the top keeps one instance, which now drives `pfd_en` as well. The co-simulated lock case (`tests/cases/controller_cosim_lock.sp`) times a `clk_i` edge 5 ps after the reference edge on which `locked` rises at the bridges, with `div` retimed onto that edge, and a `$display` in a copy of the wrapper showed the reference and `clk_i` inputs, `locked` and `div` all changing at 745.700 ns. Every divider period reached the detector and every edge of the reference-domain outputs came through, at default tolerances (10 rejected of 96,261 time points) and with the whole-circuit run's integration (trapezoidal, reltol 5e-3, trtol 1, 10 ps ceiling, no rejected point). The last committed tree, with its own controller and wrapper, lost nothing in the same case either. The loss was not reproduced, so its cause is not known and the work-round is not in place. The test checks every output edge of that case at each run. The detector's enable bounds what a lost divider edge can do to the hold: a lost edge in the last enabled period is caught in check (`doc/failures/pump_before_opening.md`), and in open and receive the detector is disabled.
