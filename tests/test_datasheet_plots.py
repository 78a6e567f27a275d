import shutil
import struct

import pytest

import datasheet_plots
import trim_map
from conftest import ROOT

CASES = ROOT / "tests" / "cases"

CORNERS = ["tt", "ss_cold", "ff_hot"]
SUFFIX = {"10k": "", "1k": "_range_1k_1.0"}
LABELS = ["m40", "m10", "p27", "p55", "p85"]
PERIOD = {
    "kit": {
        "tt": [100.5000, 100.4000, 100.3000, 100.2500, 100.2000],
        "ss_cold": [101.5000, 101.3000, 101.1000, 101.0000, 100.9000],
        "ff_hot": [99.2000, 99.1000, 99.0000, 98.9500, 98.9000],
    },
    "old": {
        "tt": [99.9000, 99.9500, 100.3000, 100.9000, 101.8000],
        "ss_cold": [100.9000, 100.8000, 101.1000, 101.6000, 102.5000],
        "ff_hot": [98.6000, 98.6500, 99.0000, 99.6000, 100.5000],
    },
}
DRIFT = {
    "kit": {"tt": 64.3, "ss_cold": 97.7, "ff_hot": 53.6},
    "old": {"tt": 143.2, "ss_cold": 132.7, "ff_hot": 151.4},
}
SUPPLY_PERIOD = {"tt": [100.3483, 100.3151, 100.3029], "ss_cold": [101.1933, 101.1443, 101.1784],
                 "ff_hot": [99.0782, 99.0002, 98.9554]}
SUPPLY_CODE = {"tt": 30, "ss_cold": 7, "ff_hot": 56}
# the 1 kHz range: periods ten times longer, with their own shifts, drifts and codes
PERIOD_1K = {
    "kit": {
        "tt": [1011.1484, 1005.2462, 1001.8046, 1002.4572, 1006.4438],
        "ss_cold": [1030.0000, 1020.0000, 1015.0000, 1014.0000, 1016.0000],
        "ff_hot": [985.0000, 982.0000, 980.0000, 981.0000, 985.5000],
    },
    "old": {
        "tt": [1000.4331, 999.7197, 1002.6639, 1008.1431, 1017.3063],
        "ss_cold": [1012.0000, 1011.0000, 1015.0000, 1020.0000, 1030.0000],
        "ff_hot": [976.0000, 976.5000, 980.0000, 985.0000, 994.0000],
    },
}
DRIFT_1K = {
    "kit": {"tt": 74.19, "ss_cold": 90.1, "ff_hot": 60.2},
    "old": {"tt": 139.11, "ss_cold": 141.0, "ff_hot": 150.0},
}
CODE_1K = {"tt": 30, "ss_cold": 4, "ff_hot": 58}
SUPPLY_PERIOD_1K = {"tt": [1003.5, 1003.2, 1003.0], "ss_cold": [1011.9, 1011.4, 1011.8],
                    "ff_hot": [990.8, 990.0, 989.6]}
SUPPLY_CODE_1K = {"tt": 30, "ss_cold": 3, "ff_hot": 59}
CD_BASE = {"tt": 7.8e-12, "ss_cold": 8.8e-12, "ff_hot": 6.9e-12}
CD_UNIT = 12e-15


def shift(corner, index, model="kit", span="10k"):
    periods = (PERIOD if span == "10k" else PERIOD_1K)[model][corner]
    return (periods[2] / periods[index] - 1) * 100


def write_drift(folder, corner, span):
    periods, drift = (PERIOD, DRIFT) if span == "10k" else (PERIOD_1K, DRIFT_1K)
    code = 31 if span == "10k" else CODE_1K[corner]
    lines = ["code 32 bank 414: 101.2345 us", "-40 C: 98.0624 us, Rd 6.7469 Mohm, xhigh body 1.1911 Mohm"]
    for model in ("kit", "old"):
        for index, label in enumerate(LABELS):
            lines.append(f"{model}_period_{label}_us = {periods[model][corner][index]:.4f}")
            lines.append(f"{model}_shift_{label}_pct = {shift(corner, index, model, span):.4f}")
    lines += [f"code = {code}", "ppm_per_c = 398.10"]
    lines += [f"{model}_ppm_per_c = {drift[model][corner]:.2f}" for model in ("kit", "old")]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_supply(folder, corner, span):
    periods, codes = (SUPPLY_PERIOD, SUPPLY_CODE) if span == "10k" else (SUPPLY_PERIOD_1K, SUPPLY_CODE_1K)
    levels = ["1v62", "1v8", "1v98"]
    lines = [f"period_{level}_us = {period:.4f}" for level, period in zip(levels, periods[corner])]
    (folder / "post.log").write_text("\n".join(lines + ["change_pct = 0.0452"]) + "\n")
    # the deck's log as ngspice writes it, with the estimate's echo among the measures
    log = (CASES / "supply_run.log").read_text()
    (folder / "run.log").write_text(log.replace("code 30, bank 337", f"code {codes[corner]}, bank 337"))


