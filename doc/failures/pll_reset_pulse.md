# PFD reset pulse spread over the corners

The phase detector in cells/pfd.spice is a tri-state detector of two true-single-phase flip-flops with D tied high, 24 sg13_lv devices in all. In each flip-flop, node x is precharged through two series PMOS devices, gated by the clock and by rst, while the clock is low. The rising clock edge then pulls qb low through the clocked NMOS stack, and the output inverter raises up (or dn). rst is a NAND of up and dn followed by a NAND with en, so it is high while both outputs are high or while en is low. It discharges x, which raises qb at once and ends both pulses. The rst device in the precharge stack keeps a held reset from fighting a low clock, so en low holds up and dn low with no standing current.

The reset pulse is set by the loop's own gate delays: two NAND gates, the pull-down of x, the pull-up of qb and the output inverter. It therefore follows the gate speed of the corner. The kit's FO4 delay is 44 ps at fast_cold and 98 ps at the slow corners, a spread of 2.2, while the first-cut budget's window of 150 to 300 ps allows 2.0, so no detector whose pulse comes from gate delay alone can stay inside it. The slow corners are above 300 ps. That window is not a row of the specification. The longer pulse lengthens the time that both pump currents flow, which shows in the charge at zero offset, but it leaves no dead zone.

## Figures

Offset is the fb edge's delay after the ref edge, so a positive offset makes up the longer pulse and sources charge into the pump output. Gain is the charge per period less the charge at zero offset, over the offset, for offsets of -1, -0.3, -0.1, +0.1, +0.3 and +1 ns.

| corner | reset pulse, aligned inputs (ps) | charge at zero offset (fC a period) | gain (uA) |
|---|---|---|---|
| tt | 242 | -1.9 | 45.4 to 50.0 |
| slow_hot | 384 | -4.0 | 41.4 to 47.7 |
| slow_cold | 384 | -3.7 | 40.3 to 46.6 |
| fast_cold | 164 | +0.2 | 47.2 to 52.3 |
| ff, 85 C, 1.08 V, bcs | 243 | -3.3 | 44.3 to 51.2 |
| ss, 0 C, 1.32 V, bcs | 237 | -0.6 | 45.4 to 48.6 |

The gain is lowest at +1 ns at the slow corners, where the pump's source gives 43 to 45 uA. With en low and the inputs running 1 ns apart, up and dn stay below 1 mV at every run. With the hold open and cp_en low, the pump output sits within 0.23 mV of the dump level while the detector keeps pulsing.

These are hand runs of benches/pfd_cp.sp (ref and fb from kit buffers at 81.25 MHz, pump into the closed hold preset at 0.55 V), composed with the corner's header of python/hallock/spice.py, the three cells and the kit's standard cells. From the project's root, with CORNER one of tt, slow_hot, slow_cold, fast_cold, ff_85c_1v08 and ss_0c_1v32:

```
PYTHONPATH=python python3 - CORNER <<'EOF'
import pathlib, sys
from hallock import spice
spice.CORNERS.update(
    ff_85c_1v08=dict(process="ff", vdd=1.08, temp=85, rc="bcs"),
    ss_0c_1v32=dict(process="ss", vdd=1.32, temp=0, rc="bcs"))
corner = sys.argv[1]
title, body = pathlib.Path("benches/pfd_cp.sp").read_text().split("\n", 1)
cells = "".join(f".include {pathlib.Path('cells', name + '.spice').resolve()}\n"
                for name in ("pfd", "cp", "hold"))
deck = f"{title}\n{spice.header(corner)}{cells}.include {spice.STDCELL}\n{body}"
print(spice.run(deck, f"/tmp/pfd_cp/{corner}"))
EOF
```

## Earlier detectors

The first detector reset its flip-flops through a NAND of both outputs and a chain of minimum gates, and gave 840 ps at tt, 600 ps at fast_cold and 1260 ps at slow_cold. It was followed by a detector whose pulse was set by an rppd and cap_cmim delay (the passives move 0.81 to 1.21 of nominal over their corners), sensed by a lightly loaded inverter, with six inverters on the set side to cancel the gate delay of the reset side. That detector gave 165 to 281 ps over the four corners and 170 to 227 ps at four crossings, but it held 84 sg13_lv devices, a quarter of the whole circuit, and each device costs CPU in every time point of the whole-circuit run whether it switches or not (doc/failures/wc_cpu.md). Run on benches/pfd_cp.sp at tt with its former pump, it took 218 s of CPU against 116 s for the present detector and pump.
