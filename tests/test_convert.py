from pathlib import Path

import pytest

from rumle import convert, waves

CASES = Path(__file__).parent / "cases"


def columns_of(name):
    return waves.read_table(CASES / name)


def test_drift_known_answer():
    # three conversions: +0.25, -0.5 and +0.01 LSB over the repeats, with input steps of +200, -400
    # and 0 LSB between the first and the last repeat, and a comparator kick that grows in each low phase
    drifts, changes = convert.repeat_drift(columns_of("convert_drift.txt"))
    assert drifts == pytest.approx([0.25, -0.5, 0.01], abs=1e-4)
    assert changes == pytest.approx([200, -400, 0], abs=1e-3)


def test_drift_read_before_the_edge():
    # read inside the low phase, the growing kick would add about 12.8 LSB
    drifts, _ = convert.repeat_drift(columns_of("convert_drift.txt"), before=-3e-9)
    assert drifts[0] > 10


def test_feedthrough_known_answer():
    coupling, rest = convert.feedthrough([0.25, -0.5, 0.01], [200, -400, 0])
    assert coupling == pytest.approx(1.25e-3, rel=1e-6)
    assert rest == pytest.approx([0, 0, 0.01], abs=1e-9)


def test_feedthrough_sign():
    coupling, _ = convert.feedthrough([-0.25, 0.5], [200, -400])
    assert coupling == pytest.approx(-1.25e-3, rel=1e-6)


def test_feedthrough_needs_an_input_step():
    # a 5 LSB change is too small to size the coupling, and the whole drift is left
    coupling, rest = convert.feedthrough([0.01, -0.02], [5, 0])
    assert coupling is None
    assert rest == pytest.approx([0.01, -0.02])


def test_feedthrough_unpaired_fails():
    with pytest.raises(ValueError):
        convert.feedthrough([0.01, -0.02], [100])


def test_largest_magnitude_either_order():
    assert convert.largest([0.25, -0.5]) == pytest.approx(0.5)
    assert convert.largest([-0.5, 0.25]) == pytest.approx(0.5)
    assert convert.largest([0.5, -0.25]) == pytest.approx(0.5)
    assert convert.largest([-0.25, 0.5]) == pytest.approx(0.5)


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        convert.largest([])


def test_missing_clock_edge_fails():
    with pytest.raises(ValueError, match="25 comparator clock edges"):
        convert.repeat_drift(columns_of("convert_drift_short.txt"))


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        convert.repeat_drift(columns_of("convert_drift_garbled.txt"))


def test_missing_top_plate_fails():
    columns = columns_of("convert_drift.txt")
    del columns["v(xadc.topn)"]
    with pytest.raises(ValueError, match="topn"):
        convert.repeat_drift(columns)


def test_no_conversion_fails():
    columns = columns_of("convert_drift.txt")
    columns["v(drdy)"] = columns["v(drdy)"] * 0
    with pytest.raises(ValueError):
        convert.repeat_drift(columns)
