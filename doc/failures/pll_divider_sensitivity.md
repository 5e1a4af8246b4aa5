# First divider stage short of margin at 5.6 GHz

With equal data, latch and clock pairs (10 uA/um a side with the clock balanced), the first cml_div2 stage, loaded by its tap, the top-level wire estimate and the second stage, oscillated by itself at 2.06 GHz at slow_hot and 2.36 GHz at fast_cold. A divider is most sensitive near twice that frequency, so at 5.6 GHz the first stage needed between 250 and 300 mV differential peak at the tank at slow_hot (hand runs of two stages with the tap, 8 ns at 1 ps), against the 300 mV that it must divide from.

The stage's own frequency is the data pairs' transconductance over the output node's capacitance, while the latch pairs set the regeneration gain that keeps the balanced state unstable. Narrower latch pairs raised the frequency to 2.75 GHz at slow_hot but left a regeneration gain near 1 and a self-oscillation of 30 mV, too close to the failure in the note on the divider's midpoint, and more current in the first stage alone (k = 13) would change the tap load that the tank was trimmed with.

Fix: the first stage's data pairs are twice as wide as its latch and clock pairs (5 uA/um with the clock balanced), set by data=2 on its instance (the default is 1). It then divides 5.6 GHz from 200 mV at tt, slow_hot, slow_cold and fast_cold, and fails at 170 mV at slow_hot. The tap load is unchanged, because only the clock pairs hang on it.

The same widening in every stage failed: the wider pairs' load cut the second stage's swing at 1.4 GHz to 0.18 V differential peak, and the third stage then ran at its input frequency instead of dividing (four-stage chain at tt, 300 mV). The later stages therefore keep the default.
