pll stability: pump current into the filter, capacitance on vctrl, vco gain on the chosen band
.include models/coil.spice
.include models/match.spice
.options method=gear

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm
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
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias

* vco with its loads, control voltage through a resistance with the filter's c2
vctrl vctrl_src 0 0.25
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 0.6p
rsrc_p src_p 0 50
rsrc_n src_n 0 50
xmatch src_p src_n in_p in_n match
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
xcore tank_p tank_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil
xcpre_p tank_p pre_clk_p cap_cmim w=8.1u l=8.1u
xcpre_n tank_n pre_clk_n cap_cmim w=8.1u l=8.1u
xrpre_p pre_clk_p pre_cm 0 rppd w=0.5u l=20u
xrpre_n pre_clk_n pre_cm 0 rppd w=0.5u l=20u
xrcm_p pre_q1_p pre_cm 0 rppd w=0.5u l=40u
xrcm_n pre_q1_n pre_cm 0 rppd w=0.5u l=40u
xpre1 pre_clk_p pre_clk_n pre_c2_p pre_c2_n pre_q1_p pre_q1_n en vb_div vdd 0 cml_div2 k=11 data=2 latch=1
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_pre_p pre_clk_p 0 5f
cw_pre_n pre_clk_n 0 5f
cw_vctrl vctrl 0 10f
itrn tank_p tank_n dc 0 trrandom(2 10p 0 1.2u 0)

* varactors of the filter's own tank copies sit at the tank's dc level
vtank_dc tank_dc 0 0.5

* pump into the filter, commands and loop_closed through kit cells
* up for 3 ns, then dn for 3 ns, from a filter preset just below mid-range
vup up_src 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0)
vdn dn_src 0 pwl(0 0 25n 0 25.05n {vdd} 28n {vdd} 28.05n 0)
vloop loop_src 0 {vdd}
vcpen cp_en_src 0 {vdd}
xbup up up_src vdd 0 sg13g2_buf_1
xbdn dn dn_src vdd 0 sg13g2_buf_1
xclose close loop_src vdd 0 sg13g2_buf_1
xclose_b close_b loop_src vdd 0 sg13g2_inv_1
xcpen cp_en cp_en_src vdd 0 sg13g2_buf_1
xcp up dn pump_out cp_en vb_cp vdd 0 cp
vpump pump_out cp_out 0
xhold cp_out vctrl_pump close close_b vdd 0 hold
xtank_pump tank_dc tank_dc vctrl_pump band0 band1 vb_tank 0 vco_tank
cw_vctrl_pump vctrl_pump 0 10f
cw_cp cp_out 0 5f
.ic v(vctrl_pump)=0.5 v(xhold.c1_top)=0.5

* capacitance on vctrl: the filter with the tank's varactors, driven at mid-range
vac vctrl_ac 0 dc 0.55 ac 1
xhold_ac cp_ac vctrl_ac close close_b vdd 0 hold
xtank_ac tank_dc tank_dc vctrl_ac band0 band1 vb_tank 0 vco_tank
cw_vctrl_ac vctrl_ac 0 10f
cw_cp_ac cp_ac 0 5f

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]

* band choice: every band at both ends of the control range, 5 ps step, 8 to 12 ns
save v(tank_p) v(tank_n)
let f_end = vector(8)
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
    tran 5p 12n 0 5p
    wrdata band{$band}_{$end}.dat v(tank_p) v(tank_n)
    let diff = v(tank_p) - v(tank_n)
    let cross_first = -1
    let cross_last = -1
    meas tran cross_first when diff=0 rise=1 from=8n
    meas tran cross_last when diff=0 rise=16 from=8n
    if cross_first > 0 and cross_last > cross_first
      let f_end[slot] = 15 / (cross_last - cross_first)
    else
      echo band $band at the $end end has no frequency
      quit 1
    end
    let slot = slot + 1
  end
  let code = code + 1
end
let chosen = 0
let margin_best = -1e12
let code = 0
while code < 4
  let margin = 5.1e9 - f_end[2 * code]
  if f_end[2 * code + 1] - 5.3e9 < margin
    let margin = f_end[2 * code + 1] - 5.3e9
  end
  if margin > margin_best
    let margin_best = margin
    let chosen = code
  end
  let code = code + 1
end
echo "chosen $&chosen" > choice.txt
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

* vco gain on the chosen band, 0.1 V either side of mid-range, runs alike, 14 to 18 ns
foreach level 0.45 0.65
  alter vctrl dc = $level
  tran 5p 18n 0 5p
  wrdata gain_{$level}.dat v(tank_p) v(tank_n)
end

* pump current with the vco and its loads off
alter ven dc = 0
save i(vpump) v(vctrl_pump) v(cp_out) v(up) v(dn)
tran 20p 40n
wrdata pump.dat i(vpump) v(vctrl_pump) v(cp_out) v(up) v(dn)

* admittance at vctrl from 10 kHz to 100 MHz
save i(vac)
ac dec 20 10k 100meg
let y_re = real(-i(vac))
let y_im = imag(-i(vac))
wrdata vctrl_ac.dat y_re y_im
.endc
.end
