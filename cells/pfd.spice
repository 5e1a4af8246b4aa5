* tri-state phase-frequency detector, two true-single-phase flip-flops with d tied high
* the outputs are the flip-flops' qb nodes, low while asserted
.subckt pfd ref fb up_b dn_b en vdd vss

* ref flip-flop
* x precharges while ref is low, up_b falls on the rising edge and rises as soon as rst clears x
* the rst pmos in the precharge stack keeps a held rst (en low) from fighting a low clock
* 2u on the up_b stack and pull-up, which drive the pump's source switch, two inverters and the reset
xr_pr ref_p rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_pc ref_x ref ref_p vdd sg13_lv_pmos w=1u l=0.13u
xr_nr ref_x rst vss vss sg13_lv_nmos w=1u l=0.13u
xr_px up_b ref_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xr_nc up_b ref ref_n vss sg13_lv_nmos w=2u l=0.13u
xr_nx ref_n ref_x vss vss sg13_lv_nmos w=2u l=0.13u

* fb flip-flop, as ref but with a 1u stack
* dn_b falls later and so starts the sink later, which offsets the charge that the pump's sink
* gains over its source at their switch gaps
xf_pr fb_p rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_pc fb_x fb fb_p vdd sg13_lv_pmos w=1u l=0.13u
xf_nr fb_x rst vss vss sg13_lv_nmos w=1u l=0.13u
xf_px dn_b fb_x vdd vdd sg13_lv_pmos w=2u l=0.13u
xf_nc dn_b fb fb_n vss sg13_lv_nmos w=1u l=0.13u
xf_nx fb_n fb_x vss vss sg13_lv_nmos w=1u l=0.13u

* reset, oai21: high while up_b and dn_b are both low or en is low
* unit devices, since the pulse rests on this gate's delay and the flip-flops'
* a 2u series pmos pair cut the pulse to 124 ps at fast_cold, too short for the sink's switches
xo_pu rst_p up_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xo_pd rst dn_b rst_p vdd sg13_lv_pmos w=1u l=0.13u
xo_pe rst en vdd vdd sg13_lv_pmos w=1u l=0.13u
xo_nu rst up_b rst_m vss sg13_lv_nmos w=1u l=0.13u
xo_nd rst dn_b rst_m vss sg13_lv_nmos w=1u l=0.13u
xo_ne rst_m en vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cw_up up_b vss 5f
cw_dn dn_b vss 5f
cw_rst rst vss 3f
.ends pfd
