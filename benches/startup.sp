startup: small-signal loop gain of the core at resonance, then enable from the en pin through the bias block
.include cells/prescaler.spice
.include models/coil.spice
.include models/match.spice
.options method=gear
.param pd_start=0 band0=1 band1=0 vctrl_enable=0.55

* supply and bias current
vdd vdd 0 {vdd}
ibias 0 ib dc 20u

* the receiver's en pin rises at 2 ns with a 100 ps edge through 50 ohm into a kit inverter's load
* the controller releases pd from en with no register, so pd and its complement follow 20 ps
* later (the input bridge and d_cosim's own delay) with the output bridges' 50 ps edges, into
* kit inverters as in the top netlist
.param t_en=2n t_logic=20p
ven en_pin_src 0 pwl(0 {(1 - pd_start) * vdd} {t_en} {(1 - pd_start) * vdd} {t_en + 100p} {vdd})
ren en_pin_src en_pin 50
xen_load en_pin_b en_pin vdd 0 sg13g2_inv_1
vpd pd_src 0 pwl(0 {pd_start * vdd} {t_en + t_logic} {pd_start * vdd} {t_en + t_logic + 50p} 0)
vpd_b pd_b_src 0 pwl(0 {(1 - pd_start) * vdd} {t_en + t_logic} {(1 - pd_start) * vdd}
+ {t_en + t_logic + 50p} {vdd})
xpd_inv pd pd_b_src vdd 0 sg13g2_inv_1
xen_inv en pd_src vdd 0 sg13g2_inv_4

* static pins from bench sources through 1 kohm, the levels a kit buffer would hold
vmute mute_src 0 {vdd}
vb0 b0_src 0 {band0 * vdd}
vb1 b1_src 0 {band1 * vdd}
rmute mute_src mute 1k
rb0 b0_src band0 1k
rb1 b1_src band1 1k

* control voltage through a resistance, with the loop filter's c2
vctrl vctrl_src 0 {vctrl_enable}
rctrl vctrl_src vctrl 1k
cctrl vctrl 0 0.6p

* idle 100 ohm source into the match
rsrc_p src_p 0 50
rsrc_n src_n 0 50
xmatch src_p src_n in_p in_n match

* blocks, the core behind zero-volt sources that read its current
xbias ib pd vb_lna vb_vco vb_tank vb_div vb_cp vdd 0 bias
xlna in_p in_n inj_p inj_n mute en vb_lna vdd 0 lna
vcore_p tank_p core_p 0
vcore_n tank_n core_n 0
xcore core_p core_n inj_p inj_n en vb_vco vdd 0 vco_core
xtank tank_p tank_n vctrl band0 band1 vb_tank 0 vco_tank
xcoil tank_p tank_n coil
xcp_load vb_cp vb_cp 0 0 sg13_lv_nmos w=5u l=0.5u

* prescaler tap and first stage, the top's own subcircuit
xpre tank_p tank_n pre_c2_p pre_c2_n vb_div vdd 0 prescaler_tap

* top-level wire loads, as in the top netlist
cw_inj_p inj_p 0 10f
cw_inj_n inj_n 0 10f
cw_vctrl vctrl 0 10f

* unit test current for .ac
iac tank_n tank_p dc 0 ac 1

* start-up noise across the tank: a seeded pwl that the runner appends (hallock.noise)

.control
set wr_singlescale
set wr_vecnames
let vsup = @vdd[dc]

* admittance of the core and of the whole tank node over the band and control grid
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
  foreach control 0.25 0.35 0.45 0.55 0.65 0.75 0.85
    alter vctrl dc = $control
    ac lin 61 4.6e9 5.8e9
    let vdiff = v(tank_p) - v(tank_n)
    let y_total = 1 / vdiff
    let y_core = (i(vcore_p) - i(vcore_n)) / 2 / vdiff
    let g_total = real(y_total)
    let b_total = imag(y_total)
    let g_core = real(y_core)
    let b_core = imag(y_core)
    wrdata ac{$band}_{$control}.dat g_total b_total g_core b_core
  end
  let code = code + 1
end

* enable: en rises at 2 ns; reset takes the pins and vctrl back to their parameters
alterparam pd_start = 1
reset
save v(tank_p) v(tank_n) v(en_pin)
tran 3p 60n 0 3p
wrdata enable.dat v(tank_p) v(tank_n) v(en_pin)
rusage tranpoints traniter trantime
.endc
.end
