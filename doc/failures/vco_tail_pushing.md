# Supply pushing through the tail current

With the tail mirrored 1:22 from a diode-connected 100 uA reference, the pushing at tt was -224 MHz/V (hand runs, band 1 at 0.55 V, vdd 1.175 and 1.225 V, 2 ps step, 28 to 36 ns). The same runs with an ideal 2.0 mA tail gave +6 MHz/V, so the supply reached the tank only through the tail's current, as intended, but that path was far stronger than the plan allowed.

Cause: the tail (0.26 um long) sits at 0.2 to 0.4 V of drain-source voltage, where its channel-length modulation is 30%/V at tt and 57%/V at slow_cold, while the reference diode's drain voltage does not follow the supply. The bias block's 100 uA sink added 27%/V of its own, and the varactor level moved 24 mV/V through the channel-length modulation of a PMOS current source. The free-running frequency falls by 130 to 300 MHz per mA of tail current, because the amplitude follows the current (0.25 to 0.4 V/mA) and the frequency falls by about 0.7 GHz per volt of amplitude. A 10% change of tail current per volt therefore costs 25 MHz/V.

Fixes, in the order they were made:

| change | pushing at tt | source of the figure |
|---|---|---|
| diode reference, first cut | -224 MHz/V | hand runs as above |
| cascoded 100 uA sink in the bias block, ideal varactor level | -129 MHz/V | hand runs |
| injection-level replica returned 1:5 against the sink, so that the tail gate is set by a replica whose drain sits near the tail's | -47 MHz/V | hand runs, 5 ps step |
| varactor level referenced to the bias block's input diode | -34 MHz/V | hand runs, 5 ps step |

A first regulated reference used a five-transistor amplifier that held the reference's drain at the filtered tail node. It had a second operating point with the tail in deep triode and the tail node near the supply, which the operating point found at three corners, and it did not start from enable, because the amplifier's input pair was off while both of its inputs sat near ground. The return mirror has neither problem: its loop is closed by currents at one high-impedance node (vbias), and the PMOS gate level is taken from the return mirror rather than from vbias, because a level taken from vbias rose when the tail gate fell during start-up and starved the replica.

Those fixes brought tt and fast_cold within the limit, but not the slow corners:

| corner | band | vctrl | f_free | pushing |
|---|---|---|---|---|
| tt | 1 | 0.539 V | 5.183 GHz | 24.4 MHz/V |
| slow_hot | 0 | 0.392 V | 5.159 GHz | 67.3 MHz/V |
| slow_cold | 0 | 0.437 V | 5.150 GHz | 101.2 MHz/V |
| fast_cold | 1 | 0.488 V | 5.186 GHz | 23.1 MHz/V |

(`signoff sim signoff/hallock.toml pushing --corner C`, 2026-12-20.) A hand run at slow_cold (band 0, 0.44 V, 3 ps step, means over 24 to 30 ns) shows why: the replica's current moves by 2%/V of supply, but the tail's mean current moves by 14%/V (0.27 mA/V) and the amplitude by 0.105 V/V. At 1.08 V the tail runs at a mean of 0.19 V with a ripple at twice the oscillation frequency, near triode, while the replica sits at a steady 0.21 V, so the replica's output conductance no longer stands for the tail's. The PMOS gate level also rises by 55 mV/V, because its 0.26 um source sees the whole supply.

Two changes in the core bring every corner within 20 MHz/V. The first is a 3.0 pF cap_cmim (45 by 45 um) from the common node to ground. At 10.4 GHz it is 5 ohm, a ninth of the 46 ohm that the pair's two sources present, so the pair's current at twice the oscillation frequency flows into it rather than through the tail. In hand runs at slow_cold (band 1, vctrl 0.505 V, vdd 1.055 and 1.105 V, 3 ps step, means over 30 to 40 ns, 2026-12-21) the ripple on the common node fell from 93 to 20 mV peak to peak, and the pushing from -119 to -31 MHz/V. The tail's mean current still moved by 8.6%/V against the replica's 2.1%/V, because the tail's mean drain-source voltage was 9 mV smaller than the replica's. At 0.17 V and 1.9 mA the output conductance of the 0.26 um tail is 2.0 mS and rises by 22 mS for each volt that its drain-source voltage falls, so those 9 mV leave 0.2 mS that the replica does not cancel.

