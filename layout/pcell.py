# ----------------------------------------------------------------------------
# pcell.py  Writes one kit PCell to its own GDS
# ----------------------------------------------------------------------------

import os
import sys

KIT_PYTHON = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the library SG13_dev


def write(name, device, parameters):
    """Draw DEVICE with PARAMETERS as the single cell NAME in NAME.gds."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(device, "SG13_dev", parameters)
    if variant is None:
        raise SystemExit(f"the kit has no PCell {device}")
    top = layout.create_cell(name)
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        raise SystemExit(f"{device} {parameters} drew nothing")
    layout.write(f"{name}.gds")
    box = top.bbox()
    print(f"{name} {box.left * 1e-3:.3f} {box.bottom * 1e-3:.3f} {box.right * 1e-3:.3f} {box.top * 1e-3:.3f}")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: pcell.py NAME DEVICE [KEY=VALUE ...]")
    parameters = {}
    for word in argv[2:]:
        key, separator, value = word.partition("=")
        if not separator:
            raise SystemExit(f"parameter {word} has no value")
        parameters[key] = int(value) if value.isdigit() else value
    write(argv[0], argv[1], parameters)


if __name__ == "__main__":
    main(sys.argv[1:])
