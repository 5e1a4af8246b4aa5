# cml2cmos duty cycle while its self-bias settles

The first cml2cmos fed each self-biased inverter through 200 fF from a 190 kOhm rhigh feedback resistor. In the prescaler bench at tt the converted clocks read 38.7% (I) and 36.2% (Q) duty over 12 to 24 ns, and the period still drifted by 1% per cycle.

Cause: the bench started the last divider stage from an initial condition of 0.2 V between its outputs, so the coupling capacitors started with that offset, and the self-bias removes it with a time constant of the feedback resistor times the coupling capacitor over the averaged loop gain (about 2.5), near 15 ns. A second, static error came from the inverters' trip point, 21 to 48 mV below mid-supply with a p/n ratio of 2.4, which the averaging loop turns into a duty cycle below 50%.

Fix: the feedback resistor is 79 kOhm (time constant near 6 ns, still a 50 MHz corner against the 325 MHz clock), the inverters use p/n 4.4, which puts the trip point within 1% of mid-supply at every corner in a DC run, and the bench unbalances the dividers with a short current pulse instead of an initial condition. The duty cycle then reads 48.2 to 49.3% at the four corners (benches/prescaler.sp, 300 mV at 5.6 GHz, 14 to 28 ns).
