# Whole-circuit run far over its CPU budget

The plan gave the whole-circuit run 22 CPU minutes, from 21 us per device per step measured on a ring of inverters. The first top netlist held 331 sg13_lv devices (an 84-device phase detector, twelve kit cells, four CML stages with their own enable switches, two 18-device converters) and ran at 15 ms a time point. A hand run at tt spent 21 CPU minutes on the first 400 ns of the 1.9 us record without finishing, and the first run at tt timed out after 45 minutes (`signoff sim signoff/hallock.toml wc --corner tt`).

Cause: each sg13_lv device costs about 12.6 us per Newton iteration with every core busy (5.3 to 5.7 us on a lightly loaded machine) in every time point, switching or not, at about three iterations a point, so the cost is the device count times the time points. Both were high. The step was held far below the ceiling for three reasons, found on hand runs of benches/wc.sp at tt:

| cause | what it did |
|---|---|
| trrandom start-up noise at a 50 ps interval | a breakpoint at every sample for the whole record, each followed by short steps |
| a floating plate node in a first lean converter | the operating point failed and the transient crawled (5 CPU minutes for 3 ns) |
| truncation error at reltol 1e-3 | with code models present ngspice holds trtol at 1, and `.options trtol=7` or `20` left the 34,461 points of a 160 ns run unchanged; steps averaged 5.5 ps under an 8 ps ceiling |

Fixes:
- The top holds 186 devices, 24 of them in twelve kit inverters: a detector of two true-single-phase flip-flops with an OAI21 reset (18), a pump whose enable stops its mirrors instead of gating its switches (19), prescaler stages whose tails are stopped by the bias block's power-down instead of their own enable networks, single-ended converters of five devices with a matching plate on the unused input, and a bias block without per-branch switches. The logic reads and drives the analog blocks through kit inverters, not buffers, and its co-simulation wrapper (`rtl/controller_cosim.sv`) restores the sense of each signal. An earlier lean top of 217 devices, with 44 in twelve kit buffers and inverters, a 24-device detector and a 24-device pump, ran at tt in 1062 and 1368 CPU seconds in two clean-clone CI runs.
- Start-up noise is a seeded PWL current that ends once the oscillation has built up (`hallock.noise`), so no breakpoint falls after it.
- The run uses reltol 5e-3 with an 8 ps ceiling. Once the noise has ended, 94 to 96% of the steps sit on the ceiling (a 260 ns hand run: 487 rejected points of 39,427), as they do in the free-running deck that presets vctrl. A 12 ps ceiling at the same reltol left the steps at 9.8 ps on average, under the ceiling, and the whole circuit then ran about 22 MHz faster than the free-running deck at one vctrl, because the trapezoidal rule lowers the tank's frequency by (w h)^2/12. The preset missed by that much and the loop took 1.7 us to lock.

Each bench's CPU, time points and devices are in doc/cpu.rst.

A hand run at tt with the ceiling a quarter smaller, 6 ps, preset at that step (`signoff sim signoff/hallock.toml wc --corner tt` with STEP set to 6 ps in a copy of the tree, 2026-12-21), moved the four symbol errors from -0.097, -0.123, -0.215 and -0.128 MHz to -0.080, -0.081, -0.244 and -0.134 MHz, by 0.041 MHz at most, and the worst from 0.215 to 0.244 MHz. The free-running error during the guard, read over 93 ns under the ripple, moved from -0.40 to +0.33 MHz. The run took 1453 CPU seconds for 387,750 points.

Later, with a preset that holds vctrl, every corner declared lock by 791 ns, and the record was cut to 2.0 us with the first symbol at 1.0 us and the ceiling raised to 10 ps, with trtol at 1 in the free-running search too so that both decks take the same steps. The deck then took 1708 to 1913 CPU s at the four corners in hand runs made five at once, and 1497 to 1768 s in the clean-clone CI run, for 208,817 to 243,292 points, still over the 25 minutes, and a hand run at tt at 7.5 ps moved the symbol errors by 0.053 MHz at most (doc/failures/wc_vctrl_droop.md).
