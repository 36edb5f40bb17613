import pytest

from rumle import fullscale

INPUTS = [-520.0, -486.4, 0.3, 486.4, 520.0]


def test_clean_run():
    assert fullscale.judge(INPUTS, [0, 250, 8200, 16100, 16383], [1, 0, 0, 0, 1]) == (0, 0)


def test_inside_clipped_counts():
    # 486.4 LSB with OVR set, and -486.4 LSB at code 0
    assert fullscale.judge(INPUTS, [0, 0, 8200, 16100, 16383], [1, 0, 0, 1, 1]) == (2, 0)


def test_beyond_needs_the_flag():
    assert fullscale.judge(INPUTS, [0, 250, 8200, 16100, 16383], [1, 0, 0, 0, 0]) == (0, 1)


def test_beyond_needs_its_own_rail():
    # both inputs beyond full scale clip at the wrong end
    assert fullscale.judge(INPUTS, [16383, 250, 8200, 16100, 0], [1, 0, 0, 0, 1]) == (0, 2)


def test_run_without_a_beyond_input_fails():
    with pytest.raises(ValueError):
        fullscale.judge([-486.4, 486.4], [250, 16100], [0, 0])


def test_unpaired_lists_fail():
    with pytest.raises(ValueError):
        fullscale.judge(INPUTS, [0, 250, 8200, 16100], [1, 0, 0, 0, 1])
