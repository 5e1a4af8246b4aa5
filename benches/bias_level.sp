bias level: varactor gate level and its supply sensitivity, bias block with the core, tank and lna as loads
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm, lna muted
vpd pd_src 0 0
ven en_src 0 {vdd}
vmute mute_src 0 {vdd}
vb0 b0_src 0 {vdd}
vb1 b1_src 0 0
rpd pd_src pd 1k
ren en_src en 1k
rmute mute_src mute 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k
vctrl vctrl 0 0.55

* idle 100 ohm source into the match
rsrc_p src_p 0 50
rsrc_n src_n 0 50
xmatch src_p src_n in_p in_n match

* blocks
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
xcore tank_p tank_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil
xpre tank_p tank_n pre_c2_p pre_c2_n vb_div vdd 0 prescaler_tap
xcp_load vb_cp vb_cp 0 0 sg13_lv_nmos w=5u l=0.5u

* operating points 50 mV either side of the corner's supply
.control
let vsup = @vdd[dc]
let v_minus = vsup - 0.05
let v_plus = vsup + 0.05
set keep_plus = "$&v_plus"
alter vdd dc = $&v_minus
op
let level_minus = v(vb_tank)
set keep_minus = "$&level_minus"
alter vdd dc = $keep_plus
op
let level_plus = v(vb_tank)
let level_minus = $keep_minus
let level = (level_plus + level_minus) / 2
let slope = 1000 * (level_plus - level_minus) / 0.1
echo "tank_level_v = $&level"
echo "tank_level_mv_per_v = $&slope"
.endc
.end
