# Charge pump parked by a PMOS device alone

To take devices out of the pump, the transmission gate that parks its output on the dump, and the inverter that drove the gate's NMOS half, were first replaced by the PMOS half alone, gated by en. With the hold open and cp_en low, the output then sat 166 mV from the dump level at slow_cold and 17 mV at tt, 28 to 38 ns after cp_en fell (hand runs of benches/pfd_cp.sp). The dump sits at 0.40 to 0.56 V over the corners, so with its gate at ground the PMOS device has only 0.40 V of gate drive at slow_cold, below its threshold, and parks the output through a subthreshold resistance. The NMOS half is kept with its inverter, since its gate at vdd gives it 0.68 V of drive at slow_cold, and only the PMOS half is removed. The output then sits within 0.23 mV of the dump at every corner of the same bench. The pump holds 24 devices in place of 27, the other two coming from the up side's dump switch, which now takes up directly instead of through an inverter.
