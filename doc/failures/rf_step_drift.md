# Start-up drift read as the loop-opening step

The first step bench opened the hold at 90 ns and compared 40 to 90 ns with 132 to 182 ns. At tt it gave -1.56 MHz, with -1.61 MHz between the two halves of the first window and vctrl falling 1.9 mV between the windows, while the opening itself moved vctrl by well under 0.1 mV.

Cause: the filter is preset with the oscillator off. As the oscillation builds up, the varactors' mean charge changes and pushes about 5 mV onto C2, which then shares out to C1 through the 25 kOhm filter resistor (14 ns). The VCO's own bias levels settle over some 40 ns more. Both moved the free-running frequency inside the first window, and the difference of the two windows read that drift as a step.

Fix: the hold opens at 140 ns, so the windows are 90 to 140 ns and 182 to 232 ns. At tt the first window then drifts by -0.37 MHz across its halves and the step reads -0.25 MHz, with vctrl 0.19 mV lower after the opening (`signoff sim signoff/hallock.toml step --corner tt --samples 0 -j 1`). The remaining drift still biases the figure by a few tenths of a MHz, and the bench prints it as drift_before_mhz. Each sample costs about 9.5 CPU minutes at tt, against 1.5 in the budget.
