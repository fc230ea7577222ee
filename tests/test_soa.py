"""Safe-operating-area check: planted over-voltages on an npn13G2 and on sg13_lv MOS are caught."""
from otrex import soa

NPN_OK = """
.subckt stage c b e
X1 c b e 0 npn13G2 Nx=2
.ends
VC c 0 1.2
VB b 0 0.85
XS c b 0 stage
"""
MOS_OK = """
XM1 d g 0 0 sg13_lv_nmos w=1u l=0.13u
VD d 0 1.2
VG g 0 0.8
"""


def test_good_operating_point_passes():
    rows, warns = soa.check("t_soa_ok", NPN_OK + MOS_OK)
    kinds = {r.kind for r in rows}
    assert kinds == {"npn13G2", "sg13_lv"}
    vce = [r for r in rows if r.quantity == "Vce"]
    assert len(vce) == 1 and vce[0].value == __import__("pytest").approx(1.2, abs=1e-6)
    assert "xs.x1" in vce[0].device  # found inside the subcircuit
    assert soa.verdict(rows, warns)


def test_planted_npn_overvoltage_fails():
    rows, warns = soa.check("t_soa_npn", NPN_OK.replace("VC c 0 1.2", "VC c 0 1.7") + MOS_OK)
    assert not soa.verdict(rows, warns)
    assert any(r.quantity == "Vce" and not r.ok for r in rows)
    assert warns  # the kit's own vce_max warning is seen too


def test_planted_mos_overvoltage_fails():
    rows, warns = soa.check("t_soa_mos", NPN_OK + MOS_OK.replace("VD d 0 1.2", "VD d 0 1.9"))
    bad = [r for r in rows if not r.ok]
    assert bad and all(r.kind == "sg13_lv" for r in bad)
    assert not soa.verdict(rows, warns)
