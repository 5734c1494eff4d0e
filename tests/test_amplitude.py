import pytest

from warpi import amplitude
from warpi.amplitude import TableError


def run_folder(root, corner, code, **values):
    figures = {name: 1.0 for name, _, _ in amplitude.COLUMNS}
    figures.update(values)
    log = root / f"{corner}.{code}" / "spec" / "lo" / f"{corner}_code_{code}.0" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def test_rows_sorted_by_corner_then_code(tmp_path):
    run_folder(tmp_path, "tt_27C_1v20", 31, collector_p_mv=301.4)
    run_folder(tmp_path, "tt_27C_1v20", 8, collector_p_mv=355.6)
    text = amplitude.table(tmp_path)
    assert text.index("     - 8") < text.index("     - 31")
    assert "     - 356" in text and "     - 301" in text


def test_a_run_without_a_figure_fails(tmp_path):
    run_folder(tmp_path, "ss_0C_1v14", 0)
    log = next(tmp_path.glob("**/post.log"))
    log.write_text(log.read_text().replace("tail_ma", "tail_xx"))
    with pytest.raises(TableError, match="no tail_ma"):
        amplitude.table(tmp_path)


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(TableError, match="no run folders"):
        amplitude.table(tmp_path)
