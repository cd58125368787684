# ============================================================================
# measure.py  Threshold crossings, slews, charge and energy of waveforms
# ============================================================================

import numpy as np


class MeasureError(Exception):
    pass


def crossing(time, value, level, rising, after=None, before=None):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size:
        raise MeasureError("waveform has fewer than two points or unequal columns")
    if not np.all(np.isfinite(value)):
        raise MeasureError("waveform holds a value that is not finite")
    keep = np.ones(time.size, dtype=bool)
    if after is not None:
        keep &= time >= after
    if before is not None:
        keep &= time <= before
    time, value = time[keep], value[keep]
    if rising:
        hits = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        hits = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    if hits.size == 0:
        sense = "rising" if rising else "falling"
        raise MeasureError(f"no {sense} crossing of {level:.6g}")
    k = hits[0]
    return time[k] + (level - value[k]) * (time[k + 1] - time[k]) / (value[k + 1] - value[k])


def delay(time, vin, vout, vdd, in_fraction, out_fraction, in_rising, out_rising,
          after=None, before=None):
    t_in = crossing(time, vin, in_fraction * vdd, in_rising, after, before)
    t_out = crossing(time, vout, out_fraction * vdd, out_rising, t_in if after is None else after, before)
    return t_out - t_in


def slew(time, vout, vdd, lower, upper, rising, derate, after=None, before=None):
    t_lower = crossing(time, vout, lower * vdd, rising, after, before)
    t_upper = crossing(time, vout, upper * vdd, rising, after, before)
    return abs(t_upper - t_lower) / derate


def integral(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    slack = 1e-6 * (time[-1] - time[0])
    if time[-1] < stop <= time[-1] + slack:
        stop = time[-1]
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)))


def settled(value, rail, vdd, share=0.01):
    return abs(value - rail) <= share * vdd


def ramp_duration(slew_index, derate, lower, upper):
    return slew_index * derate / (upper - lower)
