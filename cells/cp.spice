* current-steering charge pump: each current goes to out or to the dump, never off
* while en is low the output is parked at the dump level, so the hold gate opens onto no step
.subckt cp up dn out en vbias vdd vss

* bias, 25 uA from the bias block into a 2u/0.5u diode, both currents 2:1 from it
xmbias vbias vbias vss vss sg13_lv_nmos w=2u l=0.5u
xmsink sink vbias vss vss sg13_lv_nmos w=4u l=0.5u
xmpref pgate vbias vss vss sg13_lv_nmos w=4u l=0.5u
xmpdio pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u
xmsource source pgate vdd vdd sg13_lv_pmos w=8u l=0.5u
xcpg pgate vdd cap_cmim w=6u l=6u

* switch drives
xmupn up_b up vss vss sg13_lv_nmos w=0.5u l=0.13u
xmupp up_b up vdd vdd sg13_lv_pmos w=1u l=0.13u
xmdnn dn_b dn vss vss sg13_lv_nmos w=0.5u l=0.13u
xmdnp dn_b dn vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmenp en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u

* steering pairs, 2 um switches drop about 50 mV at 50 uA
xmsu out up_b source vdd sg13_lv_pmos w=2u l=0.13u
xmsud dump up source vdd sg13_lv_pmos w=2u l=0.13u
xmsd out dn sink vss sg13_lv_nmos w=1u l=0.13u
xmsdd dump dn_b sink vss sg13_lv_nmos w=1u l=0.13u

* dump held near mid-supply by a diode pair that can take the whole 50 uA either way
xmdn dump dump vss vss sg13_lv_nmos w=4u l=0.26u
xmdp dump dump vdd vdd sg13_lv_pmos w=10u l=0.26u

* output parked at the dump while disabled
xmpkn out en_b dump vss sg13_lv_nmos w=1u l=0.13u
xmpkp out en dump vdd sg13_lv_pmos w=2u l=0.13u

* estimated wire loads
cw_out out vss 5f
cw_dump dump vss 5f
cw_source source vss 2f
cw_sink sink vss 2f
.ends cp
