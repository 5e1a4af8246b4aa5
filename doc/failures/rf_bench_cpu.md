# Run time of the VCO benches

The first free-running deck (VCO, tank, coil, bias block, muted LNA with its match, prescaler front end and first stage, and kit buffers on every pin) took 4.7 ms of CPU a time point at tt. A 40 ns run cost 71 s, so the CPU budget of 5 minutes for the four lock-range runs and 1.5 minutes a step sample could not be met with runs long enough to settle.

Two causes were found by timing 16 ns runs of benches/vco_free.sp at tt:

| variant | CPU | time points |
|---|---|---|
| 5 ps maximum step | 28.4 s | 6010 |
| 3 ps | 23.7 s | 6799 |
| 2 ps | 28.1 s | 8965 |
| 1 ps | 52.8 s | 16965 |
| 3 ps, static pins from sources | 18.3 s | 6617 |

The error control holds the step near 2.5 ps whatever the maximum, and at 5 ps it rejects more steps, so 3 ps runs faster than 5 ps. The five kit cells that only held static pin levels took a quarter of the time.

Fix: every run of the free-running, lock-range and step benches uses a 3 ps maximum step, the band choice included, and static pins (pd, en, mute, band0, band1) come from bench sources through 1 kOhm. Kit cells stay on the edges that move (close, close_b, cp_en) and on the pump commands of the step bench. A run then costs about 1.45 s of CPU a nanosecond at tt.

The runs still have to be long, because the phases and the free-running frequency settle slowly (rf_lock_settling.md, rf_step_drift.md). The lock-range bench takes 11.7 to 14.0 CPU minutes a corner and the step bench 9 to 10 minutes a sample, of which the band choice (eight 8 ns runs) takes about 1.5 minutes.
