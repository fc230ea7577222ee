"""Physical layout of OTREX blocks: kit PCells, routing helpers, LVS schematics, the block and tile commands."""
from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def load_block_script(block: str):
    """blocks/<block>/layout.py as a fresh module (a script in the block folder, not part of the package). It is
    entered in sys.modules before it runs: dataclasses in a module with postponed annotations look their module up
    there (without it, loading blocks/bias/layout.py fails on a clean checkout)."""
    name = f"otrex_{block}_layout"
    path = ROOT / "blocks" / block / "layout.py"
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing: the {block} block has no layout script")
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod
    try:
        spec.loader.exec_module(mod)
    except BaseException:
        del sys.modules[name]
        raise
    return mod
