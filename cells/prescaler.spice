* prescaler: tank tap and the first divider stage, then the rest of the divide-by-16
* the tap and first stage are one subcircuit, so that every bench loads the tank with the
* stage that the top uses

.subckt prescaler_tap tank_p tank_n c2_p c2_n vbias vdd vss

* tank tap, biased at the first stage's output common mode
xcpre_p tank_p clk_p cap_cmim w=8.1u l=8.1u
xcpre_n tank_n clk_n cap_cmim w=8.1u l=8.1u
xrpre_p clk_p cm vss rppd w=0.5u l=20u
xrpre_n clk_n cm vss rppd w=0.5u l=20u
xrcm_p q1_p cm vss rppd w=0.5u l=40u
xrcm_n q1_n cm vss rppd w=0.5u l=40u

* first stage: data pairs twice the clock pairs for margin at 5.6 GHz, latch pairs equal
xpre1 clk_p clk_n c2_p c2_n q1_p q1_n vbias vdd vss cml_div2 k=11 data=2 latch=1

* estimated wire loads of the tap routes
cw_clk_p clk_p vss 5f
cw_clk_n clk_n vss 5f
.ends prescaler_tap

.subckt prescaler tank_p tank_n clk_i clk_q en vbias vdd vss

xtap tank_p tank_n c2_p c2_n vbias vdd vss prescaler_tap

* later stages, tails scaled down the chain
xpre2 c2_p c2_n c3_p c3_n q2_p q2_n vbias vdd vss cml_div2 k=8
xpre3 c3_p c3_n c4_p c4_n q3_p q3_n vbias vdd vss cml_div2 k=6
xpre4 c4_p c4_n i_p i_n q_p q_n vbias vdd vss cml_div2 k=4

* i and q to rail-to-rail
xconv_i i_p i_n clk_i en vdd vss cml2cmos
xconv_q q_p q_n clk_q en vdd vss cml2cmos
.ends prescaler
