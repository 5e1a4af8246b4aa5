.subckt bias ibias pd vbias_lna vbias_vco vbias_tank vbias_div vbias_cp vdd vss

* power-down
xmpd_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpd_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* input diode, 20 uA
xmin ibias ibias vss vss sg13_lv_nmos w=4u l=1u
xmin_off ibias pd vss vss sg13_lv_nmos w=2u l=0.13u

* core tail reference, 100 uA sunk through a cascode
xmvco sink_vco ibias vss vss sg13_lv_nmos w=21u l=1u ng=5
xmvco_c vbias_vco casc_n sink_vco vss sg13_lv_nmos w=20u l=0.5u ng=4
xmvco_off vbias_vco pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* cascode gate
xmcn casc_n pref vdd vdd sg13_lv_pmos w=2u l=0.5u
xmcd casc_n casc_n vss vss sg13_lv_nmos w=0.5u l=5u

* pmos reference, 25 uA
xmpr pref ibias vss vss sg13_lv_nmos w=4.3u l=1u
xmpd pref pref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmpd_off pref pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* sourced currents: 50 uA lna, 25 uA pump, 25 uA divider diode
* in power-down pref sits at vdd and stops them all; only the divider line, which has no
* enable of its own in the stages, is pulled down
xmlna vbias_lna pref vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
xmcp vbias_cp pref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmdiv vbias_div pref vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xmdivd vbias_div vbias_div vss vss sg13_lv_nmos w=2u l=0.5u
xmdiv_off vbias_div pd vss vss sg13_lv_nmos w=1u l=0.13u

* varactor gate level, flipped voltage follower, 0.80 V at tt
* referenced to the input diode so that it holds within 2 mV/V of supply; a low output
* impedance is needed because the varactor gates' start-up kick otherwise relaxes for 100 ns
xmtb vbias_tank pref vdd vdd sg13_lv_pmos w=14u l=0.5u ng=2
xmtf shunt ibias vbias_tank vbias_tank sg13_lv_pmos w=12u l=0.5u ng=3
xmts shunt ibias vss vss sg13_lv_nmos w=1u l=1u
xmtn vbias_tank shunt vss vss sg13_lv_nmos w=4u l=0.5u

* estimated wire loads of the bias lines
cw_vbias_vco vbias_vco vss 10f
cw_vbias_tank vbias_tank vss 10f
cw_vbias_lna vbias_lna vss 10f
cw_vbias_cp vbias_cp vss 10f
cw_vbias_div vbias_div vss 10f

.ends bias
