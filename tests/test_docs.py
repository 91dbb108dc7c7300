from __future__ import annotations

import re
import subprocess
from pathlib import Path

import docutils.core
import docutils.nodes
import docutils.utils
import pytest

from ulvane import cells, pins

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "doc" / "library.rst"
REVIEW = ROOT / "doc" / "design_review.rst"
FINDINGS = ([f"R{n}" for n in range(1, 11)] + [f"L{n}" for n in range(1, 8)] + [f"M{n}" for n in range(1, 8)]
            + [f"N{n}" for n in range(1, 9)])

# patterns built from parts, so that this file does not match itself
STRAY = [
    re.compile("docs" + "/review"),
    re.compile("tests" + "/data"),
    re.compile("tests" + "/faults"),
    re.compile("archi" + "tecture", re.I),
    re.compile(r"\.\." + "/shared"),
]
STRAY_ALLOWED = {"doc/design_review.rst"}
PATH_TOKEN = re.compile(r"\b(?:benches|cells|doc|reports|signoff|src|tests)/[A-Za-z0-9_./*-]*[A-Za-z0-9_*]")
PENDING_KEY = re.compile(r"\b(?:ulvane|library):[a-z_]+(?::[A-Za-z0-9_.*]+)?")


def doctree(text: str, source: str) -> docutils.nodes.document:
    """The parsed document; any docutils warning or error fails."""
    try:
        return docutils.core.publish_doctree(
            text, source_path=source,
            settings_overrides={"report_level": 2, "halt_level": 2, "warning_stream": False,
                                "doctitle_xform": False})
    except docutils.utils.SystemMessage as message:
        raise AssertionError(f"{source}: {message}") from None


def tables(document: docutils.nodes.document, section: str | None = None) -> list[list[list[str]]]:
    """Each table's body rows as lists of cell texts, optionally only those under one section title."""
    found = []
    for table in document.findall(docutils.nodes.table):
        if section is not None:
            parent = table.parent
            while parent is not None and not isinstance(parent, docutils.nodes.section):
                parent = parent.parent
            titles = []
            while parent is not None:
                if isinstance(parent, docutils.nodes.section):
                    titles.append(parent[0].astext())
                parent = parent.parent
            if section not in titles:
                continue
        rows = [[" ".join(entry.astext().split()) for entry in row.findall(docutils.nodes.entry)]
                for body in table.findall(docutils.nodes.tbody) for row in body.findall(docutils.nodes.row)]
        found.append(rows)
    return found


def stray_lines(files: dict[str, str]) -> list[str]:
    """path:line of each line that names an old place or the planning document."""
    hits = []
    for path, text in files.items():
        if path in STRAY_ALLOWED:
            continue
        for number, line in enumerate(text.splitlines(), start=1):
            if any(pattern.search(line) for pattern in STRAY):
                hits.append(f"{path}:{number}: {line.strip()}")
    return hits


def tracked_texts() -> dict[str, str]:
    listing = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert listing.returncode == 0, f"git ls-files failed: {listing.stderr}"
    names = [name for name in listing.stdout.split("\0") if name]
    assert names, "git ls-files listed nothing"
    files = {}
    for name in names:
        path = ROOT / name
        if Path(__file__).resolve() == path.resolve() or not path.is_file():
            continue
        data = path.read_bytes()
        if b"\0" not in data:
            files[name] = data.decode("utf-8", errors="replace")
    return files


def cell_rows(rows: list[list[str]]) -> dict[str, tuple[str, str]]:
    """cell -> (built, sites) from the library reference's cell table; a cell listed twice fails."""
    found: dict[str, tuple[str, str]] = {}
    for row in rows:
        assert len(row) == 6, f"cell table row {row} has {len(row)} columns, not 6"
        name, _, built, sites = row[:4]
        assert name not in found, f"{name} is listed twice"
        found[name] = (built, sites)
    return found


def cell_table_problems(rows: list[list[str]], table: dict[str, dict]) -> list[str]:
    listed = cell_rows(rows)
    problems = [f"{name} is in cells.toml but not in the reference" for name in table if name not in listed]
    problems += [f"{name} is in the reference but not in cells.toml" for name in listed if name not in table]
    for name, entry in table.items():
        if name not in listed:
            continue
        built, sites = listed[name]
        if built != ("yes" if entry["built"] else "no"):
            problems.append(f"{name}: built '{built}' in the reference, {entry['built']} in cells.toml")
        if sites != (str(entry["sites"]) if entry["built"] else ""):
            problems.append(f"{name}: {sites or 'no'} sites in the reference, {entry.get('sites')} in cells.toml")
    return problems


