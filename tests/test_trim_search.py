import math

import pytest

import oscsim
import trim
import trim_map

TARGET = oscsim.TARGET_PERIOD


class Law:
    """Period rising by a fixed ratio a code, at the target exactly at code `crossing`."""

    def __init__(self, crossing, ratio=1.009):
        self.crossing = crossing
        self.ratio = ratio
        self.simulated = []

    def __call__(self, code):
        assert 0 <= code < trim_map.CODES, f"code {code} simulated outside the map"
        self.simulated.append(code)
        return TARGET * self.ratio ** (code - self.crossing)


def estimator(ratio):
    """One-step estimate that takes the law to move by `ratio` a code."""
    return lambda code, period: round(code + math.log(TARGET / period) / math.log(ratio))


@pytest.mark.parametrize("crossing, expected", [
    (45.3, 45), (45.7, 46), (20.3, 20), (20.7, 21), (32.3, 32), (31.7, 32),
    (1.3, 1), (61.7, 62),
])
@pytest.mark.parametrize("assumed", [1.009, 1.0105, 1.0075])
def test_finds_the_code_nearest_target(crossing, expected, assumed):
    law = Law(crossing)
    assert trim.search(law, estimator(assumed)) == expected
    assert law.simulated[0] == trim.START
    assert 2 <= len(set(law.simulated)) <= 5


def test_known_path_upward():
    # 1.2% assumed against 0.9% real: 32 -> 42 -> 44, then up to 46, where the target is bracketed
    law = Law(45.3)
    assert trim.search(law, estimator(1.012)) == 45
    assert list(dict.fromkeys(law.simulated)) == [32, 42, 44, 45, 46]


def test_known_path_downward():
    law = Law(20.3)
    assert trim.search(law, estimator(1.012)) == 20
    assert list(dict.fromkeys(law.simulated)) == [32, 23, 21, 20]


def test_exact_first_estimate_takes_two_simulations():
    law = Law(32.2)
    assert trim.search(law, estimator(1.009)) == 32
    assert list(dict.fromkeys(law.simulated)) == [32, 33]


@pytest.mark.parametrize("crossing, expected", [(70.0, 63), (90.0, 63), (-5.0, 0), (-30.0, 0)])
def test_clamps_at_the_ends_of_the_map(crossing, expected):
    law = Law(crossing)
    code = trim.search(law, estimator(1.009))
    assert code == expected
    error = abs(law(code) / TARGET - 1)
    assert error > 0.04


def test_clamps_a_wild_estimate():
    law = Law(40.3)
    assert trim.search(law, lambda code, period: 1000 if code == trim.START else 40) == 40
    assert 63 in law.simulated


def test_on_the_real_trim_map():
    # Period proportional to the map's Cd plus a fixed loop delay that the estimate ignores
    table = trim_map.read_spice()
    cd = [trim_map.cd_ff(bank, "nom") for bank in table]
    scale = 0.97 * TARGET / cd[27]

    def law(code):
        return scale * cd[code] + 1.5e-6

    best = min(range(len(table)), key=lambda k: abs(law(k) - TARGET))
    estimate = lambda code, period: oscsim.estimate_code(table, code, period, cap="nom")
    assert trim.search(law, estimate, len(table)) == best


def test_failing_simulation_raises():
    law = Law(45.3)

    def periods_of(code):
        if code != trim.START:
            raise oscsim.SimError("ngspice failed")
        return law(code)

    with pytest.raises(oscsim.SimError, match="ngspice failed"):
        trim.search(periods_of, estimator(1.009))


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), -100e-6, 0.0, None, "100e-6"])
def test_garbled_period_raises(bad):
    with pytest.raises(oscsim.SimError, match="not a positive number"):
        trim.search(lambda code: bad, estimator(1.009))


def test_garbled_neighbour_raises():
    law = Law(45.3)
    periods_of = lambda code: float("nan") if code == 46 else law(code)
    with pytest.raises(oscsim.SimError):
        trim.search(periods_of, lambda code, period: 45)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert oscsim.main_guard(trim.main) == 1
    assert "not run by signoff" in capsys.readouterr().err


def test_report_prints_the_frequency_error(monkeypatch, capsys):
    monkeypatch.setattr(trim, "rd_replica", lambda env: (7e6, 1.2e6))
    monkeypatch.setattr(trim, "kit_code", lambda *args: 12.5)
    env = {"res": "low", "cap": "low", "temp": "-40"}
    trim.report(env, trim_map.read_spice(), 63, 101e-6, 3)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"code": "63", "period_us": "101.0000", "error_pct": "0.9901",
                       "kit_code": "12.50", "simulations": "3"}
