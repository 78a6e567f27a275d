import math
import threading

import pytest

import drift
import measure
import oscsim


def square(period, duty, cycles, vdd=1.8, step=None, start=0.0, rise=1e-9):
    """Sampled clock starting low, first rising edge at start + period / 4."""
    step = step or period / 400
    times, values = [], []
    t = 0.0
    first = start + period / 4
    while t < first + cycles * period:
        phase = (t - first) % period if t >= first else period
        if phase < rise:
            v = vdd * phase / rise
        elif phase < duty * period:
            v = vdd
        elif phase < duty * period + rise:
            v = vdd * (1 - (phase - duty * period) / rise)
        else:
            v = 0.0
        times.append(t)
        values.append(v)
        t += step
    return times, values


def test_clock_period_and_duty():
    times, values = square(100e-6, 0.3, 6)
    period, duty = measure.clock(times, values, 1.8, periods=3)
    assert period == pytest.approx(100e-6, rel=1e-4)
    assert duty == pytest.approx(0.3, abs=2e-3)


def test_clock_duty_is_high_time_not_low_time():
    times, values = square(100e-6, 0.7, 6)
    _, duty = measure.clock(times, values, 1.8)
    assert duty == pytest.approx(0.7, abs=2e-3)


def test_half_periods_are_high_then_low():
    times, values = square(100e-6, 0.25, 4)
    halves = measure.half_periods(times, values, 1.8)
    assert len(halves) >= 3
    high, low = halves[0]
    assert high == pytest.approx(25e-6, rel=1e-2)
    assert low == pytest.approx(75e-6, rel=1e-2)


def test_hysteresis_ignores_glitch_at_mid_level():
    times = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10]
    values = [0, 0, 1.8, 1.8, 0.95, 1.0, 1.8, 0, 0, 1.8, 1.8]
    rising, falling = measure.edges(times, values, 0.54, 1.26)
    assert len(rising) == 2
    assert len(falling) == 1


def test_clock_needs_enough_periods():
    times, values = square(100e-6, 0.5, 2)
    with pytest.raises(measure.MeasureError):
        measure.clock(times, values, 1.8, periods=5)


def start_up_clock(first_period, period, cycles, duty=0.5, vdd=1.8, step=0.1e-6):
    """Clock low until 20 us, one cycle of first_period, then cycles of period, cut mid-cycle."""
    edges = [20e-6, 20e-6 + first_period]
    for _ in range(cycles):
        edges.append(edges[-1] + period)
    stop = edges[-1] + 0.3 * period
    times, values = [], []
    t = 0.0
    while t < stop:
        high = any(start <= t < start + duty * (end - start) for start, end in zip(edges, edges[1:] + [stop]))
        times.append(t)
        values.append(vdd if high else 0.0)
        t += step
    return times, values


def test_settled_clock_leaves_out_the_first_cycle():
    times, values = start_up_clock(110e-6, 100e-6, 3, duty=0.45)
    period, duty = measure.settled_clock(times, values, 1.8)
    assert period == pytest.approx(100e-6, rel=1e-3)
    assert duty == pytest.approx(0.45, abs=2e-3)


def test_settled_clock_takes_the_last_cycles():
    times, values = start_up_clock(110e-6, 100e-6, 6)
    period, _ = measure.settled_clock(times, values, 1.8, periods=2)
    assert period == pytest.approx(100e-6, rel=1e-3)


def test_settled_clock_makes_do_with_one_cycle():
    times, values = start_up_clock(180e-6, 150e-6, 1)
    period, _ = measure.settled_clock(times, values, 1.8)
    assert period == pytest.approx(150e-6, rel=1e-3)


def test_settled_clock_fails_with_only_the_first_cycle():
    times, values = start_up_clock(110e-6, 100e-6, 0)
    assert measure.clock(times, values, 1.8)[0] == pytest.approx(110e-6, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="after the first"):
        measure.settled_clock(times, values, 1.8)


