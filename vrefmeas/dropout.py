"""READY against VREF after a supply dropout."""

import numpy as np

from . import settling
from .waveform import MeasureError

GONE = 0.1  # share of the supply below which it has dropped out
BACK = 0.9  # share of the supply at which it is back in its range


def supply_return(time, vdd, level):
    """The last time the supply is up before its dropout, and the time it is back at BACK of level."""
    gone = np.nonzero(vdd < GONE * level)[0]
    if gone.size == 0:
        raise MeasureError(f"the supply never falls below {GONE * level:.3g} V")
    up = np.nonzero(vdd[: gone[0]] >= BACK * level)[0]
    if up.size == 0:
        raise MeasureError("the supply is not up before it drops out")
    back = settling.first_rise(time, vdd, BACK * level, time[gone[0]])
    return float(time[up[-1]]), back


def ready_margin(time, vref, ready, vdd, level, period, band):
    """READY's rise after the supply is back, less the time VREF settles within band of its final value.

    READY counts as risen at the moment the supply is back if it is already high then. It must be high before
    the dropout and at the end of the record, and VREF must end within the band.
    """
    leave, back = supply_return(time, vdd, level)
    threshold = level / 2
    if np.interp(leave, time, ready) < threshold:
        raise MeasureError("READY is low before the dropout, so the run did not start ready")
    if ready[-1] < threshold:
        raise MeasureError("READY is low at the end of the record")
    if np.interp(back, time, ready) >= threshold:
        rise = back
    else:
        rise = settling.first_rise(time, ready, threshold, back)
    final = settling.final_value(time, vref, period, 2)
    settled = back + settling.settling_time(time, vref, final, band, back)
    return {
        "ready_margin_us": (rise - settled) * 1e6,
        "ready_us": (rise - back) * 1e6,
        "settle_us": (settled - back) * 1e6,
        "ready_early": float(rise < settled),
        "vref_mv": final * 1e3,
    }
