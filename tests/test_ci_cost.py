import json
import os

import pytest

import ci_cost

ROOT = "/work/clone"
STAT = "4242 (ngspice) R 1 4242 4242 0 -1 4194304 120 0 0 0 1530 270 0 0 20 0 1 0 98765 1000 200 rest"


def test_cpu_seconds_of_a_stat_line():
    cpu, start = ci_cost.cpu_seconds(STAT, 100)
    assert cpu == pytest.approx(18.0)
    assert start == "98765"


def test_cpu_seconds_with_a_bracket_in_the_name():
    cpu, _ = ci_cost.cpu_seconds(STAT.replace("(ngspice)", "(ng) spice)"), 100)
    assert cpu == pytest.approx(18.0)


@pytest.mark.parametrize("folder, key", [
    (f"{ROOT}/build/signoff/slow_ebb/spec/trim/tt", ("slow_ebb", "spec", "trim", "tt")),
    (f"{ROOT}/build/signoff/slow_ebb/spec/period/tt_sample_7", ("slow_ebb", "spec", "period", "tt_sample_7")),
    (f"{ROOT}/build/signoff/slow_ebb/faults/range_ports_swapped/run/spec/power/tt",
     ("slow_ebb", "faults", "range_ports_swapped", "-")),
    (f"{ROOT}/build/signoff/core/drc", ("core", "drc", "-", "-")),
    (ROOT, ("-", "other", "-", "-")),
    (f"{ROOT}/build/flow", ("-", "other", "-", "-")),
])
def test_run_key(folder, key):
    assert ci_cost.run_key(folder, ROOT) == key


