.subckt vco_tank tank_p tank_n vctrl band0 band1 vbias vss

* varactor gate level, a low-impedance line from the bias block
xclv vbias vss cap_cmim w=10u l=10u

* varactors, 60/0.5 um a side behind 1.2 pF
* 5 kohm gate resistors settle the start-up kick of the gates in about 7 ns
xcv1 tank_p gate_v1 cap_cmim w=28u l=28u
xcv2 tank_n gate_v2 cap_cmim w=28u l=28u
xmv1 vctrl gate_v1 vctrl vss sg13_lv_nmos w=60u l=0.5u ng=30
xmv2 vctrl gate_v2 vctrl vss sg13_lv_nmos w=60u l=0.5u ng=30
xrv1 gate_v1 vbias vss rppd w=0.5u l=10u
xrv2 gate_v2 vbias vss rppd w=0.5u l=10u

* band bank, 22 and 44 fF differential steps
xcb0p tank_p bank0_p cap_cmim w=6u l=6u
xcb0n tank_n bank0_n cap_cmim w=6u l=6u
xmb0 bank0_p band0 bank0_n vss sg13_lv_nmos w=18u l=0.13u ng=6
xrb0p bank0_p vss vss rppd w=0.5u l=40u
xrb0n bank0_n vss vss rppd w=0.5u l=40u
xcb1p tank_p bank1_p cap_cmim w=8.5u l=8.5u
xcb1n tank_n bank1_n cap_cmim w=8.5u l=8.5u
xmb1 bank1_p band1 bank1_n vss sg13_lv_nmos w=36u l=0.13u ng=12
xrb1p bank1_p vss vss rppd w=0.5u l=40u
xrb1n bank1_n vss vss rppd w=0.5u l=40u

* fixed capacitance, trimmed so that band 1 has the largest end-point margins at every corner
xcfix tank_p tank_n cap_cmim w=5.2u l=5.2u

* estimated wire and plate loads
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
cw_gate_v1 gate_v1 vss 10f
cw_gate_v2 gate_v2 vss 10f
cw_vctrl vctrl vss 20f

.ends vco_tank
