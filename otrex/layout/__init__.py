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


def report_verdict(v: dict, only: str, vf: Path, detail_lines: int = 20) -> int:
    """Print a DRC/LVS verdict (the LNA's and the tile's `check()` form) and give the exit code: 2 when a tool run
    gave no readable report, 1 on DRC items (kit deck or our TM2.bR check), an LVS mismatch, or a partial run
    (`only` drc/lvs) whose one check failed; 0 when clean."""
    if "drc" in v:
        d = v["drc"]
        print("DRC:", "error: " + d["error"] if "error" in d else f"{d['count']} items {d['by_rule']}")
        if "tm2_bR" in v:
            t = v["tm2_bR"]
            print("TM2.bR (own check):", "error: " + t["error"] if "error" in t else f"{t['count']} violations")
    if "lvs" in v:
        lv = v["lvs"]
        print("LVS:", "error: " + lv["error"] if "error" in lv else ("match" if lv["passed"] else "MISMATCH"))
        for ln in lv.get("detail", [])[:detail_lines]:
            print("   ", ln)
    print(f"verdict {'PASS' if v['passed'] else 'FAIL'} -> {vf}")
    if v["errors"]:
        return 2
    if only == "drc":
        return 0 if v["drc"]["passed"] and v.get("tm2_bR", {"passed": True})["passed"] else 1
    if only == "lvs":
        return 0 if v["lvs"]["passed"] else 1
    return 0 if v["passed"] else 1
