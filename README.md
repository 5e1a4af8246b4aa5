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

Every figure below is from the schematic, with estimated wire loads. No row has been judged on an extracted layout yet. The figures come from the `signoff run signoff/hallock.toml` of `.ci/run` in a clean clone on 2026-12-21 (commit 73ce9c4), except the three whole-circuit rows, which come from `signoff sim signoff/hallock.toml wc` at every corner on the same cells, benches and commands (commit c54b769, 2026-12-21), because the clean-clone run had not finished its whole-circuit runs when this table was written. Every failing row is listed in `signoff/pending`, with the parts not yet built. Each block's shortest bench was also run at seven crossings of process, passives, supply and temperature, outside CI, and met every row there (`doc/crossings.rst`).

| row | limit | tt | slow_hot | slow_cold | fast_cold | from |
|---|---|---|---|---|---|---|
| tuning_low (GHz) | at most 5.1 | 5.044 | 5.043 | 5.000 | 4.963 | schematic, band 1 (band 2 at fast_cold) |
| tuning_high (GHz) | at least 5.3 | 5.494 | 5.488 | 5.457 | 5.379 | schematic |
| lock_range (MHz) | at least 5 | 7.35 | 5.95 | 6.49 | 8.98 | schematic |
| pushing (MHz/V) | at most 40 | 15.3 | 11.8 | 20.1 | 10.1 | schematic |
| open_step (MHz) | -2 to 2, mean plus and minus 3 sigma of 12 samples | -0.454 to -0.104 | -0.418 to -0.076 | -0.677 to 0.081 | -0.550 to 0.237 | schematic |
| startup_gain (dB) | at least 10 | 11.97 | 11.55 | 12.59 | 12.00 | schematic |
| startup_time (ns) | at most 40 | 20.6 | 25.1 | 27.3 | 16.8 | schematic |
| whole_typical (MHz) | at most 0.3 | 0.151 | | | | schematic |
| whole_corners (MHz) | at most 0.3 | 0.151 | 0.418 (missed) | 0.059 | 0.576 (missed) | schematic |
| active_power (mW) | at most 8 | 6.21 | | | | schematic |
| lna_stability (mu) | at least 1 | 1.328 | 1.310 | 1.307 | 1.356 | schematic |
| pll_phase_margin (deg) | at least 45 | 48.0 | 48.0 | 49.8 | 51.9 | schematic |
| controller_reset (unknown outputs) | 0 | 0 | | | | Icarus, no corner |
| lna_mute (dB), own row | at least 20 | 28.95 | 27.61 | 28.41 | 28.86 | schematic |
| prescaler_division, own row | 15.5 to 16.5 | 15.99 | 15.98 | 15.98 | 15.99 | schematic |
| varactor_level_supply (mV/V), own row | -10 to 10 | 1.33 | 2.59 | 3.48 | 1.05 | schematic |
| model_agreement, model_lock_m55, hold_droop, controller_bench, flow rows | | not built | | | | |

The whole-circuit row misses at slow_hot and fast_cold in the third symbol, late in the record, as the free-running VCO drifts toward the edge of the lock range while the varactors draw current from the hold (`signoff/pending`).

The project's own rows add to the specification's: the LNA's mute (lna_mute, at least 20 dB), the division of the top's own prescaler at 5.6 GHz from 300 mV (prescaler_division), and the supply sensitivity of the varactor gate level (varactor_level_supply, at most 10 mV/V).

## Commands

The whole-circuit run at the typical corner (the main job), which takes about 30 CPU minutes and prints the preset, the symbol errors, the opening error and the active power:

    make wc

The tests, as CI runs them (pytest, then `signoff run signoff/hallock.toml`):

    make test

Each block's shortest bench at the crossings of process, passives, supply and temperature, outside CI (about 2.3 CPU hours; `make -j 2 crossings` runs two at a time):

    make crossings

`make` alone compiles the co-simulated controller, which both need, and `make tables` makes the gm/ID and FO4 tables that the sizing scripts read.

## What the project needs

- `signoff`, the sign-off command installed on these machines. It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, Icarus Verilog 13 (the controller runs inside ngspice through d_cosim), Python 3.10 or later with numpy (the bench commands run as `python3 -m hallock.command.NAME`, and the Makefile puts `python/` on PYTHONPATH), and the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `.ci/run` makes a Python venv with the packages the project imports (numpy, matplotlib, pytest) and runs the test command in it.

## Layout

| folder | contents |
|---|---|
| `cells/` | one leaf subcircuit a file, the prescaler's chain (`prescaler.spice`, a level above its leaves) and the top `hallock_rx.spice` |
| `crossings/` | the corners that mix devices and passives, for `make crossings` |
| `models/` | the lumped tank coil and input match, outside the drawn core |
| `benches/` | ngspice decks, one for each row of the specification, run by signoff directly or through the commands in `python/hallock/command/` |
| `rtl/`, `tb/` | the controller in SystemVerilog and its Icarus testbenches (start and reset, lock detection) |
| `python/hallock/` | frequency and lock measurement, the band of each silicon corner, presets, start-up noise, sizing, bench commands |
| `tests/` | pytest, with self-written inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review, failure notes and CPU times |
