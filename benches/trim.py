#!/usr/bin/env python3
"""Trim search on transistors: estimates through the trim map from code 32, then neighbours until the target is bracketed."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import oscsim  # noqa: E402
import trim_map  # noqa: E402
from kit_rd import SHEET_OHMS, kit_code, rd_replica  # noqa: E402

CAP_CORNER = {"high": "high", "low": "low"}


def cap_corner(env):
    return CAP_CORNER.get(env["cap"], "nom")


START = 32
ESTIMATES = 2


def nearest(periods_of, candidates, target=oscsim.TARGET_PERIOD):
    return min(candidates, key=lambda k: abs(periods_of(k) - target))


def checked(periods_of, code):
    period = periods_of(code)
    if not isinstance(period, float) or not math.isfinite(period) or period <= 0:
        raise oscsim.SimError(f"code {code}: period {period!r} is not a positive number")
    return period


def search(periods_of, estimate, codes=trim_map.CODES, target=oscsim.TARGET_PERIOD):
    """Code whose period lies nearest the target.

    At most two one-step estimates from START, then one code at a time toward the target until
    it lies between two neighbouring codes, so the answer is the one a whole search would give.
    """
    code = START
    for _ in range(ESTIMATES):
        moved = min(max(estimate(code, checked(periods_of, code)), 0), codes - 1)
        if moved == code:
            break
        code = moved

    # A short period wants more Cd, so the next code up. Past either end of the map there is no
    # neighbour, and the error stays as it is.
    while True:
        short = checked(periods_of, code) < target
        neighbour = code + 1 if short else code - 1
        if not 0 <= neighbour < codes:
            return code
        if (checked(periods_of, neighbour) < target) != short:
            return nearest(periods_of, [code, neighbour], target)
        code = neighbour


def cached_periods(env, table):
    """Period at a trim code, each code simulated once; also returns the cache."""
    cache = {}

    def periods_of(code):
        if code not in cache:
            cache[code] = oscsim.period(env, table[code])
            print(f"code {code} bank {table[code]}: {cache[code] * 1e6:.4f} us", file=sys.stderr)
        return cache[code]

    return periods_of, cache


def report(env, table, code, period, simulations):
    target = oscsim.target_period(env)
    error = abs(1 / period - 1 / target) * target * 100
    rd_total, xhigh_body = rd_replica(env)
    sheet = SHEET_OHMS.get(env["res"], 2000.0)
    temperature = float(env["temp"])
    needed = kit_code(table, code, period, rd_total, xhigh_body, temperature, sheet, cap_corner(env),
                      target, env.get("range_1k", 0))
    print(f"code = {code}")
    print(f"period_us = {period * 1e6:.4f}")
    print(f"error_pct = {error:.4f}")
    print(f"kit_code = {needed:.2f}")
    print(f"simulations = {simulations}")


def main():
    env = oscsim.environment()
    table = trim_map.read_spice(range_1k=env["range_1k"])
    cap = cap_corner(env)
    target = oscsim.target_period(env)
    periods_of, cache = cached_periods(env, table)

    def estimate(code, period):
        return oscsim.estimate_code(table, code, period, target, cap, env["range_1k"])

    code = search(periods_of, estimate, len(table), target)
    report(env, table, code, cache[code], len(cache))
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
