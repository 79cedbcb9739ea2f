import pytest

from mimix import ladder


def write_log(path, values):
    path.write_text("Circuit: dc\n" + "".join(f"{name} = {value:.6e}\n" for name, value in values.items()))
    return path


def test_table_lists_every_row(tmp_path, capsys):
    values = {name: index * 0.1 for index, (name, _, _) in enumerate(ladder.ROWS)}
    assert ladder.main([str(write_log(tmp_path / "run.log", values)), "--title", "tt"]) == 0
    out = capsys.readouterr().out
    assert "| LNA base | 0.100 | V |" in out
    assert out.count("\n|") == len(ladder.ROWS) + 2


def test_missing_value_fails(tmp_path, capsys):
    values = {name: 1.0 for name, _, _ in ladder.ROWS[1:]}
    assert ladder.main([str(write_log(tmp_path / "run.log", values)), "--title", "tt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert ladder.ROWS[0][0] in captured.err


def test_missing_log_fails(tmp_path):
    with pytest.raises(Exception, match="no such log"):
        ladder.read_values(tmp_path / "none.log")
