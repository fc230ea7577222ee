"""otrex.recentre: knobs found in both views, a size moved on exactly its device, margins that can fail.
No simulation here (the study itself is `python -m otrex.recentre`, minutes)."""
import math

import pytest

from otrex import recentre, spec

KNOBS = ["XCX", "XCO", "XRSH", "XRO"]
EXTRACTED_CASE = """.subckt otrex_lna rfin rfout vdd vss vbl vcas
XC_7 B E cap_cmim w=6.1e-6 l=6.1e-6 mm_ok=1
XC_8 C2 rfout cap_cmim w=13.9e-6 l=13.9e-6 mm_ok=1
XR_6 vdd RSH vss rppd w=2e-6 l=2.56e-6 b=0 mm_ok=1
XR_9 rfout vss vss rppd w=2e-6 l=1.32e-6 b=0 mm_ok=1
XR_3 RSH C2 vss rsil w=2e-6 l=24e-6 b=0 mm_ok=1
.ends otrex_lna
"""


def test_knobs_read_from_the_schematic():
    k = recentre.knobs_of(KNOBS)
    assert k["XCX"][0] == "cap_cmim" and k["XCX"][1]["w"] == k["XCX"][1]["l"]
    assert k["XRO"][0] == "rppd"
    with pytest.raises(recentre.RecentreError, match="no such device"):
        recentre.knobs_of(["XNOPE"])
    with pytest.raises(recentre.RecentreError, match="no size knob"):
        recentre.knobs_of(["XQ2"])


def test_a_move_changes_exactly_its_device_in_both_views():
    k = recentre.knobs_of(["XCX", "XRO"])
    sch = recentre.SCHEMATIC.read_text()
    vals = {"XCX": 6.5, "XRO": 1.5}
    out = recentre.variant(sch, k, vals, "schematic")
    changed = [(a, b) for a, b in zip(sch.splitlines(), out.splitlines()) if a != b]
    assert len(changed) == 2
    assert any(b.startswith("XCX ") and "cap_cmim w=6.5e-6 l=6.5e-6" in b for _, b in changed)
    assert any(b.startswith("XRO ") and "rppd w=2e-6 l=1.5e-6" in b for _, b in changed)
    ext = recentre.variant(EXTRACTED_CASE, k, vals, "extracted")
    assert "XC_7 B E cap_cmim w=6.5e-6 l=6.5e-6" in ext and "XR_9 rfout vss vss rppd w=2e-6 l=1.5e-6" in ext
    assert "XC_8 C2 rfout cap_cmim w=13.9e-6 l=13.9e-6" in ext      # untouched


def test_a_size_not_found_exactly_once_in_the_extraction_is_refused():
    """Planted: the layout was drawn with another C_x (not found), or two MIMs of the same size (ambiguous)."""
    k = recentre.knobs_of(["XCX"])
    with pytest.raises(recentre.RecentreError, match="0 cap_cmim"):
        recentre.variant(EXTRACTED_CASE.replace("w=6.1e-6 l=6.1e-6", "w=7.45e-6 l=7.45e-6"), k, {"XCX": 6.0},
                         "extracted")
    twice = EXTRACTED_CASE.replace(".ends", "XC_99 B vss cap_cmim w=6.1e-6 l=6.1e-6 mm_ok=1\n.ends")
    with pytest.raises(recentre.RecentreError, match="2 cap_cmim"):
        recentre.variant(twice, k, {"XCX": 6.0}, "extracted")


def test_margin_is_the_worst_row_and_fails_on_nan_or_missing():
    table = spec.load_table()
    good = {("schematic", "typ"): {"s11": -14.0, "s22": -13.0, "gain": 19.0},
            ("extracted", "typ"): {"s11": -10.5, "s22": -12.0, "gain": 17.0}}
    assert recentre.margin(good, table) == pytest.approx(0.5)
    bad = {**good, ("extracted", "wcs_lv_hot"): {"s11": -9.0, "s22": -12.0, "gain": 17.0}}
    assert recentre.margin(bad, table) == pytest.approx(-1.0)
    assert recentre.margin({**good, ("extracted", "x"): {"s11": math.nan, "s22": -12, "gain": 17}}, table) == -math.inf
    assert recentre.margin({**good, ("extracted", "x"): None}, table) == -math.inf
