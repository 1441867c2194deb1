"""Waveform measurements for the loop benches: edges, phase error, lock hold, power and direction."""

import math

import numpy as np


class MeasureError(RuntimeError):
    """A waveform cannot give the figure asked for."""


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the vector names asked for, plus 'time'.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names on the first line")
    if not rows:
        raise MeasureError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    result = {"time": columns["time"]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: vector {name} missing")
        result[name] = columns[key]
    if np.any(np.diff(result["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return result


# EDGES

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal arrays of two or more points")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(ref_edges, div_edges, period):
    """Signed t(div) - t(ref) for each reference edge that has a divided edge within half a period."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasureError("no edges to compare")
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = []
    times = []
    for t_ref in ref_edges:
        nearest = div_edges[np.argmin(np.abs(div_edges - t_ref))]
        if abs(nearest - t_ref) < period / 2:
            errors.append(nearest - t_ref)
            times.append(t_ref)
    return np.array(times), np.array(errors)


def settled_phase_error(ref_edges, div_edges, period, cycles):
    """Mean |t(div) - t(ref)| over the last `cycles` reference edges, each of which must be paired."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasureError(f"only {ref_edges.size} reference edges, {cycles} needed")
    last = ref_edges[-cycles:]
    times, errors = phase_errors(last, div_edges, period)
    if times.size != cycles:
        raise MeasureError(f"{cycles - times.size} of the last {cycles} reference edges have no divided edge")
    return float(np.mean(np.abs(errors)))


# LOCK FLAG

def held_high(time, flag, sample_times, level):
    """True when flag is above level at every sample time (sampled by interpolation)."""
    sample_times = np.asarray(sample_times, dtype=float)
    if sample_times.size == 0:
        raise MeasureError("no sample times")
    time = np.asarray(time, dtype=float)
    if sample_times[0] < time[0] or sample_times[-1] > time[-1]:
        raise MeasureError("sample times outside the waveform")
    values = np.interp(sample_times, time, flag)
    return bool(np.all(values > level))


# POWER

def average_power(time, current, supply, start, stop):
    """Mean power in W drawn from a source of voltage supply whose branch current is current.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers power reads
    negative; the sign is turned here and a net delivered power below zero is refused.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("power window outside the waveform")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    energy = -supply * np.trapezoid(i, t)
    power = energy / (stop - start)
    if power <= 0:
        raise MeasureError("the supply absorbs power: wrong probe or sign")
    return float(power)


# DIRECTION

def wave_direction(p000_edges, p090_edges):
    """+1 when p090 rises a quarter period after p000 (clockwise), -1 when a quarter period before.

    The lag is taken over every p000 period that has a p090 edge inside it; it must sit within an eighth of a
    period of a quarter either way, otherwise the phases are not in quadrature and the direction is refused.
    """
    p000_edges = np.asarray(p000_edges, dtype=float)
    p090_edges = np.asarray(p090_edges, dtype=float)
    if p000_edges.size < 3 or p090_edges.size < 2:
        raise MeasureError("too few edges for a direction")
    periods = np.diff(p000_edges)
    lags = []
    for start, period in zip(p000_edges[:-1], periods):
        inside = p090_edges[(p090_edges >= start) & (p090_edges < start + period)]
        if inside.size == 1:
            lags.append((inside[0] - start) / period)
    if not lags:
        raise MeasureError("no p000 period holds exactly one p090 edge")
    lag = float(np.median(lags))
    if abs(lag - 0.25) < 0.125:
        return 1
    if abs(lag - 0.75) < 0.125:
        return -1
    raise MeasureError(f"p090 lags p000 by {lag:.3f} of a period, not a quarter either way")


def figure(name, value):
    """One figure line as the bench prints it."""
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        raise MeasureError(f"figure {name} has no value")
    return f"{name} = {value:.6g}"


def fitted_frequency(edges):
    """Frequency from a least-squares line through successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("too few edges for a frequency")
    periods = np.diff(edges)
    if np.any(periods <= 0):
        raise MeasureError("edge times do not increase")
    if periods.max() > 1.5 * np.median(periods):
        raise MeasureError("an edge is missing in the window")
    index = np.arange(edges.size)
    slope = np.polyfit(index, edges, 1)[0]
    return float(1 / slope)