def write_processes(path, rows):
    lines = ["pid\tcommand\tcpu_s\tfirst\tlast\tfolder"]
    lines += ["\t".join(str(v) for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def record(tmp_path, rows, cpu_reference=40.0):
    root = tmp_path / "clone"
    values = root / "build" / "signoff" / "slow_ebb" / "spec"
    values.mkdir(parents=True)
    (values / "values.csv").write_text("row,where,value,unit,netlist\nfunction,tt,0.1247,%,schematic\n"
                                       "mismatch_duty,tt_sample_1,49.6,%,schematic\n"
                                       "mismatch_duty,tt_sample_2,48.6,%,schematic\n")
    write_processes(tmp_path / "processes.tsv", rows)
    (tmp_path / "time.txt").write_text("wall 900.5 user 4000.0 sys 50.0\n")
    (tmp_path / "ci.log").write_text("12 passed in 3.0s\nSIGNOFF OPEN slow_ebb (not signed off): 2 passed\n"
                                     "SIGNOFF PASS core: 6 passed\n")
    return ci_cost.collect(root, tmp_path / "processes.tsv", tmp_path / "time.txt", tmp_path / "ci.log",
                           cpu_reference, "test")


def test_collect_adds_up_each_run(tmp_path):
    trim = tmp_path / "clone" / "build" / "signoff" / "slow_ebb" / "spec" / "trim" / "tt"
    found = record(tmp_path, [
        (1, "ngspice", 30.0, 100.0, 130.0, trim),
        (2, "ngspice", 20.5, 135.0, 160.0, trim),
        (3, "python3", 1.0, 90.0, 161.0, tmp_path / "clone"),
    ])
    assert found["wall_s"] == 900.5
    assert found["cpu_s"] == 4050.0
    assert found["tests"] == "12"
    assert found["verdicts"] == [["OPEN", "slow_ebb"], ["PASS", "core"]]
    runs = {tuple(run[:4]): run[4:] for run in found["runs"]}
    assert runs[("slow_ebb", "spec", "trim", "tt")] == [60.0, 50.5, 2]
    assert runs[("-", "other", "-", "-")] == [71.0, 1.0, 1]
    assert found["figures"]["slow_ebb"][0] == ["function", "tt", "0.1247"]


def test_collect_needs_a_reference(tmp_path):
    with pytest.raises(ci_cost.CostError, match="reference"):
        record(tmp_path, [(1, "ngspice", 1.0, 1.0, 2.0, tmp_path)], cpu_reference=0.0)


def test_garbled_time_fails(tmp_path):
    (tmp_path / "time.txt").write_text("Command terminated by signal 9\n")
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_time(tmp_path / "time.txt")


def test_empty_process_log_fails(tmp_path):
    write_processes(tmp_path / "processes.tsv", [])
    with pytest.raises(ci_cost.CostError):
        ci_cost.read_processes(tmp_path / "processes.tsv")


def test_table_of_two_records(tmp_path):
    trim = tmp_path / "clone" / "build" / "signoff" / "slow_ebb" / "spec" / "trim" / "tt"
    first = record(tmp_path, [(1, "ngspice", 400.0, 0.0, 480.0, trim)])
    (tmp_path / "before.json").write_text(json.dumps(first))
    second = dict(first, cpu_s=2025.0, runs=[["slow_ebb", "spec", "trim", "tt", 120.0, 100.0, 3]])
    (tmp_path / "after.json").write_text(json.dumps(second))
    template = tmp_path / "template.md"
    template.write_text("{summary}\n{cpu_ratio}\n{benches}\n{runs}\n{figures}\n")
    text = ci_cost.table(tmp_path / "before.json", tmp_path / "after.json", ci_cost.PROJECT, template)
    assert "\n0.50\n" in text
    assert "| slow_ebb | spec | trim | 1 | 400 s | 1 | 100 s | 120 s | 20 min | 10.0 |" in text
    assert "| slow_ebb | mismatch_duty | 2 samples | 48.6 to 49.6 | 48.6 to 49.6 |" in text


def test_summary_keeps_earlier_and_later_runs_in_order(tmp_path):
    folder = tmp_path / "clone" / "build" / "signoff" / "slow_ebb" / "spec" / "trim" / "tt"
    base = record(tmp_path, [(1, "ngspice", 1.0, 1.0, 2.0, folder)])
    for label in ("early", "before", "after", "late"):
        (tmp_path / f"{label}.json").write_text(json.dumps(dict(base, label=label)))
    template = tmp_path / "template.md"
    template.write_text("{summary}\n{cpu_ratio}\n{benches}\n{runs}\n{figures}\n")
    text = ci_cost.table(tmp_path / "before.json", tmp_path / "after.json", ci_cost.PROJECT, template,
                         [tmp_path / "early.json"], [tmp_path / "late.json"])
    labels = [line.split(" | ")[0].lstrip("| ") for line in text.splitlines()[2:6]]
    assert labels == ["early", "before", "after", "late"]


def test_table_needs_every_marker(tmp_path):
    (tmp_path / "record.json").write_text(json.dumps(record(tmp_path, [(1, "ngspice", 1.0, 1.0, 2.0, tmp_path)])))
    template = tmp_path / "template.md"
    template.write_text("{summary}\n")
    with pytest.raises(ci_cost.CostError, match="no {benches}"):
        ci_cost.table(tmp_path / "record.json", tmp_path / "record.json", ci_cost.PROJECT, template)


def test_record_without_runs_fails(tmp_path):
    (tmp_path / "record.json").write_text(json.dumps({"label": "x"}))
    with pytest.raises(ci_cost.CostError, match="no wall_s"):
        ci_cost.read_record(tmp_path / "record.json")


def test_sample_finds_a_process_in_its_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    seen = {}
    ci_cost.sample(str(tmp_path), seen, 5.0)
    mine = [entry for (pid, _), entry in seen.items() if pid == str(os.getpid())]
    assert len(mine) == 1
    assert mine[0]["folder"] == str(tmp_path)
    assert mine[0]["cpu"] > 0
    log = tmp_path / "processes.tsv"
    ci_cost.write_log(log, seen)
    assert ci_cost.read_processes(log)[0]["folder"] == str(tmp_path)


def test_log_without_tests_fails(tmp_path):
    with pytest.raises(ci_cost.CostError, match="passed tests"):
        found = record(tmp_path, [(1, "ngspice", 1.0, 1.0, 2.0, tmp_path)])
        (tmp_path / "ci.log").write_text("SIGNOFF PASS core: 6 passed\n")
        ci_cost.collect(tmp_path / "clone", tmp_path / "processes.tsv", tmp_path / "time.txt",
                        tmp_path / "ci.log", 40.0, "test")
    assert found["tests"] == "12"


def test_short_time_out_is_marked(tmp_path):
    trim = tmp_path / "clone" / "build" / "signoff" / "slow_ebb" / "spec" / "trim" / "tt"
    found = record(tmp_path, [(1, "ngspice", 400.0, 0.0, 400.0, trim)])
    lines = ci_cost.bench_lines(found, found, ci_cost.bench_minutes(ci_cost.PROJECT))
    assert "| 400 s | 20 min | 3.0 (too little) |" in "\n".join(lines)


def test_committed_page_matches_its_records():
    folder = ci_cost.PROJECT / "doc"
    text = ci_cost.table(folder / "ci" / "core_drawn.json", folder / "ci" / "all_drawn.json", ci_cost.PROJECT,
                         folder / "ci" / "template.md", [folder / "ci" / "first.json"],
                         [folder / "ci" / "documents_only.json"])
    assert (folder / "ci.md").read_text() == text
