# Bands one step low once measured after the drift

With the tuning bench measuring after the start-up drift (22 to 26 ns coarse, 24 to 30 ns at 1 ps) instead of 14 to 18 ns, band 0 had the largest end-point margins at all four corners, 74 to 114 MHz, and band 1 only -25 to +38 MHz (signoff sim of the tuning bench at each corner, 2026-12-21). No band lay above band 0, so a part slower than the slow corner would have had none to move to.

Cause, as far as it was traced: the earlier band choice read its coarse frequencies at 14 to 18 ns, while the tank was still drifting down by up to 60 MHz, and the fixed capacitor had been trimmed with that choice. The earlier trim was not rerun to confirm it.

Fix: the fixed cap_cmim is 4.8 um square instead of 6.1 um, about 22 fF less, one band step. Band 1 then has the largest margins at every corner (tt 62, slow_hot 57, slow_cold 101, fast_cold 47 MHz at 1 ps), and it is the band of every process in hallock.band.
