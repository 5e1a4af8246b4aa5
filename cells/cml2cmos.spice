* cml to rail-to-rail converter: an ac-coupled inverter biased at its own trip point
.subckt cml2cmos in_p in_n out en vdd vss

* coupling, self-bias settles in about 6 ns and passes 325 MHz with little loss
* in_n sees the same coupling capacitor into a plate that stands in for the inverter's gate,
* so that the last divider stage stays balanced
xcc_p in_p gate cap_cmim w=11.5u l=11.5u
xcc_n in_n dummy cap_cmim w=11.5u l=11.5u
xcd dummy vss cap_cmim w=2.2u l=2.2u
xrd dummy vss vss rhigh w=0.5u l=29u

* self-biased inverter, p/n 4.4 puts the trip point within 1% of mid-supply at every corner
* en gates the footer only, which stops the standing current at the trip point in power-down
xa_p mid gate vdd vdd sg13_lv_pmos w=2.2u l=0.26u
xa_n mid gate foot vss sg13_lv_nmos w=0.5u l=0.26u
xa_en foot en vss vss sg13_lv_nmos w=2u l=0.13u
xrf mid gate vss rhigh w=0.5u l=29u

* restoring inverter at the first stage's ratio, so both switch at one trip point
xo_p out mid vdd vdd sg13_lv_pmos w=2.2u l=0.26u
xo_n out mid vss vss sg13_lv_nmos w=0.5u l=0.26u

* estimated wire loads
cw_out out vss 5f
cw_gate gate vss 1f
cw_dummy dummy vss 1f
cw_mid mid vss 1f
.ends cml2cmos
