#!/usr/bin/env python3
"""Melora bench measurements"""
import math
import os
import sys

import numpy as np

FLO = 2.4e9
FBB = 50e6
FUSB = FLO + FBB
WINDOW = 1 / FBB
SERVO_GUARD_V = 2e-3
RSOURCE_DIFF = 100.0
RLOAD_DIFF = 100.0
VLOB_HEADROOM_V = 0.15
GAIN_SETTLE_DB = 0.05
LEAKAGE_OUTPUT_DBM = -15.0
LEAKAGE_LEVEL_DB = 2.0
# 50 uV of LO moves a reading at the specification's 30 dB by 0.17 dB
LO_SETTLE_V = 50e-6


class MeasureError(Exception):
    pass


def read_table(path, scale, least_columns):
    """Header and rows of an ngspice wrdata file whose first column is scale, each row checked."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable line ({error})")
    if len(header) < least_columns or header[0] != scale:
        raise MeasureError(f"{path}: no header with a {scale} column")
    if data.shape[0] < 10 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: values that are not finite")
    return header, data


def load(path, names):
    """Read an ngspice wrdata file with one scale and a header row."""
    header, data = read_table(path, "time", 2)
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def select(time, start, stop):
    """Sample mask of [start, stop), which must lie inside the record."""
    step = np.median(np.diff(time))
    if start < time[0] - step / 2 or stop > time[-1] + 1.5 * step:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s outside the record")
    mask = (time >= start - step / 2) & (time < stop - step / 2)
    if mask.sum() < 10:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s holds too few samples")
    return mask


def phasors(time, signal, frequencies):
    """Least-squares complex amplitudes (peak) of tones at known frequencies, with an offset."""
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        columns.append(np.cos(2 * math.pi * frequency * time))
        columns.append(np.sin(2 * math.pi * frequency * time))
    basis = np.stack(columns, axis=1)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < basis.shape[1]:
        raise MeasureError("tones cannot be told apart in this window")
    return [complex(coefficients[1 + 2 * k], -coefficients[2 + 2 * k]) for k in range(len(frequencies))]


def tone(time, signal, frequency, start, stop):
    mask = select(time, start, stop)
    return phasors(time[mask], signal[mask], [frequency])[0]


def sideband_gain_db(usb_peak, source_peak_diff):
    """Power into the differential load over the available source power."""
    available = (source_peak_diff / math.sqrt(2)) ** 2 / (4 * RSOURCE_DIFF)
    delivered = (abs(usb_peak) / math.sqrt(2)) ** 2 / RLOAD_DIFF
    if available <= 0 or delivered <= 0:
        raise MeasureError("no signal to take a gain from")
    return 10 * math.log10(delivered / available)


def window_means(time, signal, start, stop, width=WINDOW):
    """Mean of a signal over consecutive windows from start to stop."""
    starts = np.arange(start, stop - width + 1e-15, width)
    return starts, np.array([np.mean(signal[select(time, begin, begin + width)]) for begin in starts])


def guard_servo(time, error, start, stop):
    """Mean servo input error over the window, which must be inside the guard."""
    value = float(np.mean(error[select(time, start, stop)]))
    if abs(value) > SERVO_GUARD_V:
        raise MeasureError(f"servo error {value * 1e3:.2f} mV over the window, outside {SERVO_GUARD_V * 1e3:.0f} mV")
    return value


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within tolerance of final."""
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0:
        return times[0]
    if outside[-1] == len(values) - 1:
        raise MeasureError("still outside the tolerance at the end of the record")
    return times[outside[-1] + 1]


def window_gains(time, vout, source_peak, start, stop):
    """Sideband gain in consecutive one-period windows from start to stop."""
    starts = np.arange(start, stop - WINDOW + 1e-15, WINDOW)
    return starts, np.array([sideband_gain_db(tone(time, vout, FUSB, begin, begin + WINDOW), source_peak)
                             for begin in starts])


