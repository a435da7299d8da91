"""Tensor-product PCHIP on a regular grid, many points at once.

The result equals scipy's RegularGridInterpolator with method "pchip", which
interpolates along the last axis first and then folds the others in turn. PCHIP
is local: the value inside an interval depends on at most four nodes, so each
point gathers a window of four nodes on every axis instead of the whole grid.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

WINDOW = 4


def inner_slope(m_prev: np.ndarray, m_next: np.ndarray, h_prev: np.ndarray, h_next: np.ndarray) -> np.ndarray:
    """Derivative at an inner node: weighted harmonic mean of the two slopes, zero at a turn."""
    w1 = 2 * h_next + h_prev
    w2 = h_next + 2 * h_prev
    flat = (np.sign(m_next) != np.sign(m_prev)) | (m_next == 0) | (m_prev == 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        mean = (w1 + w2) / (w1 / m_prev + w2 / m_next)
    return np.where(flat, 0.0, mean)


def edge_slope(h0: np.ndarray, h1: np.ndarray, m0: np.ndarray, m1: np.ndarray) -> np.ndarray:
    """Derivative at an end node: one-sided three-point estimate, limited to keep the shape."""
    d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
    wrong = np.sign(d) != np.sign(m0)
    steep = (np.sign(m0) != np.sign(m1)) & (np.abs(d) > 3 * np.abs(m0))
    return np.where(wrong, 0.0, np.where(steep, 3 * m0, d))


def hermite(y0: np.ndarray, y1: np.ndarray, d0: np.ndarray, d1: np.ndarray, h: np.ndarray, dx: np.ndarray) -> np.ndarray:
    """Cubic between two nodes, in the same power form and order of operations as scipy's PPoly."""
    slope = (y1 - y0) / h
    t = (d0 + d1 - 2 * slope) / h
    c0 = t / h
    c1 = (slope - d0) / h - t
    return np.asarray(((c0 * dx + c1) * dx + d0) * dx + y0)


def slopes(x: np.ndarray, y: np.ndarray) -> np.ndarray:
    """PCHIP derivatives of y along its last axis, at every node of x."""
    h = np.diff(x)
    m = np.diff(y, axis=-1) / h
    d = np.empty_like(y)
    d[..., 1:-1] = inner_slope(m[..., :-1], m[..., 1:], h[:-1], h[1:])
    d[..., 0] = edge_slope(h[0], h[1], m[..., 0], m[..., 1])
    d[..., -1] = edge_slope(h[-1], h[-2], m[..., -1], m[..., -2])
    return d


@dataclass(frozen=True)
class Frame:
    """Where each point falls on one axis: its interval and the four-node window around it."""

    interval: np.ndarray
    start: np.ndarray
    nodes: np.ndarray
    x: np.ndarray

    @classmethod
    def on(cls, axis: np.ndarray, x: np.ndarray) -> Frame:
        if len(axis) < WINDOW:
            raise ValueError(f"an axis of {len(axis)} nodes is too short for PCHIP windows")
        count = len(axis)
        interval = np.clip(np.searchsorted(axis, x, side="right") - 1, 0, count - 2)
        start = np.clip(interval - 1, 0, count - WINDOW)
        nodes = axis[start[..., np.newaxis] + np.arange(WINDOW)]
        return cls(interval, start, nodes, x)

    def expand(self, extra: int) -> Frame:
        """The same frame with `extra` unit axes after the point axes, to broadcast over a block."""
        pad = (1,) * extra
        shape = self.x.shape + pad
        return Frame(
            self.interval.reshape(shape),
            self.start.reshape(shape),
            self.nodes.reshape(shape + (WINDOW,)),
            self.x.reshape(shape),
        )


def fold(y: np.ndarray, frame: Frame) -> np.ndarray:
    """PCHIP along the last axis of y, which holds the four window nodes of frame."""
    x = frame.nodes
    h = np.diff(x, axis=-1)
    m = np.diff(y, axis=-1) / h
    h0, h1, h2 = h[..., 0], h[..., 1], h[..., 2]
    m0, m1, m2 = m[..., 0], m[..., 1], m[..., 2]
    d1 = inner_slope(m0, m1, h0, h1)
    d2 = inner_slope(m1, m2, h1, h2)
    position = frame.interval - frame.start
    first, last = position == 0, position == 2
    # the end derivatives serve only where the interval is the first or last of the axis
    slope_left = np.where(first, edge_slope(h0, h1, m0, m1), np.where(last, d2, d1))
    slope_right = np.where(first, d1, np.where(last, edge_slope(h2, h1, m2, m1), d2))
    y_left = np.where(first, y[..., 0], np.where(last, y[..., 2], y[..., 1]))
    y_right = np.where(first, y[..., 1], np.where(last, y[..., 3], y[..., 2]))
    width = np.where(first, h0, np.where(last, h2, h1))
    left = np.where(first, x[..., 0], np.where(last, x[..., 2], x[..., 1]))
    return hermite(y_left, y_right, slope_left, slope_right, width, frame.x - left)
