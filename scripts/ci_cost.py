#!/usr/bin/env python3
"""Cost of a CI run: wall and CPU seconds of every sign-off run, from a log of its processes.

watch samples /proc while a run goes on and logs each process's CPU and run folder; collect
turns that log, the signoff report folders and the run's total time into one record; table
writes doc/ci.md from the records of two runs, with earlier and later runs in its summary.
"""

import argparse
import csv
import json
import os
import re
import sys
import time
import tomllib
from pathlib import Path

SAMPLE_SECONDS = 0.5
WRITE_EVERY = 20
DEFAULT_MINUTES = 30
# a time-out must cover this many times a bench's longest run
HEADROOM = 4
# build/signoff/CONFIGURATION/PART[/BENCH[/RUN]], where PART is spec, faults, cells, drc ...
RUN_FOLDER = re.compile(r"build/signoff/(?P<config>[^/]+)/(?P<part>[^/]+)(?:/(?P<bench>[^/]+))?(?:/(?P<run>[^/]+))?")


PROJECT = Path(__file__).resolve().parent.parent


class CostError(RuntimeError):
    pass


# watch

def process_folder(pid):
    """The run folder of a process: SIGNOFF_DIR where signoff set it, else its working folder."""
    try:
        cwd = os.readlink(f"/proc/{pid}/cwd")
        environ = Path(f"/proc/{pid}/environ").read_bytes().split(b"\0")
    except OSError:
        return None
    for item in environ:
        if item.startswith(b"SIGNOFF_DIR="):
            return item[len(b"SIGNOFF_DIR="):].decode(errors="replace")
    return cwd


def cpu_seconds(stat_text, tick):
    """User plus system seconds and the start tick of a /proc/PID/stat line."""
    fields = stat_text.rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / tick, fields[19]


def sample(root, seen, now):
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            stat = Path(f"/proc/{name}/stat").read_text()
        except OSError:
            continue
        folder = process_folder(name)
        if folder is None or not folder.startswith(root):
            continue
        command = stat.split("(", 1)[1].rsplit(")", 1)[0]
        cpu, start = cpu_seconds(stat, os.sysconf("SC_CLK_TCK"))
        entry = seen.setdefault((name, start), {"command": command, "folder": folder, "first": now})
        entry.update(cpu=cpu, last=now)


def write_log(path, seen):
    scratch = Path(f"{path}.part")
    with open(scratch, "w", newline="") as stream:
        writer = csv.writer(stream, delimiter="\t")
        writer.writerow(["pid", "command", "cpu_s", "first", "last", "folder"])
        for (pid, _), entry in sorted(seen.items(), key=lambda item: item[1]["first"]):
            writer.writerow([pid, entry["command"], f"{entry['cpu']:.2f}", f"{entry['first']:.1f}",
                             f"{entry['last']:.1f}", entry["folder"]])
    os.replace(scratch, path)


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def watch(root, log, pid):
    """Samples until pid ends. A process that lives less than a sample may be missed."""
    root = str(Path(root).resolve())
    seen, count = {}, 0
    while alive(pid):
        sample(root, seen, time.time())
        count += 1
        if count % WRITE_EVERY == 0:
            write_log(log, seen)
        time.sleep(SAMPLE_SECONDS)
    write_log(log, seen)


# collect

def read_processes(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream, delimiter="\t"))
    if not rows:
        raise CostError(f"{path} lists no process")
    for row in rows:
        for key in ("cpu_s", "first", "last"):
            row[key] = float(row[key])
    return rows


def run_key(folder, root):
    """(configuration, part, bench, run) of a run folder; part is spec, faults, cells, drc ..."""
    relative = os.path.relpath(folder, root)
    found = RUN_FOLDER.match(relative)
    if not found:
        return ("-", "other", "-", "-")
    config, part, bench, run = found.group("config", "part", "bench", "run")
    if part == "faults":
        return (config, part, bench or "-", "-")
    return (config, part, bench or "-", run or "-")


def read_time(path):
    """Wall, user and system seconds of /usr/bin/time -f 'wall %e user %U sys %S'."""
    text = Path(path).read_text()
    found = re.search(r"wall (\S+) user (\S+) sys (\S+)", text)
    if not found:
        raise CostError(f"{path} holds no 'wall .. user .. sys ..' line")
    wall, user, system = (float(v) for v in found.groups())
    return wall, user + system


def read_figures(root):
    """Every row value that signoff wrote, by configuration."""
    figures = {}
    for values in sorted(Path(root, "build", "signoff").glob("*/spec/values.csv")):
        with open(values, newline="") as stream:
            figures[values.parent.parent.name] = [[row["row"], row["where"], row["value"]]
                                                  for row in csv.DictReader(stream)]
    return figures


