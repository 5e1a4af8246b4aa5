hold droop: vco oscillating on the open hold, pump parked, vctrl held through rfix
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice

.param band0=0 band1=0 vctrl=0.45 rfix=1k
.param tstep=3p tstop=80n tsave=0
* trapezoidal, so that a free-running frequency maps back through the step's known warping
* the droop comes from static currents, which the integration method does not move
.options method=trap trtol=30 reltol=1e-3

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm, lna biased and muted
vpd pd_src 0 0
ven en_src 0 {vdd}
vmute mute_src 0 {vdd}
vb0 b0_src 0 {band0 * vdd}
vb1 b1_src 0 {band1 * vdd}
rpd pd_src pd 1k
ren en_src en 1k
rmute mute_src mute 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k

* controller levels with the loop open: hold gate off, pump disabled and parked, commands idle
vclose close_src 0 0
vclose_b close_b_src 0 {vdd}
vcpen cp_en_src 0 0
vidle idle_src 0 {vdd}
rclose close_src close 1k
rclose_b close_b_src close_b 1k
rcpen cp_en_src cp_en 1k
rup idle_src up_b 1k
rdn idle_src dn_b 1k

* vctrl held at its locking value through rfix
* 1 kohm leaves vctrl its own ripple at twice the carrier, which c2 and the varactors set,
* while a nanoampere of leakage moves it by a microvolt; ac 1 reads the node's capacitance
vfix vctrl_src 0 dc {vctrl} ac 1
rfix vctrl_src vctrl {rfix}

* ammeters at the hold's two ports and the tank's control port
vamp_hold vctrl vctrl_hold 0
vamp_tank vctrl vctrl_tank 0
vamp_pump cp_out cp_out_hold 0

* idle 100 ohm source into the match
rsrc_p src_p 0 50
rsrc_n src_n 0 50
xmatch src_p src_n in_p in_n match

* blocks
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
xcore tank_p tank_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl_tank band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil
xcp up_b dn_b cp_out cp_en vb_cp vdd 0 cp
xhold cp_out_hold vctrl_hold close close_b vdd 0 hold

* prescaler tap and first stage, the top's own subcircuit
xpre tank_p tank_n pre_c2_p pre_c2_n vb_div vdd 0 prescaler_tap

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_vctrl vctrl 0 10f
cw_cp cp_out 0 5f

* start-up noise across the tank: a seeded pwl that the runner appends (hallock.noise)

.save v(tank_p) v(tank_n) v(vctrl) v(cp_out) i(vfix) i(vamp_hold) i(vamp_tank) i(vamp_pump)
+ @n.xtank.xmv1.nsg13_lv_nmos[ide] @n.xtank.xmv1.nsg13_lv_nmos[ise]
+ @n.xtank.xmv2.nsg13_lv_nmos[ide] @n.xtank.xmv2.nsg13_lv_nmos[ise]
.tran {tstep} {tstop} {tsave} {tstep}
.control

* currents into vctrl at the operating point, oscillation not yet started
* the varactors' static currents are read at their terminals as well, which checks the sign
* of the device's own current report against the tank's ammeter
op
let hold_op_a = 0 - i(vamp_hold)
let tank_op_a = 0 - i(vamp_tank)
let tank_static_op_a = 0 - (@n.xtank.xmv1.nsg13_lv_nmos[ide] + @n.xtank.xmv1.nsg13_lv_nmos[ise] + @n.xtank.xmv2.nsg13_lv_nmos[ide] + @n.xtank.xmv2.nsg13_lv_nmos[ise])
let pump_op_a = 0 - i(vamp_pump)
let vctrl_op_v = v(vctrl)
let cp_out_op_v = v(cp_out)
print hold_op_a tank_op_a tank_static_op_a pump_op_a vctrl_op_v cp_out_op_v

* capacitance of the node at 1 kHz, where c1 sits fully behind r
ac lin 1 1k 1k
let c_node_f = 0 - imag(i(vfix)) / (2 * pi * 1k)
let c_tank_f = imag(i(vamp_tank)) / (2 * pi * 1k)
print c_node_f c_tank_f

run
set wr_singlescale
set wr_vecnames
wrdata droop.dat v(tank_p) v(tank_n) v(vctrl) @n.xtank.xmv1.nsg13_lv_nmos[ide] @n.xtank.xmv1.nsg13_lv_nmos[ise] @n.xtank.xmv2.nsg13_lv_nmos[ide] @n.xtank.xmv2.nsg13_lv_nmos[ise]
rusage time tranpoints traniter
.endc
.end
