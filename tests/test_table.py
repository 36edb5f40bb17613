import math

import pytest

from rumle import table


def test_antisymmetric_and_falling():
    entries = table.table(0.4, 0.8)
    assert len(entries) == 17
    assert entries[8] == 0
    assert all(entries[n] == -entries[16 - n] for n in range(17))
    assert all(later <= earlier for earlier, later in zip(entries, entries[1:]))


def test_ends_at_the_bound():
    # the residue is DAC minus input, so no ones means the DAC is above the input
    entries = table.table(0.4, 0.8)
    assert entries[0] == round(0.8 * 16)
    assert entries[16] == -round(0.8 * 16)


def test_search_matches_closed_form():
    for sigma in (0.3, 0.52):
        for ones in range(17):
            assert table.estimate(ones, sigma, 0.8) == pytest.approx(table.closed_form(ones, sigma, 0.8), abs=1e-3)


def test_twelve_ones():
    # 12 of 16: 0.674 sigma below the DAC level
    assert table.estimate(12, 0.4, 0.8) == pytest.approx(-0.4 * 0.6745, abs=2e-3)
    assert table.table(0.4, 0.8)[12] == -4


def test_scales_with_sigma():
    assert table.estimate(10, 0.6, 2.0) == pytest.approx(2 * table.estimate(10, 0.3, 2.0), rel=0.01)


@pytest.mark.parametrize("sigma, bound", [(0, 0.8), (-0.4, 0.8), (0.4, 0), (math.nan, 0.8)])
def test_bad_arguments(sigma, bound):
    with pytest.raises(ValueError):
        table.table(sigma, bound)


def test_generated_file_is_current(tmp_path):
    from pathlib import Path
    committed = Path(__file__).parents[1] / "rtl" / "rumle_table.svh"
    sigma = table.SIGMA_COMPARATOR_LSB / table.ALPHA
    assert committed.read_text() == table.verilog(table.controller_tables(), sigma, table.BOUND_LSB)


# ONE TABLE FOR EACH COUNT

@pytest.mark.parametrize("setting, repeats", sorted(table.REPEAT_COUNTS.items()))
def test_controller_table_at_each_count(setting, repeats):
    entries = table.controller_tables()[setting]
    assert entries == table.controller_table(repeats)
    assert len(entries) == repeats + 1
    assert all(entries[n] == -entries[repeats - n] for n in range(repeats + 1))
    assert all(later <= earlier for earlier, later in zip(entries, entries[1:]))
    if repeats:
        # The ends sit at the bound, and a lone one is a smaller estimate than none unless its
        # probit lies beyond the bound too (48 repeats at the nominal noise).
        assert entries[0] == 13 and entries[-1] == -13
        sigma = table.SIGMA_COMPARATOR_LSB / table.ALPHA
        if table.closed_form(1, sigma, table.BOUND_LSB, repeats) < table.BOUND_LSB:
            assert 0 < entries[1] < entries[0]
        else:
            assert entries[1] == entries[0]


def test_no_repeats_estimates_zero():
    # the search would return the lower end of the bound, -13, with nothing to weigh
    assert table.controller_table(0) == [0]
    assert table.table(0.4, 0.8, 0) == [0]
    assert table.estimate(0, 0.4, 0.8, 0) == pytest.approx(-0.8)


def test_more_repeats_resolve_finer():
    # six ones of eight and 36 of 48 are the same share, so the same estimate
    eight, many = table.controller_table(8), table.controller_table(48)
    assert many[36] == eight[6]
    assert len(set(many)) > len(set(table.controller_table(16))) > len(set(eight))


def test_verilog_rejects_a_table_of_another_length():
    tables = table.controller_tables()
    tables[2] = table.controller_table(16)
    with pytest.raises(ValueError):
        table.verilog(tables, 0.34, 0.8)
    with pytest.raises(ValueError):
        table.verilog({4: [0]}, 0.34, 0.8)


def test_conversion_cycles():
    assert [table.conversion_cycles(repeats) for repeats in table.COUNTS] == [16, 24, 32, 64]
    for wrong in (12, True, -16):
        with pytest.raises(ValueError, match="not a REP setting"):
            table.conversion_cycles(wrong)
