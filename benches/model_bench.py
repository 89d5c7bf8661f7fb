#!/usr/bin/env python3
"""Melora model bench"""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (FLO, FUSB, WINDOW, MeasureError, guard_servo, load, select,  # noqa: E402
                     settle_time, sideband_gain_db, tone)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "model.sp")
MODEL = os.path.join(ROOT, "model", "melora_model.sv")
TESTBENCH = os.path.join(ROOT, "benches", "model_tb.sv")
DECK_PARAMS = ("trel", "abbw", "abb0", "stepdb", "tlevel", "tstart", "levels")
ONE_DB = 10 ** (-1 / 20)
RLOAD_DIFF = 100.0
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def deck_params(text, names=DECK_PARAMS):
    """Plain numeric .param values of a deck; every name asked for must be there."""
    values = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", line[6:]):
            values[name.lower()] = spice_number(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"deck lacks .param {missing}")
    return {name: values[name] for name in names}


def level_amplitudes(params):
    """Source peak (differential) of each level."""
    count = int(params["levels"])
    return 2 * params["abb0"] * 10 ** (params["stepdb"] * np.arange(count) / 20)


def split_levels(count):
    """Even levels and the top one fit the model; the odd ones below the top check it."""
    fit = [index for index in range(count) if index % 2 == 0 or index == count - 1]
    held_out = [index for index in range(count) if index not in fit]
    return fit, held_out


# compression law
def rapp(source, gain, a_sat, smoothness):
    linear = gain * np.asarray(source, dtype=float)
    return linear / (1 + (linear / a_sat) ** (2 * smoothness)) ** (1 / (2 * smoothness))


def one_db_point(a_sat, smoothness):
    """Output amplitude at 1 dB compression of the Rapp law."""
    x_1db = (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return a_sat * x_1db * ONE_DB


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / 2 / RLOAD_DIFF / 1e-3)


def fit_compression(source, output):
    """Least-squares fit in dB of gain, saturation and smoothness, by refined grids."""
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(source) < 3 or len(source) != len(output):
        raise MeasureError("the fit needs at least three levels")
    if np.any(source <= 0) or np.any(output <= 0):
        raise MeasureError("levels must be positive")
    order = np.argsort(source)
    source, output = source[order], output[order]
    target = 20 * np.log10(output)

    # start from the lowest level's gain and the largest output
    gain0 = output[0] / source[0]
    centre = {"gain": math.log(gain0), "a_sat": math.log(output[-1]), "smoothness": math.log(2.0)}
    spans = {"gain": 0.5, "a_sat": 2.5, "smoothness": 1.4}
    best = None
    for _ in range(6):
        grids = {name: np.exp(np.linspace(centre[name] - spans[name], centre[name] + spans[name], 41))
                 for name in centre}
        gain, a_sat, smoothness = np.meshgrid(grids["gain"], grids["a_sat"], grids["smoothness"], indexing="ij")
        error = np.zeros_like(gain)
        for level, value in zip(source, target):
            linear = gain * level
            model = linear / (1 + (linear / a_sat) ** (2 * smoothness)) ** (1 / (2 * smoothness))
            error += (20 * np.log10(model) - value) ** 2
        index = np.unravel_index(np.argmin(error), error.shape)
        best = (float(gain[index]), float(a_sat[index]), float(smoothness[index]), float(error[index]))
        centre = {"gain": math.log(best[0]), "a_sat": math.log(best[1]), "smoothness": math.log(best[2])}
        spans = {name: span / 4 for name, span in spans.items()}
    gain, a_sat, smoothness, error = best
    return {"gain_db": 20 * math.log10(2 * gain), "op1db_dbm": dbm(one_db_point(a_sat, smoothness)),
            "smoothness": smoothness, "fit_rms_db": math.sqrt(error / len(source))}


def characterise(folder, params):
    """Wake-up, detector, LO leakage and the level steps from the deck's record."""
    data = load(os.path.join(folder, "model.dat"), ["vout", "servo_err", "det_diff", "vrefd"])
    time = data["time"]
    release, start, level = params["trel"], params["tstart"], params["tlevel"]
    count = int(params["levels"])
    if time[-1] < start + count * level - 1e-12:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before the last level")

    # wake-up: gain in one-period windows from the release, against its settled value
    wake_peak = 2 * params["abbw"]
    ends = np.arange(release + WINDOW, start + 1e-15, WINDOW / 4)
    gains = np.array([sideband_gain_db(tone(time, data["vout"], FUSB, end - WINDOW, end), wake_peak)
                      for end in ends])
    final = float(np.mean(gains[ends > start - WINDOW + 1e-15]))
    wake = settle_time(ends, gains, final, 1.0) - release

    # detector and LO over the last period before the steps
    guard_servo(time, data["servo_err"], start - WINDOW / 2, start)
    usb = abs(tone(time, data["vout"], FUSB, start - WINDOW, start))
    mask = select(time, start - WINDOW, start)
    det_diff = float(np.mean(data["det_diff"][mask]))
    if det_diff <= 0:
        raise MeasureError(f"detector difference {det_diff * 1e3:.3f} mV with the tone on")
    lo = abs(tone(time, data["vout"], FLO, start - WINDOW, start))

    # each level: settle half a level, then fit the second half
    outputs = []
    for index in range(count):
        begin = start + index * level + level / 2
        outputs.append(abs(tone(time, data["vout"], FUSB, begin, begin + level / 2)))
    return {"wake_ns": wake * 1e9, "wake_gain_db": final, "det_gain": det_diff / usb ** 2,
            "det_diff_mv": det_diff * 1e3, "vrefd_v": float(np.mean(data["vrefd"][mask])),
            "lo_leak_v": lo, "outputs": np.array(outputs)}


