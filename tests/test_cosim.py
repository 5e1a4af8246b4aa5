import pathlib
import resource
import shutil
import subprocess

import numpy as np
import pytest

from hallock import freq, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "controller_cosim.sp"
VDD = 1.2
F_CLK = 1 / 3.07692e-9
T_REF = 12.3077e-9
STOP = 800e-9
RESET_RELEASE = 5.1e-9


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} not found")


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    tool("iverilog")
    tool("ngspice")

    # the deck names the model from $ROOT, here a fresh build of the sources
    root = tmp_path_factory.mktemp("cosim")
    if str(root) != str(root).lower():
        pytest.fail(f"ngspice lowercases sim_args, so {root} cannot be used")
    (root / "build" / "rtl").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "rtl" / "controller_cosim"),
                    str(ROOT / "rtl" / "controller_cosim.sv"), str(ROOT / "rtl" / "controller.sv")],
                   check=True, capture_output=True, text=True, timeout=120)

    title, body = DECK.read_text().split("\n", 1)
    deck = f"{title}\n{spice.header('tt')}.include {spice.STDCELL}\n{body.replace('$ROOT', str(root))}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck, root / "run", timeout=900)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"co-simulation CPU time = {seconds:.1f} s")
    assert "Unable to open" not in log

    data = freq.load(root / "run" / "controller_cosim.data")
    data = {name.removeprefix("v(").removesuffix(")"): value for name, value in data.items()}
    assert data["time"][-1] == pytest.approx(STOP, rel=1e-6)
    return data


def edges(waves, name, rising):
    """Edges after the reset is released; before it the outputs are unknown and the
    bridges hold them at mid-supply, which an inverting output cell may turn either way."""
    times = freq.crossings(waves["time"], waves[name] - VDD / 2, rising=rising)
    return times[times > RESET_RELEASE]


def level(waves, name, at):
    return np.interp(at, waves["time"], waves[name]) > VDD / 2


def test_div_is_clock_over_4(waves):
    t, v = waves["time"], waves["div"] - VDD / 2
    assert freq.frequency(t, v, 150e-9, 690e-9) == pytest.approx(F_CLK / 4, rel=1e-4)
    middle, f = freq.track(t, v)
    assert np.allclose(f[middle > 150e-9], F_CLK / 4, rtol=1e-2)


def test_pd_falls_after_en(waves):
    (en_rises,) = edges(waves, "en", rising=True)
    (pd_falls,) = edges(waves, "pd", rising=False)
    assert level(waves, "pd", en_rises)
    assert 3 * T_REF < pd_falls - en_rises < 6 * T_REF
    assert len(edges(waves, "pd", rising=True)) <= 1


def test_sequence_through_the_bridges(waves):
    (pd_falls,) = edges(waves, "pd", rising=False)
    (loop_rises,) = edges(waves, "loop_closed", rising=True)
    (loop_falls,) = edges(waves, "loop_closed", rising=False)
    (cp_rises,) = edges(waves, "cp_en", rising=True)
    (cp_falls,) = edges(waves, "cp_en", rising=False)
    (locked_rises,) = edges(waves, "locked", rising=True)

    assert 2 * T_REF - 0.5e-9 < cp_rises - pd_falls < 4 * T_REF + 0.5e-9
    assert loop_rises - cp_rises == pytest.approx(T_REF, abs=0.5e-9)
    assert locked_rises - loop_rises == pytest.approx(49 * T_REF, abs=0.5e-9)
    # the hold gate opens on the falling reference edge, half a period after lock is declared
    assert loop_falls - locked_rises == pytest.approx(T_REF / 2, abs=0.5e-9)
    assert cp_falls - loop_falls == pytest.approx(T_REF / 2, abs=0.5e-9)

    after_reset = waves["time"] > RESET_RELEASE
    assert np.all(waves["mute"][after_reset] > VDD / 2)
    for name in ("data", "data_valid"):
        assert np.all(waves[name][after_reset] < VDD / 2)
