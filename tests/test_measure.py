"""Known-answer tests of the bench measurements"""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

STEP = 5e-12


def write(folder, name, columns):
    """Write columns as ngspice wrdata does with one scale and a header."""
    names = list(columns)
    data = np.stack([columns[key] for key in names], axis=1)
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.12e")
    return path


def record(stop, step=STEP):
    return np.arange(0, stop, step)


# phasors and gain

def test_phasor_amplitude_and_phase():
    time = record(20e-9)
    signal = 0.3 * np.cos(2 * math.pi * measure.FUSB * time + 0.7) + 0.01 * np.sin(2 * math.pi * measure.FLO * time) + 0.2
    usb, lo = measure.phasors(time, signal, [measure.FUSB, measure.FLO])
    assert abs(usb) == pytest.approx(0.3, rel=1e-3)
    assert math.atan2(usb.imag, usb.real) == pytest.approx(0.7, abs=1e-3)
    assert abs(lo) == pytest.approx(0.01, rel=1e-2)
    assert math.atan2(lo.imag, lo.real) == pytest.approx(-math.pi / 2, abs=1e-2)


def test_phasor_partial_period():
    time = record(400e-9, 100e-12)
    signal = 0.004 * np.cos(2 * math.pi * 1e6 * time - 0.3) + 0.001 * np.cos(2 * math.pi * 100e6 * time)
    slow, fast = measure.phasors(time, signal, [1e6, 100e6])
    assert abs(slow) == pytest.approx(0.004, rel=1e-3)
    assert abs(fast) == pytest.approx(0.001, rel=1e-3)


def test_sideband_gain_known_value():
    # 0.1 V peak out on 100 ohm over 0.1 V peak from 100 ohm available: 4x, 6.02 dB
    assert measure.sideband_gain_db(0.1, 0.1) == pytest.approx(6.0206, abs=1e-3)
    assert measure.sideband_gain_db(0.05, 0.1) == pytest.approx(0.0, abs=1e-3)


def test_sideband_gain_without_signal_fails():
    with pytest.raises(measure.MeasureError):
        measure.sideband_gain_db(0.0, 0.1)


# settling and guard

def test_settle_time_last_excursion():
    times = np.arange(10) * 1.0
    values = np.array([5, 3, 0.5, 2, 0.2, 0.1, 0, 0, 0, 0])
    assert measure.settle_time(times, values, 0.0, 1.0) == 4.0


def test_settle_time_never_settled_fails():
    times = np.arange(5) * 1.0
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.array([0, 0, 0, 0, 3.0]), 0.0, 1.0)


def test_servo_guard():
    time = record(40e-9)
    assert measure.guard_servo(time, np.full_like(time, 1.5e-3), 0, 20e-9) == pytest.approx(1.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.guard_servo(time, np.full_like(time, -2.5e-3), 0, 20e-9)


# phase margin

def second_order_step(time, zeta, omega):
    root = math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega * time)
    return 1 - decay * (np.cos(omega * root * time) + zeta / root * np.sin(omega * root * time))


def test_phase_margin_relation():
    # a damping of 0.5 overshoots 16.3 % and has 51.8 degrees of margin
    assert measure.phase_margin_deg(0.163) == pytest.approx(51.8, abs=0.3)
    assert measure.phase_margin_deg(0.01) > measure.phase_margin_deg(0.3)


def test_overshoot_of_known_response():
    time = record(200e-9, 50e-12)
    step_time = 50e-9
    response = np.where(time > step_time, second_order_step(np.maximum(time - step_time, 0), 0.5, 2 * math.pi * 30e6), 0.0)
    value = measure.overshoot(time, 0.4 + 0.002 * response, step_time, 140e-9)
    assert value == pytest.approx(0.163, abs=0.01)
    falling = measure.overshoot(time, 0.4 - 0.002 * response, step_time, 140e-9)
    assert falling == pytest.approx(0.163, abs=0.01)


# whole bench files

def transfer_columns(time, vout, supply):
    """A transfer record with fixed bias-window nodes."""
    level = {"vg": 0.40, "footer_drop": 0.030, "servo_tail": 0.12, "footer_amp_tail": 0.11, "vlob": 0.60, "vfg": 0.85}
    columns = {"time": time, "vout": vout, "servo_err": np.zeros_like(time), "isupply": np.full_like(time, supply)}
    columns.update({name: np.full_like(time, value) for name, value in level.items()})
    return columns


