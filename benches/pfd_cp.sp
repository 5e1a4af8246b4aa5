phase detector and charge pump: kit buffers at 81.25 MHz, pump into the closed hold
.param t_ref=12.3077n t_first=4n edge=50p offset=0 ref_late=0
.param t_en=1n t_open=1 t_pump=0.5n pump_off=0
.param vctrl_preset=0.55
.options method=gear reltol=1e-4

* supply and the pump's bias current
vdd vdd 0 {vdd}
ibcp vdd vb_cp dc 25u

* reference and divider edges through kit cells, fb late on ref by offset
vref ref_src 0 pulse(0 {vdd} {t_first + ref_late} {edge} {edge} {t_ref / 2 - edge} {t_ref})
vfb fb_src 0 pulse(0 {vdd} {t_first + offset} {edge} {edge} {t_ref / 2 - edge} {t_ref})
xin_ref ref ref_src vdd 0 sg13g2_buf_1
xin_fb fb fb_src vdd 0 sg13g2_buf_1
cw_ref ref 0 5f
cw_fb fb 0 5f

* controller pins through kit cells as in the top netlist: en rises at t_en,
* the hold opens at t_open and cp_en falls one reference period later
* pump_off holds cp_en low until t_pump
ven en_src 0 pwl(0 {vdd} {t_en} {vdd} {t_en + 50p} 0)
vloop loop_src 0 pwl(0 {vdd} {t_open} {vdd} {t_open + 50p} 0)
vcpen cp_en_src 0 pwl(0 {vdd * (1 - pump_off)} {t_pump} {vdd * (1 - pump_off)} {t_pump + 50p} {vdd}
+ {t_open + t_ref} {vdd} {t_open + t_ref + 50p} 0)
xout_en en en_src vdd 0 sg13g2_inv_4
xout_close close loop_src vdd 0 sg13g2_buf_1
xout_close_b close_b loop_src vdd 0 sg13g2_inv_1
xout_cp cp_en cp_en_src vdd 0 sg13g2_buf_1
cw_en en 0 20f

* blocks, the pump's current read by a zero-volt source
xpfd ref fb up_b dn_b en vdd 0 pfd
xin_up up_logic up_b vdd 0 sg13g2_inv_1
xin_dn dn_logic dn_b vdd 0 sg13g2_inv_1
xcp up_b dn_b pump_out cp_en vb_cp vdd 0 cp
vprobe pump_out cp_out 0
xhold cp_out vctrl close close_b vdd 0 hold
cw_cp cp_out 0 5f
cw_vctrl vctrl 0 10f
.ic v(vctrl)={vctrl_preset} v(xhold.c1_top)={vctrl_preset}

.control
let vsup = @vdd[dc]
let half = vsup / 2
let t_ref = 12.3077e-9
let t_first = 4e-9
let failures = 0
save v(up_b) v(dn_b) v(cp_out) v(cp_en) v(xcp.dump) i(vprobe)

* pulse widths at the 5th edge, charge per period over the 4th to 6th
let offsets = vector(7)
let charges = vector(7)
let valid = 0 * vector(7)
let slot = 0
let w_start = t_first + 2.5 * t_ref
let w_stop = t_first + 5.5 * t_ref
let t_pulse = t_first + 4 * t_ref - 2e-9
foreach offset -1e-9 -0.3e-9 -0.1e-9 0 0.1e-9 0.3e-9 1e-9
  alterparam offset = $offset
  reset
  tran 2p 72n 0 5p
  let w_up = -1
  let w_dn = -1
  let q = -1
  meas tran w_up trig v(up_b) val=$&half td=$&t_pulse fall=1 targ v(up_b) val=$&half td=$&t_pulse rise=1
  meas tran w_dn trig v(dn_b) val=$&half td=$&t_pulse fall=1 targ v(dn_b) val=$&half td=$&t_pulse rise=1
  meas tran q integ i(vprobe) from=$&w_start to=$&w_stop
  let offsets[slot] = $offset
  if w_up > 0 and w_up < 3e-9 and w_dn > 0 and w_dn < 3e-9 and q > -1
    let charges[slot] = q / 3
    let valid[slot] = 1
    let off_ps = 1e12 * offsets[slot]
    let up_ps = 1e12 * w_up
    let dn_ps = 1e12 * w_dn
    echo offset_ps = $&off_ps up_ps = $&up_ps dn_ps = $&dn_ps
  else
    let failures = failures + 1
    echo offset $offset: a pulse or the charge was not measured
  end
  let slot = slot + 1
