import pytest

import measure
import post
from test_measure import square


def write(path, times, values):
    path.write_text("".join(f"{t:.12e} {v:.6e}\n" for t, v in zip(times, values)))


def test_startup_clean_from_first_edge(tmp_path):
    times, values = square(100e-6, 0.5, 4, start=20e-6)
    write(tmp_path / "clock.txt", times, values)
    periods = post.startup_periods(tmp_path / "clock.txt", 1.8, 0.0)
    # first rising edge at 20 us plus a quarter period
    assert periods == pytest.approx(0.45, abs=0.01)


def test_startup_counts_a_long_first_cycle(tmp_path):
    times, values = square(100e-6, 0.5, 5)
    # stretch the first high time by 5%
    first_fall = 25e-6 + 50e-6
    stretched = [t if t < 25e-6 else (t + 5e-6 if t >= first_fall else 25e-6 + (t - 25e-6) * 1.1)
                 for t in times]
    write(tmp_path / "clock.txt", stretched, values)
    periods = post.startup_periods(tmp_path / "clock.txt", 1.8, 0.0)
    # clean from the second rising edge, at 25 + 55 + 50 us
    assert periods == pytest.approx(1.30, abs=0.01)


def test_startup_without_oscillation_is_the_whole_run(tmp_path):
    write(tmp_path / "clock.txt", [0, 100e-6, 400e-6], [0, 0, 0])
    assert post.startup_periods(tmp_path / "clock.txt", 1.8, 0.0) == pytest.approx(4.0)


def test_post_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["period"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_post_fails_on_missing_waveform(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["period"]) == 1


def test_period_figures(monkeypatch, tmp_path, capsys):
    times, values = square(99e-6, 0.5, 5)
    write(tmp_path / "period_clock.txt", times, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["period"]) == 0
    out = capsys.readouterr().out
    assert "period_us = 99.0" in out


def test_unknown_bench(capsys):
    assert post.main(["nothing"]) == 2


def test_supply_change_from_three_files(monkeypatch, tmp_path, capsys):
    for level, period in (("1.62", 100.0e-6), ("1.8", 100.1e-6), ("1.98", 100.3e-6)):
        times, values = square(period, 0.5, 5, vdd=float(level))
        write(tmp_path / f"supply_{level}", times, values)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["supply"]) == 0
    out = capsys.readouterr().out
    change = float(out.split("change_pct = ")[1].split()[0])
    # frequencies 1/100, 1/100.1, 1/100.3 us: (1/100 - 1/100.3) / (1/100.3)
    assert change == pytest.approx(0.3, abs=0.005)


def test_power_over_whole_periods(monkeypatch, tmp_path, capsys):
    times, values = square(100e-6, 0.5, 5)
    write(tmp_path / "power_clock.txt", times, values)
    # supply current -500 nA (drawn from the source), with a spike outside the window
    current_times = [0.0, 1e-6, 1.1e-6, 2e-6, 600e-6]
    currents = [-500e-9, -5e-3, -500e-9, -500e-9, -500e-9]
    write(tmp_path / "power_current.txt", current_times, currents)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["power"]) == 0
    out = capsys.readouterr().out
    assert "uw = 0.9000" in out
    assert "current_na = 500.000" in out
