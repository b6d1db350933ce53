"""Test setup."""

import sys
from pathlib import Path

# Import bandgap from the work tree without installing it
ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
