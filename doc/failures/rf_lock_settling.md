# Lock-range phase read before it had settled

The first lock-range command measured every run over 40 to 60 ns. At tt it read the plus side as 6.30 MHz and the minus side as 8.46 MHz. Longer runs of the same corner, band and carrier showed the plus side at 7.82 MHz over 380 to 400 ns, so the short window read 20% low.

| window (ns) | centre phase (cycles) | plus phase (cycles) | shift | plus side (MHz) |
|---|---|---|---|---|
| 40 to 60 | 0.0589 | 0.2047 | 0.146 | 6.30 |
| 100 to 120 | 0.0393 | 0.1596 | 0.120 | 7.26 |
| 140 to 160 | 0.0352 | 0.1489 | 0.114 | 7.60 |
| 380 to 400 | 0.0330 | 0.1433 | 0.110 | 7.82 |

Cause: the oscillator starts from noise with its free-running frequency tens of MHz away from its settled value, and the injected phase only pulls in once the start-up has passed. The free-running frequency then drifts by about 1.3 MHz more while the PMOS gate level and the amplitude settle, which moves the centre phase by 0.026 cycles. The shift between the two runs settled with a time constant near 40 ns, slower than Adler's 26 ns for this side.

Fix: every lock-range run goes to 150 ns and is measured over 130 to 150 ns, where the shift is within about 0.004 cycles of its settled value (3% of the range at this side). This triples the CPU time of the bench against its budget. A faster settling of the VCO's bias levels would shorten every run of the lock-range and step benches.

With that window the four corners read as follows (`signoff sim signoff/hallock.toml lockrange --corner C --samples 0 -j 1`). No side needed the long confirming run.

| corner | lock_mhz | plus side (MHz) | minus side (MHz) | f_free (GHz) | band | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 7.86 | 7.86 | 7.98 | 5.2423 | 1 | 11.7 |
| slow_hot | 5.71 | 5.71 | 6.41 | 5.1944 | 0 | 14.0 |
| slow_cold | 6.93 | 7.34 | 6.93 | 5.1928 | 0 | 11.7 |
| fast_cold | 9.33 | 9.64 | 9.33 | 5.2667 | 1 | 12.6 |
