import pytest

import bank_fit
import trim_map

WEIGHTS = [7800.0, 12.0, 23.0, 45.0, 92.0, 188.0, 375.0, 755.0, 1510.0, 3020.0]


def cd_of(bank, weights=WEIGHTS):
    return weights[0] + sum(w for bit, w in enumerate(weights[1:]) if bank >> bit & 1)


def write_run(folder, table, fall, rise=None):
    rise = rise or fall
    rows = "".join(f"{k}\t{b:.6e}\t{fall(b) * 1e-15:.9e}\t{rise(b) * 1e-15:.9e}\n" for k, b in enumerate(table))
    (folder / "bank_cd.txt").write_text("Index   trim_map   cd_fall   cd_rise\n" + rows)


def test_fit_recovers_known_weights():
    table = trim_map.read_spice()
    weights, residual = bank_fit.fit(table, [cd_of(b) for b in table])
    assert weights == pytest.approx(WEIGHTS, abs=1e-6)
    assert residual < 1e-6


def test_fit_tells_the_branches_apart(tmp_path):
    table = trim_map.read_spice()
    other = [w * 1.1 for w in WEIGHTS]
    write_run(tmp_path, table, cd_of, lambda b: cd_of(b, other))
    banks, cd = bank_fit.read_cd(tmp_path / "bank_cd.txt")
    assert banks == table
    assert bank_fit.fit(table, cd["fall"])[0] == pytest.approx(WEIGHTS, rel=1e-6)
    assert bank_fit.fit(table, cd["rise"])[0] == pytest.approx(other, rel=1e-6)


def test_codes_that_never_set_a_bit_are_singular():
    table = [bank & ~(1 << 4) for bank in trim_map.read_spice()]
    with pytest.raises(bank_fit.FitError):
        bank_fit.fit(table, [cd_of(b) for b in table])


def test_truncated_run_fails(tmp_path):
    table = trim_map.read_spice()[:40]
    write_run(tmp_path, table, cd_of)
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(tmp_path / "bank_cd.txt")


def test_garbled_value_fails(tmp_path):
    table = trim_map.read_spice()
    write_run(tmp_path, table, cd_of)
    path = tmp_path / "bank_cd.txt"
    lines = path.read_text().splitlines()
    lines[6] = lines[6].rsplit("\t", 1)[0] + "\t1.0e-12x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bank_fit.read_cd(tmp_path / "bank_cd.txt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bank_fit.FitError):
        bank_fit.main([f"tt={tmp_path}", f"ss_cold={tmp_path}", f"slow={tmp_path}"])


def test_bank_value_out_of_range_fails(tmp_path):
    table = trim_map.read_spice()
    write_run(tmp_path, table[:-1] + [600], cd_of)
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(tmp_path / "bank_cd.txt")
