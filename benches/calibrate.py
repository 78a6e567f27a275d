#!/usr/bin/env python3
"""Calibration on the model: block benches give its parameters, then the logic searches in Icarus."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import icarus  # noqa: E402
import model_fit  # noqa: E402
import oscsim  # noqa: E402

FIGURES = ("error_pct", "time_ms", "code", "period_us")


def main():
    env = oscsim.environment()
    path, params, _ = model_fit.corner_params(env)
    range_1k = env["range_1k"]
    figures = icarus.run("tb/calibrate_tb.sv", [icarus.MODEL, icarus.LOGIC], env["dir"],
                         {icarus.PARAMS_PLUSARGS[range_1k]: path, "range_1k": range_1k})
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise model_fit.measure.MeasureError("calibrate_tb printed no " + ", ".join(missing))
    for name in FIGURES:
        print(f"{name} = {figures[name]:g}")
    for name in ("delay_us", "offset_mv", "noise_uv", "ready_us", "fall_r_mohm", "fall_cpar_ff",
                 "rise_r_mohm", "rise_cpar_ff"):
        print(f"model_{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(oscsim.main_guard(main))
