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

Every figure below is from the schematic, with estimated wire loads. No row has been judged on an extracted layout yet. The figures come from the `signoff run signoff/hallock.toml` of `.ci/run` in a clean clone on 2026-12-21 (commit 8e16651), which ended in SIGNOFF OPEN with every row that is built met and the lock check passed. Its rows not yet built, and the figures not yet met, are listed in `signoff/pending`. Each block's shortest bench was also run at seven crossings of process, passives, supply and temperature, outside CI, and met every row there (`doc/crossings.rst`).

| row | limit | tt | slow_hot | slow_cold | fast_cold | from |
|---|---|---|---|---|---|---|
| whole_typical (MHz) | at most 0.3 | 0.078 | | | | schematic |
| whole_corners (MHz) | at most 0.3 | 0.078 | 0.097 | 0.112 | 0.125 | schematic |
| active_power (mW) | at most 8 | 6.20 | | | | schematic |
| tuning_low (GHz) | at most 5.1 | 5.044 | 5.043 | 5.000 | 4.963 | schematic, band 1 (band 2 at fast_cold) |
| tuning_high (GHz) | at least 5.3 | 5.494 | 5.488 | 5.457 | 5.379 | schematic |
| lock_range (MHz) | at least 5 | 7.35 | 5.95 | 6.49 | 8.98 | schematic |
| pushing (MHz/V) | at most 40 | 10.1 | 11.9 | 20.1 | 15.3 | schematic |
| open_step (MHz) | -2 to 2, mean plus and minus 3 sigma of 12 samples | -0.419 to -0.093 | -0.408 to -0.072 | -0.666 to 0.079 | -0.506 to 0.243 | schematic, the hold gate's charge alone, with the loop filter settled. In the controller's sequence C1's lag behind the locking vctrl adds to it, and open_error is the sum |
| startup_gain (dB) | at least 10 | 11.97 | 11.55 | 12.59 | 12.00 | schematic |
| startup_time (ns), from the en pin | at most 40 | 20.6 | 25.2 | 27.4 | 16.8 | schematic |
| lna_stability (mu) | at least 1 | 1.328 | 1.310 | 1.307 | 1.356 | schematic |
| pll_phase_margin (deg) | at least 45 | 52.4 | 51.7 | 53.9 | 57.5 | schematic |
| hold_droop (mV/ms), stretch | at most 10, fast_cold at 85 C | | | | 63.4, missed | schematic |
| controller_reset (unknown outputs) | 0 | 0 | | | | Icarus, no corner |
| open_error (MHz), own row | -1 to 1 | +0.94 | -0.17 | +0.10 | -0.44 | schematic |
| lna_mute (dB), own row | at least 20 | 28.95 | 27.61 | 28.41 | 28.86 | schematic |
| prescaler_division, own row | 15.5 to 16.5 | 15.99 | 15.98 | 15.98 | 15.99 | schematic |
| varactor_level_supply (mV/V), own row | -10 to 10 | 1.33 | 2.59 | 3.48 | 1.05 | schematic |
| model_agreement, model_lock_m55, controller_bench, flow rows | | not built | | | | |

The whole-circuit run starts from a preset about 4 MHz off 64 times the reference (above at tt and slow_cold, below at slow_hot and fast_cold), and the loop pulled the VCO in by 5.15, 1.84, 2.91 and 3.67 MHz before the controller opened it at settle code 1. The opening error at tt has 0.06 MHz of margin, and a hand run with a 7.5 ps ceiling moved it to 1.27 MHz (`doc/failures/wc_opening_error.md`). The hold droop is real leakage, gate tunnelling in the hold's vctrl-side dummy and in the varactors, and gives a hold time of 14.7 us for 1 MHz at the fast corner and 85 C (`doc/droop.rst`).

The CI run holds about 472 M device-points against the 550 M allowed, and every bench is within its device-point budget. It took 538 s on 8 cores with nothing else running (`doc/cpu.rst`).

The project's own rows add to the specification's: the opening error of the whole-circuit run from a preset about 4 MHz off (open_error, the settled free-running frequency after the loop opens, at most 1 MHz from 64 times the reference), the LNA's mute (lna_mute, at least 20 dB), the division of the top's own prescaler at 5.6 GHz from 300 mV (prescaler_division), and the supply sensitivity of the varactor gate level (varactor_level_supply, at most 10 mV/V).

## Commands

The whole-circuit run at the typical corner (the main job), about 54 M device-points (437 CPU s in a hand run on 2026-12-21, and about 40 minutes at the slowest device cost seen, 12.6 us a device iteration), which prints the preset, the pull-in, the opening error, the symbol errors and the active power:

    make wc

The tests, as CI runs them (pytest, then `signoff run signoff/hallock.toml`):

    make test

Each block's shortest bench at the crossings of process, passives, supply and temperature, outside CI (about 2.3 CPU hours; `make -j 2 crossings` runs two at a time):

    make crossings

`make wc`, `make test` and `make crossings` first make a Python venv in `.venv` with the packages the project imports (numpy, matplotlib, pytest) and compile the co-simulated controller. `make` alone compiles the controller, and `make tables` makes the gm/ID and FO4 tables that the sizing scripts read.

## What the project needs

- `signoff`, the sign-off command installed on these machines. It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the OSDI models of the kit, Icarus Verilog 13 (the controller runs inside ngspice through d_cosim), Python 3.10 or later with numpy (the bench commands run as `python3 -m hallock.command.NAME`, and the Makefile puts `python/` on PYTHONPATH), and the SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- `.ci/run` installs make, patch and python3-venv with apt-get and runs `make test`.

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
