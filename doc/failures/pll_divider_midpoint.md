# Divider resting at its balanced midpoint

The first cml_div2 had a 0.4 V swing and pairs near 15 uA/um with the clock balanced (gm/ID about 12). A single stage clocked at 2.8 GHz with 250 mV differential peak settled at equal outputs at tt and never divided, and with the clock held balanced it did not oscillate. A chain of four at 5.6 GHz and 300 mV divided at tt and slow_cold but settled at the midpoint at fast_cold.

Cause: with the clock balanced, each latch pair carries a quarter of the stage current, and the stage's regeneration gain is gm R = (gm/ID) x swing / 4, about 1.2 less the losses. Two latches in a ring with one inversion grow away from the balanced state only when that gain exceeds 1, so the balanced state was stable whenever the clock did not steer hard.

Fix: the swing is 0.5 V and the latch pairs sit at 10 uA/um with the clock balanced (gm/ID 12.7 to 14.2 over the corners), which gives a regeneration gain of 1.58 to 1.78 (python -m hallock.size_pll). The stage then oscillates by itself with the clock held balanced, and a clocked stage leaves the midpoint. The data and latch pair widths of each stage were settled later, as the note on the first stage's margin at 5.6 GHz describes.

A perfectly balanced divider can still rest on its unstable midpoint in a simulation, because nothing breaks the symmetry. Benches that need the divided clocks unbalance each stage once at the start (benches/prescaler.sp uses a 20 uA, 200 ps current pulse into one output of each stage).
