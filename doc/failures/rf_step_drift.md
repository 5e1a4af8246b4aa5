# Start-up drift read as the loop-opening step

The first step bench opened the hold at 90 ns and compared 40 to 90 ns with 132 to 182 ns. At tt it gave -1.56 MHz, with -1.61 MHz between the two halves of the first window and vctrl 1.9 mV lower after the opening, while the opening itself moved vctrl by well under 0.1 mV. At 140 ns the figure was still -0.25 MHz at tt and -1.06 MHz at slow_hot, each close to its own drift_before_mhz.

Cause: the filter is preset with the oscillator off. As the oscillation builds up, the varactors' mean charge changes and pushes about 5 mV onto C2, which then shares out to C1 through the 25 kOhm filter resistor (14 ns). The VCO's own bias levels settle over some 40 ns more. At slow_hot vctrl also fell 0.19 mV every 10 ns while the gate was closed and only 0.03 mV every 10 ns after it opened, so most of the drift there comes through the gate from the pump side. The difference of the two windows read all of this as a step.

Fix: the hold opens at 180 ns, so the windows are 130 to 180 ns and 222 to 272 ns. The bench prints drift_before_mhz, the change across the halves of the first window, so that what is left of the drift can be seen beside the figure.

| corner | step_mhz | drift_before_mhz | vctrl_step_mv |
|---|---|---|---|
| tt | -0.012 | -0.084 | 0.081 |
| slow_hot | -0.029 | -0.455 | -0.018 |
| slow_cold | -0.356 | -0.456 | -0.333 |
| fast_cold | -0.037 | -0.079 | 0.086 |

These are single runs without mismatch (`signoff sim signoff/hallock.toml step --corner C --samples 0 -j 1`). Each run costs 9 to 10 CPU minutes, against 1.5 in the budget, so the bench needs a time-out above 10 minutes.

Three mismatch samples at tt gave 0.048, 0.071 and 0.056 MHz, so mean plus and minus 3 sigma spans 0.023 to 0.093 MHz (`signoff sim signoff/hallock.toml step --corner tt --samples 3 -j 1`, 26 CPU minutes). The third sample chose band 0 and the other two band 1, because the two bands' end-point margins lie within 30 MHz of each other at tt. The twelve samples of the row have not been run at any corner.
