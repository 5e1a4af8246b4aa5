"""Band choice by end-point margins over the control range."""

import pathlib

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


def deck_choice(folder):
    """The band that a deck chose and wrote as 'chosen N' in choice.txt."""
    path = pathlib.Path(folder) / "choice.txt"
    if not path.is_file():
        raise ValueError(f"{path}: missing")
    fields = path.read_text().split()
    if len(fields) != 2 or fields[0] != "chosen":
        raise ValueError(f"{path}: unreadable {fields}")
    return int(float(fields[1]))
