import numpy as np
import pytest

from conftest import CASES
from dabtrim import CARRIER_PERIOD, CLOCK_HZ
from dabtrim.model import read_column, read_params, simulate
from dabtrim.stream import modulate, schedule
from dabtrim.waveform import MeasureError

TYPICAL = CASES / "model_params_typical.txt"
SETTLE = 40e-6
PERIODS = 78


def ideal():
    params = read_params(TYPICAL)
    params.update(ota1_gain=1e9, ota2_gain=1e9, ota1_gbw_hz=1e12, ota2_gbw_hz=1e12, dead_time_s=0.0,
                  cmp_offset_v=0.0, ron_high_ohm=0.0, ron_low_ohm=0.0)
    for name in params:
        if name.startswith(("qs_", "qb_")):
            params[name] = 0.0
    return params


def dc_output(params, density, folder):
    stop = SETTLE + (PERIODS + 2) * CARRIER_PERIOD
    bits = modulate(schedule(stop, [(0, density)]), 1)
    _, _, (starts, averages) = simulate(params, bits, stop, folder, periods=True)
    window = averages[starts >= SETTLE - 1e-12][:PERIODS]
    assert len(window) == PERIODS
    return window.mean()


@pytest.mark.parametrize("density", [0.75, 0.25])
def test_ideal_transfer(density, tmp_path):
    assert dc_output(ideal(), density, tmp_path) == pytest.approx(0.9 * (2 * density - 1), rel=1e-3)


def test_gain_follows_resistor_ratio_and_dac_levels(tmp_path):
    # Rfb / Rin = 1.03 and a 0.85 V DAC span read 0.4378 V at density 0.75
    params = ideal() | {"rfb_ohm": 206e3, "dac_low_v": 0.05}
    expected = 1.03 * 0.85 * 0.5
    assert dc_output(params, 0.75, tmp_path) == pytest.approx(expected, rel=1e-3)


def test_typical_gain_error_is_small(tmp_path):
    # the loop's DC gain leaves the typical switch drops and charges under 0.2 %
    assert dc_output(read_params(TYPICAL), 0.75, tmp_path) == pytest.approx(0.45, rel=2e-3)


def test_record_is_one_average_per_bit(tmp_path):
    stop = 20e-6
    bits = modulate(schedule(stop, [(0, 0.5)]), 1)
    time, bridge = simulate(ideal(), bits, stop, tmp_path)
    assert len(time) == len(bridge) == int(round(stop * CLOCK_HZ))
    assert np.max(np.abs(bridge)) <= 2 * 1.2 + 1e-9


def test_missing_parameter_fails(tmp_path):
    params = read_params(TYPICAL)
    del params["c1_f"]
    bits = modulate(schedule(5e-6, [(0, 0.5)]), 1)
    with pytest.raises(MeasureError, match="c1_f"):
        simulate(params, bits, 5e-6, tmp_path)


def test_short_stream_fails(tmp_path):
    bits = modulate(schedule(5e-6, [(0, 0.5)]), 1)
    with pytest.raises(MeasureError):
        simulate(read_params(TYPICAL), bits, 10e-6, tmp_path)


def test_garbled_output_line_fails():
    with pytest.raises(MeasureError):
        read_column(CASES / "model_record_garbled.txt", 1)


def test_garbled_or_missing_parameter_file_fails(tmp_path):
    (tmp_path / "params.txt").write_text("vdd_v 1.2\nvref_v nine\n")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "params.txt")
    (tmp_path / "params.txt").write_text("vdd_v 1.2 volt\n")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "params.txt")
    with pytest.raises(MeasureError):
        read_params(tmp_path / "none.txt")


def test_records_page_from_one_corner(tmp_path):
    import json

    from dabtrim.records import document

    records = {"level_sweep": {"result": [{"dbfs": -3, "thd_n_db": -68.04, "thd_db": -80.9}]},
               "idle": {"error": "the model wrote 10 of 20 bit averages"}}
    (tmp_path / "slow_hot.json").write_text(json.dumps({"date": "2026-12-23", "records": records}))
    out = tmp_path / "page.rst"
    document(tmp_path, out)
    text = out.read_text()
    assert "-3    -68.0           -80.9" in text
    assert "* slow_hot idle: the model wrote 10 of 20 bit averages" in text
    assert "* tt: not run" in text


def test_records_page_without_records_fails(tmp_path):
    from dabtrim.records import document
    from dabtrim.waveform import MeasureError

    with pytest.raises(MeasureError):
        document(tmp_path, tmp_path / "page.rst")