def settled(values, tolerance, what):
    """Mean of the last two window values and their change, which must lie within tolerance."""
    if len(values) < 2:
        raise MeasureError(f"{what}: fewer than two windows to compare")
    change = float(values[-1] - values[-2])
    if not abs(change) <= tolerance:
        raise MeasureError(f"{what} moved by {change:+.3g} between its last two windows, more than {tolerance:g}")
    return float(np.mean(values[-2:])), change


def gain_and_wake(time, vout, source_peak, release, last, stop):
    """Final gain, the mean of the last two whole periods from the release to last, which must
    agree; and the wake-up against it, in one-period windows a quarter period apart that end from
    a period after the release up to stop. Returns the gain, its last change, the windows' gains
    and the wake-up."""
    _, periods = window_gains(time, vout, source_peak, release, last)
    final_gain, final_change = settled(periods, GAIN_SETTLE_DB, "gain (dB)")
    ends = np.arange(release + WINDOW, stop + 1e-15, WINDOW / 4)
    gains = np.array([sideband_gain_db(tone(time, vout, FUSB, end - WINDOW, end), source_peak) for end in ends])
    wake = settle_time(ends, gains, final_gain, 1.0) - release
    return final_gain, final_change, gains, wake


def output_dbm(peak):
    return 10 * math.log10((abs(peak) / math.sqrt(2)) ** 2 / RLOAD_DIFF / 1e-3)


def system(folder, params):
    """Gain, wake-up and the detector check with the tone, then the check again with it stopped.

    The tone runs from the release (ten) to tbboff, where the first check's flags are read and
    its request falls; the second check, requested again after tbboff, runs with the baseband
    off and must fail.
    """
    data = load(os.path.join(folder, "system.dat"),
                ["vout", "servo_err", "vlob", "v(pd)", "v(pre)", "v(pass)", "v(done)", "det_diff", "gate_cm"])
    time = data["time"]
    stop = time[-1]
    release = params["ten"]
    tone_off = params["tbboff"]
    source_peak = 2 * params["abb"]
    vdd = params["vdd"]
    if tone_off >= stop - 2 * WINDOW:
        raise MeasureError(f"the record ends at {stop * 1e9:.0f} ns, too soon after the tone stops")

    # the controller must hold pre low, since this run starts from the sleep state
    after_reset = time > params.get("trst", 0) + 2e-9
    if np.any(data["v(pre)"][after_reset] > vdd / 2):
        raise MeasureError("pre is high after reset: the controller was built with a first-wake count")

    # Take the final gain from the last two whole periods before the first check ends, which must
    # agree. The detector loads the output until then, and a period across its turn-off reads
    # neither state.
    finished = (time > release) & (time < tone_off) & (data["v(done)"] > vdd / 2)
    check_end = time[np.argmax(finished)] if np.any(finished) else tone_off
    last = release + math.floor((check_end - release) / WINDOW + 1e-6) * WINDOW
    final_gain, final_change, gains, wake = gain_and_wake(time, data["vout"], source_peak, release, last, tone_off)

    # servo error, VLOB and the gate common mode over the tone's last two windows
    final = select(time, tone_off - 2 * WINDOW, tone_off)
    error = guard_servo(time, data["servo_err"], tone_off - 2 * WINDOW, tone_off)
    vlob = float(np.mean(data["vlob"][final]))
    gate_sleep = float(np.mean(data["gate_cm"][select(time, release - WINDOW / 2, release)]))
    gate_final = float(np.mean(data["gate_cm"][final]))

    # first check: its flags as the tone stops
    at_off = time <= tone_off
    done = data["v(done)"][at_off][-1] > vdd / 2
    passed = data["v(pass)"][at_off][-1] > vdd / 2

    # second check, baseband off: it must restart and finish; its pass flag is the figure
    guard_servo(time, data["servo_err"], stop - 2 * WINDOW, stop)
    cleared = (time > tone_off) & (data["v(done)"] < vdd / 2)
    if not np.any(cleared):
        raise MeasureError("the second check request did not clear the first check's flags")
    restart = time[np.argmax(cleared)]
    finished = (time > restart) & (data["v(done)"] > vdd / 2)
    if not np.any(finished):
        raise MeasureError("the detector check with the baseband off did not finish")
    done_off = time[np.argmax(finished)]
    passed_off = data["v(pass)"][-1] > vdd / 2

    # detector difference over the second check's sampling phase, the 160 ns before it ends
    sampling = select(time, done_off - 160e-9, done_off)
    return {
        "cg_db": final_gain,
        "cg_last_change_db": final_change,
        "first_window_delta_db": float(gains[0]) - final_gain,
        "wake_ns": wake * 1e9,
        "servo_error_mv": abs(error) * 1e3,
        "gate_step_mv": (gate_final - gate_sleep) * 1e3,
        "vlob_v": vlob,
        "check_done": int(done),
        "check_pass": int(done and passed),
        "nosignal_check_pass": int(passed_off),
        "nosignal_det_diff_mv": float(np.mean(data["det_diff"][sampling])) * 1e3,
    }


