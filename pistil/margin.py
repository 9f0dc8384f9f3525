# ==============================================================================
# margin.py -- read margin of a sense trip point
# ==============================================================================

import numpy as np


def _finite_levels(levels, name):
    array = np.asarray(levels, dtype=float).ravel()
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a non-finite value")
    return array


def read_margin(trip, highs, lows):
    """Smaller of the trip's distances to the worst low and the worst high, in volts."""
    trip = float(trip)
    if not np.isfinite(trip):
        raise ValueError("trip is not finite")
    highs = _finite_levels(highs, "highs")
    lows = _finite_levels(lows, "lows")
    return float(min(trip - lows.max(), highs.min() - trip))
