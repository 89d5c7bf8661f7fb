"""Known-answer tests of the model fit and characterisation"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model_bench  # noqa: E402

STEP = 5e-12
PARAMS = {"trel": 5e-9, "abbw": 0.03, "abb0": 0.012, "stepdb": 3.3, "tlevel": 20e-9, "tstart": 200e-9, "levels": 8}


def write(folder, name, columns):
    names = list(columns)
    data = np.stack([columns[key] for key in names], axis=1)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")


def rapp_curve(gain_db, op1db_dbm, smoothness, sources):
    gain = 10 ** (gain_db / 20) / 2
    a_1db = math.sqrt(2 * 100 * 1e-3 * 10 ** (op1db_dbm / 10))
    x_1db = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return model_bench.rapp(sources, gain, a_1db / (x_1db * model_bench.ONE_DB), smoothness)


# compression fit

@pytest.mark.parametrize("gain_db, op1db_dbm, smoothness", [(5.0, -4.0, 2.0), (2.7, -6.2, 1.2), (5.5, -3.0, 3.5)])
def test_fit_recovers_known_law(gain_db, op1db_dbm, smoothness):
    sources = model_bench.level_amplitudes(PARAMS)
    outputs = rapp_curve(gain_db, op1db_dbm, smoothness, sources)
    fit = model_bench.fit_compression(sources, outputs)
    assert fit["gain_db"] == pytest.approx(gain_db, abs=0.02)
    assert fit["op1db_dbm"] == pytest.approx(op1db_dbm, abs=0.1)
    assert fit["fit_rms_db"] < 0.01


def test_fit_sees_twice_the_gain():
    sources = model_bench.level_amplitudes(PARAMS)
    outputs = rapp_curve(5.0, -4.0, 2.0, sources)
    fit = model_bench.fit_compression(sources, 2 * outputs)
    assert fit["gain_db"] == pytest.approx(5.0 + 20 * math.log10(2), abs=0.05)


def test_fit_ignores_level_order():
    sources = model_bench.level_amplitudes(PARAMS)
    outputs = rapp_curve(5.0, -4.0, 2.0, sources)
    forward = model_bench.fit_compression(sources, outputs)
    backward = model_bench.fit_compression(sources[::-1], outputs[::-1])
    assert backward["op1db_dbm"] == pytest.approx(forward["op1db_dbm"], abs=1e-9)


def test_fit_rejects_too_few_or_empty_levels():
    with pytest.raises(measure.MeasureError):
        model_bench.fit_compression([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(measure.MeasureError):
        model_bench.fit_compression([0.1, 0.2, 0.3], [0.1, 0.0, 0.3])


def test_one_db_point_of_the_law():
    a_sat, smoothness = 0.4, 2.0
    point = model_bench.one_db_point(a_sat, smoothness)
    source = np.linspace(0.01, 2.0, 200001)
    output = model_bench.rapp(source, 1.0, a_sat, smoothness)
    compression = 20 * np.log10(source / output)
    crossing = np.argmin(np.abs(compression - 1.0))
    assert point == pytest.approx(output[crossing], rel=1e-3)


def test_split_holds_out_odd_levels_below_the_top():
    fit, held_out = model_bench.split_levels(9)
    assert fit == [0, 2, 4, 6, 8]
    assert held_out == [1, 3, 5, 7]
    fit, held_out = model_bench.split_levels(8)
    assert fit == [0, 2, 4, 6, 7]
    assert held_out == [1, 3, 5]


# deck parameters

def test_deck_params_read_units():
    text = ".param trel=5n abbw=0.03 abb0=0.012\n.param stepdb=3.3 tlevel=20n tstart=120n levels=9\n"
    params = model_bench.deck_params(text)
    assert params["trel"] == pytest.approx(5e-9)
    assert params["tstart"] == pytest.approx(120e-9)
    assert params["levels"] == 9


def test_deck_params_missing_fails():
    with pytest.raises(measure.MeasureError):
        model_bench.deck_params(".param trel=5n\n")
    with pytest.raises(measure.MeasureError):
        model_bench.spice_number("fast")


# characterisation record

def synthetic_record(folder, wake_tau=10e-9, det_gain=6.0, lo=1e-4, gain_db=5.0):
    time = np.arange(0, PARAMS["tstart"] + PARAMS["levels"] * PARAMS["tlevel"] + 1e-12, STEP)
    sources = model_bench.level_amplitudes(PARAMS)
    index = np.clip(np.floor((time - PARAMS["tstart"]) / PARAMS["tlevel"]).astype(int), 0, PARAMS["levels"] - 1)
    source = np.where(time < PARAMS["tstart"], 2 * PARAMS["abbw"], sources[index])
    amplitude = rapp_curve(gain_db, -4.0, 2.0, source)
    awake = time > PARAMS["trel"]
    envelope = np.where(awake, 1 - np.exp(-(time - PARAMS["trel"]) / wake_tau), 0.0)
    vout = amplitude * envelope * np.cos(2 * math.pi * measure.FUSB * time) + lo * np.cos(2 * math.pi * measure.FLO * time)
    usb_wake = rapp_curve(gain_db, -4.0, 2.0, [2 * PARAMS["abbw"]])[0]
    det = np.full_like(time, det_gain * usb_wake ** 2)
    write(folder, "model.dat", {"time": time, "vout": vout, "servo_err": np.zeros_like(time),
                                "det_diff": det, "vrefd": np.full_like(time, 0.4)})
    return amplitude, usb_wake


def test_characterise_known_record(tmp_path):
    amplitude, _ = synthetic_record(tmp_path)
    figures = model_bench.characterise(tmp_path, PARAMS)
    assert figures["det_gain"] == pytest.approx(6.0, rel=1e-3)
    assert figures["lo_leak_v"] == pytest.approx(1e-4, rel=0.02)
    assert figures["vrefd_v"] == pytest.approx(0.4)
    # 1 dB below final in one-period windows: a 10 ns time constant takes 20 to 45 ns
    assert 20 <= figures["wake_ns"] <= 45
    expected = rapp_curve(5.0, -4.0, 2.0, model_bench.level_amplitudes(PARAMS))
    assert figures["outputs"] == pytest.approx(expected, rel=1e-3)


def test_characterise_slower_wake_reads_longer(tmp_path):
    synthetic_record(tmp_path, wake_tau=5e-9)
    fast = model_bench.characterise(tmp_path, PARAMS)["wake_ns"]
    synthetic_record(tmp_path, wake_tau=15e-9)
    slow = model_bench.characterise(tmp_path, PARAMS)["wake_ns"]
    assert slow > fast + 10


def test_characterise_short_record_fails(tmp_path):
    synthetic_record(tmp_path)
    params = dict(PARAMS, levels=12)
    with pytest.raises(measure.MeasureError):
        model_bench.characterise(tmp_path, params)


def test_characterise_without_detector_signal_fails(tmp_path):
    synthetic_record(tmp_path, det_gain=0.0)
    with pytest.raises(measure.MeasureError):
        model_bench.characterise(tmp_path, PARAMS)
