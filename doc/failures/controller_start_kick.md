# Pump kick at the start of acquisition

The first controller enabled the charge pump and closed the hold gate as soon as pd fell. The prescaler clocks only start once the VCO has started (up to 40 ns), and the divide-by-4 then started at a random phase against the reference. The tri-state PFD held UP from the first reference edge until the first divider edge, so the pump ran for 40 ns or more: 50 uA for 40 ns into C1 + C2 (12.6 pF) moves vctrl by 0.16 V, about 80 MHz at 0.5 GHz/V, which the 1 to 2.5 MHz loop cannot remove within the settle count. A random divider phase costs up to a whole reference period of pump current in the same way. The sequence was found by working the start of the whole-circuit run through the timing by hand, before it was simulated.

Fix: the divider waits in reset for a reference edge, sampled through two flops on clk_i, and starts with a preset of 1, so that its first rising edge leads the next reference edge by less than one prescaler cycle (3.1 ns). The pump is enabled once the started flag has crossed into the reference domain, the hold gate closes one period later, and the quiet count of the lock detector runs only with the loop closed. The Icarus start test checks the lead of the first divider edge and the order of cp_en and loop_closed, and the co-simulation test checks the same sequence through the bridges.