def test_transfer_finds_compression(tmp_path):
    params = {"tstart": 160e-9, "tlevel": 20e-9, "levels": 15, "abb0": 0.004, "stepdb": 2, "vdd": 1.2}
    time = record(460e-9)
    gain_linear = 2.0
    vout = np.zeros_like(time)
    for index in range(15):
        begin = params["tstart"] + index * params["tlevel"]
        mask = (time >= begin) & (time < begin + params["tlevel"])
        source = 2 * params["abb0"] * 10 ** (params["stepdb"] * index / 20)
        linear = gain_linear * source
        # output compresses to a hard limit of 0.2 V peak
        out = 0.2 * math.tanh(linear / 0.2)
        vout[mask] = out * np.cos(2 * math.pi * measure.FUSB * time[mask])
    write(tmp_path, "transfer.dat", transfer_columns(time, vout, 0.015))
    figures = measure.transfer(str(tmp_path), params)
    # output peak twice the source peak EMF: 4 x 4 in power, 12.04 dB
    assert figures["cg_db"] == pytest.approx(12.04, abs=0.05)
    assert figures["supply_mw"] == pytest.approx(18.0, rel=1e-3)
    # tanh(x)/x is 1 dB down at x = 0.6125, output 0.2 tanh(x) peak, -12.26 dBm
    expected = 10 * math.log10((0.2 * math.tanh(0.6125) / math.sqrt(2)) ** 2 / 100 / 1e-3)
    assert expected == pytest.approx(-12.26, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.2)
    # bias window: 30 mV footer drop is 20 mV over the least drop; VLOB 0.45 V under VDD - 0.15 V
    assert figures["footer_margin_mv"] == pytest.approx(20.0)
    assert figures["vlob_headroom_mv"] == pytest.approx(450.0)
    assert figures["vfg_headroom_mv"] == pytest.approx(350.0)


def test_transfer_without_compression_fails(tmp_path):
    params = {"tstart": 160e-9, "tlevel": 20e-9, "levels": 15, "abb0": 0.004, "stepdb": 2, "vdd": 1.2}
    time = record(460e-9)
    vout = 0.01 * np.cos(2 * math.pi * measure.FUSB * time)
    write(tmp_path, "transfer.dat", transfer_columns(time, vout, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path), params)


def test_leakage_ratio(tmp_path):
    time = record(180e-9)
    vout = 0.1 * np.cos(2 * math.pi * measure.FUSB * time) + 0.00316 * np.cos(2 * math.pi * measure.FLO * time + 1)
    write(tmp_path, "leakage.dat", {"time": time, "vout": vout, "servo_err": np.zeros_like(time)})
    figures = measure.leakage(str(tmp_path), {})
    assert figures["lo_rejection_db"] == pytest.approx(30.0, abs=0.05)


def return_loss_record(folder, impedances):
    time = record(560e-9, 100e-12)
    tones = [1e6, 10e6, 100e6]
    current = sum(1e-4 * np.cos(2 * math.pi * f * time) for f in tones)
    voltage = sum(1e-4 * abs(z) * np.cos(2 * math.pi * f * time + np.angle(z)) for f, z in zip(tones, impedances))
    write(folder, "return_loss.dat", {"time": time, "vpin": voltage, "ipin": current, "servo_err": np.zeros_like(time)})


@pytest.mark.parametrize("order", [(80, 100, 150), (150, 100, 80)])
def test_return_loss_worst_in_both_orders(tmp_path, order):
    return_loss_record(tmp_path, [complex(z, 0) for z in order])
    figures = measure.return_loss(str(tmp_path), {"tfit": 400e-9, "itone_min": 1e-5})
    # 80 ohm: |gamma| 0.111, 19.1 dB; 150 ohm: 0.2, 14.0 dB
    assert figures["rl_db"] == pytest.approx(13.98, abs=0.05)


def test_return_loss_reactive_load(tmp_path):
    return_loss_record(tmp_path, [complex(100, 50)] * 3)
    figures = measure.return_loss(str(tmp_path), {"tfit": 400e-9, "itone_min": 1e-5})
    gamma = abs(complex(100, 50) - 100) / abs(complex(100, 50) + 100)
    assert figures["rl_db"] == pytest.approx(-20 * math.log10(gamma), abs=0.05)


