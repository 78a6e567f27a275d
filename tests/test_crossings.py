import tomllib

import crossings


def test_passives_config_crosses_process_and_passives():
    config = tomllib.loads(crossings.passives_config())
    assert config["include"] == crossings.CONFIG
    assert crossings.PASSIVES_CONFIG.name == "slow_ebb.toml"
    corners = {(c["process"], c["res"], c["cap"], c["vdd"], c["temp"]) for c in config["corner"]}
    assert corners == {
        ("ss", "low", "low", 1.62, -40), ("ss", "low", "low", 1.98, -40),
        ("ff", "high", "high", 1.62, 85), ("ff", "high", "high", 1.98, 85),
    }
    assert [c["name"] for c in config["corner"]] == [name for name, *_ in crossings.PASSIVES]