def first_edge(time, signal, after, level, falling):
    """First time after `after` where signal crosses level in the given direction."""
    beyond = (signal < level) if falling else (signal > level)
    found = np.nonzero((time > after) & beyond)[0]
    if len(found) == 0:
        return None
    return float(time[found[0]])


def first_wake(folder, params):
    """Wake-up from the end of the first-wake period, read from PD's fall.

    The controller lowers PRE at the end of its count and PD a clock later. The final gain is the
    mean of the record's last two whole periods after the release, which must agree.
    """
    data = load(os.path.join(folder, "first_wake.dat"), ["vout", "servo_err", "vg", "v(pd)", "v(pre)", "v(ready)"])
    time = data["time"]
    stop = time[-1]
    vdd = params["vdd"]
    source_peak = 2 * params["abb"]
    half = vdd / 2

    # the run starts at the end of the first-wake period, PD and PRE high
    if data["v(pd)"][0] < half or data["v(pre)"][0] < half:
        raise MeasureError("PD and PRE must both be high at the start of the run")
    pre_fall = first_edge(time, data["v(pre)"], 0.0, half, True)
    if pre_fall is None:
        raise MeasureError("PRE did not fall")
    release = first_edge(time, data["v(pd)"], 0.0, half, True)
    if release is None or release < pre_fall:
        raise MeasureError("PD did not fall after PRE")
    ready = first_edge(time, data["v(ready)"], release, half, False)
    if ready is None:
        raise MeasureError("ready did not rise")

    # final gain from the last two whole periods, and the wake-up against it
    last = release + math.floor((stop - release) / WINDOW + 1e-6) * WINDOW
    final_gain, final_change, _, wake = gain_and_wake(time, data["vout"], source_peak, release, last, last)
    error = guard_servo(time, data["servo_err"], last - 2 * WINDOW, last)

    # VG over the 5 ns before the release against the 5 ns before PRE falls: the gate reference's
    # own step as it leaves the precharge, before the blocks wake
    vg_before = float(np.mean(data["vg"][select(time, pre_fall - 5e-9, pre_fall)]))
    vg_release = float(np.mean(data["vg"][select(time, release - 5e-9, release)]))
    return {
        "cg_db": final_gain,
        "cg_last_change_db": final_change,
        "wake_ns": wake * 1e9,
        "ready_margin_ns": (ready - release - wake) * 1e9,
        "pre_to_pd_ns": (release - pre_fall) * 1e9,
        "vg_step_mv": (vg_release - vg_before) * 1e3,
        "servo_error_mv": abs(error) * 1e3,
    }