def test_return_loss_missing_tone_fails(tmp_path):
    time = record(560e-9, 100e-12)
    current = 1e-4 * np.cos(2 * math.pi * 100e6 * time)
    write(tmp_path, "return_loss.dat", {"time": time, "vpin": 50 * current, "ipin": current, "servo_err": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        measure.return_loss(str(tmp_path), {"tfit": 400e-9, "itone_min": 1e-5})


def powerdown_record(folder, supply, bias, step_overshoot):
    time = record(100e-9, 10e-12)
    columns = {"time": time, "ivdd": np.full_like(time, supply), "ibias_current": np.full_like(time, bias),
               "gate_err": np.full_like(time, -0.003)}
    for index, block in enumerate(measure.BLOCKS):
        columns[f"i_{block}"] = np.full_like(time, (index + 1) * 1e-8)
    write(folder, "powerdown.dat", columns)
    step_time = record(400e-6, 100e-9)
    response = np.where(step_time > 100e-6,
                        second_order_step(np.maximum(step_time - 100e-6, 0), step_overshoot, 2 * math.pi * 30e3), 0.0)
    write(folder, "powerdown_step.dat", {"time": step_time, "vg": 0.4 + 0.003 * response})


def test_powerdown_adds_bias_current(tmp_path):
    powerdown_record(tmp_path, 1.5e-6, 0.5e-6, 0.5)
    figures = measure.powerdown(str(tmp_path), {"tavg": 50e-9, "tstep": 100e-6, "step_settle": 300e-6})
    assert figures["ipd_ua"] == pytest.approx(2.0)
    assert figures["held_gate_error_mv"] == pytest.approx(-3.0)
    assert figures["ipd_gref_ua"] == pytest.approx(0.01)
    assert figures["ipd_test_ua"] == pytest.approx(0.08)
    # a damping of 0.5 has 51.8 degrees of margin
    assert figures["vg_pm_deg"] == pytest.approx(51.8, abs=1.0)


def test_powerdown_without_step_record_fails(tmp_path):
    powerdown_record(tmp_path, 1.5e-6, 0.5e-6, 0.5)
    os.remove(os.path.join(tmp_path, "powerdown_step.dat"))
    with pytest.raises(measure.MeasureError):
        measure.powerdown(str(tmp_path), {"tavg": 50e-9, "tstep": 100e-6, "step_settle": 300e-6})


# first power-up

def powerup_record(folder, vg_solved, vt_pair, tau_p, tau_n=40e-6):
    time = np.concatenate([np.arange(0, 20e-9, 1e-9), np.arange(20e-9, 1.2e-3, 2e-6)])
    vg = vg_solved * (1 - np.exp(-time / 10e-6))
    write(folder, "powerup.dat", {"time": time, "vg": vg, "gate_p": vg * (1 - np.exp(-time / tau_p)),
                                  "gate_n": vg * (1 - np.exp(-time / tau_n))})
    (folder / "powerup.op").write_text(f"vg_solved {vg_solved} vt_pair {vt_pair}\n")


@pytest.mark.parametrize("taus", [(40e-6, 50e-6), (50e-6, 40e-6)])
def test_powerup_charge_time(tmp_path, taus):
    # the slower gate is 1 mV from 0.45 V after ln(450) time constants of 50 us, 305 us
    powerup_record(tmp_path, 0.45, 0.3, *taus)
    figures = measure.powerup(str(tmp_path), {})
    assert figures["gate_charge_us"] == pytest.approx(50 * math.log(450 / 1.0), abs=3)
    assert figures["vg_startup_pct"] < 0.01
    assert figures["vg_start_us"] == pytest.approx(10 * math.log(100), abs=3)


def test_powerup_degenerate_solution_fails(tmp_path):
    powerup_record(tmp_path, 0.02, 0.3, 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path), {})


def test_powerup_garbled_operating_point_fails(tmp_path):
    powerup_record(tmp_path, 0.45, 0.3, 40e-6)
    (tmp_path / "powerup.op").write_text("vg_solved vt_pair 0.3\n")
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path), {})


# whole-circuit checks

SYSTEM = {"vdd": 1.2, "abb": 0.05, "ten": 80e-9, "trst": 40e-9, "tbboff": 560e-9}


def check_record(folder, passed, passed_off, second_done=True, pre_high=False):
    """A system record: the first check ends at 545 ns, the second is requested at 585 ns and,
    when second_done, ends at 825 ns; the tone stops at 560 ns."""
    time = record(850e-9, 20e-12)
    vdd = 1.2
    first = (time > 545e-9) & (time < 585e-9)
    second = (time > 825e-9) & second_done
    columns = {"time": time,
               "vout": 0.1 * np.cos(2 * math.pi * measure.FUSB * time) * (time > 80e-9) * (time < 560e-9),
               "servo_err": np.zeros_like(time), "vlob": np.full_like(time, 0.6), "v(pd)": np.zeros_like(time),
               "v(pre)": np.where((time > 100e-9) & pre_high, vdd, 0.0),
               "v(pass)": vdd * (first * passed + second * passed_off),
               "v(done)": vdd * (first | second).astype(float),
               "det_diff": np.where(time > 560e-9, 1e-5, 8e-3),
               "gate_cm": np.where(time > 300e-9, 0.402, 0.400)}
    write(folder, "system.dat", columns)


