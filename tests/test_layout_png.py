import os
import subprocess

from conftest import ROOT

# klayout.db is in the EDA Python, not in the test environment
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "python3"


def picture(*args):
    return subprocess.run([KLAYOUT_PYTHON, str(ROOT / "scripts" / "layout_png.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=120)


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "core.png"
    result = picture(tmp_path / "absent.gds", "--out", out)
    assert result.returncode == 1
    assert f"GDS {tmp_path / 'absent.gds'} is missing" in result.stderr
    assert not out.exists()


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "other.gds"
    write = f"import klayout.db as db; layout = db.Layout(); layout.create_cell('other'); layout.write('{gds}')"
    subprocess.run([KLAYOUT_PYTHON, "-c", write], check=True, timeout=60)
    result = picture(gds, "--cell", "core", "--out", tmp_path / "core.png")
    assert result.returncode == 1
    assert "cell core is not in" in result.stderr
    assert "top cells: other" in result.stderr
