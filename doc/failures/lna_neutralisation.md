# LNA input conductance turned negative under full neutralisation

The first LNA cut cancelled the whole 47 fF gate-drain overlap of each gain device with a cross-coupled cap_cmim of the same value (5.6 um square). The lna_stability bench gave mu_min = -1.40 at tt, with |S11| above 1 from 2.4 GHz up and S12 below 0.004 (`signoff sim signoff/hallock.toml lna_stability --corner tt`, first cut).

Cause: the cascode's source node moves by gm1/gm2, about 1.2 with a phase lag, because the cascode runs at a higher current density than the gain device. The neutralising capacitor sees 1 - A across it, which becomes a negative capacitance with a negative real part, while Cgd sees 1 + A. With the two capacitors equal the negative part wins as soon as A exceeds one. A sweep of the capacitor put the edge between 4.5 and 5.0 um square (about 31 to 38 fF).

Fix: the neutralising capacitors are 4 um square (24 fF, half of the overlap). mu_min is then 1.30 to 1.34 at the four corners (`signoff sim signoff/hallock.toml lna_stability --corner C`), and the input capacitance keeps the Miller part that the half cancellation leaves.
