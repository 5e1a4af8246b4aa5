import re

import pytest

from hallock import icarus


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    return icarus.run("controller_start_tb", tmp_path_factory.mktemp("controller_start_tb"))


def figure(log, name):
    return icarus.count(log, name)


def test_no_failed_check(log):
    failed = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failed, "\n".join(failed)
    assert figure(log, "failures") == 0


def test_outputs_known(log):
    assert figure(log, "unknown_outputs") == 0


@pytest.mark.parametrize("periods", [32, 64, 128, 256])
def test_settle_count_reached(log, periods):
    assert f"ok   settle periods: {periods}" in log


def test_pd_follows_en(log):
    for line in ("ok   ps from en rising to pd low: 0",
                 "ok   ps from en falling to pd high: 0",
                 "ok   periods from en to pd low: 0",
                 "ok   periods from en low to pd high: 0",
                 "ok   ps from reset release to pd low: 0"):
        assert line in log
    # the state machine still leaves off on the synchronised en
    assert "ok   periods from en to pfd_en high: 2" in log
    assert "ok   periods from en low to off: 3" in log


def test_reset_with_clocks_stopped(log):
    assert "ok   reset, no clock edge yet: pd loop_closed cp_en mute locked pfd_en = 100100" in log
    assert "ok   div after reset: 0" in log
    assert "ok   prescaler edges while pd was high: 0" in log


def test_sequence_checked(log):
    for line in ("ok   prescaler edges while pd was high: 0",
                 "ok   cp_en falls after loop_closed by: 1",
                 "ok   loop_closed rises after cp_en by: 1",
                 "ok   first divider edge lags the reference by under a quarter cycle: 1",
                 "ok   divider edges off the start phase: 0",
                 "ok   guard periods before unmute: 8",
                 "ok   periods from a pulse in settle to check: 53",
                 "ok   check: pd loop_closed cp_en mute locked pfd_en = 011100",
                 "ok   check, last period: pd loop_closed cp_en mute locked pfd_en = 011100",
                 "ok   periods from pfd_en low to the hold opening: 6",
                 "ok   locked rises as the loop opens, periods apart: 0",
                 "ok   open: pd loop_closed cp_en mute locked pfd_en = 001110",
                 "ok   receive: pd loop_closed cp_en mute locked pfd_en = 000010",
                 "ok   receive after long pulses"):
        assert line in log
    assert figure(log, "div_periods") >= 100


def test_first_edge_in_every_quarter(log):
    quarter = 6.152 / 8
    found = re.findall(r"^clk_i (\d+\.\d{3}) ns after the reference, quarter (\d): "
                       r"first divider edge (-?\d+\.\d{3}) ns late, retime [01]{4}$", log, re.MULTILINE)
    assert len(found) >= 8
    assert {int(index) for _, index, _ in found} == {0, 1, 2, 3}
    for _, _, lag in found:
        assert 0 <= float(lag) < quarter
    assert len(re.findall(r"^ok   first divider edge lags the reference by under a quarter cycle: 1$",
                          log, re.MULTILINE)) == len(found) + 5
