controller co-simulated with d_cosim, through kit inverters as in the top netlist

* logic boundary, as the top netlist will hold it
.subckt controller_logic clk_i_b clk_q_b ref up dn en rst_n bit_tick settle1 settle0
+ div_b loop_closed_b loop_closed cp_en_b mute_b pd_b pd pfd_en_b locked data data_valid vdd
abridge_in [clk_i_b clk_q_b ref up dn en rst_n bit_tick settle1 settle0]
+ [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_bit_tick d_settle1 d_settle0] to_logic
actl [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_bit_tick d_settle1 d_settle0]
+ [d_div_b d_loop_closed_b d_loop_closed d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data d_data_valid]
+ ctl
abridge_out [d_div_b d_loop_closed_b d_loop_closed d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data
+ d_data_valid]
+ [div_b loop_closed_b loop_closed cp_en_b mute_b pd_b pd pfd_en_b locked data data_valid] to_analog
* one threshold, at mid-supply, so that an edge never passes through x
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=50p t_fall=50p
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim"] delay=10p
.ends

* supply and bench sources, 50 ohm
vdd vdd 0 {vdd}
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 6.10385n 12.3077n)
vclk clk_source 0 pulse(0 {vdd} 0.3n 50p 50p 1.48846n 3.07692n)
vclkq clkq_source 0 pulse(0 {vdd} 1.06923n 50p 50p 1.48846n 3.07692n)
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
rref ref_source ref_pin 50
rclk clk_source clk_pin 50
rclkq clkq_source clkq_pin 50
ren en_source en_pin 50
rrst rst_source rst_pin 50

* input cells
* clk_q lags clk_i by a quarter period; up, dn, bit_tick and settle are tied low (code 0, 32 periods)
* the reference and the clocks are read at inverters, as in the top netlist
xbref ref ref_pin vdd 0 sg13g2_inv_1
xbclk clk_i_b clk_pin vdd 0 sg13g2_inv_1
xbclkq clk_q_b clkq_pin vdd 0 sg13g2_inv_1
xben en en_pin vdd 0 sg13g2_buf_1
xbrst rst_n rst_pin vdd 0 sg13g2_buf_1
xblow low 0 vdd 0 sg13g2_buf_1

xctl clk_i_b clk_q_b ref low low en rst_n low low low
+ a_div_b a_loop_closed_b a_loop_closed a_cp_en_b a_mute_b a_pd_b a_pd a_pfd_en_b a_locked a_data a_data_valid vdd
+ controller_logic

* output cells with their loads; the inverted outputs come back to their own sense
xbdiv div a_div_b vdd 0 sg13g2_inv_1
xbloop loop_closed a_loop_closed_b vdd 0 sg13g2_inv_1
xbloop_b loop_closed_b a_loop_closed vdd 0 sg13g2_inv_1
xbcp cp_en a_cp_en_b vdd 0 sg13g2_inv_1
xbmute mute a_mute_b vdd 0 sg13g2_inv_4
xbpd pd a_pd_b vdd 0 sg13g2_inv_1
xben_out en_core a_pd vdd 0 sg13g2_inv_4
xbpfd_en pfd_en a_pfd_en_b vdd 0 sg13g2_inv_1
xblocked locked a_locked vdd 0 sg13g2_buf_1
xbdata data a_data vdd 0 sg13g2_buf_1
xbvalid data_valid a_data_valid vdd 0 sg13g2_buf_1
cdiv div 0 5f
cloop loop_closed 0 5f
cloop_b loop_closed_b 0 5f
ccp cp_en 0 5f
cmute mute 0 5f
cpd pd 0 5f
cen_core en_core 0 20f
cpfd_en pfd_en 0 5f
clocked locked 0 5f
cdata data 0 5f
cvalid data_valid 0 5f

.save v(en) v(div) v(loop_closed) v(cp_en) v(mute) v(pd) v(pfd_en) v(locked) v(data) v(data_valid)
.control
tran 1n 800n
set wr_singlescale
set wr_vecnames
wrdata controller_cosim.data v(en) v(div) v(loop_closed) v(cp_en) v(mute) v(pd) v(pfd_en) v(locked) v(data) v(data_valid)
.endc
.end
