# PFD reset pulse spread over the corners

The first PFD reset its flip-flops through a NAND of both outputs, an RC delay and a gate that cleared the slave nodes. At tt the up and dn pulses with aligned inputs were 840 ps wide, 600 ps at fast_cold and 1260 ps at slow_cold.

Cause: every gate in the loop drove its own and its neighbours' gates with minimum devices, and the RC node's slow ramp entered loaded gates. The kit's FO4 delay is 44 ps at fast_cold, 64 ps at tt and 98 ps at the slow corners (build/tables), a spread of 2.2, while the 150 to 300 ps window allows 2.0. Gate delay in the reset path cannot therefore set the pulse by itself, and with about six gate delays in the loop the pulse was out of the window at every corner.

Fix: the pulse is set by an rppd and cap_cmim delay, whose corners move it only from 0.81 to 1.21 of nominal, sensed by a lightly loaded inverter. The reset path from the slave nodes to the output gates holds a complex gate and three inverters after the RC, and the set path from the slave nodes to the same output gates holds six inverters, so that most gate delay cancels out of the pulse width. Only the output gates see the fast copy of the reset; a separate inverter clears the flip-flops. The pulse is 165 to 281 ps over the four corners with 24.5 um of rppd (hand runs of cells/pfd.spice from kit buffers at 81.25 MHz).

That detector held 84 devices, a quarter of the whole circuit, and each PSP device costs the same in every time point of the whole-circuit run whether it switches or not (doc/failures/wc_cpu.md). It was replaced by a pair of true-single-phase flip-flops with their reset from a NAND of the outputs and en, 26 devices, whose reset pulse comes from the loop's own gate delays. With inputs 0.5 ns apart from kit buffers at 81.25 MHz the pulse is 272 ps at tt, 184 ps at fast_cold and 432 ps at slow_cold and slow_hot (hand runs of cells/pfd.spice). The slow corners are above the 300 ps of the budget, which lengthens the time that both pump currents flow but leaves no dead zone. The budget's window is not a row of the specification, and the spread is kept here until the detector is revisited.
