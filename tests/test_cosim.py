import pathlib
import re
import resource
import shutil
import subprocess

import numpy as np
import pytest

from hallock import freq, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
F_CLK = 1 / 3.07692e-9
T_REF = 12.307692e-9
STOP = 800e-9
RESET_RELEASE = 5.1e-9
QUIET_PERIODS = 16
SETTLE_PERIODS = 32
CHECK_PERIODS = 5
GUARD_PERIODS = 8
# one sampler step, 22.5 degrees of the divided period
STEP = T_REF / 16

# lock case: sg13_lv devices of the deck, kit cells included
# pfd 18, cp 19, hold 6, eleven kit inverter_1 cells 22, two inverter_4 cells 4
LOCK_DEVICES = 69
LOCK_STOP = 880e-9
LOCK_DEVICE_POINTS = 10e6


def tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} not found")


def run_case(tmp_path_factory, name):
    """Run tests/cases/<name>.sp on a fresh build of the co-simulated controller."""
    tool("iverilog")
    tool("ngspice")

    # the deck names the model from $ROOT, here a fresh build of the sources
    root = tmp_path_factory.mktemp(name.replace("_", ""))
    if str(root) != str(root).lower():
        pytest.fail(f"ngspice lowercases sim_args, so {root} cannot be used")
    (root / "build" / "rtl").mkdir(parents=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(root / "build" / "rtl" / "controller_cosim"),
                    str(ROOT / "rtl" / "controller_cosim.sv"), str(ROOT / "rtl" / "controller.sv")],
                   check=True, capture_output=True, text=True, timeout=120)

    title, body = (CASES / f"{name}.sp").read_text().split("\n", 1)
    body = body.replace("$ROOT", str(root)).replace(".include cells/", f".include {ROOT}/cells/")
    deck = f"{title}\n{spice.header('tt')}.include {spice.STDCELL}\n{body}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = spice.run(deck, root / "run", timeout=1800)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"{name}: co-simulation CPU time = {seconds:.1f} s")
    assert "Unable to open" not in log

    data = freq.load(root / "run" / f"{name}.data")
    data = {key.removeprefix("v(").removesuffix(")"): value for key, value in data.items()}
    return data, log


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    data, _ = run_case(tmp_path_factory, "controller_cosim")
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


def test_pd_follows_en(waves):
    (en_rises,) = edges(waves, "en", rising=True)
    (pd_falls,) = edges(waves, "pd", rising=False)
    assert level(waves, "pd", en_rises)
    # the bridges, the co-simulation's output delay and one kit cell, no reference period
    assert 0 < pd_falls - en_rises < 0.5e-9
    assert len(edges(waves, "pd", rising=True)) == 0


def test_sequence_through_the_bridges(waves):
    (pd_falls,) = edges(waves, "pd", rising=False)
    (pfd_rises,) = edges(waves, "pfd_en", rising=True)
    (pfd_falls,) = edges(waves, "pfd_en", rising=False)
    (loop_rises,) = edges(waves, "loop_closed", rising=True)
    (loop_falls,) = edges(waves, "loop_closed", rising=False)
    (cp_rises,) = edges(waves, "cp_en", rising=True)
    (cp_falls,) = edges(waves, "cp_en", rising=False)
    (locked_rises,) = edges(waves, "locked", rising=True)

    # the state machine leaves off on the synchronised en, and the pump waits for the divider
    assert pd_falls < pfd_rises < cp_rises
    assert 3 * T_REF < cp_rises - pd_falls < 5 * T_REF
    assert loop_rises - cp_rises == pytest.approx(T_REF, abs=0.5e-9)
    locking = QUIET_PERIODS + SETTLE_PERIODS + CHECK_PERIODS + 1
    assert locked_rises - loop_rises == pytest.approx(locking * T_REF, abs=0.5e-9)
    # the detector is disabled on the falling edge that follows settle, and the hold opens
    # on the falling edge after lock is declared, with the pump off half a period later
    assert loop_falls - pfd_falls == pytest.approx((CHECK_PERIODS + 1) * T_REF, abs=0.5e-9)
    assert loop_falls - locked_rises == pytest.approx(T_REF / 2, abs=0.5e-9)
    assert cp_falls - loop_falls == pytest.approx(T_REF / 2, abs=0.5e-9)

    after_reset = waves["time"] > RESET_RELEASE
    assert np.all(waves["mute"][after_reset] > VDD / 2)
    for name in ("data", "data_valid"):
        assert np.all(waves[name][after_reset] < VDD / 2)


# lock case: the real detector, pump and hold, with the locking reference edge on a clk_i edge

@pytest.fixture(scope="module")
def lock_run(tmp_path_factory):
    data, log = run_case(tmp_path_factory, "controller_cosim_lock")
    assert data["time"][-1] == pytest.approx(LOCK_STOP, rel=1e-6)
    return data, log


@pytest.fixture(scope="module")
def lock(lock_run):
    return lock_run[0]