def precharge_exit(folder, params):
    """VG in 5 ns means after PRE falls, against the 5 ns before, with PD held high."""
    data = load(os.path.join(folder, "precharge_exit.dat"), ["vg", "vref"])
    time = data["time"]
    edge = params["tpre"]
    vg_before = float(np.mean(data["vg"][select(time, edge - 5e-9, edge)]))
    vref_before = float(np.mean(data["vref"][select(time, edge - 5e-9, edge)]))
    _, means = window_means(time, data["vg"], edge, time[-1], 5e-9)
    step = means - vg_before
    return {
        "vg_before_v": vg_before,
        "vg_rise_mv": float(np.max(step)) * 1e3,
        "vg_fall_mv": float(-np.min(step)) * 1e3,
        "vg_end_mv": float(step[-1]) * 1e3,
        "vref_end_mv": (float(data["vref"][-1]) - vref_before) * 1e3,
    }


def transfer(folder, params):
    data = load(os.path.join(folder, "transfer.dat"), ["vout", "servo_err", "isupply", "vg", "footer_drop",
                                                        "servo_tail", "footer_amp_tail", "vlob", "vfg", "ipair"])
    time = data["time"]
    start, level, count = params["tstart"], params["tlevel"], int(params["levels"])
    vdd = params["vdd"]

    # servo and gain settled before the first level
    guard_servo(time, data["servo_err"], start - WINDOW / 2, start)
    _, pre_step = window_gains(time, data["vout"], 2 * params["abb0"], start - 2 * WINDOW, start)
    _, pre_step_change = settled(pre_step, GAIN_SETTLE_DB, "gain before the first step (dB)")

    # each level: settle half a level, then fit the second half
    rows = []
    for index in range(count):
        begin = start + index * level + level / 2
        source_peak = 2 * params["abb0"] * 10 ** (params["stepdb"] * index / 20)
        usb = tone(time, data["vout"], FUSB, begin, begin + level / 2)
        power_dbm = 10 * math.log10((abs(usb) / math.sqrt(2)) ** 2 / RLOAD_DIFF / 1e-3)
        rows.append((source_peak, sideband_gain_db(usb, source_peak), power_dbm))
    gains = np.array([row[1] for row in rows])
    powers = np.array([row[2] for row in rows])

    # small-signal gain from the three lowest levels
    small = float(np.mean(gains[:3]))
    if np.ptp(gains[:3]) > 0.3:
        raise MeasureError(f"lowest levels differ by {np.ptp(gains[:3]):.2f} dB, not small-signal")
    compression = small - gains
    above = np.nonzero(compression >= 1.0)[0]
    if len(above) == 0:
        raise MeasureError(f"no 1 dB compression up to {powers[-1]:.1f} dBm output")
    upper = above[0]
    if upper == 0:
        raise MeasureError("compressed at the lowest level")
    fraction = (1.0 - compression[upper - 1]) / (compression[upper] - compression[upper - 1])
    op1db = powers[upper - 1] + fraction * (powers[upper] - powers[upper - 1])

    # supply power and the bias window over the small-signal levels
    mask = select(time, start, start + 3 * level)
    supply = float(np.mean(data["isupply"][mask])) * vdd
    mean = {name: float(np.mean(data[name][mask])) for name in
            ("vg", "footer_drop", "servo_tail", "footer_amp_tail", "vlob", "vfg", "ipair")}
    return {"cg_db": small, "pre_step_change_db": pre_step_change, "op1db_dbm": op1db, "supply_mw": supply * 1e3,
            "vg_v": mean["vg"], "footer_drop_mv": mean["footer_drop"] * 1e3,
            "servo_tail_mv": mean["servo_tail"] * 1e3, "footer_amp_tail_mv": mean["footer_amp_tail"] * 1e3,
            "vlob_v": mean["vlob"], "vlob_headroom_mv": (vdd - VLOB_HEADROOM_V - mean["vlob"]) * 1e3,
            "vfg_v": mean["vfg"], "pair_current_ma": mean["ipair"] * 1e3}


