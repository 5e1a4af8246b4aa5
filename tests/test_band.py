import pytest

from hallock import band


def test_margin_is_the_smaller_end():
    assert band.margin(5.05e9, 5.40e9) == pytest.approx(0.05e9)
    assert band.margin(4.90e9, 5.32e9) == pytest.approx(0.02e9)


def test_margin_negative_where_an_end_misses():
    assert band.margin(5.15e9, 5.40e9) == pytest.approx(-0.05e9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_choice_follows_margin_not_order(order):
    ends = {0: (5.08e9, 5.45e9), 1: (4.95e9, 5.33e9)}
    picked = band.choose({code: ends[code] for code in order})
    assert picked == 1


def test_choice_prefers_centre_over_nearest_to_carrier():
    # band 2 is nearer 5.2 GHz at mid-range but leaves little room at the top
    ends = {1: (4.98e9, 5.36e9), 2: (5.09e9, 5.31e9)}
    assert band.choose(ends) == 1


def test_no_band_fails():
    with pytest.raises(ValueError):
        band.choose({})