end

* gain against the aligned case; outside 35 to 65 uA shows a dead zone or a wrong sign
let slot = 0
while slot < 7
  if valid[slot] = 1
    let q_fc = 1e15 * charges[slot]
    let off_ps = 1e12 * offsets[slot]
    if slot = 3
      echo offset_ps = $&off_ps charge_fc = $&q_fc
    end
    if slot <> 3 and valid[3] = 1
      let gain_ua = 1e6 * (charges[slot] - charges[3]) / offsets[slot]
      echo offset_ps = $&off_ps charge_fc = $&q_fc gain_ua = $&gain_ua
      if gain_ua < 35 or gain_ua > 65
        let failures = failures + 1
        echo offset_ps = $&off_ps: gain out of range
      end
    end
  end
  let slot = slot + 1
end

* pump start-up: one command held from 0.5 ns, cp_en rising at 1 ns, and the time to 95% of the
* mean current over 9 to 12 ns
* a held command moves out by about 45 mV/ns across the filter resistor, so vctrl is preset to
* cross mid-range in that window
alterparam t_en = 0.2e-9
alterparam t_first = 0.5e-9
alterparam pump_off = 1
alterparam t_pump = 1e-9
foreach late 0 1
  alterparam ref_late = $late
  if $late = 0
    alterparam offset = 1
    alterparam vctrl_preset = 0.3
  else
    alterparam offset = 0
    alterparam vctrl_preset = 0.8
  end
  reset
  tran 2p 12n 0 5p
  let i_on = 0
  let t_rise = -1
  let t_cross = -1
  meas tran i_on avg i(vprobe) from=9n to=12n
  meas tran t_rise when v(cp_en)=$&half rise=1
  let i_level = 0.95 * i_on
  meas tran t_cross when i(vprobe)=$&i_level td=1n cross=1
  if t_rise > 0 and t_cross > t_rise and abs(i_on) > 30e-6
    let start_ns = 1e9 * (t_cross - t_rise)
    let on_ua = 1e6 * i_on
    if $late = 0
      echo up_start_ns = $&start_ns up_on_ua = $&on_ua
    else
      echo dn_start_ns = $&start_ns dn_on_ua = $&on_ua
    end
  else
    let failures = failures + 1
    echo a start-up run was not measured
  end
end
alterparam t_en = 1e-9
alterparam t_first = 4e-9
alterparam pump_off = 0
alterparam t_pump = 0.5e-9
alterparam ref_late = 0
alterparam vctrl_preset = 0.55

* en low for four edges at +1 ns, then the loop runs, the hold opens and the pump parks
alterparam offset = 1e-9
alterparam t_en = 50e-9
alterparam t_open = 75e-9
reset
tran 2p 125n 0 5p
let up_off = -1
let dn_off = -1
let up_open = 99
let park = 99
let park_peak = 99
meas tran up_off min v(up_b) from=2n to=49n
meas tran dn_off min v(dn_b) from=2n to=49n
meas tran up_open min v(up_b) from=90n to=125n
let park_level = v(cp_out) - v(xcp.dump)
meas tran park avg park_level from=115n to=125n
let park_abs = abs(park_level)
meas tran park_peak max park_abs from=100n to=125n
if up_off > -1 and dn_off > -1 and up_open < 99 and park < 99 and park_peak < 99
  let up_dip_mv = 1e3 * (vsup - up_off)
  let dn_dip_mv = 1e3 * (vsup - dn_off)
  let park_mv = 1e3 * park
  let park_peak_mv = 1e3 * park_peak
  echo en_low_up_b_dip_mv = $&up_dip_mv
  echo en_low_dn_b_dip_mv = $&dn_dip_mv
  echo open_up_b_min_v = $&up_open
  echo park_error_mv = $&park_mv
  echo park_peak_mv = $&park_peak_mv
  if up_off < 0.9 * vsup or dn_off < 0.9 * vsup
    let failures = failures + 1
    echo up_b or dn_b fell with en low
  end
  if up_open > 0.1 * vsup
    let failures = failures + 1
    echo the detector stopped with the pump parked
  end
  if abs(park) > 5e-3
    let failures = failures + 1
    echo out is not parked on the dump
  end
else
  let failures = failures + 1
  echo the enable run was not measured
end
echo failures = $&failures
.endc
.end
