controller co-simulated with the phase detector, pump and hold, locking on a reference edge that meets a clk_i edge

.include cells/pfd.spice
.include cells/cp.spice
.include cells/hold.spice

.param tref=12.307692n tclk={tref / 4}
* clk_i's rising edges at the source against the reference's falling edges, which the controller
* reads as its rising edges; 30 ps brings clk_i to the bridge about 5 ps after the reference, so
* that the controller samples the reference high there, div rises on clk_i, and locked and div
* change in one step of the co-simulation
.param clk_skew=30p

* supply
vdd vdd 0 {vdd}

* pins, straight into the bridge as in the top
ven en_source 0 pwl(0 0 10n 0 10.1n {vdd})
vrst rst_source 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_source en 50
rrst rst_source rst_n 50

* reference and prescaler clocks from 50 ohm sources, read at kit inverters as in the top
* clk_q lags clk_i by a quarter of its period
vref ref_source 0 pulse(0 {vdd} 1n 50p 50p {tref / 2 - 50p} {tref})
vclk clk_source 0 pulse(0 {vdd} {1n + clk_skew} 50p 50p {tclk / 2 - 50p} {tclk})
vclkq clkq_source 0 pulse(0 {vdd} {1n + clk_skew + tclk / 4} 50p 50p {tclk / 2 - 50p} {tclk})
rref ref_source ref_pin 50
rclk clk_source clk_i_a 50
rclkq clkq_source clk_q_a 50
xin_ref ref_a ref_pin vdd 0 sg13g2_inv_1
xin_clk_i clk_i_b clk_i_a vdd 0 sg13g2_inv_1
xin_clk_q clk_q_b clk_q_a vdd 0 sg13g2_inv_1

* phase detector, pump and hold
* the pump's bias is the bias block's 25 uA, here from the bench; vctrl starts at mid-range
xpfd ref_a fb_a up_b dn_b pfd_en_a vdd 0 pfd
xcp up_b dn_b cp_out cp_en_a vb_cp vdd 0 cp
xhold cp_out vctrl close_a close_b_a vdd 0 hold
ibias_cp vdd vb_cp dc 25u
xin_up up_l up_b vdd 0 sg13g2_inv_1
xin_dn dn_l dn_b vdd 0 sg13g2_inv_1
.ic v(vctrl)=0.55 v(xhold.c1_top)=0.55

* controller, as in the top
* bit_tick and settle (code 0, 32 periods) are tied low
abridge_in [clk_i_b clk_q_b ref_a up_l dn_l en rst_n 0 0 0]
+ [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_tick d_settle1 d_settle0] to_logic
actl [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_tick d_settle1 d_settle0]
+ [d_div_b d_close_b d_close d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data d_data_valid]
+ controller
abridge_out [d_div_b d_close_b d_close d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data d_data_valid]
+ [l_div_b l_close_b l_close l_cp_en_b l_mute_b l_pd_b l_pd l_pfd_en_b locked data data_valid] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim"] delay=10p

* logic outputs through kit inverters, as in the top
* mute, pd and en go to blocks left out here, so their routes carry the top's estimated loads
xout_div fb_a l_div_b vdd 0 sg13g2_inv_1
xout_close close_a l_close_b vdd 0 sg13g2_inv_1
xout_close_b close_b_a l_close vdd 0 sg13g2_inv_1
xout_cp cp_en_a l_cp_en_b vdd 0 sg13g2_inv_1
xout_mute mute_a l_mute_b vdd 0 sg13g2_inv_4
xout_pd pd_a l_pd_b vdd 0 sg13g2_inv_1
xout_en en_a l_pd vdd 0 sg13g2_inv_4
xout_pfd_en pfd_en_a l_pfd_en_b vdd 0 sg13g2_inv_1
cw_vctrl vctrl 0 10f
cw_cp cp_out 0 5f
cw_fb fb_a 0 5f
cw_pfd_en pfd_en_a 0 5f
cw_ref ref_a 0 5f
cw_mute mute_a 0 20f
cw_pd pd_a 0 5f
cw_en en_a 0 20f
cw_locked locked 0 5f
cw_data data 0 5f
cw_valid data_valid 0 5f

.control
tran 10p 880n
set wr_singlescale
set wr_vecnames
wrdata controller_cosim_lock.data v(en) v(ref_a) v(clk_i_b) v(fb_a) v(up_b) v(dn_b) v(vctrl) v(close_a) v(close_b_a) v(cp_en_a) v(mute_a) v(pd_a) v(en_a) v(pfd_en_a) v(locked) v(data) v(data_valid)
rusage time tranpoints
.endc
.end