def leakage(folder, params):
    data = load(os.path.join(folder, "leakage.dat"), ["vout", "servo_err"])
    time = data["time"]
    stop = time[-1]
    guard_servo(time, data["servo_err"], stop - 2 * WINDOW, stop - WINDOW)

    # sideband and LO in each of the last two periods, whose LO must agree
    usb_peaks, lo_peaks = [], []
    for begin in (stop - 2 * WINDOW, stop - WINDOW):
        mask = select(time, begin, begin + WINDOW)
        usb, lo = phasors(time[mask], data["vout"][mask], [FUSB, FLO])
        usb_peaks.append(abs(usb))
        lo_peaks.append(abs(lo))
    if min(usb_peaks) == 0 or min(lo_peaks) == 0:
        raise MeasureError("no sideband or no LO at the output")
    settled(np.array(lo_peaks), LO_SETTLE_V, "LO amplitude (V)")
    usb_dbm = output_dbm(usb_peaks[-1])
    if abs(usb_dbm - LEAKAGE_OUTPUT_DBM) > LEAKAGE_LEVEL_DB:
        raise MeasureError(f"sideband at {usb_dbm:.2f} dBm, more than {LEAKAGE_LEVEL_DB:g} dB from {LEAKAGE_OUTPUT_DBM:g} dBm")

    # Scale each ratio to the sideband at -15 dBm, which leaves -15 dBm less the LO power. The
    # sideband scales with the tone and the LO leakage term does not.
    rejections = np.array([LEAKAGE_OUTPUT_DBM - output_dbm(lo) for lo in lo_peaks])
    return {"lo_rejection_db": float(np.min(rejections)), "lo_last_change_db": float(rejections[1] - rejections[0]),
            "usb_dbm": usb_dbm, "lo_dbm": output_dbm(lo_peaks[-1])}


def return_loss(folder, params):
    data = load(os.path.join(folder, "return_loss.dat"), ["vpin", "ipin", "servo_err"])
    time = data["time"]
    stop = time[-1]
    start = stop - params["tfit"]
    guard_servo(time, data["servo_err"], start - WINDOW, start)
    mask = select(time, start, stop)
    tones = [1e6, 10e6, 100e6]
    voltages = phasors(time[mask], data["vpin"][mask], tones)
    currents = phasors(time[mask], data["ipin"][mask], tones)
    figures = {}
    worst = None
    least = params["itone_min"]
    for frequency, voltage, current in zip(tones, voltages, currents):
        if abs(current) < least:
            raise MeasureError(f"{abs(current):.3g} A at {frequency:.0f} Hz, below the {least:.3g} A that the tones drive")
        impedance = voltage / current
        reflection = abs((impedance - RSOURCE_DIFF) / (impedance + RSOURCE_DIFF))
        loss = -20 * math.log10(max(reflection, 1e-6))
        figures[f"rl_{frequency / 1e6:.0f}mhz_db"] = loss
        figures[f"zin_{frequency / 1e6:.0f}mhz_ohm"] = abs(impedance)
        worst = loss if worst is None else min(worst, loss)
    figures["rl_db"] = worst
    return figures


BLOCKS = ("gref", "bias", "servo", "lo", "core", "det", "cmp", "test")


def powerdown(folder, params):
    names = ["ivdd", "ibias_current", "gate_err"] + [f"i_{block}" for block in BLOCKS]
    data = load(os.path.join(folder, "powerdown.dat"), names)
    time = data["time"]
    stop = time[-1]
    mask = select(time, stop - params["tavg"], stop)
    supply = float(np.mean(data["ivdd"][mask]))
    bias = float(np.mean(data["ibias_current"][mask]))
    figures = {"ipd_ua": (supply + bias) * 1e6, "ipd_supply_ua": supply * 1e6, "ipd_ibias_ua": bias * 1e6}
    for block in BLOCKS:
        figures[f"ipd_{block}_ua"] = float(np.mean(data[f"i_{block}"][mask])) * 1e6
    figures["held_gate_error_mv"] = float(np.mean(data["gate_err"][mask])) * 1e3

    # read the gate-reference buffer's loop with the core asleep
    margin, crossover, low_gain = injected_loop(folder, "vg")
    figures.update({"vg_pm_deg": margin, "vg_crossover_hz": crossover, "vg_loop_gain_db": low_gain})
    return figures


