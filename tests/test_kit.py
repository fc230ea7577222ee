"""make guard (otrex/kit.py): the kit, ngspice 45, KLayout, Magic, OpenVAF, xschem and the kit Python; each missing
one stops the guard with a message naming the fix, and .ci/run learns which Debian packages provide them."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from otrex import ROOT, kit


def guard(env_update: dict, *args) -> subprocess.CompletedProcess:
    env = {**os.environ, **env_update}
    return subprocess.run([sys.executable, "-m", "otrex.kit", *args], cwd=ROOT, env=env, capture_output=True,
                          text=True)


def fake_bin(d: Path, **scripts) -> Path:
    """A PATH folder of stand-in executables: name -> the text it prints."""
    d.mkdir(parents=True, exist_ok=True)
    for name, text in scripts.items():
        f = d / name
        f.write_text(f"#!/bin/sh\necho '{text}'\n")
        f.chmod(0o755)
    return d


def test_this_machine_has_everything_the_flow_calls():
    p = guard({})
    assert p.returncode == 0, p.stderr
    for name in ("kit", "ngspice", "klayout", "magic", "openvaf", "xschem", "kit Python"):
        assert f"guard: ok    {name}:" in p.stdout
    assert "ngspice-45" in p.stdout


def test_each_missing_tool_stops_the_guard_naming_it_and_its_fix(tmp_path):
    p = guard({"PATH": str(fake_bin(tmp_path / "bin"))})      # a PATH without any of the tools
    assert p.returncode == 1
    for name, fix in (("ngspice", "build ngspice 45"), ("klayout", "apt-get install klayout"),
                      ("magic", "build Magic 8.3"), ("openvaf", "install OpenVAF"),
                      ("xschem", "apt-get install xschem")):
        line = next(ln for ln in p.stderr.splitlines() if ln.startswith(f"guard: MISSING {name}:"))
        assert "not on PATH" in line and fix in line, line


def test_ngspice_of_another_version_is_refused_and_45_passes(tmp_path):
    old = fake_bin(tmp_path / "old", ngspice="** ngspice-44 : Circuit level simulation program")
    t = kit.TOOLS["ngspice"]
    os.environ["PATH"], path = f"{old}:{os.environ['PATH']}", os.environ["PATH"]
    try:
        msg = kit.check_tool(t)
        assert msg and "ngspice-44" in msg and "ngspice 45" in msg
        good = fake_bin(tmp_path / "good", ngspice="** ngspice-45 : Circuit level simulation program")
        os.environ["PATH"] = f"{good}:{path}"
        assert kit.check_tool(t) is None
    finally:
        os.environ["PATH"] = path


def test_debian_packages_are_listed_only_for_tools_debian_provides(tmp_path):
    p = guard({"PATH": str(fake_bin(tmp_path / "bin"))}, "--debian")
    assert p.returncode == 0
    pairs = [tuple(ln.split()) for ln in p.stdout.splitlines()]
    assert ("ngspice", "45") in pairs and ("klayout", "-") in pairs and ("xschem", "-") in pairs
    assert not any(pkg in ("magic", "openvaf") for pkg, _ in pairs)      # no Debian package provides them
    assert guard({}, "--debian").stdout.strip() == ""                     # nothing missing here


def test_unknown_kit_is_named(tmp_path):
    p = guard({"PDK_ROOT": str(tmp_path / "nokit")})
    assert p.returncode == 1
    assert f"IHP SG13G2 kit not found at {tmp_path / 'nokit'}" in p.stderr and "set PDK_ROOT" in p.stderr


def test_kit_python_without_the_modules_the_kit_scripts_import_is_refused_naming_them(tmp_path, monkeypatch):
    bare = tmp_path / "python"
    bare.write_text(f"#!/bin/sh\nexec {sys.executable} -I -S \"$@\"\n")     # no site-packages: no klayout
    bare.chmod(0o755)
    monkeypatch.setenv("OTREX_KIT_PYTHON", str(bare))
    with pytest.raises(kit.ToolMissing, match=r"cannot import klayout.*pip install klayout"):
        kit.kit_python()
    monkeypatch.setenv("OTREX_KIT_PYTHON", sys.executable)                  # the .venv: has klayout
    assert kit.kit_python() == sys.executable


def test_kit_script_modules_are_read_from_the_scripts(tmp_path, monkeypatch):
    """This kit's run_drc.py/run_lvs.py import klayout only (and the standard library); a kit version whose scripts
    import pandas, yaml and docopt gets those checked too."""
    assert kit.kit_script_modules() == ["klayout"]
    k = tmp_path / "ihp-sg13g2"
    (k / "libs.tech/ngspice").mkdir(parents=True)
    (k / "libs.tech/ngspice/.spiceinit").write_text("* stand-in\n")
    for sub, text in (("drc/run_drc.py", "import os\nimport pandas as pd\nfrom docopt import docopt\nimport klayout.db\n"),
                      ("lvs/run_lvs.py", "import yaml\nfrom helpers import x\nimport subprocess\n")):
        f = k / "libs.tech/klayout/tech" / sub
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
    (k / "libs.tech/klayout/tech/lvs/helpers.py").write_text("x = 1\n")    # a script's own module is not checked
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.kit_script_modules() == ["docopt", "klayout", "pandas", "yaml"]
