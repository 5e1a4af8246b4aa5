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
   * - open
     - settle count reached
     - hold gate opens first, on the falling reference edge, pump disabled and parked half a period later, LNA muted for 8 periods
     - open
   * - receive
     - 8 periods after open
     - LNA unmuted
     - open

The state machine runs on ``ref``, which is present in every state. The divide-by-4 and the phase sampler run on the prescaler's ``clk_i`` and ``clk_q``, held in reset while ``pd`` is high, with two-flop synchronisers between the domains. UP and DN are sampled on both edges of both clocks, 22.5 degrees of the divided period apart, and a divided phase that spreads by more than one step in settle returns the controller to acquire. The settle code therefore bounds the frequency error at which lock can be declared:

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

A band that cannot reach 64 times the reference is never declared locked, which makes ``locked`` usable to find the band of a part. ``doc/controller.rst`` describes the detector.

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

The figures are those of the clean-clone CI run named in the README's results table, on the schematic with estimated wire loads. In the whole-circuit run the controller opened the loop at 791 ns at tt, slow_hot and slow_cold and at 779 ns at fast_cold, and unmuted the LNA eight reference periods later. Under the 50 mV ripple, the four symbols then settled within 0.10 MHz of plus and minus 1 MHz over the last 150 ns of each at every corner (worst 0.100, 0.097, 0.067 and 0.084 MHz at tt, slow_hot, slow_cold and fast_cold). The core drew 6.19 mW at tt while receiving, and 5.05, 4.76 and 7.61 mW at the other three corners.

After the opening, vctrl falls by 2 to 3.4 mV/us in these runs, most of it the simulator's Newton tolerance on the varactors' charge rather than leakage (``doc/failures/wc_vctrl_droop.md``). The hold capacitor C1 is 24 pF, twice what the loop needs, to halve that droop. The droop bench, which is to give the figure for the stretch row at 85 C, is not built yet (``signoff/pending``).
