# ----------------------------------------------------------------------------
# spirals.py  Mutual inductance of the drawn spirals of lna_macro
# ----------------------------------------------------------------------------
"""Reads the spirals of the built macro, couples them and writes their SPICE.

Run from the project root under the kit's Python, which has klayout.db:

    $PYTHON_EXE -m lna.spirals GDS NETLIST OUTDIR

Each spiral cell of the macro is the kit's inductor2 PCell flattened into a
cell of its own and placed once in the top cell. Its strip polygons are
folded into their centre lines, and these are chained with the macro's own
leads in the top cell into one path from a core pin through LA, the turns
and LB to another core pin. The path is closed by a straight segment across
its two core-pin ends (H. M. Greenhouse, "Design of planar rectangular
microelectronic inductors", IEEE Trans. PHP, 1974), and the mutual
inductance of each pair of closed paths is the Neumann sum over segments of
at most 1 um.

klayout is imported only where a GDS is read, so that the geometry and the
sums can be tested from the project's venv, which has no klayout.
"""

import argparse
import csv
import importlib.util
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT            = Path(__file__).resolve().parents[1]
SPIRAL_MODEL    = ROOT / "circuits" / "spiral.spice"
TOP_LEVEL       = ROOT / "circuits" / "lna.spice"
ROUTES          = ROOT / "circuits" / "routes.spice"
THRESHOLDS      = ROOT / "doc" / "records" / "coupling_thresholds.csv"
PAIRS_RECORD    = ROOT / "doc" / "records" / "coupling.csv"
ROUTES_TOOL     = ROOT / "tools" / "gen_routes.py"

MACRO_INSTANCE  = "xlna"
INDUCTORS       = ("lin", "ls1", "ld1", "ld2")
STAGE_ONE_PAIRS = (("lin", "ls1"), ("lin", "ld1"), ("ls1", "ld1"))

# ---------------------------------------------------------------- layers
IND             = (27, 0)
IND_TEXT        = (27, 25)
TEXT            = (63, 0)
TOPVIA2         = (133, 0)
METALS          = {(126, 0): "TopMetal1", (134, 0): "TopMetal2"}

# Centre heights (um) of the two top metals above the bottom of the typical
# stack, /opt/pdk/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf. The
# dielectrics under TopMetal1 (ox5 up to Trench) add up to 6.83 um, and an
# ITF conductor sits at the bottom of the dielectric above it, so TopMetal1
# (2.0 um thick) fills the lower part of oxTopMetal1 (4.8 um), whose top is
# TopMetal2's bottom (3.0 um thick). That leaves 2.8 um between the metals,
# the height of TopVia2 in the kit's 2.5D stack (klayout/tech/d25).
HEIGHT          = {"TopMetal1": 6.83 + 2.0 / 2, "TopMetal2": 6.83 + 4.8 + 3.0 / 2}

# ---------------------------------------------------------------- numerics
MU0_4PI         = 1e-7          # H/m
STEP            = 1.0           # um, longest segment of the Neumann sum
LEAD_STEP       = 0.25          # um, the same between the straight pieces of a lead
JOIN            = 1.2           # two ends join within this many widths
CAP             = 0.02          # um, a strip's two end caps agree to this
SQRT2           = math.sqrt(2)

# The kit's grid and rounding (sg13g2_pycell_lib/ihp/utility_functions.py)
KIT_GRID        = 0.005
KIT_EPSILON     = 0.001
LABEL_SLACK     = 0.02          # um, drawn against labelled w, s and d


class SpiralError(Exception):
    """A layout, netlist or record that the spirals cannot be read from."""


# ----------------------------------------------------------------------------
# Strips and their centre lines
# ----------------------------------------------------------------------------

def fold(points, slack=CAP):
    """Centre line and width of a strip polygon given by its hull points (um).

    A strip of constant width with 2N corners pairs each corner with one on
    the opposite side: the pairs (a - m, a + 1 + m) for one a, two of which
    are end caps of exactly the width. Between them a mitred 45-degree
    corner spans about 1.08 widths and a square corner sqrt(2). The fold
    whose pairs all lie within that range is taken, the narrowest if several
    do (a box gives its long axis), and the midpoints of its pairs are the
    centre line.
    """
    corners = np.asarray(points, dtype=float)
    count = len(corners)
    if count < 4 or count % 2:
        raise SpiralError(f"a polygon of {count} corners is no strip")
    half = count // 2
    best = None
    for first in range(half):
        one = (first - np.arange(half)) % count
        other = (first + 1 + np.arange(half)) % count
        spans = np.hypot(*(corners[one] - corners[other]).T)
        width = spans[0]
        if width <= 0 or abs(spans[-1] - width) > slack:
            continue
        if np.any(spans < width - slack) or np.any(spans > SQRT2 * width + slack):
            continue
        if best is None or width < best[1] - slack:
            best = ((corners[one] + corners[other]) / 2, width)
    if best is None:
        shown = ";".join(f"{x:g},{y:g}" for x, y in corners)
        raise SpiralError(f"polygon ({shown}) folds into no strip of constant width")
    return straight(best[0]), float(best[1])


def straight(line, slack=1e-6):
    """LINE without repeated points and without points inside a straight run."""
    line = np.asarray(line, dtype=float)
    kept = [line[0]]
    for point in line[1:]:
        if np.linalg.norm(point - kept[-1]) > slack:
            kept.append(point)
    if len(kept) < 2:
        return np.array(kept)
    result = [kept[0]]
    for middle, after in zip(kept[1:-1], kept[2:]):
        before = result[-1]
        one, two = middle - before, after - middle
        cross = one[0] * two[1] - one[1] * two[0]
        if abs(cross) <= slack * np.linalg.norm(one) * np.linalg.norm(two) and np.dot(one, two) > 0:
            continue
        result.append(middle)
    result.append(kept[-1])
    return np.array(result)


