import math

import pytest

import measure
import model_fit
import oscsim
import trim_map

LN2 = math.log(2)


def input_difference(events, stop, step=0.1e-6):
    """Piecewise-linear input difference that changes sign at each (time, direction) event."""
    times, values = [], []
    t = 0.0
    while t <= stop:
        sign = 1.0
        for when, after in events:
            if t >= when:
                sign = after
        times.append(t)
        values.append(0.3 * sign)
        t += step
    return times, values


def test_first_crossing_skips_the_switching_step():
    # real crossing at 40 us, a switching step just before the next phase edge
    times, values = input_difference([(40e-6, -1.0), (80.9e-6, 1.0), (81.0e-6, -1.0)], 100e-6)
    crossing = model_fit.first_crossing(times, values, 1e-6, 81.05e-6)
    assert crossing == pytest.approx(40e-6, abs=0.1e-6)


def test_first_crossing_missing_fails():
    times, values = input_difference([], 50e-6)
    with pytest.raises(measure.MeasureError):
        model_fit.first_crossing(times, values, 0.0, 50e-6)


def test_split_cycle_takes_the_last_whole_cycle():
    # two cycles; the falling halves cross 40 us after their edge, the rising ones 45 us
    falls = [0.0, 87e-6, 174e-6]
    rises = [41e-6, 128e-6]
    events = []
    for fall, rise in zip(falls, rises):
        events += [(fall + 40e-6, -1.0), (rise + 45e-6, 1.0)]
    difference = input_difference(events, 180e-6)
    rc, delay = model_fit.split_cycle(falls, rises, difference, (0.0, 180e-6))
    assert rc["fall"] == pytest.approx(40e-6, abs=0.15e-6)
    assert rc["rise"] == pytest.approx(45e-6, abs=0.15e-6)
    assert delay["fall"] == pytest.approx(1e-6, abs=0.15e-6)
    assert delay["rise"] == pytest.approx(1e-6, abs=0.15e-6)


def test_split_cycle_without_whole_cycle_fails():
    difference = input_difference([(40e-6, -1.0)], 100e-6)
    with pytest.raises(measure.MeasureError):
        model_fit.split_cycle([0.0], [41e-6], difference, (0.0, 100e-6))


def test_segments_hold_two_periods_of_each_code():
    table = trim_map.read_spice()
    low, middle, high = (model_fit.expected_period(table, code) for code in (8, 32, 56))
    assert middle == model_fit.SLOWEST_PERIOD
    assert low < middle < high
    ascending = model_fit.segments((8, 56), table)
    assert ascending[0] == (0.0, pytest.approx(model_fit.READY_TIME + 2.1 * low, abs=1e-6))
    assert ascending[1][1] - ascending[1][0] == pytest.approx(2.1 * high, abs=1e-6)
    # a falling code waits out the rest of the slower cycle it interrupts
    descending = model_fit.segments((56, 8), table)
    assert descending[1][1] - descending[1][0] == pytest.approx(high + 1.1 * low, abs=1e-6)
    # settled periods at ss_cold a tenth longer, twice over, still fit in each segment
    for (start, end), period in zip(model_fit.segments((8, 32, 56), table), (101.6e-6, 125.7e-6, 156.5e-6)):
        assert end - start > 2 * 1.1 * period


def test_segments_of_the_1k_range_scale_the_periods_not_ready():
    table = trim_map.read_spice(range_1k=1)
    _, end = model_fit.segments((8,), table, range_1k=1, scale=10.0)[0]
    period = model_fit.expected_period(table, 8, range_1k=1)
    assert end - model_fit.READY_TIME == pytest.approx(21 * period, abs=10e-6)
    assert end > 2 * 1.1 * 1012.1e-6


def start_up(ready):
    """pf and pr edges and input difference of a start at ready: a short first cycle, then settled ones."""
    falls = [ready, ready + 98e-6, ready + 198e-6, ready + 298e-6]
    rises = [ready + 48e-6, ready + 148e-6, ready + 248e-6]
    events = [(ready + 45e-6, -1.0), (ready + 95e-6, 1.0)]
    for fall, rise in zip(falls[1:], rises[1:]):
        events += [(fall + 48e-6, -1.0), (rise + 47e-6, 1.0)]
    return falls, rises, input_difference(events, ready + 310e-6)


