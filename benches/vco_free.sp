vco free-running with its loads: bias, core, tank, coil, muted lna and the first prescaler stage
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice

.param band0=0 band1=0 vctrl=0.55
.param tstep=3p tstop=12n tsave=0 dvdd=0 rctrl=1e3
* trtol 30 lets every step reach the ceiling, so runs compared at one step integrate alike
.options method=gear trtol=30

* supply, offset by dvdd for pushing, and bias current
vdd vdd 0 {vdd + dvdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm
* kit buffers would only hold these levels here, and they took a quarter of the run time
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

* control voltage through rctrl onto the loop filter's parts, preset at vctrl
* with rctrl at 1 kohm the source holds vctrl; opened, vctrl takes the charge that the
* varactors draw as the oscillation builds up, as the hold capacitor does in the loop
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl {rctrl}
xrf vctrl c1_top 0 rppd w=1u l=96.5u
xc1 c1_top 0 cap_cmim w=126.4u l=126.4u
xc2 vctrl 0 cap_cmim w=20u l=20u
.ic v(vctrl)={vctrl} v(c1_top)={vctrl}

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
rusage tranpoints
.endc
.end
