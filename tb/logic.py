#!/usr/bin/env python3
"""Logic bench of slow_ebb_cal in Icarus: the self-checking cases around the model and the reset test."""

import os
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from icarus import LOGIC, MODEL, PARAMS_PLUSARGS, ROOT, IcarusError, compile_bench, figures, simulate  # noqa: E402

TB = ROOT / "tb"
PARAMS = TB / "params"

BENCHES = {
    "logic": [TB / "slow_ebb_cal_tb.sv", LOGIC, MODEL],
    "reset": [TB / "slow_ebb_reset_tb.sv", LOGIC],
}

# Case name in the bench, parameter sets and further arguments. A set named <corner>_1k is the
# 1 kHz fit and goes to +osc_params_1k, and +range_1k=1 starts a case in the 1 kHz range. The
# target cases scale Rd of the typical set so that the target falls at that fractional code, near
# both ends of the range and past them. With the fitted ss_cold parameters, a stop of ref_clk at
# 4.5 ms changes a bit decision.
RANGE_1K = ["+range_1k=1"]

CASES = [
    ("ss_cold", ["ss_cold"], []),
    ("tt", ["tt"], []),
    ("ff_hot", ["ff_hot"], []),
    ("target_0.2", ["tt"], []),
    ("target_0.7", ["tt"], []),
    ("target_1.3", ["tt"], []),
    ("target_61.7", ["tt"], []),
    ("target_62.8", ["tt"], []),
    ("target_63.4", ["tt"], []),
    ("again_after_done", ["tt"], []),
    ("again_during", ["tt"], []),
    ("late_ref_clk", ["tt"], []),
    ("en_drop", ["tt"], []),
    ("ready_drop", ["tt"], []),
    ("power_up", ["tt"], []),
    ("short_cal", ["tt"], []),
    ("ref_clk_stop", ["tt"], ["+stop_ms=0.5"]),
    ("ref_clk_stop", ["ss_cold"], ["+stop_ms=4.5"]),

    # 1 kHz range
    ("ss_cold", ["ss_cold_1k"], RANGE_1K),
    ("tt", ["tt_1k"], RANGE_1K),
    ("ff_hot", ["ff_hot_1k"], RANGE_1K),
    ("target_-0.4", ["tt_1k"], RANGE_1K),
    ("target_0.2", ["tt_1k"], RANGE_1K),
    ("target_0.7", ["tt_1k"], RANGE_1K),
    ("target_1.3", ["tt_1k"], RANGE_1K),
    ("target_61.7", ["tt_1k"], RANGE_1K),
    ("target_62.8", ["tt_1k"], RANGE_1K),
    ("target_63.4", ["tt_1k"], RANGE_1K),
    ("again_during", ["tt_1k"], RANGE_1K),
    ("en_drop", ["tt_1k"], RANGE_1K),
    ("power_up", ["tt_1k"], RANGE_1K),

    # range_1k changed while running, and during a supply ramp before ready, both ways
    ("range_change", ["tt", "tt_1k"], []),
    ("range_change", ["tt", "tt_1k"], RANGE_1K),
    ("power_up_range_change", ["tt", "tt_1k"], []),
    ("power_up_range_change", ["tt", "tt_1k"], RANGE_1K),
]

# Outside the interface: the result is printed, nothing is judged.
DOCUMENTED = {"short_cal", "ref_clk_stop"}


def parameter_args(sets, folder=PARAMS):
    """Plusargs of the model's parameter sets; a missing file is an error."""
    arguments = []
    for name in sets:
        path = Path(folder) / f"{name}.txt"
        if not path.is_file():
            raise IcarusError(f"missing parameter file {path}")
        arguments.append(f"+{PARAMS_PLUSARGS[name.endswith('_1k')]}={path}")
    return arguments


def single(found, name):
    values = found.get(name, [])
    if len(values) != 1 or values[0] != int(values[0]) or values[0] < 0:
        raise IcarusError(f"expected one count '{name} = N', found {values}")
    return int(values[0])


def case_failures(name, text):
    """Failed checks of one case from its output; a run that checked nothing is broken."""
    for line in text.splitlines():
        if line.startswith(("result ", "FAIL ")):
            print(f"  {line}", file=sys.stderr)
    found = figures(text)
    checks = single(found, "checks")
    failures = single(found, "failures")
    results = [line for line in text.splitlines() if line.startswith("result ")]
    if name in DOCUMENTED:
        if not results and failures == 0:
            raise IcarusError("no result line")
    elif checks == 0:
        raise IcarusError("no check ran")
    return checks, failures


def unknown_outputs(text):
    for line in text.splitlines():
        if line.startswith("run "):
            print(f"  {line}", file=sys.stderr)
    found = figures(text)
    if single(found, "samples") == 0:
        raise IcarusError("the reset test sampled nothing")
    return single(found, "unknown_outputs")


def wrong_outputs(text):
    """Samples of the reset test with an output off its reset value, each a failed check."""
    return single(figures(text), "wrong_outputs")


def run_all(work):
    broken = []
    failures = 0
    unknown = None

    try:
        logic = compile_bench("logic", BENCHES["logic"], work)
    except IcarusError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        logic = None
        broken.append("logic bench")

    if logic is not None:
        for name, sets, extra in CASES:
            print(f"case {name} ({' '.join(sets + extra)}):", file=sys.stderr)
            try:
                text = simulate(logic, [f"+case={name}"] + parameter_args(sets) + extra)
                checks, failed = case_failures(name, text)
            except IcarusError as error:
                # a case that could not run counts as failed
                print(f"  could not run: {error}", file=sys.stderr)
                broken.append(name)
                failures += 1
                continue
            failures += failed
            verdict = "FAIL" if failed else ("documented" if name in DOCUMENTED else "pass")
            print(f"  {verdict}, {checks} checks, {failed} failed", file=sys.stderr)

    print("reset test:", file=sys.stderr)
    try:
        reset = compile_bench("reset", BENCHES["reset"], work)
        text = simulate(reset, [])
        found, wrong = unknown_outputs(text), wrong_outputs(text)
        print(f"  {found} unknown output bits, {wrong} samples off the reset values", file=sys.stderr)
        unknown = found
        failures += wrong
    except IcarusError as error:
        print(f"  could not run: {error}", file=sys.stderr)
        broken.append("reset test")

    return failures, unknown, broken


def main():
    scratch = os.environ.get("SIGNOFF_DIR")
    if scratch:
        Path(scratch).mkdir(parents=True, exist_ok=True)
        failures, unknown, broken = run_all(scratch)
    else:
        with tempfile.TemporaryDirectory(prefix="slow_ebb_logic_") as work:
            failures, unknown, broken = run_all(work)

    # Anything that could not run also fails the command as a whole.
    if "logic bench" not in broken:
        print(f"failures = {failures}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    if broken:
        print("could not run: " + ", ".join(broken), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
