# Lock never declared at the slow corners

In the clean-clone CI run of 2026-12-21 the whole-circuit bench measured no symbol at slow_hot and slow_cold. At both corners the VCO sat within 0.2 MHz of 64 times the reference from 750 ns to the end of the 2.05 us record, with vctrl steady to 0.5 mV, yet the hold gate never opened, so the controller never left acquire or settle.

Hand runs of benches/wc.sp that saved the sampler's inputs (the detector's outputs at the kit inverters, `clk_i` and `clk_q` at theirs, `ref` and `fb` at the detector) and replayed the sampler on them showed the cause, on the leaner detector and pump and with kit inverters at the logic boundary (`signoff sim` of a copy of the wc bench with those nodes saved, to 1.0 us at slow_hot and 1.2 us at slow_cold, 2026-12-21). Measured from the sampling edge that launches the divider's edge, the pulses of the locked loop were:

| corner | UP rises (ps) | DN rises (ps) | DN falls (ps) | UP falls (ps) | lock declared |
|---|---|---|---|---|---|
| slow_hot | 15 to 184 | 272 to 319 | 629 to 718 | 662 to 755 | 846 ns |
| slow_cold | -88 to 168 | 272 to 325 | 633 to 735 | 664 to 771 | never, to 1.2 us |

The next sampling edge is 770 ps on. UP leads because the pump's source is weaker than its sink at the slow corners, and it ends 35 to 40 ps after DN. The 20 MHz supply ripple moves every edge by about 80 ps over four periods. At slow_cold the end of UP therefore crossed the next sampling edge in single periods (1031, 1129 and 1179 ns), which read one step of phase, and the controller, which raised activity on any change of the phase, restarted its counts each time. slow_hot was 15 ps from the same edge and locked. The margin cannot be made safe by timing alone: the leading edges sit as close to the launching edge, and every delay in the path follows the corner.

Fix: the phase may spread by one step since the last event (`rtl/controller.sv`, `SPREAD_STEPS`), so a phase that toggles between two neighbouring values counts as quiet, while a phase more than one step from zero, or one that moves by two steps, still restarts the counts. The frequency error that each settle code resolves doubles, to 13.54, 8.13, 4.51 and 2.39 MHz (doc/controller.rst), and the lock bench holds the VCO at 1.5 times these. Its case `on_tail_dither` ends UP across a sampling edge in two periods of every four. It locks with the fix and stays in acquire with the former rule (a copy of the RTL with `SPREAD_STEPS` at zero, run by hand, printed five failures for that case).

With the fix, slow_cold still declared lock too late for the record: the hold opened at 1123 ns and the LNA was unmuted at 1216 ns, after the first symbol at 1050 ns (`signoff sim signoff/hallock.toml wc --corner slow_cold`, 2026-12-21). The loop there starts from a preset of 0.487 V, found by the free-running search, but settles near 0.47 V, and the phase of the reference against the divider came in through 230 to 50 ps over the first 500 ns, with periods two steps from zero until about 430 ns, so the 48 quiet periods of settle code 0 end near 1.1 us. The difference of about 17 mV between the free-running preset and the locked control voltage appears at slow_hot too (0.441 against 0.421 V) and is not explained yet. The first symbol now starts at 1300 ns at every corner, which lengthens the record by 250 ns.

The offset came from the free-running search, which read the frequency while the start-up kick of the varactors' charge was still on vctrl. With the search holding vctrl, every corner declares lock by 791 ns and the first symbol is back at 1.0 us (doc/failures/wc_vctrl_droop.md).
