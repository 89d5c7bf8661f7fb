"""Finger regrouping of the extracted core"""
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")

SCHEMATIC = """* small core
.subckt core VDD VSS IN OUT BIAS
XA1 OUT IN SRC VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u
XA2 OUT IN SRC VSS sg13_lv_nmos w=2u l=0.5u ng=2 as=1p ad=1p ps=6u pd=6u
XB1 OUT BIAS VDD VDD sg13_lv_pmos w=3u l=0.5u ng=3 as=1p ad=1p ps=6u pd=6u
XR1 IN OUT VSS rppd w=1u l=2u b=0
.ends core
"""

FINGERS = [
    "X1 OUT IN src VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0",
    "X2 src IN OUT VSS sg13_lv_nmos ad=0.4p pd=2u as=0.5p ps=3u w=1u l=0.5u pre_layout=0",
    "X3 OUT IN src VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0",
    "X4 OUT IN src VSS sg13_lv_nmos ad=0.5p pd=3u as=0.4p ps=2u w=1u l=0.5u pre_layout=0",
    "X5 VDD BIAS OUT VDD sg13_lv_pmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0",
    "X6 OUT BIAS VDD VDD sg13_lv_pmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=0.5u pre_layout=0",
    "X7 VDD BIAS OUT VDD sg13_lv_pmos ad=0.3p pd=2u as=0.2p ps=1u w=1u l=0.5u pre_layout=0",
    "X8 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0",
    "X9 VSS VSS VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=1u l=0.5u pre_layout=0",
]


def extraction(fingers=FINGERS, ends=True):
    lines = ["* core, extracted", ".subckt core VDD VSS IN OUT BIAS",
             "X10 IN net1 VSS rppd l=2u w=1u", "X11 net1 OUT VSS rppd l=2u w=1u"]
    lines += fingers
    lines += ["C0 OUT VSS 1.5f"] + ([".ends core"] if ends else [])
    return "\n".join(lines) + "\n"


def run(folder, extracted, schematic=SCHEMATIC):
    """Run the script on the given texts; None leaves that file missing."""
    paths = {}
    for name, text in (("extracted.spice", extracted), ("schematic.sp", schematic)):
        paths[name] = os.path.join(folder, name)
        if text is not None:
            with open(paths[name], "w") as handle:
                handle.write(text)
    out = os.path.join(folder, "merged.spice")
    result = subprocess.run([sys.executable, SCRIPT, paths["extracted.spice"], paths["schematic.sp"], out],
                            capture_output=True, text=True)
    print(result.stdout + result.stderr)
    merged = None
    if os.path.exists(out):
        with open(out) as handle:
            merged = handle.read().splitlines()
    return result, merged


def parameters(line):
    return {word.split("=")[0]: float(word.split("=")[1]) for word in line.split()[6:] if "=" in word}


# matching groups

def test_matching_groups_regroup_into_units(tmp_path):
    result, merged = run(tmp_path, extraction())
    assert result.returncode == 0
    devices = [line for line in merged if line.startswith(("XA", "XB", "XDUMMY"))]
    assert sorted(line.split()[0] for line in devices) == ["XA1", "XA2", "XB1", "XDUMMY1"]
    assert len([line for line in devices if "sg13_lv_nmos" in line and " IN " in line]) == 2
    assert len([line for line in devices if "sg13_lv_pmos" in line]) == 1
    assert len([line for line in devices if line.split()[1:5] == ["VSS"] * 4]) == 1

    pmos = next(line for line in devices if "sg13_lv_pmos" in line)
    assert pmos.split()[1:6] == ["VDD", "BIAS", "OUT", "VDD", "sg13_lv_pmos"]
    sizes = parameters(pmos)
    assert sizes["w"] == pytest.approx(3e-6)
    assert sizes["l"] == pytest.approx(0.5e-6)
    assert sizes["ng"] == 3
    assert sizes["ad"] == pytest.approx(0.8e-12)
    assert sizes["as"] == pytest.approx(0.7e-12)
    assert sizes["pd"] == pytest.approx(5e-6)
    assert sizes["ps"] == pytest.approx(4e-6)


