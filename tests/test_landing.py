# Via1 landing check tests

import pathlib
import subprocess
import sys

import pytest

from erhyst.check import landing
from erhyst.check.landing import Landing

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lef"
COMMITTED = ROOT / "views" / "lef" / "erhyst.lef"
MACRO = "erhyst_case_1"
RAILS = [("VDD", "POWER", ["0 3.56 {width} 4"]), ("VSS", "GROUND", ["0 -0.22 {width} 0.22"])]


def run(*arguments):
    command = [sys.executable, "-m", "erhyst.check.landing", *map(str, arguments)]
    print("running", " ".join(command[3:]))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr)
    return done


def lef_text(pins, width="1.92", rails=RAILS):
    lines = [
        "VERSION 5.8 ;",
        f"MACRO {MACRO}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {width} BY 3.78 ;",
    ]
    for name, use, rectangles in pins + rails:
        lines.append(f"  PIN {name}")
        if use:
            lines.append(f"    USE {use} ;")
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [f"        RECT {rectangle.format(width=width)} ;" for rectangle in rectangles]
        lines += ["    END", f"  END {name}"]
    lines += [f"END {MACRO}", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(tmp_path, text, name="case.lef"):
    path = tmp_path / name
    path.write_text(text)
    return path


def pin_landing(tmp_path, rectangles, width="1.92"):
    path = write(tmp_path, lef_text([("A", "SIGNAL", rectangles)], width))
    found = landing.check_lef(path)[MACRO]["A"]
    print(f"A at {rectangles} in a {width} um cell: {found}")
    return found


def line_of(text, fragment):
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


# planted cases

def test_landing_ok():
    found = landing.check_lef(CASES / "landing_ok.lef")
    print(found)
    assert found == {
        "erhyst_landing_ok_1": {
            "A": Landing(480, 1145, "tall"),
            "B": Landing(960, 2445, "tall"),
            "C": Landing(2400, 2645, "tall"),
            "Z": Landing(1920, 705, "wide"),
        }
    }

    done = run(CASES / "landing_ok.lef")
    assert done.returncode == 0
    assert "erhyst_landing_ok_1 Z (line 40): x 1.92 y 0.705 wide (0.29 x 0.21)" in done.stdout
    assert "erhyst_landing_ok_1 VDD (line 48): skipped, USE POWER" in done.stdout
    assert done.stdout.strip().endswith("PASS")


def test_union_pin_needs_both_rectangles():
    pin = landing.read_lef(CASES / "landing_ok.lef")["erhyst_landing_ok_1"].pins["B"]
    for rectangle in pin.rectangles["Metal1"]:
        print("pin B with only", rectangle)
        assert landing.find_landing([rectangle], (2880, 3780)) is None


def test_landing_missing():
    text = (CASES / "landing_missing.lef").read_text()
    assert text.startswith("# Deliberate planted case")
    assert "fail on pin B" in text.splitlines()[0]

    found = landing.check_lef(CASES / "landing_missing.lef")
    print(found)
    assert found == {"erhyst_th22_separate_1": {"B": None}}

    done = run(CASES / "landing_missing.lef")
    assert done.returncode == 1
    assert "erhyst_th22_separate_1 B (line 15): no landing" in done.stdout
    assert done.stdout.strip().endswith("FAIL, no landing on erhyst_th22_separate_1 B")


# committed LEF

def test_committed_lef_has_landings():
    found = landing.check_lef(COMMITTED)
    for macro, pins in sorted(found.items()):
        for pin, place in sorted(pins.items()):
            print(macro, pin, place)
    assert found
    assert all(place is not None for pins in found.values() for place in pins.values())

    done = run(COMMITTED)
    assert done.returncode == 0
    assert done.stdout.strip().endswith("PASS")


# limits

LIMITS = {
    "width 0.20": (["0.86 1 1.06 2"], "1.92", None),
    "width 0.21": (["0.855 1 1.065 2"], "1.92", Landing(960, 1145, "tall")),
    "height 0.28": (["0.855 1 1.065 1.28"], "1.92", None),
    "height 0.29": (["0.855 1 1.065 1.29"], "1.92", Landing(960, 1145, "tall")),
    "wide, width 0.28": (["0.82 1 1.1 1.21"], "1.92", None),
    "wide, height 0.20": (["0.815 1 1.105 1.2"], "1.92", None),
    "wide, 0.29 x 0.21": (["0.815 1 1.105 1.21"], "1.92", Landing(960, 1105, "wide")),
    "strip 0.01 right of track": (["0.865 1 1.075 2"], "1.92", None),
    "strip 0.01 left of track": (["0.845 1 1.055 2"], "1.92", None),
    "bump on track": (["0.3 1.5 1.6 1.66", "0.855 1.66 1.065 1.8"], "1.92", Landing(960, 1645, "tall")),
    "bump 0.01 right of track": (["0.3 1.5 1.6 1.66", "0.865 1.66 1.075 1.8"], "1.92", None),
    "bump 0.01 left of track": (["0.3 1.5 1.6 1.66", "0.845 1.66 1.055 1.8"], "1.92", None),
    "past the right edge": (["1.815 1 2.025 2"], "1.92", None),
    "inside a wider cell": (["1.815 1 2.025 2"], "2.4", Landing(1920, 1145, "tall")),
    "past the left edge": (["-0.105 1 0.105 2"], "1.92", None),
    "0.20 above the bottom edge": (["0.855 -0.1 1.065 0.2"], "1.92", None),
    "0.30 above the bottom edge": (["0.855 -0.1 1.065 0.3"], "1.92", Landing(960, 145, "tall")),
    "stacked, touching": (["0.855 1 1.065 1.15", "0.855 1.15 1.065 1.3"], "1.92", Landing(960, 1145, "tall")),
    "stacked, 0.001 apart": (["0.855 1 1.065 1.15", "0.855 1.151 1.065 1.3"], "1.92", None),
    "side by side, touching": (["0.855 1 0.96 1.29", "0.96 1 1.065 1.29"], "1.92", Landing(960, 1145, "tall")),
    "side by side, 0.001 apart": (["0.855 1 0.96 1.29", "0.961 1 1.065 1.29"], "1.92", None),
}


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("case", LIMITS, ids=list(LIMITS))
def test_limit(tmp_path, case, order):
    rectangles, width, expected = LIMITS[case]
    if order == "reversed":
        rectangles = rectangles[::-1]
    assert pin_landing(tmp_path, rectangles, width) == expected


# choice of landing

CHOICES = {
    "lowest track first": (["1.335 1 1.545 2", "0.375 2 0.585 3"], Landing(480, 2145, "tall")),
    "tall before wide": (["0.855 2 1.065 2.29", "0.815 1 1.105 1.21"], Landing(960, 2145, "tall")),
    "lowest y first": (["0.855 2.5 1.065 3", "0.855 1 1.065 1.5"], Landing(960, 1145, "tall")),
}


@pytest.mark.parametrize("order", ["given", "reversed"])
@pytest.mark.parametrize("case", CHOICES, ids=list(CHOICES))
def test_choice(tmp_path, case, order):
    rectangles, expected = CHOICES[case]
    if order == "reversed":
        rectangles = rectangles[::-1]
    assert pin_landing(tmp_path, rectangles) == expected


def test_pin_order(tmp_path):
    pins = [("A", "SIGNAL", ["0.375 1 0.585 2"]), ("Z", "SIGNAL", ["1.335 1 1.545 1.2"])]
    forward = landing.check_lef(write(tmp_path, lef_text(pins), "forward.lef"))
    backward = landing.check_lef(write(tmp_path, lef_text(pins[::-1]), "backward.lef"))
    print("forward", forward, "backward", backward)
    assert forward == backward == {MACRO: {"A": Landing(480, 1145, "tall"), "Z": None}}


# signal pins by USE

def test_signal_pins_follow_use(tmp_path):
    pins = [
        ("VDD", "SIGNAL", ["0.86 1 1.06 2"]),
        ("PWR", "POWER", ["0.86 1 1.06 2"]),
        ("GND", "GROUND", ["0.86 1 1.06 2"]),
        ("N", "", ["0.86 1 1.06 2"]),
        ("K", "CLOCK", ["0.86 1 1.06 2"]),
    ]
    found = landing.check_lef(write(tmp_path, lef_text(pins, rails=[])))
    print(found)
    assert found == {MACRO: {"VDD": None, "N": None, "K": None}}

    done = run(tmp_path / "case.lef")
    assert done.returncode == 1
    assert "PWR (line" in done.stdout and "skipped, USE POWER" in done.stdout


# errors

GOOD_PIN = [("A", "SIGNAL", ["0.855 1 1.065 2"])]
GARBLED = {
    "three numbers": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 1.065 ;", "RECT takes 4 values, found 3"),
    "five numbers": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 1.065 2 3 ;", "RECT takes 4 values, found 5"),
    "not a number": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 l.065 2 ;", "'l.065' is not a number"),
    "nan": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 nan 2 ;", "'nan' is not a number"),
    "no semicolon": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 1.065 2", "RECT statement does not end with ' ;'"),
    "no area": ("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 0.855 2 ;", "RECT 0.855 1 0.855 2 has no area"),
    "polygon in port": ("RECT 0.855 1 1.065 2 ;", "POLYGON 0.855 1 1.065 1 1.065 2 ;", "unknown statement POLYGON in PORT"),
    "via in port": ("RECT 0.855 1 1.065 2 ;", "VIA 0.96 1.2 Via1_YX ;", "unknown statement VIA in PORT"),
    "class in port": ("LAYER Metal1 ;", "CLASS CORE ;", "unknown statement CLASS in PORT"),
    "unknown in pin": ("USE SIGNAL ;", "ANTENNAGATEAREA 0.1 ;", "unknown statement ANTENNAGATEAREA in PIN A"),
    "unknown use": ("USE SIGNAL ;", "USE SIGNALS ;", "unknown USE SIGNALS"),
    "size without BY": ("SIZE 1.92 BY 3.78 ;", "SIZE 1.92 3.78 ;", "SIZE takes 3 values, found 2"),
    "origin moved": ("ORIGIN 0 0 ;", "ORIGIN 0.1 0 ;", "ORIGIN 0.1 0, expected ORIGIN 0 0"),
}


@pytest.mark.parametrize("case", GARBLED, ids=list(GARBLED))
def test_garbled_line(tmp_path, case):
    good, bad, message = GARBLED[case]
    text = lef_text(GOOD_PIN)
    number = line_of(text, good)
    path = write(tmp_path, text.replace(good, bad, 1))
    print(f"line {number}: {bad!r}")
    with pytest.raises(landing.LandingError, match=rf"^{path}:{number}: .*") as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}:{number}: {message}"