def minimum_diameter(w, s, turns):
    """The least inner diameter (um) that the kit's inductor2 draws (inductor_minD)."""
    def grid(value):
        return math.floor(value / KIT_GRID + KIT_EPSILON) * KIT_GRID
    if turns == 1:
        return grid((s + 2 * w) * (1 + SQRT2) / 2 + 0.02) * 2
    if turns == 2:
        return grid((grid(w / SQRT2 + s / 2) + grid(s * 0.4143) + 0.02 + w) * 2 * (1 + SQRT2) + 0.01)
    return grid(((grid(w / SQRT2 + s / 2) + grid(s * 0.4143)) * 2 + 2 * s + 4 * w) * (1 + SQRT2))


# ----------------------------------------------------------------------------
# Pieces and chains
# ----------------------------------------------------------------------------

@dataclass
class Piece:
    """One strip of metal: its centre line (um, top cell), width and layer."""
    line:     np.ndarray
    width:    float
    layer:    str
    owner:    str = ""            # spiral cell, or "" for the top cell
    corners:  int = 0             # corners of the drawn polygon, 0 for a path

    def path(self, reverse=False):
        line = self.line[::-1] if reverse else self.line
        return np.column_stack([line, np.full(len(line), HEIGHT[self.layer])])


def link(pieces, joined=None, reach=JOIN):
    """Pairs of joined piece ends, as a dict both ways between end numbers.

    End 2i is the start of piece i's centre line and 2i + 1 its end. Ends
    of two pieces within reach times the wider width are taken in order of
    increasing distance, each end once, if joined(i, j) agrees: True for
    metal of one layer that touches, the middle of the cuts (um) for two
    layers joined by a via, None for pieces not joined. Across a via the
    distance is that from each end to the cuts, so that of a short piece's
    two ends the one at the via is taken.
    """
    ends = np.array([[piece.line[0], piece.line[-1]] for piece in pieces]).reshape(-1, 2)
    widths = np.repeat([piece.width for piece in pieces], 2)
    distance = np.linalg.norm(ends[:, None] - ends[None], axis=2)
    near = distance <= reach * np.maximum(widths[:, None], widths[None])
    one, other = np.nonzero(np.triu(near, 1))
    different = one // 2 != other // 2
    candidates, junctions = [], {}
    for a, b in zip(one[different].tolist(), other[different].tolist()):
        pair = (a // 2, b // 2)
        if pair not in junctions:
            junctions[pair] = True if joined is None else joined(*pair)
        junction = junctions[pair]
        if junction is None or junction is False:
            continue
        if junction is True:
            score = distance[a, b]
        else:
            score = np.linalg.norm(ends[a] - junction) + np.linalg.norm(ends[b] - junction)
        candidates.append((score, a, b))
    partner, where = {}, {}
    for _, a, b in sorted(candidates):
        if a in partner or b in partner:
            continue
        partner[a], partner[b] = b, a
        junction = junctions[(a // 2, b // 2)]
        if junction is not True:
            where[a] = where[b] = junction
    return partner, where


def snap(pieces, where):
    """PIECES with each end joined across a via moved to the via along its last run.

    The current changes layer at the cuts, not at the end of either strip,
    so both centre lines stop at the point of their end run nearest the
    middle of the cuts.
    """
    pieces = list(pieces)
    for end, junction in where.items():
        index, last = divmod(end, 2)
        piece = pieces[index]
        line = piece.line.copy()
        tip, inner = (-1, -2) if last else (0, 1)
        run = line[tip] - line[inner]
        squared = float(np.dot(run, run))
        along = 0.0 if squared == 0 else min(max(float(np.dot(junction - line[inner], run)) / squared, 0.0), 1.0)
        line[tip] = line[inner] + along * run
        pieces[index] = Piece(line, piece.width, piece.layer, piece.owner, piece.corners)
    return pieces


def chains(count, partner):
    """Chains of pieces as lists of (piece, reversed), and whether each is closed."""
    seen, result = set(), []
    for start in range(2 * count):
        if start in partner or start // 2 in seen:
            continue
        chain, end = [], start
        while True:
            piece = end // 2
            seen.add(piece)
            chain.append((piece, end % 2 == 1))
            if end ^ 1 not in partner:
                break
            end = partner[end ^ 1]
        result.append((chain, False))
    for piece in range(count):
        if piece in seen:
            continue
        chain, end = [], 2 * piece
        while end // 2 not in seen:
            seen.add(end // 2)
            chain.append((end // 2, end % 2 == 1))
            end = partner[end ^ 1]
        result.append((chain, True))
    return result


def chain_path(pieces, chain):
    """The chain's centre line in 3D (um), pieces in order."""
    return np.vstack([pieces[index].path(reverse) for index, reverse in chain])


def locate(path, point):
    """Distance along PATH's plan view to the point nearest POINT, and how far off it lies."""
    plan = np.asarray(path)[:, :2]
    start, delta = plan[:-1], np.diff(plan, axis=0)
    length = np.linalg.norm(delta, axis=1)
    safe = np.where(length > 0, length, 1.0)
    along = np.clip(np.einsum("ij,ij->i", np.asarray(point) - start, delta) / safe ** 2, 0, 1)
    off = np.linalg.norm(start + along[:, None] * delta - point, axis=1)
    best = int(np.argmin(off))
    return float(np.sum(length[:best]) + along[best] * length[best]), float(off[best])


def closed(path):
    """PATH closed by a straight segment from its last point to its first."""
    path = np.asarray(path, dtype=float)
    return np.vstack([path, path[:1]])


# ----------------------------------------------------------------------------
# Neumann sums
# ----------------------------------------------------------------------------

def segments(path, step=STEP):
    """Midpoints and vectors (um) of PATH cut into segments of at most STEP."""
    path = np.asarray(path, dtype=float)
    delta = np.diff(path, axis=0)
    length = np.linalg.norm(delta, axis=1)
    keep = length > 0
    delta, start, length = delta[keep], path[:-1][keep], length[keep]
    cuts = np.maximum(1, np.ceil(length / step - 1e-9)).astype(int)
    owner = np.repeat(np.arange(len(cuts)), cuts)
    first = np.cumsum(cuts) - cuts
    fraction = (np.arange(len(owner)) - first[owner] + 0.5) / cuts[owner]
    return start[owner] + delta[owner] * fraction[:, None], delta[owner] / cuts[owner][:, None]


def neumann(one, other, block=512):
    """Mutual inductance (H) of two segmented paths, each given as (midpoints, vectors) in um."""
    (middle_a, step_a), (middle_b, step_b) = one, other
    total = 0.0
    for start in range(0, len(middle_a), block):
        middle, step = middle_a[start:start + block], step_a[start:start + block]
        squared = sum((middle[:, None, axis] - middle_b[None, :, axis]) ** 2 for axis in range(3))
        if squared.min() < (1e-3 * STEP) ** 2:
            raise SpiralError("two paths of the Neumann sum meet")
        dot = sum(step[:, None, axis] * step_b[None, :, axis] for axis in range(3))
        total += np.sum(dot / np.sqrt(squared))
    return MU0_4PI * total * 1e-6


def mutual(path_a, path_b, step=STEP):
    """Mutual inductance (H) of two paths (um), closed by the caller if they are loops."""
    return neumann(segments(path_a, step), segments(path_b, step))


# ----------------------------------------------------------------------------
# The macro's own leads
# ----------------------------------------------------------------------------

def routes_tool():
    """tools/gen_routes.py, loaded by path as tests/test_routes.py does."""
    spec = importlib.util.spec_from_file_location("gen_routes", ROUTES_TOOL)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def lead_bars(leads):
    """Straight bars (start, end, width, layer) of the leads, in the chain's direction.

    LEADS is a list of leads, each a list of (Piece, reversed) in chain
    order. A straight run that goes on across two pieces of one layer and
    width is one bar.
    """
    bars = []
    for lead in leads:
        run = []
        for piece, reverse in lead:
            path = piece.path(reverse)
            for start, end in zip(path[:-1], path[1:]):
                bar = [start, end, piece.width, piece.layer]
                if run and run[-1][2] == piece.width and run[-1][3] == piece.layer:
                    last = run[-1]
                    one, two = last[1] - last[0], end - start
                    gap = np.linalg.norm(start - last[1])
                    if (np.linalg.norm(np.cross(one, two)) <= 1e-6 * np.linalg.norm(one) * np.linalg.norm(two)
                            and np.dot(one, two) > 0 and gap <= piece.width):
                        last[1] = end
                        continue
                run.append(bar)
        bars += run
    return [bar for bar in bars if np.linalg.norm(bar[1] - bar[0]) > 0]


def lead_estimate(leads, tool=None):
    """Length (um), partial inductance (H) and 27 GHz resistance (ohm) of the leads.

    Each straight bar counts Grover's self inductance of a rectangular bar
    and its resistance from tools/gen_routes.py, and each pair of bars the
    Neumann mutual of their centre filaments, with the currents as in the
    chain (the two leads of a spiral run in opposite senses).
    """
    tool = tool or routes_tool()
    bars = lead_bars(leads)
    length = henries = ohms = 0.0
    cut = [segments(np.array([start, end]), LEAD_STEP) for start, end, _, _ in bars]
    for index, (start, end, width, layer) in enumerate(bars):
        bar = float(np.linalg.norm(end - start))
        length += bar
        henries += tool.inductance(bar, width, tool.LAYERS[layer][1])
        ohms += tool.resistance(layer, bar, width)
        for other in range(index + 1, len(bars)):
            henries += 2 * neumann(cut[index], cut[other])
    return length, henries, ohms


# ----------------------------------------------------------------------------
# Reading the macro (klayout)
# ----------------------------------------------------------------------------

@dataclass
class Spiral:
    cell:         str
    orientation:  str
    params:       dict
    la:           np.ndarray
    lb:           np.ndarray
    la_cell:      np.ndarray = None   # LA and LB in the cell's own coordinates
    lb_cell:      np.ndarray = None
    pieces:       list = field(default_factory=list)
    chain:        list = None         # (piece, reversed), LA side first
    leads:        list = None         # the macro's two leads, (Piece, reversed) in chain order
    path:         np.ndarray = None   # closed path from core pin to core pin (um)


@dataclass
class Macro:
    top:          str
    pieces:       list
    spirals:      list
    joined:       object            # joined(i, j): True, a via's middle, or None (see link)
    at_core:      object            # at_core(i): piece i touches core metal of its layer
    misfit:       object            # misfit(i): what folds no way in the top cell where piece i ends, or None


def label_parameters(text, cell):
    """w, s, d (um) and turns from the PCell's TEXT label."""
    found = dict(re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)", text))
    try:
        return {"w": float(found["width"]), "s": float(found["space"]),
                "d": float(found["diameter"]), "turns": int(float(found["turns"]))}
    except KeyError as missing:
        raise SpiralError(f"{cell}: its TEXT label has no {missing.args[0]}=") from None


def check_parameters(spiral, own):
    """Compare the label's w, s, d and turns with the drawn strips in cell coordinates.

    OWN is a list of (Piece in cell coordinates). Every strip is w wide.
    The half turns are the TopMetal2 strips of 12 corners, two per turn,
    whose vertical runs lie at x = +-(d/2 + w/2) for the innermost and one
    pitch w + s + 0.01 um further out per turn (the PCell's own spacing);
    with one turn, s is the gap between the leads. The PCell draws the
    diameter up to its least one (inductor_minD).
    """
    params, cell = spiral.params, spiral.cell
    w, s, d, turns = params["w"], params["s"], params["d"], params["turns"]
    for piece in own:
        if abs(piece.width - w) > LABEL_SLACK:
            raise SpiralError(f"{cell}: a strip of {piece.layer} is {piece.width:.3f} um wide, "
                              f"but the label says width={w:g}")
    halves = [piece for piece in own if piece.layer == "TopMetal2" and piece.corners == 12]
    if len(halves) != 2 * turns:
        raise SpiralError(f"{cell}: {len(halves)} half turns drawn, but the label says turns={turns}")
    reach = sorted(float(np.max(np.abs(piece.line[:, 0]))) for piece in halves)[::2]
    drawn_d = 2 * (reach[0] - w / 2)
    expected_d = max(d, minimum_diameter(w, s, turns))
    if abs(drawn_d - expected_d) > LABEL_SLACK:
        raise SpiralError(f"{cell}: inner diameter drawn {drawn_d:.3f} um, "
                          f"but the label gives {expected_d:.3f} um (diameter={d:g})")
    if turns > 1:
        pitches = np.diff(reach)
        drawn_s = pitches - w - 0.01
    else:
        drawn_s = np.array([np.linalg.norm(spiral.lb_cell - spiral.la_cell) - w])
    if np.any(np.abs(drawn_s - s) > LABEL_SLACK):
        raise SpiralError(f"{cell}: spacing drawn {drawn_s.min():.3f} to {drawn_s.max():.3f} um, "
                          f"but the label says space={s:g}")


def read_macro(gds, top_name=None):
    """Spirals, pieces and connectivity of the built macro; refuses a breach of a keep-out."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise SpiralError(f"{gds}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise SpiralError(f"{gds}: {len(tops)} top cells; name the macro's")
        top = tops[0]
    dbu = layout.dbu

    def index(pair):
        return layout.find_layer(*pair)

    ind = index(IND)
    spiral_insts, core_insts = [], []
    for inst in top.each_inst():
        if ind is not None and not inst.cell.shapes(ind).is_empty():
            spiral_insts.append(inst)
        else:
            core_insts.append(inst)
    if not spiral_insts:
        raise SpiralError(f"{gds}: no child of {top.name} has an IND {IND[0]}/{IND[1]} shape, "
                          "so the macro holds no spiral")
    names = [inst.cell.name for inst in spiral_insts]
    for name in set(names):
        if names.count(name) > 1:
            raise SpiralError(f"{gds}: spiral cell {name} is placed {names.count(name)} times")
    for inst in spiral_insts + core_insts:
        if inst.is_regular_array() or inst.is_complex():
            raise SpiralError(f"{gds}: {inst.cell.name} is placed as an array or at an angle")

    pieces, regions, spirals = [], [], []
    vias = db.Region()
    markers, metals = [], []

    def add_piece(piece, polygon):
        pieces.append(piece)
        regions.append(db.Region(polygon))
        return len(pieces) - 1

    # ------------------------------------------------ spiral cells
    for inst in spiral_insts:
        cell, trans = inst.cell, inst.trans
        dtrans = inst.dcplx_trans
        labels = {}
        if index(IND_TEXT) is not None:
            for shape in cell.shapes(index(IND_TEXT)).each():
                if shape.is_text() and shape.text_string in ("LA", "LB"):
                    labels[shape.text_string] = np.array([shape.dtext.x, shape.dtext.y])
        if set(labels) != {"LA", "LB"}:
            raise SpiralError(f"{cell.name}: no LA and LB labels on IND text {IND_TEXT[0]}/{IND_TEXT[1]}")
        text = None
        if index(TEXT) is not None:
            for shape in cell.shapes(index(TEXT)).each():
                if shape.is_text() and "width=" in shape.text_string:
                    text = shape.text_string
        if text is None:
            raise SpiralError(f"{cell.name}: no TEXT {TEXT[0]}/{TEXT[1]} label with the PCell's parameters")

        def place(point):
            moved = dtrans * db.DPoint(float(point[0]), float(point[1]))
            return np.array([moved.x, moved.y])

        spiral = Spiral(cell=cell.name, orientation=trans.to_s().split()[0],
                        params=label_parameters(text, cell.name),
                        la=place(labels["LA"]), lb=place(labels["LB"]),
                        la_cell=labels["LA"], lb_cell=labels["LB"])
        own = []
        for pair, layer in METALS.items():
            if index(pair) is None:
                continue
            for shape in cell.shapes(index(pair)).each():
                if shape.is_path():
                    path = shape.dpath
                    spine = np.array([[p.x, p.y] for p in path.each_point()])
                    if len(spine) >= 2:
                        spine[0] -= path.bgn_ext * unit(spine[1] - spine[0])
                        spine[-1] += path.end_ext * unit(spine[-1] - spine[-2])
                    line, width, corners = straight(spine), path.width, 0
                    polygon = shape.polygon
                elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    polygon = shape.polygon
                    if polygon.holes():
                        raise SpiralError(f"{cell.name}: a {layer} polygon with a hole")
                    hull = np.array([[p.x, p.y] for p in shape.dpolygon.each_point_hull()])
                    try:
                        line, width = fold(hull)
                    except SpiralError as error:
                        raise SpiralError(f"{cell.name}: {layer} {error}") from None
                    corners = len(hull)
                else:
                    continue
                own.append(Piece(line, width, layer, cell.name, corners))
                placed = Piece(np.array([place(p) for p in line]), width, layer, cell.name, corners)
                spiral.pieces.append(add_piece(placed, polygon.transformed(trans)))
        check_parameters(spiral, own)
        if index(TOPVIA2) is not None:
            vias += db.Region(cell.shapes(index(TOPVIA2))).transformed(trans)
        markers.append(db.Region(cell.shapes(ind)).transformed(trans))
        metal = db.Region()
        for pair in list(METALS) + [TOPVIA2]:
            if index(pair) is not None:
                metal += db.Region(cell.shapes(index(pair))).transformed(trans)
        metals.append(metal)
        spirals.append(spiral)

    # ------------------------------------------------ the top cell's leads
    failed = []
    for pair, layer in METALS.items():
        if index(pair) is None:
            continue
        for polygon in db.Region(top.shapes(index(pair))).merged().each():
            if polygon.holes():
                failed.append((f"a {layer} polygon of {top.name} with a hole", db.Region(polygon), layer))
                continue
            hull = np.array([[p.x * dbu, p.y * dbu] for p in polygon.each_point_hull()])
            try:
                line, width = fold(hull)
            except SpiralError as error:
                failed.append((f"a {layer} {error} in {top.name}", db.Region(polygon), layer))
                continue
            add_piece(Piece(line, width, layer, "", len(hull)), polygon)
    if index(TOPVIA2) is not None:
        vias += db.Region(top.shapes(index(TOPVIA2)))

    # ------------------------------------------------ the core
    core = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != 0 or (info.layer, info.datatype) == TEXT:
            continue
        region = db.Region()
        for inst in core_insts:
            region += db.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.trans)
        if not region.is_empty():
            core[(info.layer, info.datatype)] = region

    # ------------------------------------------------ keep-out
    for i, spiral in enumerate(spirals):
        for j, other in enumerate(spirals):
            if i == j:
                continue
            if not (markers[i] & markers[j]).is_empty():
                raise SpiralError(f"the IND markers of {spiral.cell} and {other.cell} overlap")
            if not (markers[i] & metals[j]).is_empty():
                raise SpiralError(f"metal of {other.cell} lies inside the IND marker of {spiral.cell}")
        for pair, region in core.items():
            if not (markers[i] & region).is_empty():
                where = (markers[i] & region).bbox()
                raise SpiralError(f"the core's {pair[0]}/{pair[1]} lies inside the IND marker of "
                                  f"{spiral.cell}, near ({where.center().x * dbu:.2f}, "
                                  f"{where.center().y * dbu:.2f}) um")

    def joined(i, j):
        if pieces[i].layer == pieces[j].layer:
            return True if not regions[i].interacting(regions[j]).is_empty() else None
        cuts = vias.overlapping(regions[i]).overlapping(regions[j])
        if cuts.is_empty():
            return None
        middle = cuts.bbox().center()
        return np.array([middle.x * dbu, middle.y * dbu])

    # A lead ends on a core pin of its own layer, or of the other top metal
    # through TopVia2 cuts of the top cell, a spiral or the core
    cuts = vias + core.get(TOPVIA2, db.Region())

    def at_core(i):
        for pair, layer in METALS.items():
            region = core.get(pair)
            if region is None:
                continue
            if layer == pieces[i].layer:
                if not region.interacting(regions[i]).is_empty():
                    return True
            elif not cuts.overlapping(regions[i]).overlapping(region).is_empty():
                return True
        return False

    # Top-cell polygons that fold no way matter only where they join a chain
    unfolded = {layer: db.Region() for layer in METALS.values()}
    for _, region, layer in failed:
        unfolded[layer] += region

    def misfit(i):
        for layer, region in unfolded.items():
            if layer == pieces[i].layer:
                near = region.interacting(regions[i])
            else:
                near = region.interacting(vias.overlapping(regions[i]))
            if not near.is_empty():
                return next(message for message, polygons, on in failed
                            if on == layer and not (polygons & near).is_empty())
        return None

    return Macro(top.name, pieces, spirals, joined, at_core, misfit)


def unit(vector):
    length = np.linalg.norm(vector)
    return vector / length if length > 0 else vector


# ----------------------------------------------------------------------------
# Tracing each spiral from core pin to core pin
# ----------------------------------------------------------------------------

def trace(macro):
    """Give each spiral its chain (LA side first) and its closed path; return the macro.

    Refuses a spiral whose pieces do not make one open chain, whose chain
    misses LA or LB, joins another spiral, or does not end on the macro's
    own leads at two core pins.
    """
    partner, where = link(macro.pieces, macro.joined)
    pieces = macro.pieces = snap(macro.pieces, where)
    found = chains(len(pieces), partner)
    for spiral in macro.spirals:
        own = set(spiral.pieces)
        mine = [(chain, loop) for chain, loop in found if own & {index for index, _ in chain}]
        if len(mine) != 1:
            loose = sum(0 if loop else 2 for _, loop in mine)
            raise SpiralError(f"{spiral.cell}: its pieces fall into {len(mine)} chains with {loose} "
                              "loose ends, so a piece or a join is missing")
        chain, loop = mine[0]
        if loop:
            raise SpiralError(f"{spiral.cell}: its chain closes on itself and has no loose ends")
        members = [index for index, _ in chain]
        others = {pieces[index].owner for index in members} - {spiral.cell, ""}
        if others:
            raise SpiralError(f"{spiral.cell}: its chain runs on into {', '.join(sorted(others))}")
        for index in members:
            message = macro.misfit(index)
            if message:
                raise SpiralError(f"{spiral.cell}: its chain meets {message}")
        path = chain_path(pieces, chain)
        width = spiral.params["w"]
        at_la, off_la = locate(path, spiral.la)
        at_lb, off_lb = locate(path, spiral.lb)
        for name, off in (("LA", off_la), ("LB", off_lb)):
            if off > width / 2 + LABEL_SLACK:
                raise SpiralError(f"{spiral.cell}: its chain does not pass {name} "
                                  f"(nearest {off:.2f} um away)")
        if at_la > at_lb:
            chain = [(index, not reverse) for index, reverse in reversed(chain)]
        owned = [pieces[index].owner == spiral.cell for index, _ in chain]
        first, last = owned.index(True), len(owned) - 1 - owned[::-1].index(True)
        if not all(owned[first:last + 1]):
            raise SpiralError(f"{spiral.cell}: metal of the top cell joins its turns")
        path = chain_path(pieces, chain)
        for side, (index, _), end in (("LA", chain[0], path[0]), ("LB", chain[-1], path[-1])):
            if pieces[index].owner:
                raise SpiralError(f"{spiral.cell}: its chain ends at its own {side} pin, "
                                  "with no lead of the macro to a core pin")
            if not macro.at_core(index):
                raise SpiralError(f"{spiral.cell}: the lead on its {side} side ends at "
                                  f"({end[0]:.2f}, {end[1]:.2f}) um on no core metal of its layer")
        spiral.chain = chain
        spiral.leads = [[(pieces[i], r) for i, r in chain[:first]],
                        [(pieces[i], r) for i, r in chain[last + 1:]]]
        spiral.path = closed(path)
    return macro


# ----------------------------------------------------------------------------
# Netlist, top level and records
# ----------------------------------------------------------------------------

def spice_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].strip() if " $" in raw else raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def black_boxes(text, cells):
    """Instance name and the nets on LA and LB of each spiral cell, from the macro's netlist."""
    wanted = {cell.lower(): cell for cell in cells}
    found, ports = {}, {}
    for line in spice_lines(text):
        words = [word for word in line.split() if "=" not in word]
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() in wanted:
            ports[wanted[words[1].lower()]] = [word.lower() for word in words[2:]]
        elif head.startswith("x") and len(words) > 2 and words[-1].lower() in wanted:
            cell = wanted[words[-1].lower()]
            if len(words) != 4:
                raise SpiralError(f"netlist: {words[0]} of {cell} has {len(words) - 2} nodes, not 2")
            found.setdefault(cell, []).append((head, words[1].lower(), words[2].lower()))
    for cell, order in ports.items():
        if order != ["la", "lb"]:
            raise SpiralError(f"netlist: black box {cell} has ports ({', '.join(order)}), not (la, lb)")
    result = {}
    for cell in cells:
        placed = found.get(cell, [])
        if len(placed) != 1:
            raise SpiralError(f"netlist: {cell} is placed {len(placed)} times, not once")
        result[cell] = placed[0]
    return result


def inductor_name(cell):
    """lin for spiral_lin; refuses a cell that names no inductor of the top level."""
    name = cell.lower().rsplit("_", 1)[-1]
    if name not in INDUCTORS:
        raise SpiralError(f"{cell} names none of the inductors {', '.join(INDUCTORS)}")
    return name


def top_inductors(text):
    """Nodes and inductance of each inductor's ind_q15 line of circuits/lna.spice."""
    found = {}
    for line in spice_lines(text):
        match = re.match(r"^x(\w+)\s+(\S+)\s+(\S+)\s+ind_q15\s+l=(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1).lower() in INDUCTORS:
            found[match.group(1).lower()] = (match.group(2).lower(), match.group(3).lower(), match.group(4))
    missing = set(INDUCTORS) - set(found)
    if missing:
        raise SpiralError(f"{TOP_LEVEL.name}: no ind_q15 line for {', '.join(sorted(missing))}")
    return found


def dotted_ends(text):
    """The first-named node of each inductor, and its other node."""
    return {name: (first, second) for name, (first, second, _) in top_inductors(text).items()}


def design_inductance(text):
    """The inductance (H) of each inductor of the top level."""
    return {name: henries(value) for name, (_, _, value) in top_inductors(text).items()}


def core_routes(top_text, routes_text):
    """Series L (H) and R (ohm) of the core's own route estimates at each inductor's ends.

    circuits/lna.spice puts the estimates of the routes inside the core in
    series with its inductors. Magic extracts no inductance, so the macro
    carries the same estimates in series with each drawn spiral.
    """
    nodes = {name: {first, second} for name, (first, second) in dotted_ends(top_text).items()}
    # A route is an lroute_NAME and rroute_NAME pair in series, which
    # belongs to the inductor that either of its elements touches
    elements = {}
    for line in spice_lines(routes_text):
        words = line.split()
        match = re.match(r"^([lr])route_(\w+)$", words[0], re.IGNORECASE) if len(words) == 4 else None
        if match:
            kind, route = match.group(1).lower(), match.group(2).lower()
            elements.setdefault(route, []).append((kind, {words[1].lower(), words[2].lower()}, words[3]))
    found = {name: [0.0, 0.0] for name in nodes}
    for route, parts in elements.items():
        touched = set().union(*(ends for _, ends, _ in parts))
        owners = [name for name, pair in nodes.items() if touched & pair]
        if len(owners) > 1:
            raise SpiralError(f"{ROUTES.name}: route {route} joins {' and '.join(owners)}")
        for kind, _, value in parts if owners else ():
            found[owners[0]][0 if kind == "l" else 1] += henries(value)
    return {name: tuple(value) for name, value in found.items()}


def henries(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except ValueError:
        raise SpiralError(f"{TOP_LEVEL.name}: inductance {text} is no number") from None


def record_rows(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def thresholds(thresholds_csv=THRESHOLDS, pairs_csv=PAIRS_RECORD):
    """Threshold k by (pair, sign) from the coupling record.

    Pairs with L_D2 take threshold_k of coupling_thresholds.csv, which is
    the k at which K crossed 1 or, with status beyond, the largest k run
    with K above 1. The stage-one pairs take the k that coupling.csv ran
    them at, once every least K there is above 1.
    """
    result = {}
    for row in record_rows(thresholds_csv):
        result[(row["pair"], row["sign"])] = float(row["threshold_k"])
    pattern = re.compile(r"^k_min_(\w+?_\w+?)_([pm])(\d{4})_(high|low)$")
    seen = {}
    for row in record_rows(pairs_csv):
        match = pattern.match(row["figure"])
        if not match:
            continue
        pair, sign, digits, _ = match.groups()
        key = (pair, "+" if sign == "p" else "-")
        k = int(digits) * 1e-4 * (1 if sign == "p" else -1)
        seen.setdefault(key, []).append((k, float(row["value"])))
    for one, other in STAGE_ONE_PAIRS:
        for sign in "+-":
            runs = seen.get((f"{one}_{other}", sign))
            if not runs:
                raise SpiralError(f"{pairs_csv}: no run of {one}_{other} at sign {sign}")
            if min(value for _, value in runs) <= 1 or len({k for k, _ in runs}) != 1:
                raise SpiralError(f"{pairs_csv}: {one}_{other} at sign {sign} did not hold K above 1 at one k")
            result[(f"{one}_{other}", sign)] = runs[0][0]
    return result


# ----------------------------------------------------------------------------
# The spiral model's inductance
# ----------------------------------------------------------------------------

def model_inductance(params, folder, model=SPIRAL_MODEL):
    """lspiral (H) of circuits/spiral.spice for each name in PARAMS, by one ngspice run."""
    from lna import spice

    lines = ["spiral inductances", f'.include "{Path(model).resolve()}"']
    for name, p in params.items():
        lines += [f"x{name} n{name} 0 0 inductor2 {instance_parameters(p)}", f"i{name} 0 n{name} dc 0"]
    lines += [".control", "op"]
    lines += [f"let l_{name} = @l.x{name}.lspiral[inductance]" for name in params]
    lines += [f"print l_{name}" for name in params]
    lines += ["quit", ".endc", ".end", ""]
    try:
        result = spice.run("\n".join(lines), str(folder), "spirals_model",
                           require=[f"l_{name}" for name in params])
    except spice.SimulationError as error:
        raise SpiralError(f"ngspice on {model}: {error}") from None
    return {name: result.values[f"l_{name}"] for name in params}


def instance_parameters(params):
    return f"w={params['w']:g}u s={params['s']:g}u d={params['d']:g}u nr_r={params['turns']}"


# ----------------------------------------------------------------------------
# Putting it together
# ----------------------------------------------------------------------------

def analyse(gds, netlist, folder, top_name=None):
    """Everything the outputs need, as (spiral rows, pair rows)."""
    macro = trace(read_macro(gds, top_name))
    boxes = black_boxes(Path(netlist).read_text(), [spiral.cell for spiral in macro.spirals])
    ends = dotted_ends(TOP_LEVEL.read_text())
    design = design_inductance(TOP_LEVEL.read_text())
    routes = core_routes(TOP_LEVEL.read_text(), ROUTES.read_text())
    limits = thresholds()
    tool = routes_tool()

    spirals = sorted(macro.spirals, key=lambda spiral: INDUCTORS.index(inductor_name(spiral.cell)))
    names = [inductor_name(spiral.cell) for spiral in spirals]
    inductance = model_inductance({name: spiral.params for name, spiral in zip(names, spirals)}, folder)

    rows = []
    for name, spiral in zip(names, spirals):
        instance, net_la, net_lb = boxes[spiral.cell]
        dotted, other = ends[name]
        if net_la == dotted:
            sense = 1
        elif net_lb == dotted:
            sense = -1
        else:
            raise SpiralError(f"netlist: {instance} joins {net_la} and {net_lb}, neither of which is "
                              f"{dotted}, the dotted end of x{name} in {TOP_LEVEL.name}")
        length, lead_l, lead_r = lead_estimate(spiral.leads, tool)
        p = spiral.params
        rows.append({"kind": "spiral", "name": name, "cell": spiral.cell, "instance": instance,
                     "net_la": net_la, "net_lb": net_lb, "w_um": p["w"], "s_um": p["s"],
                     "d_um": p["d"], "turns": p["turns"], "orientation": spiral.orientation,
                     "lead_length_um": length, "lead_l_ph": lead_l * 1e12, "lead_r_ohm": lead_r,
                     "model_l_ph": inductance[name] * 1e12,
                     "total_l_ph": (inductance[name] + lead_l) * 1e12,
                     "design_l_ph": design[name] * 1e12,
                     "route_l_ph": routes[name][0] * 1e12, "route_r_ohm": routes[name][1],
                     "l_error_pct": ((inductance[name] + lead_l) / design[name] - 1) * 100,
                     "_sense": sense, "_spiral": spiral})

    pairs = []
    cut = {row["name"]: segments(row["_spiral"].path) for row in rows}
    for a in range(len(rows)):
        for b in range(a + 1, len(rows)):
            one, two = rows[a], rows[b]
            pair = f"{one['name']}_{two['name']}"
            mutual_h = neumann(cut[one["name"]], cut[two["name"]])
            k = mutual_h / math.sqrt(element(one) * element(two))
            k_record = k * one["_sense"] * two["_sense"]
            sign = "+" if k_record >= 0 else "-"
            limit = limits.get((pair, sign))
            pairs.append({"kind": "pair", "name": pair, "cell": f"{one['cell']} {two['cell']}",
                          "instance": f"{one['instance']} {two['instance']}",
                          "m_ph": mutual_h * 1e12, "k": k, "k_record": k_record, "sign": sign,
                          "threshold_k": limit,
                          "ratio": abs(k_record) / abs(limit) if limit else None,
                          "_one": one, "_two": two})
    return rows, pairs


def element(row):
    """The inductance (H) of the spiral's element in the model: spiral, leads and core routes."""
    return (row["total_l_ph"] + row["route_l_ph"]) * 1e-12


COLUMNS = ["kind", "name", "cell", "instance", "net_la", "net_lb", "w_um", "s_um", "d_um", "turns",
           "orientation", "lead_length_um", "lead_l_ph", "lead_r_ohm", "model_l_ph", "total_l_ph",
           "design_l_ph", "l_error_pct", "route_l_ph", "route_r_ohm", "m_ph", "k", "k_record", "sign", "threshold_k", "ratio"]

FORMATS = {"w_um": "{:g}", "s_um": "{:g}", "d_um": "{:g}", "lead_length_um": "{:.2f}",
           "lead_l_ph": "{:.3f}", "lead_r_ohm": "{:.4f}", "model_l_ph": "{:.2f}",
           "total_l_ph": "{:.2f}", "design_l_ph": "{:.2f}", "l_error_pct": "{:.2f}",
           "route_l_ph": "{:.2f}", "route_r_ohm": "{:.3f}", "m_ph": "{:.4f}", "k": "{:.6g}", "k_record": "{:.6g}",
           "threshold_k": "{:.6g}", "ratio": "{:.4f}"}


def cell_text(row, column):
    value = row.get(column)
    if value is None:
        return ""
    return FORMATS.get(column, "{}").format(value)


def spirals_spice(rows, gds, netlist):
    lines = ["* ----------------------------------------------------------------------------",
             "* spirals.spice  Drawn spirals of the macro with the macro's own leads",
             "* ----------------------------------------------------------------------------",
             "",
             f"* Generated by lna/spirals.py from {gds} and {netlist}.",
             "* Each spiral cell stands as the kit's inductor2 model with the parameters",
             "* of its PCell label (needs circuits/spiral.spice ahead of it). lead and",
             "* rlead are the macro's own leads from its pins to the core pins (Grover's",
             "* bar for each straight piece with the Neumann mutuals between pieces, and",
             "* the resistance at 27 GHz of tools/gen_routes.py, TopVia2 cuts left out),",
             "* plus the estimates of the core's own routes at those pins that",
             "* circuits/routes.spice gives the top level.",
             ""]
    for row in rows:
        spiral = row["_spiral"]
        lines += [f".subckt {spiral.cell} la lb sub",
                  f"xind la lb sub inductor2 {instance_parameters(spiral.params)} "
                  f"lead={row['lead_l_ph'] + row['route_l_ph']:.3f}p "
                  f"rlead={row['lead_r_ohm'] + row['route_r_ohm']:.4f}",
                  f".ends {spiral.cell}",
                  ""]
    return "\n".join(lines)


def coupling_spice(pairs, gds, netlist):
    lines = ["* ----------------------------------------------------------------------------",
             "* coupling.spice  Coupling of the drawn spirals of the macro",
             "* ----------------------------------------------------------------------------",
             "",
             f"* Generated by lna/spirals.py from {gds} and {netlist}.",
             f"* k = M / sqrt(L1 L2): M by a Neumann sum over each spiral's path from core",
             "* pin to core pin, closed across the core pins, and L the lspiral of",
             "* circuits/spiral.spice with the leads. The dotted end of each lspiral is its la, the",
             f"* spiral's LA pin. For the top level of a bench with the macro as {MACRO_INSTANCE}.",
             ""]
    for pair in pairs:
        one, two = pair["_one"], pair["_two"]
        lines.append(f"k_{pair['name']} l.{MACRO_INSTANCE}.{one['instance']}.xind.lspiral "
                     f"l.{MACRO_INSTANCE}.{two['instance']}.xind.lspiral {pair['k']:.6g}")
    return "\n".join(lines) + "\n"


def spirals_csv(rows, pairs, gds, netlist, path):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Written by lna/spirals.py from {gds} and {netlist}. k has the dotted end of "
                     "each spiral at LA; k_record at its first-named node in circuits/lna.spice, "
                     "the convention of doc/records/coupling_thresholds.csv; ratio is "
                     "|k_record|/|threshold_k| at the sign of k_record; orientation is KLayout's "
                     "(r0 to r270 turned counter-clockwise, m0 to m135 mirrored).\n")
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows + pairs:
            writer.writerow([cell_text(row, column) for column in COLUMNS])


def table(rows, pairs):
    spiral_columns = ["name", "cell", "instance", "net_la", "net_lb", "w_um", "s_um", "d_um", "turns",
                      "orientation", "lead_length_um", "lead_l_ph", "lead_r_ohm", "model_l_ph",
                      "total_l_ph", "design_l_ph", "l_error_pct"]
    pair_columns = ["name", "m_ph", "k", "k_record", "sign", "threshold_k", "ratio"]
    text = []
    for columns, items in ((spiral_columns, rows), (pair_columns, pairs)):
        cells = [columns] + [[cell_text(item, column) for column in columns] for item in items]
        widths = [max(len(line[i]) for line in cells) for i in range(len(columns))]
        text += ["  ".join(value.ljust(width) for value, width in zip(line, widths)).rstrip()
                 for line in cells]
        text.append("")
    ratios = [pair["ratio"] for pair in pairs if pair["ratio"] is not None]
    text.append(f"ratio_max = {max(ratios):.4f}" if ratios else "ratio_max = none")
    text.append(f"l_error_max_pct = {max(abs(row['l_error_pct']) for row in rows):.3f}")
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="lna.spirals", description="Couple the drawn spirals of the macro and write their SPICE.")
    parser.add_argument("gds", help="the built macro, e.g. build/layout/lna_macro.gds")
    parser.add_argument("netlist", help="the macro's extracted netlist with the spirals as black boxes")
    parser.add_argument("outdir", help="folder for spirals.spice, coupling.spice and spirals.csv")
    parser.add_argument("--top", help="the macro's cell, if the GDS has more than one top cell")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.outdir)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rows, pairs = analyse(arguments.gds, arguments.netlist, folder, arguments.top)
    except (SpiralError, OSError) as error:
        raise SystemExit(f"lna.spirals: {error}")
    (folder / "spirals.spice").write_text(spirals_spice(rows, arguments.gds, arguments.netlist))
    (folder / "coupling.spice").write_text(coupling_spice(pairs, arguments.gds, arguments.netlist))
    spirals_csv(rows, pairs, arguments.gds, arguments.netlist, folder / "spirals.csv")
    print(table(rows, pairs))


if __name__ == "__main__":
    main()
