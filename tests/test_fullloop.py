import re
from pathlib import Path

import numpy as np
import pytest

from dabtrim import CARRIER_PERIOD, CLOCK_HZ
from dabtrim.fullloop import (DC, FULLSCALE, PACKAGE_COLUMNS, POWER, TONE, dc_figures, dc_settling, fullscale_figures, main,
                              package_figures, plan_bits, power_figures, tone_figures, window_starts, write_streams)
from dabtrim.measure import stream_mean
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


# An irregular pattern, so some windows have quiet ends on the same level (13 periods hold
# 425.984 bits, which a four-bit pattern never allows).
LOW_PATTERN = [1, 1, 0, 0, 0, 0, 0, 0]
HIGH_PATTERN = [0, 0, 1, 1, 1, 1, 1, 1]
RC = 4e-6


def dc_bits():
    (_, _), (switch, _) = DC["segments"]
    count, step = int(round(DC["stop"] * CLOCK_HZ)), int(round(switch * CLOCK_HZ))
    return np.array([(LOW_PATTERN if index < step else HIGH_PATTERN)[index % 8] for index in range(count)], dtype=np.int8)


def dc_table(levels, tail=None, stored=None):
    """Bridge PWM with the averages of levels on a 10 ns grid; tail(t) is added to the
    bridge and stored(t) gives the C1 column (zero by default)."""
    time, wave = bridge_wave(DC["stop"], levels)
    grid = np.union1d(time, np.linspace(0, DC["stop"], 6201))
    grid = grid[grid <= DC["stop"] + 1e-12]
    bridge = np.interp(grid, time, wave) + (tail(grid) if tail else 0)
    return {"scale": grid, "bridge": bridge, "stored": stored(grid) if stored else np.zeros_like(grid)}


def ideal_span(bits, figures):
    means = [stream_mean(bits, figures[f"{half}_start_us"] * 1e-6, figures[f"{half}_start_us"] * 1e-6 + 13 * CARRIER_PERIOD)
             for half in ("low", "high")]
    return 0.9 * 2 * (means[1] - means[0])


def test_dc_gain_error_against_the_stream():
    (_, _), (switch, _) = DC["segments"]
    bits = dc_bits()
    # 2% more than the +-0.45 V that density 0.25 and 0.75 ask for, and 3 mV of offset
    table = dc_table([(0, -0.459 + 0.003), (switch, 0.459 + 0.003)])
    figures = dc_figures(table, 0.9, RC, bits)
    expected = abs(0.918 / ideal_span(bits, figures) - 1) * 100
    # the windows' own stream is a few tenths of a percent off the nominal densities
    assert abs(expected - 2.0) > 0.2
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=0.01)
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.3)
    assert figures["low_start_us"] >= DC["windows"][0][0] * 1e6
    assert figures["high_start_us"] >= DC["windows"][1][0] * 1e6
    assert figures["gain_settling_pct"] < 0.01


def test_dc_takes_off_the_charge_left_on_c1():
    (_, _), (switch, _) = DC["segments"]
    bits = dc_bits()

    # The loop settles through C1: the bridge carries Rfb C1 ds/dt while the state s decays.
    def state(time):
        return 0.05 * np.exp(-time / 7e-6) + np.where(time > switch, -0.08 * np.exp(-(time - switch) / 7e-6), 0)

    def tail(time):
        return RC * np.gradient(state(time), time)

    table = dc_table([(0, -0.45), (switch, 0.45)], tail, state)
    plain = dc_figures(table, 0.9, RC, bits)
    expected = abs(0.9 / ideal_span(bits, plain) - 1) * 100
    assert plain["gain_error_pct"] == pytest.approx(expected, abs=0.01)
    assert plain["gain_settling_pct"] < 0.01
    # half the corner's Rfb C1 leaves half the charge in, several tenths of a percent
    assert abs(dc_figures(table, 0.9, RC / 2, bits)["gain_error_pct"] - expected) > 0.3


def test_dc_settling_shows_a_tail_that_c1_does_not_carry():
    (_, _), (switch, _) = DC["segments"]
    bits = dc_bits()
    table = dc_table([(0, -0.45), (switch, 0.45)], lambda time: np.where(time > switch, 0.05 * np.exp(-(time - switch) / 4e-6), 0))
    figures = dc_figures(table, 0.9, RC, bits)
    assert figures["gain_settling_pct"] > 0.1
    rows = dc_settling(table, 0.9, RC, bits, lead=0.0)
    high = [error for half, start, error, _ in rows if half == "high" and start > switch + 2 * CARRIER_PERIOD]
    assert high[0] - high[-1] > 2e-3
    assert {half for half, *_ in rows} == {"low", "high"}


