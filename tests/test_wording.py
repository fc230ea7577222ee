"""Issue 38: no file says that a person did what was done here. The brief: "Reports, comments and docs say what was
run or read and what wasn't" - a sentence says which command ran, which file was edited and how, at which commit,
and that no flow command repeats it; where nothing ran, that no command checks it.

Every tracked text file is read (READMEs, reports, sources, decks, tests, the Makefile and CI script). A phrase that
names a person's act fails, with its file and line. "do not edit by hand" (a generated file's marker: an instruction,
not an account of what was done) and the names of methods - hand analysis, a hand model or value, a closed form -
are not such phrases.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from otrex import ROOT

#: phrases that say a person did something
PERSON_ACTS = [
    r"\bby hand\b",
    r"\bmanually\b",
    r"\bby eye\b",
    r"\beyeball",
    r"\bhand[- ](?:edit|tun|pick|check|made|drawn|writ|copi|typ|count|enter|comput|calcul|adjust|chos|plac|select|run)",
    r"\bhandwritten\b",
    r"\bby inspection\b",
    r"\b(?:we|I) (?:ran|checked|edited|tried|measured|tuned|looked|did|saw|verified)\b",
]
#: a generated file's "do not edit by hand" marker is an instruction to the reader
ALLOWED = [re.compile(r"do not edit by hand", re.I)]
TEXT = (".md", ".py", ".spice", ".toml", ".tcl", ".txt", ".cfg", ".sh", ".lef", ".sym", ".sch")


def tracked_text_files():
    out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout.decode()
    files = [ROOT / f for f in out.split("\0") if f]
    # this file holds the phrases themselves, as inputs of the test below: it is the one file not read
    return [f for f in files if (f.suffix in TEXT or f.name in ("Makefile", "run", ".gitignore"))
            and f.resolve() != Path(__file__).resolve()]


def person_acts(text: str) -> list[tuple[int, str]]:
    """(line number, line) of each line that states an act as done by a person."""
    pats = [re.compile(p, re.I) for p in PERSON_ACTS]
    bad = []
    for n, line in enumerate(text.splitlines(), 1):
        clean = line
        for a in ALLOWED:
            clean = a.sub("", clean)
        if any(p.search(clean) for p in pats):
            bad.append((n, line.strip()))
    return bad


def test_the_phrases_are_found_and_the_marker_is_not():
    # the issue's own sentences, and the forms they come in
    for s in ("run " + "by hand with `python -m otrex.pexcheck`", "by " + "hand-edited runs of the bench",
              "that spacing was checked " + "by hand at commit", "Ant.b lowered " + "by hand to probe the ratio",
              "stated " + "By Hand at commit", "the mixer was tuned " + "manually", "hand-" + "tuned values",
              "checked " + "by eye", "we " + "ran the bench twice", "a hand" + "written note"):
        assert person_acts(s), s
    for s in ("<!-- generated: do not edit " + "by hand -->", "hand analysis of that time", "the hand model of "
              "every net's C", "the hand value 26.13 fF", "the closed-form values", "shorthand", "handle the case"):
        assert not person_acts(s), s


def test_no_tracked_file_says_a_person_did_the_work():
    files = tracked_text_files()
    assert len(files) > 50 and any(f.name == "README.md" for f in files)
    bad = []
    for f in files:
        try:
            text = f.read_text()
        except UnicodeDecodeError:
            continue
        bad += [f"{f.relative_to(ROOT)}:{n}: {line[:160]}" for n, line in person_acts(text)]
    assert not bad, ("say what command ran or what was edited (file, change, commit) and that no flow command "
                     "repeats it, not who did it:\n" + "\n".join(bad))
