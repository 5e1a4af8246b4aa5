# Prescaler domain never reset once pd came from the pins

When `pd` became a continuous assignment from `rst_n` and `en`, the start bench (`tb/controller_start_tb.sv`) reported `div` unknown from reset on, `loop_closed` and `cp_en` stayed unknown in the first sequence, and the lock and settle checks failed.

Cause: `en` is low from time zero, so the prescaler domain's asynchronous reset, `rst_n` and not `pd`, is low from time zero and never falls. Icarus evaluated the assignment before the flops waited on their reset, so with the prescaler clocks stopped no flop saw an edge and none was reset. Once `en` rose the flops kept their unknown states, because an unknown reset takes the else branch. The circuit itself resets on the level, so only the simulation was wrong, but the co-simulation runs the same RTL.

Fix: `pd` is written as `always_comb`, which runs once at time zero after every process has started, so the flops see the reset's edge. The start bench begins from reset with the prescaler clocks stopped and finds every output known, `div` at 0, and no prescaler edge while `pd` is high.
