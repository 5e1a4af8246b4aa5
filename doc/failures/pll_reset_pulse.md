# PFD reset pulse spread over the corners

The phase detector in cells/pfd.spice is a tri-state detector of two true-single-phase flip-flops with D tied high and one OAI21 reset gate, 18 sg13_lv devices in all. Its outputs are the flip-flops' qb nodes (up_b and dn_b), low while asserted. They drive the pump's switches directly and reach the logic through one kit inverter each. In each flip-flop, node x is precharged through two series PMOS devices, gated by the clock and by rst, while the clock is low. The rising clock edge then pulls qb low through the clocked NMOS stack. rst is high while up_b and dn_b are both low or while en is low. It discharges x, which raises qb at once and ends both pulses. The rst device in the precharge stack keeps a held reset from fighting a low clock, so en low holds up_b and dn_b high with no standing current.

Each qb node carries a pump switch and a pump inverter, the kit inverter and the reset gate, so the qb pull-ups are 2u wide. The ref flip-flop's clocked stack is 2u and the fb flip-flop's is 1u. dn_b therefore falls later than up_b, which starts the sink later and balances the charge at zero offset (Charge pump trimmed to 19 devices, "Charge at zero offset without the gating"). Since the reset waits for the later output, up_b's pulse at zero offset is 35 to 70 ps longer than dn_b's.

The reset pulse is set by the loop's own gate delays: the OAI gate, the pull-down of x and the pull-up of qb under its load. It therefore follows the gate speed of the corner. The kit's FO4 delay is 44 ps at fast_cold and 98 ps at the slow corners, a spread of 2.2, while the first-cut budget's window of 150 to 300 ps allows 2.0, so no detector whose pulse comes from gate delay alone can stay inside it. The slow corners are above 300 ps. That window is not a row of the specification. The longer pulse lengthens the time that both pump currents flow, which shows in the charge at zero offset, but it leaves no dead zone.

The pulse must not be made much shorter at fast_cold. With 2u devices in the OAI gate's series PMOS pair, dn_b's pulse fell to 124 ps at fast_cold, dn_b stopped near 0.1 V instead of reaching ground, and the gain at -0.1 ns rose to 58 uA against 48 uA at -1 ns, because the sink's switches no longer settled within the pulse, although the pulse at slow_cold fell from 473 to 373 ps (hand runs of the same bench, 2026-12-21).

## Figures

Offset is the fb edge's delay after the ref edge, so a positive offset makes up_b the longer pulse and sources charge into the pump output. Gain is the charge per period less the charge at zero offset, over the offset, for offsets of -1, -0.3, -0.1, +0.1, +0.3 and +1 ns.

| corner | up_b pulse, aligned inputs (ps) | dn_b pulse, aligned inputs (ps) | charge at zero offset (fC a period) | gain (uA) |
|---|---|---|---|---|
| tt | 293 | 247 | -2.3 | 45.4 to 51.0 |
| slow_hot | 468 | 399 | -4.0 | 41.4 to 48.5 |
| slow_cold | 473 | 408 | -4.2 | 40.2 to 47.2 |
| fast_cold | 196 | 163 | +0.1 | 47.7 to 53.6 |
| ff, 85 C, 1.08 V, bcs | 291 | 241 | -3.1 | 44.6 to 51.7 |
| ss, 0 C, 1.32 V, bcs | 286 | 243 | -1.3 | 45.6 to 49.8 |

The gain is lowest at +1 ns at the slow corners, where the pump's source gives 41 to 42 uA. With en low and the inputs running 1 ns apart, up_b and dn_b stay within 24 mV of the supply at every run. The pump's own figures from the same runs are in Charge pump trimmed to 19 devices, "Enable".

These are hand runs of benches/pfd_cp.sp (ref and fb from kit buffers at 81.25 MHz, pump into the closed hold preset at 0.55 V) on 2026-12-21, composed with the corner's header of python/hallock/spice.py, the three cells and the kit's standard cells. Each took 208 to 227 s of CPU on a busy machine. From the project's root, with CORNER one of tt, slow_hot, slow_cold, fast_cold, ff_85c_1v08 and ss_0c_1v32:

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

The first detector reset its flip-flops through a NAND of both outputs and a chain of minimum gates, and gave 840 ps at tt, 600 ps at fast_cold and 1260 ps at slow_cold. It was followed by a detector whose pulse was set by an rppd and cap_cmim delay (the passives move 0.81 to 1.21 of nominal over their corners), sensed by a lightly loaded inverter, with six inverters on the set side to cancel the gate delay of the reset side. That detector gave 165 to 281 ps over the four corners and 170 to 227 ps at four crossings, but it held 84 sg13_lv devices, a quarter of the whole circuit, and each device costs CPU in every time point of the whole-circuit run whether it switches or not (Whole-circuit run far over its CPU budget). Run on benches/pfd_cp.sp at tt with its former pump, it took 218 s of CPU against 116 s for the 24-device detector and its pump.

The detector before the present one had the same flip-flops with 1u clocked stacks and 1.5u qb pull-ups in both, an inverter on each qb that gave active-high up and dn, and a reset of two NAND gates, 24 devices in all. On the bench as it was then, with its active-high commands and its pump, it gave the pulses and charges below. The present detector and pump come within 0.7 fC of its charge at zero offset at every row, with pulses up to 90 ps longer at the slow corners.

| corner | pulse, aligned inputs (ps) | charge at zero offset (fC a period) | gain (uA) |
|---|---|---|---|
| tt | 242 | -1.9 | 45.4 to 50.0 |
| slow_hot | 384 | -4.0 | 41.4 to 47.7 |
| slow_cold | 384 | -3.7 | 40.3 to 46.6 |
| fast_cold | 164 | +0.2 | 47.2 to 52.3 |
| ff, 85 C, 1.08 V, bcs | 243 | -3.3 | 44.3 to 51.2 |
| ss, 0 C, 1.32 V, bcs | 237 | -0.6 | 45.4 to 48.6 |

The tt and slow_cold rows were run again on 2026-12-21 with the committed cells and bench of that detector, with the same results. The other rows are from the earlier hand runs with the same command.
