from pathlib import Path

import pytest

from dabtrim.curve import deck
from dabtrim.waveform import MeasureError

CASES = Path(__file__).parent / "cases"


def test_power_deck_takes_the_new_stream_and_density(monkeypatch):
    monkeypatch.setattr("dabtrim.curve.deck_lines", lambda path: iter((CASES / "curve_power.sp").read_text().splitlines()))
    text, control = deck("header.lib", "netlist.spice", 0.65, "stream.inc")
    lines = text.splitlines()
    assert lines[0].startswith("dabtrim power")
    assert '.include "stream.inc"' in lines
    assert ".param density=0.65" in lines
    assert not any(line.startswith(".param density=0.804") for line in lines)
    assert not any(line.lstrip().lower().startswith("vdinbits") for line in lines)
    assert any(line.startswith("tran ") for line in control)


def test_deck_without_its_density_fails(monkeypatch):
    monkeypatch.setattr("dabtrim.curve.deck_lines", lambda path: iter(["* no density", ".control", "tran 5n 31u", ".endc"]))
    with pytest.raises(MeasureError):
        deck("h", "n", 0.6, "s")
