import pytest

from bench_modules import load


hand = load("clock_hand_check.py")


def rows(delay_rise, delay_fall):
    """An input step up at 1 ns and down at 11 ns, the output following after the delays."""
    table = []
    for index in range(0, 2001):
        at = index * 10e-12
        source = 1.0 if 1e-9 <= at < 11e-9 else 0.0
        output = 1.0 if 1e-9 + delay_rise <= at < 11e-9 + delay_fall else 0.0
        table.append([at, source, output])
    return table


@pytest.mark.parametrize("rise, fall", [(1.2e-9, 2.0e-9), (2.0e-9, 1.2e-9)])
def test_element_delays_each_way(rise, fall):
    found = hand.element_delays(rows(rise, fall), 0.5)
    assert found == pytest.approx((rise, fall), abs=20e-12)


def test_element_delays_without_an_output_edge():
    table = [[row[0], row[1], 0.0] for row in rows(1e-9, 1e-9)]
    with pytest.raises(ValueError, match="never crosses"):
        hand.element_delays(table, 0.5)


def test_hand_delay_scales_with_load_and_current():
    base, fall, rise = hand.hand_delay(80e-6, 40e-6, 10e-15, 4, vdd=1.8)
    assert rise == pytest.approx(2 * fall)
    assert base == pytest.approx(2 * (fall + rise))
    doubled, _, _ = hand.hand_delay(80e-6, 40e-6, 20e-15, 4, vdd=1.8)
    assert doubled == pytest.approx(2 * base)


def test_stage_load_counts_the_mos_load():
    bare = hand.stage_load(0.42, 0.84, 0.65, (0.0, 0.0))
    loaded = hand.stage_load(0.42, 0.84, 0.65, (1.0, 1.0))
    assert loaded - bare == pytest.approx(hand.MOS_LOAD_SHARE * hand.COX * 1e-12)
