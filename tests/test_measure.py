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


@pytest.mark.parametrize("values, change", [((2.70, 2.74), 0.04), ((2.74, 2.70), -0.04)])
def test_settled_windows_agree(values, change):
    mean, moved = measure.settled(np.array([3.5, *values]), 0.05, "gain")
    assert mean == pytest.approx(2.72)
    assert moved == pytest.approx(change)


@pytest.mark.parametrize("values", [(2.70, 2.76), (2.76, 2.70), (2.70, math.nan), (2.70,)])
def test_settled_windows_disagree_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.settled(np.array(values), 0.05, "gain")


def test_window_gains_per_period():
    # 0.1 V out for 0.1 V of source in the first period, 0.05 V in the second: 6.02 dB, then 0 dB
    time = record(40e-9)
    amplitude = np.where(time < 20e-9 - STEP / 2, 0.1, 0.05)
    starts, gains = measure.window_gains(time, amplitude * np.cos(2 * math.pi * measure.FUSB * time), 0.1, 0, 40e-9)
    assert starts == pytest.approx([0, 20e-9])
    assert gains == pytest.approx([6.0206, 0.0], abs=1e-3)


# phase margin

def second_order_step(time, zeta, omega):
    root = math.sqrt(1 - zeta ** 2)
    decay = np.exp(-zeta * omega * time)
    return 1 - decay * (np.cos(omega * root * time) + zeta / root * np.sin(omega * root * time))


def test_phase_margin_relation():
    # a damping of 0.5 overshoots 16.3 % and has 51.8 degrees of margin
    assert measure.phase_margin_deg(0.163, 1e-3) == pytest.approx(51.8, abs=0.3)
    assert measure.phase_margin_deg(0.01, 1e-3) > measure.phase_margin_deg(0.3, 1e-3)


@pytest.mark.parametrize("fraction, ripple", [(0.003, 0.0016), (0.0, 0.0), (-0.002, 1e-4), (math.nan, 1e-4)])
def test_phase_margin_unresolved_fails(fraction, ripple):
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(fraction, ripple)


def step_record(zeta, droop=0.0, ripple=0.0, sign=1.0):
    """A 2 mV step at 50 ns, second order at 30 MHz or first order for zeta of 1, with a linear droop and a 1 GHz ripple."""
    time = record(200e-9, 50e-12)
    step_time = 50e-9
    since = np.maximum(time - step_time, 0)
    shape = second_order_step(since, zeta, 2 * math.pi * 30e6) if zeta < 1 else 1 - np.exp(-since * 2 * math.pi * 30e6)
    response = np.where(time > step_time, shape * (1 - droop * since), 0.0)
    return time, step_time, 0.4 + sign * 0.002 * response + ripple * 0.002 * np.sin(2 * math.pi * 1e9 * time)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_overshoot_of_known_response(sign):
    time, step_time, signal = step_record(0.5, sign=sign)
    fraction, ripple = measure.overshoot(time, signal, step_time, 140e-9)
    assert fraction == pytest.approx(0.163, abs=0.005)
    assert ripple < 1e-3


def test_overshoot_droop_is_not_overshoot():
    # 1 % per 10 ns of droop, as a coupling capacitor gives, on a response that does not overshoot
    time, step_time, signal = step_record(1.0, droop=1e6)
    fraction, ripple = measure.overshoot(time, signal, step_time, 140e-9)
    assert abs(fraction) < 5e-4
    with pytest.raises(measure.MeasureError):
        measure.phase_margin_deg(fraction, ripple)

    # and the same droop on a damping of 0.5
    time, step_time, signal = step_record(0.5, droop=1e6)
    fraction, _ = measure.overshoot(time, signal, step_time, 140e-9)
    assert fraction == pytest.approx(0.163, abs=0.01)


def test_overshoot_ripple_of_record():
    # a ripple of 1 % of the step, peak
    time, step_time, signal = step_record(0.5, ripple=0.01)
    _, ripple = measure.overshoot(time, signal, step_time, 140e-9)
    assert ripple == pytest.approx(0.01, rel=0.1)


