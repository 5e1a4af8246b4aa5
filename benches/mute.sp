lna mute: gain from a 100 ohm source through the match and lna to the injection gates, unmuted and muted
.include models/coil.spice
.include models/match.spice

.param band0=0 band1=0 vctrl=0.55

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm, lna unmuted until altered
vpd pd_src 0 0
ven en_src 0 {vdd}
vmute mute_src 0 0
vb0 b0_src 0 {band0 * vdd}
vb1 b1_src 0 {band1 * vdd}
rpd pd_src pd 1k
ren en_src en 1k
rmute mute_src mute 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k

* control voltage through a resistance, with the loop filter's c2
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 0.6p

* 1 v open-circuit differential source, 50 ohm a side
vrf_p rf_p 0 dc 0 ac 0.5
vrf_n rf_n 0 dc 0 ac 0.5 180
rsrc_p rf_p src_p 50
rsrc_n rf_n src_n 50
xmatch src_p src_n in_p in_n match

* blocks
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
xcore tank_p tank_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_vctrl vctrl 0 10f

.control
set noaskquit
let vsup = @vdd[dc]
let f_rf = 5.2e9

* unmuted, gain at the injection gates from the open-circuit source
* each gain starts at -1, which a failed meas leaves in place
ac lin 3 5.1e9 5.3e9
let out = mag(v(xcore.gate_i1) - v(xcore.gate_i2))
let gain_on = -1
meas ac gain_on find out at=$&f_rf

* muted through the same bench source
alter vmute dc = $&vsup
ac lin 3 5.1e9 5.3e9
let out = mag(v(xcore.gate_i1) - v(xcore.gate_i2))
let gain_muted = -1
meas ac gain_muted find out at=$&f_rf

if ac1.gain_on > 0 and gain_muted > 0
  let mute_db = 20 * log10(ac1.gain_on / gain_muted)
  echo "mute_db = $&mute_db"
else
  echo a gain measure failed
  quit 1
end
.endc
.end
