import pytest

from conftest import CASES
from dabtrim import blocks
from dabtrim.run import deck_lines, feedback_time_constant, main, split_control
from dabtrim.session import seconds, stop_time
from dabtrim.waveform import MeasureError


def test_includes_read_in_without_title_or_end():
    lines = list(deck_lines(CASES / "deck_top.sp"))
    assert lines[0] == "* part of the test deck"
    assert "r1 supply 0 1k" in lines
    assert not any(line.startswith("title") for line in lines)
    assert ".end" not in lines and ".endc" in lines


def test_control_block_split_from_the_netlist():
    netlist, control = split_control(deck_lines(CASES / "deck_top.sp"))
    assert "r1 supply 0 1k" in netlist and "vsupply supply 0 1.2" in netlist
    assert control == ["tran 1n 31u"]
    assert ".control" not in netlist and ".endc" not in netlist


def test_control_block_needs_a_transient_and_an_end():
    with pytest.raises(MeasureError):
        split_control(["r1 a 0 1k", ".control", "op", ".endc"])
    with pytest.raises(MeasureError):
        split_control(["r1 a 0 1k", ".control", "tran 1n 2u"])


def test_spice_times_read_with_their_suffix():
    assert seconds("231u") == pytest.approx(231e-6)
    assert seconds("5n") == pytest.approx(5e-9)
    assert seconds("2.5e-6") == pytest.approx(2.5e-6)
    with pytest.raises(MeasureError):
        seconds("later")


def test_stop_time_read_from_the_log():
    log = 'doAnalyses: TRAN:  Timestep too small; time = 2.61034e-06, timestep = 2.5e-20: trouble with node "vdda"'
    assert stop_time(log) == pytest.approx(2.61034e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        stop_time("doAnalyses: TRAN:  Timestep too small")


def test_self_include_fails():
    with pytest.raises(MeasureError):
        list(deck_lines(CASES / "deck_loop.sp"))


def test_unknown_bench_and_missing_environment_fail(monkeypatch):
    with pytest.raises(MeasureError):
        main(["noise"])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        main(["dc"])


def fake_deck(values, seen):
    def run_deck(folder, name, text, wanted):
        seen.append((name, text))
        return dict(values)
    return run_deck


def test_feedback_time_constant_from_the_passives_deck(tmp_path, monkeypatch):
    seen = []
    monkeypatch.setattr(blocks, "run_deck", fake_deck({"rfb_ohm": 2.4e5, "c1_f": 2.0e-11, "c2_f": 1e-11}, seen))
    value = feedback_time_constant(tmp_path, tmp_path / "header.spice", CASES / "blocks_netlist.spice")
    assert value == pytest.approx(4.8e-6)
    ((name, text),) = seen
    assert name == "passives" and "{dacp}" not in text and "dacp" in text
    assert (tmp_path / "passives" / "passives.inc").is_file()


@pytest.mark.parametrize("values", [{"rfb_ohm": 2.4e6, "c1_f": 2e-11}, {"rfb_ohm": 2e5, "c1_f": 2e-10}])
def test_feedback_time_constant_off_its_range_fails(tmp_path, monkeypatch, values):
    monkeypatch.setattr(blocks, "run_deck", fake_deck(values, []))
    with pytest.raises(MeasureError):
        feedback_time_constant(tmp_path, tmp_path / "header.spice", CASES / "blocks_netlist.spice")


def test_dc_transient_runs_once_for_two_benches(tmp_path, monkeypatch):
    from dabtrim import run

    project = tmp_path / "project"
    (project / "benches").mkdir(parents=True)
    (project / "benches" / "dc.sp").write_text("title\nr1 a 0 1k\n.control\ntran 5n 62u\nwrdata dc.dat v(a)\n.endc\n.end\n")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n")
    netlist.write_text("* The cells of bench dc\n")
    runs = []

    def fake_control(folder, control):
        runs.append(control)
        (folder / "dc.dat").write_text("time a\n0 1\n")

    monkeypatch.setattr(run, "ROOT", project)
    monkeypatch.setattr(run, "run_control", fake_control)
    store = tmp_path / "store"
    for name in ("dc", "agreement"):
        (tmp_path / name).mkdir()
        netlist.write_text(f"* The cells of bench {name}\n")
        run.simulate(tmp_path / name, "dc", header, netlist, store=store)
    assert len(runs) == 1
    assert (tmp_path / "agreement" / "dc.dat").read_text() == "time a\n0 1\n"
