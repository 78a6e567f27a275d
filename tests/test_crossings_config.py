import tomllib

import crossings
from conftest import ROOT


def load(name):
    with open(ROOT / "signoff" / name, "rb") as file:
        return tomllib.load(file)


def corner_key(corner):
    return (corner["process"], corner["res"], corner["cap"], float(corner["vdd"]), float(corner["temp"]))


def test_sweep_runs_the_corners_that_ci_holds():
    locked = {c["name"]: c for c in load("slow_ebb.limits.toml")["corner"]}
    swept = {}
    for name, base, at, _ in crossings.CROSSINGS:
        key, value = at.split("=")
        swept[name] = corner_key(dict(locked[base], **{key: float(value)}))
    for name, process, passives, vdd, temperature in crossings.PASSIVES:
        swept[name] = (process, passives, passives, vdd, temperature)

    held = {c["name"]: corner_key(c) for c in load("crossings.toml")["corner"]}
    assert held == swept


def test_crossings_simulate_like_the_project():
    own, project = load("crossings.toml"), load("slow_ebb.toml")
    assert "include" not in own
    assert own["spice"] == project["spice"]
    assert own["library"] == project["library"]
    assert own["cell"] == project["cell"]
