"""Where the IHP SG13G2 kit and the tools are; stops with a clear message when one is missing."""
import os
import shutil
from pathlib import Path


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
        raise ToolMissing(f"'{name}' is not on PATH: install it (see README, 'Tools') or add it to PATH.")
    return p


def spice_env() -> dict:
    """Environment for ngspice with the kit's .spiceinit: the machine sets PDK=sky130A, the kit needs ihp-sg13g2."""
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    return env


def kit_python() -> str:
    """The Python that runs the kit's run_drc.py / run_lvs.py (needs klayout, pandas, yaml, docopt).

    $OTREX_KIT_PYTHON, else $PYTHON_EXE (set on the EDA machines), else /opt/eda/bin/python.
    """
    for cand in (os.environ.get("OTREX_KIT_PYTHON"), os.environ.get("PYTHON_EXE"), "/opt/eda/bin/python"):
        if cand and Path(cand).is_file() and os.access(cand, os.X_OK):
            return cand
    raise ToolMissing("no Python for the kit's DRC/LVS scripts: set OTREX_KIT_PYTHON to a python3 that has "
                      "klayout, pandas, pyyaml and docopt (pip install klayout pandas pyyaml docopt)")
