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


# the band of each process, chosen once from the tuning bench's end-point margins at every
# corner of that process, so that slow_hot and slow_cold, one silicon, share one band
PROCESS_BAND = {"tt": 1, "ss": 1, "ff": 1}


def for_process(process):
    """The band code that every bench at a corner of this process uses."""
    if process not in PROCESS_BAND:
        raise ValueError(f"no band for process {process!r}")
    return PROCESS_BAND[process]
