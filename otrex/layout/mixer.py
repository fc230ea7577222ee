"""`python -m otrex.layout.mixer [--only all|layout|drc|lvs] [--fault F]`: the otrex_mixer layout
(blocks/mixer/layout.py) -> build/layout/mixer/{otrex_mixer.gds, otrex_mixer.cdl, drc/, lvs/, verdict.json}.
Exit 0 clean, 1 DRC items or LVS mismatch, 2 a tool run gave no readable report (same command shape as
otrex.layout.lna, so the Makefile layout/drc/lvs targets can call both)."""
from __future__ import annotations

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load_block():
    """blocks/mixer/layout.py as a module."""
    from . import load_block_script
    return load_block_script("mixer")


def main(argv=None) -> int:
    return load_block().main(argv)


if __name__ == "__main__":
    sys.exit(main())
