"""Where the IHP SG13G2 kit and the tools are; stops with a clear message when one is missing.

`python -m otrex.kit` is `make guard`: it checks the kit, ngspice 45, KLayout, Magic, OpenVAF, xschem and the kit
Python (the interpreter that runs the kit's DRC/LVS scripts, with the modules those scripts import), prints one line
per item and, for each missing one, what fixes it; exit 1 when something is missing. `--debian` prints the Debian
packages that provide missing tools (used by .ci/run, which installs them). This module needs only the standard
library, so .ci/run can ask it before the project's .venv exists.
"""
from __future__ import annotations

import ast
import functools
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ToolMissing(RuntimeError):
    """A kit file or a tool the flow needs is not on this machine."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit() -> Path:
    """Root of the ihp-sg13g2 kit; raises ToolMissing naming the fix."""
    k = pdk_root() / "ihp-sg13g2"
    if not (k / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise ToolMissing(
            f"IHP SG13G2 kit not found at {k} (no libs.tech/ngspice/.spiceinit). "
            "Install the open PDK and set PDK_ROOT to the folder that holds ihp-sg13g2.")
    return k


def spiceinit() -> Path:
    return kit() / "libs.tech" / "ngspice" / ".spiceinit"


def tool(name: str) -> str:
    """Absolute path of an executable on PATH, or ToolMissing naming it."""
    p = shutil.which(name)
    if p is None:
        t = TOOLS.get(name)
        raise ToolMissing(f"'{name}' is not on PATH: " + (t.fix if t else "install it or add it to PATH") +
                          " (make guard checks every tool)")
    return p


def spice_env() -> dict:
    """Environment for ngspice with the kit's .spiceinit: the machine sets PDK=sky130A, the kit needs ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    return env


# ---------------------------------------------------------------------------------------------- tools
@dataclass(frozen=True)
class Tool:
    name: str                 # the executable
    why: str                  # what the flow uses it for
    fix: str                  # what installs it
    version: tuple = ()       # arguments that print its version (nothing: presence only)
    need: str = ""            # regular expression the version output must match ("" = any)
    debian: str = ""          # the Debian package that provides it ("" = none does)
    debian_version: str = ""  # the package version it must have (prefix; "" = any)


NGSPICE_MAJOR = 45
#: The tools `make guard` checks. Debian trixie (this machine's release, `apt-cache policy`) offers ngspice 44.2, not
#: 45, and no package of Magic or OpenVAF; KLayout and xschem are there. Version queries end at once (they print and
#: exit before any window or console is opened); no limit in seconds is set on them.
TOOLS = {t.name: t for t in (
    Tool("ngspice", f"every bench, whose figures were measured with ngspice {NGSPICE_MAJOR}",
         f"build ngspice {NGSPICE_MAJOR} from its source release, with OSDI (the kit's PSP and r3_cmc models are "
         "OSDI), and put it on PATH ahead of any other ngspice",
         ("--version",), rf"\bngspice-{NGSPICE_MAJOR}\b", "ngspice", str(NGSPICE_MAJOR)),
    Tool("klayout", "layout generation, kit DRC and LVS", "apt-get install klayout (or a KLayout >= 0.30 build on PATH)",
         ("-b", "-v"), r"KLayout\s+\d", "klayout"),
    Tool("magic", "wire capacitance of the extraction (otrex/pex.py)",
         "build Magic 8.3 from its source release (./configure && make && make install) and put it on PATH",
         ("--version",), r"^\s*8\.3\.\d+"),
    Tool("openvaf", "compiling the kit's Verilog-A models into the .osdi files ngspice loads",
         "install OpenVAF (the openvaf-reloaded release binary) on PATH", ("--version",), r"(?i)openvaf"),
    Tool("xschem", "the blocks' schematics, drawn with the kit's xschem symbols", "apt-get install xschem",
         ("--version",), r"(?i)xschem\s+v?\d", "xschem"),
)}


