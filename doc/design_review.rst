Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it at the worst corner with real loads. Each finding below has a failing case that was shown by arithmetic on the kit's model cards and the plan's own numbers. The table keeps the fix as built and the bench, row or test that covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - A plus or minus 1 MHz bit moves the divided phase by 56 degrees, while UP and DN widths counted in prescaler cycles move in 90 degree steps, so a slow ramp can cross no step and alternating data at an unlucky phase decides nothing.
     - Blocks the data output and the controller bench.
     - Not built in this cut. The bit decisions (sampling on both edges of the last stage's I and Q clocks, 22.5 degree steps) come with the controller's bit slicer. Two cml2cmos converters already bring out clk_i and clk_q for it.
     - Pending: the controller bench (alternating bits from several starting phases, carrier offsets of plus and minus 0.5 MHz) and the model's bit-error records.
   * - 2
     - A resistor-loaded LNA into a 3 mS injection pair at gm/ID 20 is bounded by gm/(w C) to a gain near 1.4, which takes the lock range at -45 dBm below 5 MHz at slow_hot.
     - Blocks lock_range and model_agreement.
     - Injection pair at 10 uA/um with its Cgd neutralised, LNA at 1.5 mA and 10 mS with its load near 1/(w C), series-resonant match to the gate capacitance. ``python -m hallock.adler`` prints the chain with the LNA's real load.
     - lockrange at every corner; the chain of ``hallock.adler``.
   * - 3
     - A loop gain of 5 from 1.0 mA needs hundreds of um per device and 1.2 to 3.4 pF in a 468 fF tank. Sized to fit, the core reaches 7.5 to 10 dB.
     - Blocks startup_gain or the tuning rows.
     - Tail 1.8 mA, pairs near 20 uA/um, 11.5 dB target at the worst corner, tank split written into ``hallock.size_vco``.
     - startup (loop_gain_db) and tuning at every corner.
   * - 4
     - The tail gate with its decoupling must slew 0.55 V from a 20 uA mirror branch on enable, 43 to 50 ns, against 40 ns for t90.
     - Blocks startup_time.
     - The tail is mirrored from its own 100 uA reference inside vco_core. The start-up bench starts from pd high through the bias block.
     - startup (t90_ns) at every corner.
   * - 5
     - Turning the LNA on at loop opening drops its outputs by 0.2 to 0.5 V, which cuts off the injection pair through the coupling capacitors and shifts the VCO by 12 to 23 MHz.
     - Blocks open_step and whole_corners.
     - The LNA is biased in every state but off, a shunt switch across its gates mutes it while the loop is closed, and the controller unmutes 8 reference periods after opening.
     - step (muted LNA, controller-ordered opening edges through kit cells); wc (open_error_mhz and the first symbol's error).
   * - 6
     - A state machine clocked by the prescaler never leaves off, because the prescaler stops with the VCO. Benches that drive the clock all the time cannot see this.
     - Blocks whole_typical and whole_corners.
     - The state machine and counters run on ref. Only the divide-by-4 and the UP/DN sampling run on clk_i, held in reset while pd is high, with two-flop synchronisers between the domains.
     - ``tests/test_controller_start.py`` (reset with the prescaler clocks stopped whenever pd is high); controller_reset; wc starts the controller from reset.
   * - 7
     - With the PMOS pair's n-well on vdd, each drain junction follows the supply, 39 to 131 MHz/V for 300 to 1000 um.
     - Blocks pushing.
     - The PMOS pair's body is tied to its common source in vco_core, and every bias that sets a tank voltage is referenced to ground.
     - pushing at every corner.
   * - 8
     - The lock detector sees only errors longer than a prescaler cycle, so lock is declared after 16 periods whatever the error, and a 10 to 20 MHz preset still holds 0.8 to 1.5 MHz when the loop opens at 48 periods.
     - Eats the open-step and detuning margins.
     - Lock detection is a coarse frequency check, stated so in the RTL. The settle count is set by settle[1:0] (32 to 256 periods), and the whole-circuit bench presets the VCO within 1 MHz at its own corner and step.
     - wc (open_error_mhz, preset_error_mhz); ``tests/test_controller_start.py`` for each settle code.
   * - 9
     - Choosing the band nearest 5.2 GHz at mid-range leaves 15 MHz of margin per half-band, and at slow_cold an off-centre band reaches only 5.291 GHz at 0.85 V.
     - Blocks tuning_high at a corner.
     - Each bench chooses, at its own corner, the band with the larger of the two end-point margins (``hallock.band``).
     - tuning at every corner; ``tests/test_band.py``.
   * - 10
     - The varactors' channels add 0.25 to 0.5 pF to C2 on vctrl, and with the PFD's half-period lag the phase margin falls to 43.8 degrees at fast_cold, while a bench reading only the drawn filter reports 55.
     - Fails pll_phase_margin at a corner.
     - R 25 kOhm, C1 12 pF, C2 0.6 pF drawn. The stability bench reads the whole vctrl capacitance with the varactors from the netlist and includes the half-period lag.
     - pll_stability at every corner.
   * - 11
     - The CPU budget left out band searches, planted faults and the sequence itself, and each whole-circuit run sat near the default time-out.
     - Eats the margin; a time-out fails whole_corners.
     - wc has its own time-out, band choice runs at a coarse fixed step, and the CPU of each bench and of the CI run is recorded.
     - ``doc/cpu.rst``.
   * - 12
     - In receive the off hold gate and the off pump switches join vctrl to the dump level, 1 to 4 nA at the fast corner and 85 C, so the free-running frequency leaves the lock range after 10 to 80 bits. A short droop bench starting with both sides equal would see none of it.
     - Misses the hold_droop stretch row; limits packet length at hot.
     - Long-channel hold gate with half-size dummies, pump output parked at the dump level. The droop bench, the packet length against temperature and the T-switch with a unity-gain buffer come later.
     - Pending: the droop bench (20 us from the pump output at a rail, fast_cold at 85 C).
