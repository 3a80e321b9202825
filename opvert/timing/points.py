"""Unseen check points"""

import hashlib
import math
from dataclasses import dataclass

import numpy as np

MARGIN = 0.1
POINT_NAMES = ("last", "first_slew", "any")


class PointError(ValueError):
    """Check points cannot be drawn from this index."""


class ShortIndex(PointError):
    """An index holds fewer than two points, so it has no interval."""


class UnorderedIndex(PointError):
    """An index is not strictly increasing or holds a value that is not finite."""


class RepeatedPoint(PointError):
    """Two drawn points coincide."""


@dataclass(frozen=True)
class CheckPoint:
    name: str
    slew: float
    load: float
    slew_interval: int
    load_interval: int


def check_index(index, axis):
    values = [float(value) for value in index]
    if len(values) < 2:
        raise ShortIndex(f"the {axis} index holds {len(values)} point, so it has no interval to draw from")
    if not all(math.isfinite(value) for value in values):
        raise UnorderedIndex(f"the {axis} index holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise UnorderedIndex(f"the {axis} index {values} is not strictly increasing")
    return values


def index_seed(seed, slew_index, load_index):
    # Derive the stream from the seed and the index alone, so that no name, order or commit moves a point.
    text = repr((int(seed), slew_index, load_index)).encode()
    return int.from_bytes(hashlib.sha256(text).digest()[:8], "big")


def inside(index, interval, fraction):
    low, high = index[interval], index[interval + 1]
    return low + fraction * (high - low)


def draw_points(slew_index, load_index, seed):
    """three points off the grid of one arc edge's index, each at least a tenth of its interval from a grid line"""
    slew_index = check_index(slew_index, "slew")
    load_index = check_index(load_index, "load")
    generator = np.random.default_rng(index_seed(seed, slew_index, load_index))
    last_slew, last_load = len(slew_index) - 2, len(load_index) - 2

    # choose the interval of each point on each axis
    intervals = {
        "last": (last_slew, last_load),
        "first_slew": (0, int(generator.integers(0, last_load + 1))),
        "any": (int(generator.integers(0, last_slew + 1)), int(generator.integers(0, last_load + 1))),
    }

    # place each point inside its intervals
    points = []
    for name in POINT_NAMES:
        slew_interval, load_interval = intervals[name]
        slew_fraction, load_fraction = generator.uniform(MARGIN, 1 - MARGIN, size=2)
        points.append(CheckPoint(name, inside(slew_index, slew_interval, slew_fraction),
                                 inside(load_index, load_interval, load_fraction), slew_interval, load_interval))
    if len({(point.slew, point.load) for point in points}) != len(points):
        raise RepeatedPoint(f"two of the points drawn with seed {seed} coincide")
    return points
