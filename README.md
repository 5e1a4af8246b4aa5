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

Every figure below is from the schematic, with estimated wire loads. No row has been judged on an extracted layout yet. The figures come from one `signoff run signoff/hallock.toml`, made by `.ci/run` in a clean clone on 2026-12-21 (RESULTS_RUN). Rows that are not met, and parts not yet built, are listed in `signoff/pending`, and the verdict of that run was VERDICT.

RESULTS_TABLE

The project's own rows add to the specification's: the LNA's mute (lna_mute, at least 20 dB), the division of the top's own prescaler at 5.6 GHz from 300 mV (prescaler_division), and the supply sensitivity of the varactor gate level (varactor_level_supply, at most 10 mV/V).

## Commands

The whole-circuit run at the typical corner (the main job), which takes about 20 CPU minutes and prints the preset, the symbol errors, the opening error and the active power:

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