def test_rect_before_layer(tmp_path):
    text = lef_text(GOOD_PIN).replace("      LAYER Metal1 ;\n", "", 1)
    path = write(tmp_path, text)
    with pytest.raises(landing.LandingError) as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}:{line_of(text, 'RECT 0.855')}: RECT before any LAYER in PORT"


def test_macro_without_size(tmp_path):
    text = lef_text(GOOD_PIN).replace("  SIZE 1.92 BY 3.78 ;\n", "")
    path = write(tmp_path, text)
    with pytest.raises(landing.LandingError) as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}:2: MACRO {MACRO} has no SIZE"


def test_signal_pin_without_metal1(tmp_path):
    text = lef_text(GOOD_PIN).replace("LAYER Metal1 ;", "LAYER Metal2 ;", 1)
    path = write(tmp_path, text)
    with pytest.raises(landing.LandingError) as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}:{line_of(text, 'PIN A')}: signal pin A of MACRO {MACRO} has no Metal1 RECT"


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty file, no LEF statements"),
        ("# only a comment\n\n", "empty file, no LEF statements"),
        ("VERSION 5.8 ;\nEND LIBRARY\n", "no MACRO"),
        (lef_text(GOOD_PIN).replace("END LIBRARY\n", ""), "no END LIBRARY"),
    ],
    ids=["empty", "comment only", "no macro", "no end library"],
)
def test_file_errors(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(landing.LandingError) as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}: {message}"