def write_bank(folder, corner, span):
    rule = "-" * 80
    lines = ["", " " * 32 + "Constant values", rule, "Index   trim_map        cd_fall         cd_rise         ", rule]
    for code, bank in enumerate(trim_map.read_spice()):
        fall = CD_BASE[corner] + bank * CD_UNIT
        lines.append(f"{code}\t{bank:.10e}\t{fall:.10e}\t{fall * 1.001:.10e}\t")
    (folder / "bank_cd.txt").write_text("\n".join(lines) + "\n")


def write_spec(root, span):
    benches = [("drift", write_drift), ("supply", write_supply)]
    if span == "10k":
        benches.append(("bank", write_bank))
    for bench, write in benches:
        for corner in CORNERS:
            folder = root / bench / f"{corner}{SUFFIX[span]}"
            folder.mkdir(parents=True)
            write(folder, corner, span)
    return root


@pytest.fixture
def spec(tmp_path):
    return write_spec(tmp_path / "spec", "10k")


@pytest.fixture
def spec_1k(tmp_path):
    return write_spec(tmp_path / "spec_1k", "1k")


def arguments(spec, spec_1k, out):
    return ["--spec-10k", str(spec), "--spec-1k", str(spec_1k), "--out", str(out)]


def table_rows(text, columns):
    """The rows of a printed table by (range, corner), each the cells after those two."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.split("|")[1:-1]]
        if len(cells) == columns and cells[0] in ("10 kHz range", "1 kHz range"):
            rows[cells[0], cells[1]] = cells[2:]
    return rows


def replace_line(path, start, new):
    lines = [new if line.startswith(start) else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_reads_known_figures(spec, spec_1k):
    drift = datasheet_plots.read_drift(spec)
    # ss_cold, kit: 101.1 / 101.5; ff_hot, older library: 99.0 / 100.5
    assert drift["ss_cold"]["kit"]["shift"][-40] == pytest.approx(-0.3941, abs=1e-4)
    assert drift["ff_hot"]["old"]["shift"][85] == pytest.approx(-1.4925, abs=1e-4)
    assert drift["ff_hot"]["kit"]["shift"][27] == 0
    assert drift["tt"]["old"]["drift"] == pytest.approx(143.2)
    assert drift["ss_cold"]["kit"]["drift"] == pytest.approx(97.7)
    assert drift["tt"]["code"] == 31

    drift_1k = datasheet_plots.read_drift(spec_1k, "1k")
    # tt, kit: 1001.8046 / 1011.1484, as a drift run at tt printed -0.9241
    assert drift_1k["tt"]["kit"]["shift"][-40] == pytest.approx(-0.9241, abs=1e-4)
    assert drift_1k["ff_hot"]["old"]["shift"][85] == pytest.approx((980 / 994 - 1) * 100, abs=1e-4)
    assert drift_1k["ss_cold"]["kit"]["drift"] == pytest.approx(90.1)
    assert [drift_1k[corner]["code"] for corner in CORNERS] == [30, 4, 58]

    supply = datasheet_plots.read_supply(spec)
    assert supply["tt"]["khz"][1.62] == pytest.approx(1000 / 100.3483)
    assert supply["ff_hot"]["khz"][1.98] == pytest.approx(1000 / 98.9554)
    assert supply["ss_cold"]["code"] == 7

    supply_1k = datasheet_plots.read_supply(spec_1k, "1k")
    assert supply_1k["ss_cold"]["khz"][1.8] == pytest.approx(1000 / 1011.4)
    assert [supply_1k[corner]["code"] for corner in CORNERS] == [30, 3, 59]

    bank = datasheet_plots.read_bank(spec)
    last = trim_map.read_spice()[63]
    assert len(bank["tt"]["fall"]) == 64
    assert bank["tt"]["fall"][63] == pytest.approx((CD_BASE["tt"] + last * CD_UNIT) * 1e12)
    assert bank["ff_hot"]["rise"][0] == pytest.approx(CD_BASE["ff_hot"] * 1.001 * 1e12)


def test_reads_the_estimate_from_a_deck_log():
    # an excerpt of a supply run's log at tt, with the measures before and after the echo
    assert datasheet_plots.read_trim_estimate(CASES / "supply_run.log") == 30


def test_temperature_lines_are_shifts_by_corner_and_model(spec):
    lines = datasheet_plots.temperature_lines(datasheet_plots.read_drift(spec))
    assert [label for label, *_ in lines] == [f"{corner}, code 31: {name}" for corner in CORNERS
                                              for name in ("kit", "older")]
    by_label = {label: rest for label, *rest in lines}
    colour, style, temperatures, shifts = by_label["ss_cold, code 31: kit"]
    assert (style, temperatures) == ("-", [-40, -10, 27, 55, 85])
    assert shifts == pytest.approx([shift("ss_cold", i) for i in range(5)], abs=1e-4)
    old_colour, old_style, _, old_shifts = by_label["ss_cold, code 31: older"]
    assert (old_colour, old_style) == (colour, "--")
    assert old_shifts == pytest.approx([shift("ss_cold", i, "old") for i in range(5)], abs=1e-4)
    # the cold end falls with the kit models and rises with the older library
    assert shifts[0] < 0 < old_shifts[0]


def test_writes_pictures_and_tables_of_both_ranges(spec, spec_1k, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet_plots.main(arguments(spec, spec_1k, out)) == 0

    # two panels for the ranges, the bank's picture as it was
    assert png_size(out / "frequency_temperature.png") == (960, 440)
    assert png_size(out / "frequency_supply.png") == (960, 440)
    assert png_size(out / "cd_code.png") == (640, 400)
    for name in ("frequency_temperature.png", "frequency_supply.png", "cd_code.png"):
        assert (out / name).stat().st_size < 80_000
    assert (out / "frequency_temperature.png").stat().st_size < 60_000

    text = capsys.readouterr().out
    shifts = table_rows(text, 9)
    assert list(shifts) == [(span, corner) for span in ("10 kHz range", "1 kHz range") for corner in CORNERS]
    # ss_cold: 101.1 / 101.5 and 101.1 / 100.9 with the kit, 101.1 / 100.9 and 101.1 / 102.5 older
    assert shifts["10 kHz range", "ss_cold"] == ["31", "97.7", "-0.39", "+0.20", "132.7", "+0.20", "-1.37"]
    assert shifts["10 kHz range", "tt"][2:4] == [f"{shift('tt', 0):+.2f}", f"{shift('tt', 4):+.2f}"]
    assert shifts["1 kHz range", "tt"] == ["30", "74.2", "-0.92", "-0.46", "139.1", "+0.22", "-1.44"]
    assert shifts["1 kHz range", "ff_hot"][0] == "58"
    assert shifts["1 kHz range", "ff_hot"][5:] == [f"{shift('ff_hot', 0, 'old', '1k'):+.2f}",
                                                  f"{shift('ff_hot', 4, 'old', '1k'):+.2f}"]

    supply = table_rows(text, 6)
    assert supply["10 kHz range", "ff_hot"] == ["56"] + [f"{1000 / p:.5f}" for p in SUPPLY_PERIOD["ff_hot"]]
    assert supply["1 kHz range", "ss_cold"] == ["3"] + [f"{1000 / p:.5f}" for p in SUPPLY_PERIOD_1K["ss_cold"]]


@pytest.mark.parametrize("which, bench, corner", [
    ("10k", "supply", "ff_hot"),
    ("1k", "drift", "ss_cold_range_1k_1.0"),
    ("1k", "supply", "tt_range_1k_1.0"),
])
def test_missing_corner_fails_before_drawing(spec, spec_1k, tmp_path, capsys, which, bench, corner):
    shutil.rmtree((spec if which == "10k" else spec_1k) / bench / corner)
    out = tmp_path / "doc"
    assert datasheet_plots.main(arguments(spec, spec_1k, out)) == 1
    assert f"{bench} bench at {corner.split('_range')[0]}" in capsys.readouterr().err
    assert not out.exists()


def test_a_run_of_the_other_range_fails(spec, spec_1k, tmp_path, capsys):
    # a 10 kHz run filed under the 1 kHz name: the folders are there, the frequencies are not 1 kHz
    for bench in ("drift", "supply"):
        for corner in CORNERS:
            shutil.rmtree(spec_1k / bench / f"{corner}_range_1k_1.0")
            shutil.copytree(spec / bench / corner, spec_1k / bench / f"{corner}_range_1k_1.0")
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert "not in the 1 kHz range" in capsys.readouterr().err
    # and the 1 kHz folders given as the 10 kHz ones are not found under the 10 kHz names
    assert datasheet_plots.main(arguments(spec_1k, spec, tmp_path / "doc")) == 1
    assert "is missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("bench, corner, name, error", [
    ("drift", "tt", "command.log", "command.log is missing"),
    ("bank", "ss_cold", "bank_cd.txt", "bank_cd.txt is missing"),
    ("supply", "tt", "run.log", "run.log is missing"),
])
def test_missing_file_fails(spec, spec_1k, tmp_path, capsys, bench, corner, name, error):
    (spec / bench / corner / name).unlink()
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert error in capsys.readouterr().err


@pytest.mark.parametrize("which", ["10k", "1k"])
def test_missing_spec_folder_fails(spec, spec_1k, tmp_path, capsys, which):
    absent = tmp_path / "absent"
    specs = (absent, spec_1k) if which == "10k" else (spec, absent)
    assert datasheet_plots.main(arguments(*specs, tmp_path / "doc")) == 1
    assert f"spec folder {absent} of the {which[:-1]} kHz range is missing" in capsys.readouterr().err


def test_both_spec_folders_are_named(spec, tmp_path):
    with pytest.raises(SystemExit):
        datasheet_plots.main(["--spec-10k", str(spec), "--out", str(tmp_path / "doc")])
    with pytest.raises(SystemExit):
        datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")])


@pytest.mark.parametrize("name", ["kit_period_p55_us", "old_shift_m40_pct", "old_ppm_per_c", "code"])
def test_missing_figure_fails(spec, spec_1k, tmp_path, capsys, name):
    replace_line(spec_1k / "drift" / "ss_cold_range_1k_1.0" / "command.log", f"{name} ", "")
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert f"has no figure {name}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("line, error", [
    ("", "0 'trim estimate' lines"),
    ("trim estimate: code 64, bank 1023", "code 64 is not a trim code"),
    ("trim estimate: code 3x, bank 414", "does not name a code"),
])
def test_supply_code_that_is_missing_or_wrong_fails(spec, spec_1k, tmp_path, capsys, line, error):
    replace_line(spec / "supply" / "ss_cold" / "run.log", "trim estimate", line)
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert error in capsys.readouterr().err


def test_drift_code_that_is_not_a_trim_code_fails(spec, spec_1k, tmp_path, capsys):
    replace_line(spec_1k / "drift" / "tt_range_1k_1.0" / "command.log", "code =", "code = 30.5")
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert "code 30.5 is not a trim code" in capsys.readouterr().err


@pytest.mark.parametrize("bench, name, start, garbled", [
    ("supply", "post.log", "period_1v8_us", "period_1v8_us = 100.31x"),
    ("drift", "command.log", "kit_period_m10_us", "kit_period_m10_us = "),
    ("drift", "command.log", "kit_shift_p85_pct", "kit_shift_p85_pct = nan"),
    ("drift", "command.log", "old_period_p27_us", "old_period_p27_us = 99.0.1"),
    ("bank", "bank_cd.txt", "12\t", "12\t7.2e+01\t8.6e-12\t8.6e-1Z"),
])
def test_garbled_line_fails(spec, spec_1k, tmp_path, capsys, bench, name, start, garbled):
    replace_line(spec / bench / "ff_hot" / name, start, garbled)
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert f"{bench}/ff_hot/{name}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("model", ["kit", "old"])
def test_shift_that_disagrees_with_the_periods_fails(spec, spec_1k, tmp_path, capsys, model):
    # the printed shift with its sign swapped
    name = f"{model}_shift_m40_pct"
    replace_line(spec_1k / "drift" / "tt_range_1k_1.0" / "command.log", name,
                 f"{name} = {-shift('tt', 0, model, '1k'):.4f}")
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert f"{model} periods give" in capsys.readouterr().err


def test_negative_drift_fails(spec, spec_1k, tmp_path, capsys):
    replace_line(spec / "drift" / "ff_hot" / "command.log", "old_ppm_per_c", "old_ppm_per_c = -151.40")
    assert datasheet_plots.main(arguments(spec, spec_1k, tmp_path / "doc")) == 1
    assert "old_ppm_per_c is -151.4" in capsys.readouterr().err