def test_overshoot_edge_of_smoothing():
    # a moving average over 2 ns starts an ideal step 1 ns early
    time, step_time, _ = step_record(0.5)
    smoothed = measure.smooth(time, 0.4 + 0.002 * (time > step_time), 2e-9)
    _, ripple = measure.overshoot(time, smoothed, step_time, 140e-9, 2e-9)
    assert ripple < 1e-3
    _, unguarded = measure.overshoot(time, smoothed, step_time, 140e-9)
    assert unguarded > 0.1


# loop gain by injection at both ends of a line

LINE = {"gm": 2e-3, "ro": 50e3, "co": 1e-12, "r": 2e3, "rl": 20e3, "cl": 2e-12}
SWEEP = np.logspace(3, 10, 281)


def line_loop(frequency, gm, ro, co, r, rl, cl):
    """Transimpedances of a transconductor with output impedance ro || co that drives rl || cl through r and senses it."""
    s = 2j * math.pi * frequency
    driver, load, line = 1 / ro + s * co, 1 / rl + s * cl, 1 / r
    determinant = driver * load + line * (driver + load) + line * gm
    sense_per_driver_current = line / determinant
    driver_per_sense_current = (line - gm) / determinant
    sense_own = (driver + line) / determinant
    driver_own = (load + line) / determinant
    return sense_per_driver_current, driver_per_sense_current, sense_own, driver_own


def line_loop_answer(gm, ro, co, r, rl, cl):
    """Crossover, phase margin and low-frequency gain of T = gm / (a0 + a1 s + a2 s^2) in closed form."""
    a0 = 1 / ro + 1 / rl + r / (ro * rl)
    a1 = co + cl + r * (cl / ro + co / rl)
    a2 = r * co * cl

    # |T| = 1 is a quadratic in the square of the crossover
    if a2 == 0:
        square = (gm ** 2 - a0 ** 2) / a1 ** 2
    else:
        b = a1 ** 2 - 2 * a0 * a2
        square = (-b + math.sqrt(b ** 2 - 4 * a2 ** 2 * (a0 ** 2 - gm ** 2))) / (2 * a2 ** 2)
    omega = math.sqrt(square)
    margin = 180 - math.degrees(math.atan2(a1 * omega, a0 - a2 * omega ** 2))
    return omega / (2 * math.pi), margin, 20 * math.log10(gm / a0)


@pytest.mark.parametrize("load_capacitance", [2e-12, 0.0])
def test_line_loop_gain_of_known_loop(load_capacitance):
    values = dict(LINE, cl=load_capacitance)
    sense, driver, _, _ = line_loop(SWEEP, **values)
    gain = measure.line_loop_gain(sense, driver, values["r"])

    # the return ratio gm (ro || co)(rl || cl) / (zo + r + zl)
    s = 2j * math.pi * SWEEP
    zo = values["ro"] / (1 + s * values["ro"] * values["co"])
    zl = values["rl"] / (1 + s * values["rl"] * values["cl"])
    assert np.allclose(gain, values["gm"] * zo * zl / (zo + values["r"] + zl), rtol=1e-9, atol=0)

    crossover, margin, low_gain = line_loop_answer(**values)
    measured = measure.loop_margin(SWEEP, gain)
    assert measured[0] == pytest.approx(margin, abs=0.02)
    assert measured[1] == pytest.approx(crossover, rel=1e-3)
    assert measured[2] == pytest.approx(low_gain, abs=1e-3)


def test_line_loop_gain_needs_both_injections():
    sense, driver, sense_own, _ = line_loop(SWEEP, **LINE)
    crossover, margin, _ = line_loop_answer(**LINE)

    # the current injection alone misses the margin by about a degree and the crossover by a fifth
    current_only = (sense_own - driver) / (LINE["r"] - sense_own + driver)
    shortcut = measure.loop_margin(SWEEP, current_only)
    assert abs(shortcut[0] - margin) > 0.5
    assert abs(shortcut[1] / crossover - 1) > 0.1

    # with the ends swapped there is no loop gain
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(SWEEP, measure.line_loop_gain(driver, sense, LINE["r"]))


@pytest.mark.parametrize("phases, margin, crossing", [((-5, -150, -80, -120, -200), 44.0, 2),
                                                       ((-5, -170, -80, -100, -200), 42.4, 0)])
