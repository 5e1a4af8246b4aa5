* cml master-slave divide-by-2 with rppd loads
* k sets the latch tail to k fingers of the 2u/0.5u bias diode (25k uA a latch)
* data and latch set those pairs' widths against the clock pair's
.subckt cml_div2 clk_p clk_n i_p i_n q_p q_n vbias vdd vss k=4 data=1 latch=2

* pair widths from the latch current
* clock pairs at 10 uA/um a side with the clock balanced
* the defaults serve the later stages: latch pairs at 5 uA/um (gm/id 15 to 17.5) give a
* loop gain gm/id * swing / 4 near 2, which keeps the balanced state unstable and the
* stage's own oscillation low enough that a 1.4 GHz clock of 0.27 V still pulls it
* the first stage takes data=2 latch=1: its own oscillation near 2.3 GHz loaded lets it
* divide 5.6 GHz from 200 mV at every corner, with a loop gain of 1.6 to 1.8
.param wpair={0.625u*k}
.param wdata={0.625u*k*data}
.param wlatch={0.625u*k*latch}
* load for 0.5 V single-ended swing
.param lload={(20000/k-60)/258.5*1u}

* the bias block's power-down pulls vbias to vss, which stops both tails
* holds the tail gates against kickback from the tails at twice the clock
xcg vbias vss cap_cmim w=5u l=5u

* master, transparent while clk_p is high
xm_tail m_tail vbias vss vss sg13_lv_nmos w={2u*k} l=0.5u ng={k}
xm_ct m_data clk_p m_tail vss sg13_lv_nmos w={wpair} l=0.13u ng=2
xm_ch m_latch clk_n m_tail vss sg13_lv_nmos w={wpair} l=0.13u ng=2
xm_dp i_n q_n m_data vss sg13_lv_nmos w={wdata} l=0.13u ng=2
xm_dn i_p q_p m_data vss sg13_lv_nmos w={wdata} l=0.13u ng=2
xm_lp i_n i_p m_latch vss sg13_lv_nmos w={wlatch} l=0.13u ng=2
xm_ln i_p i_n m_latch vss sg13_lv_nmos w={wlatch} l=0.13u ng=2
xm_rp vdd i_p vss rppd w=1u l={lload}
xm_rn vdd i_n vss rppd w=1u l={lload}

* slave, transparent while clk_n is high
xs_tail s_tail vbias vss vss sg13_lv_nmos w={2u*k} l=0.5u ng={k}
xs_ct s_data clk_n s_tail vss sg13_lv_nmos w={wpair} l=0.13u ng=2
xs_ch s_latch clk_p s_tail vss sg13_lv_nmos w={wpair} l=0.13u ng=2
xs_dp q_n i_p s_data vss sg13_lv_nmos w={wdata} l=0.13u ng=2
xs_dn q_p i_n s_data vss sg13_lv_nmos w={wdata} l=0.13u ng=2
xs_lp q_n q_p s_latch vss sg13_lv_nmos w={wlatch} l=0.13u ng=2
xs_ln q_p q_n s_latch vss sg13_lv_nmos w={wlatch} l=0.13u ng=2
xs_rp vdd q_p vss rppd w=1u l={lload}
xs_rn vdd q_n vss rppd w=1u l={lload}

* estimated wire loads
cw_ip i_p vss 4f
cw_in i_n vss 4f
cw_qp q_p vss 4f
cw_qn q_n vss 4f
cw_md m_data vss 1f
cw_ml m_latch vss 1f
cw_sd s_data vss 1f
cw_sl s_latch vss 1f
cw_mt m_tail vss 1f
cw_st s_tail vss 1f
cw_tg vbias vss 2f
.ends cml_div2
