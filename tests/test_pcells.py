"""The kit's PCell library loads in several processes at once: its loader writes preprocessed modules to the
temporary folder under fixed names, so otrex.layout.pcells gives each load a private one (two layout flows at once
once failed with FileNotFoundError: /tmp/SVaricap_code_pre.py)."""
import subprocess
import sys

from otrex import ROOT

SCRIPT = """
from otrex.layout.pcells import new_layout, pcell
ly = new_layout()
c = pcell(ly, "cmim", {"w": "10u", "l": "10u"})
print("ok", c.name)
"""


def test_four_processes_load_the_kit_pcells_at_once():
    procs = [subprocess.Popen([sys.executable, "-c", SCRIPT], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True) for _ in range(4)]
    outs = [p.communicate() for p in procs]
    for p, (out, err) in zip(procs, outs):
        assert p.returncode == 0 and "\nok cmim" in "\n" + out, err[-2000:]


def test_the_kit_loader_does_not_write_into_the_shared_temporary_folder(tmp_path):
    """Deterministic form of the race: the shared temporary folder already holds a *directory* under the name the
    kit's loader writes its preprocessed module to (as if another process were using it); the load must not touch
    that name, and must leave nothing behind."""
    import os
    env_tmp = tmp_path / "shared_tmp"
    (env_tmp / "SVaricap_code_pre.py").mkdir(parents=True)
    out = subprocess.run([sys.executable, "-c", SCRIPT], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "TMPDIR": str(env_tmp)})
    assert out.returncode == 0 and "\nok cmim" in "\n" + out.stdout, out.stdout[-1500:] + out.stderr[-1500:]
    assert sorted(p.name for p in env_tmp.iterdir()) == ["SVaricap_code_pre.py"]
