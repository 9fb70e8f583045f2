import numpy as np
import pytest

from conftest import CASES
from dabtrim import CLOCK_HZ, blocks, charge
from dabtrim.waveform import MeasureError

TBIT = 1 / CLOCK_HZ
HIGH = 1.2
CONDUCTANCE = 1e-5
STEP = 1e-10


def test_passive_parts_find_drawn_devices():
    dac_p, dac_m, text = blocks.passive_parts((CASES / "blocks_netlist.spice").read_text())
    assert (dac_p, dac_m) == ("dacp", "dacm")
    lines = text.splitlines()
    assert sum(line.startswith("xc1") for line in lines) == 2
    assert "xc10 tc1 0 cap_cmim l=57.675u w=57.675u" in lines
    assert "xr20 tr2 0 0 rppd w=0.5u l=117.5u b=19" in lines
    assert "xrtri0 0 trtri 0 rppd w=0.5u l=117.6u b=3" in lines


def test_broken_feedback_chain_fails():
    with pytest.raises(MeasureError):
        blocks.passive_parts((CASES / "blocks_broken_chain.spice").read_text())


def test_chain_passes_inner_nodes():
    devices = blocks.subcircuit((CASES / "blocks_netlist.spice").read_text(), "integrator")
    chains = {node: [device[0] for device in chain] for node, chain in blocks.resistor_chains(devices, "VGP")}
    assert chains == {"dacp": ["X2", "X1"], "outm": ["X4", "X3"]}


def test_figures_read_numbers_and_skip_empty():
    values = blocks.figures((CASES / "blocks_figures.log").read_text())
    assert values == {"dac_high_v": 0.8986, "rin_ohm": 2.0056e5}


def test_error_line_fails_and_warning_does_not():
    with pytest.raises(MeasureError):
        blocks.figures((CASES / "blocks_error.log").read_text())
    assert blocks.figures("Warning: True gmin stepping failed\nx = 1\n") == {"x": 1.0}


def test_params_round_trip_and_garbled_file(tmp_path):
    blocks.write_params(tmp_path / "params.txt", {"rin_ohm": 200560.0, "c1_f": 2e-11})
    assert blocks.read_params(tmp_path / "params.txt") == {"rin_ohm": 200560.0, "c1_f": 2e-11}
    with pytest.raises(MeasureError):
        blocks.read_params(CASES / "blocks_garbled.txt")
    with pytest.raises(MeasureError):
        blocks.write_params(tmp_path / "bad.txt", {"rin_ohm": float("nan")})


def figures_at_tt():
    values = {deck: {name: (low + high) / 2 for name, (low, high) in blocks.SANE.items()} for deck in blocks.DECKS}
    for deck in values:
        values[deck] |= {"cmp_delay_up_s": 5e-9, "cmp_delay_down_s": 7e-9, "dead_time_ab_s": 4e-9,
                         "dead_time_ba_s": 6e-9, "bridge_off_delay_s": 1e-9}
    return values


def test_combine_averages_the_edges():
    params = blocks.combine(figures_at_tt(), {"vdd": 1.2, "vref": 0.9, "temp": 27})
    assert params["cmp_delay_s"] == pytest.approx(6e-9)
    assert params["dead_time_s"] == pytest.approx(5e-9)
    assert params["vdd_v"] == 1.2 and params["rload_ohm"] == 36


def test_combine_refuses_a_railed_block():
    values = figures_at_tt()
    values["carrier"]["carrier_vpp_v"] = 0.01
    with pytest.raises(MeasureError):
        blocks.combine(values, {"vdd": 1.2, "vref": 0.9, "temp": 27})


def charge_run(high_bits, stream_charge, bridge_rise, bridge_fall, stop=5.8e-6):
    """Idle stream, a bridge of 33-bit periods and an error holding known charges after each edge."""
    time = np.arange(0, stop, STEP)
    bit = np.floor(time / TBIT).astype(int)
    din = np.where(bit % 2 == 0, HIGH, 0.0)
    phase = (time / TBIT - 5.5) % blocks.PERIOD_BITS
    outp = np.where(phase < blocks.PERIOD_BITS - high_bits, 0.0, HIGH)
    error = np.zeros_like(time)
    pulse = 4e-9
    for index in range(1, len(bit)):
        if bit[index] != bit[index - 1]:
            sign = 1 if din[index] > 0 else -1
            error[index:index + int(pulse / STEP)] += sign * stream_charge / CONDUCTANCE / pulse
    for index in np.nonzero(np.diff(outp))[0] + 1:
        charge_here = bridge_rise if outp[index] > 0 else bridge_fall
        error[index:index + int(pulse / STEP)] += charge_here / CONDUCTANCE / pulse
    bridge = 2 * outp - HIGH
    return {"scale": time, "din": din, "outp": outp, "bridge": bridge, "vgdiff": error}


