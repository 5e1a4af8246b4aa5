"""Band choice by end-point margins over the control range."""

F_LOW_MAX = 5.1e9
F_HIGH_MIN = 5.3e9
VCTRL_LOW = 0.25
VCTRL_HIGH = 0.85


def margin(f_low, f_high):
    """The smaller of the two end-point margins, in Hz; negative where an end misses."""
    return min(F_LOW_MAX - f_low, f_high - F_HIGH_MIN)


def choose(ends):
    """ends maps band code to (f at 0.25 V, f at 0.85 V); the band of largest margin wins."""
    if not ends:
        raise ValueError("no band measured")
    return max(sorted(ends), key=lambda code: margin(*ends[code]))


# the band of each silicon, its process and its capacitor corner, chosen once from the tuning
# bench's end-point margins at every temperature and supply end, since a part keeps one band
# over both; the cap_cmim corner moves the tank by more than one band can cover
SILICON_BAND = {
    ("tt", "typ"): 1,
    ("ss", "wcs"): 1,
    ("ss", "bcs"): 2,
    ("ff", "bcs"): 2,
    ("ff", "wcs"): 1,
}


def for_silicon(process, capacitors):
    """The band code that every bench uses at a corner of this process and capacitor corner."""
    if (process, capacitors) not in SILICON_BAND:
        raise ValueError(f"no band for process {process!r} with {capacitors!r} capacitors")
    return SILICON_BAND[process, capacitors]
