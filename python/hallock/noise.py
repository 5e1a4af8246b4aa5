"""Seeded start-up noise for the oscillator benches.

ngspice puts a breakpoint at every new sample of a trrandom source, and each
breakpoint costs the run a few short steps for the whole record. The noise
is only needed until the oscillation has built up, so it is written here as
a current PWL across the tank that ends at a given time, drawn from numpy's
generator with the run's seed.

The PWL interpolates linearly between samples, which weights its density by
sinc^2(f T) against the held samples of trrandom, so sigma is raised by
1 / sinc(f T) to keep the density at the carrier.
"""

import math
import os

import numpy as np

CARRIER = 5.2e9
SIGMA = 1.9e-6
INTERVAL = 50e-12


def seed():
    """The run's seed: signoff's, or 1 for a hand run."""
    text = os.environ.get("SIGNOFF_SEED") or "1"
    try:
        return int(text)
    except ValueError:
        raise ValueError(f"SIGNOFF_SEED {text!r} is not a whole number") from None


def tank_current(stop, start=0.0, sigma=SIGMA, interval=INTERVAL, run_seed=None, name="itrn",
                 nodes=("tank_p", "tank_n"), carrier=CARRIER):
    """SPICE lines of a seeded noise current between nodes from start to stop, zero outside."""
    if not 0 <= start < stop or not interval > 0 or not sigma >= 0:
        raise ValueError(f"start {start!r}, stop {stop!r}, interval {interval!r} and sigma {sigma!r} "
                         "are out of range")
    x = carrier * interval
    scale = 1.0 if x == 0 else math.pi * x / math.sin(math.pi * x)
    count = int(math.ceil((stop - start) / interval))
    generator = np.random.default_rng(seed() if run_seed is None else run_seed)
    values = generator.normal(0.0, sigma * scale, count)
    values[0] = 0.0
    points = [f"{start + k * interval:.6e} {value:.6e}" for k, value in enumerate(values)]
    points.append(f"{start + count * interval:.6e} 0")
    lines = [f"{name} {nodes[0]} {nodes[1]} pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    return lines
