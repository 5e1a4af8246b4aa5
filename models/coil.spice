* lumped tank coil, 2.0 nH differential
* q = w l / r = (2 pi 5.2 GHz)(2.0 nH) / 6.5 ohm = 65.3 ohm / 6.5 ohm = 10.0 at 5.2 GHz,
* which is a parallel resistance of q^2 r = 653 ohm across the tank at resonance
* ideal parts because the kit has no inductor model
.subckt coil tank_p tank_n
l1 tank_p loss 2.0n
r1 loss tank_n 6.5
.ends coil
