# Design review table
import pytest
from docutils import nodes
from docutils.core import publish_doctree
from docutils.utils import SystemMessage

from tests.conftest import ROOT

TABLE = ROOT / "doc" / "design_review.rst"
COLUMNS = ["id", "finding", "failing case", "severity", "fix, or the reason for none", "test or run that covers it"]
FINDINGS = [f"R{number}" for number in range(1, 26)] + ["S1", "S2", "S3"]
SEVERITIES = {"high", "medium", "low"}


def rows(path):
    """Read every table row of an rst file as a list of cell texts; a warning fails."""
    tree = publish_doctree(path.read_text(), settings_overrides={"halt_level": 2, "report_level": 2})
    read = []
    for table in tree.findall(nodes.table):
        for row in table.findall(nodes.row):
            read.append([" ".join(entry.astext().split()) for entry in row.findall(nodes.entry)])
    return read


@pytest.fixture(scope="module")
def table():
    return rows(TABLE)


def test_every_table_has_the_columns(table):
    headers = [row for row in table if row and row[0] == "id"]
    assert len(headers) == 4
    assert all(header == COLUMNS for header in headers)


def test_every_finding_once_with_a_severity(table):
    body = [row for row in table if row and row[0] != "id"]
    for row in body:
        print(row[0], row[3])
        assert len(row) == len(COLUMNS)
        assert row[3] in SEVERITIES
        assert all(row[2:]), f"{row[0]} has an empty cell"
    assert sorted(row[0] for row in body) == sorted(FINDINGS)


def test_broken_table_fails(tmp_path):
    path = tmp_path / "broken.rst"
    path.write_text(".. list-table::\n   :header-rows: 1\n\n   * - id\n     - finding\n   * - R1\n")
    with pytest.raises(SystemMessage, match="list-table"):
        rows(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows(tmp_path / "absent.rst")
