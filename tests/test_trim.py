import pytest

import trim
import trim_map


def test_committed_table_matches_generator():
    assert trim_map.main(["--check"]) == 0


def test_table_steps_and_range():
    table = trim_map.read_spice()
    assert table[0] == 0
    assert all(b > a for a, b in zip(table, table[1:]))
    assert trim_map.worst_step(table) <= trim_map.STEP_LIMIT
    assert min(trim_map.spread(table, trim_map.plates_ff).values()) > 1.74


def test_drawn_node_range():
    table = trim_map.read_spice()
    assert min(trim_map.spread(table).values()) > 1.72
    # node wiring and the unselected plates add to the plates alone
    assert trim_map.cd_ff(0, "nom") > trim_map.plates_ff(0, "nom")


def test_cd_follows_the_bit_weights():
    base, *bits = trim_map.bank_weights.WEIGHTS["high"]["rise"]
    assert trim_map.cd_ff(0b100000101, "high", "rise") == pytest.approx(base + bits[0] + bits[2] + bits[8])


def test_small_plates_move_more_over_cap_corners():
    unit = trim_map.plate_ff(trim_map.UNIT_SIDE, "high") / trim_map.plate_ff(trim_map.UNIT_SIDE, "low")
    large = trim_map.plate_ff(trim_map.SIXTEEN_SIDE, "high") / trim_map.plate_ff(trim_map.SIXTEEN_SIDE, "low")
    assert unit > large > 1.25


def test_plate_law_value():
    # 2.0 fF/um2 over (9.65 + 0.15) squared
    assert trim_map.plate_ff(9.65, "nom") == pytest.approx(192.08)


def test_bank_out_of_range():
    with pytest.raises(ValueError):
        trim_map.cd_ff(512, "nom")


@pytest.mark.parametrize("text", [
    "* nothing here\n",
    "compose trim_map values 0 1 2\n",
    "compose trim_map values " + " ".join(["x"] * 64) + "\n",
    "compose trim_map values " + " ".join(str(63 - k) for k in range(64)) + "\n",
])
def test_read_spice_rejects_bad_tables(tmp_path, text):
    path = tmp_path / "map.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_map.read_spice(path)


def period_model(best, target=100e-6):
    """Period rising with the code, 1% a code, crossing the target just above code best."""
    return lambda code: target * (1 + 0.01 * (code - best - 0.3))


@pytest.mark.parametrize("best", [0, 1, 17, 31, 32, 45, 62, 63])
def test_search_finds_the_code_nearest_target(best):
    periods = period_model(best)
    found = trim.search(periods)
    assert found == best


def test_search_rounds_up_when_the_next_code_is_nearer():
    periods = lambda code: 100e-6 * (1 + 0.01 * (code - 20.7))
    assert trim.search(periods) == 21


def test_search_at_the_ends():
    assert trim.search(lambda code: 200e-6) == 0
    assert trim.search(lambda code: 50e-6) == 63