def test_loop_margin_worst_crossing(phases, margin, crossing):
    # down through unity, up again and down again
    frequency = np.logspace(0, 6, 241)
    anchors = [0, 2, 3, 4, 6]
    level = np.interp(np.log10(frequency), anchors, [41, -10, 10, 10, -40])
    phase = np.interp(np.log10(frequency), anchors, phases)
    gain = 10 ** (level / 20) * np.exp(1j * np.radians(phase))
    crossings = [2 * 41 / 51, 2.5, 4.4]
    expected = 180 + np.interp(crossings[crossing], anchors, phases)
    assert expected == pytest.approx(margin, abs=0.05)

    measured, crossover, low_gain = measure.loop_margin(frequency, gain)
    assert measured == pytest.approx(expected, abs=1e-6)
    assert crossover == pytest.approx(10 ** crossings[crossing], rel=1e-6)
    assert low_gain == pytest.approx(41)


def test_loop_margin_without_crossover_fails():
    sense, driver, _, _ = line_loop(SWEEP, **LINE)
    gain = measure.line_loop_gain(sense, driver, LINE["r"])
    crossover, _, _ = line_loop_answer(**LINE)

    # below unity at the low end, a sweep that stops short, and positive feedback
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(SWEEP, gain / 1000)
    short = SWEEP < crossover / 2
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(SWEEP[short], gain[short])
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(SWEEP, -gain)


def test_loop_margin_not_finite_fails():
    sense, driver, _, _ = line_loop(SWEEP, **LINE)
    gain = measure.line_loop_gain(sense, driver, LINE["r"])
    gain[100] = complex(math.nan, 0)
    with pytest.raises(measure.MeasureError):
        measure.loop_margin(SWEEP, gain)


def write_ac(folder, name, frequency, columns):
    """Write complex columns as ngspice wrdata does, a real and an imaginary column under each name."""
    names = ["frequency"] + [word for key in columns for word in (key, key)]
    parts = [frequency] + [part for value in columns.values() for part in (value.real, value.imag)]
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.stack(parts, axis=1), fmt="%.12e")


def injection_record(folder, name, values=LINE, frequency=SWEEP):
    """The two injection runs of the model loop and its line resistor, as a deck writes them."""
    sense, driver, sense_own, driver_own = line_loop(frequency, **values)
    write_ac(folder, f"{name}_at_driver.dat", frequency, {"vdrive": driver_own, "vsense": sense})
    write_ac(folder, f"{name}_at_sense.dat", frequency, {"vdrive": driver, "vsense": sense_own})
    with open(os.path.join(folder, f"{name}_line.op"), "w") as handle:
        handle.write(f"resistance {values['r']:.6g}\n")


def test_injected_loop_reads_both_runs(tmp_path):
    injection_record(tmp_path, "footer")
    crossover, margin, low_gain = line_loop_answer(**LINE)
    measured = measure.injected_loop(str(tmp_path), "footer")
    assert measured[0] == pytest.approx(margin, abs=0.02)
    assert measured[1] == pytest.approx(crossover, rel=1e-3)
    assert measured[2] == pytest.approx(low_gain, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "garbled", "real", "frequencies", "resistance"])
def test_injected_loop_broken_record_fails(tmp_path, damage):
    injection_record(tmp_path, "footer")
    at_sense = tmp_path / "footer_at_sense.dat"
    if damage == "missing":
        at_sense.unlink()
    elif damage == "garbled":
        lines = at_sense.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        at_sense.write_text("\n".join(lines) + "\n")
    elif damage == "real":
        lines = at_sense.read_text().splitlines()
        lines[0] = "frequency vdrive vsense vsense vdrive"
        at_sense.write_text("\n".join(lines) + "\n")
    elif damage == "frequencies":
        _, driver, sense_own, _ = line_loop(SWEEP * 1.01, **LINE)
        write_ac(tmp_path, "footer_at_sense.dat", SWEEP * 1.01, {"vdrive": driver, "vsense": sense_own})
    else:
        (tmp_path / "footer_line.op").write_text("resistance\n")
    with pytest.raises(measure.MeasureError):
        measure.injected_loop(str(tmp_path), "footer")


# whole bench files

def transfer_columns(time, vout, supply):
    """A transfer record with fixed bias-window nodes."""
    level = {"vg": 0.40, "footer_drop": 0.030, "servo_tail": 0.12, "footer_amp_tail": 0.11, "vlob": 0.60, "vfg": 0.85,
             "ipair": 0.0121}
    columns = {"time": time, "vout": vout, "servo_err": np.zeros_like(time), "isupply": np.full_like(time, supply)}
    columns.update({name: np.full_like(time, value) for name, value in level.items()})
    return columns


