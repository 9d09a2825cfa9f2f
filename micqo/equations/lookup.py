from bisect import bisect_right

import numpy as np


def between(x, x0, x1, y0, y1, slope):
    """np.interp's step between two samples, its fallback for a NaN included."""
    value = slope * (x - x0) + y0
    if value != value:
        value = slope * (x - x1) + y1
        if value != value and y0 == y1:
            value = y0
    return value


def bracket(points, x):
    """Index j with points[j] <= x < points[j + 1], as np.interp finds it; -1 under the first point."""
    return bisect_right(points, x) - 1


class Line:
    """Samples of a curve read at one point as np.interp reads them, to the bit.

    np.interp spends microseconds a call on converting and checking its arguments, and the operating points
    read these tables millions of times, so the samples and their slopes are kept as Python floats here.
    """

    def __init__(self, points, values):
        points = np.asarray(points, dtype=float)
        values = np.asarray(values, dtype=float)
        if points.ndim != 1 or values.ndim != 1 or len(points) < 2:
            raise ValueError("a line needs two or more samples in one dimension")
        if points.shape != values.shape:
            raise ValueError("fp and xp are not of the same length.")
        with np.errstate(divide="ignore", invalid="ignore"):
            slopes = np.diff(values) / np.diff(points)
        self.points = points.tolist()
        self.values = values.tolist()
        self.slopes = slopes.tolist()
        self.last = len(self.points) - 1

    def __call__(self, x):
        return self.at(x, bracket(self.points, x))

    def at(self, x, j):
        """Value at x, given its bracket j (from bracket)."""
        if x != x:
            return x
        if j < 0:
            return self.values[0]
        if j >= self.last:
            return self.values[self.last]
        if self.points[j] == x:
            return self.values[j]
        return between(x, self.points[j], self.points[j + 1], self.values[j], self.values[j + 1], self.slopes[j])


class Trapezoid:
    """np.trapezoid of 1-D samples over a fixed abscissa, the abscissa's steps taken once."""

    def __init__(self, x):
        self.steps = np.diff(np.asarray(x, dtype=float))

    def __call__(self, y):
        return (self.steps * (y[1:] + y[:-1]) / 2.0).sum(-1)
