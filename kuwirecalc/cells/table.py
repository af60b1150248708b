"""Bilinear table lookup as Liberty readers do it, linear past either end of an index."""

import numpy as np


class TableError(Exception):
    pass


def _interval(index, value):
    """Lower end of the interval that holds value; the first or last interval outside the index."""
    if len(index) < 2:
        raise TableError("an index needs at least two points")
    if np.any(np.diff(index) <= 0):
        raise TableError("an index must rise strictly")
    return int(np.clip(np.searchsorted(index, value, side="right") - 1, 0, len(index) - 2))


def lookup(index_1, index_2, values, x, y):
    index_1, index_2, values = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    if values.shape != (len(index_1), len(index_2)):
        raise TableError(f"table of shape {values.shape} does not match indexes of {len(index_1)} and {len(index_2)}")
    i, j = _interval(index_1, x), _interval(index_2, y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])