def test_unclosed_pin(tmp_path):
    text = lef_text(GOOD_PIN)
    text = text[:text.index("  END A")]
    path = write(tmp_path, text)
    with pytest.raises(landing.LandingError) as error:
        landing.check_lef(path)
    print(error.value)
    assert str(error.value) == f"{path}:{line_of(text, 'PIN A')}: PIN A has no END A"


# errors on the command line

def test_cli_missing_file(tmp_path):
    done = run(tmp_path / "nothing.lef")
    assert done.returncode == 2
    assert done.stderr.strip() == f"landing: error: {tmp_path / 'nothing.lef'}: LEF file not found"
    assert not done.stdout


def test_cli_empty_file(tmp_path):
    done = run(write(tmp_path, ""))
    assert done.returncode == 2
    assert f"{tmp_path / 'case.lef'}: empty file" in done.stderr


def test_cli_garbled_line(tmp_path):
    text = lef_text(GOOD_PIN)
    number = line_of(text, "RECT 0.855")
    path = write(tmp_path, text.replace("RECT 0.855 1 1.065 2 ;", "RECT 0.855 1 1.065 ;"))
    done = run(path)
    assert done.returncode == 2
    assert f"landing: error: {path}:{number}: RECT takes 4 values, found 3" in done.stderr
    assert "PASS" not in done.stdout