def powerup(folder, params):
    data = load(os.path.join(folder, "powerup.dat"), ["vg", "gate_p", "gate_n"])
    solved = read_values(os.path.join(folder, "powerup.op"), ["vg_solved", "vt_pair"])
    time = data["time"]

    # a degenerate zero-current solution must not pass
    if solved["vg_solved"] < solved["vt_pair"]:
        raise MeasureError(f"VG solved at {solved['vg_solved']:.3f} V, below the pair threshold of {solved['vt_pair']:.3f} V")

    # VG against its solved value, and when it got there
    vg_end = float(data["vg"][-1])
    startup = abs(vg_end - solved["vg_solved"]) / solved["vg_solved"]
    vg_time = settle_time(time, data["vg"], solved["vg_solved"], 0.01 * solved["vg_solved"])

    # both gates within 1 mV of VG
    worst = np.maximum(np.abs(data["gate_p"] - data["vg"]), np.abs(data["gate_n"] - data["vg"]))
    charge_time = settle_time(time, worst, 0.0, 1e-3)
    return {"vg_v": vg_end, "vg_startup_pct": startup * 100, "vg_start_us": vg_time * 1e6,
            "gate_charge_us": charge_time * 1e6}


def bias_window(folder, params):
    """VG, the footer gate and the replica's footer drop at the awake operating point.

    The deck solves a second point with the footer gate held at the top of the footer
    amplifier's range; the replica's drop there is the least usable drop.
    """
    names = ["vg", "vfg", "replica_drop", "footer_amp_tail", "vfg_top", "least_drop"]
    values = read_values(os.path.join(folder, "bias_window.op"), names)
    if values["replica_drop"] <= 0 or values["least_drop"] <= 0:
        raise MeasureError(f"replica footer drop of {values['replica_drop'] * 1e3:.2f} mV "
                           f"(least {values['least_drop'] * 1e3:.2f} mV): no footer current")
    return {"vg_v": values["vg"], "vfg_v": values["vfg"],
            "vfg_headroom_mv": (values["vfg_top"] - values["vfg"]) * 1e3,
            "replica_drop_mv": values["replica_drop"] * 1e3,
            "least_drop_mv": values["least_drop"] * 1e3,
            "footer_margin_mv": (values["replica_drop"] - values["least_drop"]) * 1e3,
            "footer_amp_tail_mv": values["footer_amp_tail"] * 1e3}


