import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import icarus  # noqa: E402
import logic  # noqa: E402
import oscsim  # noqa: E402

TT = ROOT / "tests" / "cases" / "model_params.txt"
MODEL = [ROOT / "tb" / "model_tb.sv", ROOT / "model" / "slow_ebb_osc.sv"]
CALIBRATE = [ROOT / "tb" / "calibrate_tb.sv", ROOT / "rtl" / "slow_ebb_cal.sv", ROOT / "model" / "slow_ebb_osc.sv"]


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    work = tmp_path_factory.mktemp("icarus")
    return {
        "model": icarus.compile_bench("model", MODEL, work),
        "calibrate": icarus.compile_bench("calibrate", CALIBRATE, work),
    }


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


def write_params(path, values):
    path.write_text("".join(f"{name} {int(value) if name == 'seed' else value}\n" for name, value in values.items()))
    return path


def half_us(params, branch, bank):
    weights = [params[f"{branch}_w{k}_ff"] for k in range(bank.bit_length()) if bank >> k & 1]
    cd = params[f"{branch}_c0_ff"] + sum(weights)
    tau = params[f"{branch}_r_mohm"] * (cd + params[f"{branch}_cpar_ff"]) / 1000
    offset = params["offset_mv"] / 1000 / (params["vdd"] / (2 * tau))
    return tau * math.log(2) + params["delay_us"] + (offset if branch == "fall" else -offset)


@pytest.mark.parametrize("bank", [0, 197, 1023])
def test_model_follows_its_equations(images, tmp_path, bank):
    params = read_params(TT)
    params["noise_uv"] = 0
    params["offset_mv"] = 3
    params["rise_r_mohm"] *= 1.02
    path = write_params(tmp_path / "quiet.txt", params)
    found = icarus.figures(icarus.simulate(images["model"], [f"+osc_params={path}", f"+bank={bank}", "+periods=4"]))
    fall, rise = half_us(params, "fall", bank), half_us(params, "rise", bank)
    assert found["fall_us"][0] == pytest.approx(fall, abs=1e-5)
    assert found["rise_us"][0] == pytest.approx(rise, abs=1e-5)
    assert found["period_us"][0] == pytest.approx(fall + rise, abs=1e-5)


def test_model_runs_each_range_on_its_own_set(images, tmp_path):
    quiet = read_params(TT)
    quiet["noise_uv"] = 0
    slow = dict(quiet, fall_r_mohm=quiet["fall_r_mohm"] * 9, rise_r_mohm=quiet["rise_r_mohm"] * 9, delay_us=6.0)
    sets = [f"+osc_params={write_params(tmp_path / 'fast.txt', quiet)}",
            f"+osc_params_1k={write_params(tmp_path / 'slow.txt', slow)}"]
    for range_1k, params in ((0, quiet), (1, slow)):
        text = icarus.simulate(images["model"], sets + [f"+range_1k={range_1k}", "+bank=197", "+periods=4"])
        expected = half_us(params, "fall", 197) + half_us(params, "rise", 197)
        assert icarus.figures(text)["period_us"][0] == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("given, range_1k, message", [
    ("osc_params", 1, "1 kHz range runs with no parameter set"),
    ("osc_params_1k", 0, "10 kHz range runs with no parameter set"),
])
def test_model_needs_the_set_of_its_range(images, given, range_1k, message):
    with pytest.raises(icarus.IcarusError, match=message):
        icarus.simulate(images["model"], [f"+{given}={TT}", f"+range_1k={range_1k}", "+bank=0"])


def test_model_needs_a_parameter_file(images):
    with pytest.raises(icarus.IcarusError, match="no parameter file"):
        icarus.simulate(images["model"], ["+bank=0"])


def test_model_noise_spreads_the_halves_and_keeps_the_mean(images):
    params = read_params(TT)
    quiet = half_us(params, "fall", 0) + half_us(params, "rise", 0)
    periods = []
    for seed in (1, 2):
        text = icarus.simulate(images["model"], [f"+osc_params={TT}", "+bank=0", "+periods=200", f"+seed={seed}"])
        periods.append(icarus.figures(text)["period_us"][0])
    assert periods[0] != periods[1]
    # 150 uV over a 12.6 mV/us slope is about 12 ns a crossing
    assert all(abs(period - quiet) < 0.01 for period in periods)


