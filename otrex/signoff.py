"""The CI sign-off (make signoff, run by make test): every spec row judged at the sign-off corners and after
extraction, with the not-yet-met list printed.

    python -m otrex.signoff [--list]

Steps (each a flow command of its own, run in this order; the corners come from spec/corners.toml):
  benches     every block bench at sets.signoff (typical, wcs 1.6 V 125 C, bcs 2.0 V -40 C, the SOA stress corners)
  montecarlo  short fixed-seed Monte Carlo (20 runs at typical): the yield rows
  layout      the layouts of the blocks with a bench after extraction (blocks/<block>/bench_pex.py: the LNA, the
              mixer), the inputs of the extraction
  extracted   those blocks on their extracted netlists at the corners of [signoff] (lna_pex, mixer_pex)
  lnacheck    every per-corner LNA figure of lna.json and lna_pex.json against an independent simulation (its own
              deck, analyses, grids and post-processing: otrex/lnacheck.py); a disagreement fails the sign-off
  crosscheck  the same for the other blocks: every blocks/<block>/check.py against its results files
              (otrex/crosscheck.py); a disagreement fails the sign-off
  tile        the front-end tile: kit DRC + LVS, the area row
  spec        the spec check with --signoff: a row missing at a sign-off corner fails; the not-yet-met list is printed

A step that fails does not stop the others (its results are missing, so the spec check fails them), and the spec
check always runs last, so that CI prints every verdict. The exit code is non-zero when any step failed.
Each step's wall time is printed (the README records the measured CI time).
"""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import ROOT
from . import blocks as _blocks

MC_RUNS = 20


def steps() -> list[tuple[str, list[str]]]:
    """The sign-off's steps; the extracted blocks are the block folders with a bench_pex.py (otrex.blocks)."""
    pex = [b for b in _blocks.discover() if b.pex_benches]
    return [
        ("benches", ["-m", "otrex.benches", "--corners", "signoff", "--short"]),
        ("montecarlo", ["-m", "otrex.montecarlo", "--runs", str(MC_RUNS)]),
        *[("layout", ["-m", "otrex.flow", "layout", b.name, "--only", "layout"]) for b in pex],
        ("extracted", ["-m", "otrex.benches", "--corners", "signoff", "--only",
                       ",".join(n for b in pex for n in b.pex_benches)]),
        ("lnacheck", ["-m", "otrex.lnacheck", "--only", "lna,lna_pex"]),
        ("crosscheck", ["-m", "otrex.crosscheck"]),
        ("tile", ["-m", "otrex.layout.tile"]),
    ]


STEPS = steps()
SPEC = ("spec", ["-m", "otrex.spec", "--signoff"])
#: steps that need nothing of each other, only the extracted netlists and the results before them: started together,
#: each bounding its own tool processes by otrex.runs.cores(), so that the last long decks of one do not leave cores
#: idle (measured on 2 cores: lnacheck 210 s, crosscheck 569 s, tile 103 s one after another). Their output is
#: printed step by step once each ends.
TOGETHER = ("lnacheck", "crosscheck", "tile")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--list", action="store_true", help="print the steps and exit")
    a = ap.parse_args(argv)
    steps = STEPS + [SPEC]
    if a.list:
        for name, args in steps:
            print(f"{name:11} python {' '.join(args)}")
        return 0
    failed, times = [], []
    t_all = time.monotonic()
    i = 0
    while i < len(steps):
        group = [steps[i]]
        while steps[i][0] in TOGETHER and i + len(group) < len(steps) and steps[i + len(group)][0] in TOGETHER:
            group.append(steps[i + len(group)])
        i += len(group)
        if len(group) == 1:
            name, args = group[0]
            print(f"\n== signoff: {name}: python {' '.join(args)}", flush=True)
            t0 = time.monotonic()
            rc = subprocess.run([sys.executable, *args], cwd=ROOT).returncode
            times.append((name, " ".join(args[1:3]), time.monotonic() - t0, rc))
        else:
            print(f"\n== signoff: {', '.join(n for n, _ in group)} together", flush=True)
            t0 = time.monotonic()
            with tempfile.TemporaryDirectory() as tmp:
                procs = []
                for name, args in group:
                    log = open(Path(tmp) / f"{name}.log", "w+")
                    procs.append((name, args, log, subprocess.Popen([sys.executable, *args], cwd=ROOT, stdout=log,
                                                                     stderr=subprocess.STDOUT)))
                for name, args, log, p in procs:
                    rc = p.wait()
                    times.append((name, " ".join(args[1:3]), time.monotonic() - t0, rc))
                    log.seek(0)
                    print(f"\n== signoff: {name}: python {' '.join(args)}\n{log.read()}", flush=True)
                    log.close()
        for name, args in group:
            rc = next(r for n, _, _, r in reversed(times) if n == name)
            if rc != 0:
                failed.append(f"{name} ({' '.join(args[1:])}: exit {rc})")
    print("\n== signoff: steps (wall time)")
    for name, what, dt, rc in times:
        print(f"  {name:11} {what:32} {dt:7.1f} s  {'ok' if rc == 0 else f'exit {rc}'}")
    print(f"  {'total':11} {'':32} {time.monotonic() - t_all:7.1f} s")
    if failed:
        print("signoff: FAILED: " + "; ".join(failed), file=sys.stderr)
        return 1
    print("signoff: every spec row met at the sign-off corners and after extraction, or on the not-yet-met list")
    return 0


if __name__ == "__main__":
    sys.exit(main())