def read_values(path, names):
    """Read name value pairs from one line of a file that a deck wrote."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    words = open(path).read().split()
    values = dict(zip(words[0::2], words[1::2]))
    try:
        return {name: float(values[name]) for name in names}
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no numbers for {names}")


def detector_load(folder, params):
    figures = {}
    for enable, label in ((0, "off"), (1, "on")):
        data = load(os.path.join(folder, f"detector_load_{enable}.dat"), ["va", "vb", "det_diff"])
        time = data["time"]
        stop = time[-1]
        mask = select(time, stop - 2 * WINDOW, stop)
        with_detector, _ = phasors(time[mask], data["va"][mask], [FUSB, FUSB - 2 * FBB])
        alone, _ = phasors(time[mask], data["vb"][mask], [FUSB, FUSB - 2 * FBB])
        figures[f"load_{label}_db"] = 20 * math.log10(abs(alone) / abs(with_detector))
        figures[f"det_diff_{label}_mv"] = float(np.mean(data["det_diff"][mask])) * 1e3
    return figures


def smooth(time, signal, width):
    """Moving average over width, which removes the LO and its harmonics."""
    step = np.median(np.diff(time))
    count = max(1, int(round(width / step)))
    kernel = np.ones(count) / count
    return np.convolve(signal, kernel, mode="same")


def overshoot(time, signal, step_time, settle, edge=0.0):
    """Peak overshoot of a step response and the ripple of its record, both as fractions of the step."""
    # The levels before and after the step are lines, each taken to the step, so that a slow
    # drift far below the loop's bandwidth (the wake-up tail of the bias before the step, the
    # droop of the baseband coupling capacitors after it) reads neither as overshoot nor as
    # ripple. The level before is read short of where smoothing over edge shows the step; the
    # level after over the second half of the settle time.
    early = select(time, step_time - settle / 4, step_time - edge)
    late = select(time, step_time + settle / 2, step_time + settle)
    slope_before, level_before = np.polyfit(time[early] - step_time, signal[early], 1)
    slope_after, level_after = np.polyfit(time[late] - step_time, signal[late], 1)
    before = level_before + slope_before * (time - step_time)
    settled = level_after + slope_after * (time - step_time)
    change = level_after - level_before
    if abs(change) < 1e-6:
        raise MeasureError("step too small to read")

    # read the peak against both lines, and the ripple about them
    after = (time > step_time) & (time < step_time + settle)
    peak = np.max((signal[after] - before[after]) / (settled[after] - before[after]))
    ripple = max(np.max(np.abs(signal[early] - before[early])), np.max(np.abs(signal[late] - settled[late])))
    return float(peak - 1.0), float(ripple / abs(change))


def phase_margin_deg(overshoot_fraction, ripple_fraction):
    """Phase margin of a loop whose closed-loop response is second order."""
    # An overshoot within twice the ripple can be ripple, and the relation is flat and clipped
    # at 76.3 degrees below that, so such a reading is refused rather than given a margin.
    if not overshoot_fraction > 2 * ripple_fraction:
        raise MeasureError(f"overshoot of {overshoot_fraction * 100:.3g} % is within twice the record's ripple "
                           f"of {ripple_fraction * 100:.3g} %: the step does not resolve it")
    log_os = math.log(overshoot_fraction)
    zeta = -log_os / math.sqrt(math.pi ** 2 + log_os ** 2)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def load_ac(path, names):
    """Read an ngspice wrdata file of complex vectors against frequency, with a header row."""
    header, data = read_table(path, "frequency", 3)
    if len(header) % 2 == 0:
        raise MeasureError(f"{path}: no header of a frequency column and complex columns")

    # wrdata writes each complex vector as a real and an imaginary column under one name
    columns = {}
    for index in range(1, len(header), 2):
        if header[index] != header[index + 1]:
            raise MeasureError(f"{path}: {header[index]} and {header[index + 1]} are not one complex vector")
        columns[header[index].lower()] = data[:, index] + 1j * data[:, index + 1]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {missing}")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency is not positive and increasing")
    columns["frequency"] = frequency
    return columns


def line_loop_gain(sense_per_driver_current, driver_per_sense_current, resistance):
    """Loop gain of a loop that passes one line resistor, from a unit current into each end in turn."""
    # A voltage v in series with the line equals v/R out of the driver end and into the sense end.
    # With z_sd the sense-end voltage per unit current into the driver end, z_ds the reverse and
    # z_ss the sense end's own, Middlebrook's Tv = R/(z_ss - z_sd) - 1 and Ti = (z_ss - z_ds)/(R - z_ss + z_ds),
    # and 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti) = 1 + (z_ds - z_sd)/R.
    difference = sense_per_driver_current - driver_per_sense_current
    return difference / (resistance - difference)


def loop_margin(frequency, gain):
    """Phase margin at the worst unity-gain crossing, its frequency, and the gain at the lowest frequency."""
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain with values that are zero or not finite")
    magnitude = np.abs(gain)
    level = 20 * np.log10(magnitude)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain of {level[0]:.1f} dB at {frequency[0]:.3g} Hz: no crossover in the sweep")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz has a phase of {math.degrees(np.angle(gain[0])):.0f} degrees, not negative feedback")
    if magnitude[-1] >= 1:
        raise MeasureError(f"loop gain of {level[-1]:.1f} dB at {frequency[-1]:.3g} Hz: no crossover in the sweep")

    # follow the phase up from the lowest frequency, which must not jump between points
    angle = np.angle(gain)
    if np.any(np.abs(np.angle(gain[1:] / gain[:-1])) > math.pi / 2):
        raise MeasureError("loop gain phase moves more than 90 degrees between points: sweep too coarse")
    phase = np.degrees(np.unwrap(angle))

    # interpolate every unity-gain crossing in log frequency
    margins = []
    for index in np.nonzero((level[:-1] >= 0) != (level[1:] >= 0))[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        log_frequency = (1 - fraction) * math.log(frequency[index]) + fraction * math.log(frequency[index + 1])
        margins.append((180 + (1 - fraction) * phase[index] + fraction * phase[index + 1], math.exp(log_frequency)))
    margin, crossover = min(margins)
    return margin, crossover, float(level[0])


def injected_loop(folder, name):
    """Phase margin, crossover and low-frequency gain from a deck's two injection runs and its line resistor."""
    at_driver = load_ac(os.path.join(folder, f"{name}_at_driver.dat"), ["vdrive", "vsense"])
    at_sense = load_ac(os.path.join(folder, f"{name}_at_sense.dat"), ["vdrive", "vsense"])
    frequency = at_driver["frequency"]
    if frequency.shape != at_sense["frequency"].shape or not np.allclose(frequency, at_sense["frequency"], rtol=1e-9):
        raise MeasureError(f"{name}: the two injection runs have different frequencies")
    resistance = read_values(os.path.join(folder, f"{name}_line.op"), ["resistance"])["resistance"]
    if not resistance > 0:
        raise MeasureError(f"{name}: line resistance of {resistance:g} ohm")
    gain = line_loop_gain(at_driver["vsense"], at_sense["vdrive"], resistance)
    return loop_margin(frequency, gain)


