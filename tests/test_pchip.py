from __future__ import annotations

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

from gyrator.gmid.pchip import Frame, edge_slope, fold, hermite, inner_slope, slopes


def test_fold_in_one_dimension_equals_scipy() -> None:
    x = np.array([0.0, 0.5, 1.5, 2.0, 3.5, 4.0])
    y = np.array([1.0, 3.0, 2.0, 2.5, -1.0, 0.0])
    reference = RegularGridInterpolator((x,), y, method="pchip")
    points = np.array([0.0, 0.1, 0.5, 0.9, 1.7, 2.0, 3.0, 3.9, 4.0])
    frame = Frame.on(x, points)
    windows = y[frame.start[:, None] + np.arange(4)]
    assert fold(windows, frame) == pytest.approx(reference(points[:, None]), rel=1e-12, abs=1e-12)


def test_node_slopes_equal_the_folds() -> None:
    x = np.array([0.0, 1.0, 2.5, 3.0, 4.0])
    y = np.array([[0.0, 1.0, 4.0, 4.0, 7.0], [2.0, 1.0, 3.0, 0.0, 5.0]])
    d = slopes(x, y)
    reference = RegularGridInterpolator((x,), y[1], method="pchip")
    for k, node in enumerate(x[:-1]):
        h = x[k + 1] - x[k]
        middle = node + h / 3
        assert hermite(y[1, k], y[1, k + 1], d[1, k], d[1, k + 1], h, h / 3) == pytest.approx(float(reference([[middle]])[0]))


def test_slope_rules() -> None:
    # a turn or a flat side gives a flat node
    assert inner_slope(np.array(1.0), np.array(-1.0), np.array(1.0), np.array(1.0)) == 0
    assert inner_slope(np.array(0.0), np.array(2.0), np.array(1.0), np.array(1.0)) == 0
    assert inner_slope(np.array(1.0), np.array(3.0), np.array(1.0), np.array(1.0)) == pytest.approx(1.5)
    # an end estimate of the wrong sign is cut to zero, and a steep one to three times its slope
    assert edge_slope(np.array(1.0), np.array(1.0), np.array(1.0), np.array(5.0)) == 0
    assert edge_slope(np.array(1.0), np.array(1.0), np.array(1.0), np.array(-4.0)) == pytest.approx(3.0)
    assert edge_slope(np.array(1.0), np.array(1.0), np.array(1.0), np.array(-2.0)) == pytest.approx(2.5)


def test_short_axis_is_refused() -> None:
    with pytest.raises(ValueError, match="too short"):
        Frame.on(np.array([0.0, 1.0, 2.0]), np.array([0.5]))
