import pytest

from conftest import CASES
from dabtrim.run import deck_lines, main, stop_time, with_breakpoints
from dabtrim.waveform import MeasureError


def test_includes_read_in_without_title_or_end():
    lines = list(deck_lines(CASES / "deck_top.sp"))
    assert lines[0] == "* part of the test deck"
    assert "r1 supply 0 1k" in lines
    assert not any(line.startswith("title") for line in lines)
    assert ".end" not in lines and ".endc" in lines


def test_breakpoints_go_before_the_control_block_in_time_order():
    lines = list(deck_lines(CASES / "deck_top.sp"))
    assert list(with_breakpoints(lines, [])) == lines
    nudged = list(with_breakpoints(lines, [2e-6, 1e-6]))
    source = nudged.index("vnudge nudge 0 PWL(0 0 1.000050000e-06 0 2.000050000e-06 0)")
    assert nudged[source + 1] == "rnudge nudge 0 1k"
    assert nudged[source + 2] == ".control"
    assert len(nudged) == len(lines) + 2


def test_breakpoints_need_a_transient():
    with pytest.raises(MeasureError):
        list(with_breakpoints(["op", ".control", ".endc"], [1e-6]))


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


def test_attempt_count_out_of_range_fails():
    with pytest.raises(MeasureError):
        main(["tone", "--attempts", "0"])
    with pytest.raises(MeasureError):
        main(["tone", "--attempts", "21"])
