# Divider start up to a cycle behind the reference

In the whole-circuit run at tt, the loop took about 1.6 us from the start of acquisition to lock, about twice the 0.8 us expected.

Cause: the divide-by-4 toggled only on `clk_i` rising edges and was preset to 0 on the detected reference rise, so its first rising edge lagged a reference edge by anywhere from 0 to one `clk_i` cycle (3.08 ns). The charge pump then saw UP pulses of up to 3 ns for several periods after the hold gate closed. With R at 25 kOhm and C2 with the varactors near 1.3 pF, these drove `vctrl` up by about 0.3 V (about 300 MHz) and charged C1 by about 40 mV. The zero of the loop filter (R C1 = 300 ns) then took about 1.5 us to bring the divided phase back within one 22.5 degree step, and only then could the quiet count run. A preset that puts the first edge ahead of the reference edge was not a way out, because the PFD still holds the UP of the reference edges seen before the divider ran and would start a whole period out of step.

Fix: the reference is sampled on both edges of `clk_i` and `clk_q`, through the same two-flop sampler as UP and DN, and the first sample point that sees it high gives the quarter of the cycle in which it rose. The counter is preset so that its MSB rises within a cycle of the next reference edge, and the MSB is retimed onto the clock edge of that quarter through a one-hot select that is set while the pump is still disabled and holds until `pd`. The first divider edge now follows the reference edge by less than a quarter cycle (0.77 ns), and every later edge keeps that phase. The lock detector's window follows the retimed edge, so the pulses of a locked loop stay near its middle. The start bench (tb/controller_start_tb.sv) checks the lag for twelve clock offsets, three in each quarter of the cycle, and saw 0.13 to 0.64 ns. The lock bench now locks its on-frequency cases 8 to 12 periods sooner. In the whole-circuit run the first edge still came 1.67 ns late, for the reason in doc/failures/cosim_output_delay.md.
