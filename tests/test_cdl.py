"""otrex.layout.cdl: the LVS schematic says what the SPICE netlist says (m, bends), and refuses what it cannot map."""
import pytest

from otrex.layout import cdl

NET = """* a small block
.subckt blk a b vss cw=10e-6
XR1 a b vss rppd w=1e-6 l=4e-6 b=0 m=3 mm_ok=1
XR2 a b vss rsil w=0.5e-6 l=20e-6 b=1 m=1 mm_ok=1
XC1 a vss cap_cmim w={cw} l=10e-6 m=2 mm_ok=1
XQ1 a b vss vss npn13G2 Nx=4 mm_ok=1
.ends blk
"""


def test_multipliers_and_bends_are_carried_over(tmp_path):
    src = tmp_path / "blk.spice"
    src.write_text(NET)
    lines = cdl.write_cdl(src, "blk", {}, tmp_path / "blk.cdl").splitlines()
    assert "RR1 a b vss rppd w=1u l=4u b=0 m=3" in lines
    # bent: l = leg + w and the PCell's leg spacing, as the kit deck extracts it
    assert "RR2 a b vss rsil w=0.5u l=20.5u ps=0.18u b=1 m=1" in lines
    assert "CC1 a vss cap_cmim w=10u l=10u m=2" in lines
    assert "QQ1 a b vss vss npn13G2 we=0.07u le=0.9u Nx=4 m=1" in lines


@pytest.mark.parametrize("bad, match", [("m=1.5", "not a whole number"), ("m=0", "not a whole number")])
def test_a_multiplier_it_cannot_draw_is_refused(tmp_path, bad, match):
    src = tmp_path / "blk.spice"
    src.write_text(NET.replace("m=3", bad))
    with pytest.raises(cdl.CdlError, match=match):
        cdl.write_cdl(src, "blk", {}, tmp_path / "blk.cdl")


def test_an_unmapped_device_is_refused(tmp_path):
    src = tmp_path / "blk.spice"
    src.write_text(NET.replace("rsil", "rhigh"))
    with pytest.raises(cdl.CdlError, match="no LVS mapping"):
        cdl.write_cdl(src, "blk", {}, tmp_path / "blk.cdl")
