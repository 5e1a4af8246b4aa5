# A slow slip read as a lock

A side of the lock-range bench is judged locked when its phase against the carrier moves less than a set drift over the window. An oscillator that slips slowly (its range a little under the 5 MHz detuning) spends most of each beat near a quarter cycle from the centre phase, where its phase moves least. Adler's equation shows that a side with a 4.9 MHz range, caught there, moves under 0.01 cycles in 20 ns, and the locked formula then reads its range as just over 5 MHz. A 20 ns window alone would pass it.

Fix: a slipping side can only stay under the drift limit where its reading is below 5 MHz times 5/4.5, about 5.6 MHz, for a 0.01-cycle limit over 20 ns. Every side that reads below that, or does not lock, is run again to 400 ns. A whole slip there gives the range from the beat. A side that stays within 0.03 cycles over the last 100 ns keeps its reading. A slip slower than that can still pass, which needs a range within about 0.3 MHz of the detuning. The unit tests run Adler's equation for this case (tests/test_preset.py).
