# ----------------------------------------------------------------------------
# test_spirals.py  Geometry, Neumann sums and outputs of lna/spirals.py
# ----------------------------------------------------------------------------

import csv
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ellipe, ellipk

from lna import spice, spirals

ROOT = Path(__file__).resolve().parents[1]
BUILDER = ROOT / "tests" / "cases" / "spirals_gds.py"
MU0 = 4e-7 * math.pi

# The GDS tests run under the kit's Python, which has klayout.db; the venv
# has not. A kit Python without klayout fails them, it does not skip them.
KIT_PYTHON = os.environ.get("PYTHON_EXE") or os.environ.get("KLAYOUT_PYTHON") or "/opt/eda/bin/python3"
VARIANTS = ("pair", "mirror", "turns", "gap", "removed", "tee", "noind", "keepout")


# ----------------------------------------------------------------------------
# Loops for the sums (um)
# ----------------------------------------------------------------------------

def circle(radius, z=0.0, sides=720):
    angle = np.linspace(0, 2 * np.pi, sides + 1)
    return np.column_stack([radius * np.cos(angle), radius * np.sin(angle), np.full(sides + 1, z)])


def square(x, y, side):
    h = side / 2
    return np.array([[x - h, y - h, 0], [x + h, y - h, 0], [x + h, y + h, 0],
                     [x - h, y + h, 0], [x - h, y - h, 0]], dtype=float)


def opened_square(side, gap, lead):
    """The square about the origin, counter-clockwise, opened at the middle of
    its lower side, with two leads running LEAD um down from the gap."""
    h, g = side / 2, gap / 2
    return np.array([[g, -h - lead, 0], [g, -h, 0], [h, -h, 0], [h, h, 0], [-h, h, 0],
                     [-h, -h, 0], [-g, -h, 0], [-g, -h - lead, 0]], dtype=float)


# ----------------------------------------------------------------------------
# Neumann sums
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a, b, h", [(60.0, 45.0, 10.0), (80.0, 80.0, 5.3), (50.0, 20.0, 40.0)])
def test_coaxial_circles_against_maxwell(a, b, h):
    # Maxwell: M = mu0 sqrt(ab) [(2/k - k) K(k) - (2/k) E(k)], k^2 = 4ab / ((a + b)^2 + h^2),
    # within 0.5 % (720-gons, segments of at most 1 um)
    m = 4 * a * b / ((a + b) ** 2 + h ** 2)
    k = math.sqrt(m)
    exact = MU0 * math.sqrt(a * b * 1e-12) * ((2 / k - k) * ellipk(m) - 2 / k * ellipe(m))
    assert spirals.mutual(circle(a), circle(b, h)) == pytest.approx(exact, rel=0.005, abs=0)


def test_distant_coplanar_loops_against_dipoles():
    # M = -mu0 A1 A2 / (4 pi D^3) for two coplanar 20 um squares 400 um apart,
    # negative, within 3 %
    exact = -MU0 * 400e-12 * 400e-12 / (4 * math.pi * (400e-6) ** 3)
    computed = spirals.mutual(square(0, 0, 20), square(400, 0, 20))
    assert computed < 0
    assert computed == pytest.approx(exact, rel=0.03, abs=0)


@pytest.mark.parametrize("gap", [7.0, 15.0, 23.0])
@pytest.mark.parametrize("distance", [250.0, 300.0])
def test_opened_loop_closed_by_the_rule(gap, distance):
    # A 200 um square opened at a port with 20 um leads and closed across their
    # ends, against the whole square, M to a third square beside it within 1 %.
    # What is left is the area between the leads (gap x lead), which the rule
    # counts and the whole square has not. The open path is farther off.
    third = square(distance, 0, 200)
    whole = spirals.mutual(square(0, 0, 200), third)
    path = opened_square(200, gap, 20)
    ruled = spirals.mutual(spirals.closed(path), third)
    open_path = spirals.mutual(path, third)
    assert ruled == pytest.approx(whole, rel=0.01, abs=0)
    assert abs(open_path - whole) > 2 * abs(ruled - whole)


