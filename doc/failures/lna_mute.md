# LNA mute losing its depth at the slow corners

The first LNA muted with a 40/0.13 um NMOS placed directly across its gates, gate on `mute`. The mute bench (benches/mute.sp, source through the match and LNA to the injection gates at 5.2 GHz, hand runs with the corner headers of python/hallock/spice.py) gave these gains with that cell:

| corner | unmuted | muted | mute (dB) |
|---|---|---|---|
| tt | 4.16 | 0.365 | 21.1 |
| slow_hot | 3.70 | 1.52 | 7.7 |
| slow_cold | 3.92 | 3.51 | 1.0 |
| fast_cold | 4.51 | 0.151 | 29.5 |

The specification asks for 20 dB at every corner. The gains are taken at the injection gates. At the LNA outputs they are about 1.25 times larger, and the attenuation is the same.

Cause: the switch's channel sat at the gate bias, 0.50 V at fast_cold and 0.59 V at slow_cold, so its gate drive was only the supply less that level, further reduced by body effect. An operating point of the switch at each corner's own gate level gave an on-resistance of 37 ohm at fast_cold, 108 ohm at tt, 830 ohm at slow_hot and 10.7 kOhm at slow_cold. The series-resonant match makes the gates a high-impedance node, and a few tens of ohms across them are needed for 20 dB.

Fix: the switch (20/0.13 um) now sits between two nodes held at ground by 65 kOhm rhigh resistors and coupled to the gates through 2.4 pF cap_cmim, so it has the whole supply as gate drive with no body effect. Its on-resistance is 28 to 45 ohm over the corners, against 13 ohm of reactance in each coupling capacitor. There is no DC path from the switch to the LNA, so the operating point, and with it the common mode at the outputs, is the same muted and unmuted (the difference is below 1 uV at every corner). A 10 kOhm rppd in the switch's gate slows the buffer's edge, which cuts the common-mode kick of the channel charge. The same bench gives:

| corner | unmuted | muted | mute (dB) | lna_stability mu_min |
|---|---|---|---|---|
| tt | 4.19 | 0.150 | 29.0 | 1.328 |
| slow_hot | 3.70 | 0.154 | 27.6 | 1.310 |
| slow_cold | 3.97 | 0.151 | 28.4 | 1.307 |
| fast_cold | 4.56 | 0.165 | 28.9 | 1.356 |

The unmuted gain is 0.1 to 1.2% above that of the first cell at every corner. The new shunt adds less capacitance to the gates, which moves the match's resonance up towards 5.2 GHz (at tt the peak of the gain at the gates moves from 5.15 to 5.24 GHz, hand AC sweep). The lockrange bench at slow_hot, run by hand with each cell on otherwise the same netlists and benches, gave 6.317 MHz with the first cell and 6.353 MHz with the new one. The mute figures come from `signoff sim` runs of the mute bench and mu_min from `signoff sim signoff/hallock.toml lna_stability --corner C`.

A hand transient at tt (the LNA, match and idle source, with the core disabled so that the tank stays quiet, mute from a sg13g2_buf_4, 10 ps step) toggled the mute at 50 and 550 ns. The output common mode moves by 18.8 mV at the unmute edge and by -20.0 mV at the mute edge, and is back within 2 mV after 64 to 68 ns. The injection gates, behind their coupling capacitors, see 13.7 and -12.1 mV for a few ns. The first cell in the same run moved the output common mode by 80 and -87 mV, and the injection gates by 65 and -71 mV, recovering within 2 mV after 172 ns. Neither cell leaves a settled step, because the operating points muted and unmuted are the same, and 500 ns after each edge the new cell's output common mode is within 1.1 mV of its level before the edge.
