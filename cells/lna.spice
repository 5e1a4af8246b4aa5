* pseudo-differential cascode lna driving the injection pair
.subckt lna in_p in_n out_p out_n mute en vbias vdd vss

* gate bias, 1:15 mirror from the 50 uA reference
xmref vbias vbias vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xcref vbias vss cap_cmim w=12u l=12u
* rhigh keeps the bias path far above the 255 ohm gate reactance
xrbp vbias in_p vss rhigh w=0.5u l=8u
xrbn vbias in_n vss rhigh w=0.5u l=8u

* gain pair, 0.75 mA a side at 10 uA/um for gm 10 mS
xm1p xp in_p vss vss sg13_lv_nmos w=75u l=0.13u ng=30
xm1n xn in_n vss vss sg13_lv_nmos w=75u l=0.13u ng=30

* cascodes at 19 uA/um, gates on en so that en low cuts the current
xm2p out_n en xp vss sg13_lv_nmos w=40u l=0.13u ng=16
xm2n out_p en xn vss sg13_lv_nmos w=40u l=0.13u ng=16

* cgd neutralisation, half of the 47 fF overlap
* the cascode node gains more than one, so full cancellation turned the input conductance negative (mu below 1)
xcnp in_p xn cap_cmim w=4u l=4u
xcnn in_n xp cap_cmim w=4u l=4u

* loads near 1/(w c) of the output node, 320 ohm
xrlp vdd out_p vss rppd w=2u l=2.3u
xrln vdd out_n vss rppd w=2u l=2.3u

* mute shunt across the gates, ron about 15 ohm against 255 ohm
xmmute in_p mute in_n vss sg13_lv_nmos w=40u l=0.13u ng=16

* estimated wire loads
cw_in_p in_p vss 6f
cw_in_n in_n vss 6f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
.ends lna