def test_leads_against_parallel_filaments():
    # Two antiparallel 40 um TopMetal1 leads 5 um wide at a pitch of 7.1 um:
    # 2 L_bar - 2 M, M of two parallel filaments by Grover,
    # M = mu0 l / (2 pi) [asinh(l/d) - sqrt(1 + d^2/l^2) + d/l], within 0.5 %
    tool = spirals.routes_tool()
    out = spirals.Piece(np.array([[0.0, 0.0], [0.0, 40.0]]), 5.0, "TopMetal1")
    back = spirals.Piece(np.array([[7.1, 40.0], [7.1, 0.0]]), 5.0, "TopMetal1")
    length, henries, ohms = spirals.lead_estimate([[(out, False)], [(back, False)]], tool)
    l, d = 40e-6, 7.1e-6
    filaments = MU0 * l / (2 * math.pi) * (math.asinh(l / d) - math.sqrt(1 + (d / l) ** 2) + d / l)
    assert length == pytest.approx(80.0, abs=1e-9)
    assert henries == pytest.approx(2 * tool.inductance(40, 5, 2.0) - 2 * filaments, rel=0.005, abs=0)
    assert ohms == pytest.approx(2 * tool.resistance("TopMetal1", 40, 5), rel=1e-9)


# ----------------------------------------------------------------------------
# Strips
# ----------------------------------------------------------------------------

def test_half_turn_of_the_pcell_folds_to_its_centre_line():
    # The inner right half turn of inductor2 w = 5, s = 2.1, d = 60 um, two turns,
    # to 1 nm: end caps 5 um, mitred corners 5.415 um
    hull = np.array([(1.05, 37.1), (1.05, 42.1), (12.425, 42.1), (30.0, 59.675), (30.0, 84.525),
                     (12.425, 102.1), (5.475, 102.1), (5.475, 107.1), (14.505, 107.1),
                     (35.0, 86.605), (35.0, 57.595), (14.505, 37.1)])
    line, width = spirals.fold(np.roll(hull, 5, axis=0))
    expected = [(1.05, 39.6), (13.465, 39.6), (32.5, 58.635), (32.5, 85.565), (13.465, 104.6), (5.475, 104.6)]
    if line[0][0] > line[-1][0]:
        line = line[::-1]
    assert width == pytest.approx(5.0, abs=1e-9)
    assert np.allclose(line, expected, atol=1e-3)


def test_merged_leads_fold():
    # An L of two 5 um boxes and a Z, to 1 nm; a box gives its long axis
    ell = [(1.05, 0), (6.05, 0), (6.05, -25), (30, -25), (30, -30), (1.05, -30)]
    line, width = spirals.fold(ell)
    assert width == pytest.approx(5.0, abs=1e-9)
    assert np.allclose(sorted(map(tuple, line)), sorted([(3.55, 0), (3.55, -27.5), (30, -27.5)]), atol=1e-9)
    zed = [(0, 0), (3, 0), (3, 10), (20, 10), (20, 30), (17, 30), (17, 13), (0, 13)]
    line, width = spirals.fold(zed)
    assert width == pytest.approx(3.0, abs=1e-9)
    assert len(line) == 4
    line, width = spirals.fold([(0, 0), (40, 0), (40, 5), (0, 5)])
    assert width == pytest.approx(5.0) and np.allclose(sorted(line[:, 0]), [0, 40])


def test_a_tee_folds_no_way():
    tee = [(0, 0), (5, 0), (5, 20), (20, 20), (20, 25), (-15, 25), (-15, 20), (0, 20)]
    with pytest.raises(spirals.SpiralError, match="folds into no strip"):
        spirals.fold(tee)


