* lumped input match: series-resonant with the lna gate capacitance
* the coil has q = 10 at 5.2 GHz, so its series loss is w l / 10; the blocking capacitors are cap_cmim
.subckt match src_p src_n in_p in_n
* 2 pF blocks the source's dc path, 15 ohm of reactance
xcbp src_p ap cap_cmim w=36.5u l=36.5u
xcbn src_n an cap_cmim w=36.5u l=36.5u
* 6.6 nH tunes the 153 fF gate plus 15 ohm of blocking reactance at 5.2 GHz
lsp ap bp 6.6n
rsp bp in_p 21.6
lsn an bn 6.6n
rsn bn in_n 21.6
.ends match
