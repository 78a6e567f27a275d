"""Compiles and runs the model and the calibration logic in Icarus."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODEL = ROOT / "model" / "slow_ebb_osc.sv"
LOGIC = RTL / "slow_ebb_cal.sv"
# the model's parameter file of each range, by range_1k
PARAMS_PLUSARGS = ("osc_params", "osc_params_1k")

# A run ends by itself within 40 ms of simulated time, in well under a minute. This only
# guards against a hung simulator.
RUN_SECONDS = 300

FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")
TOOL_TROUBLE = re.compile(r"error|sorry", re.IGNORECASE)


class IcarusError(RuntimeError):
    pass


def compile_bench(name, sources, work):
    sources = [Path(path) for path in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise IcarusError("missing source: " + ", ".join(missing))
    image = Path(work) / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-o", str(image)] + [str(path) for path in sources]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    except FileNotFoundError:
        raise IcarusError("iverilog is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"iverilog did not finish in {RUN_SECONDS} s") from None
    if done.returncode != 0 or TOOL_TROUBLE.search(done.stderr) or not image.is_file():
        raise IcarusError(f"compiling {name} failed:\n{done.stdout}{done.stderr}")
    return image


def simulate(image, arguments, cwd=ROOT):
    """Runs vvp and returns its output; $fatal, a simulator error or a hang raises."""
    command = ["vvp", "-N", str(image)] + list(arguments)
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS, cwd=cwd)
    except FileNotFoundError:
        raise IcarusError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise IcarusError(f"vvp did not finish in {RUN_SECONDS} s") from None
    # Icarus can report a runtime error and still exit 0.
    if done.returncode != 0 or TOOL_TROUBLE.search(done.stderr) or "VVP ERROR" in done.stdout:
        raise IcarusError(f"vvp exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done.stdout


def figures(text):
    """Every 'name = number' line, by name, in order."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


def run(bench, sources, work, plusargs):
    """Compiles one testbench with its sources and runs it; returns its single figures."""
    bench = ROOT / bench
    image = compile_bench(bench.stem, [bench] + list(sources), work)
    text = simulate(image, [f"+{key}={value}" for key, value in plusargs.items()], cwd=work)
    (Path(work) / f"{bench.stem}.log").write_text(text)
    return {name: values[-1] for name, values in figures(text).items()}
