.subckt vco_core tank_p tank_n inj_p inj_n en vbias vdd vss

* enable
xmen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u

* tail, 2.0 mA at 1.25 uA/um
* the tail gate is not a diode reference: the injection-level replica (xmli, 1/80 of the tail,
* drain held near the tail's drain by xmci) returns 20 uA through a 1:5 mirror against the
* 100 uA that the bias block sinks, so the tail's channel-length modulation cancels
* minimum length, because at 1.08 V the tail sits near 0.17 V, where the output conductance
* of a 0.26 um device climbs so steeply that a few mV between its drain and the replica's
* undo the cancellation
xmtail common vbias vdd vdd sg13_lv_pmos w=1600u l=0.13u ng=320
xmret_n return_c level_i vss vss sg13_lv_nmos w=2.5u l=0.13u
xmret_c return_d common_i return_c vss sg13_lv_nmos w=2.5u l=0.5u
xmret_d return_d return_d vdd vdd sg13_lv_pmos w=10u l=0.26u ng=2
xmret_o vbias return_d vdd vdd sg13_lv_pmos w=50u l=0.26u ng=10
xcdec vdd vbias cap_cmim w=18u l=18u
xmoff vbias en vdd vdd sg13_lv_pmos w=4u l=0.13u

* common-source filter, 3.0 pF
* 5 ohm at 10.4 GHz against the pair's 46 ohm, so the ripple at twice the oscillation frequency
* no longer takes the tail into triode at 1.08 V
xcfilt common vss cap_cmim w=45u l=45u

* pmos pair, 1.0 mA a side at 8.3 uA/um, gm 10.8 mS
* coupling 700 fF, 4.2 times the gate; well on the common source
xmp1 tank_p gate_p1 common common sg13_lv_pmos w=120u l=0.13u ng=24
xmp2 tank_n gate_p2 common common sg13_lv_pmos w=120u l=0.13u ng=24
xcp1 tank_n gate_p1 cap_cmim w=21.6u l=21.6u
xcp2 tank_p gate_p2 cap_cmim w=21.6u l=21.6u
xrp1 gate_p1 level_p vss rppd w=0.5u l=10u
xrp2 gate_p2 level_p vss rppd w=0.5u l=10u

* pmos gate level, 32 uA into 5 kohm
* taken from the return mirror, not from vbias, so that a low tail gate during start-up
* cannot raise this level and starve the replica; the low resistance absorbs the kick
* that the tank's common mode gives the pmos gates when the oscillation starts
xmlp level_p return_d vdd vdd sg13_lv_pmos w=12.8u l=0.26u ng=2
xrlp level_p vss vss rppd w=0.5u l=10u
xclp level_p vss cap_cmim w=10u l=10u

* nmos pair, 0.75 mA a side at 15.6 uA/um, gm 8.7 mS
xmn1 tank_p tank_n vss vss sg13_lv_nmos w=48u l=0.13u ng=12
xmn2 tank_n tank_p vss vss sg13_lv_nmos w=48u l=0.13u ng=12

* injection pair, 0.25 mA a side at 10 uA/um, gm 3.3 mS
* coupling 200 fF from the lna; 15 fF to the opposite drain cancels each cgd
xmi1 tank_p gate_i1 vss vss sg13_lv_nmos w=25u l=0.13u ng=10
xmi2 tank_n gate_i2 vss vss sg13_lv_nmos w=25u l=0.13u ng=10
xci1 inj_p gate_i1 cap_cmim w=11.5u l=11.5u
xci2 inj_n gate_i2 cap_cmim w=11.5u l=11.5u
xcn1 tank_n gate_i1 cap_cmim w=3.2u l=3.2u
xcn2 tank_p gate_i2 cap_cmim w=3.2u l=3.2u
xri1 gate_i1 level_i vss rppd w=0.5u l=20u
xri2 gate_i2 level_i vss rppd w=0.5u l=20u

* injection gate level, 25 uA in a 1/10 replica of the injection device
xmli common_i vbias vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
xmci level_i level_p common_i common_i sg13_lv_pmos w=1.5u l=0.13u
xmlr level_i level_i vss vss sg13_lv_nmos w=2.5u l=0.13u
xcli level_i vss cap_cmim w=10u l=10u

* off state
xmoff_p tank_p en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoff_n tank_n en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoff_i level_i en_b vss vss sg13_lv_nmos w=1u l=0.13u
xmoff_r return_c en_b vss vss sg13_lv_nmos w=1u l=0.13u

* estimated wire and plate loads
cw_tank_p tank_p vss 50f
cw_tank_n tank_n vss 50f
cw_gate_p1 gate_p1 vss 8f
cw_gate_p2 gate_p2 vss 8f
cw_gate_i1 gate_i1 vss 3f
cw_gate_i2 gate_i2 vss 3f
cw_common common vss 20f

.ends vco_core
