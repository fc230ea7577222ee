import pytest

from otrex import corners


def test_short_set_has_typ_and_the_four_extremes():
    s = {c.name: c for c in corners.corner_set("short")}
    assert s["typ"].vdd == 1.8 and s["typ"].temp == 27 and s["typ"].hbt == "hbt_typ" and s["typ"].mos == "mos_tt"
    ext = {(c.process, c.vdd, c.temp) for c in s.values()}
    for proc in ("wcs", "bcs"):
        assert (proc, 1.6, 125) in ext and (proc, 2.0, -40) in ext
    # the SOA stress point of the brief: 2.0 V and 125 C
    assert any(c.vdd == 2.0 and c.temp == 125 for c in s.values())


def test_wcs_uses_slow_sections():
    c = corners.get("wcs_lv_hot")
    assert c.lib_lines() == [".lib cornerHBT.lib hbt_wcs", ".lib cornerRES.lib res_wcs",
                             ".lib cornerCAP.lib cap_wcs", ".lib cornerMOSlv.lib mos_ss",
                             ".lib cornerMOShv.lib mos_ss"]
    assert c.lib_lines(mismatch=True)[-1] == ".lib cornerMOShv.lib mos_ss_mismatch"
    assert c.lib_lines(mismatch=True)[0] == ".lib cornerHBT.lib hbt_wcs_mismatch"


def test_long_set_crosses_process_supply_temperature():
    names = {c.name for c in corners.corner_set("long")}
    assert "bcs_2.0V_-40C" in names and "wcs_1.6V_125C" in names and len(names) >= 27


@pytest.mark.parametrize("bad", ["tt", "wcs_hot", ""])
def test_unknown_corner_is_a_clear_error(bad):
    with pytest.raises(corners.UnknownCorner, match="unknown corner"):
        corners.get(bad)


def test_unknown_set():
    with pytest.raises(corners.UnknownCorner, match="use typ, short, signoff, long, or corner names"):
        corners.corner_set("medium")
    with pytest.raises(corners.UnknownCorner, match="unknown corner 'nokit'"):
        corners.corner_set("typ,nokit")