def test_flat_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.clock([0, 1, 2, 3], [0, 0, 0, 0], 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_change_in_both_orders(order):
    frequencies = [10000.0, 10030.0, 10010.0][::order]
    assert measure.change_pct(frequencies) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_box_drift_in_both_orders(order):
    temperatures = [-40, 27, 85][::order]
    frequencies = [10000.0, 10010.0, 9990.0][::order]
    mean = sum(frequencies) / 3
    assert measure.box_drift_ppm(temperatures, frequencies) == pytest.approx(20 / mean / 125 * 1e6)


def test_box_drift_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm([27], [10000.0])
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm([27, 27], [1.0, 2.0])
    with pytest.raises(measure.MeasureError):
        measure.box_drift_ppm([-40, 85], [1.0])


def test_jitter_from_crossing_noise():
    ppm = measure.jitter_ppm(144e-6, 12.6e-3 / 1e-6, 100e-6)
    assert ppm == pytest.approx(228.57, rel=1e-3)


def test_jitter_rejects_negative_slope():
    with pytest.raises(measure.MeasureError):
        measure.jitter_ppm(1e-4, -1.0, 100e-6)


def test_kit_period_sign_follows_xhigh_coefficient():
    cold = measure.kit_period(100e-6, 7e6, 1.2e6, -40, 2000)
    hot = measure.kit_period(100e-6, 7e6, 1.2e6, 85, 2000)
    assert cold > 100e-6 > hot
    # tc1 -2.47e-3 at 2000 ohm/sq, tc2 2.7e-6, 65 C below tnom
    factor = 1 + 2.47e-3 * 65 + 2.7e-6 * 65 ** 2
    assert cold == pytest.approx(100e-6 * (5.8e6 + 1.2e6 * factor) / 7e6)


def test_xhigh_tc1_depends_on_sheet():
    assert measure.xhigh_body_factor(85, 2300) < measure.xhigh_body_factor(85, 1700)
    assert measure.xhigh_body_factor(25, 2000) == 1


def test_xhigh_factors_reject_bad_input():
    for temperature in (math.nan, math.inf, -300.0):
        with pytest.raises(measure.MeasureError):
            measure.xhigh_body_factor(temperature, 2000)
        with pytest.raises(measure.MeasureError):
            measure.older_xhigh_body_factor(temperature)
    for sheet in (0.0, -2000.0, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.xhigh_body_factor(27, sheet)
    for factor in (0.0, -1.1, math.nan):
        with pytest.raises(measure.MeasureError):
            measure.body_scaled_period(100e-6, 7e6, 1.2e6, factor)


# A W=0.69 L=377.6 res_xhigh_po piece in ngspice 45 on the older library, ohms at -40, 27 and 85 C
OLDER_PIECE = {"tt": (1.32324e6, 1.19148e6, 1.10071e6), "high": (1.52173e6, 1.37020e6, 1.26582e6)}


@pytest.mark.parametrize("corner", ["tt", "high"])
def test_older_factor_matches_the_older_library(corner):
    cold, room, hot = OLDER_PIECE[corner]
    assert measure.older_xhigh_body_factor(27) == 1
    assert measure.older_xhigh_body_factor(-40) == pytest.approx(cold / room, abs=1e-4)
    assert measure.older_xhigh_body_factor(85) == pytest.approx(hot / room, abs=1e-4)


def test_older_factor_ignores_the_sheet_where_the_kit_does_not():
    # at high passives the kit's tc1 is -2.62e-3, the older library's stays at -1.47e-3
    kit = measure.xhigh_body_factor(-40, 2300) / measure.xhigh_body_factor(27, 2300)
    assert kit == pytest.approx(1.1879, abs=1e-3)
    assert measure.older_xhigh_body_factor(-40) == pytest.approx(1.1106, abs=1e-3)


def test_older_period_known_answer():
    factor = 1 + 1.47e-3 * 67 + 2.7e-6 * 67 ** 2
    cold = measure.older_period(100e-6, 7e6, 1.2e6, -40)
    assert cold == pytest.approx(100e-6 * (5.8e6 + 1.2e6 * factor) / 7e6, rel=1e-9)
    assert measure.older_period(100e-6, 7e6, 1.2e6, 85) < 100e-6 < cold


def test_integrate_flat_density():
    frequencies = [1, 10, 100, 1000, 1e4, 1e5, 1e6]
    total = measure.integrate(frequencies, [4e-14] * 7, 5e5)
    assert total == pytest.approx(4e-14 * (5e5 - 1))


def test_integrate_stops_at_upper_limit():
    frequencies = [0.0, 1.0, 2.0]
    density = [0.0, 2.0, 4.0]
    assert measure.integrate(frequencies, density, 1.5) == pytest.approx(1.0 + 0.5 * (2 + 3) / 2)


def test_integrate_rejects_limit_beyond_spectrum():
    with pytest.raises(measure.MeasureError):
        measure.integrate([1, 10], [1, 1], 100)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0e+00  1.0e-03\n 1.0e-06  2.0e-03\n")
    assert measure.read_wrdata(path) == ([0.0, 1e-6], [1e-3, 2e-3])


@pytest.mark.parametrize("text", [
    "",
    " 0.0 1.0\n",
    " 0.0 1.0\n 1.0e-6 abc\n",
    " 0.0 1.0\n 1.0e-6\n",
    " 0.0 1.0\n 2.0 1.0\n 1.0 1.0\n",
    " 0.0 1.0\n 1.0 nan\n",
])
def test_read_wrdata_rejects_truncated_or_garbled(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_truncated_clock_fails(tmp_path):
    times, values = square(100e-6, 0.5, 4)
    cut = len(times) // 5
    path = tmp_path / "wave.txt"
    path.write_text("".join(f"{t:.9e} {v:.6e}\n" for t, v in zip(times[:cut], values[:cut])))
    t, v = measure.read_wrdata(path)
    with pytest.raises(measure.MeasureError):
        measure.clock(t, v, 1.8, periods=2)


def test_square_helper_is_sane():
    times, values = square(1.0, 0.5, 1)
    assert math.isclose(max(values), 1.8)


# drift bench

def test_start_up_file_is_written_once_and_whole(tmp_path):
    oscsim.write_spiceinit(tmp_path)
    path = tmp_path / ".spiceinit"
    assert path.read_text() == oscsim.SPICEINIT
    stamp = path.stat().st_mtime_ns
    oscsim.write_spiceinit(tmp_path)
    assert path.stat().st_mtime_ns == stamp
    path.write_text("")
    oscsim.write_spiceinit(tmp_path)
    assert path.read_text() == oscsim.SPICEINIT
    assert [p.name for p in tmp_path.iterdir()] == [".spiceinit"]


def test_start_up_file_is_never_seen_empty(tmp_path, monkeypatch):
    # one thread keeps replacing the file with other contents while another reads it
    oscsim.write_spiceinit(tmp_path)
    seen, stop = set(), threading.Event()

    def read():
        while not stop.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    reader = threading.Thread(target=read)
    reader.start()
    for step in range(200):
        monkeypatch.setattr(oscsim, "SPICEINIT", f"set num_threads=1\n* {step}\n")
        oscsim.write_spiceinit(tmp_path)
    stop.set()
    reader.join()
    assert "" not in seen


def test_run_without_the_compatibility_mode_fails(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Circuit: osc\n"
        stderr = ""

    monkeypatch.setattr(oscsim.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(oscsim.SimError, match="ngbehavior=hsa"):
        oscsim.run_deck("osc\n.end\n", "osc", tmp_path)
    Done.stdout = "Note: Compatibility modes selected: hs a\nCircuit: osc\n"
    assert oscsim.run_deck("osc\n.end\n", "osc", tmp_path) == tmp_path / "osc.log"


def test_drift_shifts_against_27_c():
    shifts = drift.shifts_pct([-40.0, 27.0, 85.0], [9900.0, 10000.0, 10050.0])
    assert shifts == pytest.approx([-1.0, 0.0, 0.5])
    with pytest.raises(measure.MeasureError):
        drift.shifts_pct([-40.0, 85.0], [9900.0, 10050.0])
    with pytest.raises(measure.MeasureError):
        drift.shifts_pct([-40.0, 27.0], [9900.0])
    with pytest.raises(measure.MeasureError):
        drift.shifts_pct([-40.0, 27.0], [0.0, 10000.0])
