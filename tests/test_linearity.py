import numpy as np
import pytest

from rumle import linearity


def test_code_density_of_a_wide_and_a_narrow_code():
    counts = np.full(linearity.CODES, 100)
    counts[0] = counts[-1] = 5000
    counts[300], counts[301] = 150, 50
    dnl, inl = linearity.code_density(counts)
    assert dnl[299] == pytest.approx(0.5) and dnl[300] == pytest.approx(-0.5)
    assert np.delete(dnl, [299, 300]) == pytest.approx(0.0)
    assert inl[299] == pytest.approx(0.25) and inl[300] == pytest.approx(0.25)
    assert inl.min() == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)


def test_empty_histogram_fails():
    with pytest.raises(ValueError):
        linearity.code_density(np.zeros(linearity.CODES))


def test_short_histogram_fails():
    with pytest.raises(ValueError):
        linearity.code_density(np.full(1000, 100))