def test_layer_change_joins_at_the_via():
    # A TopMetal1 lead ending 1 um past a TopVia2 landing at x = -2.4 and a
    # 4 um TopMetal2 bar from -3.4 to 0.6 over the core pin, as
    # layout/lna_macro.tcl draws L_IN's leads: both bar ends lie 2 um from the
    # lead's end, the one at the via is taken, and both centre lines stop at
    # the via (to 1 nm)
    lead = spirals.Piece(np.array([[-14.0, 0.0], [-1.4, 0.0]]), 2.0, "TopMetal1")
    bar = spirals.Piece(np.array([[0.6, 0.0], [-3.4, 0.0]]), 2.0, "TopMetal2")
    partner, where = spirals.link([lead, bar], lambda i, j: np.array([-2.4, 0.0]))
    assert partner == {1: 3, 3: 1}
    lead, bar = spirals.snap([lead, bar], where)
    assert np.allclose(lead.line[-1], [-2.4, 0]) and np.allclose(bar.line[-1], [-2.4, 0])
    assert spirals.chains(2, partner) == [([(0, False), (1, True)], False)]


@pytest.mark.parametrize("turns, w, s, kit", [(1, 5, 2.1, 29.25), (2, 5, 2.1, 50.585), (3, 5, 2.1, 84.76),
                                              (2, 2, 2.1, 25.84), (3, 8, 3, 132.27)])
def test_least_diameter_as_the_kit(turns, w, s, kit):
    # Values printed by the kit's inductor_minD, to 1 nm
    assert spirals.minimum_diameter(w, s, turns) == pytest.approx(kit, abs=1e-3)


# ----------------------------------------------------------------------------
# Netlist and records
# ----------------------------------------------------------------------------

NETLIST = """* lna_macro, spirals as black boxes
.subckt lna_macro feed base coll3 vdd
Xlin feed base spiral_lin
XLD2 {ld2} spiral_ld2
.ends lna_macro
.subckt spiral_lin LA LB
.ends spiral_lin
.subckt spiral_ld2 {ports}
.ends spiral_ld2
"""


def netlist(ld2="coll3 vdd", ports="LA LB"):
    return NETLIST.format(ld2=ld2, ports=ports)


def test_black_boxes_give_instances_and_nets():
    boxes = spirals.black_boxes(netlist(), ["spiral_lin", "spiral_ld2"])
    assert boxes == {"spiral_lin": ("xlin", "feed", "base"), "spiral_ld2": ("xld2", "coll3", "vdd")}


def test_black_box_ports_must_be_la_lb():
    with pytest.raises(spirals.SpiralError, match=r"ports \(lb, la\)"):
        spirals.black_boxes(netlist(ports="LB LA"), ["spiral_lin", "spiral_ld2"])


def test_thresholds_from_the_record(tmp_path):
    # Pairs with L_D2 from coupling_thresholds.csv whatever their status, the
    # stage-one pairs at the k they ran at once K held above 1 there; exact
    limits = tmp_path / "coupling_thresholds.csv"
    limits.write_text("# note\npair,sign,dotted_end_first,dotted_end_second,threshold_k,status\n"
                      "lin_ld2,+,feed,coll3,0.005,beyond\nlin_ld2,-,feed,coll3,-0.0036907,crossed\n")
    runs = ["# note", "bench,corner,figure,value"]
    for pair in ("lin_ls1", "lin_ld1", "ls1_ld1"):
        for label in ("p0100", "m0100"):
            runs += [f"pairs,fast,k_min_{pair}_{label}_high,14.3", f"pairs,slow,k_min_{pair}_{label}_low,57.1"]
    record = tmp_path / "coupling.csv"
    record.write_text("\n".join(runs) + "\n")
    found = spirals.thresholds(limits, record)
    assert found[("lin_ld2", "-")] == -0.0036907 and found[("lin_ld2", "+")] == 0.005
    assert found[("ls1_ld1", "-")] == pytest.approx(-0.01) and found[("lin_ls1", "+")] == pytest.approx(0.01)
    record.write_text("\n".join(runs).replace("57.1", "0.93") + "\n")
    with pytest.raises(spirals.SpiralError, match="did not hold K above 1"):
        spirals.thresholds(limits, record)


