#!/usr/bin/env python3
"""Drift bench: period at five temperatures with the code held at the corner's one-step estimate."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import measure  # noqa: E402
import oscsim  # noqa: E402
import trim_map  # noqa: E402
from kit_rd import SHEET_OHMS, rd_replica  # noqa: E402

TEMPERATURES = [-40.0, -10.0, 27.0, 55.0, 85.0]
CALIBRATION_TEMPERATURE = 27.0


def label(temperature):
    return f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}"


def shifts_pct(temperatures, frequencies, reference=CALIBRATION_TEMPERATURE):
    """Frequency at each temperature against its value at the reference, in percent."""
    if len(temperatures) != len(frequencies):
        raise measure.MeasureError("temperatures and frequencies differ in length")
    if reference not in temperatures:
        raise measure.MeasureError(f"no frequency at the reference of {reference:g} C")
    if min(frequencies) <= 0:
        raise measure.MeasureError("frequencies must be positive")
    base = frequencies[temperatures.index(reference)]
    return [(frequency / base - 1) * 100 for frequency in frequencies]


def main():
    env = oscsim.environment()
    table = trim_map.read_spice(range_1k=env["range_1k"])
    start = 32
    measured = oscsim.period(env, table[start])
    print(f"code {start} bank {table[start]}: {measured * 1e6:.4f} us", file=sys.stderr)
    # The estimate reads Cd from the nominal fit at every corner, so the held codes stay those of
    # the datasheet's curves (the corner's own fit would hold 57 for 56 at ff_hot in 10 kHz).
    code = oscsim.estimate_code(table, start, measured, oscsim.target_period(env), "nom", env["range_1k"])
    sheet = SHEET_OHMS.get(env["res"], 2000.0)

    # the five temperatures are independent runs, three at a time
    with ThreadPoolExecutor(max_workers=3) as pool:
        periods = list(pool.map(lambda t: oscsim.period(env, table[code], temperature=t), TEMPERATURES))

    raw, kit, older = [], [], []
    for temperature, period in zip(TEMPERATURES, periods):
        rd_total, xhigh_body = rd_replica(dict(env, temp=str(temperature)))
        raw.append(1 / period)
        kit.append(1 / measure.kit_period(period, rd_total, xhigh_body, temperature, sheet))
        older.append(1 / measure.older_period(period, rd_total, xhigh_body, temperature))
        print(f"{temperature:+.0f} C: {period * 1e6:.4f} us, Rd {rd_total / 1e6:.4f} Mohm, "
              f"xhigh body {xhigh_body / 1e6:.4f} Mohm", file=sys.stderr)

    # the kit's combined models, then the older library's xhigh coefficient
    for name, frequencies in (("kit", kit), ("old", older)):
        shifts = shifts_pct(TEMPERATURES, frequencies)
        for temperature, frequency, shift in zip(TEMPERATURES, frequencies, shifts):
            print(f"{name}_period_{label(temperature)}_us = {1e6 / frequency:.4f}")
            print(f"{name}_shift_{label(temperature)}_pct = {shift:.4f}")
    print(f"code = {code}")
    print(f"ppm_per_c = {measure.box_drift_ppm(TEMPERATURES, raw):.2f}")
    print(f"kit_ppm_per_c = {measure.box_drift_ppm(TEMPERATURES, kit):.2f}")
    print(f"old_ppm_per_c = {measure.box_drift_ppm(TEMPERATURES, older):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
