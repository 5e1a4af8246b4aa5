# Controller held in acquire by the co-simulation's output delay

With the phase detector of the controller in place, the whole-circuit run at tt opened the loop at 1.49 us, although the VCO was within 0.6 MHz of 64 times the reference from 700 ns on, and the run missed its first symbol. A hand run of benches/wc.sp to 900 ns that saved the sampler's inputs (up, dn, clk_i and clk_q at the kit buffers' outputs) showed the first divider edge 1.67 ns after the reference at the detector, not within a quarter cycle, and the sampled phase of a locked loop reading +1 instead of 0 in single periods at 545 and 668 ns, each of which restarted the quiet count.

Cause: d_cosim delays its outputs by 1 ns unless told otherwise. The divider's edge therefore reached the detector 1 ns after the clock edge that made it, so the detector's pulses arrived back at the controller about 1.3 ns after that edge, next to the sampling edge 1.54 ns after it. In lock the up and dn edges sit 0 to 100 ps apart with the supply ripple, and a sampling edge between them counts one step.

Fix: the co-simulated controller's output delay is 10 ps, near a flip-flop's clock-to-output delay, in the top and in the co-simulation test case. The pulses then come back 0.2 to 0.6 ns after the clock edge, between two sampling edges.
