import pytest

from laiquad import trim


def test_neighbour_steps_up_below_the_top_code():
    assert trim.neighbour(0) == 1
    assert trim.neighbour(54) == 55
    assert trim.neighbour(126) == 127


def test_neighbour_steps_down_from_the_top_code():
    assert trim.neighbour(127) == 126


def test_stepped_moves_one_gate_of_each_pair():
    stepped_a, stepped_b = trim.stepped([127, 40, 12, 90])
    assert stepped_a == [126, 40, 12, 90]
    assert stepped_b == [127, 40, 13, 90]


def test_unknown_argument_fails_before_any_run():
    with pytest.raises(trim.TrimError, match="unknown arguments: --runing"):
        trim.main(["--runing"])
