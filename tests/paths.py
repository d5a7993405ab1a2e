# ---------------------------------------------------------------------------
# paths.py  project, kit and netlist paths shared by the tests
# ---------------------------------------------------------------------------

import os
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests/cases"
KIT        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COMPARATOR = ROOT / "build/spice/comparator.spice"
