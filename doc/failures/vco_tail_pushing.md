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

The fixes bring tt and fast_cold within the limit, and the slow corners do not meet it:

| corner | band | vctrl | f_free | pushing |
|---|---|---|---|---|
| tt | 1 | 0.539 V | 5.183 GHz | 24.4 MHz/V |
| slow_hot | 0 | 0.392 V | 5.159 GHz | 67.3 MHz/V |
| slow_cold | 0 | 0.437 V | 5.150 GHz | 101.2 MHz/V |
| fast_cold | 1 | 0.488 V | 5.186 GHz | 23.1 MHz/V |

(`signoff sim signoff/hallock.toml pushing --corner C`, 2026-12-20.) A hand run at slow_cold (band 0, 0.44 V, 3 ps step, means over 24 to 30 ns) shows why: the replica's current moves by 2%/V of supply, but the tail's mean current moves by 14%/V (0.27 mA/V) and the amplitude by 0.105 V/V. At 1.08 V the tail runs at a mean of 0.19 V with a ripple at twice the oscillation frequency, near triode, while the replica sits at a steady 0.21 V, so the replica's output conductance no longer stands for the tail's. The PMOS gate level also rises by 55 mV/V, because its 0.26 um source sees the whole supply.

Remedies not yet tried: more drain-source voltage for the tail at the slow corners (a lower-density tail, or a wider NMOS pair for a lower tank common mode, paid for in tank capacitance), a long or cascoded source for the PMOS gate level, and a tank common mode that leaves the PMOS pair in saturation with a 0.1 V lower gate level.
