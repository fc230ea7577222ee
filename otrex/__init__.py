"""OTREX: a 5-6 GHz receive front end on IHP SG13G2 - sizing, benches and checks driving ngspice/KLayout."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
SPEC_DIR = ROOT / "spec"
REPORTS = ROOT / "reports"
BLOCKS = ROOT / "blocks"
#: the project's reference documents (shared/seeds beside the checkout); OTREX_SEEDS overrides
import os as _os

SEEDS = Path(_os.environ.get("OTREX_SEEDS", ROOT.parent / "shared" / "seeds"))
