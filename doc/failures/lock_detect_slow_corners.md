# Lock never declared at the slow corners

In the clean-clone CI run of 2026-12-21 the whole-circuit bench measured no symbol at slow_hot and slow_cold. At both corners the VCO sat within 0.2 MHz of 64 times the reference from 750 ns to the end of the 2.05 us record, with vctrl steady to 0.5 mV, yet the hold gate never opened, so the controller never left acquire or settle.

Cause, as far as it has been traced: the lock detector counts UP and DN samples at the four clock edges of each clk_i cycle, 0.77 ns apart, and a locked loop reads as quiet only while the detector's pulses fall between two sampling edges. The pulses come back to the controller through the dac bridge, a kit buffer, the detector and another kit buffer. At tt they return 0.2 to 0.6 ns after the clock edge that made the divider's edge (doc/failures/cosim_output_delay.md), and at the slow corners, where the kit cells are about twice as slow, their ends reach the next sampling edge, where the ripple moves UP and DN by tens of picoseconds and single periods read one step. The sampler's inputs were not saved in the CI run, so this is inferred from the tt hand run and the delays, not seen.

Not yet mended. A mend must keep the detector's resolution of one step: for example a start that retimes the divider so that the returning pulses sit half-way between sampling edges, or a sampler whose phase word ignores a step read by UP and DN alike within the reset pulse.