def stability(folder, params):
    data = load(os.path.join(folder, "stability.dat"), ["vgate", "drain_cm", "servo_err"])
    time = data["time"]
    period = 1 / FLO
    guard_servo(time, data["servo_err"], params["tservo"] - WINDOW / 2, params["tservo"])
    figures = {}

    # read the servo and feedback steps, LO running
    steps = (("servo", data["drain_cm"], 2 * period, params["tservo"], params["servo_settle"]),
             ("feedback", data["vgate"], period, params["tfeed"], params["feed_settle"]))
    # A step whose overshoot the record cannot resolve gives no margin; its row then reads as
    # not measured, while the other loops' figures are still printed.
    for name, signal, width, step_time, settle in steps:
        fraction, ripple = overshoot(time, smooth(time, signal, width), step_time, settle, width)
        figures.update({f"{name}_overshoot_pct": fraction * 100, f"{name}_ripple_pct": ripple * 100})
        try:
            figures[f"{name}_pm_deg"] = phase_margin_deg(fraction, ripple)
        except MeasureError as error:
            print(f"measure.py stability: {name} step: {error}; no {name}_pm_deg", file=sys.stderr)

    # read the footer loop by injection, LO stopped
    margin, crossover, low_gain = injected_loop(folder, "footer")
    figures.update({"footer_pm_deg": margin, "footer_crossover_hz": crossover, "footer_loop_gain_db": low_gain})
    return figures


BENCHES = {"system": system, "first_wake": first_wake, "precharge_exit": precharge_exit, "transfer": transfer, "leakage": leakage,
           "return_loss": return_loss, "powerdown": powerdown, "bias_window": bias_window, "powerup": powerup, "stability": stability,
           "detector_load": detector_load}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [name=value ...]", file=sys.stderr)
        return 2
    params = {}
    for item in argv[2:]:
        name, _, value = item.partition("=")
        params[name] = float(value)
    if "vdd" not in params and "SIGNOFF_VDD" in os.environ:
        params["vdd"] = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder, params)
    except (MeasureError, KeyError) as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
