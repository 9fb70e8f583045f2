import importlib.util
from pathlib import Path

import pytest

from conftest import CASES
from dabtrim import engine
from dabtrim.waveform import MeasureError
from tester import spread

LSB = 1.30e-3
ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("offset, step, supply, expected", [
    # +4.0 mV: code 29 leaves +0.10 mV (0.7 counts), code 30 would leave +1.40 mV (9.6 counts)
    (4.0e-3, LSB, 1.2, 29),
    # -4.0 mV: code 35 leaves -0.10 mV, code 36 +1.20 mV (8.2 counts)
    (-4.0e-3, LSB, 1.2, 35),
    # +10.0 mV at 1.45 mV a code and 1.1 V: code 25 leaves -0.15 mV, code 26 +1.30 mV (9.7 counts)
    (10.0e-3, 1.45e-3, 1.1, 25),
    # beyond the span on both sides
    (60.0e-3, LSB, 1.2, 0),
    (-60.0e-3, LSB, 1.2, 63),
])
def test_known_offsets_give_known_codes(tmp_path, offset, step, supply, expected):
    assert engine.select_code(offset, step, supply, tmp_path) == expected


def test_compiles_once_per_folder(tmp_path):
    first = engine.compile_bench(tmp_path, "run")
    stamp = first.stat().st_mtime_ns
    assert engine.compile_bench(tmp_path, "run").stat().st_mtime_ns == stamp


def test_reset_bench_prints_its_figure(tmp_path):
    assert engine.figure(engine.bench("reset", tmp_path), "unknown_outputs") == 0


@pytest.mark.parametrize("text", ["", "code = 2x\n", "code = 3\ncode = 4\n", "codes = 3\n", "code 3\n"])
def test_garbled_or_missing_output_fails(text):
    with pytest.raises(MeasureError):
        engine.figure(text, "code")


def test_figure_reads_its_own_line():
    assert engine.figure("cases = 34\nfailures = 7\n", "failures") == 7


def test_missing_iverilog_fails(tmp_path):
    with pytest.raises(MeasureError, match="not installed"):
        engine.compile_bench(tmp_path, "run", iverilog="iverilog-not-here")


def test_failed_simulation_fails(tmp_path):
    # engine_run stops with $fatal when its plusargs are missing
    with pytest.raises(MeasureError, match="exited"):
        engine.simulate(engine.compile_bench(tmp_path, "run"))


def test_command_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        engine.main(["sim"])


def sample_folder(tmp_path, cases):
    for index, case in enumerate(cases):
        place = tmp_path / "spec" / "tester" / f"sample_{index}"
        place.mkdir(parents=True)
        (place / "command.log").write_text((CASES / case).read_text())
    return tmp_path


@pytest.mark.parametrize("order", [["engine_tester_a.log", "engine_tester_b.log"],
                                   ["engine_tester_b.log", "engine_tester_a.log"]])
def test_spread_counts_codes_and_worst_offsets_in_either_order(tmp_path, order):
    table = spread.spread(spread.samples(sample_folder(tmp_path, order)))
    assert "samples = 2" in table
    assert "| 29 | 1 |" in table and "| 33 | 1 |" in table
    # untrimmed +3.9 and -1.1 mV, trimmed +0.5 and -1.2 mV
    assert "| untrimmed | -1.100 | +3.900 | 3.536 | 3.900 |" in table
    assert "| trimmed | -1.200 | +0.500 | 1.202 | 1.200 |" in table


def test_spread_for_the_datasheet(tmp_path):
    results = spread.samples(sample_folder(tmp_path, ["engine_tester_a.log", "engine_tester_b.log"]))
    text = spread.rst(results, "a test run")
    assert "   * - 29\n     - 1" in text and "   * - 33\n     - 1" in text
    assert "   * - untrimmed\n     - -1.100\n     - +3.900\n     - 3.536\n     - 3.900" in text


@pytest.mark.parametrize("case", ["engine_tester_garbled.log", "engine_tester_no_code.log"])
def test_spread_refuses_garbled_or_missing_figures(tmp_path, case):
    with pytest.raises(MeasureError):
        spread.samples(sample_folder(tmp_path, ["engine_tester_a.log", case]))


def test_spread_without_samples_fails(tmp_path):
    with pytest.raises(MeasureError):
        spread.samples(tmp_path)


def load_flow():
    specification = importlib.util.spec_from_file_location("engine_flow", ROOT / "flow" / "engine.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_route_violations_are_the_last_iteration():
    flow = load_flow()
    assert flow.violations((CASES / "engine_route.log").read_text()) == 3


def test_route_log_without_a_count_fails():
    flow = load_flow()
    with pytest.raises(flow.FlowError):
        flow.violations((CASES / "engine_sta.log").read_text())


def test_slack_keeps_its_sign():
    flow = load_flow()
    text = (CASES / "engine_sta.log").read_text()
    assert flow.figure(text, "setup_slack_ns") == pytest.approx(28.6511)
    assert flow.figure(text, "hold_slack_ns") == pytest.approx(-0.042)


@pytest.mark.parametrize("name", ["setup_slack_ns", "hold_slack_ns"])
def test_garbled_slack_fails(name):
    flow = load_flow()
    with pytest.raises(flow.FlowError):
        flow.figure((CASES / "engine_sta_garbled.log").read_text(), name)


def test_flow_without_its_home_fails(tmp_path, monkeypatch):
    flow = load_flow()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(flow.FlowError):
        flow.flow(tmp_path / "run")
