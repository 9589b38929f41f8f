import io
from pathlib import Path

import docutils.core
import pytest
from docutils import nodes

TABLE = Path(__file__).resolve().parent.parent / "doc" / "design_review.rst"

IDS = ([f"R{n}" for n in range(1, 13)] + ["S1", "S2"] + [f"T{n}" for n in range(1, 5)]
       + [f"U{n}" for n in range(1, 7)] + [f"P{n}" for n in range(1, 6)]
       + [f"V{n}" for n in range(1, 6)] + ["F1", "F2", "F3", "F4"]
       + [f"Q{n}" for n in range(1, 7)] + [f"W{n}" for n in range(1, 6)]
       + [f"D{n}" for n in range(1, 7)] + ["I1", "I2", "I3"]
       + [f"X{n}" for n in range(1, 11)] + ["C1", "C2", "C3"])


def problems(path):
    warnings = io.StringIO()
    tree = docutils.core.publish_doctree(
        path.read_text(), source_path=str(path),
        settings_overrides={"report_level": 1, "halt_level": 5, "warning_stream": warnings})
    found = [warnings.getvalue()] if warnings.getvalue() else []

    tables = list(tree.findall(nodes.table))
    if len(tables) != 1:
        return found + [f"{len(tables)} tables, one expected"]
    header, *rows = [[entry.astext().strip() for entry in row.findall(nodes.entry)]
                     for row in tables[0].findall(nodes.row)]
    severity = header.index("severity")

    firsts = [row[0] for row in rows]
    for finding in IDS:
        if firsts.count(finding) != 1:
            found.append(f"{finding} heads {firsts.count(finding)} rows")
    found += [f"row {first} is not a finding" for first in firsts if first not in IDS]
    found += [f"{row[0]} has no severity" for row in rows if not row[severity]]
    return found


def test_the_review_table_reads_clean():
    assert problems(TABLE) == []


def broken(tmp_path, old, new):
    text = TABLE.read_text()
    assert old in text
    path = tmp_path / "design_review.rst"
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_row_with_a_missing_cell_is_reported(tmp_path):
    lines = TABLE.read_text().splitlines()
    cell = lines.index("   * - R3") + 1
    end = cell + 1
    while lines[end].startswith("       "):
        end += 1
    path = tmp_path / "design_review.rst"
    path.write_text("\n".join(lines[:cell] + lines[end:]) + "\n")
    found = problems(path)
    assert any("ERROR" in line for line in found)
    assert "0 tables, one expected" in found


@pytest.mark.parametrize("old, new, expected", [
    ("   * - R3\n", "   * - R2\n", ["R2 heads 2 rows", "R3 heads 0 rows"]),
    ("   * - V5\n", "   * - V6\n", ["V5 heads 0 rows", "row V6 is not a finding"]),
    ("     - lock_range passes a design that does not lock over the whole of 0.5 to 3 GHz.\n",
     "     -\n", ["R4 has no severity"]),
])
def test_a_wrong_row_is_reported(tmp_path, old, new, expected):
    assert problems(broken(tmp_path, old, new)) == expected


def test_a_missing_table_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        problems(tmp_path / "design_review.rst")
