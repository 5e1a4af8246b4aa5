# Hold gate opened during the last pump pulse

In a whole-circuit run at slow_hot (`signoff sim signoff/hallock.toml wc --corner slow_hot`, 2026-12-21) the controller declared lock at 785 ns, but the free-running VCO sat 2.8 MHz low between the opening and the unmute, and the injected VCO then lost the symbols: the four symbol errors were -5.9, -4.3, -8.6 and -7.1 MHz. The step bench, which opens the hold with the pump idle, gives well under 1 MHz at that corner.

A hand run of the same deck to 1 us that saved the detector's outputs and the hold's gate showed the controller registering `loop_closed` on the rising reference edge, so that the hold's gate fell 230 ps after the reference edge at the detector, in the middle of that period's pump pulses (UP 0.14 to 0.76 ns and DN 0.33 to 0.73 ns after the edge), and vctrl stepped down by about 3 mV at the opening.

Change: the controller opens the hold gate on the falling reference edge, half a period after the pulses, and disables the pump on the rising edge that follows (`rtl/controller.sv`, registered outputs). The step bench disables the pump half a period after the opening, as the controller does, and the co-simulation test checks both delays.

Result, and what it does not show: the rerun at slow_hot with this change, on the tank re-centred for the leaner core (fixed capacitor 5.2 um square), met the whole-circuit row with symbol errors of -0.140, -0.077, -0.239 and -0.048 MHz (`signoff sim signoff/hallock.toml wc --corner slow_hot`, 2026-12-21). vctrl still fell by about 2 mV across the opening, and the free-running error before the unmute was still -2.5 MHz, so the cut pulse was not the main part of that step. The run differs from the failing one in both the opening and the tank, so the recovery of the symbols cannot be credited to either alone. The rest of the step at slow_hot, against the step bench's figure there, is not explained yet. The step bench has no supply ripple, and vctrl falls by about 5 mV/us after the opening at slow_hot against about 1 mV/us at tt, which is the hold droop that the droop bench is to measure. Most of that fall was later traced to the Newton tolerance on the varactors' charge in the simulation, not to leakage (doc/failures/wc_vctrl_droop.md).
