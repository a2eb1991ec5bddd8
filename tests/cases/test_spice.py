import pytest

from model.spice import Setup, SimulationError, read_table, run


def test_setup_needs_signoff_environment():
    with pytest.raises(SimulationError):
        Setup({"SIGNOFF_DIR": "/tmp"})


class Folder:
    def __init__(self, path):
        self.directory = path
        self.cpu = {}


def test_run_reads_printed_values(tmp_path):
    deck = "* divider\nv1 a 0 1.8\nr1 a b 3k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    folder = Folder(tmp_path)
    values = run(folder, "divider", deck, ["half"])
    assert values["half"] == pytest.approx(0.45, rel=1e-9)
    assert folder.cpu["divider"] >= 0
    with pytest.raises(SimulationError):
        run(Folder(tmp_path), "divider", deck, ["missing"])


def test_run_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1.8\nxr a 0 nosuchcell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run(Folder(tmp_path), "broken", deck, ["a"])


def test_read_table_rejects_garbled_file(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e3 2e-12 5\n1e4 1e-12 5\n")
    with pytest.raises(SimulationError):
        read_table(path, 1)
    with pytest.raises(SimulationError):
        read_table(tmp_path / "absent.txt", 1)
