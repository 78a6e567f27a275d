import pytest

import oscsim
import post
import share_fit
import trim_map


def clock_file(path, segments, stop, vdd=1.8):
    """A clock from (start, end, period) segments, low outside them, written as wrdata."""
    points = [(0.0, 0.0)]
    for start, end, period in segments:
        t = start + period / 4
        while t + period / 2 < end:
            points += [(t, 0.0), (t + 1e-9, vdd), (t + period / 2, vdd), (t + period / 2 + 1e-9, 0.0)]
            t += period
    points.append((stop, 0.0))
    path.write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in points))


def range_run(tmp_path, held=100e-6, after=1000e-6, period=100e-6, other=1000e-6):
    flip, off = 2.3 * period, 5.2 * period
    on = off + 20e-6
    stop = on + 2.8 * other
    clock_file(tmp_path / "startup_range.txt",
               [(1e-6, flip, period), (flip, off, held), (on, stop, after)], stop)
    (tmp_path / "startup_range_times.txt").write_text(f"{flip} {off} {on} {period} {other}\n")


def figures(capsys):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in capsys.readouterr().out.splitlines())}


def test_range_change_clean(tmp_path, capsys):
    range_run(tmp_path)
    post.range_change(tmp_path, 1.8)
    found = figures(capsys)
    assert found["range_faults"] == 0
    assert found["range_new_ratio"] == pytest.approx(1.0, rel=0.01)


def test_range_change_taken_before_the_enable(tmp_path, capsys):
    range_run(tmp_path, held=130e-6)
    post.range_change(tmp_path, 1.8)
    found = figures(capsys)
    assert found["range_hold_pct"] > 10
    assert found["range_faults"] >= 1


def test_range_change_not_taken_after_the_enable(tmp_path, capsys):
    range_run(tmp_path, after=100e-6)
    post.range_change(tmp_path, 1.8)
    found = figures(capsys)
    assert found["range_new_ratio"] == pytest.approx(0.1, rel=0.05)
    assert found["range_faults"] >= 1


def test_range_change_needs_two_cycles_of_the_new_range(tmp_path):
    # one rising edge after the enable: the cycles before the drop must not stand in for it
    range_run(tmp_path)
    flip, off, on = 2.3 * 100e-6, 5.2 * 100e-6, 5.4e-4
    clock_file(tmp_path / "startup_range.txt",
               [(1e-6, flip, 100e-6), (flip, off, 100e-6), (on, on + 1.2e-3, 1000e-6)], on + 2.8e-3)
    with pytest.raises(post.measure.MeasureError, match="after the next enable"):
        post.range_change(tmp_path, 1.8)


def test_range_change_stuck_clock(tmp_path):
    range_run(tmp_path)
    (tmp_path / "startup_range.txt").write_text("0 0\n1e-3 0\n6e-3 0\n")
    with pytest.raises(post.measure.MeasureError):
        post.range_change(tmp_path, 1.8)


@pytest.mark.parametrize("text, value", [("0", 0), ("1", 1), ("1.0", 1), ("0.0", 0)])
def test_range_parameter(monkeypatch, text, value):
    monkeypatch.setenv("SIGNOFF_RANGE_1K", text)
    assert post.range_1k() == value
    assert oscsim.parse_range(text) == value
    assert post.target_period() == (100e-6, 1000e-6)[value]


@pytest.mark.parametrize("text", ["2", "0.5", "high", ""])
def test_bad_range_parameter(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_RANGE_1K", text)
    with pytest.raises(post.measure.MeasureError):
        post.range_1k()
    with pytest.raises(oscsim.SimError):
        oscsim.parse_range(text)


def test_range_absent_is_10k(monkeypatch):
    monkeypatch.delenv("SIGNOFF_RANGE_1K", raising=False)
    assert post.target_period() == 100e-6


def test_share_from_periods():
    cap = "nom"
    top = (1 << len(trim_map.BANK_BITS)) - 1
    empty, full = (sum(trim_map.cd_ff(b, cap, branch) for branch in trim_map.BRANCHES) / 2 for b in (0, top))
    share = 1500.0
    periods = {0: 1e-9 * (empty + share), top: 1e-9 * (full + share)}
    assert share_fit.share_ff(periods, cap) == pytest.approx(share, rel=1e-9)


def test_share_needs_both_banks():
    with pytest.raises(share_fit.FitError):
        share_fit.share_ff({0: 1e-3}, "nom")


def test_share_rejects_garbled_periods(tmp_path):
    path = tmp_path / "share.txt"
    path.write_text("0 1e-3 extra\n")
    with pytest.raises(share_fit.FitError):
        share_fit.read_periods(path)


def test_one_kilohertz_map_steps_and_share():
    table = trim_map.read_spice(range_1k=1)
    assert table[0] == 0 and len(table) == trim_map.CODES
    assert trim_map.worst_step(table, range_1k=1) <= trim_map.STEP_LIMIT
    # the string's share is fixed capacitance, so the same bank values span less
    assert trim_map.spread(table, range_1k=1)["nom"] < trim_map.cd_ff(table[-1], "nom") / trim_map.cd_ff(0, "nom")


def test_range_must_be_zero_or_one():
    with pytest.raises(ValueError):
        trim_map.cd_ff(0, "nom", "fall", 2)
    with pytest.raises(ValueError):
        trim_map.read_spice(range_1k=2)