TRANSFER = {"tstart": 160e-9, "tlevel": 20e-9, "levels": 15, "abb0": 0.004, "stepdb": 2, "vdd": 1.2}


def transfer_vout(time, pre_step_db=0.0):
    """Steps as the deck makes them, with the lowest level from time zero, into a gain of 2 that
    compresses to a hard limit of 0.2 V peak; the last period before the first step is pre_step_db off."""
    start, level = TRANSFER["tstart"], TRANSFER["tlevel"]
    index = np.maximum(0, np.floor((time - start + STEP / 2) / level))
    source = 2 * TRANSFER["abb0"] * 10 ** (TRANSFER["stepdb"] * index / 20)
    out = 0.2 * np.tanh(2.0 * source / 0.2)
    last_period = (time >= start - measure.WINDOW - STEP / 2) & (time < start - STEP / 2)
    out = np.where(last_period, out * 10 ** (pre_step_db / 20), out)
    return out * np.cos(2 * math.pi * measure.FUSB * time)


# first wake after a reset

FIRST_WAKE = {"abb": 0.05, "vdd": 1.2}
PRE_FALL, PD_FALL = 55e-9, 65e-9


def first_wake_columns(time, settle_after, ready_after=200e-9, pre_fall=PRE_FALL, vg_step=0.0):
    """A 5 dB gain that arrives settle_after the release, ready ready_after it, VG stepping by
    vg_step when PRE falls."""
    release = PD_FALL
    gain_db = np.where(time >= release + settle_after, 5.0, -20.0)
    # peak output for a gain in dB from 0.1 V peak across 100 ohm into 100 ohm
    vout = 0.05 * 10 ** (gain_db / 20) * np.cos(2 * math.pi * measure.FUSB * time)
    high = FIRST_WAKE["vdd"]
    return {"time": time, "vout": vout, "servo_err": np.zeros_like(time),
            "vg": 0.4 + np.where(time >= pre_fall, vg_step, 0.0),
            "v(pd)": np.where(time >= release, 0.0, high),
            "v(pre)": np.where(time >= pre_fall, 0.0, high),
            "v(ready)": np.where(time >= release + ready_after, high, 0.0)}


