"""worst() on unequal values in both orders and both senses."""
import numpy as np
import pytest

from meas import MeasError
from meas.pick import worst


@pytest.mark.parametrize("values, sense, want", [
    ([1.0, 5.0], "max", (1, 5.0)),
    ([5.0, 1.0], "max", (0, 5.0)),
    ([1.0, 5.0], "min", (0, 1.0)),
    ([5.0, 1.0], "min", (1, 1.0)),
    ([-3.0, -1.0, -2.0], "max", (1, -1.0)),
    ([-2.0, -1.0, -3.0], "min", (2, -3.0)),
])
def test_worst(values, sense, want):
    assert worst(values, sense) == want


@pytest.mark.parametrize("values, sense", [
    ([], "max"), ([1.0, np.nan], "max"), ([1.0, np.inf], "min"), ([1.0, 2.0], "worst"),
])
def test_worst_rejects(values, sense):
    with pytest.raises(MeasError):
        worst(values, sense)
