# ----------------------------------------------------------------------------
# test_macro.py  Black boxes, macro netlist and spiral record checks
# ----------------------------------------------------------------------------

import csv
import importlib.util
import re
from pathlib import Path

import macro_inputs
import pytest

from lna import bench, macro
from lna.spirals import COLUMNS

ROOT  = Path(__file__).resolve().parents[1]

SPIRAL_LEF = macro_inputs.folder() / "macro_spiral.lef"
CORE_LEF   = macro_inputs.folder() / "macro_core.lef"
MAGIC      = macro_inputs.folder() / "macro_magic.spice"
SCHEMATIC  = macro_inputs.folder() / "macro_core_schematic.spice"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


black_boxes   = load("black_boxes")
macro_netlist = load("macro_netlist")


# ----------------------------------------------------------------------------
# Black boxes from LEF abstracts
# ----------------------------------------------------------------------------

def test_spiral_pins_become_magic_ports():
    # The RECTs are already in the cell's own coordinates, so ORIGIN
    # must not move them, and nothing of the OBS section is drawn
    assert black_boxes.black_box(SPIRAL_LEF) == [
        "cellname create spiral_lin",
        "load spiral_lin",
        "box -3.05um -1.0um -1.05um 1.0um",
        "paint metal6",
        "label LA c metal6",
        "port make",
        "box 1.05um -1.0um 3.05um 1.0um",
        "paint metal7",
        "label LB c metal7",
        "port make",
        "property LEFview TRUE",
    ]


def test_pins_of_a_second_macro():
    assert black_boxes.pins(CORE_LEF) == ("lna_core", [
        ("rfin", "metal6", 0.0,   14.5,     6.62,  17.5),
        ("base", "metal7", 0.0,   4.6,      53.22, 7.6),
        ("vss",  "metal1", 134.3, -12.235,  138.3, -11.635),
        ("vss",  "metal5", 120.0, -119.735, 184.3, -110.735),
    ])


def test_script_holds_every_macro_in_turn(tmp_path):
    script = tmp_path / "black_boxes.tcl"
    black_boxes.main([str(script), str(SPIRAL_LEF), str(CORE_LEF)])
    lines = script.read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == black_boxes.black_box(SPIRAL_LEF) + black_boxes.black_box(CORE_LEF)


def unknown_layer(text):
    # The first TopMetal2 is the layer of pin LB
    return text.replace("TopMetal2", "GatPoly", 1)


def no_pins(text):
    return re.sub(r"^  PIN .*?^  END LB\n", "", text, flags=re.MULTILINE | re.DOTALL)


@pytest.mark.parametrize("edit", [unknown_layer, no_pins, lambda text: ""],
                         ids=["unknown_layer", "no_pins", "empty"])
def test_unreadable_abstract_fails(tmp_path, edit):
    text = edit(SPIRAL_LEF.read_text())
    assert text != SPIRAL_LEF.read_text()
    abstract = tmp_path / "spiral_lin.lef"
    abstract.write_text(text)
    with pytest.raises(SystemExit):
        black_boxes.pins(abstract)


# ----------------------------------------------------------------------------
# Simulation netlist from the black-box extraction
# ----------------------------------------------------------------------------

EXPECTED = """\
.subckt lna_macro rfin rfout vss
xlin base feed vss spiral_lin
xls1 vss emit vss spiral_ls1
xcore rfin rfout feed base emit core_vbias vss lna_core
C0 rfout vss 0.26242f
C1 emit vss 3.33668f
C3 feed base 0.01433f
.ends lna_macro
"""

CORE_NETS = {"rfin": "rfin", "feed": "feed", "base": "base", "emit": "emit",
             "vss": "vss", "vbias": "core/vbias", "rfout": "rfout"}


