import pytest

from eucans import spicerun


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    return tmp_path


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_drawn_cell_left_out_of_nested_include(project):
    write(project, "cell.spice", ".subckt drawn a b\nr1 a b 1k\n.ends drawn\n.subckt kept a b\nr1 a b 2k\n.ends kept\n")
    write(project, "core.spice", ".include cell.spice\n.subckt core a b\nxd a b drawn\n.ends core\n")
    deck = write(project, "deck.sp", "* title\n.include core.spice\nxc 1 0 core\n.end\n")
    body = spicerun.deck_body(deck, skip={"DRAWN"})
    assert "r1 a b 1k" not in body
    assert "r1 a b 2k" in body and ".subckt core a b" in body
    assert "* title" not in body
    assert body.strip().endswith("xc 1 0 core")


def test_everything_kept_without_skip(project):
    write(project, "cell.spice", ".subckt drawn a b\nr1 a b 1k\n.ends drawn\n")
    deck = write(project, "deck.sp", "* title\n.include cell.spice\n.end\n")
    assert "r1 a b 1k" in spicerun.deck_body(deck)


def test_unterminated_subcircuit_fails(project):
    write(project, "cell.spice", ".subckt drawn a b\nr1 a b 1k\n")
    deck = write(project, "deck.sp", "* title\n.include cell.spice\n.end\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.deck_body(deck, skip={"drawn"})


def test_missing_include_fails(project):
    deck = write(project, "deck.sp", "* title\n.include nowhere.spice\n.end\n")
    with pytest.raises(OSError):
        spicerun.deck_body(deck)


def test_subcircuit_names():
    assert spicerun.subcircuits(".SUBCKT Int1 a b\n.ends\n  .subckt ota1 x\n") == {"int1", "ota1"}
