# Whole-circuit run far over its CPU budget

The plan gave the whole-circuit run 22 CPU minutes, from 21 us per device per step measured on a ring of inverters. The first top netlist held about 330 sg13_lv devices (a 56-device phase detector, 22 kit buffer cells, four CML stages with their own enable switches) and ran at 15 ms a time point. With a 3 ps ceiling ngspice took 1.7 ps steps on average, because XSPICE lowers trtol to 1 and the edges of the logic force short steps, so 60 ns cost 531 s. A 1.9 us record would have taken close to three hours, and the first run at tt timed out after 45 minutes (`signoff sim signoff/hallock.toml wc --corner tt`).

Measured on the first 120 ns at tt (hand runs of benches/wc.sp):

| options | time points | CPU |
|---|---|---|
| trap, reltol 1e-3, 5 ps | 31,900 | 417 s |
| the same with klu | 31,900 | 393 s |
| trtol 20 or xtrtol 7 | no change | |
| klu, 8 ps ceiling | 21,800 | 261 s |

Each PSP device costs about 12.6 us per Newton iteration on this machine, whether it switches or not, so the device count sets the cost per time point and the step ceiling sets the number of points.

Changes made: the run uses trapezoidal integration with reltol 1e-3, klu and an 8 ps ceiling, and the free-running search that presets it uses the same options, because the numerical frequency of the tank follows the step. The loop locks the VCO at the run's own numerical frequency, so the ceiling moves no figure that is taken against the injected carrier. The pins that come from the sensor's logic (en, rst_n, bit_tick, settle) and the outputs that go back to it (locked, data, data_valid) meet the co-simulated controller through the bridges alone, since they never pass through the analog netlist, and the phase detector is a 26-device pair of true-single-phase flip-flops.

This is not enough. Once the loop is closed the pump, the phase detector and the prescaler switch in every reference period, and a hand run at tt spent 21 CPU minutes on the first 400 ns without finishing, so the 1.9 us record needs over 100 CPU minutes a corner. The four corners run in parallel in CI behind the other benches, and the CI run has 120 minutes, so the bench is given 10 minutes and times out. The whole-circuit rows stay pending with that reason.

Next steps, in order of expected gain: fewer devices in the prescaler and the converters (the four CML stages and two converters hold 112 devices, 20 of them per-stage enable switches that the bias block's power-down already covers), the bias block's 26 devices, and a review of the sequence's length (16 quiet periods, a settle count of at least 32 and a guard of 8 take 57 of the run's 150 reference periods) under the design-review process before any of it changes.