def test_first_wake_known_record(tmp_path):
    time = record(330e-9)
    write(tmp_path, "first_wake.dat", first_wake_columns(time, 40e-9, vg_step=-1e-3))
    figures = measure.first_wake(str(tmp_path), FIRST_WAKE)
    assert figures["cg_db"] == pytest.approx(5.0, abs=0.01)
    # the first one-period window wholly after the gain arrives ends 60 ns after the release
    assert figures["wake_ns"] == pytest.approx(60.0, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(140.0, abs=0.01)
    assert figures["pre_to_pd_ns"] == pytest.approx(10.0, abs=0.01)
    assert figures["vg_step_mv"] == pytest.approx(-1.0, abs=1e-6)


def test_first_wake_ready_before_gain(tmp_path):
    time = record(330e-9)
    write(tmp_path, "first_wake.dat", first_wake_columns(time, 150e-9, ready_after=100e-9))
    figures = measure.first_wake(str(tmp_path), FIRST_WAKE)
    assert figures["ready_margin_ns"] == pytest.approx(-70.0, abs=0.01)


def test_first_wake_pd_before_pre_fails(tmp_path):
    time = record(330e-9)
    write(tmp_path, "first_wake.dat", first_wake_columns(time, 40e-9, pre_fall=75e-9))
    with pytest.raises(measure.MeasureError):
        measure.first_wake(str(tmp_path), FIRST_WAKE)


def test_first_wake_without_ready_fails(tmp_path):
    time = record(330e-9)
    write(tmp_path, "first_wake.dat", first_wake_columns(time, 40e-9, ready_after=400e-9))
    with pytest.raises(measure.MeasureError):
        measure.first_wake(str(tmp_path), FIRST_WAKE)


def test_precharge_exit_known_record(tmp_path):
    time = np.arange(0, 1e-6, 0.2e-9)
    # VG dips 2 mV for 20 ns after PRE falls at 10 ns, then ends 0.5 mV high
    vg = 0.4 + np.where((time >= 10e-9) & (time < 30e-9), -2e-3, 0.0) + np.where(time >= 30e-9, 0.5e-3, 0.0)
    write(tmp_path, "precharge_exit.dat", {"time": time, "vg": vg, "vref": np.full_like(time, 0.41)})
    figures = measure.precharge_exit(str(tmp_path), {"tpre": 10e-9})
    assert figures["vg_before_v"] == pytest.approx(0.4)
    assert figures["vg_fall_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["vg_rise_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vg_end_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vref_end_mv"] == pytest.approx(0.0, abs=1e-9)


def test_transfer_finds_compression(tmp_path):
    params = TRANSFER
    time = record(460e-9)
    write(tmp_path, "transfer.dat", transfer_columns(time, transfer_vout(time), 0.015))
    figures = measure.transfer(str(tmp_path), params)
    # output peak twice the source peak EMF: 4 x 4 in power, 12.04 dB
    assert figures["cg_db"] == pytest.approx(12.04, abs=0.05)
    assert figures["supply_mw"] == pytest.approx(18.0, rel=1e-3)
    # tanh(x)/x is 1 dB down at x = 0.6125, output 0.2 tanh(x) peak, -12.26 dBm
    expected = 10 * math.log10((0.2 * math.tanh(0.6125) / math.sqrt(2)) ** 2 / 100 / 1e-3)
    assert expected == pytest.approx(-12.26, abs=0.02)
    assert figures["op1db_dbm"] == pytest.approx(expected, abs=0.2)
    # bias figures: VLOB 0.45 V under VDD - 0.15 V, 12.1 mA through the footer
    assert figures["footer_drop_mv"] == pytest.approx(30.0)
    assert figures["vlob_headroom_mv"] == pytest.approx(450.0)
    assert figures["pair_current_ma"] == pytest.approx(12.1)


def test_transfer_settled_pre_step(tmp_path):
    time = record(460e-9)
    write(tmp_path, "transfer.dat", transfer_columns(time, transfer_vout(time, 0.03), 0.015))
    figures = measure.transfer(str(tmp_path), TRANSFER)
    assert figures["pre_step_change_db"] == pytest.approx(0.03, abs=1e-3)
    assert figures["cg_db"] == pytest.approx(12.04, abs=0.05)


@pytest.mark.parametrize("step_db", [0.1, -0.1])
def test_transfer_unsettled_before_step_fails(tmp_path, step_db):
    time = record(460e-9)
    write(tmp_path, "transfer.dat", transfer_columns(time, transfer_vout(time, step_db), 0.015))
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path), TRANSFER)


def test_transfer_without_periods_before_step_fails(tmp_path):
    time = record(460e-9)
    vout = np.where(time >= TRANSFER["tstart"], transfer_vout(time), 0.0)
    write(tmp_path, "transfer.dat", transfer_columns(time, vout, 0.015))
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path), TRANSFER)


def test_transfer_without_compression_fails(tmp_path):
    params = TRANSFER
    time = record(460e-9)
    vout = 0.01 * np.cos(2 * math.pi * measure.FUSB * time)
    write(tmp_path, "transfer.dat", transfer_columns(time, vout, 0.0))
    with pytest.raises(measure.MeasureError):
        measure.transfer(str(tmp_path), params)


def peak_for_dbm(dbm):
    return math.sqrt(2 * measure.RLOAD_DIFF * 1e-3 * 10 ** (dbm / 10))


def leakage_record(folder, usb_dbm, lo_before, lo_last):
    """A leakage record whose LO is lo_before (V peak) up to the last period and lo_last in it."""
    time = record(180e-9)
    last = time >= time[-1] - measure.WINDOW - STEP / 2
    lo = np.where(last, lo_last, lo_before)
    vout = peak_for_dbm(usb_dbm) * np.cos(2 * math.pi * measure.FUSB * time) + lo * np.cos(2 * math.pi * measure.FLO * time + 1)
    write(folder, "leakage.dat", {"time": time, "vout": vout, "servo_err": np.zeros_like(time)})


