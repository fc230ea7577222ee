"""Issue 29: the committed long-form reports say which command and commit wrote them, and a report whose inputs
changed since says plainly that it is superseded (otrex/provenance.py). The sign-off figures of the READMEs are held
by otrex/figures.py (tests/test_figures.py, and `make test` against the run)."""
from __future__ import annotations

import shutil

import pytest

from otrex import ROOT, provenance


@pytest.mark.parametrize("report", sorted(provenance.REPORT_INPUTS))
def test_every_long_form_report_is_current_or_says_it_is_superseded(report):
    assert provenance.check_report(report) == []


def _scratch(tmp_path):
    """A copy of the inputs of every report (no git needed: the digest is of file contents)."""
    for report in provenance.REPORT_INPUTS:
        for f in provenance.input_files(report):
            d = tmp_path / f.relative_to(ROOT)
            d.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(f, d)
    return tmp_path


def test_a_changed_input_needs_a_new_report_or_a_superseded_line(tmp_path):
    root = _scratch(tmp_path)
    rep = "reports/montecarlo.md"
    (root / "reports").mkdir(exist_ok=True)
    text = "# MC\n\nbody 95.0 %\n"
    (root / rep).write_text(provenance.stamped(text, rep, "make mc", root))
    assert provenance.check_report(rep, root) == []
    # a netlist of a block changes: the report's figures are not the code's any more
    net = root / "blocks" / "lna" / "lna.spice"
    net.write_text(net.read_text() + "\n* a changed netlist\n")
    problems = provenance.check_report(rep, root)
    assert problems and "inputs changed" in problems[0] and "make mc" in problems[0]
    # saying so plainly is accepted; so is a new report
    (root / rep).write_text((root / rep).read_text() + "\n**Superseded**: the netlist changed after this run.\n")
    assert provenance.check_report(rep, root) == []
    (root / rep).write_text(provenance.stamped(text, rep, "make mc", root))
    assert provenance.check_report(rep, root) == []
    # a README is no input
    (root / "blocks" / "lna" / "README.md").write_text("prose 1.0 dB")
    assert provenance.check_report(rep, root) == []


def test_a_report_without_a_stamp_fails(tmp_path):
    root = _scratch(tmp_path)
    assert "no provenance stamp" in provenance.check_report("reports/spec.md", root, "# spec\n\n| a | 1 |\n")[0]
    with pytest.raises(provenance.ProvenanceError, match="no input list"):
        provenance.input_files("reports/nosuch.md")
