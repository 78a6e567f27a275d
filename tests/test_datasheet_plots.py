import shutil
import struct

import pytest

import datasheet_plots
import trim_map

CORNERS = ["tt", "ss_cold", "ff_hot"]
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
CD_BASE = {"tt": 7.8e-12, "ss_cold": 8.8e-12, "ff_hot": 6.9e-12}
CD_UNIT = 12e-15


def shift(corner, index, model="kit"):
    periods = PERIOD[model][corner]
    return (periods[2] / periods[index] - 1) * 100


def write_drift(folder, corner):
    lines = ["-40 C: 98.0624 us, Rd 6.7469 Mohm, xhigh body 1.1911 Mohm"]
    for model in ("kit", "old"):
        for index, label in enumerate(LABELS):
            lines.append(f"{model}_period_{label}_us = {PERIOD[model][corner][index]:.4f}")
            lines.append(f"{model}_shift_{label}_pct = {shift(corner, index, model):.4f}")
    lines += ["code = 31", "ppm_per_c = 398.10"]
    lines += [f"{model}_ppm_per_c = {DRIFT[model][corner]:.2f}" for model in ("kit", "old")]
    (folder / "command.log").write_text("\n".join(lines) + "\n")


def write_supply(folder, corner):
    levels = ["1v62", "1v8", "1v98"]
    lines = [f"period_{level}_us = {period:.4f}" for level, period in zip(levels, SUPPLY_PERIOD[corner])]
    (folder / "post.log").write_text("\n".join(lines + ["change_pct = 0.0452"]) + "\n")


def write_bank(folder, corner):
    rule = "-" * 80
    lines = ["", " " * 32 + "Constant values", rule, "Index   trim_map        cd_fall         cd_rise         ", rule]
    for code, bank in enumerate(trim_map.read_spice()):
        fall = CD_BASE[corner] + bank * CD_UNIT
        lines.append(f"{code}\t{bank:.10e}\t{fall:.10e}\t{fall * 1.001:.10e}\t")
    (folder / "bank_cd.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def spec(tmp_path):
    root = tmp_path / "spec"
    for bench, write in (("drift", write_drift), ("supply", write_supply), ("bank", write_bank)):
        for corner in CORNERS:
            folder = root / bench / corner
            folder.mkdir(parents=True)
            write(folder, corner)
    return root


def replace_line(path, start, new):
    lines = [new if line.startswith(start) else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_reads_known_figures(spec):
    drift = datasheet_plots.read_drift(spec)
    # ss_cold, kit: 101.1 / 101.5; ff_hot, older library: 99.0 / 100.5
    assert drift["ss_cold"]["kit"]["shift"][-40] == pytest.approx(-0.3941, abs=1e-4)
    assert drift["ff_hot"]["old"]["shift"][85] == pytest.approx(-1.4925, abs=1e-4)
    assert drift["ff_hot"]["kit"]["shift"][27] == 0
    assert drift["tt"]["old"]["drift"] == pytest.approx(143.2)
    assert drift["ss_cold"]["kit"]["drift"] == pytest.approx(97.7)

    supply = datasheet_plots.read_supply(spec)
    assert supply["tt"][1.62] == pytest.approx(1000 / 100.3483)
    assert supply["ff_hot"][1.98] == pytest.approx(1000 / 98.9554)

    bank = datasheet_plots.read_bank(spec)
    last = trim_map.read_spice()[63]
    assert len(bank["tt"]["fall"]) == 64
    assert bank["tt"]["fall"][63] == pytest.approx((CD_BASE["tt"] + last * CD_UNIT) * 1e12)
    assert bank["ff_hot"]["rise"][0] == pytest.approx(CD_BASE["ff_hot"] * 1.001 * 1e12)


def test_temperature_lines_are_shifts_by_corner_and_model(spec):
    lines = datasheet_plots.temperature_lines(datasheet_plots.read_drift(spec))
    assert [label for label, *_ in lines] == [f"{corner}, {name}" for corner in CORNERS
                                              for name in ("kit models", "older library")]
    by_label = {label: rest for label, *rest in lines}
    colour, style, temperatures, shifts = by_label["ss_cold, kit models"]
    assert (style, temperatures) == ("-", [-40, -10, 27, 55, 85])
    assert shifts == pytest.approx([shift("ss_cold", i) for i in range(5)], abs=1e-4)
    old_colour, old_style, _, old_shifts = by_label["ss_cold, older library"]
    assert (old_colour, old_style) == (colour, "--")
    assert old_shifts == pytest.approx([shift("ss_cold", i, "old") for i in range(5)], abs=1e-4)
    # the cold end falls with the kit models and rises with the older library
    assert shifts[0] < 0 < old_shifts[0]


def test_writes_pictures_and_shift_table(spec, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet_plots.main([str(spec), "--out", str(out)]) == 0

    for name in ("frequency_temperature.png", "frequency_supply.png", "cd_code.png"):
        path = out / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000
    assert (out / "frequency_temperature.png").stat().st_size < 60_000

    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:8]]
            for line in capsys.readouterr().out.splitlines()[2:]}
    assert list(rows) == CORNERS
    # ss_cold: 101.1 / 101.5 and 101.1 / 100.9 with the kit, 101.1 / 100.9 and 101.1 / 102.5 older
    assert rows["ss_cold"] == ["97.7", "-0.39", "+0.20", "132.7", "+0.20", "-1.37"]
    assert rows["tt"][1:3] == [f"{shift('tt', 0):+.2f}", f"{shift('tt', 4):+.2f}"]
    assert rows["ff_hot"][4:] == [f"{shift('ff_hot', 0, 'old'):+.2f}", f"{shift('ff_hot', 4, 'old'):+.2f}"]


