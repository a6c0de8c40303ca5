import ast
import io
import re
import tokenize
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
REVIEW = ROOT / "doc" / "design_review.rst"
PARENTHESES = re.compile(r"\(([^()]*)\)")
FINDING = re.compile(r"\b[OLBGM][0-9]\b")


# READERS
def remarks(text):
    """The comments of a Python source, consecutive comment lines joined, and its
    docstrings."""
    found, last = [], None
    for token in tokenize.generate_tokens(io.StringIO(text).readline):
        if token.type != tokenize.COMMENT:
            continue
        words = token.string.lstrip("#").strip()
        if last is not None and token.start[0] == last + 1:
            found[-1] += " " + words
        else:
            found.append(words)
        last = token.start[0]
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            docstring = ast.get_docstring(node, clean=False)
            if docstring:
                found.append(docstring)
    return found


def cited(text):
    """Findings named in parentheses in the comments and docstrings."""
    return {name for remark in remarks(text) for inside in PARENTHESES.findall(remark)
            for name in FINDING.findall(inside)}


def review_rows(text):
    """{first cell: [(cell text, source lines)]} of every list-table row."""
    rows, cells = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            cells = [[line[7:].strip(), 1]]
            rows[cells[0][0]] = cells
        elif cells is not None and line.startswith("     - "):
            cells.append([line[7:].strip(), 1])
        elif cells is not None and line.startswith("       ") and line.strip():
            cells[-1][0] += " " + line.strip()
            cells[-1][1] += 1
        else:
            cells = None
    return {key: [tuple(cell) for cell in cells] for key, cells in rows.items()}


# THE READERS ON SMALL CASES
def test_findings_are_read_from_comments_and_docstrings_alone():
    text = ('"""Module (B3)."""\n'
            "SOURCE = 1.2  # every source (O1)\n"
            "# the booster's range, a case of the review\n"
            "# (G1 and L2)\n"
            "def check():\n"
            '    """A check (M4)."""\n'
            '    return "a message (O6)", "MB1 (MB1)"\n')
    assert cited(text) == {"B3", "O1", "G1", "L2", "M4"}


def test_failing_case_is_one_line_of_its_row():
    text = ("   * - O1\n"
            "     - The failing case\n"
            "     - The fix\n"
            "       over two lines\n"
            "     - Covered by\n"
            "\n"
            "   * - O2\n")
    rows = review_rows(text)
    assert rows["O1"] == [("O1", 1), ("The failing case", 1), ("The fix over two lines", 2),
                          ("Covered by", 1)]
    assert rows["O2"] == [("O2", 1)]


# THE CODE AGAINST THE REVIEW TABLE
def test_every_finding_named_in_the_code_has_its_row_with_its_failing_case():
    named = {}
    for path in sorted((ROOT / "src").rglob("*.py")):
        for name in cited(path.read_text()):
            named.setdefault(name, []).append(str(path.relative_to(ROOT)))
    assert {"O1", "G1"} <= set(named)
    rows = review_rows(REVIEW.read_text())
    header = rows["Finding"]
    assert [cell for cell, _ in header] == ["Finding", "Failing case", "Fix carried",
                                            "Covered by"]
    for name, paths in sorted(named.items()):
        assert name in rows, f"{name}, named in {', '.join(paths)}, has no row in the design review table"
        cells = rows[name]
        assert len(cells) == len(header), f"row {name} has {len(cells)} cells"
        failing, lines = cells[1]
        assert failing and lines == 1, f"row {name}: the failing case must be one line"
