#!/usr/bin/env python3
"""Routing, timing, leakage and area figures of the slow_ebb_cal flow."""

import argparse
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "slow_ebb_cal"
PLATFORM = "sky130hd"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"

# time-outs in seconds, each a failure
FLOW_TIMEOUT = 1500
SESSION_TIMEOUT = 300


class FlowError(Exception):
    pass


def tail(path, lines=30):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_group(command, log, timeout, cwd):
    """Run a command in its own process group, so a time-out stops its children too."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            return process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")


def run_flow(work):
    work.mkdir(parents=True, exist_ok=True)
    log = work / "run.log"
    code = run_group([str(FLOW / "run.sh")], log, FLOW_TIMEOUT, ROOT)
    if code != 0:
        raise FlowError(f"flow/run.sh failed with exit code {code}, see {log}:\n{tail(log)}")


def corner_libs():
    """Slow and fast Liberty as config.mk names them, so both files stay in step."""
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    text = (FLOW / "config.mk").read_text()
    lib_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    libs = {}
    for corner in ("slow", "fast"):
        match = re.search(rf"^export {corner.upper()}_LIB_FILES\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise FlowError(f"flow/config.mk sets no single {corner.upper()}_LIB_FILES")
        libs[corner] = lib_dir / Path(match.group(1)).name
    libs["typical"] = lib_dir / TYPICAL_LIB
    for corner, lib in libs.items():
        if not lib.is_file():
            raise FlowError(f"{corner} Liberty {lib} is missing")
    return libs


def last_count(pattern, text, what, path):
    found = re.findall(pattern, text)
    if not found:
        raise FlowError(f"no {what} in {path}")
    return int(found[-1])


def routing_violations(logs, reports):
    """Detailed router's final count, checked against its report, plus antenna nets."""
    log = logs / "5_2_route.log"
    drc_report = reports / "5_route_drc.rpt"
    if not log.is_file():
        raise FlowError(f"detailed routing log {log} is missing")
    if not drc_report.is_file():
        raise FlowError(f"detailed routing report {drc_report} is missing")
    text = log.read_text(errors="replace")
    if "Complete detail routing" not in text:
        raise FlowError(f"detailed routing did not complete, see {log}")
    drc = last_count(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", text,
                     "final violation count (DRT-0199)", log)
    listed = drc_report.read_text(errors="replace").count("violation type:")
    if listed != drc:
        raise FlowError(f"{log} ends with {drc} violations but {drc_report} lists {listed}")
    antenna = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations", text,
                         "antenna check (ANT-0002)", log)
    return drc, antenna


SESSION = """\
read_liberty {lib}
read_db {odb}
read_spef {spef}
set ::clock_tree_built 1
read_sdc {sdc}

# slack
puts "result setup_ns [worst_slack -max]"
puts "result hold_ns [worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded -fields {{slew cap fanout}}
report_checks -path_delay min -format full_clock_expanded -fields {{slew cap fanout}}
check_setup -verbose

# power
report_power -digits 6

# Cells with a signal pin count, so fill, tap and decap cells stay out.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  set signal 0
  foreach mterm [$master getMTerms] {{
    if {{[$mterm getSigType] ni {{POWER GROUND}}}} {{ set signal 1 }}
  }}
  if {{!$signal}} continue
  incr cells
  set area [expr {{$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}}]
}}
set die [$block getDieArea]
puts "result cells $cells"
puts "result area_um2 $area"
puts "result die_width_um [expr {{double([$die dx]) / $micron}}]"
puts "result die_height_um [expr {{double([$die dy]) / $micron}}]"
"""


def timing_session(corner, lib, results, out):
    """One openroad session with one corner loaded, on the final layout and its SPEF.

    With the three corners in one session, report_power took the sequential cells' leakage
    from the slow Liberty (0.39 uW against 2.5 nW at typical), so each corner gets its own.
    """
    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef",
             "sdc": FLOW / "slow_ebb_cal.sdc"}
    for name, path in files.items():
        if not path.is_file():
            raise FlowError(f"{name} {path} is missing")
    script = out / f"{corner}.tcl"
    log = out / f"{corner}.log"
    script.write_text(SESSION.format(lib=lib, **files))
    code = run_group(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                      str(script)], log,
                     SESSION_TIMEOUT, out)
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"openroad session at {corner} failed, see {log}:\n{tail(log)}")
    figures = {}
    for name, value in re.findall(r"^result (\S+) (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} at {corner} reads '{value}', see {log}")
    figures["leakage_w"] = total_leakage(text, log)
    return figures


def total_leakage(text, log):
    # columns: internal, switching, leakage, total, share
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%", text, re.M)
    if not match:
        raise FlowError(f"no power report in {log}")
    return float(match.group(3))


def slack(figures, key, corner, log):
    if key not in figures:
        raise FlowError(f"no {key} at {corner}, see {log}")
    value = figures[key]
    if abs(value) >= 1e29:
        raise FlowError(f"no constrained path for {key} at {corner}, see {log}")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="output folder of a finished flow/run.sh (its WORK_HOME); "
                             "without it the flow is run into build/flow")
    args = parser.parse_args()

    try:
        work = args.work.resolve() if args.work else ROOT / "build/flow"
        if not args.work:
            run_flow(work)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"

        drc, antenna = routing_violations(logs, reports)

        out = work / "sta"
        out.mkdir(parents=True, exist_ok=True)
        sessions = {corner: timing_session(corner, lib, results, out)
                    for corner, lib in corner_libs().items()}
    except (FlowError, OSError) as error:
        sys.exit(f"flow report: {error}")

    try:
        setup = {c: slack(sessions[c], "setup_ns", c, out / f"{c}.log") for c in ("slow", "fast")}
        hold = {c: slack(sessions[c], "hold_ns", c, out / f"{c}.log") for c in ("slow", "fast")}
        typical = sessions["typical"]
        for key in ("cells", "area_um2", "die_width_um", "die_height_um"):
            if key not in typical:
                raise FlowError(f"no {key} in {out / 'typical.log'}")
        if typical["cells"] <= 0:
            raise FlowError("the final layout holds no logic cell")
    except FlowError as error:
        sys.exit(f"flow report: {error}")

    # details for the reader, on stderr
    for corner in ("slow", "fast"):
        print(f"{corner}: setup slack {setup[corner]:.3f} ns, hold slack {hold[corner]:.3f} ns",
              file=sys.stderr)
    print(f"routing: {drc} detailed-router violations, {antenna} nets with antenna violations",
          file=sys.stderr)
    print(f"die: {typical['die_width_um']:.2f} by {typical['die_height_um']:.2f} um",
          file=sys.stderr)

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"leakage_uw = {typical['leakage_w'] * 1e6:.6f}")
    print(f"area_um2 = {typical['area_um2']:.2f}")
    print(f"cells = {int(typical['cells'])}")


if __name__ == "__main__":
    main()