def verdicts(log_text):
    return re.findall(r"^SIGNOFF (PASS|OPEN|FAIL|ERROR|PARTIAL) ([^\s:]+)", log_text, re.M)


def collect(root, processes, timing, ci_log, reference, label):
    if not reference > 0:
        raise CostError(f"the reference run's CPU time must be positive, not {reference}")
    root = str(Path(root).resolve())
    runs = {}
    for row in read_processes(processes):
        key = run_key(row["folder"], root)
        run = runs.setdefault(key, {"cpu_s": 0.0, "first": row["first"], "last": row["last"], "processes": 0})
        run["cpu_s"] += row["cpu_s"]
        run["first"] = min(run["first"], row["first"])
        run["last"] = max(run["last"], row["last"])
        run["processes"] += 1
    wall, cpu = read_time(timing)
    log_text = Path(ci_log).read_text(errors="replace")
    tests = re.findall(r"^(\d+) passed", log_text, re.M)
    if not tests:
        raise CostError(f"{ci_log} has no line of passed tests")
    return {
        "label": label,
        "wall_s": wall,
        "cpu_s": cpu,
        "reference_cpu_s": reference,
        "verdicts": [list(found) for found in verdicts(log_text)],
        "tests": tests[-1],
        "runs": [list(key) + [round(run["last"] - run["first"], 1), round(run["cpu_s"], 1), run["processes"]]
                 for key, run in sorted(runs.items())],
        "figures": read_figures(root),
    }


# table

