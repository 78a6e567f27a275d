#!/usr/bin/env python3
"""Model against the whole circuit on transistors, extracted core, at one held code."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import icarus  # noqa: E402
import model_fit  # noqa: E402
import oscsim  # noqa: E402
import trim_map  # noqa: E402

# the reset code, between the two fitted codes, so the model is compared where it interpolates
HELD_CODE = 32


def main():
    env = oscsim.environment()
    path, _, measured = model_fit.corner_params(env, extra=(HELD_CODE,))
    range_1k = env["range_1k"]
    bank = trim_map.read_spice(range_1k=range_1k)[HELD_CODE]
    rc, delay = measured[HELD_CODE]
    circuit = sum(rc.values()) + sum(delay.values())
    figures = icarus.run("tb/model_tb.sv", [icarus.MODEL], env["dir"],
                         {icarus.PARAMS_PLUSARGS[range_1k]: path, "range_1k": range_1k, "bank": bank,
                          "periods": 64})
    if "period_us" not in figures:
        raise model_fit.measure.MeasureError("model_tb printed no period_us")
    model = figures["period_us"] * 1e-6
    print(f"code = {HELD_CODE}")
    print(f"circuit_period_us = {circuit * 1e6:.4f}")
    print(f"model_period_us = {model * 1e6:.4f}")
    print(f"error_pct = {abs(circuit / model - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
