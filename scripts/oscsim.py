"""Whole-oscillator transient runs for the command benches, through the sign-off header and netlist."""

import os
import re
import subprocess
import sys
import threading
from pathlib import Path

import measure
import trim_map

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "slow_ebb_osc.spice"
TARGET_PERIOD = 100e-6
# target period of each range, by range_1k
TARGET_PERIODS = {0: 100e-6, 1: 1000e-6}
BANK_BITS = len(trim_map.BANK_BITS)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimError(RuntimeError):
    pass


def environment():
    """Corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER", "SIGNOFF_RES", "SIGNOFF_CAP"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise SimError("not run by signoff: " + ", ".join(missing) + " unset")
    env = {n[len("SIGNOFF_"):].lower(): os.environ[n] for n in names}
    env["range_1k"] = parse_range(os.environ.get("SIGNOFF_RANGE_1K", "0"))
    return env


def parse_range(text):
    """range_1k from signoff's copy of the parameter: 0 for the 10 kHz range, 1 for 1 kHz."""
    try:
        value = float(text)
    except ValueError:
        raise SimError(f"range_1k is '{text}', not 0 or 1") from None
    if value not in (0.0, 1.0):
        raise SimError(f"range_1k is '{text}', not 0 or 1")
    return int(value)


def target_period(env):
    return TARGET_PERIODS[env.get("range_1k", 0)]


def top_subcircuit():
    # The listed cells come in through the sign-off netlist, so the top's own includes are dropped.
    lines = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return "\n".join(lines) + "\n"


def bank_levels(bank, vdd):
    if not 0 <= bank < 1 << BANK_BITS:
        raise SimError(f"bank value {bank} out of range")
    return [vdd if bank >> bit & 1 else 0.0 for bit in range(BANK_BITS)]


def bank_sources(schedule, vdd):
    """Bank drivers through 1 kohm, each bit a PWL over the (start time, bank) schedule."""
    by_entry = [bank_levels(bank, vdd) for _, bank in schedule]
    lines = []
    for bit in range(BANK_BITS):
        levels = [entry[bit] for entry in by_entry]
        points = [f"0 {levels[0]}"]
        for (start, _), before, after in zip(schedule[1:], levels, levels[1:]):
            points.append(f"{start:.9g} {before} {start + 10e-9:.9g} {after}")
        lines.append(f"Vb{bit} bank_drive{bit} 0 pwl({' '.join(points)})")
        lines.append(f"Rb{bit} bank_drive{bit} b{bit} 1k")
    return "\n".join(lines)


def oscillator_deck(env, schedule, vdd, temperature, stop, waves):
    """Whole oscillator with en rising at 1 us; waves maps each wrdata file to its vector."""
    bits = " ".join(f"b{bit}" for bit in range(BANK_BITS))
    range_1k = env.get("range_1k", 0)
    largest_step = 200e-9 * target_period(env) / TARGET_PERIOD
    saves = " ".join(sorted({v for expression in waves.values() for v in re.findall(r"v\([^)]*\)", expression)}))
    writes = "\n".join(f"wrdata {name} {vector}" for name, vector in waves.items())
    return f"""slow-ebb oscillator at bank {' then '.join(str(b) for _, b in schedule)}
.include {env['header']}
.include {env['netlist']}
{top_subcircuit()}
.temp {temperature}
Vdd vdd 0 {vdd}
Ven en_drive 0 pwl(0 0 1u 0 1.005u {vdd})
Ren en_drive en 1k
Vrange range_drive 0 {vdd * range_1k}
Rrange range_drive range_in 1k
{bank_sources(schedule, vdd)}
Xosc vdd 0 en range_in {bits} clk_out ready range_q slow_ebb_osc
Cload clk_out 0 20f
.control
save {saves}
tran 50n {stop} 0 {largest_step:.6g} uic
{writes}
.endc
.end
"""


# ngspice prints this once ngbehavior=hsa from the start-up file is in force
HSA_NOTE = "Compatibility modes selected: hs a"


def write_spiceinit(workdir):
    """The start-up file, replaced in one step and only when it differs.

    Benches run decks from several threads in one folder. A plain rewrite leaves the file empty
    for a moment, and an ngspice that starts then runs without the kit's compatibility mode and
    reads a period about 1e-4 off.
    """
    path = Path(workdir) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    scratch = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text(SPICEINIT)
    os.replace(scratch, path)


def run_deck(text, name, workdir):
    workdir = Path(workdir)
    write_spiceinit(workdir)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*error", line, re.IGNORECASE):
            raise SimError(f"ngspice reported '{line.strip()}' on {deck}, see {log}")
    if HSA_NOTE not in result.stdout + result.stderr:
        raise SimError(f"ngspice ran {deck} without ngbehavior=hsa from its start-up file, see {log}")
    return log


# Runs stop after 3.8 target periods: ready, the first cycle, which runs long, and two settled
# cycles of up to 1.1 target periods. A code far from the target still leaves one settled
# cycle of up to 1.6 target periods.
SETTLED_STOP = 3.8


def period(env, bank, vdd=None, temperature=None, periods=2, stop=None):
    """Settled period of the whole oscillator at one bank value, in seconds."""
    vdd = float(env["vdd"]) if vdd is None else vdd
    temperature = float(env["temp"]) if temperature is None else temperature
    stop = stop or SETTLED_STOP * target_period(env)
    tag = f"osc_r{env.get('range_1k', 0)}_b{bank}_v{vdd:g}_t{temperature:g}".replace("-", "m").replace(".", "p")
    wave = f"{tag}.txt"
    run_deck(oscillator_deck(env, [(0.0, bank)], vdd, temperature, stop, {wave: "v(clk_out)"}),
             tag, env["dir"])
    times, values = measure.read_wrdata(Path(env["dir"]) / wave)
    value, _ = measure.settled_clock(times, values, vdd, periods=periods)
    return value


def estimate_code(table, code, measured, target=TARGET_PERIOD, cap="nom", range_1k=0):
    """One-step trim estimate: the code whose Cd scales the measured period closest to target."""
    wanted = trim_map.cd_ff(table[code], cap, "fall", range_1k) * target / measured
    return min(range(len(table)), key=lambda k: abs(trim_map.cd_ff(table[k], cap, "fall", range_1k) - wanted))


def main_guard(function):
    try:
        return function()
    except (RuntimeError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
