import pytest

import bank_fit
import trim_map

BITS = len(trim_map.BANK_BITS)
SIZE = 1 << BITS
BASE = 7800.0
WEIGHTS = [6.0 * 2 ** bit + bit for bit in range(BITS)]
PAIRS = {(BITS - 2, BITS - 1): -6.8, (3, BITS - 1): -2.5}


def cd_of(bank, scale=1.0):
    cd = BASE + sum(w for bit, w in enumerate(WEIGHTS) if bank >> bit & 1)
    cd += sum(v for (i, j), v in PAIRS.items() if bank >> i & 1 and bank >> j & 1)
    return cd * scale


def write_rows(path, banks, fall, rise=None):
    rise = rise or fall
    rows = "".join(f"{k}\t{b:.6e}\t{fall(b) * 1e-15:.9e}\t{rise(b) * 1e-15:.9e}\n" for k, b in enumerate(banks))
    path.write_text("Index   bank_value   cd_fall   cd_rise\n" + rows)
    return path


def test_fit_recovers_bits_and_pairs():
    weights, residual = bank_fit.fit([cd_of(b) for b in range(SIZE)])
    assert weights["base"] == pytest.approx(BASE, abs=1e-6)
    assert weights["bits"] == pytest.approx(WEIGHTS, abs=1e-6)
    assert weights["pairs"][BITS - 2, BITS - 1] == pytest.approx(-6.8, abs=1e-6)
    assert weights["pairs"][3, BITS - 1] == pytest.approx(-2.5, abs=1e-6)
    assert weights["pairs"][0, 1] == pytest.approx(0.0, abs=1e-6)
    assert residual < 1e-6


def test_scan_tells_the_branches_apart(tmp_path):
    path = write_rows(tmp_path / "bank_scan.txt", range(SIZE), cd_of, lambda b: cd_of(b, 1.1))
    cd = bank_fit.read_scan(path)
    assert bank_fit.fit(cd["fall"])[0]["base"] == pytest.approx(BASE, rel=1e-6)
    assert bank_fit.fit(cd["rise"])[0]["base"] == pytest.approx(BASE * 1.1, rel=1e-6)


def test_written_weights_give_the_scan_back(tmp_path, monkeypatch):
    for corner in bank_fit.CAP_OF:
        folder = tmp_path / corner
        folder.mkdir()
        write_rows(folder / "bank_scan.txt", range(SIZE), cd_of)
    target = tmp_path / "bank_weights.py"
    monkeypatch.setattr(bank_fit, "WEIGHTS", target)
    assert bank_fit.main([f"{corner}={tmp_path / corner}" for corner in bank_fit.CAP_OF]) == 0
    space = {}
    exec(target.read_text(), space)
    weights = space["WEIGHTS"]["high"]["rise"]
    bank = 1 << (BITS - 1) | 1 << (BITS - 2) | 1 << 3 | 1
    rebuilt = weights["base"] + sum(w for bit, w in enumerate(weights["bits"]) if bank >> bit & 1)
    rebuilt += sum(v for (i, j), v in weights["pairs"].items() if bank >> i & 1 and bank >> j & 1)
    assert rebuilt == pytest.approx(cd_of(bank), abs=0.01)


def test_a_scan_the_fit_cannot_follow_fails(tmp_path):
    # one bank value 1 fF off cannot be a sum of bits and pairs
    for corner in bank_fit.CAP_OF:
        folder = tmp_path / corner
        folder.mkdir()
        write_rows(folder / "bank_scan.txt", range(SIZE), lambda b: cd_of(b) + (1.0 if b == 300 else 0.0))
    with pytest.raises(bank_fit.FitError):
        bank_fit.main([f"{corner}={tmp_path / corner}" for corner in bank_fit.CAP_OF])


def test_scan_out_of_order_fails(tmp_path):
    banks = list(range(SIZE))
    banks[5], banks[6] = banks[6], banks[5]
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_scan(write_rows(tmp_path / "bank_scan.txt", banks, cd_of))


def test_truncated_scan_fails(tmp_path):
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_scan(write_rows(tmp_path / "bank_scan.txt", range(SIZE - 24), cd_of))


def test_bank_bench_print_is_read_by_code(tmp_path):
    table = trim_map.read_spice()
    banks, cd = bank_fit.read_cd(write_rows(tmp_path / "bank_cd.txt", table, cd_of))
    assert banks == table
    assert cd["rise"][63] == pytest.approx(cd_of(table[63]), rel=1e-9)


def test_truncated_bank_bench_print_fails(tmp_path):
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(write_rows(tmp_path / "bank_cd.txt", trim_map.read_spice()[:40], cd_of))


def test_garbled_value_fails(tmp_path):
    path = write_rows(tmp_path / "bank_cd.txt", trim_map.read_spice(), cd_of)
    lines = path.read_text().splitlines()
    lines[6] = lines[6].rsplit("\t", 1)[0] + "\t1.0e-12x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bank_fit.read_scan(tmp_path / "bank_scan.txt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bank_fit.FitError):
        bank_fit.main([f"tt={tmp_path}", f"ss_cold={tmp_path}", f"slow={tmp_path}"])


def test_bank_value_out_of_range_fails(tmp_path):
    table = trim_map.read_spice()
    with pytest.raises(bank_fit.FitError):
        bank_fit.read_cd(write_rows(tmp_path / "bank_cd.txt", table[:-1] + [SIZE], cd_of))
