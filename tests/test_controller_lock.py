import re

import pytest

from hallock import icarus

SETTLE_PERIODS = [32, 64, 128, 256]
QUIET_PERIODS = 16
# two 22.5 degree steps of the divided phase over the quiet and settle periods
RESOLVABLE_MHZ = [2 * 5200 / 16 / (QUIET_PERIODS + periods) for periods in SETTLE_PERIODS]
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


@pytest.mark.parametrize("name", ["on_aligned", "on_ref_ahead", "on_ref_behind", "on_slow_path", "on_tail_dither"])
def test_locks_on_frequency(log, name):
    ((code, case),) = [(code, case) for (found, code), case in cases(log).items() if found == name]
    assert case["result"] == "locked"
    assert case["ratio"] == 0
    assert case["locked"] == 0
    assert case["closed"] >= QUIET_PERIODS + SETTLE_PERIODS[code]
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
