* tri-state phase-frequency detector, two true-single-phase flip-flops with d tied high
.subckt pfd ref fb up dn en vdd vss

* ref flip-flop
* x precharges while ref is low, qb falls on the rising edge and rises as soon as rst clears x
* the rst pmos in the precharge stack keeps a held rst (en low) from fighting a low clock
* unit devices, with 1.5u on the qb pull-up that ends the pulse
xr_pr ref_p rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_pc ref_x ref ref_p vdd sg13_lv_pmos w=1u l=0.13u
xr_nr ref_x rst vss vss sg13_lv_nmos w=1u l=0.13u
xr_px ref_qb ref_x vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xr_nc ref_qb ref ref_n vss sg13_lv_nmos w=1u l=0.13u
xr_nx ref_n ref_x vss vss sg13_lv_nmos w=1u l=0.13u
* 1u/2u output drives the pump's gates and a kit buffer
xr_on up ref_qb vss vss sg13_lv_nmos w=1u l=0.13u
xr_op up ref_qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* fb flip-flop, same as ref
xf_pr fb_p rst vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_pc fb_x fb fb_p vdd sg13_lv_pmos w=1u l=0.13u
xf_nr fb_x rst vss vss sg13_lv_nmos w=1u l=0.13u
xf_px fb_qb fb_x vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xf_nc fb_qb fb fb_n vss sg13_lv_nmos w=1u l=0.13u
xf_nx fb_n fb_x vss vss sg13_lv_nmos w=1u l=0.13u
xf_on dn fb_qb vss vss sg13_lv_nmos w=1u l=0.13u
xf_op dn fb_qb vdd vdd sg13_lv_pmos w=2u l=0.13u

* reset, high while up and dn are both high or en is low
* unit gates, since the pulse rests on their delay and the flip-flop's
xa_n1 both_b up both_m vss sg13_lv_nmos w=1u l=0.13u
xa_n2 both_m dn vss vss sg13_lv_nmos w=1u l=0.13u
xa_p1 both_b up vdd vdd sg13_lv_pmos w=1u l=0.13u
xa_p2 both_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xe_n1 rst both_b rst_m vss sg13_lv_nmos w=1u l=0.13u
xe_n2 rst_m en vss vss sg13_lv_nmos w=1u l=0.13u
xe_p1 rst both_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xe_p2 rst en vdd vdd sg13_lv_pmos w=1u l=0.13u

* estimated wire loads
cw_up up vss 5f
cw_dn dn vss 5f
cw_rst rst vss 3f
cw_both both_b vss 1f
.ends pfd
