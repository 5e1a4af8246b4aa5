# Bands one step low once measured after the drift

With the tuning bench measuring after the start-up drift (22 to 26 ns coarse, 24 to 30 ns at 1 ps) instead of 14 to 18 ns, band 0 had the largest end-point margins at all four corners, 74 to 114 MHz, and band 1 only -25 to +38 MHz (signoff sim of the tuning bench at each corner, 2026-12-21). No band lay above band 0, so a part slower than the slow corner would have had none to move to.

Cause, as far as it was traced: the earlier band choice read its coarse frequencies at 14 to 18 ns, while the tank was still drifting down by up to 60 MHz, and the fixed capacitor had been trimmed with that choice. The earlier trim was not rerun to confirm it.

Fix: the fixed cap_cmim is 4.8 um square instead of 6.1 um, about 22 fF less, one band step. Band 1 then has the largest margins at every corner (tt 62, slow_hot 57, slow_cold 101, fast_cold 47 MHz at 1 ps), and it is the band of every process in hallock.band.

## Re-centred for the leaner core, and a band for each capacitor corner

The tail filter capacitor and the shorter tail of the VCO core (doc/failures/vco_tail_pushing.md) raised the free-running frequency by 34 to 55 MHz, and tuning_low at fast_cold kept only 10 MHz of margin. The fixed capacitor is now 5.2 um square, which gave 5.062 to 5.503 GHz at fast_cold and 5.000 to 5.457 GHz at slow_cold (signoff sim of the tuning bench, 2026-12-21).

The crossings (doc/crossings.rst) then showed that one band per process cannot hold. With best-case capacitors band 1 missed tuning_low at ff, 85 C and 1.08 V (5.117 GHz) and at ss with best-case capacitors (5.151 GHz at 0 C, 5.199 GHz at 85 C). Over all the crossings the highest f_low of band 1 is 5.199 GHz and the lowest f_high 5.396 GHz (ff with worst-case capacitors at 0 C), so no fixed capacitor puts 5.1 to 5.3 GHz inside one band everywhere: the cap_cmim corner alone moves the tank by more than a band covers. A part keeps one band over temperature and supply, and its capacitors are as much a property of the part as its devices, so the band is now chosen for each silicon, its process and its capacitor corner (`hallock.band.SILICON_BAND`, read from the corner's model header): band 1 with typical or worst-case capacitors, band 2 with best-case ones. At fast_cold band 2 gives 4.963 to 5.379 GHz, 79 MHz of margin (signoff sim of the tuning bench, 2026-12-21).
