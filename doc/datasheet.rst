hallock datasheet
=================

hallock receives 100 kb/s FSK at 5.2 GHz by injection locking. An integer-N loop locks the VCO to 64 times the 81.25 MHz reference and opens, the hold capacitor keeps the control voltage, and the amplified carrier then pulls the free-running VCO onto itself. A symbol of plus or minus 1 MHz moves the divided phase against the reference, and the controller turns that drift into bits. The core runs from one 1.2 V supply (1.08 to 1.32 V) at 0 to 85 C on IHP SG13G2 sg13_lv devices.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``in_p``, ``in_n``
     - analog in
     - LNA gates, fed from the antenna through the lumped match (``models/match.spice``)
   * - ``tank_p``, ``tank_n``
     - analog
     - tank nodes, across the 2.0 nH differential coil (``models/coil.spice``)
   * - ``ref``
     - logic in
     - 81.25 MHz reference
   * - ``ibias``
     - analog in
     - 20 uA bias current, sourced into the pin
   * - ``en``, ``rst_n``
     - logic in
     - enable and active-low reset of the controller
   * - ``settle1``, ``settle0``
     - logic in
     - settle count after lock detection: 32, 64, 128 or 256 reference periods
   * - ``bit_tick``
     - logic in
     - bit framing (not used by this cut)
   * - ``band1``, ``band0``
     - logic in
     - band of the capacitor bank, chosen once for a part by end-point margins (band 1 with typical or worst-case capacitors, band 2 with best-case capacitors)
   * - ``locked``
     - logic out
     - high from the loop's opening on, once the divided phase has held through the quiet and settle counts
   * - ``data``, ``data_valid``
     - logic out
     - held low in this cut
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V and ground

Operation
---------

.. list-table::
   :header-rows: 1

   * - State
     - Entered on
     - Blocks
     - Loop
   * - off
     - ``en`` low or reset
     - ``pd`` high, every block idle, prescaler clocks stopped
     - open
   * - acquire
     - ``en`` high
     - bias, VCO, prescaler, PFD on; pump enabled once the divider has started aligned to the reference; LNA biased and muted
     - closed a period after the pump is enabled
   * - settle
     - the divided phase within one step of zero and unmoved for 16 reference periods with the loop closed
     - as acquire
     - closed
   * - check
     - settle count reached
     - detector disabled on the falling reference edge, pump enabled and idle, for 5 periods; any phase activity returns to acquire
     - closed
   * - open
     - check ended without activity
     - hold gate opens first, on the falling reference edge, pump disabled and parked half a period later, LNA muted for 8 periods
     - open
   * - receive
     - 8 periods after open
     - LNA unmuted
     - open

``pd`` follows ``en`` and ``rst_n`` with no register, so the core's start-up counts from the ``en`` pin, while the state machine leaves off on the synchronised ``en`` two to three periods later. The state machine runs on ``ref``, which is present in every state. The divide-by-4 and the phase sampler run on the prescaler's ``clk_i`` and ``clk_q``, held in reset while ``pd`` is high, with two-flop synchronisers between the domains. UP and DN are sampled on both edges of both clocks, 22.5 degrees of the divided period apart, and a divided phase that spreads by more than one step in settle returns the controller to acquire. The settle code therefore bounds the frequency error at which lock can be declared:

.. list-table::
   :header-rows: 1

   * - ``settle[1:0]``
     - Settle periods
     - Largest error that can be declared locked
   * - 0
     - 32
     - 13.54 MHz
   * - 1
     - 64
     - 8.13 MHz
   * - 2
     - 128
     - 4.51 MHz
   * - 3
     - 256
     - 2.39 MHz

Settle codes 0 and 1 open the loop before C1 has caught up with the locking vctrl, which C1 follows through the filter's zero (R C1 is 600 ns). After the opening vctrl settles onto C1's charge, so the frequency step at the opening grows with the distance that the loop pulled the VCO in. Code 0 misses the specification's 2 MHz opening step, with 2.10 MHz left at tt after a pull-in of 3.9 MHz (``doc/failures/wc_opening_error.md``). Code 1 misses the step as well. The varactors' start-up kick moves C1 before the loop first closes, so the distance that the loop pulls the VCO in is larger than the start's distance from 64 times the reference, and at slow_hot code 1 opened more than 2 MHz off from a start a few MHz above it. Codes 0 and 1 must not be used. Codes 2 and 3 hold the step and must be used.

A band that misses 64 times the reference by more than the error given above for the settle code in use is never declared locked, which makes ``locked`` usable to find the band of a part. ``doc/controller.rst`` describes the detector.

