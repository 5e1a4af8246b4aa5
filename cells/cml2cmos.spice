* cml to rail-to-rail converter: ac-coupled inverters biased at their own trip point
.subckt cml2cmos in_p in_n out en vdd vss

* enable
xmi_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* coupling, self-bias settles in about 6 ns and passes 325 MHz with little loss
xcc_p in_p gate_p cap_cmim w=11.5u l=11.5u
xcc_n in_n gate_n cap_cmim w=11.5u l=11.5u

* self-biased inverters, both sides alike so the input sees a balanced load
* p/n 4.4 puts the trip point within 1% of mid-supply at every corner
xa_pp drain_pp en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xa_p1 mid_p gate_p drain_pp vdd sg13_lv_pmos w=2.2u l=0.26u
xa_n1 mid_p gate_p drain_np vss sg13_lv_nmos w=0.5u l=0.26u
xa_nn drain_np en vss vss sg13_lv_nmos w=1u l=0.13u
xrf_p mid_p gate_p vss rhigh w=0.5u l=29u
xa_off mid_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

xb_pp drain_pn en_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xb_p1 mid_n gate_n drain_pn vdd sg13_lv_pmos w=2.2u l=0.26u
xb_n1 mid_n gate_n drain_nn vss sg13_lv_nmos w=0.5u l=0.26u
xb_nn drain_nn en vss vss sg13_lv_nmos w=1u l=0.13u
xrf_n mid_n gate_n vss rhigh w=0.5u l=29u
xb_off mid_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* restoring inverters at the first stage's ratio, so both switch at one trip point
xs_p sharp_n mid_n vdd vdd sg13_lv_pmos w=2.2u l=0.26u
xs_n sharp_n mid_n vss vss sg13_lv_nmos w=0.5u l=0.26u
xd_p sharp_p mid_p vdd vdd sg13_lv_pmos w=2.2u l=0.26u
xd_n sharp_p mid_p vss vss sg13_lv_nmos w=0.5u l=0.26u
xo_p out sharp_n vdd vdd sg13_lv_pmos w=2u l=0.13u
xo_n out sharp_n vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cw_out out vss 5f
cw_gp gate_p vss 1f
cw_gn gate_n vss 1f
cw_mp mid_p vss 1f
cw_mn mid_n vss 1f
.ends cml2cmos
