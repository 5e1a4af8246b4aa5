* current-steering charge pump, 50 uA each way, commands low while asserted
* idle current flows to a dump node held near mid-supply by a diode pair;
* with en low both mirrors stop and out is parked on the dump
.subckt cp up_b dn_b out en vbias vdd vss

* enable and switch drives
* up's inverter trips high and dn's low, so the source leaves the dump early in a pulse and the
* sink leaves out early at its end, which together take about 1 fC off the charge at zero offset
xmi_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xiu_n up up_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xiu_p up up_b vdd vdd sg13_lv_pmos w=2u l=0.13u
xid_n dn dn_b vss vss sg13_lv_nmos w=1.5u l=0.13u
xid_p dn dn_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* mirrors, 3u/1u nmos and 2.5u/0.5u pmos fingers near 2 uA/um for a low vdsat;
* finger counts set 50 uA at mid-range, where the outputs see more vds than the diodes
xnb vbias vbias vss vss sg13_lv_nmos w=15u l=1u ng=5
xnr pref vbias vss vss sg13_lv_nmos w=15u l=1u ng=5
xpr pref pref vdd vdd sg13_lv_pmos w=15u l=0.5u ng=6
xnsink sink vbias vss vss sg13_lv_nmos w=30u l=1u ng=10
xpsrc source pref vdd vdd sg13_lv_pmos w=25u l=0.5u ng=10

* en low grounds vbias, which stops the sink and, through the reference branch, the source
* 1u holds vbias near 20 mV against the bias block's 25 uA, and the mirrors take about 5 ns
* to come back when en rises
xstop vbias en_b vss vss sg13_lv_nmos w=1u l=0.13u

* steering switches
* both switches of a pair are off for a moment at each edge, because their gates swing about a
* node near mid-supply, so the source's gap comes at a pulse's end and its charge goes to the dump
* while the sink's comes at the start, where out makes up its charge
xsu_out out up_b source vdd sg13_lv_pmos w=4u l=0.13u
xsu_dump dump up source vdd sg13_lv_pmos w=4u l=0.13u
xsd_out out dn sink vss sg13_lv_nmos w=2u l=0.13u
xsd_dump dump dn_b sink vss sg13_lv_nmos w=2u l=0.13u

* dump node: diode pair near mid-supply, long channels for a small standing current
xdp dump dump vdd vdd sg13_lv_pmos w=3u l=2u
xdn dump dump vss vss sg13_lv_nmos w=1u l=2u
xcdump dump vss cap_cmim w=20u l=20u

* park out on the dump while the loop is open
* nmos alone, because a pmos gets too little gate drive at the dump's 0.40 to 0.56 V
xpk_n out en_b dump vss sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cw_out out vss 5f
cw_src source vss 2f
cw_snk sink vss 2f
cw_dump dump vss 3f
.ends cp
