"""Frequency, duty, box drift and jitter figures of the slow-ebb clock."""

import math
from pathlib import Path


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Reads an ngspice wrdata file of one vector into (times, values)."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: waveform file is missing")
    times, values = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: expected 'time value', got {line!r}")
        try:
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasureError(f"{path}:{number}: non-finite sample {line!r}")
        if times and time < times[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    return times, values


def edges(times, values, low, high):
    """Rising and falling crossing times of the mid level, with hysteresis between low and high."""
    if len(times) != len(values):
        raise MeasureError("times and values differ in length")
    if not low < high:
        raise MeasureError("low level must lie below high level")
    middle = (low + high) / 2
    rising, falling = [], []
    state = None
    last_middle = None
    for i in range(1, len(times)):
        v0, v1 = values[i - 1], values[i]
        if (v0 - middle) * (v1 - middle) <= 0 and v0 != v1:
            fraction = (middle - v0) / (v1 - v0)
            last_middle = times[i - 1] + fraction * (times[i] - times[i - 1])
        if state != "high" and v1 >= high:
            if state == "low" and last_middle is not None:
                rising.append(last_middle)
            state = "high"
        elif state != "low" and v1 <= low:
            if state == "high" and last_middle is not None:
                falling.append(last_middle)
            state = "low"
    return rising, falling


def clock(times, values, vdd, periods=None):
    """Period and duty of a clock from its last whole cycles.

    Returns (period, duty) in the time unit of the samples. With periods set, only that
    many cycles at the end are used, so start-up is left out.
    """
    rising, falling = edges(times, values, 0.3 * vdd, 0.7 * vdd)
    if len(rising) < 2:
        raise MeasureError(f"clock has {len(rising)} rising edges, at least 2 are needed")
    if periods is not None:
        if len(rising) < periods + 1:
            raise MeasureError(f"clock has {len(rising) - 1} whole periods, {periods} are needed")
        rising = rising[-(periods + 1):]
    return cycle_figures(rising, falling)


def settled_clock(times, values, vdd, periods=2):
    """Period and duty of the oscillator over up to periods whole cycles at the end, past the first.

    The first cycle after enable runs about 0.1% long in the 10 kHz range, so it is never
    used, and at least one cycle after it must be whole.
    """
    rising, falling = edges(times, values, 0.3 * vdd, 0.7 * vdd)
    settled = rising[1:]
    if len(settled) < 2:
        raise MeasureError(f"clock has {max(len(settled) - 1, 0)} whole cycles after the first, at least 1 is needed")
    return cycle_figures(settled[-(min(periods, len(settled) - 1) + 1):], falling)


def cycle_figures(rising, falling):
    """Mean period and duty of the whole cycles between the given rising edges."""
    span = rising[-1] - rising[0]
    count = len(rising) - 1
    period = span / count
    highs = []
    for start, end in zip(rising, rising[1:]):
        fall = [f for f in falling if start < f < end]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rising edges at {start} and {end}")
        highs.append(fall[0] - start)
    duty = sum(highs) / (count * period)
    return period, duty


def half_periods(times, values, vdd):
    """High and low times of every whole cycle, in order."""
    rising, falling = edges(times, values, 0.3 * vdd, 0.7 * vdd)
    halves = []
    for start, end in zip(rising, rising[1:]):
        fall = [f for f in falling if start < f < end]
        if len(fall) != 1:
            raise MeasureError(f"{len(fall)} falling edges between rising edges at {start} and {end}")
        halves.append((fall[0] - start, end - fall[0]))
    return halves


def change_pct(frequencies):
    """Largest relative frequency change within a set, in percent of the smallest."""
    if len(frequencies) < 2:
        raise MeasureError("a change needs at least two frequencies")
    if min(frequencies) <= 0:
        raise MeasureError("frequencies must be positive")
    return (max(frequencies) - min(frequencies)) / min(frequencies) * 100


def box_drift_ppm(temperatures, frequencies):
    """Box-method drift in ppm/C: the frequency box over the temperature span, about the mean."""
    if len(temperatures) != len(frequencies):
        raise MeasureError("temperatures and frequencies differ in length")
    if len(temperatures) < 2:
        raise MeasureError("a drift needs at least two temperatures")
    span = max(temperatures) - min(temperatures)
    if span <= 0:
        raise MeasureError("temperatures span no range")
    if min(frequencies) <= 0:
        raise MeasureError("frequencies must be positive")
    mean = sum(frequencies) / len(frequencies)
    return (max(frequencies) - min(frequencies)) / mean / span * 1e6


def _check_temperature(temperature):
    if not (math.isfinite(temperature) and temperature > -273.15):
        raise MeasureError(f"temperature {temperature} C is not a physical temperature")


def xhigh_body_factor(temperature, sheet_ohms):
    """Kit model of the res_xhigh_po body against its value at tnom, with the sheet-dependent tc1."""
    _check_temperature(temperature)
    if not (math.isfinite(sheet_ohms) and sheet_ohms > 0):
        raise MeasureError(f"sheet resistance {sheet_ohms} ohm/sq must be positive")
    tc1 = -1.47e-3 - 5e-7 * sheet_ohms
    tc2 = 2.7e-6
    delta = temperature - 25.0
    return 1 + tc1 * delta + tc2 * delta * delta


def older_xhigh_body_factor(temperature):
    """res_xhigh_po body against its value at 27 C, as ngspice applies the older library.

    In the SkyWater sky130 model library, models sky130_fd_pr__res_xhigh_po and
    sky130_fd_pr__res_xhigh_po__base, the body instance carries tc1 = -1.47e-3 and tc2 = 2.7e-6
    itself and names no model. The sheet-dependent tc1 of its unused resbody model therefore never
    acts, and ngspice takes the circuit's tnom of 27 C at every corner.
    """
    _check_temperature(temperature)
    delta = temperature - 27.0
    return 1 - 1.47e-3 * delta + 2.7e-6 * delta * delta


def body_scaled_period(period, rd_total, xhigh_body, factor):
    """Period with the res_xhigh_po body of Rd scaled by factor.

    ngspice keeps the body of res_xhigh_po at its nominal value at every temperature, so the
    simulated period is scaled by the ratio of the corrected Rd to the simulated one.
    """
    if rd_total <= 0 or xhigh_body <= 0 or xhigh_body >= rd_total:
        raise MeasureError("Rd and its xhigh body must be positive, with the body below Rd")
    if not (math.isfinite(factor) and factor > 0):
        raise MeasureError(f"body factor {factor} must be positive")
    return period * (rd_total + xhigh_body * (factor - 1)) / rd_total


def kit_period(period, rd_total, xhigh_body, temperature, sheet_ohms):
    """Period with the kit's res_xhigh_po body coefficients put back."""
    return body_scaled_period(period, rd_total, xhigh_body, xhigh_body_factor(temperature, sheet_ohms))


def older_period(period, rd_total, xhigh_body, temperature):
    """Period with the older library's res_xhigh_po body coefficients instead."""
    return body_scaled_period(period, rd_total, xhigh_body, older_xhigh_body_factor(temperature))


def jitter_ppm(noise_volts, slope_volts_per_s, period):
    """Cycle-to-cycle period jitter from the rms noise at one threshold crossing.

    A period holds two independent crossings, and the difference of two periods doubles the
    variance again, so the cycle-to-cycle rms is twice the timing error of one crossing.
    """
    if slope_volts_per_s <= 0 or period <= 0:
        raise MeasureError("slope and period must be positive")
    if noise_volts < 0:
        raise MeasureError("noise must not be negative")
    return 2 * noise_volts / slope_volts_per_s / period * 1e6


def integrate(frequencies, density, upper):
    """Integral of a noise power density (V^2/Hz) from the first frequency up to upper, trapezoidal."""
    if len(frequencies) != len(density) or len(frequencies) < 2:
        raise MeasureError("noise spectrum needs at least two points of equal length")
    if upper <= frequencies[0]:
        raise MeasureError("upper limit lies below the spectrum")
    if upper > frequencies[-1] * (1 + 1e-9):
        raise MeasureError("upper limit lies beyond the spectrum")
    total = 0.0
    for i in range(1, len(frequencies)):
        f0, f1 = frequencies[i - 1], frequencies[i]
        if f1 <= f0:
            raise MeasureError("noise frequencies must rise")
        s0, s1 = density[i - 1], density[i]
        if f1 >= upper:
            s_upper = s0 + (s1 - s0) * (upper - f0) / (f1 - f0)
            total += (s0 + s_upper) / 2 * (upper - f0)
            break
        total += (s0 + s1) / 2 * (f1 - f0)
    return total