The second change makes the tail and its replica 0.13 um long, at 1600 and 20 um (1.25 uA/um). Their output conductance at 0.17 V is higher (2.95 mS), but it rises by only 8 mS/V there, so the same offset leaves about a third of the error. The shorter tail also lowers the gate load on vbias from 1.16 to 0.45 pF. These conductances and loads come from DC sweeps of the tail alone at slow_cold. In the hand runs above, the tail's current then moved by 5.8%/V and the pushing was -22.4 MHz/V. The bench gives:

| change | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 1: 3.0 pF from the common node to ground | -7.38 MHz/V | -13.79 MHz/V | -23.68 MHz/V | -7.43 MHz/V |
| 2: change 1, with the tail and replica at 0.13 um | -8.84 MHz/V | -10.07 MHz/V | -17.68 MHz/V | -9.57 MHz/V |

(`signoff sim signoff/hallock.toml pushing --corner C --out build/pushing/aN_C` for change N at corner C, 2026-12-21, on the schematic.) The bench prints the magnitude, and every signed figure was negative. With change 2 the other benches of the core give:

| figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| startup loop gain | 12.06 dB | 11.55 dB | 12.68 dB | 12.09 dB |
| startup t90 | 20.7 ns | 25.1 ns | 27.3 ns | 16.8 ns |
| tuning, f at 0.25 V | 5.075 GHz | 5.077 GHz | 5.033 GHz | 5.090 GHz |
| tuning, f at 0.85 V | 5.533 GHz | 5.532 GHz | 5.500 GHz | 5.539 GHz |
| lock range at -45 dBm | 7.41 MHz | 5.92 MHz | 6.39 MHz | 8.93 MHz |

(`signoff sim signoff/hallock.toml BENCH --corner C --out build/pushing/a2_BENCH_C`, 2026-12-21.) The changes cost margin in three other rows. They raise the free-running frequency by 34 to 55 MHz, which takes the margin of tuning_low at fast_cold from 47 to 10 MHz. That margin is restored in the tank, whose fixed capacitor was trimmed for band 1's end-point margins. Start-up at slow_cold takes 4 ns longer, because the common node, with the filter on it, charges more slowly while the tail's gate is still settling (hand run of the start-up deck at slow_cold, 23.3 ns without either change). The filter alone cut the lock range at slow_hot from 6.19 to 5.66 MHz, and the shorter tail brings back part of it (the lockrange bench's script run by hand on signoff's slow_hot header and cells, with the core replaced). In the clean-clone CI run of 2026-12-21, before either change, the lock range was 7.72, 6.19, 6.89 and 9.24 MHz and t90 was 20.1, 22.0, 23.3 and 17.7 ns at tt, slow_hot, slow_cold and fast_cold.

Other remedies were tried in the hand runs at slow_cold and left out:

| remedy | pushing | reason |
|---|---|---|
| PMOS gate level held by an ideal source, with change 2 at vctrl 0.45 V | -23.1 MHz/V against -17.5 | the common node then stays put, so the tail's drain-source voltage takes the whole supply step. The level's 46 mV/V rise helps, so it keeps its 0.26 um source |
| PMOS gate level lowered by 70 and 106 mV (level resistor 1 and 2 um wide), with change 1 | -30.9 and -26.3 MHz/V against -30.8 | the common node fell only 37 and 60 mV, the replica's drain fell further than the tail's, and the amplitude fell from 0.92 to 0.82 V |
| return mirror and level source at 0.5 um, with change 2 at vctrl 0.45 V | -19.0 MHz/V against -17.5 | no gain, so the replica's own 2%/V does not come from the mirror's length |
| ideal 1.92 mA tail, with a 5.4 pF filter | -6.3 MHz/V | bounds what is left through the tank and the bias block |

A PMOS pair at a lower current density was not tried, because its capacitance lands on the tank, whose tuning margin the filter already narrows.
