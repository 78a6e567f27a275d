import tomllib

import pytest

import crossings
from conftest import ROOT


def load(name):
    with open(ROOT / "signoff" / name, "rb") as file:
        return tomllib.load(file)


def corner_key(corner):
    return (corner["process"], corner["res"], corner["cap"], float(corner["vdd"]), float(corner["temp"]))


def test_sweep_runs_the_corners_that_the_crossings_hold():
    locked = {c["name"]: c for c in load("slow_ebb.limits.toml")["corner"]}
    swept = {}
    for name, base, at, _ in crossings.CROSSINGS:
        key, value = at.split("=")
        swept[name] = corner_key(dict(locked[base], **{key: float(value)}))
    for name, process, passives, vdd, temperature in crossings.PASSIVES:
        swept[name] = (process, passives, passives, vdd, temperature)

    held = {c["name"]: corner_key(c) for c in load("long/crossings.toml")["corner"]}
    assert held == swept


@pytest.mark.parametrize("name", ["long/crossings.toml", "long/crossings_1k.toml", "long/slow_ebb_1k.toml"])
def test_configurations_simulate_like_the_project(name):
    own, project = load(name), load("slow_ebb.toml")
    assert "include" not in own
    assert own["spice"] == project["spice"]
    assert own["library"] == project["library"]
    assert own.get("cell") == project.get("cell")


def test_long_configurations_hold_the_same_corners():
    """The 1 kHz crossings are those of the 10 kHz range, and the long rows run at the locked corners."""
    assert load("long/crossings_1k.toml")["corner"] == load("long/crossings.toml")["corner"]
    assert load("long/slow_ebb_1k.toml")["corner"] == load("slow_ebb.limits.toml")["corner"]


def test_long_benches_are_the_project_benches():
    benches = {bench["name"]: bench for bench in load("slow_ebb.toml")["bench"]}
    for bench in load("long/slow_ebb_1k.toml")["bench"]:
        assert bench == benches[bench["name"]]
    reach = load("long/crossings.toml")["bench"]
    assert load("long/crossings_1k.toml")["bench"] == reach
