# Late symbols lost to the preset and to vctrl droop

With the first symbol at 1.3 us, the whole-circuit row was missed at slow_hot (0.418 MHz) and fast_cold (0.576 MHz), both in the third symbol, from 1800 to 2050 ns (`signoff sim signoff/hallock.toml wc` at every corner, commit c54b769, 2026-12-21). This was the third recorded attempt at that row, after the spread rule of the lock detector with the falling-edge opening, and the later first symbol.

The saved vctrl of those runs showed two faults.

| corner | preset (mV) | vctrl at 760 ns, locked (mV) | vctrl at 2050 ns (mV) | lock range (MHz) |
|---|---|---|---|---|
| tt | 422.2 | 442.4 | 434.1 | 7.35 |
| slow_hot | 440.7 | 462.0 | 452.7 | 5.95 |
| slow_cold | 487.4 | 511.9 | 505.0 | 6.49 |
| fast_cold | 498.9 | 510.8 | 498.9 | 8.98 |

## Preset below the locking vctrl

The free-running search left vctrl floating on the filter and read the frequency from 30 to 40 ns. A hand run of the search deck at slow_cold from the preset of 487.4 mV, with vctrl saved, showed the start-up kick of the varactors' charge still on vctrl in that window (508.6 mV at 30 to 40 ns, 490.2 mV at 130 to 148 ns). The same deck with vctrl held through 1 ohm ran 25 MHz below 5.2 GHz at the preset, at tt as well (5.178 GHz). So every preset sat 12 to 25 mV below the locking vctrl, and at slow_cold the phase error that the filter's zero (R C1) walks off stayed above one sampler step until about 430 ns, which pushed lock out to 1.12 us. An earlier note gives this offset as about 17 mV with the preset above the locked value; these runs, on the present tank, show it below.

Fix: the search holds vctrl through the deck's 1 kohm source (`python/hallock/command/wc.py`), with trtol at 1 as the code models force in the whole circuit, so that both decks take the same steps.

## Droop after the opening

After the opening, vctrl fell by 4.6 mV/us at slow_hot and 5.9 mV/us at fast_cold, which took the free-running VCO 6 to 8 MHz down by the third symbol, against lock ranges of 6 to 9 MHz. The 25 ns windows of that symbol show the 20 MHz ripple swinging the injected phase asymmetrically near the edge of the lock range, so the phase still drifted over the last 150 ns.

Hand runs of the search deck with vctrl floating on the 12 pF C1 of that tree, from 0.45 V with the VCO running at slow_hot (2026-12-21), traced the droop:

| run, 300 ns | droop of C1 (mV/us) | time points |
|---|---|---|
| reltol 5e-3, 8 ps | 4.1 | 38,639 |
| reltol 5e-3, 8 ps, VCO disabled | 0.0 | |
| reltol 1e-3, 8 ps | 0.8 | 38,608 |
| reltol 5e-3, 6 ps | 11.6 | |
| reltol 5e-3, 10 ps | 4.5 | |
| reltol 2e-3, 8 ps, trtol 1 | 1.1 | 63,522 |

vctrl sat 1.5 mV below C1's plate, so about 60 nA left vctrl through the varactors. A DC sweep of one varactor (60/0.5 um) at slow_hot gives at most 0.38 nA of gate current with 1.2 V on the gate, and that current flows into vctrl, not out of it. Most of the droop is therefore the Newton tolerance on the varactors' charge (reltol times 0.45 V is 2.25 mV on vctrl), not the silicon. The droop does not fall steadily with the step. Tightening reltol to 2e-3 in the whole circuit, where trtol is held at 1, would cost 1.6 times the points.

Fix: C1 is 24 pF, twice what the loop needs, which halves the droop from any source and leaves room for the hold's real leakage. The crossover stays near 2.5 MHz and the phase margin rises from 48.0 to 52.4 degrees at tt and from 49.8 to 53.9 degrees at slow_cold (`signoff sim signoff/hallock.toml pll_stability`). The open step at slow_cold, two samples, was -0.19 to -0.07 MHz (`signoff sim signoff/hallock.toml step --corner slow_cold --samples 2`).

## Result

With both fixes, the first symbol at 1.0 us and a 10 ps ceiling, every corner met the row (`signoff sim signoff/hallock.toml wc` at each corner, 2026-12-21):

| corner | preset (mV) | hold opened (ns) | symbol errors (MHz) | droop, 850 to 2000 ns (mV/us) |
|---|---|---|---|---|
| tt | 450.9 | 791.0 | -0.069, -0.037, -0.100, -0.029 | 2.1 |
| slow_hot | 471.1 | 791.0 | -0.047, -0.059, -0.097, -0.038 | 2.1 |
| slow_cold | 513.3 | 791.0 | -0.049, -0.019, -0.067, -0.020 | 2.6 |
| fast_cold | 522.1 | 778.6 | -0.083, -0.040, -0.084, -0.076 | 3.4 |

The loop locked within 2 mV of the preset at tt, slow_hot and fast_cold, and 6.5 mV above it at slow_cold. A run at tt with the ceiling a quarter smaller, 7.5 ps, preset at that step, gave -0.024, -0.007, -0.047 and -0.018 MHz, so the errors moved by 0.053 MHz at most.
