# First divider stage short of margin at 5.6 GHz

With equal data, latch and clock pairs (10 uA/um a side with the clock balanced), the first cml_div2 stage, loaded by its tap, the top-level wire estimate and the second stage, oscillated by itself at 2.06 GHz at slow_hot and 2.36 GHz at fast_cold. A divider is most sensitive near twice that frequency, so at 5.6 GHz the first stage needed between 250 and 300 mV differential peak at the tank at slow_hot (hand runs of two stages with the tap, 8 ns at 1 ps), against the 300 mV that it must divide from.

The stage's own frequency is the data pairs' transconductance over the output node's capacitance, while the latch pairs set the regeneration gain that keeps the balanced state unstable. Narrower latch pairs raised the frequency to 2.75 GHz at slow_hot but left a regeneration gain near 1 and a self-oscillation of 30 mV, too close to the failure in the note on the divider's midpoint, and more current in the first stage alone (k = 13) would change the tap load that the tank was trimmed with.

Fix: the first stage's data pairs are twice as wide as its latch and clock pairs (5 uA/um with the clock balanced), set by data=2 on its instance. The tap load is unchanged, because only the clock pairs hang on it.

The same widening in every stage failed: the wider pairs' load cut the second stage's swing at 1.4 GHz to 0.18 V differential peak, and the third stage then ran at its input frequency instead of dividing (four-stage chain at tt, 300 mV).

A crossing run outside the corners (ff, 85 C, 1.08 V, bcs passives) then showed the later stages failing with equal pairs too: the first stage divided with a 0.12 to 0.14 V output, the second ran at its own 2.04 GHz, and with a narrower data pair in the second stage the third ran at its own 1.76 GHz with a 58 mV swing. Hot, the pairs' gm/ID and so the stage's regeneration are at their lowest (a loop gain of 1.58 at slow_hot from the tables, for pairs at 10 uA/um), and a 1.4 GHz clock of 0.27 V no longer pulled the free-running stage down to 0.7 GHz.

Fix for the later stages: their latch pairs are twice as wide (5 uA/um with the clock balanced, loop gain near 2), which is the cell's default (latch=2); the first stage takes data=2 latch=1.

With both fixes the chain of benches/prescaler.sp divides 5.6 GHz by 16 from 193 mV differential peak at the tank at tt, slow_hot, slow_cold and fast_cold, and from 290 mV at the crossings ff, 85 C, 1.08 V, bcs; ss, 0 C, 1.08 V, bcs; and ss, 85 C, 1.08 V, bcs. At tt it divides from 116 mV and not from 87 mV.
