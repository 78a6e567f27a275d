#!/usr/bin/env python3
"""Short trim search on transistors: estimates through the trim map from code 32, then a neighbour."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import oscsim  # noqa: E402
import trim  # noqa: E402
import trim_map  # noqa: E402

START = 32
ESTIMATES = 2


def checked(periods_of, code):
    period = periods_of(code)
    if not isinstance(period, float) or not math.isfinite(period) or period <= 0:
        raise oscsim.SimError(f"code {code}: period {period!r} is not a positive number")
    return period


def search(periods_of, estimate, codes=trim_map.CODES, target=oscsim.TARGET_PERIOD):
    """Code nearest the target period, from START in at most two estimates and one neighbour."""
    code = START
    for _ in range(ESTIMATES):
        moved = min(max(estimate(code, checked(periods_of, code)), 0), codes - 1)
        if moved == code:
            break
        code = moved

    # A short period wants more Cd, so the neighbour toward the target is the next code up.
    # Past either end of the map there is no neighbour, and the error stays as it is.
    neighbour = code + 1 if checked(periods_of, code) < target else code - 1
    if not 0 <= neighbour < codes:
        return code
    checked(periods_of, neighbour)
    return trim.nearest(periods_of, [code, neighbour], target)


def main():
    env = oscsim.environment()
    table = trim_map.read_spice(range_1k=env["range_1k"])
    cap = trim.cap_corner(env)
    target = oscsim.target_period(env)
    periods_of, cache = trim.cached_periods(env, table)

    def estimate(code, period):
        return oscsim.estimate_code(table, code, period, target, cap, env["range_1k"])

    code = search(periods_of, estimate, len(table), target)
    trim.report(env, table, code, cache[code], len(cache))
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
