# Free-running frequency drifting for 100 ns after the start

The first tank biased the varactor gates from a diode-connected NMOS over a 46 kOhm rppd, fed with 10 uA from the bias block, and each gate through 20 kOhm. When the oscillation grows, the tank's common mode falls by about 90 mV (the NMOS pair's mean gate voltage drops under a large swing), and the 1.2 pF coupling capacitors carry that step onto the varactor gates. The gates could only relax through the 51 kOhm source impedance of the level, with 3 pF on it. A 200 ns hand transient at tt (band 0, 0.55 V, 5 ps step) showed the level falling from 0.85 to 0.76 V and recovering with a time constant above 100 ns, and the frequency drifting from 5.362 to 5.29 GHz over the run. The PMOS gates showed the same kick through their own coupling capacitors, relaxing through 20 kOhm into a 10 uA, 20 kOhm level.

A bench that measures after 10 ns therefore read the frequency 50 to 70 MHz high, and a run long enough to settle at a 1 ps step did not fit the bench's CPU time.

Fix: the varactor level is a flipped voltage follower in the bias block (a low output impedance, sinking through its shunt device and sourcing 30 uA), the varactor gate resistors are 5 kOhm, and the PMOS gate level is 32 uA into 5 kOhm. The frequency then settles in about 25 ns (to within 1 MHz of its 40 ns value at tt, same hand run). The 5 kOhm gate resistors cost about 0.2 dB of start-up loop gain. The benches measure over 24 to 30 ns for absolute frequencies and over 14 to 18 ns for the band choice, which compares runs made alike.
