import pathlib
import re

import pytest

from model import behaviour

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ota_offset.sp"
IDEAL = ROOT / "tests" / "cases" / "model_params_ideal.json"


def deck_offset_gain(text):
    found = re.findall(r"^let offset_gain = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError("the offset deck must set offset_gain exactly once")
    return float(found[0])


def test_deck_offset_gain_is_the_models():
    assert deck_offset_gain(DECK.read_text()) == pytest.approx(behaviour.offset_gain(IDEAL), rel=0.01)


def test_deck_prints_the_converter_offset_with_the_ota_offset():
    text = DECK.read_text()
    assert 'echo "converter_offset_mv = $&converter"' in text
    assert "let converter = offset_gain*offset" in text


def test_missing_or_doubled_gain_fails():
    with pytest.raises(ValueError):
        deck_offset_gain("let offset = 1\n")
    with pytest.raises(ValueError):
        deck_offset_gain("let offset_gain = 9\nlet offset_gain = 10\n")
