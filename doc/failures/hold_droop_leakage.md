# Hold droop from gate tunnelling

With the loop open, vctrl rises by 63.4 mV/ms at ff, 1.32 V and 85 C, against the 10 mV/ms of the specification's stretch row, and by 20.8 to 39.0 mV/ms at the other corners run (`signoff sim signoff/hallock.toml droop --corner fast_cold --at temp=85`, and `--at temp=0`, `--at temp=27`, `--corner tt --at temp=27`). At a VCO gain near 1 MHz/mV the free-running frequency moves by 1 MHz in 14.7 us at ff and 85 C and in 47.6 us at tt.

| corner | hold (pA) | varactors (pA) | node (pF) | droop (mV/ms) | 1 MHz in (us) |
|---|---|---|---|---|---|
| ff, 0 C | 321 | 392 | 22.49 | 31.7 | 31.5 |
| ff, 27 C | 438 | 442 | 22.54 | 39.0 | 25.1 |
| ff, 85 C | 928 | 508 | 22.63 | 63.4 | 14.7 |
| tt, 27 C | 72 | 453 | 25.26 | 20.8 | 47.6 |

Cause: gate tunnelling through the 2.2 nm oxide of sg13_lv NMOS devices whose channel sits on vctrl. The hold's NMOS dummy on the vctrl side (`xdn_ctrl`, 3/0.5 um) is on while the hold is open, with vdd on its gate, and passes 792 pA at ff and 85 C, 55% of the total. The varactors pass 14 to 68 pA at the operating point but 390 to 510 pA with the VCO running, because their gates swing with the tank and the tunnelling current at the peaks dominates the mean (per device, 13.5 pA to 128 pA of gate current per terminal at ff and 85 C, junctions unchanged at 1.5 pA, no GIDL, hand run with the device's own current report). The off gate's channel carries 0.1 pA, and the PMOS devices' n-well junctions about 130 pA at 85 C. The droop of 2 to 3.4 mV/us in the whole-circuit runs was the integration's charge error and had the wrong sign (Hold droop, section Why not the transient current).

Fix: none in the cells yet. C1 stays at 24 pF, because the hold time is proportional to the node's capacitance, and at 12 pF it would fall to 7.7 us at ff and 85 C. Meeting 10 mV/ms at ff and 85 C by capacitance would take 144 pF of node, and 51 pF with the hold's own leakage removed, so the stretch row stays printed as missed. The currents point at two changes for the cells to weigh: a hold switch and dummies that put no thin-oxide gate over a vctrl channel while the hold is open (without the vctrl-side NMOS dummy's current the droop at ff and 85 C would be 28.5 mV/ms, by the currents above), and a smaller gate swing or a thicker oxide on the varactors, which set a floor of 17 to 22 mV/ms at 24 pF whatever the hold does. Either moves the opening step and the tuning, which the step and tuning benches must then show.