def with_core_order(order):
    """The extraction case with the core's black box and call in ORDER."""
    text = MAGIC.read_text()
    box = ".subckt lna_core " + " ".join(order) + "\n"
    call = "Xcore " + " ".join(CORE_NETS[pin] for pin in order) + " lna_core\n"
    text = re.sub(r"^\.subckt lna_core .*\n(\+.*\n)*", lambda match: box, text, flags=re.MULTILINE)
    text = re.sub(r"^Xcore .*\n(\+.*\n)*", lambda match: call, text, flags=re.MULTILINE)
    assert box in text and call in text
    return text


def test_extraction_becomes_the_simulation_netlist():
    assert macro_netlist.convert(MAGIC, SCHEMATIC) == EXPECTED


@pytest.mark.parametrize("order", [
    ("rfin", "rfout", "feed", "base", "emit", "vbias", "vss"),
    ("vss", "vbias", "emit", "base", "feed", "rfout", "rfin"),
    ("emit", "rfin", "vss", "feed", "rfout", "base", "vbias"),
], ids=["schematic", "reversed", "shuffled"])
def test_core_call_follows_the_schematic(tmp_path, order):
    extraction = tmp_path / "lna_macro_magic.spice"
    extraction.write_text(with_core_order(order))
    assert macro_netlist.convert(extraction, SCHEMATIC) == EXPECTED


def missing_net(text):
    return text.replace("Xlin base feed spiral_lin", "Xlin base spiral_lin")


def pin_unknown_to_schematic(text):
    return text.replace("emit vss vbias\n", "emit vss vref\n")


def no_top(text):
    return text.replace(".subckt lna_macro", ".subckt lna_top")


def resistor(text):
    return text.replace("C3 feed base", "R0 feed base")


@pytest.mark.parametrize("edit", [missing_net, pin_unknown_to_schematic, no_top, resistor])
def test_unusable_extraction_fails(tmp_path, edit):
    text = edit(MAGIC.read_text())
    assert text != MAGIC.read_text()
    extraction = tmp_path / "lna_macro_magic.spice"
    extraction.write_text(text)
    with pytest.raises(SystemExit):
        macro_netlist.convert(extraction, SCHEMATIC)


# ----------------------------------------------------------------------------
# Spiral record
# ----------------------------------------------------------------------------

# The worst |l_error| is a negative one, and neither worst sits first or
# last in either row order
SPIRAL_COLUMNS = ("name", "w_um", "s_um", "d_um", "turns", "lead_l_ph", "route_l_ph", "total_l_ph", "l_error_pct")
SPIRALS = [
    ("lin",  "2", "2.1", "44",    "2", "2.836",  "42.01", "414.15", "1.39"),
    ("ls1",  "2", "2.1", "17.5",  "1", "22.438", "5.15",  "78.78",  "-3.40"),
    ("ld1",  "2", "2.1", "41.4",  "1", "4.630",  "12.64", "134.21", "2.75"),
    ("ld2",  "2", "2.1", "40.55", "2", "8.304",  "1.64",  "383.47", "-0.92"),
]
PAIR_COLUMNS = ("name", "k_record", "ratio")
PAIRS = [
    ("lin_ls1", "-0.00114889",  "0.1149"),
    ("lin_ld1", "-0.00074469",  "0.4021"),
    ("lin_ld2", "-0.000140279", "0.0380"),
    ("ls1_ld1", "-0.000602714", "0.0603"),
    ("ls1_ld2", "-0.000161182", "0.2500"),
    ("ld1_ld2", "-0.000389253", "0.0779"),
]


