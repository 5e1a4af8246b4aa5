pushing: free-running frequency at 5.2 GHz in the chosen band, supply 25 mV either side
.include models/coil.spice
.include models/match.spice
.options method=gear

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm, the levels a kit buffer would hold
vpd pd_src 0 0
ven en_src 0 {vdd}
vmute mute_src 0 {vdd}
vb0 b0_src 0 0
vb1 b1_src 0 0
rpd pd_src pd 1k
ren en_src en 1k
rmute mute_src mute 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k

* control voltage through a resistance, with the loop filter's c2
vctrl vctrl_src 0 0.25
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 0.6p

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
xcp_load vb_cp vb_cp 0 0 sg13_lv_nmos w=5u l=0.5u

* prescaler front end and first stage, as in the top netlist
xcpre_p tank_p pre_clk_p cap_cmim w=8.1u l=8.1u
xcpre_n tank_n pre_clk_n cap_cmim w=8.1u l=8.1u
xrpre_p pre_clk_p pre_cm 0 rppd w=0.5u l=20u
xrpre_n pre_clk_n pre_cm 0 rppd w=0.5u l=20u
xrcm_p pre_q1_p pre_cm 0 rppd w=0.5u l=40u
xrcm_n pre_q1_n pre_cm 0 rppd w=0.5u l=40u
xpre1 pre_clk_p pre_clk_n pre_c2_p pre_c2_n pre_q1_p pre_q1_n en vb_div vdd 0 cml_div2 k=11 data=2

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_pre_p pre_clk_p 0 5f
cw_pre_n pre_clk_n 0 5f
cw_vctrl vctrl 0 10f

* start-up noise across the tank, sized as in benches/tuning.sp
itrn tank_p tank_n dc 0 trrandom(2 10p 0 1.2u 0)

.control
set wr_singlescale
set wr_vecnames
save v(tank_p) v(tank_n)
let vsup = @vdd[dc]

* coarse pass for the band, 3 ps step, measured over 6 to 10 ns
let f_coarse = vector(8)
let code = 0
foreach band 0 1 2 3
  if code = 1 or code = 3
    alter vb0 dc = $&vsup
  else
    alter vb0 dc = 0
  end
  if code > 1
    alter vb1 dc = $&vsup
  else
    alter vb1 dc = 0
  end
  let slot = 2 * code
  foreach end 0.25 0.85
    alter vctrl dc = $end
    tran 3p 10n 0 3p
    wrdata coarse{$band}_{$end}.dat v(tank_p) v(tank_n)
    let diff = v(tank_p) - v(tank_n)
    let cross_first = -1
    let cross_last = -1
    meas tran cross_first when diff=0 rise=1 from=6n
    meas tran cross_last when diff=0 rise=16 from=6n
    if cross_first > 0 and cross_last > cross_first
      let f_coarse[slot] = 15 / (cross_last - cross_first)
    else
      echo coarse run of band $band at $end V has no frequency
      quit 1
    end
    let slot = slot + 1
  end
  let code = code + 1
end

* band of the larger smaller end-point margin
let chosen = 0
let margin_best = -1e12
let code = 0
while code < 4
  let f_low = f_coarse[2 * code]
  let f_high = f_coarse[2 * code + 1]
  let margin = 5.1e9 - f_low
  if f_high - 5.3e9 < margin
    let margin = f_high - 5.3e9
  end
  if margin > margin_best
    let margin_best = margin
    let chosen = code
  end
  let code = code + 1
end
if chosen = 1 or chosen = 3
  alter vb0 dc = $&vsup
else
  alter vb0 dc = 0
end
if chosen > 1
  alter vb1 dc = $&vsup
else
  alter vb1 dc = 0
end

* control voltage for 5.2 GHz: a straight line between the ends, then one more run
* and the piecewise line through the three points; values that must outlive a run's plot
* are kept as variables
let f_low = f_coarse[2 * chosen]
let f_high = f_coarse[2 * chosen + 1]
let v_mid = 0.25 + 0.6 * (5.2e9 - f_low) / (f_high - f_low)
if v_mid < 0.3
  let v_mid = 0.3
end
if v_mid > 0.8
  let v_mid = 0.8
end
set keep_chosen = "$&chosen"
set keep_low = "$&f_low"
set keep_high = "$&f_high"
set keep_mid = "$&v_mid"
alter vctrl dc = $&v_mid
tran 3p 10n 0 3p
let diff = v(tank_p) - v(tank_n)
let cross_first = -1
let cross_last = -1
meas tran cross_first when diff=0 rise=1 from=6n
meas tran cross_last when diff=0 rise=16 from=6n
if cross_first > 0 and cross_last > cross_first
  let f_mid = 15 / (cross_last - cross_first)
else
  echo run at $keep_mid V has no frequency
  quit 1
end
let f_low = $keep_low
let f_high = $keep_high
let v_mid = $keep_mid
if f_mid > 5.2e9
  let v_set = 0.25 + (v_mid - 0.25) * (5.2e9 - f_low) / (f_mid - f_low)
else
  let v_set = v_mid + (0.85 - v_mid) * (5.2e9 - f_mid) / (f_high - f_mid)
end
if v_set < 0.25
  let v_set = 0.25
end
if v_set > 0.85
  let v_set = 0.85
end
echo "chosen $keep_chosen" > choice.txt
echo "vctrl $&v_set" > vctrl.txt

* supply 25 mV either side, equal 3 ps steps, measured over 24 to 30 ns
alter vctrl dc = $&v_set
let v_minus = vsup - 0.025
let v_plus = vsup + 0.025
set keep_plus = "$&v_plus"
alter vdd dc = $&v_minus
tran 3p 30n 0 3p
wrdata minus.dat v(tank_p) v(tank_n)
alter vdd dc = $keep_plus
tran 3p 30n 0 3p
wrdata plus.dat v(tank_p) v(tank_n)
.endc
.end
