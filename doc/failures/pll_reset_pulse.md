# PFD reset pulse spread over the corners

The first PFD reset its flip-flops through a NAND of both outputs, an RC delay and a gate that cleared the slave nodes. At tt the up and dn pulses with aligned inputs were 840 ps wide, 600 ps at fast_cold and 1260 ps at slow_cold.

Cause: every gate in the loop drove its own and its neighbours' gates with minimum devices, and the RC node's slow ramp entered loaded gates. The kit's FO4 delay is 44 ps at fast_cold, 64 ps at tt and 98 ps at the slow corners (build/tables), a spread of 2.2, while the 150 to 300 ps window allows 2.0. Gate delay in the reset path cannot therefore set the pulse by itself, and with about six gate delays in the loop the pulse was out of the window at every corner.

Fix: the pulse is set by an rppd and cap_cmim delay, whose corners move it only from 0.81 to 1.21 of nominal, sensed by a lightly loaded inverter. The reset path from the slave nodes to the output gates holds a complex gate and three inverters after the RC, and the set path from the slave nodes to the same output gates holds six inverters, so that most gate delay cancels out of the pulse width. Only the output gates see the fast copy of the reset; a separate inverter clears the flip-flops. The pulse is 165 to 281 ps over the four corners with 24.5 um of rppd (hand runs of cells/pfd.spice from kit buffers at 81.25 MHz).
