import numpy as np
import pytest

from flatnetdrive.solver import CrossingError, crossing

TIME = [0.0, 1.0, 2.0, 3.0]


def test_interpolates_between_points():
    assert crossing([1e-9, 3e-9], [0.2, 1.0], 0.6, rising=True) == pytest.approx(2e-9)
    assert crossing([0.0, 4.0], [1.2, 0.0], 0.9, rising=False) == pytest.approx(1.0)


# the higher peak first, then the higher peak last
@pytest.mark.parametrize("values, first, last", [
    ([0.0, 0.8, 0.1, 0.6], 0.625, 2.8),
    ([0.0, 0.6, 0.1, 0.8], 0.5 / 0.6, 2 + 0.4 / 0.7),
])
def test_first_and_last(values, first, last):
    assert crossing(TIME, values, 0.5, rising=True) == pytest.approx(first)
    assert crossing(TIME, values, 0.5, rising=True, last=True) == pytest.approx(last)
    falling = -np.array(values)
    assert crossing(TIME, falling, -0.5, rising=False) == pytest.approx(first)
    assert crossing(TIME, falling, -0.5, rising=False, last=True) == pytest.approx(last)


def test_direction():
    values = [1.0, 0.0, 1.0]
    assert crossing(TIME[:3], values, 0.25, rising=False) == pytest.approx(0.75)
    assert crossing(TIME[:3], values, 0.25, rising=True) == pytest.approx(1.25)


def test_level_at_the_peak():
    assert crossing(TIME[:3], [0.0, 0.5, 0.0], 0.5, rising=True) == pytest.approx(1.0)
    assert crossing(TIME[:3], [0.0, 0.5, 0.0], 0.5 - 1e-9, rising=True) == pytest.approx(1.0, abs=1e-8)
    with pytest.raises(CrossingError, match="never rises"):
        crossing(TIME[:3], [0.0, 0.5, 0.0], 0.5 + 1e-9, rising=True)


def test_never_crosses():
    with pytest.raises(CrossingError, match="never falls"):
        crossing(TIME, [0.0, 0.3, 0.6, 0.9], 0.5, rising=False)
    with pytest.raises(CrossingError, match="never rises"):
        crossing(TIME, [0.9, 0.6, 0.3, 0.0], 0.5, rising=True)


@pytest.mark.parametrize("time, values", [
    (TIME, [0.0, 1.0, 0.0]),
    (TIME[:3], [0.0, 0.5, 1.0, 1.0]),
    ([0.0], [0.0]),
    ([], []),
])
def test_bad_arrays(time, values):
    with pytest.raises(CrossingError, match="two points or more"):
        crossing(time, values, 0.5, rising=True)
