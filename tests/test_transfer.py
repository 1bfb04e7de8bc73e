import pytest

from eucans import measure, transfer
from test_measure import shifted_reset, waves, write


def level_folders(tmp_path, ones_by_name):
    """One folder per level with a wave.txt whose 96 counted cycles hold the given number of ones."""
    for name, ones in ones_by_name.items():
        folder = tmp_path / name
        folder.mkdir()
        bits = [1] * ones + [0] * (transfer.CYCLES - ones)
        write(folder / "wave.txt", shifted_reset(waves([bits])))
    return {name: tmp_path / name for name in ones_by_name}


def test_known_counts_and_worst_error(tmp_path):
    values = transfer.figures(level_folders(tmp_path, {"count_m05": 24, "count_0": 47, "count_p05": 74}))
    assert values == {"count_m05": 24, "count_0": 47, "count_p05": 74, "count_error": 2}


def test_worst_error_in_either_order(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    first = transfer.figures(level_folders(tmp_path / "a", {"count_m05": 27, "count_0": 48, "count_p05": 73}))
    second = transfer.figures(level_folders(tmp_path / "b", {"count_m05": 25, "count_0": 48, "count_p05": 69}))
    assert first["count_error"] == 3 and second["count_error"] == 3


def test_swapped_levels_are_caught(tmp_path):
    values = transfer.figures(level_folders(tmp_path, {"count_m05": 72, "count_0": 48, "count_p05": 24}))
    assert values["count_error"] == 48


def test_levels_and_their_inputs():
    assert [(name, level, ideal) for name, level, ideal in transfer.LEVELS] == [
        ("count_m05", -0.5, 24), ("count_0", 0.0, 48), ("count_p05", 0.5, 72)]
    deck = transfer.DECK.read_text()
    # -0.5 of full scale puts VINP 125 mV under VINN's 0.6 V mirror: 0.475 V against 0.725 V
    assert "vinpsrc inp_s 0 {0.6+0.25*level}" in deck and "vinnsrc inn_s 0 {0.6-0.25*level}" in deck
    assert transfer.level_body("body", -0.5).startswith(".param level=-0.5\n")


def test_missing_wave_fails(tmp_path):
    folders = level_folders(tmp_path, {"count_m05": 24, "count_0": 48})
    folders["count_p05"] = tmp_path / "count_p05"
    with pytest.raises(measure.MeasureError, match="can't read"):
        transfer.figures(folders)


def test_garbled_wave_fails(tmp_path, capsys):
    level_folders(tmp_path, {"count_m05": 24, "count_0": 48})
    (tmp_path / "count_p05").mkdir()
    (tmp_path / "count_p05" / "wave.txt").write_text("time v(clk) v(rst) v(dout)\n0 1 1 0\n1e-9 x 1 0\n")
    assert transfer.main(["--waves", str(tmp_path)]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_command_prints_figures(tmp_path, capsys):
    level_folders(tmp_path, {"count_m05": 24, "count_0": 48, "count_p05": 71})
    assert transfer.main(["--waves", str(tmp_path)]) == 0
    assert capsys.readouterr().out.split("\n") == ["count_m05 = 24", "count_0 = 48", "count_p05 = 71", "count_error = 1", ""]
