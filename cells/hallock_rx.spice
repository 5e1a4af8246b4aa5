* hallock receiver core
* the coil and the input match are outside, on tank_p/tank_n and in_p/in_n
.include cells/prescaler.spice
.subckt hallock_rx in_p in_n tank_p tank_n ref en rst_n bit_tick settle0 settle1 band0 band1
+ ibias locked data data_valid vdd vss

* bias
xbias ibias pd_a vb_lna vb_vco vb_tank vb_div vb_cp vdd vss bias

* receive path
xlna in_p in_n inj_p inj_n mute_a en_a vb_lna vdd vss lna
xcore tank_p tank_n inj_p inj_n en_a vb_vco vdd vss vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank vss vco_tank

* prescaler, divide by 16, with i and q brought to rail-to-rail
xpre tank_p tank_n clk_i_a clk_q_a en_a vb_div vdd vss prescaler

* phase detector, pump and hold
xpfd ref_a fb_a up_b dn_b pfd_en_a vdd vss pfd
xcp up_b dn_b cp_out cp_en_a vb_cp vdd vss cp
xhold cp_out vctrl close_a close_b_a vdd vss hold

* analog signals into the logic, each read at a kit inverter
* en, rst_n, bit_tick and settle come from the sensor's logic and reach the controller directly
* the controller's wrapper takes clk_i and clk_q back to their own sense
xin_ref ref_a ref vdd vss sg13g2_inv_1
xin_clk_i clk_i_b clk_i_a vdd vss sg13g2_inv_1
xin_clk_q clk_q_b clk_q_a vdd vss sg13g2_inv_1
xin_up up_l up_b vdd vss sg13g2_inv_1
xin_dn dn_l dn_b vdd vss sg13g2_inv_1

* controller, co-simulated
* the bridges switch at mid-supply with in_low equal to in_high, so that no edge passes through x
* d_cosim's own output delay defaults to 1 ns, which would put the detector's pulses next to a
* sampling edge of the phase sampler, so it is set near a flip-flop's clock to output
* one instance drives both clock domains' outputs, because libvvp runs one simulation a process
* and a second Icarus instance stops ngspice; the co-simulation test checks every output edge
abridge_in [clk_i_b clk_q_b ref_a up_l dn_l en rst_n bit_tick settle1 settle0]
+ [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_tick d_settle1 d_settle0] to_logic
actl [d_clk_i_b d_clk_q_b d_ref d_up d_dn d_en d_rst_n d_tick d_settle1 d_settle0]
+ [d_div_b d_close_b d_close d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data d_data_valid]
+ controller
abridge_out [d_div_b d_close_b d_close d_cp_en_b d_mute_b d_pd_b d_pd d_pfd_en_b d_locked d_data d_data_valid]
+ [l_div_b l_close_b l_close l_cp_en_b l_mute_b l_pd_b l_pd l_pfd_en_b locked data data_valid] to_analog
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/controller_cosim"] delay=10p

* logic outputs into the analog blocks, each through a kit inverter
* locked, data and data_valid go to the sensor's logic and leave through the bridge alone
xout_div fb_a l_div_b vdd vss sg13g2_inv_1
xout_close close_a l_close_b vdd vss sg13g2_inv_1
xout_close_b close_b_a l_close vdd vss sg13g2_inv_1
xout_cp cp_en_a l_cp_en_b vdd vss sg13g2_inv_1
xout_mute mute_a l_mute_b vdd vss sg13g2_inv_4
xout_pd pd_a l_pd_b vdd vss sg13g2_inv_1
xout_en en_a l_pd vdd vss sg13g2_inv_4
xout_pfd_en pfd_en_a l_pfd_en_b vdd vss sg13g2_inv_1

* estimated wire loads of the top-level routes
cw_inj_p inj_p vss 10f
cw_inj_n inj_n vss 10f
cw_vctrl vctrl vss 10f
cw_cp cp_out vss 5f
cw_en en_a vss 20f
cw_fb fb_a vss 5f
cw_pfd_en pfd_en_a vss 5f
cw_ref ref_a vss 5f
.ends hallock_rx