def test_lock_case_cost(lock_run):
    found = re.findall(r"^Transient timepoints = (\d+)", lock_run[1], re.MULTILINE)
    assert len(found) == 1
    points = int(found[0])
    print(f"lock case: {LOCK_DEVICES} devices, {points} time points, "
          f"{LOCK_DEVICES * points / 1e6:.2f} M device-points")
    assert LOCK_DEVICES * points < LOCK_DEVICE_POINTS


def reference_edge_at_lock(lock):
    (locked_rises,) = edges(lock, "locked", rising=True)
    references = edges(lock, "ref_a", rising=True)
    return references[references < locked_rises][-1], locked_rises


def test_lock_declared_on_a_clk_i_edge(lock):
    reference, locked_rises = reference_edge_at_lock(lock)
    assert 0 < locked_rises - reference < 0.5e-9
    clk_i = np.concatenate([edges(lock, "clk_i_b", True), edges(lock, "clk_i_b", False)])
    nearest = clk_i[np.argmin(np.abs(clk_i - reference))]
    print(f"reference edge at lock {reference * 1e9:.4f} ns, clk_i edge {nearest * 1e9:.4f} ns")
    assert abs(nearest - reference) < 0.1e-9


def test_every_divider_period_at_the_detector(lock):
    divider = edges(lock, "fb_a", rising=True)
    references = edges(lock, "ref_a", rising=True)
    assert len(divider) >= 60
    # a lost output event leaves out a whole period, so every interval must be one period
    assert np.allclose(np.diff(divider), T_REF, atol=0.02e-9)
    # from its first edge on, the divider follows each reference edge within a sampler step
    following = references[references > divider[0] - STEP]
    assert len(following) == len(divider)
    lag = divider - following
    print(f"divider after the reference at the detector: {lag.min() * 1e12:.0f} to {lag.max() * 1e12:.0f} ps")
    assert np.all((lag > 0) & (lag < STEP))


def test_every_reference_domain_edge(lock):
    count = {(name, rising): len(edges(lock, name, rising))
             for name in ("close_a", "close_b_a", "cp_en_a", "pfd_en_a", "mute_a", "pd_a", "en_a", "locked",
                          "data", "data_valid")
             for rising in (True, False)}
    assert count == {
        ("close_a", True): 1, ("close_a", False): 1,
        ("close_b_a", True): 1, ("close_b_a", False): 1,
        ("cp_en_a", True): 1, ("cp_en_a", False): 1,
        ("pfd_en_a", True): 1, ("pfd_en_a", False): 1,
        ("mute_a", True): 0, ("mute_a", False): 1,
        ("pd_a", True): 0, ("pd_a", False): 1,
        ("en_a", True): 1, ("en_a", False): 0,
        ("locked", True): 1, ("locked", False): 0,
        ("data", True): 0, ("data", False): 0,
        ("data_valid", True): 0, ("data_valid", False): 0,
    }

    def one(name, rising):
        return edges(lock, name, rising)[0]

    (en_rises,) = edges(lock, "en", rising=True)
    assert 0 < one("pd_a", False) - en_rises < 0.5e-9
    assert one("en_a", True) - one("pd_a", False) == pytest.approx(0, abs=0.2e-9)
    assert one("close_b_a", False) - one("close_a", True) == pytest.approx(0, abs=0.2e-9)
    assert one("close_b_a", True) - one("close_a", False) == pytest.approx(0, abs=0.2e-9)
    assert one("close_a", True) - one("cp_en_a", True) == pytest.approx(T_REF, abs=0.5e-9)
    assert one("close_a", False) - one("pfd_en_a", False) == pytest.approx((CHECK_PERIODS + 1) * T_REF, abs=0.5e-9)
    assert one("close_a", False) - one("locked", True) == pytest.approx(T_REF / 2, abs=0.5e-9)
    assert one("cp_en_a", False) - one("close_a", False) == pytest.approx(T_REF / 2, abs=0.5e-9)
    assert one("mute_a", False) - one("locked", True) == pytest.approx(GUARD_PERIODS * T_REF, abs=0.5e-9)

    # pfd_en and the hold gate change on the falling reference edge
    falling = edges(lock, "ref_a", rising=False)
    for name, rising in (("pfd_en_a", True), ("pfd_en_a", False), ("close_a", False)):
        edge = one(name, rising)
        assert 0 < edge - falling[falling < edge][-1] < 0.5e-9


def test_vctrl_held_at_the_opening(lock):
    """vctrl on the falling reference edge that opens the hold, against one period earlier.

    Taken at the reference edge rather than at the gate, whose own charge moves vctrl by a
    few mV while it turns off; the step bench covers that step.
    """
    opening = edges(lock, "close_a", rising=False)[0]
    falling = edges(lock, "ref_a", rising=False)
    edge = falling[falling < opening][-1]
    assert opening - edge < 0.5e-9
    t, vctrl = lock["time"], lock["vctrl"]
    now, before = np.interp(edge, t, vctrl), np.interp(edge - T_REF, t, vctrl)
    print(f"vctrl at the opening {now:.5f} V, one period earlier {before:.5f} V")
    assert 0.25 < now < 0.85
    assert abs(now - before) < 2e-3
