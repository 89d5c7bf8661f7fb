"""Regroup the extracted fingers of the core"""
import os
import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable number {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SystemExit(f"{path}: {error.strerror}")
    if any(line.startswith("+") for line in lines):
        raise SystemExit(f"{path}: continuation lines are not read")
    return lines


def is_mos(words):
    return len(words) >= 6 and words[0].upper().startswith("X") and words[5] in MOS


def device(line, path):
    """Name, nodes, model, parameters, length, width and fingers of one MOS line."""
    words = line.split()
    try:
        params = dict(word.split("=", 1) for word in words[6:])
        length = value(params["l"])
        width = value(params["w"])
        fingers = int(params.get("ng", "1"))
    except (KeyError, ValueError) as error:
        raise SystemExit(f"{path}: unreadable device ({error}): {line}")
    if fingers < 1 or width <= 0 or length <= 0:
        raise SystemExit(f"{path}: device with no size: {line}")
    return words[0], words[1:5], words[5], params, length, width, fingers


def key(nodes, model, length, finger):
    """Group key: drain and source in either order, gate, body, model, sizes in nm."""
    drain, gate, source, body = nodes
    ends = tuple(sorted((drain.upper(), source.upper())))
    return ends, gate.upper(), body.upper(), model, round(length * 1e9), round(finger * 1e9)


def is_dummy(group_key):
    (first, second), gate, body = group_key[:3]
    return first == second == gate == body


def describe(group_key, names=()):
    (first, second), gate, body, model, length, finger = group_key
    where = f"{names[0]} to {names[-1]}" if len(names) > 1 else (names[0] if names else "not in the schematic")
    return f"{where} ({model} {first}/{second}, gate {gate}, body {body}, l {length} nm, finger {finger} nm)"


def units(schematic):
    """Schematic's instance names and fingers per unit for each group key."""
    names = defaultdict(list)
    sizes = defaultdict(set)
    for line in read(schematic):
        if not is_mos(line.split()):
            continue
        name, nodes, model, _, length, width, fingers = device(line, schematic)
        group_key = key(nodes, model, length, width / fingers)
        names[group_key].append(name)
        sizes[group_key].add(fingers)
    if not names:
        raise SystemExit(f"{schematic}: no MOS devices")

    # require one finger count per group, or the units cannot be told apart
    for group_key, counts in sizes.items():
        if len(counts) > 1:
            raise SystemExit(f"{schematic}: group {describe(group_key, names[group_key])} "
                             f"mixes units of {sorted(counts)} fingers")
    return {group_key: (names[group_key], sizes[group_key].pop()) for group_key in names}


def main(extracted, schematic, out):
    # remove the last output first, so that a refused extraction leaves none behind
    if os.path.exists(out):
        os.remove(out)
    unit = units(schematic)
    groups = defaultdict(list)
    lines = []
    for line in read(extracted):
        if is_mos(line.split()):
            _, nodes, model, params, length, width, fingers = device(line, extracted)
            if fingers != 1:
                raise SystemExit(f"{extracted}: extracted device of {fingers} fingers: {line}")
            try:
                junction = {name: value(params[name]) for name in JUNCTION}
            except (KeyError, ValueError) as error:
                raise SystemExit(f"{extracted}: unreadable junction ({error}): {line}")
            groups[key(nodes, model, length, width)].append((nodes, model, length, width, junction))
        else:
            lines.append(line)
    if not groups:
        raise SystemExit(f"{extracted}: no MOS devices")
    end = next((number for number, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if end is None:
        raise SystemExit(f"{extracted}: no .ends line")

    # compare every group with the schematic's units
    # Each schematic instance carries its own mismatch draw, so a group whose finger count
    # is off is refused rather than merged into a device the schematic does not have.
    wrong = []
    for group_key in sorted(set(groups) | set(unit)):
        if is_dummy(group_key) and group_key not in unit:
            continue
        names, size = unit.get(group_key, ((), 0))
        found = len(groups.get(group_key, ()))
        if found != len(names) * size:
            plural = "s" if len(names) > 1 else ""
            expected = f"{len(names) * size} expected ({len(names)} unit{plural} of {size})" if names else "0 expected"
            wrong.append(f"group {describe(group_key, names)}: {found} fingers extracted, {expected}")
    if wrong:
        raise SystemExit(f"{extracted}: fingers do not match the schematic's units\n  " + "\n  ".join(wrong))

    # rebuild each group as units named after the schematic's instances, and each shorted
    # dummy group as one device
    # The names let a deck read a unit's current in either view; which fingers form which
    # unit is not known, so only sums over a whole group are physical.
    merged = []
    dummies = 0
    for group_key, fingers in groups.items():
        if group_key in unit:
            names, size = unit[group_key]
        else:
            dummies += 1
            names, size = [f"XDUMMY{dummies}"], len(fingers)
        for index, start in enumerate(range(0, len(fingers), size)):
            part = fingers[start:start + size]
            nodes, model, length, width, _ = part[0]
            total = {name: sum(item[4][name] for item in part) for name in JUNCTION}
            merged.append(
                f"{names[index]} {' '.join(nodes)} {model} w={width * len(part):.6g} l={length:.6g} ng={len(part)} "
                f"ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g} pre_layout=0")

    # write the devices just ahead of .ends
    with open(out, "w") as handle:
        handle.write("* generated by layout/merge_fingers.py from the extracted core; do not edit\n")
        handle.write("\n".join(lines[:end] + merged + lines[end:]) + "\n")
    print(f"merged {sum(len(f) for f in groups.values())} fingers into {len(merged) - dummies} units "
          f"and {dummies} shorted dummy groups in {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: merge_fingers.py EXTRACTED SCHEMATIC OUT")
    main(*sys.argv[1:])
