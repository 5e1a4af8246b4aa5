wc: whole circuit, preset off lock, locked and opened by the controller, four fsk symbols under supply ripple
* the runner sets band, vctrl_preset, the settle code and t_sym0; the preset puts the free-running
* vco several MHz away from 64 times the reference, so that the loop must pull it in
.include cells/hallock_rx.spice
.include models/match.spice
.include models/coil.spice

.param band0=0 band1=1 vctrl_preset=0.55 settle_low=0 settle_high=0
.param fc=5.2e9 fdev=1e6 tsym=250n t_sym0=1000n
.param vs=5.03m tstep=10p
.param tstop={t_sym0 + 4 * tsym + 2n}
* trapezoidal with a 10 ps ceiling that most steps reach: the loop locks the VCO at the run's
* own numerical frequency
.options method=trap reltol=5e-3 trtol=1 klu

* supply, 50 mV of 20 MHz ripple with 1 ns edges
vdd vdd 0 pulse({vdd - 0.025} {vdd + 0.025} 0 1n 1n 24n 50n)

* bias current and pins
ibias 0 ib dc 20u
ven en_src 0 pwl(0 0 10n 0 10.1n {vdd})
vrst rst_src 0 pwl(0 0 2n 0 2.1n {vdd})
ren en_src en 50
rrst rst_src rst_n 50
vtick tick 0 0
vs0 settle0 0 {settle_low * vdd}
vs1 settle1 0 {settle_high * vdd}
vb0 band0 0 {band0 * vdd}
vb1 band1 0 {band1 * vdd}

* reference, 81.25 MHz through 50 ohm
vref ref_src 0 pulse(0 {vdd} 3n 100p 100p 6.0538n 12.307692n)
rref ref_src ref 50

* rf, -45 dBm from a 100 ohm differential source, phase-continuous fsk
* symbols +1, -1, +1, -1 MHz from t_sym0; ph is the accumulated phase deviation in cycles
vph ph 0 pwl(0 0 {t_sym0} 0 {t_sym0 + tsym} {fdev * tsym} {t_sym0 + 2 * tsym} 0
+ {t_sym0 + 3 * tsym} {fdev * tsym} {t_sym0 + 4 * tsym} 0)
brf_p rf_p 0 v={vs / 2} * sin(2 * pi * ({fc} * time + v(ph)))
brf_n rf_n 0 v={-vs / 2} * sin(2 * pi * ({fc} * time + v(ph)))
rrf_p rf_p src_p 50
rrf_n rf_n src_n 50
xmatch src_p src_n in_p in_n match

* core and coil
x1 in_p in_n tank_p tank_n ref en rst_n tick settle0 settle1 band0 band1 ib locked data valid vdd 0 hallock_rx
xcoil tank_p tank_n coil
* start-up noise across the tank: a seeded pwl that the runner appends (hallock.noise)

* loop filter preset off lock, both capacitors at one voltage
.ic v(x1.vctrl)={vctrl_preset} v(x1.xhold.c1_top)={vctrl_preset}

.tran {tstep} {tstop} 0 {tstep}
.save v(tank_p) v(tank_n) v(x1.mute_a) v(x1.close_a) v(x1.cp_en_a) v(x1.pd_a) v(x1.vctrl) v(x1.xhold.c1_top) v(locked) v(vdd) i(vdd)
.control
run
set wr_singlescale
set wr_vecnames
wrdata wc.dat v(tank_p) v(tank_n) v(x1.mute_a) v(x1.close_a) v(x1.cp_en_a) v(x1.vctrl) v(x1.xhold.c1_top) v(locked) v(vdd) i(vdd)
rusage all
.endc
.end
