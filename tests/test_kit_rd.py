import pytest

import kit_rd
import measure
import oscsim
import trim_map
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "extracted_core.spice"


def test_string_is_traced_from_the_cd_node_in_order():
    string = kit_rd.falling_string(CASE.read_text())
    assert [piece.element.name for piece in string] == ["x3", "x4", "x0", "x6"]
    assert [piece.near for piece in string] == ["xbranches_nf", "xbranches_fh0", "xbranches_fh1",
                                                "xbranches_fh2"]
    assert string[-1].far == "xbranches_fend"
    assert [piece.xhigh for piece in string] == [True, False, False, False]


def test_replica_keeps_each_piece_orientation():
    deck = kit_rd.replica_deck(kit_rd.falling_string(CASE.read_text()), "header.spice", 27)
    lines = deck.splitlines()
    assert "Xrd_0 rd_1 rd_0 0 sky130_fd_pr__res_xhigh_po_0p69 l=377.4" in lines
    assert "Xrd_1 rd_2 rd_1 0 sky130_fd_pr__res_high_po_0p35 l=286.47" in lines
    assert "Xrd_3 rd_3 rd_4 0 sky130_fd_pr__res_high_po_0p35 l=286.47" in lines
    assert "Xxh_0 xh_1 xh_0 0 sky130_fd_pr__res_xhigh_po_0p69 l=377.4" in lines
    assert "Vrd_end rd_4 0 0" in lines
    assert "Vxh_end xh_1 0 0" in lines


def test_schematic_string():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("branches.spice", "core.spice"))
    string = kit_rd.falling_string(text)
    assert string[0].near == "nf" and string[-1].far == "fj"
    assert [piece.xhigh for piece in string] == [True] + [False] * (len(string) - 1)


def test_schematic_string_of_the_1k_range_needs_the_flat_netlist():
    text = "\n".join((ROOT / "cells" / name).read_text() for name in ("branches.spice", "core.spice"))
    with pytest.raises(oscsim.SimError, match="flat extracted"):
        kit_rd.falling_string(text, through_bypass=True)


def with_extension():
    """The case with a bypass at the string's end and a two-piece extension on to the Rd switch."""
    text = CASE.read_text()
    for old in ("X5 xbranches_fend", "X7 xbranches_fend"):
        text = text.replace(old, old + "2")
    extension = ("X30 xbranches_fend by vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18\n"
                 "X31 xbranches_fend xbranches_e1 vss sky130_fd_pr__res_xhigh_po_0p35 l=205\n"
                 "X32 xbranches_e1 xbranches_fend2 vss sky130_fd_pr__res_high_po_0p35 l=205\n")
    return text.replace("C0 ", extension + "C0 ")


def test_bypass_ends_the_10k_string():
    string = kit_rd.falling_string(with_extension())
    assert string[-1].far == "xbranches_fend" and len(string) == 4


def test_1k_string_runs_through_the_extension():
    string = kit_rd.falling_string(with_extension(), through_bypass=True)
    assert [piece.element.name for piece in string][-2:] == ["x31", "x32"]
    assert string[-1].far == "xbranches_fend2"


SPUR = "X20 xbranches_fh1 xbranches_spur vss sky130_fd_pr__res_high_po_0p35 l=10\n"


@pytest.mark.parametrize("edits, says", [
    ([("X9 ", SPUR + "X9 ")], "branches at xbranches_fh1"),
    ([("X5 xbranches_fend", "X5 xbranches_other"), ("X7 xbranches_fend", "X7 xbranches_other")], "dead end"),
    ([("xbranches_nf vss sky130_fd_pr__res_xhigh", "xbranches_nf vss sky130_fd_pr__res_high")], "no res_xhigh_po"),
    ([("X6 xbranches_fh2 xbranches_fend", "X6 xbranches_fh2 xbranches_fend__1"),
      ("C0 ", "R0 xbranches_fend__1 xbranches_fend 12.5\nC0 ")], "wire resistors r0"),
    ([("xbranches_nf", "xbranches_nx")], "net named nf"),
    ([(".ends", "")], "no .ends"),
    ([("X11 xbranches_nr vss", "X11 vss")], "fewer than two nodes"),
])
def test_untraceable_string_fails(edits, says):
    text = CASE.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(oscsim.SimError, match=says):
        kit_rd.falling_string(text)


def test_replica_fails_without_netlist(tmp_path):
    env = {"netlist": str(tmp_path / "cells.spice"), "header": "header.spice", "temp": "27",
           "dir": str(tmp_path)}
    with pytest.raises(oscsim.SimError, match="missing"):
        kit_rd.rd_replica(env)


def test_read_replica(tmp_path):
    log = tmp_path / "rd_replica.log"
    log.write_text("Note: some line\nreplica 6.910e+06 1.190e+06\n")
    assert kit_rd.read_replica(log) == (6.91e6, 1.19e6)


@pytest.mark.parametrize("text, says", [
    ("op done\n", "no replica figures"),
    ("replica 6.9e+06\n", "garbled"),
    ("replica 6.9e+06 nan\n", "replica gave"),
    ("replica 6000 1000\n", "replica gave"),
])
def test_read_replica_rejects_bad_logs(tmp_path, text, says):
    log = tmp_path / "rd_replica.log"
    log.write_text(text)
    with pytest.raises(oscsim.SimError, match=says):
        kit_rd.read_replica(log)


def test_kit_code_inside_and_beyond_the_range():
    table = trim_map.read_spice()
    inside = kit_rd.kit_code(table, 30, 100e-6, 7e6, 1.2e6, 25.0, 2000.0, "nom")
    assert inside == pytest.approx(30, abs=1e-6)
    slow = kit_rd.kit_code(table, 0, 103e-6, 7e6, 1.2e6, 25.0, 2000.0, "nom")
    assert slow < -2.5
    fast = kit_rd.kit_code(table, 63, 97e-6, 7e6, 1.2e6, 25.0, 2000.0, "nom")
    assert fast > 65.5


def test_kit_code_moves_down_when_cold():
    table = trim_map.read_spice()
    cold = kit_rd.kit_code(table, 30, 100e-6, 7e6, 1.2e6, -40.0, 2300.0, "high")
    hot = kit_rd.kit_code(table, 30, 100e-6, 7e6, 1.2e6, 85.0, 1700.0, "low")
    assert cold < 30 < hot


def test_kit_code_rejects_xhigh_above_rd():
    table = trim_map.read_spice()
    with pytest.raises(measure.MeasureError):
        kit_rd.kit_code(table, 30, 100e-6, 1.2e6, 7e6, 25.0, 2000.0, "nom")
