lock range: 100 ohm source, match, lna, injection pair, vco with its loads and the first prescaler stage
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice

.param band0=0 band1=0 vctrl=0.55
.param vs=5.03m frf=5.2e9
.param tstep=5p tstop=150n tsave=0
* trtol lets every step reach tstep, so that the runs compared with each other share one step
.options method=gear trtol=30

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm, lna unmuted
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

* rf, vs open-circuit differential peak from 50 ohm a side, zero phase at t = 0
* -45 dBm into 100 ohm is 5.03 mV
vrf_p rf_p 0 sin(0 {vs / 2} {frf} 0 0 0)
vrf_n rf_n 0 sin(0 {vs / 2} {frf} 0 0 180)
rsrc_p rf_p src_p 50
rsrc_n rf_n src_n 50
xmatch src_p src_n in_p in_n match

* blocks
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
xcore tank_p tank_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil

* prescaler tap and first stage, the top's own subcircuit
xpre tank_p tank_n pre_c2_p pre_c2_n vb_div vdd 0 prescaler_tap

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_vctrl vctrl 0 10f

* start-up noise across the tank: a seeded pwl that the runner appends (hallock.noise)

.save v(tank_p) v(tank_n)
.tran {tstep} {tstop} {tsave} {tstep}
.control
run
set wr_singlescale
set wr_vecnames
wrdata tank.dat v(tank_p) v(tank_n)
rusage time tranpoints traniter
.endc
.end
