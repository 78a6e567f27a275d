import shutil
import struct

import pytest

import datasheet_plots
import trim_map

CORNERS = ["tt", "ss_cold", "ff_hot"]
LABELS = ["m40", "m10", "p27", "p55", "p85"]
KIT_PERIOD = {
    "tt": [100.5000, 100.4000, 100.3000, 100.2500, 100.2000],
    "ss_cold": [101.5000, 101.3000, 101.1000, 101.0000, 100.9000],
    "ff_hot": [99.2000, 99.1000, 99.0000, 98.9500, 98.9000],
}
SUPPLY_PERIOD = {"tt": [100.3483, 100.3151, 100.3029], "ss_cold": [101.1933, 101.1443, 101.1784],
                 "ff_hot": [99.0782, 99.0002, 98.9554]}
CD_BASE = {"tt": 7.8e-12, "ss_cold": 8.8e-12, "ff_hot": 6.9e-12}
CD_UNIT = 12e-15


def shift(corner, index):
    periods = KIT_PERIOD[corner]
    return (periods[2] / periods[index] - 1) * 100


def write_drift(folder, corner):
    lines = ["-40 C: 98.0624 us, Rd 6.7469 Mohm, xhigh body 1.1911 Mohm"]
    for index, label in enumerate(LABELS):
        lines.append(f"kit_period_{label}_us = {KIT_PERIOD[corner][index]:.4f}")
        lines.append(f"kit_shift_{label}_pct = {shift(corner, index):.4f}")
    lines += ["code = 31", "ppm_per_c = 398.10", "kit_ppm_per_c = 64.30"]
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
    assert drift["ss_cold"]["frequency"][-40] == pytest.approx(1000 / 101.5)
    assert drift["ff_hot"]["shift"][85] == pytest.approx(shift("ff_hot", 4), abs=1e-4)

    supply = datasheet_plots.read_supply(spec)
    assert supply["tt"][1.62] == pytest.approx(1000 / 100.3483)
    assert supply["ff_hot"][1.98] == pytest.approx(1000 / 98.9554)

    bank = datasheet_plots.read_bank(spec)
    last = trim_map.read_spice()[63]
    assert len(bank["tt"]["fall"]) == 64
    assert bank["tt"]["fall"][63] == pytest.approx((CD_BASE["tt"] + last * CD_UNIT) * 1e12)
    assert bank["ff_hot"]["rise"][0] == pytest.approx(CD_BASE["ff_hot"] * 1.001 * 1e12)


def test_writes_pictures_and_shift_table(spec, tmp_path, capsys):
    out = tmp_path / "doc"
    assert datasheet_plots.main([str(spec), "--out", str(out)]) == 0

    for name in ("frequency_temperature.png", "frequency_supply.png", "cd_code.png"):
        path = out / name
        assert png_size(path) == (640, 400)
        assert path.stat().st_size < 80_000

    rows = {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:5]]
            for line in capsys.readouterr().out.splitlines()[2:]}
    assert list(rows) == CORNERS
    # ss_cold: 101.1 / 101.5 and 101.1 / 100.9
    assert rows["ss_cold"] == ["9.8912", "-0.394", "+0.198"]
    assert rows["tt"][1:] == [f"{shift('tt', 0):+.3f}", f"{shift('tt', 4):+.3f}"]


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


def test_missing_figure_fails(spec, tmp_path, capsys):
    replace_line(spec / "drift" / "ss_cold" / "command.log", "kit_period_p55_us", "")
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert "has no figure kit_period_p55_us" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("bench, name, start, garbled", [
    ("supply", "post.log", "period_1v8_us", "period_1v8_us = 100.31x"),
    ("drift", "command.log", "kit_period_m10_us", "kit_period_m10_us = "),
    ("drift", "command.log", "kit_shift_p85_pct", "kit_shift_p85_pct = nan"),
    ("bank", "bank_cd.txt", "12\t", "12\t7.2e+01\t8.6e-12\t8.6e-1Z"),
])
def test_garbled_line_fails(spec, tmp_path, capsys, bench, name, start, garbled):
    replace_line(spec / bench / "ff_hot" / name, start, garbled)
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert f"{bench}/ff_hot/{name}" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_shift_that_disagrees_with_the_periods_fails(spec, tmp_path, capsys):
    replace_line(spec / "drift" / "tt" / "command.log", "kit_shift_m40_pct", "kit_shift_m40_pct = 0.2000")
    assert datasheet_plots.main([str(spec), "--out", str(tmp_path / "doc")]) == 1
    assert "kit periods give" in capsys.readouterr().err