def bench_minutes(project):
    """Time-out of every bench and fault by (configuration, name), from the configurations.

    A fault reruns the bench of the row that must catch it, under that bench's time-out.
    """
    minutes = {}
    for path in sorted(Path(project, "signoff").rglob("*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        name = config.get("name", path.stem)
        patience = max(1.0, float(config.get("patience", 1)))
        specs = list(config.get("spec", []))
        if "include" in config:
            specs += tomllib.loads(Path(project, config["include"]).read_text()).get("spec", [])
        for bench in config.get("bench", []):
            minutes[(name, bench["name"])] = bench.get("minutes", DEFAULT_MINUTES) * patience
        figures = {spec["name"]: spec["figure"].split(".")[0] for spec in specs}
        for fault in config.get("fault", []):
            row = fault["fails"].split(":", 1)[1] if fault["fails"].startswith("spec:") else None
            if row in figures and (name, figures[row]) in minutes:
                minutes[(name, Path(fault["patch"]).stem)] = minutes[(name, figures[row])]
    return minutes


def by_bench(record):
    """Runs, CPU and longest run of every (configuration, part, bench)."""
    benches = {}
    for config, part, bench, _, wall, cpu, _ in record["runs"]:
        entry = benches.setdefault((config, part, bench), {"runs": 0, "cpu_s": 0.0, "longest_s": 0.0})
        entry["runs"] += 1
        entry["cpu_s"] += cpu
        entry["longest_s"] = max(entry["longest_s"], wall)
    return benches


def seconds(value):
    return f"{value:,.0f}"


def multiple(value, reference):
    return f"{value / reference:.1f}"


def summary_lines(records):
    lines = ["| Run | Wall | CPU | CPU in reference runs | Tests | Verdicts |", "|---|---|---|---|---|---|"]
    for record in records:
        verdict = ", ".join(f"{name} {word}" for word, name in record["verdicts"])
        lines.append(f"| {record['label']} | {seconds(record['wall_s'])} s | {seconds(record['cpu_s'])} s | "
                     f"{multiple(record['cpu_s'], record['reference_cpu_s'])} "
                     f"({record['reference_cpu_s']:.1f} s each) | {record['tests']} | {verdict} |")
    return lines


def bench_lines(before, after, minutes):
    old, new = by_bench(before), by_bench(after)
    lines = ["| Configuration | Part | Bench | Runs before | CPU before | Runs after | CPU after | "
             "Longest run after | Time-out | Time-out over longest run |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    keys = sorted(set(old) | set(new), key=lambda key: (-old.get(key, {}).get("cpu_s", 0), key))
    for key in keys:
        first, second = old.get(key), new.get(key)
        limit = minutes.get((key[0], key[2])) if key[1] in ("spec", "faults") else None
        ratio = "-"
        if second and limit:
            headroom = limit * 60 / max(second["longest_s"], 1)
            ratio = f"{headroom:.1f}" + (" (too little)" if headroom < HEADROOM else "")
        lines.append("| " + " | ".join([
            key[0], key[1], key[2],
            str(first["runs"]) if first else "-", f"{seconds(first['cpu_s'])} s" if first else "-",
            str(second["runs"]) if second else "-", f"{seconds(second['cpu_s'])} s" if second else "-",
            f"{seconds(second['longest_s'])} s" if second else "-",
            f"{limit:g} min" if limit else "-", ratio]) + " |")
    return lines


def by_run(record):
    """Wall and CPU of every run by (configuration, part, bench, run), mismatch samples as one."""
    runs = {}
    for config, part, bench, run, wall, cpu, _ in record["runs"]:
        found = re.match(r"(.*)_sample_\d+$", run)
        key = (config, part, bench, f"{found.group(1)}, samples" if found else run)
        entry = runs.setdefault(key, {"count": 0, "wall_s": 0.0, "cpu_s": 0.0})
        entry["count"] += 1
        entry["wall_s"] = max(entry["wall_s"], wall)
        entry["cpu_s"] += cpu
    return runs


def run_lines(before, after):
    old, new = by_run(before), by_run(after)
    lines = ["| Configuration | Part | Bench | Run | Wall before | CPU before | Wall after | CPU after |",
             "|---|---|---|---|---|---|---|---|"]

    def cells(entry):
        if not entry:
            return ["-", "-"]
        count = f" ({entry['count']} runs, longest)" if entry["count"] > 1 else ""
        return [f"{seconds(entry['wall_s'])} s{count}", f"{seconds(entry['cpu_s'])} s"]

    for key in sorted(set(old) | set(new)):
        if key[1] == "other":
            continue
        lines.append("| " + " | ".join(list(key) + cells(old.get(key)) + cells(new.get(key))) + " |")
    return lines


def figure_table(record):
    """Value of every row by (configuration, row, where), with mismatch samples as one range."""
    table = {}
    for config, values in record["figures"].items():
        samples = {}
        for row, where, value in values:
            if "sample" in where:
                samples.setdefault(row, []).append(float(value))
            else:
                table[(config, row, where)] = value
        for row, found in samples.items():
            table[(config, row, f"{len(found)} samples")] = f"{min(found):g} to {max(found):g}"
    return table


def figure_lines(before, after):
    old, new = figure_table(before), figure_table(after)
    lines = ["| Configuration | Row | Where | Before | After |", "|---|---|---|---|---|"]
    for key in sorted(set(old) | set(new)):
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {old.get(key, 'not in CI')} | {new.get(key, 'not in CI')} |")
    return lines


def read_record(path):
    record = json.loads(Path(path).read_text())
    for key in ("label", "wall_s", "cpu_s", "reference_cpu_s", "verdicts", "runs", "figures"):
        if key not in record:
            raise CostError(f"{path} has no {key}")
    if not record["reference_cpu_s"] > 0:
        raise CostError(f"{path}: the reference run's CPU time is not positive")
    return record


def table(before_path, after_path, project, template, earlier=(), later=()):
    before, after = read_record(before_path), read_record(after_path)
    minutes = bench_minutes(project)
    parts = {
        "summary": summary_lines([read_record(path) for path in earlier] + [before, after]
                                 + [read_record(path) for path in later]),
        "benches": bench_lines(before, after, minutes),
        "runs": run_lines(before, after),
        "figures": figure_lines(before, after),
        "cpu_ratio": [f"{after['cpu_s'] / before['cpu_s']:.2f}"],
    }
    text = Path(template).read_text()
    for name, lines in parts.items():
        marker = "{" + name + "}"
        if marker not in text:
            raise CostError(f"{template} has no {marker}")
        text = text.replace(marker, "\n".join(lines))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("root")
    watching.add_argument("log")
    watching.add_argument("--pid", type=int, required=True)
    collecting = commands.add_parser("collect")
    collecting.add_argument("root")
    collecting.add_argument("--processes", required=True)
    collecting.add_argument("--time", required=True)
    collecting.add_argument("--log", required=True)
    collecting.add_argument("--reference", type=float, required=True)
    collecting.add_argument("--label", required=True)
    collecting.add_argument("--out", required=True)
    tabling = commands.add_parser("table")
    tabling.add_argument("before")
    tabling.add_argument("after")
    tabling.add_argument("--earlier", action="append", default=[],
                         help="a record shown only in the summary, before the two compared")
    tabling.add_argument("--later", action="append", default=[],
                         help="a record shown only in the summary, after the two compared")
    tabling.add_argument("--template", default=str(PROJECT / "doc" / "ci" / "template.md"))
    tabling.add_argument("--out", default=str(PROJECT / "doc" / "ci.md"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "watch":
            watch(arguments.root, arguments.log, arguments.pid)
        elif arguments.command == "table":
            Path(arguments.out).write_text(table(arguments.before, arguments.after, PROJECT, arguments.template,
                                                 arguments.earlier, arguments.later))
        else:
            record = collect(arguments.root, arguments.processes, arguments.time, arguments.log,
                             arguments.reference, arguments.label)
            Path(arguments.out).write_text(json.dumps(record, indent=1) + "\n")
    except (CostError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
