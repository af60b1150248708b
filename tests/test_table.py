import pytest

from kuwirecalc.cells.table import TableError, lookup

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.1]
# four corners that all differ, and unequal steps inside
VALUES = [[1.0, 2.0, 7.0],
          [3.0, 5.0, 11.0],
          [13.0, 17.0, 40.0]]


def bilinear(x0, x1, y0, y1, f00, f10, f01, f11, x, y):
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return f00 * (1 - u) * (1 - v) + f10 * u * (1 - v) + f01 * (1 - u) * v + f11 * u * v


def test_on_the_grid():
    assert lookup(SLEWS, LOADS, VALUES, 0.1, 0.01) == 5.0
    assert lookup(SLEWS, LOADS, VALUES, 1.0, 0.1) == 40.0


def test_off_the_grid_in_both_axes():
    expected = bilinear(0.01, 0.1, 0.001, 0.01, 1, 3, 2, 5, 0.04, 0.007)
    assert lookup(SLEWS, LOADS, VALUES, 0.04, 0.007) == pytest.approx(expected)


def test_last_interval_in_both_axes():
    expected = bilinear(0.1, 1.0, 0.01, 0.1, 5, 17, 11, 40, 0.7, 0.03)
    assert lookup(SLEWS, LOADS, VALUES, 0.7, 0.03) == pytest.approx(expected)


def test_past_the_last_point_extends_the_last_interval():
    expected = bilinear(0.1, 1.0, 0.01, 0.1, 5, 17, 11, 40, 1.5, 0.2)
    assert lookup(SLEWS, LOADS, VALUES, 1.5, 0.2) == pytest.approx(expected)


def test_before_the_first_point_extends_the_first_interval():
    expected = bilinear(0.01, 0.1, 0.001, 0.01, 1, 3, 2, 5, 0.005, 0.0005)
    assert lookup(SLEWS, LOADS, VALUES, 0.005, 0.0005) == pytest.approx(expected)


def test_garbled_tables_fail():
    with pytest.raises(TableError, match="shape"):
        lookup(SLEWS, LOADS, [[1.0, 2.0], [3.0, 4.0]], 0.1, 0.01)
    with pytest.raises(TableError, match="rise strictly"):
        lookup([0.1, 0.1, 1.0], LOADS, VALUES, 0.1, 0.01)
    with pytest.raises(TableError, match="two points"):
        lookup([0.1], [0.1], [[1.0]], 0.1, 0.1)
