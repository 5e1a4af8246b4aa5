lna stability, differential mode, 0.1 to 20 GHz
* the differential two-port is read as z-parameters from two current drives and turned into
* s-parameters against 100 ohm; mu is the edwards-sinsky factor of that two-port

vdd vdd 0 {vdd}
ibias 0 vb dc 50u
ven en 0 {vdd}
vmute mute 0 0
x1 in_p in_n out_p out_n mute en vb vdd 0 lna

iin_p 0 in_p dc 0 ac 1
iin_n in_n 0 dc 0 ac 1
iout_p 0 out_p dc 0 ac 0
iout_n out_n 0 dc 0 ac 0

.control
set noaskquit
ac dec 40 0.1g 20g
let z11 = v(in_p) - v(in_n)
let z21 = v(out_p) - v(out_n)
alter iin_p acmag=0
alter iin_n acmag=0
alter iout_p acmag=1
alter iout_n acmag=1
ac dec 40 0.1g 20g
let z12 = v(in_p) - v(in_n)
let z22 = v(out_p) - v(out_n)
let z11 = ac1.z11
let z21 = ac1.z21

let z0 = 100
let den = (z11 + z0) * (z22 + z0) - z12 * z21
let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / den
let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / den
let s12 = 2 * z0 * z12 / den
let s21 = 2 * z0 * z21 / den
let delta = s11 * s22 - s12 * s21
let s11c = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - s11c * delta) + mag(s12 * s21))
let mu_min = vecmin(mu)
let gain_db = db(vecmax(mag(s21)))
echo "mu_min = $&mu_min"
echo "s21_max_db = $&gain_db"
.endc
.end
