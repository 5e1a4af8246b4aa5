# ngspice failing at random on a bench deck

Runs of the free-running deck failed now and then before simulating, with `ERROR: failed to parse .func in: .func`, once in the tuning bench at fast_cold, once in the loop stability bench and once in the whole-circuit preset at tt. The same deck passed when run again. Thirty-six starts of one composed deck (12 at a time) failed 5 times, and twenty starts one after another failed once.

Cause: removing the trrandom parameters from benches/vco_free.sp and benches/lockrange.sp left a `.param` line with nothing after it. ngspice does not reject the empty line, and its parse of such a deck fails at random. The failure follows the line alone: the deck without its noise source failed as often, and the deck without the empty line never did.

Fix: the empty lines are gone. The same stress test of the mended deck, 36 starts, 12 at a time, failed none.