def test_leakage_scaled_to_output_level(tmp_path):
    # 2.5 mV peak of LO is -45.05 dBm, 31.05 dB below a -14 dBm sideband and 30.05 dB below -15 dBm
    leakage_record(tmp_path, -14.0, 2.5e-3, 2.5e-3)
    figures = measure.leakage(str(tmp_path), {})
    assert figures["lo_rejection_db"] == pytest.approx(30.05, abs=0.02)
    assert figures["usb_dbm"] == pytest.approx(-14.0, abs=0.01)
    assert figures["lo_last_change_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("before, last", [(2.50e-3, 2.52e-3), (2.52e-3, 2.50e-3)])
def test_leakage_takes_worse_of_settled_windows(tmp_path, before, last):
    # 2.52 mV peak of LO is 29.98 dB below -15 dBm, 2.50 mV is 30.05 dB below
    leakage_record(tmp_path, -15.5, before, last)
    figures = measure.leakage(str(tmp_path), {})
    assert figures["lo_rejection_db"] == pytest.approx(29.981, abs=0.005)
    assert abs(figures["lo_last_change_db"]) == pytest.approx(0.069, abs=0.005)


@pytest.mark.parametrize("before, last", [(0.97e-3, 1.79e-3), (1.79e-3, 0.97e-3), (1.218e-3, 1.294e-3), (1.294e-3, 1.218e-3)])
def test_leakage_moving_lo_fails(tmp_path, before, last):
    leakage_record(tmp_path, -15.0, before, last)
    with pytest.raises(measure.MeasureError):
        measure.leakage(str(tmp_path), {})


@pytest.mark.parametrize("usb_dbm", [-17.5, -12.5])
def test_leakage_far_from_output_level_fails(tmp_path, usb_dbm):
    leakage_record(tmp_path, usb_dbm, 2.5e-3, 2.5e-3)
    with pytest.raises(measure.MeasureError):
        measure.leakage(str(tmp_path), {})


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


def powerdown_record(folder, supply, bias):
    time = record(100e-9, 10e-12)
    columns = {"time": time, "ivdd": np.full_like(time, supply), "ibias_current": np.full_like(time, bias),
               "gate_err": np.full_like(time, -0.003)}
    for index, block in enumerate(measure.BLOCKS):
        columns[f"i_{block}"] = np.full_like(time, (index + 1) * 1e-8)
    write(folder, "powerdown.dat", columns)
    injection_record(folder, "vg", GATE_LOOP, np.logspace(-1, 9, 401))


# a second model loop with the deck's 60 ohm line, 20 pF at the buffer's end and 50 pF at the far end
GATE_LOOP = {"gm": 20e-3, "ro": 5e6, "co": 20e-12, "r": 60.0, "rl": 6e3, "cl": 50e-12}


def test_powerdown_adds_bias_current(tmp_path):
    powerdown_record(tmp_path, 1.5e-6, 0.5e-6)
    figures = measure.powerdown(str(tmp_path), {"tavg": 50e-9})
    assert figures["ipd_ua"] == pytest.approx(2.0)
    assert figures["held_gate_error_mv"] == pytest.approx(-3.0)
    assert figures["ipd_gref_ua"] == pytest.approx(0.01)
    assert figures["ipd_test_ua"] == pytest.approx(0.08)
    crossover, margin, low_gain = line_loop_answer(**GATE_LOOP)
    assert figures["vg_pm_deg"] == pytest.approx(margin, abs=0.02)
    assert figures["vg_crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["vg_loop_gain_db"] == pytest.approx(low_gain, abs=1e-3)


def test_powerdown_without_injection_record_fails(tmp_path):
    powerdown_record(tmp_path, 1.5e-6, 0.5e-6)
    os.remove(os.path.join(tmp_path, "vg_at_driver.dat"))
    with pytest.raises(measure.MeasureError):
        measure.powerdown(str(tmp_path), {"tavg": 50e-9})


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


def check_record(folder, passed, passed_off, second_done=True, pre_high=False, envelope=None, first_end=545e-9):
    """A system record: the first check ends at first_end, the second is requested at 585 ns and,
    when second_done, ends at 825 ns; the tone stops at 560 ns. envelope(time) scales the tone."""
    time = record(850e-9, 20e-12)
    scale = 1.0 if envelope is None else envelope(time)
    vdd = 1.2
    first = (time > first_end) & (time < 585e-9)
    second = (time > 825e-9) & second_done
    columns = {"time": time,
               "vout": 0.1 * scale * np.cos(2 * math.pi * measure.FUSB * time) * (time > 80e-9) * (time < 560e-9),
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


def test_system_wake_against_settled_gain(tmp_path):
    # a 50 % tail with a 30 ns time constant: a one-period window is within 1 dB of the final
    # gain once it ends 52.9 ns after the release, so at the 55 ns point of the quarter-period grid
    check_record(tmp_path, 1, 0, envelope=lambda time: 1 + 0.5 * np.exp(-np.maximum(time - 80e-9, 0) / 30e-9))
    figures = measure.system(str(tmp_path), SYSTEM)
    assert figures["cg_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["wake_ns"] == pytest.approx(55, abs=1)
    assert abs(figures["cg_last_change_db"]) < 0.01


@pytest.mark.parametrize("step_db", [0.03, -0.03])
def test_system_final_gain_from_agreeing_periods(tmp_path, step_db):
    # the first check ends at 545 ns, so the last whole period before it runs from 520 to 540 ns;
    # it is step_db off and the final gain is the mean of the last two
    check_record(tmp_path, 1, 0, envelope=lambda time: np.where(time >= 520e-9, 10 ** (step_db / 20), 1.0))
    figures = measure.system(str(tmp_path), SYSTEM)
    assert figures["cg_db"] == pytest.approx(6.0206 + step_db / 2, abs=2e-3)
    assert figures["cg_last_change_db"] == pytest.approx(step_db, abs=2e-3)


@pytest.mark.parametrize("step_db", [0.08, -0.08])
def test_system_unsettled_final_gain_fails(tmp_path, step_db):
    check_record(tmp_path, 1, 0, envelope=lambda time: np.where(time >= 520e-9, 10 ** (step_db / 20), 1.0))
    with pytest.raises(measure.MeasureError):
        measure.system(str(tmp_path), SYSTEM)


@pytest.mark.parametrize("step_db, settles", [(0.03, True), (0.08, False)])
def test_system_final_gain_at_tone_end_when_check_ends_late(tmp_path, step_db, settles):
    # the first check ends after the tone, so the last period before the tone stops counts
    check_record(tmp_path, 1, 0, first_end=570e-9,
                 envelope=lambda time: np.where(time >= 540e-9, 10 ** (step_db / 20), 1.0))
    if settles:
        assert measure.system(str(tmp_path), SYSTEM)["cg_db"] == pytest.approx(6.0206 + step_db / 2, abs=2e-3)
    else:
        with pytest.raises(measure.MeasureError):
            measure.system(str(tmp_path), SYSTEM)


def test_system_final_gain_ends_with_first_check(tmp_path):
    # the output rises 0.3 dB when the detector turns off at 545 ns, after the final periods
    check_record(tmp_path, 1, 0, envelope=lambda time: np.where(time >= 545e-9, 10 ** (0.3 / 20), 1.0))
    figures = measure.system(str(tmp_path), SYSTEM)
    assert figures["cg_db"] == pytest.approx(6.0206, abs=2e-3)


def test_system_slow_tail_fails(tmp_path):
    # a tail twice the final gain with a 140 ns time constant still moves 0.09 dB per period at the end
    check_record(tmp_path, 1, 0, envelope=lambda time: 1 + 2 * np.exp(-np.maximum(time - 80e-9, 0) / 140e-9))
    with pytest.raises(measure.MeasureError):
        measure.system(str(tmp_path), SYSTEM)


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

STABILITY = {"tservo": 200e-9, "servo_settle": 200e-9, "tfeed": 420e-9, "feed_settle": 25e-9}


def stability_record(folder, servo_zeta, feedback_zeta, drift=0.0):
    time = record(450e-9, 1 / (40 * measure.FLO))

    def step(at, zeta, frequency):
        since = np.maximum(time - at, 0)
        shape = second_order_step(since, zeta, 2 * math.pi * frequency) if zeta < 1 else 1 - np.exp(-since * 2 * math.pi * frequency)
        return np.where(time > at, shape, 0.0)

    write(folder, "stability.dat", {"time": time, "vgate": 0.004 * step(STABILITY["tfeed"], feedback_zeta, 300e6),
                                    "drain_cm": 0.4 - 0.002 * step(STABILITY["tservo"], servo_zeta, 20e6) + drift * time,
                                    "vg": np.full_like(time, 0.4), "servo_err": np.zeros_like(time)})
    injection_record(folder, "footer")


def test_stability_reads_each_loop(tmp_path):
    # servo damping 0.5, feedback damping 0.3, footer by injection
    stability_record(tmp_path, 0.5, 0.3)
    figures = measure.stability(str(tmp_path), STABILITY)
    assert figures["servo_pm_deg"] == pytest.approx(51.8, abs=1.5)
    assert figures["feedback_pm_deg"] == pytest.approx(33.3, abs=1.5)
    crossover, margin, low_gain = line_loop_answer(**LINE)
    assert figures["footer_pm_deg"] == pytest.approx(margin, abs=0.02)
    assert figures["footer_crossover_hz"] == pytest.approx(crossover, rel=1e-3)
    assert figures["footer_loop_gain_db"] == pytest.approx(low_gain, abs=1e-3)


def test_stability_slow_drift_is_neither_ripple_nor_overshoot(tmp_path):
    # a wake-up tail of 20 mV/us under the servo step, as large as the step over 100 ns
    stability_record(tmp_path, 0.5, 0.3)
    still = measure.stability(str(tmp_path), STABILITY)
    stability_record(tmp_path, 0.5, 0.3, drift=2e4)
    figures = measure.stability(str(tmp_path), STABILITY)
    assert figures["servo_ripple_pct"] == pytest.approx(still["servo_ripple_pct"], abs=0.01)
    assert figures["servo_overshoot_pct"] == pytest.approx(still["servo_overshoot_pct"], abs=0.1)
    assert figures["servo_pm_deg"] == pytest.approx(51.8, abs=1.5)


@pytest.mark.parametrize("servo_zeta, feedback_zeta", [(1.0, 0.3), (0.5, 1.0)])
def test_stability_step_without_overshoot_gives_no_margin(tmp_path, servo_zeta, feedback_zeta):
    stability_record(tmp_path, servo_zeta, feedback_zeta)
    figures = measure.stability(str(tmp_path), STABILITY)
    unresolved, resolved = ("servo", "feedback") if servo_zeta == 1.0 else ("feedback", "servo")
    assert f"{unresolved}_pm_deg" not in figures
    assert f"{unresolved}_overshoot_pct" in figures
    assert f"{resolved}_pm_deg" in figures
    assert "footer_pm_deg" in figures


def test_stability_without_injection_record_fails(tmp_path):
    stability_record(tmp_path, 0.5, 0.3)
    os.remove(os.path.join(tmp_path, "footer_line.op"))
    with pytest.raises(measure.MeasureError):
        measure.stability(str(tmp_path), STABILITY)


# bias window

BIAS_WINDOW = "vg 0.48 vfg 0.77 replica_drop 0.046 footer_amp_tail 0.12 vfg_top 0.98 least_drop 0.018"


def test_bias_window_margins(tmp_path):
    (tmp_path / "bias_window.op").write_text(BIAS_WINDOW + "\n")
    figures = measure.bias_window(str(tmp_path), {})
    assert figures["vg_v"] == pytest.approx(0.48)
    assert figures["footer_margin_mv"] == pytest.approx(28.0)
    assert figures["vfg_headroom_mv"] == pytest.approx(210.0)
    assert figures["least_drop_mv"] == pytest.approx(18.0)


def test_bias_window_margin_below_floor_is_negative(tmp_path):
    text = BIAS_WINDOW.replace("replica_drop 0.046", "replica_drop 0.012").replace("vfg 0.77", "vfg 1.0")
    (tmp_path / "bias_window.op").write_text(text + "\n")
    figures = measure.bias_window(str(tmp_path), {})
    assert figures["footer_margin_mv"] == pytest.approx(-6.0)
    assert figures["vfg_headroom_mv"] == pytest.approx(-20.0)


@pytest.mark.parametrize("text", ["", BIAS_WINDOW.replace("least_drop 0.018", "least_drop"),
                                  BIAS_WINDOW.replace("0.046", "nan0"),
                                  BIAS_WINDOW.replace("replica_drop 0.046", "replica_drop 0")])
def test_bias_window_bad_record_fails(tmp_path, text):
    (tmp_path / "bias_window.op").write_text(text + "\n")
    with pytest.raises(measure.MeasureError):
        measure.bias_window(str(tmp_path), {})


def test_bias_window_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bias_window(str(tmp_path), {})
