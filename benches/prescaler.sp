prescaler chain: tank tap, four cml_div2 stages, two cml2cmos, kit buffers as the controller's load
.param amp=0.3 fin=5.6e9 tcm=0.5

* supplies, prescaler on its own source for its current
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

* enable through a kit buffer, high from the start
ven en_src 0 {vdd}
xben pre_en en_src vdd vss sg13g2_buf_1

* prescaler front end, as in the top netlist
xcpre_p tank_p pre_clk_p cap_cmim w=8.1u l=8.1u
xcpre_n tank_n pre_clk_n cap_cmim w=8.1u l=8.1u
xrpre_p pre_clk_p pre_cm vss rppd w=0.5u l=20u
xrpre_n pre_clk_n pre_cm vss rppd w=0.5u l=20u
xrcm_p pre_q1_p pre_cm vss rppd w=0.5u l=40u
xrcm_n pre_q1_n pre_cm vss rppd w=0.5u l=40u
cw_pre_p pre_clk_p vss 5f
cw_pre_n pre_clk_n vss 5f
xpre1 pre_clk_p pre_clk_n pre_c2_p pre_c2_n pre_q1_p pre_q1_n pre_en vbias_pre vdd_pre vss cml_div2 k=11 data=2 latch=1
xpre2 pre_c2_p pre_c2_n pre_c3_p pre_c3_n pre_q2_p pre_q2_n pre_en vbias_pre vdd_pre vss cml_div2 k=8
xpre3 pre_c3_p pre_c3_n pre_c4_p pre_c4_n pre_q3_p pre_q3_n pre_en vbias_pre vdd_pre vss cml_div2 k=6
xpre4 pre_c4_p pre_c4_n clk_i_p clk_i_n clk_q_p clk_q_n pre_en vbias_pre vdd_pre vss cml_div2 k=4
xconv_i clk_i_p clk_i_n clk_i_cmos pre_en vdd_conv vss cml2cmos
xconv_q clk_q_p clk_q_n clk_q_cmos pre_en vdd_conv vss cml2cmos
vconv vdd_conv 0 {vdd}

* the controller reads each clock through a kit buffer
xbuf_i clk_i clk_i_cmos vdd vss sg13g2_buf_1
xbuf_q clk_q clk_q_cmos vdd vss sg13g2_buf_1

* a perfectly balanced divider can rest at its unstable midpoint in simulation,
* so a short current pulse unbalances each stage once
ikick1 0 pre_c2_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick2 0 pre_c3_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick3 0 pre_c4_p pwl(0 0 20p 20u 200p 20u 220p 0)
ikick4 0 clk_i_p pwl(0 0 20p 20u 200p 20u 220p 0)

.options method=gear reltol=1e-4
.save v(vdd) v(tank_p) v(tank_n) v(pre_clk_p) v(pre_clk_n) v(pre_c2_p) v(pre_c2_n) v(clk_i_p) v(clk_i_n) v(clk_i) v(clk_q) i(vpre) i(vconv)
.tran 1p 28n

.control
run
set wr_singlescale
set wr_vecnames
wrdata prescaler.dat v(tank_p) v(tank_n) v(pre_clk_p) v(pre_clk_n) v(clk_i) v(clk_q)

* settled window, after the dividers and the converters' self-bias
let tstart = 14n
let tstop = 28n
let half = v(vdd)[0] / 2
let tank = v(tank_p) - v(tank_n)
let gate = v(pre_clk_p) - v(pre_clk_n)
let last = v(clk_i_p) - v(clk_i_n)
meas tran tank_peak max tank from=$&tstart to=$&tstop
meas tran gate_peak max gate from=$&tstart to=$&tstop
meas tran last_peak max last from=$&tstart to=$&tstop
meas tran chain_i avg i(vpre) from=$&tstart to=$&tstop
meas tran conv_i avg i(vconv) from=$&tstart to=$&tstop

* division ratio, duty cycle and i-to-q lag over two divided periods
meas tran tank_rise1 when tank=0 rise=1 td=$&tstart
meas tran tank_rise33 when tank=0 rise=33 td=$&tstart
meas tran i_rise1 when v(clk_i)=$&half rise=1 td=$&tstart
meas tran i_rise3 when v(clk_i)=$&half rise=3 td=$&tstart
meas tran i_fall when v(clk_i)=$&half fall=1 td=$&i_rise1
meas tran q_rise1 when v(clk_q)=$&half rise=1 td=$&i_rise1
meas tran q_rise3 when v(clk_q)=$&half rise=3 td=$&i_rise1
meas tran q_fall when v(clk_q)=$&half fall=1 td=$&q_rise1

let period = (i_rise3 - i_rise1) / 2
let ratio = 32 * period / (tank_rise33 - tank_rise1)
let duty_i = 100 * (i_fall - i_rise1) / period
let duty_q = 100 * (q_fall - q_rise1) / ((q_rise3 - q_rise1) / 2)
let lag = 360 * (q_rise1 - i_rise1) / period
let tank_mv = 1000 * tank_peak
let gate_mv = 1000 * gate_peak
let chain_ma = -1000 * chain_i
let conv_ma = -500 * conv_i
echo "division_ratio = $&ratio"
echo "duty_i_pct = $&duty_i"
echo "duty_q_pct = $&duty_q"
echo "q_lag_deg = $&lag"
echo "tank_peak_mv = $&tank_mv"
echo "gate_peak_mv = $&gate_mv"
echo "last_stage_peak_v = $&last_peak"
echo "chain_ma = $&chain_ma"
echo "cml2cmos_ma_each = $&conv_ma"
.endc
.end
