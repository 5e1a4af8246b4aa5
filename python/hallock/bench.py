"""Command benches: plain ngspice decks from benches/ run under signoff's corner.

signoff starts a command bench in the project root with SIGNOFF_DIR,
SIGNOFF_HEADER (models, .temp, seed, .param vdd) and SIGNOFF_NETLIST (the
cells) set. Each deck here keeps its own title line and defaults; the runner
inserts the header, the cells and the kit's logic cells after the title and
appends the values that an earlier run chose as .param lines, which override
the deck's defaults.
"""

import os
import pathlib
import re
import resource

from hallock import band, freq, spice

ROOT = pathlib.Path(__file__).resolve().parents[2]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.process = os.environ.get("SIGNOFF_PROCESS", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path}: missing")
        self.capacitors = capacitor_corner(self.header.read_text())

    @property
    def band(self):
        """The band of this corner's silicon."""
        return band.for_silicon(self.process, self.capacitors)

    def compose(self, deck, params=None, extra=()):
        """The deck with the corner's header and cells; params are .param overrides,
        except "options", which replaces the deck's .options line; extra lines
        (sources that the runner writes) go before .end."""
        params = dict(params or {})
        options = params.pop("options", None)
        lines = (ROOT / deck).read_text().splitlines()
        body = [
            lines[0],
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {spice.STDCELL}",
        ]
        for line in lines[1:]:
            if line.strip().lower() == ".end":
                break
            if options is not None and line.strip().lower().startswith(".options"):
                line = f".options {options}"
            body.extend(inline(line))
        for name, value in params.items():
            body.append(f".param {name}={value}")
        body.extend(extra)
        body.append(".end")
        return "\n".join(body) + "\n"

    def run(self, deck, name, params=None, timeout=3600, extra=()):
        """Run one deck in SIGNOFF_DIR/name; return (log, folder)."""
        folder = self.folder / name
        log = spice.run(self.compose(deck, params, extra), folder, name="run", timeout=timeout)
        return log, folder


def capacitor_corner(header):
    """The cap_cmim corner (typ, wcs or bcs) that a corner header loads; a mismatch sample
    loads the same corner with _mismatch added."""
    found = re.findall(r"^\s*\.lib\s+\S*cornerCAP\.lib\s+cap_([a-z]+?)(?:_mismatch)?\s*$", header,
                       re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise SystemExit(f"corner header loads {len(found)} capacitor corners, one needed")
    return found[0].lower()


def inline(line):
    """A project include is written out in place, as signoff does for decks, so
    that $ROOT in it reaches the d_cosim model; kit includes stay as they are."""
    match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
    if not match or os.path.isabs(match.group(1)):
        return [line]
    path = ROOT / match.group(1)
    if not path.is_file():
        raise SystemExit(f"{path}: missing")
    lines = [f"* {match.group(1)}"]
    for inner in path.read_text().splitlines():
        lines.extend(inline(inner))
    return lines


def figures(log):
    """The name = number lines that a deck echoed."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def tank_frequency(folder, start, stop, file="tank.dat"):
    data = freq.load(pathlib.Path(folder) / file)
    t = data["time"]
    return freq.frequency(t, data["v(tank_p)"] - data["v(tank_n)"], start, stop)


def tank_amplitude(folder, start, stop, file="tank.dat"):
    """Peak of the differential tank voltage over [start, stop]."""
    data = freq.load(pathlib.Path(folder) / file)
    t = data["time"]
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise ValueError(f"{folder}: no samples between {start!r} and {stop!r} s")
    return float(abs(data["v(tank_p)"][inside] - data["v(tank_n)"][inside]).max())


def print_usage():
    """CPU seconds of every simulator run so far and the time points that they reported."""
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.1f}")
    print(f"time_points = {spice.TIME_POINTS['points']}")
