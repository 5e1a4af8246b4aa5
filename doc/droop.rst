Hold droop
==========

Once the loop opens, vctrl rests on the hold's loop filter (R 25 kOhm in series with C1 at 24 pF, and C2 at 0.6 pF) and on the channels of the two varactors, whose source and drain are vctrl and whose bulk is ground. The hold's transmission gate is off (``close`` low, ``close_b`` high), and the pump is disabled with its output parked on the dump node. The VCO keeps oscillating, so the varactors' gates swing with the tank. The free-running frequency follows vctrl at about 1 MHz/mV, so the rate at which vctrl moves sets how long the receiver holds its frequency. This hold time is taken here as the time for the free-running frequency to move by 1 MHz.

Testbench
---------

``benches/droop.sp`` holds the VCO core, tank, coil, bias block, muted LNA with its idle match, the prescaler tap with its first stage (the top's own subcircuit), the pump and the hold, loaded as in ``benches/vco_free.sp``. The static pins and the controller's levels with the loop open come from bench sources through 1 kOhm. vctrl is held at its locking value by a source through 1 kOhm, which moves it by about a microvolt for a nanoampere of leakage but leaves it its own ripple at twice the carrier (28 mV peak to peak at ff and 85 C), set by C2 and the varactors. Ammeters sit at the hold's two ports and at the tank's control port. The deck holds 92 sg13_lv devices.

The command ``hallock.command.droop`` runs the deck in three steps, all with trapezoidal integration and a 3 ps step ceiling.

.. list-table::
   :header-rows: 1

   * - Runs
     - reltol
     - Length
     - Purpose
   * - search, two to six
     - 1e-3
     - 40 ns
     - vctrl for 5.2 GHz within 1 MHz, by secant, in the band of the corner's silicon
   * - gain, two
     - 1e-3
     - 40 ns
     - VCO gain from vctrl 10 mV below and above
   * - droop, three
     - 1e-3, 1e-4, 1e-5
     - 80 ns
     - currents into vctrl and the capacitance of the node

Frequencies are taken over the last 10 ns of a run, on equal steps. The trapezoidal rule maps a tank's w to (2/h) atan(w h/2), which puts 5.2 GHz 4.2 MHz low at 3 ps, so each frequency is mapped back before the search compares it with 5.2 GHz.

Method
------

The droop is the sum of the static (conductive) currents into vctrl divided by the capacitance of the node. Charge that the varactors store and return over each cycle averages out, so only conductive currents move a held node.

The hold's devices see only the DC of vctrl and its ripple, so their current is read at the hold's vctrl port at the deck's operating point, before the oscillation starts. The ripple changes it by about 1 pA, from the curvature of the hold's current against vctrl (808, 602 and 436 pA at 0.45, 0.50 and 0.55 V, ff, 85 C).

The varactors carry the RF on their gates. Their static terminal currents, which the PSP model reports at every time point (``ide`` and ``ise``, drain and source both on vctrl), are averaged from 50 to 80 ns under a Hann window, which keeps the ripple at the carrier and its harmonics out of the mean. At the operating point the same report must agree with the tank's ammeter within 1%, which checks its sign at every run. The gates settle with a time constant near 5 ns after start-up, and the mean of the last 30 ns moves by less than 0.1% when the window is moved 10 ns later.

The capacitance of the node is read from an ac analysis at 1 kHz at the operating point, through the holding source, where C1 sits fully behind R. It holds C1, C2, the varactors at the operating vctrl, the hold's devices and the wire loads. Under the RF swing the varactors' intrinsic capacitance rises by about 80 fF (0.4% of the node) in a hand run at ff and 85 C, which the figure leaves out.

The bench fails unless the figures at reltol 1e-4 and 1e-5 agree within 1%, and any missing, unparsed or non-finite value fails it.

Why not the transient current
-----------------------------

The whole-circuit runs showed vctrl falling by 2.1 to 3.4 mV/us at reltol 5e-3, and a floating-node run fell by 0.2 mV/us at 1e-3. That is the integration's charge error, not leakage. Held through a resistor, the tank's port current averaged over the same window carries the same error, while the varactors' static current does not move. Hand runs at ff, 1.32 V and 85 C with vctrl at 0.42 V, 100 ns each, mean from 60 ns to the end:

.. list-table::
   :header-rows: 1

   * - Integration, reltol, holding resistance
     - Tank port, into vctrl (pA)
     - Varactors' static current, into vctrl (pA)
   * - gear, 1e-4, 0.01 Ohm
     - -140
     - not saved
   * - gear, 1e-5, 0.01 Ohm
     - 121,700
     - not saved
   * - trapezoidal, 1e-3, 1 Ohm
     - -3,082
     - 550.16
   * - trapezoidal, 1e-4, 1 Ohm
     - 17
     - 550.13
   * - trapezoidal, 1e-5, 1 Ohm
     - 591
     - 550.11

At reltol 1e-5 the gear run cut most of its steps below the ceiling. Gear's variable-step formula does not conserve charge, which is the likely cause of the 122 nA of mean drawn from the 1 mA ripple at the tank port. The trapezoidal rule conserves charge over uneven steps, yet its port mean still moves by hundreds of pA from one tolerance to the next, in line with the Newton tolerance on the varactors' charge. A 1 Ohm holding resistance cuts vctrl's ripple to 2 mV, which raises the varactors' static current by 2.7% against 1 kOhm (550.1 against 535.4 pA at reltol 1e-4), so the bench holds vctrl through 1 kOhm.

Results
-------

The figures below come from ``signoff sim signoff/hallock.toml droop --corner fast_cold --at temp=85 --out DIR`` at commit 2161a5a, on the schematic with estimated wire loads. At ff, 1.32 V and 85 C the locking vctrl is 0.4255 V in band 2.

.. list-table::
   :header-rows: 1

   * - Run
     - Droop (mV/ms)
     - Time points
     - CPU (s)
   * - droop at reltol 1e-3 (``droop_mv_per_ms_reltol_1e3``)
     - 63.46
     - 28,008
     - 19.2
   * - droop at reltol 1e-4 (``droop_mv_per_ms_reltol_1e4``)
     - 63.44
     - 28,008
     - 16.7
   * - droop at reltol 1e-5 (``droop_mv_per_ms_reltol_1e5``)
     - 63.44
     - 29,449
     - 24.3
   * - the bench, with three search and two gain runs of 14,675 points each
     - 63.44 (``droop_mv_per_ms``)
     - 158,840
     - 109.3

The bench costs 14.6 M device-points, 2.6 to 2.7 M in each droop run. The net current flows into the node, so vctrl rises and the free-running frequency drifts upward. The stretch row (10 mV/ms at 85 C on the fast corner) is missed by a factor of 6.3.

The same command was run at the fast corner at 0 and 27 C and at tt at 27 C (``--corner fast_cold --at temp=0``, ``--corner fast_cold --at temp=27``, ``--corner tt --at temp=27``). The VCO gain is the bench's own, from the runs 10 mV either side of the locking vctrl.

.. list-table::
   :header-rows: 1

   * - Corner
     - Locking vctrl (V)
     - Hold (pA)
     - Varactors (pA)
     - Node (pF)
     - Droop (mV/ms)
     - Gain (MHz/mV)
     - Hold time (us)
   * - ff, 1.32 V, 0 C
     - 0.4798
     - 321
     - 392
     - 22.49
     - 31.7
     - 1.004
     - 31.5
   * - ff, 1.32 V, 27 C
     - 0.4622
     - 438
     - 442
     - 22.54
     - 39.0
     - 1.023
     - 25.1
   * - ff, 1.32 V, 85 C
     - 0.4255
     - 928
     - 508
     - 22.63
     - 63.4
     - 1.074
     - 14.7
   * - tt, 1.2 V, 27 C
     - 0.4127
     - 72
     - 453
     - 25.26
     - 20.8
     - 1.011
     - 47.6

At every corner the figures at the three tolerances agreed within 0.05%, and those at 1e-4 and 1e-5 within 0.01%. Each run of the bench took 101 to 116 CPU s and 158,840 to 164,200 time points. The slow corners were not run.

Sources of the leakage
----------------------

The varactors pass 14 to 68 pA into vctrl at the operating point, and 390 to 510 pA with the VCO oscillating. The extra current is gate tunnelling at the peaks of the gate swing. It rises by only 30% from 0 to 85 C, against a factor of 2.9 for the hold's own devices, and on its own it would move vctrl by 17 to 22 mV/ms at the corners run.

A hand run of the hold's four devices at the bench's operating point (ff, 1.32 V, 85 C, vctrl 0.4255 V, pump output parked at 0.5863 V), with a source on every terminal, splits the hold's 928 pA:

.. list-table::
   :header-rows: 1

   * - Device
     - State with the loop open
     - Into vctrl (pA)
     - Mechanism
   * - ``xdn_ctrl``, NMOS dummy on vctrl, 3/0.5 um
     - on, gate at vdd
     - 792
     - gate tunnelling into the channel
   * - ``xgp``, PMOS of the gate, 12/0.5 um
     - off
     - 95
     - n-well junction and gate overlap
   * - ``xdp_ctrl``, PMOS dummy on vctrl, 6/0.5 um
     - on, gate at ground
     - 42
     - n-well junction less the gate's current
   * - ``xgn``, NMOS of the gate, 6/0.5 um
     - off
     - -2
     - gate overlap

The channel of the off gate carries 0.1 pA. Both of its devices are off by more than 0.4 V, and the parked pump output sits 0.16 V from vctrl, so the 1 to 4 nA through the gate and the pump's switches estimated in the design review is not there. The pump-side dummy's gate current (334 pA at 85 C) flows into the parked pump output and never reaches vctrl.

Hold capacitor
--------------

C1 should stay at 24 pF. It was doubled from the 12 pF that the loop needs against a droop that was mostly numerical, but the leakage found here is real and does not depend on C1, so the hold time is proportional to the capacitance of the node. With C1 at 12 pF the node would hold about 11.8 pF at ff and 13.3 pF at tt, which gives 7.7 us at ff and 85 C (less than one 10 us bit), 16 us at ff and 0 C, and 25 us at tt. These are the measured currents over the scaled capacitance, not runs.

No practical C1 meets the stretch row. At ff and 85 C, 10 mV/ms takes 144 pF of node at the present leakage, six times the present area, and 51 pF even with the hold's own leakage removed, because of the varactors. The leakage has to be cut at its sources. The vctrl-side NMOS dummy carries 55% of it at ff and 85 C, and the varactors' gate current most of the rest.

Not covered
-----------

The figure is the initial rate at the locking vctrl. The hold's current falls as vctrl rises, which the figure does not follow, though over the 1 mV of one hold time it changes little. The bench was run on the schematic with estimated wire loads, without mismatch, and not at the slow corners or the supply ends other than those of the corners named above.
