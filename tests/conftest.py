# ------------------------------------------------------------------------------
# conftest.py  measurement scripts on the import path
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

# the scripts import their shared reader as signoff runs them, from scripts/
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
