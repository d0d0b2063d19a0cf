# ==============================================================================
# test_merge_fingers.py : finger merge of extracted netlists
# ==============================================================================

import pathlib
import subprocess
import sys
from collections import Counter

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOLS = ROOT / "tools"
CASES = ROOT / "tests" / "cases"
if str(TOOLS) not in sys.path:
    sys.path.insert(0, str(TOOLS))

import merge_fingers  # noqa: E402

PORTS = "tp tn ib vdd vss"


# ==============================================================================
# Helpers
# ==============================================================================

def run(tmp_path, source, ports=PORTS, name="pair"):
    target = tmp_path / "merged.spice"
    result = subprocess.run(
        [sys.executable, str(TOOLS / "merge_fingers.py"), str(source), str(target),
         "--name", name, "--ports", ports],
        capture_output=True, text=True, timeout=60)
    return result, target


def merged_lines(tmp_path, source):
    result, target = run(tmp_path, source)
    assert result.returncode == 0, result.stderr
    return target.read_text().splitlines()


def si(text):
    return merge_fingers.Value(text).si


def substance(lines):
    # Channel width times multiplier for each model and gate, and every
    # capacitor, all in SI units
    widths = Counter()
    capacitors = Counter()
    for line in lines:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.+":
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        if fields[0][0].upper() == "X" and "fet" in nodes[-1]:
            width = si(params["w"]) * si(params.get("m", "1"))
            widths[(nodes[-1], nodes[1], round(si(params["l"]), 15))] += width
        elif fields[0][0].upper() == "C":
            capacitors[(frozenset(nodes[:2]), si(nodes[2]) * si(params.get("m", "1")))] += 1
        elif fields[0][0].upper() == "X":
            capacitors[(frozenset(nodes[:2]), nodes[-1], line.split(None, 1)[1])] += 1
    return {key: round(value, 18) for key, value in widths.items()}, capacitors


# ==============================================================================
# Magic's form
# ==============================================================================

def test_magic_form_known_answer(tmp_path):
    lines = merged_lines(tmp_path, CASES / "merge_fingers_magic.spice")
    assert lines == [
        "* pair, extracted by Magic from its GDS; 8 fingers written as 5 transistors "
        "by tools/merge_fingers.py",
        ".subckt pair tp tn ib vdd vss",
        "X0 vdd tn tp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=6 ad=0.99 as=1.28 pd=6.99 ps=9.28 nf=3",
        "X1 tn tp vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.33 as=0.33 pd=2.33 ps=2.33 nf=1",
        "X2 tail ib vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=8 ad=1.74 as=1.16 pd=12.87 ps=8.58 "
        "nf=2",
        "X3 vss ib ib vss sky130_fd_pr__nfet_01v8 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1",
        "X4 tail ib vss vss sky130_fd_pr__nfet_01v8 l=1 w=4 ad=0.58 as=0.58 pd=4.29 ps=4.29 nf=1",
        "XK0 tp tn sky130_fd_pr__cap_mim_m3_1 l=4.92 w=15",
        "CK1 tp vdd 82.07f",
        "CK2 tp tn 12.9482f",
        "CK3 tail vss 9.46357f $ **FLOATING",
        ".ends pair"]


def test_magic_form_keeps_width_and_capacitors(tmp_path):
    source = CASES / "merge_fingers_magic.spice"
    assert substance(merged_lines(tmp_path, source)) == substance(
        source.read_text().splitlines())


# ==============================================================================
# Unit suffixes and multipliers
# ==============================================================================

