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

* mute shunt, behind coupling capacitors so that its channel sits at ground with full gate drive
* across the gates themselves it had only vdd less the 0.6 V gate bias and barely muted at ss
* 2.4 pF, 13 ohm at 5.2 GHz, small against the switch
xcmp in_p mute_p cap_cmim w=40u l=40u
xcmn in_n mute_n cap_cmim w=40u l=40u
* 65 kohm rhigh holds the channel at ground and loads the gates less than their bias path
xrmp mute_p vss vss rhigh w=0.5u l=20u
xrmn mute_n vss vss rhigh w=0.5u l=20u
* 20 um for 28 to 45 ohm over the corners, 27 dB or more of mute with little capacitance on the gates
* 10 kohm in the gate slows the buffer's edge, which cuts the common-mode kick of the channel charge
xrmg mute mute_g vss rppd w=0.5u l=20u
xmmute mute_p mute_g mute_n vss sg13_lv_nmos w=20u l=0.13u ng=8

* estimated wire loads
cw_in_p in_p vss 6f
cw_in_n in_n vss 6f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_mute_p mute_p vss 3f
cw_mute_n mute_n vss 3f
.ends lna
