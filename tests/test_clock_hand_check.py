import pytest

from bench_modules import load


hand = load("clock_hand_check.py")
kit = load("kit.py")


def rows(delays, count=4, period=50e-9):
    """CLK toggling every half period from 10 ns, and one column a tap following it."""
    table = []
    for index in range(0, int((10e-9 + count * period / 2) / 10e-12) + 1):
        at = index * 10e-12
        row = [at]
        for delay in (0.0, *delays):
            shifted = at - 10e-9 - delay
            row.append(0.0 if shifted < 0 else float(int(shifted / (period / 2)) % 2 == 0))
        table.append(row)
    return table


def test_tap_delays_follow_each_clock_edge():
    found = hand.tap_delays(rows((0.5e-9, 3e-9, 1e-9)), 0.5, 5e-9, 4)
    assert found == pytest.approx([0.5e-9, 3e-9, 1e-9], abs=20e-12)


def test_tap_delays_without_enough_edges_fail():
    with pytest.raises(ValueError, match="CLK crosses 0.5 V only"):
        hand.tap_delays(rows((1e-9,), count=2), 0.5, 5e-9, 4)
    table = [row[:2] + [0.0] for row in rows((1e-9,))]
    with pytest.raises(ValueError, match="does not follow"):
        hand.tap_delays(table, 0.5, 5e-9, 4)


def test_resistor_by_the_kit_formula():
    # 2000 Ohm a square over 0.2712 um of body, two heads of 110.4 Ohm
    assert hand.resistance(100.0) == pytest.approx(737.6e3, rel=1e-3, abs=0)
    assert hand.resistance(26.0) - hand.resistance(16.0) == pytest.approx(
        2000 * 10 / hand.WIDTH_BODY, rel=1e-9, abs=0)


def test_far_end_holds_half_the_resistor_capacitance():
    # 0.106 fF/um2 over 0.294 um by 102.08 um, halved
    assert hand.poly_end_cap(100.0) == pytest.approx(1.5906e-15, rel=1e-3, abs=0)


def test_stage_delay_grows_with_length_and_load():
    short = hand.stage_delay(20.0, 4e-15)
    assert hand.stage_delay(40.0, 4e-15) > short
    assert hand.stage_delay(20.0, 8e-15) > short
    expected = 0.69 * hand.resistance(20.0) * (4e-15 + hand.poly_end_cap(20.0)) + hand.GATES
    assert short == pytest.approx(expected, rel=1e-12, abs=0)


def test_stage_load_counts_the_mos_load():
    bare = hand.stage_load(0.42, 0.84, 0.65, (0.0, 0.0))
    loaded = hand.stage_load(0.42, 0.84, 0.65, (1.0, 1.0))
    assert loaded - bare == pytest.approx(hand.MOS_LOAD_SHARE * hand.COX * 1e-12,
                                           rel=1e-6, abs=0)


def test_stage_load_without_a_mos_load():
    # oxide 6.815 fF, overlap 0.441 fF and wiring 1.5 fF
    assert hand.stage_load(0.42, 0.84, 0.65, (0.0, 0.0)) == pytest.approx(8.756e-15, rel=1e-3,
                                                                          abs=0)


def test_stage_load_with_two_lengths():
    # the receiver: nfet 0.42/1.0 and pfet 0.42/0.15, oxide 4.019 fF and overlap 0.294 fF
    found = hand.stage_load(0.42, 0.42, (1.0, 0.15), (0.0, 0.0), wiring=0.0)
    assert found == pytest.approx(4.313e-15, rel=1e-3, abs=0)


def test_hand_check_deck_uses_klu():
    deck = hand.TRAN_DECK.format(combined=kit.COMBINED, netlist="cell.spice", vdd=1.8, first=1e-8,
                                 high=2.49e-8, period=5e-8, stop=1.6e-7, taps="v(x1.y0)")
    assert kit.uses_klu(deck)
