# Charge pump trimmed to 19 devices

The pump in cells/cp.spice steers a 50 uA source and a 50 uA sink either to out or to a dump node that a diode pair holds near mid-supply. Its commands come from the detector's qb nodes and are low while asserted. up_b drives the source's out switch and dn_b the sink's dump switch directly, and one inverter each gives up for the source's dump switch and dn for the sink's out switch. While en is low, one NMOS device grounds vbias, which stops the sink and, through the reference branch, the source, and a second NMOS device parks out on the dump. The switches are therefore not gated. The two NAND gates that gated the commands with en (8 devices) are gone, and the stop device and a second drive inverter are added, so the pump holds 19 sg13_lv devices where it held 24.

| Port | Function |
|---|---|
| up_b, dn_b | commands from the detector, low while asserted |
| out | to the hold's cp_out |
| en | high to run, low to stop both mirrors and park out on the dump |
| vbias | 25 uA from the bias block into the sink's diode |

## Parked by a PMOS device alone

To take devices out of the pump, the transmission gate that parked its output on the dump, and the inverter that drove the gate's NMOS half, were first replaced by the PMOS half alone, gated by en. With the hold open and cp_en low, the output then sat 166 mV from the dump level at slow_cold and 17 mV at tt, 28 to 38 ns after cp_en fell (hand runs of benches/pfd_cp.sp). The dump sits at 0.40 to 0.56 V over the corners, so with its gate at ground the PMOS device has only 0.40 V of gate drive at slow_cold, below its threshold, and parks the output through a subthreshold resistance. The NMOS half is kept, gated by en_b, since its gate at vdd gives it 0.68 V of drive at slow_cold, and only the PMOS half is removed. The output then sat within 0.23 mV of the dump at every corner of the same bench, and the pump held 24 devices in place of 27.

## Charge at zero offset without the gating

The first cut without the gating, with 0.5u and 1u devices in both drive inverters and the detector's two flip-flops alike, gave -5.3 fC a period at zero offset at tt and -8.7 fC at slow_cold, against -1.9 and -3.7 fC for the gated pump with its detector (hand runs of benches/pfd_cp.sp).

Cause: the gates of each switch pair swing about a source or sink node near mid-supply, so both switches of a pair are off for a moment at every edge, and the current builds up charge on that node until one of them closes. On the source side up_b opens the out switch before the inverter closes the dump switch, so the gap falls at the end of the pulse and its charge goes to the dump. On the sink side dn_b opens the dump switch before the inverter closes the out switch, so the gap falls at the start of the pulse and out supplies its charge. The sink therefore took more from out than the source gave. In the gated pump a NAND gate delayed the source's out switch, which put both gaps at the start of the pulse, where they cancelled.

Fix: up's inverter has a 2u PMOS device over a 0.3u NMOS device, so it trips high and the source leaves the dump early in a pulse, and dn's has 0.5u over 1.5u, so it trips low and the sink leaves out early at the end. Together they took 1.1 fC off at tt. The detector's fb flip-flop has a 1u clocked stack against the ref flip-flop's 2u, which lets dn_b fall later and starts the sink later. The charge at zero offset is now -2.3 fC at tt, -4.2 fC at slow_cold and +0.1 fC at fast_cold (PFD reset pulse spread over the corners, "Figures").

Driving the source's dump switch with an NMOS device on up_b in place of the PMOS device and its inverter was also tried. It made the charge at zero offset -11 fC at tt (hand run of benches/pfd_cp.sp with aligned inputs), because the dump switch then held the source node near the dump level, where the PMOS out switch has too little drive to carry the current at a pulse's start.

## Enable

When en falls, vbias is pulled to about 20 mV and pref rises toward the supply, so both mirrors stop. The detector still runs while the hold is open and cp_en is low, and each of its pulses kicks out through the switches' gate capacitance. The kick decays through the park switch, and at slow_cold out was back within 1 mV of the dump before the next reference edge. The hold is open at that time, so vctrl does not see it. When en rises, the bias block's 25 uA recharges vbias and the reference branch then pulls pref down. The loop closes one reference period (12.3 ns) after the pump is enabled.

| corner | source start (ns) | sink start (ns) | source, sink at mid-range (uA) | park error (mV) | largest kick on out (mV) |
|---|---|---|---|---|---|
| tt | 5.4 | 3.9 | 47.3, 48.5 | 0.66 | 27 |
| slow_hot | 5.6 | 4.9 | 42.2, 47.9 | 1.3 | 27 |
| slow_cold | 5.6 | 4.9 | 41.2, 46.9 | 2.1 | 32 |
| fast_cold | 4.9 | 3.4 | 52.5, 48.6 | 0.44 | 27 |
| ff, 85 C, 1.08 V, bcs | 5.1 | 3.9 | 46.0, 49.2 | 0.82 | 23 |
| ss, 0 C, 1.32 V, bcs | 5.6 | 4.0 | 48.0, 47.0 | 0.64 | 30 |

The start is the time from cp_en rising to 95% of the current over 9 to 12 ns, with one command held and vctrl preset so that out crosses mid-range in that window. The park error is the mean of out less the dump over 115 to 125 ns, 28 to 38 ns after cp_en fell, with the detector pulsing 1 ns apart, and the kick is the largest difference over 100 to 125 ns. The figures are from the hand runs of benches/pfd_cp.sp on 2026-12-21 whose command is in PFD reset pulse spread over the corners.

The loop-stability bench gave 48.9, 48.5, 50.7 and 47.4 degrees of phase margin at tt, slow_hot, slow_cold and fast_cold with the present pump, against 48.9, 48.5, 50.7 and 47.3 for the gated pump in the clean-clone CI run named in the README (limit 45). The pump gave 47.7, 40.6, 38.1 and 56.6 uA up and 47.9, 43.9, 42.9 and 51.6 uA down in that bench. These were runs of the bench's command, `python3 -m hallock.command.pll_stability`, on 2026-12-21, with signoff's header for each corner and the VCO core as committed on that date.