def review_problems(rows: list[list[str]], pending_keys: set[str]) -> list[str]:
    """The review table's rows are R1 to R10, L1 to L7, M1 to M7 and N1 to N8 in order, five columns each, and every path
    and pending row that a row names exists."""
    problems = []
    ids = [row[0] if row else "" for row in rows]
    if ids != FINDINGS:
        problems.append(f"rows {ids}, expected {FINDINGS}")
    for row in rows:
        if len(row) != 5 or not all(row):
            problems.append(f"row {row[:1]}: needs five filled columns")
            continue
        for token in PATH_TOKEN.findall(" ".join(row[1:])):
            if "*" in token or "CELL" in token:
                continue
            if not (ROOT / token.rstrip(".")).exists():
                problems.append(f"row {row[0]}: {token} does not exist")
        for key in (key.rstrip(".") for key in PENDING_KEY.findall(row[4])):
            if key not in pending_keys:
                problems.append(f"row {row[0]}: {key} is not a row of signoff/pending")
    return problems


def pending_keys() -> set[str]:
    lines = (ROOT / "signoff" / "pending").read_text().splitlines()
    return {line.split()[0] for line in lines if line.strip()}


def bench_gmin_problems(decks: dict[str, str]) -> list[str]:
    problems = []
    for name, text in decks.items():
        options = [line for line in text.splitlines() if re.match(r"\s*\.options?\b", line, re.I)]
        values = [value for line in options for value in re.findall(r"\bgmin\s*=\s*(\S+)", line, re.I)]
        if values != ["1e-15"]:
            problems.append(f"{name}: gmin {values or 'not set'}, expected 1e-15 once")
    return problems


# the committed documents

def test_no_project_file_names_the_old_places_or_the_plan():
    assert stray_lines(tracked_texts()) == []


def test_both_documents_parse():
    for path in (LIBRARY, REVIEW):
        doctree(path.read_text(), str(path))


def test_reference_cell_table_follows_cells_toml():
    rows = tables(doctree(LIBRARY.read_text(), str(LIBRARY)), "Cells")
    assert rows, "the reference has no table under Cells"
    assert cell_table_problems(rows[0], cells.load()) == []


def test_review_table_has_every_finding_and_names_what_exists():
    found = tables(doctree(REVIEW.read_text(), str(REVIEW)))
    assert len(found) == 1, f"{len(found)} tables in the review"
    assert review_problems(found[0], pending_keys()) == []


def pin_rows(rows: list[list[str]]) -> list[tuple[str, str, int, int]]:
    """(cell, pin, sites, clear sites) from the table under Rails and pins."""
    found = []
    for row in rows:
        assert len(row) == 4, f"pin table row {row} has {len(row)} columns, not 4"
        assert row[2].isdigit() and row[3].isdigit(), f"pin table row {row}: counts are whole numbers"
        found.append((row[0], row[1], int(row[2]), int(row[3])))
    return found


def lef_pin_rows(lefs: list[Path]) -> list[tuple[str, str, int, int]]:
    found = []
    for lef in lefs:
        for cell, listing in pins.table(pins.read(lef.read_text(), str(lef))).items():
            found += [(cell, pin, len(sites), sum(site.clear for site in sites)) for pin, sites in listing.items()]
    return found


def test_reference_pin_table_follows_the_committed_lefs():
    rows = [rows for rows in tables(doctree(LIBRARY.read_text(), str(LIBRARY)), "Rails and pins")
            if rows and len(rows[0]) == 4 and rows[0][0].startswith("ul_")]
    assert len(rows) == 1, "the reference has no pin table under Rails and pins"
    built = cells.built(cells.load())
    assert pin_rows(rows[0]) == lef_pin_rows([ROOT / "cells" / name / f"{name}.lef" for name in built])