def write_deck(folder):
    """The bench deck after the header and netlist that signoff gives, with $ROOT's files inlined."""
    def inline(path):
        lines = []
        with open(path) as handle:
            for line in handle.read().splitlines():
                match = re.match(r'\s*\.include\s+"\$ROOT/([^"]+)"', line)
                if match:
                    lines.extend(inline(os.path.join(ROOT, match.group(1))))
                else:
                    lines.append(line.replace("$ROOT", ROOT))
        return lines

    body = inline(DECK)
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    deck = [body[0], f'.include "{header}"', f'.include "{netlist}"'] + body[1:]
    path = os.path.join(folder, "model.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")
    return path


def run(command, folder, log):
    with open(os.path.join(folder, log), "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise MeasureError(f"{command[0]} exited with {status}, see {log}")
    with open(os.path.join(folder, log)) as handle:
        return handle.read()


def simulate(folder):
    deck = write_deck(folder)
    text = run(["ngspice", "-b", deck], folder, "ngspice.log")
    errors = [line for line in text.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if errors:
        raise MeasureError(f"ngspice: {errors[0].strip()}")
    cpu = re.findall(r"^cpu_s = ([0-9.]+)", text, re.MULTILINE)
    if not cpu:
        raise MeasureError("ngspice.log has no cpu_s line: the run did not finish")
    return float(cpu[-1])


def write_params(path, figures, corner):
    names = ("gain_db", "op1db_dbm", "smoothness", "wake_ns", "lo_leak_v", "det_gain", "vrefd_v")
    with open(path, "w") as handle:
        handle.write(f"# Melora model parameters at {corner}, written by benches/model_bench.py\n")
        for name in names:
            handle.write(f"{name} {figures[name]:.9g}\n")


def run_model(folder, params_path, sources):
    """Upper-sideband amplitudes of the model at the given source amplitudes, in Icarus."""
    run(["iverilog", "-g2012", "-o", "model_tb.vvp", MODEL, TESTBENCH], folder, "iverilog.log")
    levels = [f"+level{index}={value:.9g}" for index, value in enumerate(sources)]
    text = run(["vvp", "-N", "model_tb.vvp", f"+melora_params={params_path}", f"+levels={len(sources)}"] + levels,
               folder, "vvp.log")
    found = re.findall(r"^level ([0-9.eE+-]+) usb_amp ([0-9.eE+-]+)$", text, re.MULTILINE)
    if len(found) != len(sources):
        raise MeasureError(f"the model bench printed {len(found)} levels of {len(sources)}")
    return np.array([float(amplitude) for _, amplitude in found])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    os.makedirs(folder, exist_ok=True)
    with open(DECK) as handle:
        params = deck_params(handle.read())

    # transistors
    print(f"simulating the characterisation deck at {corner}", flush=True)
    cpu = simulate(folder)
    measured = characterise(folder, params)

    # fit on the even levels
    sources = level_amplitudes(params)
    fit, held_out = split_levels(len(sources))
    figures = fit_compression(sources[fit], measured["outputs"][fit])
    figures.update({name: measured[name] for name in ("wake_ns", "det_gain", "vrefd_v", "lo_leak_v")})
    params_path = os.path.join(folder, "melora_model.params")
    write_params(params_path, figures, corner)
    print(f"wrote {params_path}", flush=True)

    # model against transistors on the other levels
    print("running the model in Icarus", flush=True)
    modelled = run_model(folder, params_path, sources[held_out])
    errors = []
    for index, model_amp in zip(held_out, modelled):
        transistor_db = sideband_gain_db(measured["outputs"][index], sources[index])
        model_db = sideband_gain_db(model_amp, sources[index])
        errors.append(abs(model_db - transistor_db))
        print(f"level {index}: source {sources[index] * 1e3:.2f} mV, transistors {transistor_db:.3f} dB, "
              f"model {model_db:.3f} dB")

    # figures
    for name in ("gain_db", "op1db_dbm", "smoothness", "fit_rms_db", "wake_ns"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"lo_leak_dbm = {dbm(figures['lo_leak_v']):.6g}")
    print(f"det_gain = {figures['det_gain']:.6g}")
    print(f"det_diff_mv = {measured['det_diff_mv']:.6g}")
    print(f"vrefd_v = {figures['vrefd_v']:.6g}")
    print(f"gain_error_db = {max(errors):.6g}")
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