def test_level_charges_known_answer():
    params = blocks.level_charges(charge_run(23, 0.2e-15, -3e-15, 1e-15), CONDUCTANCE, HIGH, 2)
    assert params["level_2_v"] == pytest.approx(HIGH * (2 * 23 / 33 - 1), abs=2e-3)
    for state in ("din_high", "din_low"):
        assert params[f"qb_rise_{state}_2_c"] == pytest.approx(-3e-15, rel=0.03)
        assert params[f"qb_fall_{state}_2_c"] == pytest.approx(1e-15, rel=0.05)
    for state in ("outp_high", "outp_low"):
        assert params[f"qs_rise_{state}_2_c"] == pytest.approx(0.2e-15, abs=0.02e-15)
        assert params[f"qs_fall_{state}_2_c"] == pytest.approx(-0.2e-15, abs=0.02e-15)


def test_short_bridge_windows_agree_with_the_integrator_bench():
    run = charge_run(16, 0.2e-15, 2e-15, -2e-15, stop=9.2e-6)
    time, error = run["scale"], run["vgdiff"] * CONDUCTANCE
    short = charge.bridge_charges(time, error, run["din"], run["outp"], HIGH, after=2, quiet=1, gap=0)
    long = charge.bridge_charges(time, error, run["din"], run["outp"], HIGH)
    for name in long:
        assert np.mean(short[name]) == pytest.approx(np.mean(long[name]), rel=0.02)


def test_run_too_short_for_both_din_states_fails():
    with pytest.raises(MeasureError):
        blocks.level_charges(charge_run(23, 0.2e-15, -3e-15, 1e-15, stop=4.2e-6), CONDUCTANCE, HIGH, 0)


def _corner_files(tmp_path, cells_text):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist.write_text(cells_text)
    return header, netlist


def test_second_extract_takes_the_first_ones_parameters(tmp_path, monkeypatch):
    corner = {"vdd": 1.2, "vref": 0.9, "temp": 27.0}
    header, netlist = _corner_files(tmp_path, "r1 a b 1k\n")
    calls = []

    def fake_runs(folder, header, netlist, jobs, corner):
        calls.append(folder)
        params = {"rfb_ohm": 2.0e5, "c1_f": 2.0e-11}
        blocks.write_params(folder / "params.txt", params)
        return params

    monkeypatch.setattr(blocks, "run_blocks", fake_runs)
    store = tmp_path / "store"
    first = blocks.extract(tmp_path / "a", header, netlist, corner=corner, store=store)
    second = blocks.extract(tmp_path / "b", header, netlist, corner=corner, store=store)
    assert len(calls) == 1 and first == second
    assert blocks.read_params(tmp_path / "b" / "params.txt") == first
    blocks.extract(tmp_path / "c", header, netlist, corner=corner | {"temp": 70.0}, store=store)
    netlist.write_text("r1 a b 2k\n")
    blocks.extract(tmp_path / "d", header, netlist, corner=corner, store=store)
    assert len(calls) == 3


def test_failed_block_runs_leave_nothing_to_take(tmp_path, monkeypatch):
    corner = {"vdd": 1.2, "vref": 0.9, "temp": 27.0}
    header, netlist = _corner_files(tmp_path, "r1 a b 1k\n")

    def failing_runs(folder, header, netlist, jobs, corner):
        raise MeasureError("ngspice: simulation(s) aborted")

    monkeypatch.setattr(blocks, "run_blocks", failing_runs)
    store = tmp_path / "store"
    with pytest.raises(MeasureError):
        blocks.extract(tmp_path / "a", header, netlist, corner=corner, store=store)
    assert not [path for path in store.iterdir() if not path.name.endswith(".lock")]
