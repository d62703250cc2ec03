import numpy as np

from brenka.char.setup import SLEW_HIGH, SLEW_LOW

SETTLED = 0.01               # share of vdd an output may lie from its rail at the end of an edge window


class MeasureError(RuntimeError):
    pass


def read_table(path, columns):
    """wrdata output written with wr_singlescale and wr_vecnames, checked against the expected columns."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if header != columns:
        index = next((i for i, (a, b) in enumerate(zip(header, columns)) if a != b), min(len(header), len(columns)))
        found = header[index] if index < len(header) else "nothing"
        wanted = columns[index] if index < len(columns) else "nothing"
        raise MeasureError(f"{path}: column {index + 1} is {found}, not the expected {wanted} "
                           f"({len(header)} columns against {len(columns)})")
    if data.shape[0] < 10 or data.shape[1] != len(columns) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, or values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossing(time, value, level, rising, after, before=None):
    """First time in (after, before) where value passes level in the given direction."""
    above = value >= level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    for index in hits:
        t0, t1 = time[index], time[index + 1]
        if t1 <= after:
            continue
        v0, v1 = value[index], value[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment <= after:
            continue
        if before is not None and moment >= before:
            break
        return moment
    edge = "rise" if rising else "fall"
    raise MeasureError(f"no {edge} through {level:.4g} V between {after:.4g} s and {before if before else 'the end'}")


def value_at(time, value, moment):
    return float(np.interp(moment, time, value))


def integral(time, value, start, stop):
    """Trapezoid integral over [start, stop], with the ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, value, start)], value[inside], [value_at(time, value, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def edge(time, vin, vout, vdd, start, stop, input_rising, output_rising):
    """Delay at 50% and 20-80% slew of one output edge inside [start, stop]."""
    final = value_at(time, vout, stop)
    rail = vdd if output_rising else 0.0
    if abs(final - rail) > SETTLED * vdd:
        raise MeasureError(f"output ends at {final:.4g} V, more than {SETTLED:.0%} of vdd from {rail:g} V")
    t_in = crossing(time, vin, vdd / 2, input_rising, start, stop)
    t_out = crossing(time, vout, vdd / 2, output_rising, start, stop)
    low = crossing(time, vout, SLEW_LOW * vdd, output_rising, start, stop)
    high = crossing(time, vout, SLEW_HIGH * vdd, output_rising, start, stop)
    slew = high - low if output_rising else low - high
    if slew <= 0:
        raise MeasureError(f"slew of {slew:.4g} s is not positive")
    return t_out - t_in, slew


def internal_energy(time, supply_current, vdd, start, stop, leakage_w, load_f, output_rising):
    """Energy drawn from the supply less leakage, and less the load's C V^2 where the output charges it."""
    drawn = -vdd * integral(time, supply_current, start, stop)
    energy = drawn - leakage_w * (stop - start)
    if output_rising:
        energy -= load_f * vdd * vdd
    return energy


def pin_charge(time, input_current, start, stop):
    """Charge into the input pin over the window; the source's current is negative when it feeds the pin."""
    return -integral(time, input_current, start, stop)
