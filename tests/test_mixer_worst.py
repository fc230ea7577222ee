"""Issue 36 (mixer): the feedthrough rows are the worst of the Monte Carlo draws - the greatest leakage - taken on the
code path the rows really take (blocks/mixer/bench.py rows_of, which the schematic bench and the extracted bench,
bench_pex.py, both call) through otrex.spec.worst in the rows' kind from spec/spec.toml (the independent check's own
reduction is tested in tests/test_mixer_check.py). Unequal synthetic draws in both orders, no simulation: a reduction that took
the least (min for max) or the first or last draw fails here."""
import pytest

from otrex import spec
from otrex.benches import mixer, mixer_pex

#: unequal draws (dBm); the greatest of each is neither the first nor the last
RF = [-90.0, -71.5, -100.0, -80.25, -95.0]
IF = [-55.0, -60.0, -44.75, -52.0, -58.5]
NOMINAL = {"conv_gain": 10.4, "idd": 3.15, "lo_to_rf_dbm": -134.0, "lo_to_if_dbm": -58.8}


def _m(order: int, draws=True) -> dict:
    mc = [{"seed": 1000 + k, "lo_to_rf_dbm": a, "lo_to_if_dbm": b, "if_dc_offset_mv": 0.0}
          for k, (a, b) in enumerate(zip(RF, IF))][::order] if draws else []
    return {"corner": "typ", "nominal": dict(NOMINAL), "mc": mc}


def _rows(rows) -> dict:
    return {r["name"]: r["value"] for r in rows}


def test_the_feedthrough_rows_are_max_rows_of_the_spec_table():
    """The sense rows_of takes is the spec table's: both feedthrough rows are limits of the kind max."""
    k = spec.kinds("mixer")
    assert k["lo_to_rf"] == "max" and k["lo_to_if"] == "max"
    assert mixer.KIND["lo_to_rf"] == "max" and mixer.KIND["lo_to_if"] == "max"


@pytest.mark.parametrize("order", [1, -1])
def test_rows_of_reports_the_greatest_leakage_of_the_draws(order):
    r = _rows(mixer.rows_of(_m(order)))
    assert r["lo_to_rf"] == -71.5 and r["lo_to_if"] == -44.75
    assert r["conv_gain"] == 10.4 and r["idd"] == 3.15
    assert set(r) == {"conv_gain", "lo_to_rf", "lo_to_if", "idd"}


@pytest.mark.parametrize("order", [1, -1])
def test_rows_of_takes_the_sense_from_the_spec_table(order, monkeypatch):
    """rows_of reduces through otrex.spec.worst in KIND's sense: a row whose kind were min would take the least
    draw (so the sense is read, not written into rows_of)."""
    monkeypatch.setitem(mixer.KIND, "lo_to_if", "min")
    r = _rows(mixer.rows_of(_m(order)))
    assert r["lo_to_if"] == -60.0 and r["lo_to_rf"] == -71.5
    calls = []
    real = mixer.worst
    monkeypatch.setattr(mixer, "worst", lambda v, kind: calls.append((list(v), kind)) or real(v, kind))
    mixer.rows_of(_m(order))
    assert sorted(kind for _, kind in calls) == ["max", "min"] and all(len(v) == 5 for v, _ in calls)


def test_rows_of_without_draws_takes_the_nominal_transient():
    """mc_runs=0 (the extraction's devices-only proof, the fault tests): the nominal transient's feedthrough."""
    r = _rows(mixer.rows_of(_m(1, draws=False)))
    assert r["lo_to_rf"] == -134.0 and r["lo_to_if"] == -58.8


def test_a_nan_draw_is_no_figure():
    m = _m(1)
    m["mc"][2]["lo_to_if_dbm"] = float("nan")
    r = _rows(mixer.rows_of(m))
    assert r["lo_to_if"] != r["lo_to_if"]          # NaN: the spec check fails it, never a skipped draw


@pytest.mark.parametrize("order", [1, -1])
def test_the_extracted_bench_takes_the_same_reduction(order, monkeypatch):
    """bench_pex.py's rows come from rows_of too: its measure on synthetic draws reports the greatest leakage."""
    monkeypatch.setattr(mixer, "measure_many", lambda corners, **kw: [_m(order)])
    rows, _, extra = mixer_pex._measure(["typ"], "* netlist", False, mc_runs=5)
    r = _rows(rows)
    assert r["lo_to_rf"] == -71.5 and r["lo_to_if"] == -44.75
