* hold switch and loop filter
* the gate's channel charge is cancelled by half-size dummies on both sides, so opening steps vctrl by under 1 mV
.subckt hold cp_out vctrl close close_b vdd vss

* transmission gate, long channel for low leakage when open
xmgn cp_out close vctrl vss sg13_lv_nmos w=2u l=0.5u
xmgp cp_out close_b vctrl vdd sg13_lv_pmos w=4u l=0.5u

* dummies, source and drain tied, driven by the opposite phase
xmdn_a cp_out close_b cp_out vss sg13_lv_nmos w=1u l=0.5u
xmdp_a cp_out close cp_out vdd sg13_lv_pmos w=2u l=0.5u
xmdn_b vctrl close_b vctrl vss sg13_lv_nmos w=1u l=0.5u
xmdp_b vctrl close vctrl vdd sg13_lv_pmos w=2u l=0.5u

* loop filter: 25 kohm less the gate's 2.5 kohm, c1 12 pF, c2 0.6 pF
xr vctrl c1_top vss rppd w=0.5u l=44.5u
xc1 c1_top vss cap_cmim w=89.4u l=89.4u
xc2 vctrl vss cap_cmim w=20u l=20u

* estimated wire loads
cw_vctrl vctrl vss 10f
cw_cp cp_out vss 3f
.ends hold
