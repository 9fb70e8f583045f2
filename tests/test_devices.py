from pathlib import Path

import pytest

from conftest import CASES
from dabtrim.devices import main, outside
from dabtrim.waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]


def pending_items():
    """Open items of signoff/pending whose keys have no colon: parts still to build."""
    items = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        words = line.split(maxsplit=1)
        if words and not words[0].startswith("#") and ":" not in words[0]:
            items[words[0]] = words[1] if len(words) > 1 else ""
    return items


def cell_texts():
    return {f"cells/{path.name}": path.read_text() for path in sorted((ROOT / "cells").glob("*.spice"))}


def test_cells_place_only_the_specifications_devices():
    misses = outside(cell_texts())
    items = pending_items()
    listed, unlisted = [], []
    for name, number, instance, model in misses:
        keys = [key for key, reason in items.items() if name in reason and model in reason]
        (listed if keys else unlisted).append(f"{name}:{number} {instance} {model}" + (f" (pending {keys[0]})" if keys else ""))
    assert not unlisted, "devices outside the specification's list: " + ", ".join(unlisted)
    if listed:
        pytest.xfail("listed miss: " + ", ".join(listed))


def test_planted_clamp_and_resistor_are_found():
    misses = outside({"stage": (CASES / "devices_clamped.spice").read_text()})
    assert [(instance, model) for _, _, instance, model in misses] == [("xclamp", "schottky_nbl1"), ("rbleed", "primitive r")]


def test_continuation_lines_are_joined():
    misses = outside({"stage": (CASES / "devices_clamped.spice").read_text()})
    assert "xn" not in [instance for _, _, instance, _ in misses]


def test_instance_without_a_model_fails():
    with pytest.raises(MeasureError):
        outside({"broken": (CASES / "devices_garbled.spice").read_text()})


def test_command_fails_on_the_planted_case(capsys):
    assert main([str(CASES / "devices_clamped.spice")]) == 1
    assert "devices_outside = 2" in capsys.readouterr().out


def test_command_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        main([str(tmp_path / "absent.spice")])