def test_system_gain_wake_and_gate_step(tmp_path):
    check_record(tmp_path, 1, 0)
    figures = measure.system(str(tmp_path), SYSTEM)
    # 0.1 V peak out for 0.1 V peak of source EMF: 6.02 dB
    assert figures["cg_db"] == pytest.approx(6.02, abs=0.05)
    assert figures["gate_step_mv"] == pytest.approx(2.0, abs=0.01)
    assert figures["wake_ns"] <= 20
    assert figures["check_pass"] == 1
    assert figures["nosignal_check_pass"] == 0
    assert figures["nosignal_det_diff_mv"] == pytest.approx(0.01)


@pytest.mark.parametrize("passed, passed_off", [(0, 0), (1, 1), (0, 1)])
def test_system_reads_both_flags(tmp_path, passed, passed_off):
    check_record(tmp_path, passed, passed_off)
    figures = measure.system(str(tmp_path), SYSTEM)
    assert figures["check_pass"] == passed
    assert figures["nosignal_check_pass"] == passed_off


def test_system_unfinished_second_check_fails(tmp_path):
    check_record(tmp_path, 1, 0, second_done=False)
    with pytest.raises(measure.MeasureError):
        measure.system(str(tmp_path), SYSTEM)


def test_system_first_wake_build_fails(tmp_path):
    check_record(tmp_path, 1, 0, pre_high=True)
    with pytest.raises(measure.MeasureError):
        measure.system(str(tmp_path), SYSTEM)


def test_system_tone_stopping_too_late_fails(tmp_path):
    check_record(tmp_path, 1, 0)
    with pytest.raises(measure.MeasureError):
        measure.system(str(tmp_path), dict(SYSTEM, tbboff=820e-9))


# detector load

def test_detector_load_known_ratio(tmp_path):
    time = record(120e-9)
    for enable, loss in ((0, 0.05), (1, 0.5)):
        alone = 0.08 * (np.cos(2 * math.pi * measure.FUSB * time) + np.cos(2 * math.pi * (measure.FUSB - 2 * measure.FBB) * time))
        write(tmp_path, f"detector_load_{enable}.dat", {"time": time, "va": alone * 10 ** (-loss / 20), "vb": alone,
                                                         "det_diff": np.full_like(time, 0.01 * enable)})
    figures = measure.detector_load(str(tmp_path), {})
    assert figures["load_off_db"] == pytest.approx(0.05, abs=1e-3)
    assert figures["load_on_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["det_diff_on_mv"] == pytest.approx(10.0)


# broken input

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.leakage(str(tmp_path), {})


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "leakage.dat"
    path.write_text("time vout servo_err\n0 1 0\n1e-12 x 0\n")
    with pytest.raises(measure.MeasureError):
        measure.leakage(str(tmp_path), {})


def test_missing_column_fails(tmp_path):
    time = record(180e-9)
    write(tmp_path, "leakage.dat", {"time": time, "vout": np.zeros_like(time)})
    with pytest.raises(measure.MeasureError):
        measure.leakage(str(tmp_path), {})


def test_command_line_fails_on_missing_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "leakage"]) == 1
    assert measure.main(["measure.py", "nobench"]) == 2


# stability bench file

def test_stability_reads_each_loop(tmp_path):
    time = record(410e-9, 10e-12)
    params = {"tservo": 200e-9, "servo_settle": 130e-9, "tfooter": 340e-9, "footer_settle": 30e-9,
              "tfeed": 380e-9, "feed_settle": 25e-9}

    def step(at, zeta, frequency):
        return np.where(time > at, second_order_step(np.maximum(time - at, 0), zeta, 2 * math.pi * frequency), 0.0)

    # servo damping 0.5, footer damping 0.7, feedback damping 0.3
    write(tmp_path, "stability.dat", {"time": time, "vgate": 0.004 * step(params["tfeed"], 0.3, 300e6),
                                      "drain_cm": 0.4 - 0.002 * step(params["tservo"], 0.5, 20e6),
                                      "vg": np.full_like(time, 0.4),
                                      "vfg": 0.85 + 0.01 * step(params["tfooter"], 0.7, 100e6),
                                      "servo_err": np.zeros_like(time)})
    figures = measure.stability(str(tmp_path), params)
    assert figures["servo_pm_deg"] == pytest.approx(51.8, abs=1.5)
    assert figures["footer_pm_deg"] == pytest.approx(65.2, abs=1.5)
    assert figures["feedback_pm_deg"] == pytest.approx(33.3, abs=1.5)
