"""Average supply current of a patch that wakes Sonzero for each reading.

With r readings a second, each keeping the IP awake for the wake-up time t_w plus a reading
window t_r at its awake current I_on, and the standby current I_sb in between,

    I_avg = I_sb + r (t_w + t_r) (I_on - I_sb),     r (t_w + t_r) <= 1

and I_on once the readings follow each other with no sleep between them.
"""
import numpy as np


def average_current(rate, awake, standby, wake_time, read_time):
    """Average current (units of awake and standby) at rates in readings a second; times in s."""
    rate = np.asarray(rate, dtype=float)
    if np.any(rate < 0):
        raise ValueError("a reading rate is negative")
    if awake <= 0 or standby < 0 or wake_time < 0 or read_time <= 0:
        raise ValueError("currents and times must be positive")
    if standby > awake:
        raise ValueError("the standby current exceeds the awake current")
    duty = np.minimum(rate * (wake_time + read_time), 1.0)
    return standby + duty * (awake - standby)