def test_first_window_measures_past_the_cycle_at_ready():
    falls, rises, difference = start_up(20e-6)
    measured = model_fit.split_codes((8,), [(0.0, 230e-6)], falls, rises, difference, 20e-6)
    rc, _ = measured[8]
    assert rc["fall"] == pytest.approx(48e-6, abs=0.15e-6)


def test_first_window_holding_only_the_cycle_at_ready_fails():
    falls, rises, difference = start_up(20e-6)
    with pytest.raises(measure.MeasureError):
        model_fit.split_codes((8,), [(0.0, 200e-6)], falls, rises, difference, 20e-6)


def synthetic(resistance, cpar, delay, offset_time, table, codes, capacitance):
    """Measured RC parts and delays of an ideal oscillator with the given figures."""
    measured = {}
    for code in codes:
        rc, delays = {}, {}
        for branch, sign in (("fall", 1), ("rise", -1)):
            c0, weights = capacitance[branch]
            cd = c0 + sum(w for bit, w in enumerate(weights) if table[code] >> bit & 1)
            rc[branch] = resistance * (cd + cpar) * 1e-15 * LN2
            delays[branch] = delay + sign * offset_time
        measured[code] = (rc, delays)
    return measured


def test_fit_recovers_resistance_string_capacitance_and_delay():
    table = [8 * code for code in range(64)]
    weights = [6.0 * 2 ** bit for bit in range(oscsim.BANK_BITS)]
    capacitance = {"fall": (7800.0, weights), "rise": (7900.0, weights)}
    measured = synthetic(7.5e6, 250.0, 0.8e-6, 0.2e-6, table, (8, 56), capacitance)
    params = model_fit.fit(capacitance, measured, (8, 56), table, 1.8)
    assert params["fall_r_mohm"] == pytest.approx(7.5, rel=1e-6)
    assert params["rise_cpar_ff"] == pytest.approx(250.0, abs=1e-3)
    assert params["rise_c0_ff"] == 7900.0
    assert params["fall_w4_ff"] == 96.0
    assert params["delay_us"] == pytest.approx(0.8, rel=1e-6)
    # a falling half longer than the rising one is a positive offset
    assert params["offset_mv"] > 0


def test_fit_offset_sign_follows_the_longer_half():
    table = [8 * code for code in range(64)]
    weights = [6.0 * 2 ** bit for bit in range(oscsim.BANK_BITS)]
    capacitance = {"fall": (7800.0, weights), "rise": (7800.0, weights)}
    longer_rise = synthetic(7.5e6, 250.0, 0.8e-6, -0.2e-6, table, (8, 56), capacitance)
    params = model_fit.fit(capacitance, longer_rise, (8, 56), table, 1.8)
    tau = 7.5e6 * (7800.0 + 250.0 + sum(w for bit, w in enumerate(weights) if 64 >> bit & 1)) * 1e-15
    assert params["offset_mv"] < 0
    # 0.2 us at the node slope vdd / (2 tau) of the lower fitted code
    assert params["offset_mv"] == pytest.approx(-0.2e-6 * 1.8 / (2 * tau) * 1e3, rel=0.25)


def test_fit_fails_when_tau_does_not_rise():
    table = [8 * code for code in range(64)]
    weights = [6.0 * 2 ** bit for bit in range(oscsim.BANK_BITS)]
    capacitance = {"fall": (7800.0, weights), "rise": (7800.0, weights)}
    measured = synthetic(7.5e6, 250.0, 0.8e-6, 0.0, table, (8, 56), capacitance)
    measured[8], measured[56] = measured[56], measured[8]
    with pytest.raises(measure.MeasureError):
        model_fit.fit(capacitance, measured, (8, 56), table, 1.8)


def test_op_check_catches_a_false_solution():
    good = "v(a) = 1.800000e+00\nv(b) = 9.0e-01\n"
    model_fit.op_check(good, 1.8)
    with pytest.raises(measure.MeasureError):
        model_fit.op_check(good + "xdut.n7 = 3.2e+02\n", 1.8)
    with pytest.raises(measure.MeasureError):
        model_fit.op_check("no voltages here\n", 1.8)


def test_params_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, {"vdd": 1.8, "seed": 1, "delay_us": 0.81234567}, "tt")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# ")
    assert lines[1:] == ["vdd 1.8", "seed 1", "delay_us 0.812346"]
