import re
from pathlib import Path

import numpy as np
import pytest

from dabtrim import CARRIER_PERIOD
from dabtrim.fullloop import (DC, FULLSCALE, PACKAGE_COLUMNS, POWER, TONE, dc_figures, fullscale_figures, main, package_figures,
                              power_figures, tone_figures, write_streams)
from dabtrim.waveform import MeasureError


def bridge_wave(stop, levels, supply=1.2, edge=1e-9):
    """Bridge difference +-supply with exact 1 ns edges and a duty that gives each segment's average."""
    points = []
    for period in range(int(stop / CARRIER_PERIOD) + 2):
        start = period * CARRIER_PERIOD
        level = [value for begin, value in levels if begin <= start + 1e-12][-1]
        duty = (level / supply + 1) / 2
        fall = start + duty * CARRIER_PERIOD
        points += [(start, -supply), (start + edge, supply), (fall, supply), (fall + edge, -supply)]
    time, wave = np.array(points).T
    return time, wave


def test_dc_gain_error_from_averages():
    (_, low_density), (switch, high_density) = DC["segments"]
    # Ideal -0.45 and +0.45 V with a gain 2% high and a 3 mV offset.
    time, wave = bridge_wave(DC["stop"], [(0, -0.459 + 0.003), (switch, 0.459 + 0.003)])
    figures = dc_figures({"scale": time, "bridge": wave}, 0.9)
    assert figures["gain_error_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.1)


def test_dc_overshoot_of_period_averages():
    (_, _), (switch, _) = DC["segments"]
    clean = bridge_wave(DC["stop"], [(0, -0.45), (switch, 0.45)])
    assert dc_figures({"scale": clean[0], "bridge": clean[1]}, 0.9)["overshoot_pct"] == pytest.approx(0, abs=0.1)
    # Two whole periods at 0.63 V before settling at 0.45 V: 20% of the 0.9 V step.
    ringing = bridge_wave(DC["stop"], [(0, -0.45), (switch, 0.63), (switch + 2 * CARRIER_PERIOD, 0.45)])
    assert dc_figures({"scale": ringing[0], "bridge": ringing[1]}, 0.9)["overshoot_pct"] == pytest.approx(20, abs=0.5)


def test_dc_swapped_sign_is_large_error():
    (_, _), (switch, _) = DC["segments"]
    time, wave = bridge_wave(DC["stop"], [(0, 0.45), (switch, -0.45)])
    assert dc_figures({"scale": time, "bridge": wave}, 0.9)["gain_error_pct"] == pytest.approx(200, abs=0.5)


def test_dc_short_run_fails():
    time, wave = bridge_wave(DC["stop"] - 2e-6, [(0, -0.45)])
    with pytest.raises(MeasureError):
        dc_figures({"scale": time, "bridge": wave}, 0.9)


def quiet_package(time, supply=1.2, reference=0.9):
    """Pin sources and on-chip columns of a package that neither rings nor drops."""
    table = {"scale": time, "supply_v": np.full_like(time, supply), "vref_v": np.full_like(time, reference)}
    for column in PACKAGE_COLUMNS[2:]:
        table[column] = np.zeros_like(time)
    return table


def test_power_efficiency():
    time = np.linspace(0, 62e-6, 20001)
    table = quiet_package(time) | {"supply_w": np.full_like(time, 10e-3), "load_w": np.full_like(time, 8e-3)}
    figures = power_figures(table)
    assert figures["efficiency_pct"] == pytest.approx(80)
    assert figures["load_mw"] == pytest.approx(8)
    with pytest.raises(MeasureError):
        power_figures(table | {"supply_w": -np.ones_like(time)})


def test_rail_excursion_and_switch_peaks():
    time = np.linspace(0, 31e-6, 31001)
    table = quiet_package(time)
    start, periods = POWER["window"]
    # A 0.15 V dip of VDDP inside the window, and a larger one before it that the window leaves out.
    table["vddp_error"][(time > 15e-6) & (time < 15.01e-6)] = -0.15
    table["vddp_error"][(time > 2e-6) & (time < 2.01e-6)] = -0.5
    table["vref_error"][time > 20e-6] = 0.018
    # The low side of OUTM sees VDDP plus a diode drop, the high side of OUTP a diode drop below ground.
    table["nm_ds"][(time > 12e-6) & (time < 12.006e-6)] = 1.95
    table["pp_ds"][(time > 13e-6) & (time < 13.006e-6)] = -1.9
    figures = package_figures(table, start, periods)
    assert figures["vddp_excursion_pct"] == pytest.approx(12.5)
    assert figures["vref_excursion_pct"] == pytest.approx(2.0)
    assert figures["vdda_excursion_pct"] == 0
    assert figures["switch_pp_ds_v"] == pytest.approx(1.9)
    assert figures["switch_nm_ds_v"] == pytest.approx(1.95)
    assert figures["switch_peak_v"] == pytest.approx(1.95)


@pytest.mark.parametrize("high, low", [(1.9, 1.95), (1.95, 1.9)])
def test_switch_peak_takes_the_larger_in_either_order(high, low):
    time = np.linspace(0, 31e-6, 31001)
    table = quiet_package(time)
    table["pp_dg"][(time > 12e-6) & (time < 12.006e-6)] = -high
    table["np_ds"][(time > 14e-6) & (time < 14.006e-6)] = low
    assert package_figures(table, *POWER["window"])["switch_peak_v"] == pytest.approx(max(high, low))


def test_power_without_package_columns_fails(tmp_path):
    (tmp_path / "power.dat").write_text(" time supply_w load_w\n 0 1 1\n 1 1 1\n 2 1 1\n")
    with pytest.raises(MeasureError):
        main(["power", str(tmp_path)])


def test_package_window_outside_run_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError):
        package_figures(quiet_package(time), *POWER["window"])


def test_fullscale_pairs_on_both_outputs():
    time, wave = bridge_wave(FULLSCALE["stop"], [(0, 0.9 * 1.2)])
    a = np.where(wave > 0, 1.2, 0.0)
    b = 1.2 - a
    counts = fullscale_figures({"scale": time, "compa": a, "compb": b}, 1.2)
    assert counts == {"a": (1, 1), "b": (1, 1)}
    b[(time > 25e-6) & (time < 26.7e-6)] = 0.0
    assert fullscale_figures({"scale": time, "compa": a, "compb": b}, 1.2)["b"][0] == 0


def test_tone_amplitude_error():
    time = np.linspace(0, TONE["stop"], 200001)
    wave = 0.441 * np.sin(2 * np.pi * TONE["frequency"] * time + 0.2)
    figures = tone_figures({"scale": time, "bridge": wave}, 0.9)
    assert figures["amplitude_error_pct"] == pytest.approx(2.0, abs=0.01)


def test_streams_written(tmp_path):
    write_streams(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["dc.inc", "fullscale.inc", "power.inc", "tone.inc"]


def test_missing_data_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    with pytest.raises(MeasureError):
        main(["dc", str(tmp_path)])


def test_missing_reference_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    (tmp_path / "dc.dat").write_text(" time bridge\n 0 0\n 1 0\n 2 0\n")
    with pytest.raises(MeasureError):
        main(["dc", str(tmp_path)])


@pytest.mark.parametrize("bench, plan", [("power", POWER), ("fullscale", FULLSCALE)])
def test_deck_density_matches_stream(bench, plan):
    deck = (Path(__file__).resolve().parents[1] / "benches" / f"{bench}.sp").read_text()
    (density,) = re.findall(r"^\.param density=([0-9.]+)", deck, re.M)
    assert float(density) == plan["segments"][0][1]