def test_missing_corner_fails_before_drawing(spec, tmp_path, capsys):
    shutil.rmtree(spec / "supply" / "ff_hot")
    out = tmp_path / "doc"
    assert datasheet_plots.main([str(spec), "--out", str(out)]) == 1
    assert "supply bench at ff_hot" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("bench, corner, name, error", [
    ("drift", "tt", "command.log", "command.log is missing"),
    ("bank", "ss_cold", "bank_cd.txt", "bank_cd.txt is missing"),
])
def test_missing_file_fails(spec, tmp_path, capsys, bench, corner, name, error):
    (spec / bench / corner / name).unlink()
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert error in capsys.readouterr().err


def test_missing_spec_folder_fails(tmp_path, capsys):
    assert datasheet_plots.main([str(tmp_path / "absent"), "--out", str(tmp_path / "doc")]) == 1
    assert "spec folder" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["kit_period_p55_us", "old_shift_m40_pct", "old_ppm_per_c"])
def test_missing_figure_fails(spec, tmp_path, capsys, name):
    replace_line(spec / "drift" / "ss_cold" / "command.log", name, "")
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert f"has no figure {name}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("bench, name, start, garbled", [
    ("supply", "post.log", "period_1v8_us", "period_1v8_us = 100.31x"),
    ("drift", "command.log", "kit_period_m10_us", "kit_period_m10_us = "),
    ("drift", "command.log", "kit_shift_p85_pct", "kit_shift_p85_pct = nan"),
    ("drift", "command.log", "old_period_p27_us", "old_period_p27_us = 99.0.1"),
    ("bank", "bank_cd.txt", "12\t", "12\t7.2e+01\t8.6e-12\t8.6e-1Z"),
])
def test_garbled_line_fails(spec, tmp_path, capsys, bench, name, start, garbled):
    replace_line(spec / bench / "ff_hot" / name, start, garbled)
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert f"{bench}/ff_hot/{name}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("model", ["kit", "old"])
def test_shift_that_disagrees_with_the_periods_fails(spec, tmp_path, capsys, model):
    # the printed shift with its sign swapped
    name = f"{model}_shift_m40_pct"
    replace_line(spec / "drift" / "tt" / "command.log", name, f"{name} = {-shift('tt', 0, model):.4f}")
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert f"{model} periods give" in capsys.readouterr().err


def test_negative_drift_fails(spec, tmp_path, capsys):
    replace_line(spec / "drift" / "ff_hot" / "command.log", "old_ppm_per_c", "old_ppm_per_c = -151.40")
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert "old_ppm_per_c is -151.4" in capsys.readouterr().err