def test_units_known_answer(tmp_path):
    lines = merged_lines(tmp_path, CASES / "merge_fingers_units.spice")
    assert lines[1:] == [
        ".subckt pair tp tn ib vdd vss",
        "X0 tp tn tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15u w=3u ad=0.9p as=0.85p "
        "pd=7.2u ps=7.1u nf=2 m=2",
        "X1 tn tp tail vss sky130_fd_pr__nfet_01v8_lvt l=0.15u w=3u nf=4",
        "X2 tail ib vss vss sky130_fd_pr__nfet_01v8 l=0.5u w=4u nf=1 m=2",
        "X3 tail ib vss vss sky130_fd_pr__nfet_01v8 l=0.15u w=4u nf=1 m=2",
        "X4 vss ib tail vss sky130_fd_pr__nfet_01v8 l=0.5u w=4u nf=1 m=1",
        "X5 vdd tn tp vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.33 as=0.33 pd=2.33 ps=2.33 nf=1",
        "XK0 tp tn sky130_fd_pr__cap_mim_m3_1 w=15 l=4.92 m=2",
        "CK1 tp vss 2f",
        "CK2 tn vss 1e-15",
        "CK3 tp tn 0.5f m=2",
        "RK4 ib vss 1meg",
        ".ends pair"]
    assert "8 fingers written as 6 transistors" in lines[0]


def test_units_keep_width_and_capacitors(tmp_path):
    source = CASES / "merge_fingers_units.spice"
    text = source.read_text().replace("\n+ ", " ")
    assert substance(merged_lines(tmp_path, source)) == substance(text.splitlines())


@pytest.mark.parametrize("values, expected", [
    (["1.5u", "1.5u"],       "3u"),
    (["1.5u", "1500n"],      "3u"),
    (["0.15U", "0.15u"],     "0.3U"),
    (["2f", "1e-15"],        None),
    (["1e-15", "2e-15"],     "3e-15"),
    (["1meg", "0.5MEG"],     "1.5meg"),
    (["2M", "3m"],           "5M"),
    (["0.33", "0.62"],       "0.95"),
])
def test_sums_keep_the_first_unit(values, expected):
    parsed = [merge_fingers.Value(text) for text in values]
    if expected is None:
        with pytest.raises(ValueError, match="bare and suffixed"):
            merge_fingers.total(parsed)
    else:
        assert merge_fingers.total(parsed) == expected


@pytest.mark.parametrize("text", ["2x", "1.5um", "abc", "", "1..5", "2e", "u", "1e-15f2"])
def test_unreadable_values(text):
    with pytest.raises(ValueError, match="unreadable value"):
        merge_fingers.Value(text)


# ==============================================================================
# Refused inputs
# ==============================================================================

@pytest.mark.parametrize("name, message", [
    ("no_subckt",               "before the .subckt line"),
    ("two_subckts",             "after .ends"),
    ("cut_short",               "no .ends line"),
    ("after_ends",              "after .ends"),
    ("bad_value",               "unreadable value '2x'"),
    ("misplaced_field",         "after the parameters"),
    ("no_body",                 "drain, gate, source, body and model"),
    ("unknown_parameter",       "['mult'] can not be merged"),
    ("duplicate_parameter",     "parameter w given twice"),
    ("negative_width",          "w=-2 is out of range"),
    ("mixed_units",             "bare and suffixed values"),
    ("partial_areas",           "given on 1 of 2 fingers"),
    ("fractional_nf",           "not a whole number"),
    ("zero_multiplier",         "m=0 is out of range"),
    ("option_scale",            "unexpected line '.option scale=1e-6'"),
    ("capacitor_without_value", "two nodes and a value"),
    ("capacitor_bad_value",     "unreadable value 'one'"),
    ("unknown_element",         "unexpected line 'D0"),
    ("empty",                   "no .subckt line"),
    ("non_ascii",               "codec can't decode"),
])
def test_garbled_input_is_refused(tmp_path, name, message):
    source = CASES / f"merge_fingers_garbled_{name}.spice"
    assert source.is_file()
    result, target = run(tmp_path, source)
    assert result.returncode != 0
    assert f"merge_fingers: {source}: " in result.stderr
    assert message in result.stderr
    assert not target.exists()


def test_missing_source_is_refused(tmp_path):
    result, target = run(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "No such file" in result.stderr
    assert not target.exists()


@pytest.mark.parametrize("ports, message", [
    ("tp tn ib vdd",            "missing [], not in the schematic ['vss']"),
    ("tp tn ib vdd vss vctrl",  "missing ['vctrl']"),
])
def test_port_mismatch_is_refused(tmp_path, ports, message):
    result, target = run(tmp_path, CASES / "merge_fingers_magic.spice", ports)
    assert result.returncode != 0
    assert message in result.stderr
    assert not target.exists()
