import numpy as np


def uneven_time(stop, step, low, high, seed):
    """Time points with a step drawn between low and high times step, as a transient writes."""
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(low, high, int(stop / (low * step)) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]