def test_every_bench_sets_gmin():
    decks = {path.name: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp"))}
    assert decks, "no decks in benches/"
    assert bench_gmin_problems(decks) == []


# the checks themselves

@pytest.mark.parametrize("line", [
    "see docs" + "/review.md",
    "in tests" + "/data/cdl",
    "patch = \"tests" + "/faults/F1.patch\"",
    "# Archi" + "tecture, section 2",
    "../" + "shared/lock",
])
def test_each_stray_name_is_found(line):
    assert stray_lines({"a.py": "ok\n" + line + "\n"}) == [f"a.py:2: {line.strip()}"]


def test_stray_name_in_the_review_is_allowed():
    assert stray_lines({"doc/design_review.rst": "archi" + "tecture\n", "b.txt": "tests/cases/\n"}) == []


def test_garbled_rst_fails():
    with pytest.raises(AssertionError, match="garbled.rst"):
        doctree("Title\n===\n\n=====  =====\na      b\n====  =====\n", "garbled.rst")


CELLS_RST = """Cells
-----

==========  ========  =====  =====  ====  ====
cell        function  built  sites  area  kit
==========  ========  =====  =====  ====  ====
ul_axs3_1   f         yes    8      10    k
ul_fs_1     f         no                  k
==========  ========  =====  =====  ====  ====
"""
TABLE = {"ul_axs3_1": {"built": True, "sites": 8}, "ul_fs_1": {"built": False}}


def cell_problems(text: str, table: dict = TABLE) -> list[str]:
    return cell_table_problems(tables(doctree(text, "cells.rst"), "Cells")[0], table)


def test_cell_table_that_agrees_passes():
    assert cell_problems(CELLS_RST) == []


@pytest.mark.parametrize("old, new, message", [
    ("ul_fs_1     f         no                  k\n", "", "ul_fs_1 is in cells.toml but not in the reference"),
    ("ul_axs3_1   f         yes    8 ", "ul_axs3_1   f         no     8 ", "built 'no'"),
    ("yes    8      10", "yes    9      10", "9 sites"),
    ("ul_fs_1     f ", "ul_fs_2     f ", "ul_fs_2 is in the reference but not in cells.toml"),
])
def test_cell_table_that_differs_fails(old, new, message):
    assert old in CELLS_RST
    problems = cell_problems(CELLS_RST.replace(old, new))
    assert any(message in problem for problem in problems), problems


def test_cell_listed_twice_fails():
    text = CELLS_RST.replace("ul_fs_1     f         no                  k\n",
                             "ul_fs_1     f         no                  k\nul_fs_1     f         no                  k\n")
    with pytest.raises(AssertionError, match="listed twice"):
        cell_problems(text)


def review_rows() -> list[list[str]]:
    return [[finding, "case", "high", "fix", "tests/test_docs.py"] for finding in FINDINGS]


def test_review_rows_that_are_whole_pass():
    assert review_problems(review_rows(), set()) == []


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "expected"),
    (lambda rows: rows + rows[-1:], "expected"),
    (lambda rows: [rows[1], rows[0]] + rows[2:], "expected"),
    (lambda rows: rows[:3] + [rows[3][:4]] + rows[4:], "five filled columns"),
    (lambda rows: rows[:3] + [rows[3][:2] + [""] + rows[3][3:]] + rows[4:], "five filled columns"),
    (lambda rows: rows[:2] + [rows[2][:4] + ["tests/test_nothing.py"]] + rows[3:], "does not exist"),
    (lambda rows: rows[:2] + [rows[2][:4] + ["row library:cell:ul_nokit_1"]] + rows[3:], "not a row of"),
])
def test_review_rows_that_are_not_whole_fail(change, message):
    problems = review_problems(change(review_rows()), set())
    assert any(message in problem for problem in problems), problems


@pytest.mark.parametrize("text, ok", [
    (".option gmin=1e-15 noinit\n", True),
    (".options reltol=1e-4 gmin=1e-15\n", True),
    (".option reltol=1e-4\n", False),
    (".option gmin=1e-12\n", False),
    (".option gmin=1e-15\n.option gmin=1e-12\n", False),
    ("* .option gmin=1e-15\n", False),
    ("", False),
])
def test_bench_gmin(text, ok):
    assert (bench_gmin_problems({"deck.sp": "* title\n" + text}) == []) == ok


PINS_RST = """Rails and pins
~~~~~~~~~~~~~~

=========  ====  =====  =====
cell       pin   sites  clear
=========  ====  =====  =====
ul_case_1  A     1      1
ul_case_1  CLK   1      1
ul_case_1  Y     6      5
=========  ====  =====  =====
"""
CASE_LEF = ROOT / "tests" / "cases" / "pins" / "case.lef"


def pin_table(text: str) -> list[tuple[str, str, int, int]]:
    return pin_rows(tables(doctree(text, "pins.rst"), "Rails and pins")[0])


def test_pin_table_that_agrees_passes():
    assert pin_table(PINS_RST) == lef_pin_rows([CASE_LEF])


@pytest.mark.parametrize("old, new", [
    ("Y     6      5", "Y     6      6"),     # one clear site too many
    ("Y     6      5", "Y     5      5"),     # one site too few
    ("CLK   1      1", "Q     1      1"),     # a pin the LEF lacks
])
def test_pin_table_that_differs_fails(old, new):
    assert pin_table(PINS_RST.replace(old, new)) != lef_pin_rows([CASE_LEF])


def test_pin_table_with_a_garbled_count_fails():
    with pytest.raises(AssertionError, match="whole numbers"):
        pin_table(PINS_RST.replace("Y     6      5", "Y     six    5"))


def test_pin_table_with_a_column_missing_fails():
    text = ("Rails and pins\n~~~~~~~~~~~~~~\n\n=========  ====  =====\ncell       pin   sites\n"
            "=========  ====  =====\nul_case_1  A     1\n=========  ====  =====\n")
    with pytest.raises(AssertionError, match="3 columns, not 4"):
        pin_table(text)