def edited(tmp_path, change):
    lines = TT.read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("rise_w4_ff")], "rise_w4_ff is missing"),
    (lambda lines: lines + ["fall_w10_ff 10"], "unknown key fall_w10_ff"),
    (lambda lines: lines + ["vdd 1.8"], "vdd given twice"),
    (lambda lines: [line.replace("delay_us 0.5", "delay_us .") for line in lines], "bad number"),
    (lambda lines: [line.replace("delay_us 0.5", "delay_us 0.5us") for line in lines], "bad number"),
    (lambda lines: [line.replace("seed 11", "seed 1.5") for line in lines], "bad number"),
    (lambda lines: [line.replace("vdd 1.8", "vdd 1.8 1.62") for line in lines], "expected 'name value'"),
])
def test_model_rejects_bad_parameter_files(images, tmp_path, change, message):
    path = edited(tmp_path, change)
    with pytest.raises(icarus.IcarusError, match=message):
        icarus.simulate(images["model"], [f"+osc_params={path}", "+bank=0"])


def test_model_bench_rejects_a_bank_outside_the_range(images):
    with pytest.raises(icarus.IcarusError, match="outside 0 to 1023"):
        icarus.simulate(images["model"], [f"+osc_params={TT}", "+bank=1024"])


def test_bank_width_agrees_with_the_trim_map():
    ports = [re.search(r"logic \[(\d+):0\] bank\b", path.read_text()) for path in (CALIBRATE[1], MODEL[1])]
    assert all(ports)
    assert [int(port.group(1)) + 1 for port in ports] == [oscsim.BANK_BITS] * 2


def test_model_rejects_a_missing_parameter_file(images, tmp_path):
    with pytest.raises(icarus.IcarusError, match="cannot open"):
        icarus.simulate(images["model"], [f"+osc_params={tmp_path / 'none.txt'}", "+bank=0"])


def test_comments_and_blank_lines_are_read(images, tmp_path):
    path = edited(tmp_path, lambda lines: ["", "# heading"] + [line + "  # note" for line in lines] + [""])
    text = icarus.simulate(images["model"], [f"+osc_params={path}", "+bank=0", "+periods=2"])
    assert "period_us" in icarus.figures(text)


def test_calibrate_prints_its_figures(images):
    found = icarus.figures(icarus.simulate(images["calibrate"], [f"+osc_params={TT}", "+periods=8"]))
    assert set(found) == {"time_ms", "code", "bank", "period_us", "error_pct"}
    assert found["error_pct"][0] < 0.75
    assert found["time_ms"][0] < 20


def test_calibrate_in_the_1k_range(images, tmp_path):
    params = read_params(TT)
    slow = dict(params, fall_r_mohm=params["fall_r_mohm"] * 8.15, rise_r_mohm=params["rise_r_mohm"] * 8.15,
                fall_cpar_ff=params["fall_cpar_ff"] + 1800, rise_cpar_ff=params["rise_cpar_ff"] + 1800, delay_us=6.3)
    path = write_params(tmp_path / "slow.txt", slow)
    found = icarus.figures(icarus.simulate(images["calibrate"], [f"+osc_params_1k={path}", "+range_1k=1",
                                                                 "+periods=8"]))
    assert 900 < found["period_us"][0] < 1100
    assert found["error_pct"][0] < 0.75
    assert 60 < found["time_ms"][0] < 200


def test_calibrate_fails_when_done_never_rises(images, tmp_path):
    params = read_params(TT)
    params["fall_r_mohm"] *= 10
    params["rise_r_mohm"] *= 10
    path = write_params(tmp_path / "slow.txt", params)
    with pytest.raises(icarus.IcarusError, match="done did not rise"):
        icarus.simulate(images["calibrate"], [f"+osc_params={path}"])


def test_case_without_failure_count_is_broken():
    with pytest.raises(icarus.IcarusError):
        logic.case_failures("tt", "result tt code 30\nchecks = 5\n")


def test_case_that_checked_nothing_is_broken():
    with pytest.raises(icarus.IcarusError):
        logic.case_failures("tt", "checks = 0\nfailures = 0\n")


def test_case_failures_are_counted():
    assert logic.case_failures("tt", "FAIL tt: code\nchecks = 5\nfailures = 2\n") == (5, 2)


def test_documented_case_needs_its_result():
    with pytest.raises(icarus.IcarusError):
        logic.case_failures("short_cal", "checks = 0\nfailures = 0\n")


def test_reset_test_that_sampled_nothing_is_broken():
    with pytest.raises(icarus.IcarusError):
        logic.unknown_outputs("samples = 0\nunknown_outputs = 0\n")


def test_missing_source_is_an_error(tmp_path):
    with pytest.raises(icarus.IcarusError, match="missing source"):
        icarus.compile_bench("none", [tmp_path / "absent.sv"], tmp_path)
