# ----------------------------------------------------------------------------
# conftest.py  Import paths for the lna package and test inputs
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")

# The Touchstone cases are written out by tests/cases/touchstone.py
for folder in (ROOT, CASES):
    if folder not in sys.path:
        sys.path.insert(0, folder)