def check_tool(t: Tool) -> str | None:
    """None when the tool is there (and of the version needed), else the problem and its fix."""
    p = shutil.which(t.name)
    if p is None:
        return f"{t.name}: not on PATH; needed for {t.why}. Fix: {t.fix}"
    if t.version:
        r = subprocess.run([p, *t.version], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        out = (r.stdout + "\n" + r.stderr).strip()
        if t.need and not re.search(t.need, out, re.M):
            first = out.splitlines()[0] if out else f"nothing (exit {r.returncode})"
            return f"{t.name}: {p} says '{first[:80]}', expected /{t.need}/; needed for {t.why}. Fix: {t.fix}"
    return None


def version_line(t: Tool) -> str:
    p = shutil.which(t.name)
    if not t.version or p is None:
        return p or ""
    r = subprocess.run([p, *t.version], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    lines = [ln.strip(" *") for ln in (r.stdout + "\n" + r.stderr).splitlines() if ln.strip(" *")]
    hit = [ln for ln in lines if t.need and re.search(t.need, ln)]
    return f"{p} ({(hit or lines or [''])[0][:60]})"


# ---------------------------------------------------------------------------------------------- kit Python
def kit_scripts() -> list[Path]:
    return [kit() / "libs.tech/klayout/tech/drc/run_drc.py", kit() / "libs.tech/klayout/tech/lvs/run_lvs.py"]


def kit_script_modules() -> list[str]:
    """The modules (top-level names, outside the standard library) that the kit's run_drc.py and run_lvs.py import,
    read from the scripts themselves, klayout always among them. This kit version imports only klayout (measured);
    older ones imported pandas, yaml and docopt too, and are then checked for them."""
    mods = {"klayout"}
    for f in kit_scripts():
        if not f.is_file():
            raise ToolMissing(f"{f} missing: the kit's DRC/LVS scripts are not where the kit keeps them (PDK_ROOT?)")
        for node in ast.walk(ast.parse(f.read_text())):
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names = [node.module]
            else:
                continue
            for n in names:
                top = n.split(".")[0]
                if top not in sys.stdlib_module_names and not (f.parent / f"{top}.py").is_file():
                    mods.add(top)
    return sorted(mods)


#: pip names of modules whose import name differs
PIP_NAME = {"yaml": "pyyaml"}


def kit_python_candidates() -> list[tuple[str, str]]:
    """[(source, path)] in order: $OTREX_KIT_PYTHON, $PYTHON_EXE (set on the EDA machines), /opt/eda/bin/python,
    the project's .venv python (it has klayout)."""
    return [(src, p) for src, p in (("OTREX_KIT_PYTHON", os.environ.get("OTREX_KIT_PYTHON")),
                                    ("PYTHON_EXE", os.environ.get("PYTHON_EXE")),
                                    ("/opt/eda/bin/python", "/opt/eda/bin/python"),
                                    ("the project's .venv", str(ROOT / ".venv" / "bin" / "python"))) if p]


@functools.lru_cache(maxsize=None)
def missing_modules(python: str, modules: tuple) -> tuple:
    """The modules of `modules` that `python` cannot import (one process, cached per interpreter)."""
    code = ("import importlib.util, sys\n"
            "print(' '.join(m for m in sys.argv[1:] if importlib.util.find_spec(m) is None))")
    r = subprocess.run([python, "-c", code, *modules], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        return modules
    return tuple(r.stdout.split())


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py: the first candidate that exists
    (kit_python_candidates), checked for the modules the scripts import; ToolMissing naming the fix otherwise."""
    mods = tuple(kit_script_modules())
    for src, cand in kit_python_candidates():
        if Path(cand).is_file() and os.access(cand, os.X_OK):
            miss = missing_modules(cand, mods)
            if miss:
                raise ToolMissing(
                    f"kit Python {cand} (from {src}) cannot import {', '.join(miss)}, which the kit's DRC/LVS scripts "
                    f"import. Fix: {cand} -m pip install {' '.join(PIP_NAME.get(m, m) for m in miss)}, or set "
                    f"OTREX_KIT_PYTHON to a python3 that has {', '.join(mods)}")
            return cand
    raise ToolMissing("no Python for the kit's DRC/LVS scripts: set OTREX_KIT_PYTHON to a python3 that has "
                      f"{', '.join(mods)} (pip install {' '.join(PIP_NAME.get(m, m) for m in mods)}), or run "
                      "`make setup` (the project's .venv has klayout)")


# ---------------------------------------------------------------------------------------------- the guard
def guard() -> tuple[list[str], list[str]]:
    """(found, problems): one line per item checked."""
    found, problems = [], []
    try:
        k = kit()
        osdi = [ln.split("osdi/")[-1].strip(" '\"") for ln in spiceinit().read_text().splitlines()
                if ln.strip().startswith("osdi")]
        gone = [o for o in osdi if not (k / "libs.tech/ngspice/osdi" / o).is_file()]
        if gone:
            problems.append(f"kit: {k}/libs.tech/ngspice/osdi lacks {', '.join(gone)}, which its .spiceinit loads. "
                            "Fix: compile the kit's Verilog-A models with openvaf (libs.tech/verilog-a) into that folder")
        else:
            found.append(f"kit: {k} ({len(osdi)} OSDI models)")
    except ToolMissing as e:
        problems.append(f"kit: {e}")
    for t in TOOLS.values():
        p = check_tool(t)
        (problems.append(p) if p else found.append(f"{t.name}: {version_line(t)}"))
    try:
        found.append(f"kit Python: {kit_python()} (imports {', '.join(kit_script_modules())})")
    except ToolMissing as e:
        problems.append(f"kit Python: {e}")
    return found, problems


def debian_missing() -> list[tuple[str, str]]:
    """[(Debian package, version prefix it must have or '')] for the missing tools that a Debian package provides."""
    return [(t.debian, t.debian_version) for t in TOOLS.values() if t.debian and check_tool(t)]


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description="make guard: the kit and every tool the flow calls")
    ap.add_argument("--debian", action="store_true",
                    help="print 'package version-prefix' of each missing tool that a Debian package provides")
    a = ap.parse_args(argv)
    if a.debian:
        for pkg, ver in debian_missing():
            print(pkg, ver or "-")
        return 0
    found, problems = guard()
    for ln in found:
        print(f"guard: ok    {ln}")
    for ln in problems:
        print(f"guard: MISSING {ln}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
