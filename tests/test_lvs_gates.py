"""LVS gates just past (issue 13): a schematic device one step off in each size parameter that the kit LVS compares
must fail against the drawn layout, and the exact sizes must match - cap_cmim w and l, rppd w and l (one 5 nm grid
step), npn13G2 Nx (one emitter), sg13_lv MOS w and l (one 5 nm step). The tolerances the kit's LVS applies
(README, 'Kit LVS tolerances') are the reason some steps are larger than a grid step: the test says which."""
from concurrent.futures import ThreadPoolExecutor

import pytest

from otrex.spiral import verify
from tests.cases import lvs_gates, pex_cell

GRID = 0.005
#: (cell, parameter, schematic text replaced, replacement): each one size one step off the drawn device
FAULTS = {
    "cmim_w": ("PEXT", "C1 CT CB cap_cmim w=10u l=10u", f"C1 CT CB cap_cmim w={10 + GRID:g}u l=10u"),
    "cmim_l": ("PEXT", "C1 CT CB cap_cmim w=10u l=10u", f"C1 CT CB cap_cmim w=10u l={10 + GRID:g}u"),
    "rppd_w": ("PEXT", "rppd w=1u l=10u", f"rppd w={1 + GRID:g}u l=10u"),
    "rppd_l": ("PEXT", "rppd w=1u l=10u", f"rppd w=1u l={10 + GRID:g}u"),
    "npn_nx": ("PEXT", "Nx=2", "Nx=3"),
    "mos_w": ("LVSG", None, dict(w=lvs_gates.W + GRID)),
    "mos_l": ("LVSG", None, dict(l=lvs_gates.L + GRID)),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    d = tmp_path_factory.mktemp("lvs_gates")
    gds = {"PEXT": pex_cell.draw(d / "PEXT.gds"), "LVSG": lvs_gates.draw(d / "LVSG.gds")}
    good = {"PEXT": pex_cell.CDL, "LVSG": lvs_gates.cdl()}
    jobs = {f"{c}_exact": (c, good[c]) for c in good}
    for name, (cell, old, new) in FAULTS.items():
        if cell == "LVSG":
            text = lvs_gates.cdl(**new)
        else:
            assert old in good[cell], (name, old)
            text = good[cell].replace(old, new)
        assert text != good[cell]
        jobs[name] = (cell, text)

    def one(item):
        name, (cell, text) = item
        cdl = d / f"{name}.cdl"
        cdl.write_text(text)
        return name, verify.lvs(gds[cell], cdl, cell, d / f"lvs_{name}")
    with ThreadPoolExecutor(2) as ex:
        return dict(ex.map(one, jobs.items()))


@pytest.mark.parametrize("cell", ["PEXT", "LVSG"])
def test_the_exact_sizes_match(runs, cell):
    r = runs[f"{cell}_exact"]
    assert r.passed, r.detail


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_one_step_off_fails(runs, fault, gate):
    cell, old, new = FAULTS[fault]
    gate(f"LVS {fault.replace('_', ' ')}", "the drawn size", "exact", runs[f"{cell}_exact"].passed,
         new if isinstance(new, str) else ", ".join(f"{k}={v:g}u" for k, v in new.items()), runs[fault].passed)
