"""Test set-up: import hone from this checkout."""

import sys
from pathlib import Path

# Put the project root first, because the package is not installed
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
