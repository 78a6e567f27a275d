#!/usr/bin/env python3
"""Trim search on transistors: six bits through the trim map, then rounding to the nearer code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import oscsim  # noqa: E402
import trim_map  # noqa: E402
from kit_rd import SHEET_OHMS, kit_code, rd_replica  # noqa: E402

CAP_CORNER = {"high": "high", "low": "low"}


def cap_corner(env):
    return CAP_CORNER.get(env["cap"], "nom")


def nearest(periods_of, candidates, target=oscsim.TARGET_PERIOD):
    return min(candidates, key=lambda k: abs(periods_of(k) - target))


def search(periods_of, target=oscsim.TARGET_PERIOD):
    code = 0
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        if periods_of(trial) <= target:
            code = trial
    return nearest(periods_of, [code] + ([code + 1] if code < 63 else []), target)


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
    periods_of, cache = cached_periods(env, table)
    code = search(periods_of, oscsim.target_period(env))
    report(env, table, code, cache[code], len(cache))
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
