import pathlib

import pytest

from hallock import band, bench, preset
from hallock.command import pll_stability, startup

CASES = pathlib.Path(__file__).parent / "cases"


class FakeCorner:
    """Stands in for signoff's corner: records each run and writes what the deck would."""

    def __init__(self, folder, process="ss", vdd=1.08, files=None, capacitors="wcs"):
        self.folder = pathlib.Path(folder)
        self.process = process
        self.capacitors = capacitors
        self.vdd = vdd
        self.files = files or {}
        self.runs = []

    def run(self, deck, name, params=None, timeout=3600, extra=()):
        self.runs.append((deck, name, dict(params or {}), list(extra)))
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for target, case in self.files.items():
            (folder / target).write_text((CASES / case).read_text())
        return "", folder

    @property
    def band(self):
        return band.for_silicon(self.process, self.capacitors)


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return figures


# start-up

def test_startup_enables_in_the_band_of_the_silicon(tmp_path, monkeypatch, capsys):
    corner = FakeCorner(tmp_path, process="ss")
    monkeypatch.setattr(bench, "Corner", lambda: corner)
    monkeypatch.setattr(band, "SILICON_BAND", {("tt", "typ"): 1, ("ss", "wcs"): 2, ("ff", "bcs"): 1})
    monkeypatch.setattr(startup.startup, "figures", lambda folder, vdd: {"t90_ns": 21.5})
    startup.main()

    (deck, _, params, extra), = corner.runs
    assert deck == "benches/startup.sp"
    assert (params["band0"], params["band1"]) == (0, 1)
    assert float(params["vctrl_enable"]) == pytest.approx(0.55)
    figures = printed(capsys)
    assert figures["band"] == 2
    assert figures["vctrl_v"] == pytest.approx(0.55)
    assert figures["t90_ns"] == pytest.approx(21.5)

    # the noise current ends at NOISE_STOP with a zero
    last = extra[-2].split()[-2:]
    assert float(last[0]) == pytest.approx(startup.NOISE_STOP, rel=1e-3)
    assert float(last[1]) == 0


def test_startup_without_a_band_for_the_process_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "Corner", lambda: FakeCorner(tmp_path, process="sf"))
    with pytest.raises(ValueError):
        startup.main()


# pll stability

FOUND = 0.44
KVCO = 0.9e9


def pll_run(tmp_path, monkeypatch, kvco=KVCO):
    # the search ends 0.3 MHz above the target, on the same line as the gain run
    corner = FakeCorner(tmp_path, files={"pump.dat": "pll_pump.data",
                                         "vctrl_ac.dat": "pll_vctrl_ac.data"})
    monkeypatch.setattr(bench, "Corner", lambda: corner)
    monkeypatch.setattr(preset, "search", lambda corner, target, step, tolerance: preset.Preset(
        band=1, vctrl=FOUND, frequency=target + 0.3e6, step=step))
    levels = []

    def free_frequency(corner, name, code, vctrl, step, stop, window, deck=None, params=None):
        levels.append((code, vctrl, step, stop, window))
        return 5.2e9 + 0.3e6 + kvco * (vctrl - FOUND)

    monkeypatch.setattr(preset, "free_frequency", free_frequency)
    pll_stability.main()
    return corner, levels


def test_pll_gain_is_centred_below_the_vctrl_found(tmp_path, monkeypatch, capsys):
    corner, levels = pll_run(tmp_path, monkeypatch)
    span = pll_stability.GAIN_SPAN
    assert levels == [(1, pytest.approx(FOUND - span), pll_stability.STEP, preset.SEARCH_STOP,
                       preset.SEARCH_WINDOW)]

    (deck, _, params, _), = corner.runs
    assert deck == "benches/pll_stability.sp"
    assert float(params["vctrl_lock"]) == pytest.approx(FOUND - span / 2, abs=1e-6)
    assert (params["band0"], params["band1"]) == (1, 0)

    figures = printed(capsys)
    assert figures["kvco_ghz_per_v"] == pytest.approx(0.9, rel=1e-4)
    assert figures["vctrl_lock_v"] == pytest.approx(FOUND - span / 2, abs=1e-5)
    assert figures["vctrl_found_v"] == pytest.approx(FOUND, abs=1e-5)
    assert figures["icp_ua"] == pytest.approx(52, rel=1e-3)
    assert 30 < figures["phase_margin_deg"] < 70


def test_pll_falling_gain_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError):
        pll_run(tmp_path, monkeypatch, kvco=-0.9e9)