Injection path
--------------

The match, the LNA and the injection pair are sized from Adler's equation (Popplewell, "Low-Power RFIC Design Techniques for Self-Powered Wireless CMOS Circuits with Integrated Antennas", section 5.1). ``python -m hallock.adler --corner C`` simulates the match and the LNA with the injection pair as its load and prints the chain below. The tank amplitude (0.7 V) and loaded Q (6.9) in it are the budget's, not simulated values. The VCO benches measure 0.80 to 0.94 V of settled amplitude, which lowers the predicted range by the same ratio, and the lockrange bench measures the range itself.

.. list-table::
   :header-rows: 1

   * - Stage
     - tt
     - slow_hot
     - slow_cold
     - fast_cold
   * - source, open circuit, differential peak (mV)
     - 5.03
     - 5.03
     - 5.03
     - 5.03
   * - match gain, gate over Vs/2
     - 5.30
     - 5.54
     - 5.43
     - 5.07
   * - LNA gain with its real load
     - 2.12
     - 1.89
     - 2.09
     - 2.31
   * - injected current, differential peak (uA)
     - 35.7
     - 31.9
     - 37.7
     - 38.1
   * - injected voltage across 451 ohm (mV)
     - 16.1
     - 14.4
     - 17.0
     - 17.2
   * - lock range, one side, at 0.7 V (MHz)
     - 8.7
     - 7.8
     - 9.2
     - 9.3

Changes from the original receiver
----------------------------------

The lock-and-roll receiver was built in a bulk CMOS process with more supply headroom. At 1.2 V the directly cross-coupled NMOS and PMOS pairs would stack two gate voltages (1.26 V at slow_cold) and leave no room for a tail, so the PMOS pair is coupled through capacitors with its gates biased low. The tail is a PMOS source referenced to ground-side biases, and the PMOS pair's n-well sits on its own common source, because the core sits beside the sensor's logic and supply pushing decides the design. The divider is a CML prescaler, which works from the tank's 0.3 V or more at 5.6 GHz, where the original's logic dividers would need rail-to-rail swing. A 2-bit capacitor bank set by pins covers the corner shift of the centre frequency (about 80 MHz either way), since nothing is trimmed.

Results
-------

The figures are those of the clean-clone CI run named in the README's results table, on the schematic with estimated wire loads. The whole-circuit run presets the loop filter so that the free-running VCO sits about 4 MHz above 64 times the reference at tt and slow_cold and below it at slow_hot and fast_cold, and the controller locks it at settle code 1. The loop pulled the VCO in by 5.15, 1.84, 2.91 and 3.67 MHz at tt, slow_hot, slow_cold and fast_cold, and the hold opened at 1160 ns (1148 ns at fast_cold), with the settled free-running frequency then +0.94, -0.17, +0.10 and -0.44 MHz from 5.2 GHz. Under the 50 mV ripple, the four symbols after the unmute settled within 0.13 MHz of plus and minus 1 MHz over the last 150 ns of each at every corner (worst 0.078, 0.097, 0.112 and 0.125 MHz). The core drew 6.20 mW at tt while receiving, and 5.07, 4.81 and 7.60 mW at the other three corners.

Hold time
---------

Once the loop is open, the receiver holds its frequency only as long as vctrl holds on the hold capacitors (C1 24 pF, C2 0.6 pF). Gate tunnelling into vctrl, in the hold's vctrl-side NMOS dummy and in the varactors under the RF swing, makes vctrl rise, and the free-running frequency with it. The hold time below is the time for the free-running frequency to drift by 1 MHz. The figures come from the droop bench on the schematic (``signoff sim signoff/hallock.toml droop`` at commit 2161a5a, ``doc/droop.rst``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop (mV/ms)
     - Hold time for 1 MHz (us)
     - 10 us bits
   * - ff, 1.32 V, 0 C
     - 31.7
     - 31.5
     - 3
   * - ff, 1.32 V, 27 C
     - 39.0
     - 25.1
     - 2
   * - ff, 1.32 V, 85 C
     - 63.4
     - 14.7
     - 1
   * - tt, 1.2 V, 27 C
     - 20.8
     - 47.6
     - 4

The stretch row of 10 mV/ms at 85 C on the fast corner is missed by a factor of 6.3, and the packet that one opening of the loop serves is short at hot. The slow corners were not run. C1 is 24 pF, twice the 12 pF that the loop needs, and the hold time scales with it. The leakage has to be cut at its sources to reach the stretch row, because 10 mV/ms at ff and 85 C would need a 144 pF node.