def test_thresholds_of_the_project_record():
    # The six pairs at both signs, each of the sign it is filed under
    found = spirals.thresholds()
    pairs = ["lin_ls1", "lin_ld1", "ls1_ld1", "lin_ld2", "ls1_ld2", "ld1_ld2"]
    assert sorted(found) == sorted((pair, sign) for pair in pairs for sign in "+-")
    assert all((value > 0) == (sign == "+") for (_, sign), value in found.items())


# ----------------------------------------------------------------------------
# Built macros, under the kit's Python
# ----------------------------------------------------------------------------

def kit_run(*arguments, cwd=ROOT):
    return subprocess.run([KIT_PYTHON, *map(str, arguments)], cwd=cwd, capture_output=True, text=True,
                          timeout=120, env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk")})


@pytest.fixture(scope="module")
def macros(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spirals")
    done = kit_run(BUILDER, folder, *VARIANTS)
    assert done.returncode == 0, f"{KIT_PYTHON} could not build the test macros:\n{done.stderr[-2000:]}"
    return folder


def run_spirals(macros, variant, text, name):
    folder = macros / name
    folder.mkdir(exist_ok=True)
    (folder / "netlist.spice").write_text(text)
    return kit_run("-m", "lna.spirals", macros / f"{variant}.gds", folder / "netlist.spice", folder), folder


def outputs(macros, variant, text, name):
    done, folder = run_spirals(macros, variant, text, name)
    assert done.returncode == 0, done.stderr
    with open(folder / "spirals.csv") as handle:
        rows = {row["name"]: row for row in csv.DictReader(line for line in handle if not line.startswith("#"))}
    k_lines = [line.split() for line in (folder / "coupling.spice").read_text().splitlines()
               if line.startswith("k")]
    return rows, k_lines, done.stdout, folder


def test_kit_python_has_klayout():
    done = kit_run("-c", "import klayout.db")
    assert done.returncode == 0, f"{KIT_PYTHON} has no klayout.db: {done.stderr}"


def test_turned_spiral_couples_negatively(macros):
    # spiral_ld2 is spiral_lin's PCell turned by 180 degrees: a rotation keeps
    # the winding sense, so the two coplanar spirals side by side, with current
    # into both LA ends, couple negatively. Both LA nets are the dotted ends of
    # circuits/lna.spice (feed, coll3), so the record's k is the same.
    rows, k_lines, stdout, _ = outputs(macros, "pair", netlist(), "pair")
    assert k_lines == [["k_lin_ld2", "l.xlna.xlin.xind.lspiral", "l.xlna.xld2.xind.lspiral", k_lines[0][3]]]
    k = float(k_lines[0][3])
    assert -0.05 < k < 0
    assert float(rows["lin_ld2"]["k_record"]) == pytest.approx(k, rel=1e-5)
    assert rows["ld2"]["orientation"] == "r180"
    assert (rows["lin"]["w_um"], rows["lin"]["s_um"], rows["lin"]["d_um"], rows["lin"]["turns"]) == \
        ("5", "2.1", "60", "2")
    limit = spirals.thresholds()[("lin_ld2", "-")]
    assert float(rows["lin_ld2"]["ratio"]) == pytest.approx(k / limit, rel=1e-3)
    assert f"ratio_max = {float(rows['lin_ld2']['ratio']):.4f}" in stdout


def test_mirrored_spiral_couples_positively(macros):
    # Mirrored instead of turned, the winding sense is reversed: positive
    rows, k_lines, _, _ = outputs(macros, "mirror", netlist(), "mirror")
    assert rows["ld2"]["orientation"] == "m0"
    assert 0 < float(k_lines[0][3]) < 0.05


def test_node_order_flips_the_record_not_the_element(macros):
    # spiral_ld2 placed with its LA on vdd: the K element (dotted at LA) keeps
    # its sign, the record's k (dotted at coll3) changes it; both to 6 digits
    rows, k_lines, _, _ = outputs(macros, "pair", netlist(), "order_as_drawn")
    flipped, k_flipped, _, _ = outputs(macros, "pair", netlist(ld2="vdd coll3"), "order_reversed")
    assert k_flipped == k_lines
    assert float(flipped["lin_ld2"]["k_record"]) == pytest.approx(-float(rows["lin_ld2"]["k_record"]), rel=1e-5)
    assert flipped["ld2"]["net_la"] == "vdd"


def test_written_files_couple_in_ngspice(macros, tmp_path):
    # With the spirals as written and the K line, the open voltage on
    # spiral_ld2 for 1 A into spiral_lin at 0.1 GHz gives k sqrt(L1 L2)
    # within 1 %, sign included
    rows, k_lines, _, folder = outputs(macros, "pair", netlist(), "ngspice")
    k = float(k_lines[0][3])
    # k is taken over the whole element: spiral, leads and core routes
    element = {name: float(rows[name]["total_l_ph"]) + float(rows[name]["route_l_ph"]) for name in ("lin", "ld2")}
    expected = k * math.sqrt(element["lin"] * element["ld2"]) * 1e-12
    omega = 2 * math.pi * 0.1e9
    deck = f"""coupled spirals
.include "{ROOT / 'circuits' / 'spiral.spice'}"
.include "{folder / 'spirals.spice'}"
.subckt lna_macro feed base coll3 vdd
xlin feed base 0 spiral_lin
xld2 coll3 vdd 0 spiral_ld2
.ends lna_macro
.include "{folder / 'coupling.spice'}"
xlna feed 0 coll3 0 lna_macro
ifeed 0 feed dc 0 ac 1
rcoll3 coll3 0 1e12
.control
ac lin 1 0.1g 0.1g
let mutual = imag(v(coll3))/{omega}
print mutual
quit
.endc
.end
"""
    result = spice.run(deck, str(tmp_path), "coupled", require=["mutual"])
    assert result.values["mutual"] == pytest.approx(expected, rel=0.01, abs=0)


def test_one_and_three_turns_are_read(macros):
    # Labels cross-checked against the strips: one turn with TopMetal2 leads,
    # three turns drawn at the PCell's least diameter of 84.76 um
    rows, _, _, _ = outputs(macros, "turns", netlist(), "turns")
    assert (rows["lin"]["turns"], rows["ld2"]["turns"]) == ("1", "3")
    assert float(rows["ld2"]["model_l_ph"]) > 3 * float(rows["lin"]["model_l_ph"])


@pytest.mark.parametrize("variant, message", [
    ("gap", "spiral_ld2: the lead on its LB side ends at .* on no core metal"),
    ("removed", "spiral_lin: its chain ends at its own LA pin"),
    ("tee", "spiral_lin: its chain meets a TopMetal1 polygon .* folds into no strip"),
    ("noind", "no child of lna_macro has an IND 27/0 shape"),
    ("keepout", "the core's 8/0 lies inside the IND marker of spiral_lin"),
])
def test_broken_layouts_are_refused(macros, variant, message):
    done, _ = run_spirals(macros, variant, netlist(), f"refused_{variant}")
    assert done.returncode != 0
    assert re.search(message, done.stderr), done.stderr


def test_reversed_black_box_is_refused(macros):
    done, _ = run_spirals(macros, "pair", netlist(ports="LB LA"), "refused_ports")
    assert done.returncode != 0
    assert "black box spiral_ld2 has ports (lb, la)" in done.stderr
