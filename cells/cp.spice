* current-steering charge pump, 50 uA each way
* idle current flows to a dump node held near mid-supply by a diode pair;
* with en low both currents go to the dump and out is parked on it
.subckt cp up dn out en vbias vdd vss

* gating and switch drives
xmi_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgu_n1 up_nand up gu_m vss sg13_lv_nmos w=1u l=0.13u
xgu_n2 gu_m en vss vss sg13_lv_nmos w=1u l=0.13u
xgu_p1 up_nand up vdd vdd sg13_lv_pmos w=1u l=0.13u
xgu_p2 up_nand en vdd vdd sg13_lv_pmos w=1u l=0.13u
xgd_n1 dn_nand dn gd_m vss sg13_lv_nmos w=1u l=0.13u
xgd_n2 gd_m en vss vss sg13_lv_nmos w=1u l=0.13u
xgd_p1 dn_nand dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xgd_p2 dn_nand en vdd vdd sg13_lv_pmos w=1u l=0.13u
xid_n dn_on dn_nand vss vss sg13_lv_nmos w=0.5u l=0.13u
xid_p dn_on dn_nand vdd vdd sg13_lv_pmos w=1u l=0.13u

* mirrors, 3u/1u nmos and 2.5u/0.5u pmos fingers near 2 uA/um for a low vdsat;
* finger counts set 50 uA at mid-range, where the outputs see more vds than the diodes
xnb vbias vbias vss vss sg13_lv_nmos w=15u l=1u ng=5
xnr pref vbias vss vss sg13_lv_nmos w=15u l=1u ng=5
xpr pref pref vdd vdd sg13_lv_pmos w=15u l=0.5u ng=6
xnsink sink vbias vss vss sg13_lv_nmos w=30u l=1u ng=10
xpsrc source pref vdd vdd sg13_lv_pmos w=25u l=0.5u ng=10

* steering switches
* the up dump switch takes up directly, so both sides break before make at a pulse's start
* and make before break at its end, which halves the charge at zero offset
* with en low an up pulse opens the source, and its charge goes to the dump when up falls
xsu_out out up_nand source vdd sg13_lv_pmos w=4u l=0.13u
xsu_dump dump up source vdd sg13_lv_pmos w=4u l=0.13u
xsd_out out dn_on sink vss sg13_lv_nmos w=2u l=0.13u
xsd_dump dump dn_nand sink vss sg13_lv_nmos w=2u l=0.13u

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
