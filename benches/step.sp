loop-opening step: vco with its loads, charge pump and hold opened in the controller's order
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice

.param band0=0 band1=0 vctrl_preset=0.55 ikick=0
.param t_open=25n t_pump_off=6.15385n
.param tstep=6p tstop=90n tsave=0
* trtol lets every step reach tstep, so that the windows before and after the opening,
* and the search runs, share one step and its frequency error
.options method=gear trtol=30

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

* controller edges through kit inverters, as in the top: loop_closed falls at t_open, cp_en half
* a reference period later
vloop loop_src 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 50p} 0)
vloop_b loop_b_src 0 pwl(0 0 {t_open} 0 {t_open + 50p} {vdd})
vcpen_b cp_en_b_src 0 pwl(0 0 {t_open + t_pump_off} 0 {t_open + t_pump_off + 50p} {vdd})
rloop loop_src loop_closed 50
rloop_b loop_b_src loop_closed_b 50
rcpen_b cp_en_b_src cp_en_b 50
xclose close loop_closed_b vdd 0 sg13g2_inv_1
xclose_b close_b loop_closed vdd 0 sg13g2_inv_1
xcpen cp_en cp_en_b vdd 0 sg13g2_inv_1

* pump commands, active low, held high by a kit inverter with its input at ground
xhigh high 0 vdd 0 sg13g2_inv_1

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
xcp high high cp_out cp_en vb_cp vdd 0 cp
xhold cp_out vctrl close close_b vdd 0 hold

* prescaler tap and first stage, the top's own subcircuit
xpre tank_p tank_n pre_c2_p pre_c2_n vb_div vdd 0 prescaler_tap

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_vctrl vctrl 0 10f
cw_cp cp_out 0 5f

* start-up kick: the current held across the tank in the operating point stays in the coil
* when the source lets go, so the tank starts near its amplitude
ikick tank_p tank_n pwl(0 {ikick} 20p 0)

* loop filter preset, both capacitors at one voltage
* a run that continues an earlier one gets .ic lines for every node after this one, which win
.ic v(vctrl)={vctrl_preset} v(xhold.c1_top)={vctrl_preset}

.save v(tank_p) v(tank_n) v(vctrl) v(close) v(cp_en)
.tran {tstep} {tstop} {tsave} {tstep}
.control
run
set wr_singlescale
set wr_vecnames
wrdata tank.dat v(tank_p) v(tank_n) v(vctrl) v(close) v(cp_en)
rusage time tranpoints traniter
.endc
.end
