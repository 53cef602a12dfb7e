"""Results tables of the README and the datasheet"""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
DATASHEET = ROOT / "doc" / "datasheet.rst"
COLUMNS = ["Figure", "Limit", "Result", "Where", "View", "Run"]


def markdown_table(text, heading):
    """Rows of the first table after a heading, as lists of cells."""
    section = text.split(f"\n{heading}\n", 1)
    if len(section) != 2:
        raise ValueError(f"no section {heading!r}")
    rows = []
    for line in section[1].splitlines():
        if line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip().strip("|").split("|")])
        elif rows:
            break
    if len(rows) < 3 or not set(rows[1][0]) <= set("-: "):
        raise ValueError(f"no table under {heading!r}")
    return rows[0], rows[2:]


def list_table(text, heading):
    """Rows of the first list-table after an underlined heading."""
    match = re.search(rf"^{re.escape(heading)}\n-+\n", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no section {heading!r}")
    rows = []
    started = False
    for line in text[match.end():].splitlines():
        if line.startswith(".. list-table::"):
            started = True
            continue
        if not started:
            continue
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - "):
            rows[-1].append(line[7:].strip())
        elif line.startswith("       ") and rows:
            rows[-1][-1] = (rows[-1][-1] + " " + line.strip()).strip()
        elif line.startswith("   :") or not line.strip():
            continue
        else:
            break
    if len(rows) < 2:
        raise ValueError(f"no list-table under {heading!r}")
    return rows[0], rows[1:]


def markup_free(cell):
    return cell.replace("``", "").replace("`", "")


@pytest.fixture(scope="module")
def tables():
    readme_header, readme_rows = markdown_table(README.read_text(), "## Results")
    sheet_header, sheet_rows = list_table(DATASHEET.read_text(), "Performance")
    runs_header, runs = list_table(DATASHEET.read_text(), "Runs")
    return readme_header, readme_rows, sheet_header, sheet_rows, runs


def test_both_tables_have_the_columns(tables):
    readme_header, _, sheet_header, _, _ = tables
    assert readme_header == COLUMNS
    assert sheet_header == COLUMNS


def test_every_readme_row_is_in_the_datasheet(tables):
    _, readme_rows, _, sheet_rows, _ = tables
    sheet = {markup_free(row[0]): [markup_free(cell) for cell in row] for row in sheet_rows}
    for row in readme_rows:
        cells = [markup_free(cell) for cell in row]
        assert cells[0] in sheet, f"README row {cells[0]!r} is not in the datasheet"
        assert cells == sheet[cells[0]], f"README and datasheet differ on {cells[0]!r}"


def test_every_run_is_named(tables):
    _, readme_rows, _, sheet_rows, runs = tables
    names = {row[0] for row in runs}
    for row in readme_rows + sheet_rows:
        assert row[5] in names, f"run {row[5]!r} of {row[0]!r} is not in the table of runs"


def test_readme_names_the_ci_commit(tables):
    *_, runs = tables
    commit = {row[0]: row[2] for row in runs}["CI"]
    assert re.fullmatch(r"[0-9a-f]{7,}", commit)
    assert f"commit {commit}" in README.read_text()


def test_parsers_read_known_tables():
    text = "\n## Results\n\n| Figure | Limit | Result | Where | View | Run |\n|---|---|---|---|---|---|\n" \
           "| Gain | at most 1 % | 0.2 % | tt | schematic | CI |\n"
    _, rows = markdown_table(text, "## Results")
    assert rows == [["Gain", "at most 1 %", "0.2 %", "tt", "schematic", "CI"]]
    sheet = "Performance\n-----------\n\n.. list-table::\n   :header-rows: 1\n\n" \
            "   * - Figure\n     - Result\n   * - Gain\n     - 0.3\n       %\n"
    header, rows = list_table(sheet, "Performance")
    assert header == ["Figure", "Result"]
    assert rows == [["Gain", "0.3 %"]]


def test_a_missing_section_fails():
    with pytest.raises(ValueError):
        markdown_table("## Other\n", "## Results")
    with pytest.raises(ValueError):
        list_table("Other\n-----\n", "Performance")