def write_record(path, spirals=SPIRALS, pairs=PAIRS):
    with open(path, "w", newline="") as handle:
        handle.write("# Written by lna/spirals.py from a test layout\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for values in spirals:
            writer.writerow({"kind": "spiral", **dict(zip(SPIRAL_COLUMNS, values))})
        for values in pairs:
            writer.writerow({"kind": "pair", **dict(zip(PAIR_COLUMNS, values))})
    return path


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_spiral_figures_and_their_worst(tmp_path, order):
    record = write_record(tmp_path / "spirals.csv", SPIRALS[::order], PAIRS[::order])
    expected = {}
    for name, *_, total, error in SPIRALS:
        expected[f"l_{name}_ph"] = float(total)
        expected[f"l_error_{name}_pct"] = float(error)
    for name, k, ratio in PAIRS:
        expected[f"k_{name}"] = float(k)
        expected[f"ratio_{name}"] = float(ratio)
    expected["l_error_max_pct"] = 3.40
    expected["ratio_max"] = 0.4021
    assert macro.spiral_figures(record) == pytest.approx(expected)


def garbled_pair(spirals, pairs):
    return spirals, pairs[:3] + [("ls1_ld1", "-0.000602714", "abc")] + pairs[4:]


def garbled_spiral(spirals, pairs):
    return spirals[:1] + [SPIRALS[1][:7] + ("abc", "-3.40")] + spirals[2:], pairs


@pytest.mark.parametrize("edit", [
    lambda spirals, pairs: (spirals[:3], pairs),
    lambda spirals, pairs: (spirals, pairs[:5]),
    garbled_spiral,
    garbled_pair,
], ids=["three_spirals", "five_pairs", "garbled_spiral", "garbled_pair"])
def test_unusable_record_fails(tmp_path, edit):
    record = write_record(tmp_path / "spirals.csv", *edit(SPIRALS, PAIRS))
    with pytest.raises(bench.BenchError):
        macro.spiral_figures(record)


def test_missing_record_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        macro.spiral_figures(tmp_path / "spirals.csv")


# ----------------------------------------------------------------------------
# Netlist spirals against the record
# ----------------------------------------------------------------------------

NETLIST = """\
* lna_macro sign-off netlist, spiral wrappers

.subckt spiral_lin la lb sub
xind la lb sub inductor2 w=2u s=2.1u d=44u nr_r=2 lead=44.846p rlead=1.4482
.ends spiral_lin

.subckt spiral_ls1 la lb sub
xind la lb sub inductor2 w=2u s=2.1u d=17.5u nr_r=1 lead=27.588p rlead=1.1732
.ends spiral_ls1

.subckt spiral_ld1 la lb sub
xind la lb sub inductor2 w=2u s=2.1u d=41.4u nr_r=1 lead=17.270p rlead=0.2958
.ends spiral_ld1

.subckt spiral_ld2 la lb sub
xind la lb sub inductor2 w=2u s=2.1u d=40.55u nr_r=2 lead=9.944p rlead=0.3065
.ends spiral_ld2
"""

EXTRA = """
.subckt spiral_lx la lb sub
xind la lb sub inductor2 w=2u s=2.1u d=30u nr_r=1 lead=5p rlead=0.1
.ends spiral_lx
"""


def test_netlist_wrappers_are_read():
    found = macro.netlist_spirals(NETLIST)
    assert sorted(found) == ["ld1", "ld2", "lin", "ls1"]
    assert found["ld2"] == {"w": "2u", "s": "2.1u", "d": "40.55u", "nr_r": "2", "lead": "9.944p", "rlead": "0.3065"}


@pytest.mark.parametrize("text", [
    NETLIST,
    NETLIST.replace("lead=44.846p", "lead=44.87p"),
], ids=["same", "within_tolerance"])
def test_matching_netlist_passes(tmp_path, text):
    macro.same_spirals(text, write_record(tmp_path / "spirals.csv"))


@pytest.mark.parametrize("text", [
    NETLIST.replace("d=44u", "d=44.1u"),
    NETLIST.replace(" lead=27.588p", ""),
    NETLIST.split(".subckt spiral_ld2")[0],
    NETLIST + EXTRA,
    NETLIST.replace("d=41.4u", "d=4x1.4u"),
], ids=["different_d", "missing_lead", "missing_spiral", "extra_spiral", "garbled"])
def test_different_netlist_fails(tmp_path, text):
    assert text != NETLIST
    with pytest.raises(bench.BenchError):
        macro.same_spirals(text, write_record(tmp_path / "spirals.csv"))
