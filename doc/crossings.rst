Corner crossings
================

hallock's rows must hold from 1.08 to 1.32 V and from 0 to 85 C, at any combination of the kit's process and passive corners. CI judges it at tt and three extreme corners, which tie slow devices to worst-case passives and 1.08 V, and fast devices to best-case passives, 1.32 V and 0 C. The crossings below are the combinations that the ranges allow and no CI corner holds. Each block's shortest testbench is run once at each of them, outside CI, and a crossing at which a block stops working or misses a row is either mended and kept as a row, or listed here.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Resistors and capacitors
     - Supply
     - Temperature
     - Corner and configuration
   * - ``slow_cold_1v08``
     - ss
     - wcs
     - 1.08 V
     - 0 C
     - ``slow_cold`` of ``signoff/hallock.toml``
   * - ``slow_cold_1v32``
     - ss
     - wcs
     - 1.32 V
     - 0 C
     - ``slow_cold`` of ``signoff/hallock.toml``
   * - ``fast_hot_1v08``
     - ff
     - bcs
     - 1.08 V
     - 85 C
     - ``fast_cold`` of ``signoff/hallock.toml``
   * - ``slow_bcs_0c``
     - ss
     - bcs
     - 1.08 V
     - 0 C
     - ``slow_bcs`` of ``crossings/crossings.toml``
   * - ``slow_bcs_85c``
     - ss
     - bcs
     - 1.08 V
     - 85 C
     - ``slow_bcs`` of ``crossings/crossings.toml``
   * - ``fast_wcs_0c``
     - ff
     - wcs
     - 1.32 V
     - 0 C
     - ``fast_wcs`` of ``crossings/crossings.toml``
   * - ``fast_wcs_85c``
     - ff
     - wcs
     - 1.08 V
     - 85 C
     - ``fast_wcs`` of ``crossings/crossings.toml``

The slow and cold crossing is taken at both supply ends, so ``slow_cold_1v08`` is the CI corner itself, run without mismatch. Slow devices with best-case passives are run at 1.08 V, because lock range, pushing, start-up and mute of the slow devices are all worse there than at 1.32 V (``slow_cold_1v08`` against ``slow_cold_1v32``). They are run at both temperatures, because at the CI slow corners lock range and start-up gain are worst hot and pushing is worst cold. Fast devices with worst-case passives are run at both ends of the fast silicon (1.32 V and 0 C as the CI fast corner, 1.08 V and 85 C as the fast and hot crossing). The core holds no bipolar device, so ``hbt`` follows the devices.

The two corners that mix devices and passives, ``slow_bcs`` and ``fast_wcs``, are in ``crossings/crossings.toml``, which includes ``signoff/hallock.toml`` and adds them. It is kept out of ``signoff/`` because CI runs every configuration there. Supply and temperature are set with ``--at`` in every crossing.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Block
     - Testbenches
     - Rows
   * - VCO
     - ``tuning``, ``pushing``, ``startup``
     - tuning_low, tuning_high, pushing, startup_gain, startup_time
   * - Injection locking
     - ``lockrange``
     - lock_range
   * - LNA
     - ``lna_stability``, ``mute``
     - lna_stability, lna_mute
   * - Bias
     - ``bias_level``
     - varactor_level_supply
   * - Prescaler
     - ``prescaler``
     - prescaler_division
   * - PFD, pump and hold
     - ``pll_stability``
     - pll_phase_margin
   * - Loop opening
     - ``step``
     - open_step

Every testbench runs without mismatch (``--samples 0``). signoff then leaves out open_step, which is specified over 12 samples, so the step figure is listed against its limit as "not judged". The whole-circuit testbench ``wc`` is not a block testbench and is not run.

Running
-------

``make crossings`` runs the seven crossings, each one ``signoff sim`` of the ten testbenches with ``-j $(CROSSINGS_JOBS)``, 2 by default, and ngspice on one thread. ``make -j 2 crossings`` runs two crossings at a time. One crossing alone is rerun with ``make crossing-NAME``, for example ``make crossing-slow_bcs_85c``. Each log, ``build/crossings/NAME.log``, ends with signoff's table of rows, where a missed row, or one that was not measured because its testbench failed, says so, and ``build/crossings/NAME.time`` holds the CPU and wall time of the whole ``signoff sim``. A missed row does not stop the other crossings.

Results
-------