def test_window_starts_keep_quiet_ends():
    bits = dc_bits()
    time = np.linspace(0, DC["stop"], 1001)
    flat = np.full_like(time, -0.45)
    length = 13 * CARRIER_PERIOD
    starts = window_starts(time, flat, bits, 5e-6, 8e-6, 13)
    assert starts
    for start in starts:
        for end in (start, start + length):
            place = end * CLOCK_HZ
            assert place % 1 == pytest.approx(0.5, abs=0.02)
            assert bits[int(place) - 1] == bits[int(place)] == bits[int(start * CLOCK_HZ)]
    # a bridge edge 30 ns after the first window's end rules that window out
    moment = starts[0] + length + 30e-9
    grid = np.union1d(time, [moment - 1e-12, moment + 1e-12])
    edged = np.interp(grid, time, flat)
    edged[grid > moment] = 0.45
    assert starts[0] not in window_starts(grid, edged, bits, 5e-6, 8e-6, 13)


def test_window_starts_outside_the_run_fail():
    bits = dc_bits()
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(MeasureError):
        window_starts(time, np.zeros_like(time), bits, 5e-6, 6e-6, 13)


def test_dc_without_quiet_ends_fails():
    (_, _), (switch, _) = DC["segments"]
    table = dc_table([(0, -0.45), (switch, 0.45)])
    alternating = np.arange(int(round(DC["stop"] * CLOCK_HZ))) % 2
    with pytest.raises(MeasureError):
        dc_figures(table, 0.9, RC, alternating.astype(np.int8))


@pytest.mark.parametrize("time_constant", [0.0, -RC, np.nan])
def test_dc_needs_a_real_time_constant(time_constant):
    (_, _), (switch, _) = DC["segments"]
    with pytest.raises(MeasureError):
        dc_figures(dc_table([(0, -0.45), (switch, 0.45)]), 0.9, time_constant, dc_bits())


def test_dc_overshoot_of_period_averages():
    (_, _), (switch, _) = DC["segments"]
    bits = dc_bits()
    clean = dc_table([(0, -0.45), (switch, 0.45)])
    assert dc_figures(clean, 0.9, RC, bits)["overshoot_pct"] == pytest.approx(0, abs=0.1)
    # Two whole periods at 0.63 V before settling at 0.45 V: 20% of the 0.9 V step.
    ringing = dc_table([(0, -0.45), (switch, 0.63), (switch + 2 * CARRIER_PERIOD, 0.45)])
    assert dc_figures(ringing, 0.9, RC, bits)["overshoot_pct"] == pytest.approx(20, abs=0.5)


def test_dc_swapped_sign_is_large_error():
    (_, _), (switch, _) = DC["segments"]
    table = dc_table([(0, 0.45), (switch, -0.45)])
    assert dc_figures(table, 0.9, RC, dc_bits())["gain_error_pct"] == pytest.approx(200, abs=0.5)


def test_dc_short_run_fails():
    time, wave = bridge_wave(DC["stop"] - 2e-6, [(0, -0.45)])
    with pytest.raises(MeasureError):
        dc_figures({"scale": time, "bridge": wave, "stored": np.zeros_like(time)}, 0.9, RC, dc_bits())


def test_plan_bits_follow_the_densities():
    bits = plan_bits(DC)
    (_, low), (switch, high) = DC["segments"]
    step = int(round(switch * CLOCK_HZ))
    assert len(bits) == int(round(DC["stop"] * CLOCK_HZ))
    assert np.mean(bits[200:step]) == pytest.approx(low, abs=0.01)
    assert np.mean(bits[step + 200:]) == pytest.approx(high, abs=0.01)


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
        main(["dc", str(tmp_path), "--feedback-rc", "4e-6"])


def test_missing_reference_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VREF", raising=False)
    (tmp_path / "dc.dat").write_text(" time bridge stored\n 0 0 0\n 1 0 0\n 2 0 0\n")
    with pytest.raises(MeasureError):
        main(["dc", str(tmp_path), "--feedback-rc", "4e-6"])


@pytest.mark.parametrize("bench", ["dc", "settling"])
def test_dc_without_time_constant_fails(tmp_path, monkeypatch, bench):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    (tmp_path / "dc.dat").write_text(" time bridge stored\n 0 0 0\n 1 0 0\n 2 0 0\n")
    with pytest.raises(MeasureError):
        main([bench, str(tmp_path)])


def test_dc_without_the_c1_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREF", "0.9")
    (tmp_path / "dc.dat").write_text(" time bridge\n 0 0\n 1 0\n 2 0\n")
    with pytest.raises(MeasureError):
        main(["dc", str(tmp_path), "--feedback-rc", "4e-6"])


@pytest.mark.parametrize("bench, plan", [("power", POWER), ("fullscale", FULLSCALE)])
def test_deck_density_matches_stream(bench, plan):
    deck = (Path(__file__).resolve().parents[1] / "benches" / f"{bench}.sp").read_text()
    (density,) = re.findall(r"^\.param density=([0-9.]+)", deck, re.M)
    assert float(density) == plan["segments"][0][1]
