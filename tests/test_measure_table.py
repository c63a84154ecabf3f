import sys
from pathlib import Path

import pytest

# plain pytest puts tests/ on the path, not the project root
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from measure import table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "measure"


def write(path, rows, header="v-sweep i(vmeas)"):
    lines = [f" {header}"] if header else []
    lines += ["".join(f" {value:.8e} " for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_ngspice_rows_after_a_header(tmp_path):
    path = write(tmp_path / "t.txt", [(0, 0), (1, 1e-7), (2, 2e-7)])
    assert table.read(path, 2) == [[0, 0], [1, 1e-7], [2, 2e-7]]


def test_reads_rows_without_a_header(tmp_path):
    path = write(tmp_path / "t.txt", [(0, 5e-6), (1, 6e-6)], header=None)
    assert table.read(path, 2) == [[0, 5e-6], [1, 6e-6]]


@pytest.mark.parametrize("name", ["garbled.txt", "nan.txt", "three_columns.txt", "header_only.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        table.read(CASES / name, 2)


def test_a_second_line_of_names_fails(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time i(vmeas)\n time i(vmeas)\n 0 1\n")
    with pytest.raises(MeasureError):
        table.read(path, 2)


def test_infinity_and_underscored_numbers_fail(tmp_path):
    for text in (" 0 1e-7\n 1 inf\n", " 0 1e-7\n 1 1_0\n"):
        path = tmp_path / "t.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            table.read(path, 2)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        table.read(tmp_path / "none.txt", 2)


def test_relative_name_is_found_in_signoff_dir(tmp_path, monkeypatch):
    write(tmp_path / "found.txt", [(0, 0), (1, 1e-7)])
    monkeypatch.chdir(Path(__file__).parent)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError):
        table.read("found.txt", 2)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert len(table.read("found.txt", 2)) == 2


def test_codes_round_and_check():
    assert table.codes([[0.004, 1.0], [254.996, 2.0]]) == {0: 1.0, 255: 2.0}
    for rows in ([[0.5, 1.0]], [[256, 1.0]], [[-1, 1.0]], [[3, 1.0], [3.001, 2.0]]):
        with pytest.raises(MeasureError):
            table.codes(rows)