def test_parasitics_kept_and_devices_ahead_of_ends(tmp_path):
    _, merged = run(tmp_path, extraction())
    assert "X10 IN net1 VSS rppd l=2u w=1u" in merged
    assert not [line for line in merged if line.startswith("X1 ")]
    devices = [number for number, line in enumerate(merged) if line.startswith(("XA", "XB", "XDUMMY"))]
    assert merged.index("C0 OUT VSS 1.5f") < devices[0]
    assert merged[devices[-1] + 1:] == [".ends core"]


# counts off the schematic's units

def test_finger_missing_from_a_group_fails(tmp_path):
    run(tmp_path, extraction())
    result, merged = run(tmp_path, extraction(FINGERS[1:]))
    assert result.returncode != 0
    assert merged is None
    assert "XA1 to XA2" in result.stderr
    assert "3 fingers extracted, 4 expected (2 units of 2)" in result.stderr


def test_whole_multiple_of_a_unit_still_fails(tmp_path):
    # two fingers short, so still a whole number of units, one unit fewer than the schematic's
    result, _ = run(tmp_path, extraction(FINGERS[2:]))
    assert result.returncode != 0
    assert "2 fingers extracted, 4 expected" in result.stderr


def test_finger_on_a_net_of_its_own_fails(tmp_path):
    fingers = FINGERS[:4] + [FINGERS[4].replace("BIAS", "net9")] + FINGERS[5:]
    result, _ = run(tmp_path, extraction(fingers))
    assert result.returncode != 0
    assert "XB1 (sg13_lv_pmos OUT/VDD, gate BIAS" in result.stderr
    assert "2 fingers extracted, 3 expected (1 unit of 3)" in result.stderr
    assert "not in the schematic (sg13_lv_pmos OUT/VDD, gate NET9" in result.stderr
    assert "1 fingers extracted, 0 expected" in result.stderr


def test_schematic_unit_without_fingers_fails(tmp_path):
    result, _ = run(tmp_path, extraction(FINGERS[:4] + FINGERS[7:]))
    assert result.returncode != 0
    assert "XB1" in result.stderr
    assert "0 fingers extracted, 3 expected" in result.stderr


def test_schematic_mixing_unit_sizes_fails(tmp_path):
    schematic = SCHEMATIC.replace("XA2 OUT IN SRC VSS sg13_lv_nmos w=2u l=0.5u ng=2",
                                  "XA2 OUT IN SRC VSS sg13_lv_nmos w=1u l=0.5u ng=1")
    result, _ = run(tmp_path, extraction(), schematic)
    assert result.returncode != 0
    assert "mixes units of [1, 2] fingers" in result.stderr


# missing and garbled input

def test_missing_extraction_fails(tmp_path):
    result, merged = run(tmp_path, None)
    assert result.returncode != 0
    assert merged is None
    assert "extracted.spice" in result.stderr


def test_missing_schematic_fails(tmp_path):
    result, _ = run(tmp_path, extraction(), None)
    assert result.returncode != 0
    assert "schematic.sp" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("w=1u", "w=1uu"), "unreadable device"),
    (lambda line: line.replace("ad=0.5p ", ""), "unreadable junction"),
    (lambda line: line[:20], "3 fingers extracted, 4 expected"),
    (lambda line: line.replace(" ad=", "\n+ ad="), "continuation lines"),
], ids=["garbled_width", "missing_junction", "truncated_line", "continuation_line"])
def test_broken_finger_line_fails(tmp_path, change, message):
    fingers = [change(FINGERS[0])] + FINGERS[1:]
    result, merged = run(tmp_path, extraction(fingers))
    assert result.returncode != 0
    assert merged is None
    assert message in result.stderr


def test_missing_ends_fails(tmp_path):
    result, merged = run(tmp_path, extraction(ends=False))
    assert result.returncode != 0
    assert merged is None
    assert "no .ends" in result.stderr


def test_empty_extraction_fails(tmp_path):
    result, _ = run(tmp_path, "")
    assert result.returncode != 0
    assert "no MOS devices" in result.stderr
