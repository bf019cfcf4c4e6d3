import pytest

from lahmon import crossings

CASE = "tests/cases/crossings_table.md"


def table_with(tmp_path, rows):
    """The case's header and rule line followed by the given rows, as a table file."""
    path = tmp_path / "table.md"
    path.write_text("\n".join(open(CASE).read().splitlines()[:2] + rows) + "\n")
    return path


def test_rows_in_order():
    rows = crossings.read_table(CASE)
    assert [row["Worst"] for row in rows] == ["748.91", "5.2297"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[0]["Where"] == "ff_hot_low_supply"


def test_missing_table(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(tmp_path / "table.md")


def test_wrong_header(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Worst |\n|---|---|---|\n| a | b | c |\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_short_row(tmp_path):
    path = table_with(tmp_path, ["| rz short | at most 10000 | 748.91 |"])
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_no_rows(tmp_path):
    path = table_with(tmp_path, [])
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)


def test_document_names_commit_and_failure(tmp_path):
    rows = crossings.read_table(CASE)
    case = crossings.CASES[0]
    failed = crossings.CASES[3]
    doc = tmp_path / "crossings.rst"
    crossings.write_doc([(case, rows, None), (failed, [], "signoff sim exited with 1")], "abc1234", "2026-12-23", doc)
    text = doc.read_text()
    assert "commit abc1234" in text
    assert "748.91 ohm" in text and "missed on the schematic" in text
    assert "The run failed: signoff sim exited with 1." in text


def test_row_without_figure(tmp_path):
    path = table_with(tmp_path, ["| rz short at 0.9 V | at most 10000 |  | ohm | tt |  |  | error |"])
    with pytest.raises(crossings.CrossingError):
        crossings.read_table(path)
