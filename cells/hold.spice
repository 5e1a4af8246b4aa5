* hold switch and loop filter
.subckt hold cp_out vctrl close close_b vdd vss

* transmission gate, l 0.5u against leakage when open
* 6u and 12u keep ron under 2.2 kohm over control 0.25 to 0.85 V at every corner,
* so a held pump current drops at most 0.11 V across the gate
xgn cp_out close vctrl vss sg13_lv_nmos w=6u l=0.5u ng=2
xgp cp_out close_b vctrl vdd sg13_lv_pmos w=12u l=0.5u ng=2

* half-size dummies on both sides, source and drain tied, driven by the opposite phase,
* each taking back half of the gate's channel charge when it opens
xdn_pump cp_out close_b cp_out vss sg13_lv_nmos w=3u l=0.5u
xdp_pump cp_out close cp_out vdd sg13_lv_pmos w=6u l=0.5u
xdn_ctrl vctrl close_b vctrl vss sg13_lv_nmos w=3u l=0.5u
xdp_ctrl vctrl close vctrl vdd sg13_lv_pmos w=6u l=0.5u

* loop filter: r 25 kohm in series with c1 24 pF, c2 0.6 pF
* c1 is twice the 12 pF that the loop needs, to halve the droop of vctrl once the loop is open
* the gate's ron sits in series with the pump's current source, so it adds nothing to
* the filter's impedance and r carries the whole 25 kohm
xr vctrl c1_top vss rppd w=1u l=96.5u
xc1 c1_top vss cap_cmim w=126.4u l=126.4u
xc2 vctrl vss cap_cmim w=20u l=20u

* estimated wire loads
cw_vctrl vctrl vss 10f
cw_cp cp_out vss 3f
cw_c1 c1_top vss 20f
.ends hold
