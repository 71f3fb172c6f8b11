# ----------------------------------------------------------------------------
# macro_inputs.py  LEF and netlist test inputs, written out at test time
# ----------------------------------------------------------------------------

import atexit
import shutil
import tempfile
from functools import lru_cache
from pathlib import Path

# Typed to look like Magic's abstracts and extraction of the macro, and
# written byte for byte, so that no abstract or extraction is committed.
TEXTS = {
    "macro_spiral.lef": '# ----------------------------------------------------------------------------\n# macro_spiral.lef  Spiral abstract with pins on both top metals\n# ----------------------------------------------------------------------------\nVERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\nMACRO spiral_lin\n  CLASS BLOCK ;\n  FOREIGN spiral_lin ;\n  ORIGIN 58.120 1.000 ;\n  SIZE 116.240 BY 117.240 ;\n  PIN LA\n    PORT\n      LAYER TopMetal1 ;\n        RECT -3.050 -1.000 -1.050 1.000 ;\n    END\n  END LA\n  PIN LB\n    PORT\n      LAYER TopMetal2 ;\n        RECT 1.050 -1.000 3.050 1.000 ;\n    END\n  END LB\n  OBS\n      LAYER Metal1 ;\n        POLYGON -24.070 116.240 -24.070 82.190 -58.120 82.190 ;\n        RECT -24.070 82.190 24.070 116.240 ;\n      LAYER TopMetal1 ;\n        RECT -3.050 1.000 -1.050 36.100 ;\n        RECT 1.050 1.000 3.050 36.100 ;\n      LAYER TopMetal2 ;\n        RECT -9.945 34.100 -1.050 36.100 ;\n        POLYGON 24.070 34.050 58.120 34.050 24.070 0.000 ;\n      LAYER TopVia2 ;\n        RECT -2.950 -0.900 -1.150 0.900 ;\n  END\nEND spiral_lin\nEND LIBRARY\n',
    "macro_core.lef": '# ----------------------------------------------------------------------------\n# macro_core.lef  Core abstract with a split supply pin\n# ----------------------------------------------------------------------------\nVERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\nMACRO lna_core\n  CLASS BLOCK ;\n  FOREIGN lna_core ;\n  ORIGIN 0.000 119.735 ;\n  SIZE 184.300 BY 171.500 ;\n  PIN rfin\n    PORT\n      LAYER TopMetal1 ;\n        RECT 0.000 14.500 6.620 17.500 ;\n    END\n  END rfin\n  PIN base\n    ANTENNAGATEAREA 106.669594 ;\n    PORT\n      LAYER TopMetal2 ;\n        RECT 0.000 4.600 53.220 7.600 ;\n    END\n  END base\n  PIN vss\n    ANTENNAGATEAREA 152.000000 ;\n    ANTENNADIFFAREA 378.679504 ;\n    PORT\n      LAYER Metal1 ;\n        RECT 134.300 -12.235 138.300 -11.635 ;\n      LAYER Metal5 ;\n        RECT 120.000 -119.735 184.300 -110.735 ;\n    END\n  END vss\n  OBS\n      LAYER Metal1 ;\n        RECT 0.000 -119.735 184.300 51.765 ;\n  END\nEND lna_core\nEND LIBRARY\n',
    "macro_magic.spice": '* ----------------------------------------------------------------------------\n* macro_magic.spice  Black-box extraction of a two-spiral macro\n* ----------------------------------------------------------------------------\n* NGSPICE file created from lna_macro.ext - technology: ihp-sg13g2\n\n* Black-box entry subcircuit for spiral_lin abstract view\n.subckt spiral_lin LA LB\n.ends\n\n* Black-box entry subcircuit for spiral_ls1 abstract view\n.subckt spiral_ls1 LA LB\n.ends\n\n* Black-box entry subcircuit for lna_core abstract view\n.subckt lna_core rfin feed base emit vss vbias\n+ rfout\n.ends\n\n.subckt lna_macro rfin rfout vss\nXlin base feed spiral_lin\nXls1 vss emit spiral_ls1\nXcore rfin feed base emit vss core/vbias\n+ rfout lna_core\nC0 rfout sub 0.26242f\nC1 emit sub 3.33668f\nC2 vss sub 4.07392f\nC3 feed base 0.01433f\n.ends\n\n',
    "macro_core_schematic.spice": '* ----------------------------------------------------------------------------\n* macro_core_schematic.spice  Core ports in schematic order\n* ----------------------------------------------------------------------------\n.subckt lna_stage1 rfin feed base emit coll vbias vdd1 vss\n.ends lna_stage1\n\n.subckt lna_core rfin rfout feed base emit vbias vss\n*.PININFO rfin:B rfout:B feed:B base:B emit:B vbias:B vss:B\nxs1 rfin feed base emit coll vbias vdd1 vss lna_stage1\n.ends lna_core\n',
}


@lru_cache(maxsize=None)
def folder():
    """A temporary folder holding every case, made once a test session."""
    path = Path(tempfile.mkdtemp(prefix="macro_cases_"))
    atexit.register(shutil.rmtree, path, True)
    for name, text in TEXTS.items():
        (path / name).write_text(text)
    return path
