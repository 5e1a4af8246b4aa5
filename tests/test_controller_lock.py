import re

import pytest

from hallock import icarus

SETTLE_PERIODS = [32, 64, 128, 256]
QUIET_PERIODS = 16
# two 22.5 degree steps of the divided phase over the quiet and settle periods
RESOLVABLE_MHZ = [2 * 5200 / 16 / (QUIET_PERIODS + periods) for periods in SETTLE_PERIODS]
CHECK_PERIODS = 5
T_REF_NS = 1e3 / 81.25
CASE = re.compile(
    r"^case (\w+): code=(\d) d_mhz=([+-]\d+\.\d{4}) ratio=([+-]\d+\.\d{2}) pull_mhz=(\d+) "
    r"reset_ns=(\d\.\d{2}) closed_periods=(\d+) locked_periods=(\d+) open_periods=(\d+) "
    r"settle_entries=(\d+) settle_longest=(\d+) result=(held|locked)$", re.MULTILINE)


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return icarus.run("controller_lock_tb", tmp_path_factory.mktemp("controller_lock_tb"))


def figure(log, name):
    return icarus.count(log, name)


def cases(log):
    found = {}
    for match in CASE.finditer(log):
        name, code = match[1], int(match[2])
        assert (name, code) not in found, f"case {name} at code {code} printed twice"
        found[name, code] = {
            "d_mhz": float(match[3]), "ratio": float(match[4]), "pull_mhz": int(match[5]),
            "closed": int(match[7]), "locked": int(match[8]), "open": int(match[9]),
            "entries": int(match[10]), "longest": int(match[11]), "result": match[12],
        }
    lines = [line for line in log.splitlines() if line.startswith("case ") and "result=" in line]
    assert len(lines) == len(found), "a case line is garbled"
    return found


def test_no_failed_check(log):
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert figure(log, "failures") == 0


def test_outputs_known(log):
    assert figure(log, "unknown_outputs") == 0


@pytest.mark.parametrize("code", range(4))
def test_resolvable_error_printed(log, code):
    found = re.findall(rf"^resolvable error, settle code {code} \({SETTLE_PERIODS[code]} periods\): "
                       r"(\d+\.\d{3}) MHz$", log, re.MULTILINE)
    assert len(found) == 1
    assert float(found[0]) == pytest.approx(RESOLVABLE_MHZ[code], abs=5e-4)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("code", range(4))
def test_held_off_frequency(log, code, sign):
    name = "above_fast" if sign > 0 else "above_slow"
    case = cases(log)[name, code]
    assert case["result"] == "held"
    assert case["pull_mhz"] == 0
    assert case["ratio"] == pytest.approx(1.5 * sign)
    assert case["d_mhz"] == pytest.approx(1.5 * sign * RESOLVABLE_MHZ[code], abs=1e-4)
    window = QUIET_PERIODS + SETTLE_PERIODS[code]
    assert case["closed"] >= 4 * window
    assert case["locked"] == 0
    assert case["open"] == 0
    # the phase held through the quiet count and moved in settle
    assert case["entries"] >= 1
    assert case["longest"] < SETTLE_PERIODS[code]


@pytest.mark.parametrize("name", ["on_aligned", "on_ref_ahead", "on_ref_behind", "on_slow_path", "on_tail_dither",
                                  *(f"lost_edge_{index}" for index in range(8))])
def test_locks_on_frequency(log, name):
    ((code, case),) = [(code, case) for (found, code), case in cases(log).items() if found == name]
    assert case["result"] == "locked"
    assert case["ratio"] == 0
    assert case["locked"] == 0
    assert case["closed"] >= QUIET_PERIODS + SETTLE_PERIODS[code] + CHECK_PERIODS
    assert case["longest"] == SETTLE_PERIODS[code]
    ahead = re.findall(rf"^case {name}: reference ahead at lock ([+-]\d+\.\d{{3}}) ns$", log, re.MULTILINE)
    assert len(ahead) == 1


def test_static_phase_both_ways(log):
    ahead = {name: float(value) for name, value in
             re.findall(r"^case (\w+): reference ahead at lock ([+-]\d+\.\d{3}) ns$", log, re.MULTILINE)}
    assert ahead["on_ref_ahead"] > 0.4
    assert ahead["on_ref_behind"] < -0.4


def test_first_divider_edge_within_a_quarter(log):
    lags = re.findall(r"^case \w+: code=\d first divider edge (-?\d+\.\d{3}) ns after the reference$",
                      log, re.MULTILINE)
    assert len(lags) == len(cases(log))
    for lag in map(float, lags):
        assert 0 <= lag < 16e3 / 5200 / 4


LOST_EDGE = re.compile(
    r"^case (lost_edge_\d): lead_ns=(\d\.\d{3}) retime=([01]{4}) up_ns=(\d+\.\d{3}) "
    r"activity_clk_ns=(\d+\.\d{3}) activity_ns=(\d+\.\d{3}) acted_edge=(\d+) returns=(\d+) "
    r"pfd_en_back_ps=(-?\d+)$", re.MULTILINE)


def lost_edges(log):
    found = LOST_EDGE.findall(log)
    lines = [line for line in log.splitlines() if line.startswith("case lost_edge_") and "lead_ns=" in line]
    assert len(lines) == len(found), "a lost edge line is garbled"
    return found


def test_lost_edge_returns_to_acquire(log):
    found = lost_edges(log)
    assert len(found) == 8
    # clk_i phases across a whole cycle, which reach every retimed divider copy
    assert {retime for _, _, retime, *_ in found} == {"1000", "0100", "0010", "0001"}
    for _, _, _, up_ns, clk_ns, activity_ns, acted, returns, back_ps in found:
        # up is held from the reference edge until pfd_en falls half a period later
        assert float(up_ns) == pytest.approx(T_REF_NS / 2, abs=0.01)
        assert T_REF_NS < float(clk_ns) < 2 * T_REF_NS
        assert float(activity_ns) == pytest.approx(3 * T_REF_NS, abs=0.01)
        assert int(acted) == 4
        assert int(returns) == 1
        assert int(back_ps) == round(T_REF_NS / 2 * 1e3)


def test_check_covers_the_activity_latency(log):
    latency = figure(log, "activity latency")
    assert latency == max(int(acted) for *_, acted, _, _ in lost_edges(log))
    assert latency == 4
    assert figure(log, "check periods") == latency + 1 == CHECK_PERIODS


def test_pfd_en_on_falling_edges_and_off_when_locked(log):
    assert figure(log, "pfd_en edges") >= 40
    assert figure(log, "pfd_en edges off a falling reference edge") == 0
    assert figure(log, "locked samples") >= 100
    assert figure(log, "pfd_en high with locked") == 0