The run below was made on 2026-12-21 with ``make -j 2 crossings`` on the cells, benches and commands of commit c54b769 (the target itself was committed next, in d092f02), on one tree for all seven crossings, started at 09:50 UTC. Every figure is from the schematic, and every row was met. The band is the one ``hallock.band`` gives for the crossing's silicon: band 1 with worst-case capacitors, band 2 with best-case ones. open_step is printed without mismatch and not judged, since its row is specified over 12 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - slow_cold_1v08
     - slow_cold_1v32
     - fast_hot_1v08
     - slow_bcs_0c
     - slow_bcs_85c
     - fast_wcs_0c
     - fast_wcs_85c
   * - band
     - 1
     - 1
     - 2
     - 2
     - 2
     - 1
     - 1
   * - tuning_low (GHz), at most 5.1
     - 5.000
     - 4.999
     - 5.015
     - 5.022
     - 5.064
     - 4.938
     - 4.992
   * - tuning_high (GHz), at least 5.3
     - 5.457
     - 5.452
     - 5.417
     - 5.475
     - 5.505
     - 5.356
     - 5.398
   * - lock_range (MHz), at least 5
     - 6.49
     - 8.24
     - 7.06
     - 6.08
     - 5.42
     - 10.17
     - 7.75
   * - pushing (MHz/V), at most 40
     - 20.1
     - 8.7
     - 12.1
     - 16.7
     - 10.0
     - 14.0
     - 12.9
   * - startup_gain (dB), at least 10
     - 12.59
     - 12.82
     - 10.44
     - 12.17
     - 10.89
     - 12.57
     - 11.27
   * - startup_time (ns), at most 40
     - 27.3
     - 25.7
     - 18.8
     - 26.5
     - 24.5
     - 18.1
     - 18.1
   * - lna_stability (mu), at least 1
     - 1.307
     - 1.306
     - 1.364
     - 1.376
     - 1.378
     - 1.290
     - 1.296
   * - pll_phase_margin (deg), at least 45
     - 49.8
     - 48.7
     - 50.0
     - 50.1
     - 49.6
     - 48.9
     - 47.2
   * - prescaler_division, 15.5 to 16.5
     - 15.98
     - 15.99
     - 15.99
     - 15.99
     - 15.99
     - 15.99
     - 15.99
   * - lna_mute (dB), at least 20
     - 28.4
     - 30.4
     - 26.9
     - 27.2
     - 26.4
     - 30.3
     - 28.1
   * - varactor_level_supply (mV/V), -10 to 10
     - 3.48
     - 1.13
     - 1.63
     - 3.48
     - 2.59
     - 1.05
     - 1.63
   * - open_step (MHz), not judged
     - -0.336
     - -0.338
     - -0.148
     - -0.120
     - -0.163
     - -0.033
     - -0.262

The least margins are startup_gain at ``fast_hot_1v08`` (10.44 dB against 10) and lock_range at ``slow_bcs_85c`` (5.42 MHz against 5).

C1 of the loop filter was then doubled to 24 pF against droop (``doc/failures/wc_vctrl_droop.md``). The two testbenches that hold the filter were run again at every crossing with ``make -j 2 crossings CROSSINGS_BENCHES="pll_stability step" CROSSINGS_OUT=build/crossings_hold`` (2026-12-21, 1600 CPU s in all). pll_phase_margin was met at every crossing and the step stayed within 0.35 MHz. The other testbenches hold vctrl at a source and were not run again.

.. list-table::
   :header-rows: 1

   * - Row, C1 24 pF
     - slow_cold_1v08
     - slow_cold_1v32
     - fast_hot_1v08
     - slow_bcs_0c
     - slow_bcs_85c
     - fast_wcs_0c
     - fast_wcs_85c
   * - pll_phase_margin (deg), at least 45
     - 53.9
     - 52.4
     - 55.7
     - 58.2
     - 57.1
     - 51.8
     - 50.0
   * - open_step (MHz), not judged
     - -0.341
     - -0.337
     - -0.131
     - -0.113
     - -0.143
     - -0.010
     - -0.242

Mended after the first run
--------------------------

A first run of the same target, made while the detector, the pump and the VCO core were still being changed, found three faults, each mended before the run above:

- With best-case capacitors band 1 missed tuning_low at ``fast_hot_1v08`` (5.117 GHz), ``slow_bcs_0c`` (5.151 GHz) and ``slow_bcs_85c`` (5.199 GHz). No fixed capacitor puts 5.1 to 5.3 GHz inside one band at every crossing, so the band is now chosen for each silicon, its process and capacitor corner (``doc/failures/band_centre.md``).
- ``pll_stability`` stopped at four crossings because its fit of the loop filter missed the measured admittance by 2.1 to 2.8%, against its 2%, where the varactors' channels add a loss at a low locking vctrl. The fit, which only reports the filter's parts, now stops at 5 MHz, twice the crossover. The margin was always taken from the measured admittance.
- ``lockrange`` stopped at ``slow_bcs_85c`` because its centre run was still pulling in at 150 ns. A centre that has not settled now sends both sides to the long runs of 400 ns.

These cases are run by ``make crossings`` and not yet kept as rows of the project's own configuration (``signoff/pending``, crossing_rows).

CPU time
--------

Each crossing's CPU is that of its whole ``signoff sim``, as ``/usr/bin/time`` recorded it, on a machine whose 8 cores were shared with four whole-circuit runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CPU
     - Wall
   * - ``slow_cold_1v08``
     - 911 s
     - 523 s
   * - ``slow_cold_1v32``
     - 918 s
     - 530 s
   * - ``fast_hot_1v08``
     - 1461 s
     - 754 s
   * - ``slow_bcs_0c``
     - 883 s
     - 468 s
   * - ``slow_bcs_85c``
     - 1748 s
     - 909 s
   * - ``fast_wcs_0c``
     - 1211 s
     - 613 s
   * - ``fast_wcs_85c``
     - 1021 s
     - 527 s
