import math
import re
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tb"))

import icarus  # noqa: E402
import logic  # noqa: E402

WINDOWS_TB = ROOT / "tests" / "cases" / "windows_tb.sv"

WINDOW = re.compile(r"^window (\d+) (\d+) (\d+)$", re.M)


def windows(work, rtl, period_us, range_1k):
    image = icarus.compile_bench(f"windows_{range_1k}", [WINDOWS_TB, rtl], work)
    text = icarus.simulate(image, [f"+period_us={period_us}", f"+range_1k={range_1k}"], cwd=work)
    assert "finished" in text
    found = [tuple(int(value) for value in match) for match in WINDOW.findall(text)]
    assert len(found) >= 6
    return found


# 16 periods hold half a cycle over a whole count, and the phase steps about half a cycle a window.
@pytest.mark.parametrize("period_us, cycles", [
    (99.96875, {1599, 1600}),
    (100.03125, {1600, 1601}),
])
def test_window_counts_every_cycle_in_the_10k_range(tmp_path, period_us, cycles):
    found = windows(tmp_path, icarus.LOGIC, period_us, 0)
    assert {cycles_seen for cycles_seen, _, _ in found} == cycles
    for cycles_seen, measured, above in found:
        assert measured == cycles_seen
        assert above == (cycles_seen > 1600)


# 16 periods of 1000.03 us hold 16000 or 16001 cycles, on both sides of the decision.
@pytest.mark.parametrize("period_us, cycles", [
    (999.97, {15999, 16000}),
    (1000.03, {16000, 16001}),
    (1000.6, {16009, 16010}),
    (1000.7, {16011, 16012}),
])
def test_window_reads_a_tenth_in_the_1k_range(tmp_path, period_us, cycles):
    found = windows(tmp_path, icarus.LOGIC, period_us, 1)
    assert {cycles_seen for cycles_seen, _, _ in found} == cycles
    for cycles_seen, measured, above in found:
        assert measured == math.ceil(cycles_seen / 10)
        assert above == (cycles_seen > 16000)


def test_parameter_sets_go_to_their_own_plusargs(tmp_path):
    for name in ("tt", "tt_1k"):
        (tmp_path / f"{name}.txt").write_text("vdd 1.8\n")
    assert logic.parameter_args(["tt", "tt_1k"], tmp_path) == [
        f"+osc_params={tmp_path / 'tt.txt'}", f"+osc_params_1k={tmp_path / 'tt_1k.txt'}"]


def test_missing_1k_set_cannot_run(tmp_path):
    (tmp_path / "tt.txt").write_text("vdd 1.8\n")
    with pytest.raises(icarus.IcarusError, match="missing parameter file .*tt_1k.txt"):
        logic.parameter_args(["tt", "tt_1k"], tmp_path)


def cases_in(range_1k):
    return {(name, tuple(sets)) for name, sets, extra in logic.CASES
            if ("+range_1k=1" in extra) == range_1k}


def test_bench_covers_both_ranges():
    tenths = cases_in(True)
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert (corner, (f"{corner}_1k",)) in tenths
        assert (corner, (corner,)) in cases_in(False)
    for name in ("range_change", "power_up_range_change"):
        assert (name, ("tt", "tt_1k")) in tenths
        assert (name, ("tt", "tt_1k")) in cases_in(False)
    assert ("power_up", ("tt_1k",)) in tenths
    ends = {float(name.split("_")[1]) for name, _ in tenths if name.startswith("target_")}
    assert min(ends) < 0 and max(ends) > 63


def test_every_1k_case_has_a_1k_set():
    for name, sets, extra in logic.CASES:
        if "+range_1k=1" in extra or name.startswith(("range_change", "power_up_range_change")):
            assert any(set_name.endswith("_1k") for set_name in sets), name


def test_reset_values_are_counted():
    assert logic.wrong_outputs("samples = 40\nunknown_outputs = 0\nwrong_outputs = 3\n") == 3
    with pytest.raises(icarus.IcarusError):
        logic.wrong_outputs("samples = 40\nunknown_outputs = 0\n")


def test_every_input_but_the_clock_is_bounded_in_the_sdc():
    ports = re.findall(r"^\s*input\s+logic\s+(?:\[[^]]+\]\s*)?(\w+)", icarus.LOGIC.read_text(), re.M)
    sdc = (ROOT / "flow" / "slow_ebb_cal.sdc").read_text()
    bounded = re.search(r"^set unrelated \[get_ports \{([^}]*)\}\]", sdc, re.M)
    assert bounded
    assert set(ports) - {"ref_clk"} == set(bounded.group(1).split())
