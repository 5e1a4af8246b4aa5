# Step samples refused before the opening

In the first clean-clone CI run with the leaner step bench, two of the twelve mismatch samples at tt stopped without a figure: their free-running frequency before the opening read 5.19666 and 5.19645 GHz, outside the bench's own 3 MHz window around 5.2 GHz, though the vctrl search had stopped at 5.19914 and 5.19889 GHz.

Cause: the step run restarts from the search's last state with C1 set equal to vctrl, and its window before the opening sits up to 2.5 MHz below the search's last run. A search tolerance of 2 MHz and a window of 3 MHz left under 1 MHz for that shift.

Fix: the step bench, like the pushing and lock-range benches, takes its figure within 5 MHz of 5.2 GHz. In the same CI run the 46 samples that gave a figure lay between -0.57 and +0.16 MHz, against the 2 MHz limit.
