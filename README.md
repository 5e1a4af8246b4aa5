# hallock

hallock is a 5.2 GHz injection-locked FSK receiver core on IHP SG13G2 for a wearable medical sensor. An integer-N loop locks the VCO to 64 times the 81.25 MHz reference and then opens, leaving the control voltage on a hold capacitor. The received carrier, amplified by the LNA, injection-locks the free-running VCO, and the controller slices 100 kb/s data from the divided phase. It is built from sg13_lv devices on one 1.2 V supply (1.08 to 1.32 V, 0 to 85 C), with the kit's rppd, rhigh and cap_cmim passives, and follows the lock-and-roll receiver of Popplewell, "Low-Power RFIC Design Techniques for Self-Powered Wireless CMOS Circuits with Integrated Antennas", chapters 3 to 7.

```
 rf_p/rf_n        +-----+ mute +----------+  tank_p/n  +-------------+ clk_i, clk_q +------------+
 100 ohm --[match]| lna |--C---| inj pair |-----+------| prescaler   |--------------| controller |--> data, locked
 (lumped, Q 10)   +-----+      +----------+     |      | CML /16     |   325 MHz    | (RTL)      |
                                         +------+----+ | 2 cml2cmos  |              |  /4        |
                     [coil, Q 10]--------| vco core  | +-------------+              +------------+
                                         | + tank    |<---- band[1:0] (pins)   div |  ^ up/dn   | loop_closed, cp_en,
                                         +-----+-----+                            v  |          | mute, pd
                                               | vctrl  +------+  +----+  ref  +-----+          |
                                               +--------| hold |--| cp |<------| pfd |<-- ref 81.25 MHz
                                                        +------+  +----+ up/dn +-----+
```

## Results

Every figure below is from the schematic, with estimated wire loads, and no row has been judged on an extracted layout yet. No complete `signoff run` has finished in this state of the design, because the whole-circuit run does not fit its time-out (see below), so the figures come from `signoff sim signoff/hallock.toml BENCH --corner C` runs of each bench at each corner, on 2026-12-20. Rows that are not met, and parts not yet built, are listed in `signoff/pending`.

| row | limit | tt | slow_hot | slow_cold | fast_cold | from |
|---|---|---|---|---|---|---|
| tuning_low (GHz) | at most 5.1 | 5.036 | 5.043 | 4.998 | 4.958 | schematic |
| tuning_high (GHz) | at least 5.3 | 5.478 | 5.481 | 5.444 | 5.369 | schematic |
| lock_range (MHz) | at least 5 | 7.86 | 5.71 | 6.93 | 9.33 | schematic |
| pushing (MHz/V) | at most 40 | 24.4 | 67.3 (missed) | 101.2 (missed) | 23.1 | schematic |
| open_step (MHz) | -2 to 2, mean plus and minus 3 sigma | 0.093 (3 samples) | -0.029 | -0.356 | -0.163 to 0.221 (12 samples) | schematic; 3 sigma of mismatch samples at tt and fast_cold, one nominal sample at the slow corners |
| startup_gain (dB) | at least 10 | 11.62 | 11.21 | 12.27 | 11.40 | schematic |
| startup_time (ns) | at most 40 | 20.6 | 22.8 | 24.1 | 18.5 | schematic |
| whole_typical (MHz) | at most 0.3 | not measured | | | | the run needs over 100 CPU minutes and times out |
| whole_corners (MHz) | at most 0.3 | not measured | not measured | not measured | not measured | as above |
| active_power (mW) | at most 8 | not measured | | | | as above |
| lna_stability (mu) | at least 1 | 1.319 | 1.305 | 1.301 | 1.343 | schematic |
| pll_phase_margin (deg) | at least 45 | 53.8 | 53.0 | 53.7 | 53.9 | schematic |
| controller_reset (unknown outputs) | 0 | 0 | | | | Icarus, no corner |
| model_agreement, model_lock_m55, hold_droop, controller_bench, flow rows | | not built | | | | |


## Commands

The whole-circuit run at the typical corner (the main job):

    make wc

The tests, as CI runs them (pytest, then `signoff run signoff/hallock.toml`):

    make test

`make` alone compiles the co-simulated controller, which both need, and `make tables` makes the gm/ID and FO4 tables that the sizing scripts read.

## What the project needs

- `signoff`, the sign-off command installed on these machines. It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, Icarus Verilog 13 (the controller runs inside ngspice through d_cosim), Python 3.10 or later, and the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `.ci/run` makes a Python venv with the packages the project imports (numpy, matplotlib, pytest) and runs the test command in it.

## Layout

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, the prescaler's chain (`prescaler.spice`, a level above its leaves) and the top `hallock_rx.spice` |
| `models/` | the lumped tank coil and input match, outside the drawn core |
| `benches/` | ngspice decks, one for each row of the specification, run by signoff directly or through the commands in `python/hallock/command/` |
| `rtl/`, `tb/` | the controller in SystemVerilog and its Icarus testbenches (start and reset, lock detection) |
| `python/hallock/` | frequency and lock measurement, the band of each process, presets, start-up noise, sizing, bench commands |
| `tests/` | pytest, with self-written inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and CPU times |
