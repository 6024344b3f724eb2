import pytest

from lnameas.bias import farthest_from_zero


@pytest.mark.parametrize("pair", [(7.7, -13.5), (-13.5, 7.7)])
def test_worse_side_in_either_order(pair):
    assert farthest_from_zero(pair) == -13.5


@pytest.mark.parametrize("pair", [(24.7, -4.3), (-4.3, 24.7)])
def test_sign_is_kept(pair):
    assert farthest_from_zero(pair) == 24.7


@pytest.mark.parametrize("values", [[], [float("nan"), 1.0], ["garbled", 2.0]])
def test_missing_or_garbled_fails(values):
    with pytest.raises(ValueError):
        farthest_from_zero(values)
