pll stability: pump current into the loop filter and admittance at vctrl, both at the locking control voltage
.param band0=1 band1=0 vctrl_lock=0.5
.options method=gear

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* static pins from bench sources through 1 kohm
vpd pd_src 0 0
vb0 b0_src 0 {band0 * vdd}
vb1 b1_src 0 {band1 * vdd}
rpd pd_src pd 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias

* bias lines of the blocks left out, each into a diode like its block's own input
xlna_load vb_lna vb_lna 0 0 sg13_lv_nmos w=5u l=0.13u ng=2
xvco_load vb_vco vb_vco vdd vdd sg13_lv_pmos w=50u l=0.26u ng=10

* the tank's varactors on each filter, their gates coupled to a quiet tank at its dc level
vtank_dc tank_dc 0 0.5

* pump into the filter, commands and loop_closed through kit cells
* up for 3 ns, then dn for 3 ns, from a filter preset at the locking vctrl
* the pump takes its commands low while asserted, so up and dn reach it through kit inverters
vup up 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0)
vdn dn 0 pwl(0 0 25n 0 25.05n {vdd} 28n {vdd} 28.05n 0)
vloop loop_src 0 {vdd}
vcpen cp_en_src 0 {vdd}
xbup up_b up vdd 0 sg13g2_inv_1
xbdn dn_b dn vdd 0 sg13g2_inv_1
xclose close loop_src vdd 0 sg13g2_buf_1
xclose_b close_b loop_src vdd 0 sg13g2_inv_1
xcpen cp_en cp_en_src vdd 0 sg13g2_buf_1
xcp up_b dn_b pump_out cp_en vb_cp vdd 0 cp
vpump pump_out cp_out 0
xhold cp_out vctrl_pump close close_b vdd 0 hold
xtank_pump tank_dc tank_dc vctrl_pump band0 band1 vb_tank 0 vco_tank
cw_vctrl_pump vctrl_pump 0 10f
cw_cp cp_out 0 5f
.ic v(vctrl_pump)={vctrl_lock} v(xhold.c1_top)={vctrl_lock}

* capacitance on vctrl: the filter with the tank's varactors, driven at the locking vctrl
vac vctrl_ac 0 dc {vctrl_lock} ac 1
xhold_ac cp_ac vctrl_ac close close_b vdd 0 hold
xtank_ac tank_dc tank_dc vctrl_ac band0 band1 vb_tank 0 vco_tank
cw_vctrl_ac vctrl_ac 0 10f
cw_cp_ac cp_ac 0 5f

.control
set wr_singlescale
set wr_vecnames

* pump current, commands held
save i(vpump) v(vctrl_pump) v(cp_out) v(up) v(dn)
tran 20p 40n
wrdata pump.dat i(vpump) v(vctrl_pump) v(cp_out) v(up) v(dn)
rusage tranpoints traniter trantime

* admittance at vctrl from 10 kHz to 100 MHz
save i(vac)
ac dec 20 10k 100meg
let y_re = real(-i(vac))
let y_im = imag(-i(vac))
wrdata vctrl_ac.dat y_re y_im
.endc
.end
