import pytest

from conftest import CASES
from dabtrim.run import ATTEMPTS, deck_lines, main, variant
from dabtrim.waveform import MeasureError


def test_includes_read_in_without_title_or_end():
    lines = list(deck_lines(CASES / "deck_top.sp"))
    assert lines[0] == "* part of the test deck"
    assert "r1 supply 0 1k" in lines
    assert not any(line.startswith("title") for line in lines)
    assert ".end" not in lines and ".endc" in lines


def test_variants_change_solver_and_step():
    lines = list(variant(deck_lines(CASES / "deck_top.sp"), "", "trap", ""))
    assert "tran 1n 31u" in lines
    assert ".options method=trap trtol=50 rshunt=1e9" in lines
    lines = list(variant(deck_lines(CASES / "deck_top.sp"), "klu", "gear", "0.2n"))
    assert "tran 1n 31u 0 0.2n" in lines
    assert ".options method=gear trtol=50 rshunt=1e9 klu" in lines


def test_every_attempt_differs():
    assert len(set(ATTEMPTS)) == len(ATTEMPTS) >= 3


def test_variant_needs_a_transient():
    with pytest.raises(MeasureError):
        list(variant(["op", ".options method=trap"], "", "gear", "0.2n"))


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
        main(["tone", "--attempts", str(len(ATTEMPTS) + 1)])
