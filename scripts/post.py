#!/usr/bin/env python3
"""Figures of the oscillator decks, from the waveforms they write into the run folder."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import trim_map  # noqa: E402

# target period of each range, by the deck parameter range_1k
TARGET_PERIODS = {0: 100e-6, 1: 1000e-6}
SETTLED_TOLERANCE = 0.01
BOLTZMANN = 1.380649e-23

# Cc1 plus Cc2 of one branch, in 16-unit plates as in cells/branches.spice
THRESHOLD_PLATES = 10


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is unset")
    return Path(folder)


def corner_vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise measure.MeasureError("SIGNOFF_VDD is unset")
    return float(value)


def range_1k():
    """The range a run was made in, from signoff's copy of the deck parameter (absent: 10 kHz)."""
    text = os.environ.get("SIGNOFF_RANGE_1K", "0")
    try:
        value = float(text)
    except ValueError:
        raise measure.MeasureError(f"SIGNOFF_RANGE_1K is '{text}', not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise measure.MeasureError(f"SIGNOFF_RANGE_1K is '{text}', not 0 or 1")
    return int(value)


def target_period():
    return TARGET_PERIODS[range_1k()]


def cap_corner():
    return {"high": "high", "low": "low"}.get(os.environ.get("SIGNOFF_CAP", ""), "nom")


def supply(folder):
    frequencies = {}
    for level in ("1.62", "1.8", "1.98"):
        times, values = measure.read_wrdata(folder / f"supply_{level}")
        period, _ = measure.settled_clock(times, values, float(level), periods=2)
        frequencies[level] = 1 / period
        print(f"period_{level.replace('.', 'v')}_us = {period * 1e6:.4f}")
    print(f"change_pct = {measure.change_pct(list(frequencies.values())):.4f}")


def period(folder):
    times, values = measure.read_wrdata(folder / "period_clock.txt")
    value, duty = measure.settled_clock(times, values, corner_vdd(), periods=2)
    print(f"period_us = {value * 1e6:.4f}")
    print(f"duty_pct = {duty * 100:.3f}")


def power(folder):
    vdd = corner_vdd()
    times, values = measure.read_wrdata(folder / "power_clock.txt")
    rising, _ = measure.edges(times, values, 0.3 * vdd, 0.7 * vdd)
    # the last whole period, past the first one after enable
    if len(rising) < 3:
        raise measure.MeasureError(f"{len(rising)} rising clock edges, 3 are needed")
    start, end = rising[-2], rising[-1]
    current_times, currents = measure.read_wrdata(folder / "power_current.txt")
    charge = 0.0
    for i in range(1, len(current_times)):
        t0, t1 = current_times[i - 1], current_times[i]
        if t1 <= start or t0 >= end:
            continue
        a, b = max(t0, start), min(t1, end)
        slope = (currents[i] - currents[i - 1]) / (t1 - t0)
        ia = currents[i - 1] + slope * (a - t0)
        ib = currents[i - 1] + slope * (b - t0)
        charge += (ia + ib) / 2 * (b - a)
    average = abs(charge / (end - start))
    print(f"current_na = {average * 1e9:.3f}")
    print(f"uw = {average * vdd * 1e6:.4f}")


def startup_periods(path, vdd, event):
    times, values = measure.read_wrdata(path)
    halves = measure.half_periods(times, values, vdd)
    rising, _ = measure.edges(times, values, 0.3 * vdd, 0.7 * vdd)
    span = (times[-1] - event) / target_period()
    if len(halves) < 2:
        # no settled reference: the clock never ran cleanly, so the whole run is the figure
        print(f"{path.name}: {len(halves)} whole cycles, no clean oscillation", file=sys.stderr)
        return span
    high_settled, low_settled = halves[-1]
    first_clean = len(halves) - 1
    for index in reversed(range(len(halves))):
        high, low = halves[index]
        if (abs(high / high_settled - 1) <= SETTLED_TOLERANCE
                and abs(low / low_settled - 1) <= SETTLED_TOLERANCE):
            first_clean = index
        else:
            break
    settled_period = high_settled + low_settled
    return (rising[first_clean] - event) / settled_period


def range_change(folder, vdd):
    """Faults of the run where range_1k flips while running and en then drops and rises again.

    The clock must keep its period until en drops, run the other range after en rises, and show
    no short or missing half-period on the way.
    """
    fields = (folder / "startup_range_times.txt").read_text().split()
    if len(fields) != 5:
        raise measure.MeasureError(f"startup_range_times.txt holds {len(fields)} values, expected 5")
    flip, off, on, period, other = (float(f) for f in fields)
    times, values = measure.read_wrdata(folder / "startup_range.txt")
    rising, falling = measure.edges(times, values, 0.3 * vdd, 0.7 * vdd)

    def cycles(start, end):
        marks = [t for t in rising if start <= t <= end]
        return [b - a for a, b in zip(marks, marks[1:])]

    before = cycles(flip - 2.2 * period, flip)
    held = cycles(flip, off)
    after = cycles(on, times[-1])
    if not before or not held or not after:
        raise measure.MeasureError(f"too few cycles: {len(before)} before the flip, {len(held)} "
                                   f"while held, {len(after)} after the next enable")
    reference = before[-1]
    hold_pct = max(abs(cycle / reference - 1) for cycle in held) * 100
    new_ratio = (after[-1] / reference) / (other / period)

    # every half-period while enabled, past the first cycle after each enable, away from the drop
    marks = sorted(rising + falling)
    short = 0
    longest = 0.0
    for start, end, expected in ((1.005e-6 + period, off, period), (on + other, times[-1], other)):
        inside = [t for t in marks if start <= t <= end]
        halves = [b - a for a, b in zip(inside, inside[1:])]
        short += sum(1 for half in halves if half < 0.3 * expected / 2)
        gaps = [inside[0] - start] + halves + [end - inside[-1]] if inside else [end - start]
        longest = max(longest, max(gaps) / (expected / 2))
    stuck = 1 if longest > 1.6 else 0
    faults = (hold_pct > 0.1) + (not 0.5 < new_ratio < 2) + short + stuck
    print(f"range_hold_pct = {hold_pct:.4f}")
    print(f"range_new_ratio = {new_ratio:.3f}")
    print(f"range_short_halves = {short}")
    print(f"range_longest_half = {longest:.3f}")
    print(f"range_faults = {faults}")


def startup(folder):
    vdd = corner_vdd()
    enable = startup_periods(folder / "startup_enable.txt", vdd, 1.005e-6)
    fast = startup_periods(folder / "startup_ramp.txt", vdd, 10e-6)
    slow = startup_periods(folder / "startup_slow_ramp.txt", vdd, 100e-6)
    print(f"periods = {enable:.3f}")
    print(f"fast_ramp_periods = {fast:.3f}")
    print(f"slow_ramp_periods = {slow:.3f}")
    print(f"ramp_periods = {max(fast, slow):.3f}")
    range_change(folder, vdd)


def crossing_noise(comparator_file, node_file, delay, temperature, cap):
    """Noise terms at one threshold crossing in volts rms: comparator, Cd node, sampled threshold.

    The comparator's input noise and the Cd node noise are integrated up to 1/(2 delay).
    """
    if not 0 < delay < 0.1 * target_period():
        raise measure.MeasureError(f"comparator delay {delay} s is out of range")
    upper = 1 / (2 * delay)
    frequencies, density = measure.read_wrdata(comparator_file)
    comparator = measure.integrate(frequencies, [d * d for d in density], upper)
    frequencies, density = measure.read_wrdata(node_file)
    node = measure.integrate(frequencies, [d * d for d in density], upper)
    threshold_cap = THRESHOLD_PLATES * trim_map.plate_ff(trim_map.SIXTEEN_SIDE, cap) * 1e-15
    sampled = BOLTZMANN * (temperature + 273.15) / threshold_cap
    return math.sqrt(comparator), math.sqrt(node), math.sqrt(sampled)


def jitter(folder):
    vdd = corner_vdd()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temperature):
        raise measure.MeasureError("SIGNOFF_TEMP is unset")
    delay = float((folder / "jitter_delay.txt").read_text().split()[0])
    terms = crossing_noise(folder / "jitter_comparator.txt", folder / "jitter_cd.txt", delay,
                           temperature, cap_corner())
    total = math.sqrt(sum(term * term for term in terms))
    slope = vdd * math.log(2) / target_period()
    print(f"delay_us = {delay * 1e6:.4f}")
    for name, term in zip(("comparator", "cd_node", "threshold"), terms):
        print(f"{name}_uv = {term * 1e6:.2f}")
    print(f"total_uv = {total * 1e6:.2f}")
    print(f"ppm = {measure.jitter_ppm(total, slope, target_period()):.1f}")


BENCHES = {"supply": supply, "period": period, "power": power, "startup": startup, "jitter": jitter}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_dir())
    except (measure.MeasureError, OSError, ValueError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
