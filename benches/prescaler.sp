prescaler: the top's own tap, four cml_div2 stages and two cml2cmos, kit buffers as the controller's load
.include cells/prescaler.spice
.param amp=0.3 fin=5.6e9 tcm=0.5

* supplies, prescaler on its own source for its current, converters included
vdd vdd 0 {vdd}
vpre vdd_pre 0 {vdd}
vss vss 0 0

* bias diode as in the bias block
ibias vdd vbias_pre dc 25u
xmbias vbias_pre vbias_pre vss vss sg13_lv_nmos w=2u l=0.5u

* tank stand-in: sine on each side through half the loaded tank resistance
vtank_p tank_src_p 0 sin({tcm} {amp/2} {fin} 0 0 0)
vtank_n tank_src_n 0 sin({tcm} {amp/2} {fin} 0 0 180)
rtank_p tank_src_p tank_p 225
rtank_n tank_src_n tank_n 225

* enable through a kit inverter, high from the start, as in the top
vpd pd_src 0 0
xben pre_en pd_src vdd vss sg13g2_inv_4

* the top's own prescaler, converters on their own source for their current
xpre tank_p tank_n clk_i_cmos clk_q_cmos pre_en vbias_pre vdd_pre vss prescaler
cw_tank_p tank_p vss 5f
cw_tank_n tank_n vss 5f

* the controller reads each clock through a kit inverter
xbuf_i clk_i_b clk_i_cmos vdd vss sg13g2_inv_1
xbuf_q clk_q_b clk_q_cmos vdd vss sg13g2_inv_1

* a perfectly balanced divider can rest at its unstable midpoint in simulation,
* so a short current pulse unbalances each stage once
ikick1 0 xpre.c2_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick2 0 xpre.c3_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick3 0 xpre.c4_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick4 0 xpre.i_p pwl(0 0 20p 20u 200p 20u 220p 0)

.options method=gear reltol=1e-4
.save v(vdd) v(tank_p) v(tank_n) v(xpre.xtap.clk_p) v(xpre.xtap.clk_n) v(xpre.i_p) v(xpre.i_n) v(clk_i_cmos) v(clk_q_cmos) i(vpre)
.tran 1p 28n

.control
run
set wr_singlescale
set wr_vecnames
wrdata prescaler.dat v(tank_p) v(tank_n) v(xpre.xtap.clk_p) v(xpre.xtap.clk_n) v(clk_i_cmos) v(clk_q_cmos)

* settled window, after the dividers and the converters' self-bias
let tstart = 14n
let tstop = 28n
let half = v(vdd)[0] / 2
let tank = v(tank_p) - v(tank_n)
let gate = v(xpre.xtap.clk_p) - v(xpre.xtap.clk_n)
let last = v(xpre.i_p) - v(xpre.i_n)
meas tran tank_peak max tank from=$&tstart to=$&tstop
meas tran gate_peak max gate from=$&tstart to=$&tstop
meas tran last_peak max last from=$&tstart to=$&tstop
meas tran chain_i avg i(vpre) from=$&tstart to=$&tstop

* division ratio, duty cycle and i-to-q lag over two divided periods
meas tran tank_rise1 when tank=0 rise=1 td=$&tstart
meas tran tank_rise33 when tank=0 rise=33 td=$&tstart
meas tran i_rise1 when v(clk_i_cmos)=$&half rise=1 td=$&tstart
meas tran i_rise3 when v(clk_i_cmos)=$&half rise=3 td=$&tstart
meas tran i_fall when v(clk_i_cmos)=$&half fall=1 td=$&i_rise1
meas tran q_rise1 when v(clk_q_cmos)=$&half rise=1 td=$&i_rise1
meas tran q_rise3 when v(clk_q_cmos)=$&half rise=3 td=$&i_rise1
meas tran q_fall when v(clk_q_cmos)=$&half fall=1 td=$&q_rise1

let period = (i_rise3 - i_rise1) / 2
let ratio = 32 * period / (tank_rise33 - tank_rise1)
let duty_i = 100 * (i_fall - i_rise1) / period
let duty_q = 100 * (q_fall - q_rise1) / ((q_rise3 - q_rise1) / 2)
let lag = 360 * (q_rise1 - i_rise1) / period
let tank_mv = 1000 * tank_peak
let gate_mv = 1000 * gate_peak
let chain_ma = -1000 * chain_i
echo "division_ratio = $&ratio"
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "q_lag_deg = $&lag"
echo "tank_peak_mv = $&tank_mv"
echo "gate_peak_mv = $&gate_mv"
echo "last_stage_peak_v = $&last_peak"
echo "chain_ma = $&chain_ma"
.endc
.end
