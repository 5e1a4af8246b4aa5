# Start-up measurement that could pass a broken core

The tests of the start-up figures (tests/test_post_vco.py) found three faults in python/hallock/post/startup.py, each with a synthetic record of known answer.

- The t90 measurement never looked at the tank before pd fell, so a core that oscillated while powered down read a t90 near zero instead of failing. It now fails when the envelope before the pd edge exceeds 10% of the settled amplitude.
- A record in which pd fell after the last point at 90% of the settled amplitude raised an IndexError. It now raises a ValueError that names the cause.
- The resonance search counted sign changes of np.sign, so a susceptance of exactly zero at a sweep point read as two resonances and failed the run. It now counts changes of np.signbit, which puts an exact zero on one side.

The tests that showed each fault were kept and pass with the fixes.
