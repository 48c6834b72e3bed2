"""Tests of the seed in bench decks."""

from pathlib import Path

import pytest

from hone import benches
from hone.ngspice import Corner

STAND_IN = Path(__file__).parent / "cases" / "ota_bench" / "ideal_ota.spice"
CORNER = Corner("tt", "tt", 1.8, 27)


def seed_cards(text):
    return [line for line in text.splitlines() if line.startswith(".option seed")]


@pytest.mark.parametrize("given, expected", [({}, ".option seed=1"), ({"seed": 7}, ".option seed=7")],
                         ids=["default", "given"])
def test_deck_seed(given, expected):
    cards = seed_cards(benches.deck("ota", CORNER, [STAND_IN], **given))
    print(cards)
    assert cards == [expected]


@pytest.mark.parametrize("given, expected", [({}, ".option seed=1"), ({"seed": 7}, ".option seed=7")],
                         ids=["default", "given"])
def test_run_seed(given, expected, tmp_path):
    benches.run("ota", CORNER, [STAND_IN], tmp_path, **given)

    # Read the deck that ngspice ran
    cards = seed_cards((tmp_path / "ota.sp").read_text())
    print(cards)
    assert cards == [expected]
