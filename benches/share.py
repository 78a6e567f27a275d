#!/usr/bin/env python3
"""Periods in the 1 kHz range at the empty and the full bank, for the string's share of Cd."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import oscsim  # noqa: E402

BANKS = (0, (1 << oscsim.BANK_BITS) - 1)
# the full bank runs about 1.7 target periods, so two settled cycles need a longer run
SHARE_STOP = 6.5


def main():
    env = oscsim.environment()
    env["range_1k"] = 1
    rows = []
    for bank in BANKS:
        period = oscsim.period(env, bank, stop=SHARE_STOP * oscsim.target_period(env))
        rows.append(f"{bank} {period:.9e}")
        print(f"period_b{bank}_us = {period * 1e6:.4f}")
    (Path(env["dir"]) / "share.txt").write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
