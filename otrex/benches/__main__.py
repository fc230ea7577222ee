"""python -m otrex.benches --corners typ|signoff|short|long|<name,name> [--only lna,mixer] [--short]"""
import argparse
import importlib
import inspect
import sys
import traceback

from . import RESULTS, bench_names, write_results
from .. import corners as _corners
from ..blocks import BlockError


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="OTREX block benches over corners")
    ap.add_argument("--corners", default="typ", help="typ, signoff (CI: each bench at its sign-off corners), short, long, or corner "
                    "names separated by commas (spec/corners.toml)")
    ap.add_argument("--only", default="", help="comma-separated benches (default: all that exist)")
    ap.add_argument("--short", action="store_true", help="CI forms (fewer points, fewer Monte Carlo runs)")
    a = ap.parse_args(argv)
    try:
        cs_all = _corners.corner_set(a.corners)
        names = [n for n in (a.only.split(",") if a.only else bench_names()) if n]
        # the sign-off set: each bench at its own sign-off corners (spec/corners.toml [signoff], else sets.signoff)
        sets = {n: ([_corners.get(c) for c in _corners.signoff_corners(n)] if a.corners == "signoff" else cs_all)
                for n in names}
    except (_corners.UnknownCorner, BlockError) as e:
        print(f"benches: {e}", file=sys.stderr)
        return 2
    failed = []
    for n in names:
        try:
            mod = importlib.import_module(f"otrex.benches.{n}")
        except ModuleNotFoundError as e:
            if e.name == f"otrex.benches.{n}":
                print(f"benches: {n}: no bench module yet (no blocks/<block>/bench*.py gives it; its spec rows stay "
                      "'missing')")
                continue
            raise
        try:
            cs = sets[n]
            # a bench whose form depends on the corner set (the LNA's two-tone spacings: the datasheet form at
            # --corners long) takes it as corner_set
            kw = {"corner_set": a.corners} if "corner_set" in inspect.signature(mod.run).parameters else {}
            data = mod.run(cs, short=a.short or a.corners != "long", **kw)
        except Exception:  # a failed bench proves nothing: record it and fail
            traceback.print_exc()
            failed.append(n)
            (RESULTS / f"{n}.json").unlink(missing_ok=True)
            continue
        p = write_results(n, a.corners, cs, data)
        print(f"benches: {n}: {len(data.get('rows', []))} results -> {p}")
    if failed:
        print(f"benches: FAILED to run: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
