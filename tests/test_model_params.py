"""The model parameters of the logic bench (tb/params/) must belong to the drawn bank.

They come from simulations (`make model-params`, both ranges), so no test can regenerate them. Their bank
weights are compared instead with the fit of the drawn bank that the trim map is built on
(scripts/bank_weights.py): a core change that is refitted for the map but not for the model
shows here as a bit weight or Cd0 far from the fit.
"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import bank_weights  # noqa: E402
from bank_fit import CAP_OF  # noqa: E402
from test_logic import read_params  # noqa: E402

# The model's weights are differences of small-signal Cd, the fit's a least-squares fit to
# whole-circuit scans, so the two differ by about 1.3% at most on one core (bits 0 to 9 and
# Cd0); a change of the plates moves a big bit by 15%.
TOLERANCE = 0.03


@pytest.mark.parametrize("suffix", ["", "_1k"])
@pytest.mark.parametrize("corner", sorted(CAP_OF))
@pytest.mark.parametrize("branch", ["fall", "rise"])
def test_model_bank_matches_drawn_bank(corner, branch, suffix):
    params = read_params(ROOT / "tb" / "params" / f"{corner}{suffix}.txt")
    fit = bank_weights.WEIGHTS[CAP_OF[corner]][branch]
    for bit, weight in enumerate(fit["bits"]):
        assert params[f"{branch}_w{bit}_ff"] == pytest.approx(weight, rel=TOLERANCE), f"bit {bit}"
    assert params[f"{branch}_c0_ff"] == pytest.approx(fit["base"], rel=TOLERANCE)


def test_stale_weights_are_caught():
    """The plates of the 10 kHz-only bank (bits 5 to 9 at 9.65 um) against today's fit."""
    fit = bank_weights.WEIGHTS["nom"]["fall"]
    assert 188.129 != pytest.approx(fit["bits"][5], rel=TOLERANCE)
