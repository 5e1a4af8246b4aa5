* tri-state phase-frequency detector: two resettable flip-flops with d tied high
* each flip-flop: master node set while the clock is low, slave node set on the rising
* edge, both cleared by rst_b; weak keepers hold the nodes between events
.subckt pfd ref fb up dn en vdd vss

* ref flip-flop
xr_cn ref_b ref vss vss sg13_lv_nmos w=0.5u l=0.13u
xr_cp ref_b ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_m1 ref_mb ref_b ref_m2 vss sg13_lv_nmos w=1u l=0.13u
xr_m2 ref_m2 rst_b vss vss sg13_lv_nmos w=1u l=0.13u
xr_mp ref_mb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_an ref_a ref_mb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr_ap ref_a ref_mb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_kn ref_mb ref_a vss vss sg13_lv_nmos w=0.3u l=0.5u
xr_kp ref_mb ref_a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xr_s1 ref_sb ref ref_s2 vss sg13_lv_nmos w=3u l=0.13u
xr_s2 ref_s2 ref_a ref_s3 vss sg13_lv_nmos w=3u l=0.13u
xr_s3 ref_s3 rst_b vss vss sg13_lv_nmos w=3u l=0.13u
xr_sp ref_sb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_qn ref_q ref_sb vss vss sg13_lv_nmos w=0.5u l=0.13u
xr_qp ref_q ref_sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xr_kqn ref_sb ref_q vss vss sg13_lv_nmos w=0.3u l=0.5u
xr_kqp ref_sb ref_q vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* fb flip-flop, same as ref
xf_cn fb_b fb vss vss sg13_lv_nmos w=0.5u l=0.13u
xf_cp fb_b fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_m1 fb_mb fb_b fb_m2 vss sg13_lv_nmos w=1u l=0.13u
xf_m2 fb_m2 rst_b vss vss sg13_lv_nmos w=1u l=0.13u
xf_mp fb_mb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_an fb_a fb_mb vss vss sg13_lv_nmos w=0.5u l=0.13u
xf_ap fb_a fb_mb vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_kn fb_mb fb_a vss vss sg13_lv_nmos w=0.3u l=0.5u
xf_kp fb_mb fb_a vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xf_s1 fb_sb fb fb_s2 vss sg13_lv_nmos w=3u l=0.13u
xf_s2 fb_s2 fb_a fb_s3 vss sg13_lv_nmos w=3u l=0.13u
xf_s3 fb_s3 rst_b vss vss sg13_lv_nmos w=3u l=0.13u
xf_sp fb_sb rst_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_qn fb_q fb_sb vss vss sg13_lv_nmos w=0.5u l=0.13u
xf_qp fb_q fb_sb vdd vdd sg13_lv_pmos w=1u l=0.13u
xf_kqn fb_sb fb_q vss vss sg13_lv_nmos w=0.3u l=0.5u
xf_kqp fb_sb fb_q vdd vdd sg13_lv_pmos w=0.3u l=0.5u

* reset: both slave nodes set (or en low), then the rc delay to a mid-supply threshold;
* the fast copy gates the outputs off and a slow copy clears the flip-flops
xa_n1 both ref_sb both_m vss sg13_lv_nmos w=1u l=0.13u
xa_n2 both fb_sb both_m vss sg13_lv_nmos w=1u l=0.13u
xa_n3 both_m en vss vss sg13_lv_nmos w=1u l=0.13u
xa_p1 both_pm ref_sb vdd vdd sg13_lv_pmos w=3u l=0.13u
xa_p2 both fb_sb both_pm vdd sg13_lv_pmos w=3u l=0.13u
xa_p3 both en vdd vdd sg13_lv_pmos w=1u l=0.13u
* rc near 130 ps at tt, moving 0.81 to 1.21 over the passive corners where gates move 0.69 to 1.55
xd_r both both_rc vss rppd w=0.5u l=24.5u
xd_c both_rc vss cap_cmim w=2.6u l=2.6u
* light first load so the inverter switches at mid-supply on the slow ramp
xo_n1 sharp_b both_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
xo_p1 sharp_b both_rc vdd vdd sg13_lv_pmos w=1u l=0.13u
xo_n2 sharp sharp_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xo_p2 sharp sharp_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xo_n3 gate_b sharp vss vss sg13_lv_nmos w=1u l=0.13u
xo_p3 gate_b sharp vdd vdd sg13_lv_pmos w=2u l=0.13u
xc_n rst_b both_rc vss vss sg13_lv_nmos w=0.5u l=0.13u
xc_p rst_b both_rc vdd vdd sg13_lv_pmos w=1u l=0.13u

* set-side delay: six inverters against the complex gate and the three inverters of the
* reset side, so gate delay largely cancels out of the pulse and the rc sets its width
xl_n1 ref_q1 ref_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p1 ref_q1 ref_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_n2 ref_q2 ref_q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p2 ref_q2 ref_q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_n3 ref_q3 ref_q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p3 ref_q3 ref_q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_n4 ref_q4 ref_q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p4 ref_q4 ref_q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_n5 ref_q5 ref_q4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p5 ref_q5 ref_q4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xl_n6 ref_late ref_q5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xl_p6 ref_late ref_q5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n1 fb_q1 fb_q vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p1 fb_q1 fb_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n2 fb_q2 fb_q1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p2 fb_q2 fb_q1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n3 fb_q3 fb_q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p3 fb_q3 fb_q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n4 fb_q4 fb_q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p4 fb_q4 fb_q3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n5 fb_q5 fb_q4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p5 fb_q5 fb_q4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm_n6 fb_late fb_q5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xm_p6 fb_late fb_q5 vdd vdd sg13_lv_pmos w=1u l=0.13u

* output gates and drivers for the pump switches
xu_n1 up_b ref_late up_m vss sg13_lv_nmos w=1u l=0.13u
xu_n2 up_m gate_b vss vss sg13_lv_nmos w=1u l=0.13u
xu_p1 up_b ref_late vdd vdd sg13_lv_pmos w=1u l=0.13u
xu_p2 up_b gate_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xu_n3 up up_b vss vss sg13_lv_nmos w=1u l=0.13u
xu_p3 up up_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xv_n1 dn_b fb_late dn_m vss sg13_lv_nmos w=1u l=0.13u
xv_n2 dn_m gate_b vss vss sg13_lv_nmos w=1u l=0.13u
xv_p1 dn_b fb_late vdd vdd sg13_lv_pmos w=1u l=0.13u
xv_p2 dn_b gate_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xv_n3 dn dn_b vss vss sg13_lv_nmos w=1u l=0.13u
xv_p3 dn dn_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
cw_up up vss 5f
cw_dn dn vss 5f
cw_rstb rst_b vss 3f
cw_gate gate_b vss 1f
cw_both both vss 1f
cw_rq ref_q vss 1f
cw_fq fb_q vss 1f
.ends pfd
