"""Results shared by the sign-off's tests and workers (budl.shared): an
extraction made once per content of a layout (budl.extract.extract_cached), a
deck simulated once per text (budl.spice.share_results).  A changed input,
such as a planted fault's damaged copy, never reads the good one's result."""
from __future__ import annotations

import multiprocessing
import shutil
import time
from pathlib import Path

import klayout.db as db
import pytest

from budl import checks, extract, shared, spice
from budl import tech as techmod

CELL = "sg13g2_inv_1"


def _kit_cell(out: Path, edit=None) -> Path:
    """The kit's inv_1 written to out, without time stamps, so that two writes of
    one layout are one content; edit(layout, cell) may change it first."""
    layout = checks.kit_layout()
    cell = layout.cell(CELL)
    if edit:
        edit(layout, cell)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    out.parent.mkdir(parents=True, exist_ok=True)
    cell.write(str(out), options)
    return out


def _vdd_rail_moved(layout, cell):
    """Deliberate test bug: the cell's first Metal1 shape (its VDD rail) 10 nm higher."""
    shapes = cell.shapes(layout.layer(*techmod.load().layer("Metal1")))
    next(iter(shapes.each())).transform(db.Trans(0, 10))


@pytest.fixture
def magic_runs(monkeypatch) -> list[Path]:
    """The layouts Magic extracts from here on, in order."""
    runs, run_magic = [], extract._magic

    def counted(gds, cell, spice_file, log):
        runs.append(gds)
        return run_magic(gds, cell, spice_file, log)
    monkeypatch.setattr(extract, "_magic", counted)
    return runs


def test_the_same_content_twice_is_extracted_once(tmp_path, magic_runs):
    """A byte-for-byte copy under another name and folder reads the first extraction."""
    first = _kit_cell(tmp_path / "a" / f"{CELL}.gds")
    second = tmp_path / "b" / "copy.gds"
    second.parent.mkdir()
    shutil.copyfile(first, second)
    cache = tmp_path / "cache"
    one, two = (extract.extract_cached(gds, CELL, cache) for gds in (first, second))
    assert len(magic_runs) == 1
    assert one.spice == two.spice and one.ports == two.ports
    alone = extract.extract(first, CELL, tmp_path / "alone").spice
    assert one.spice.read_text() == alone.read_text()


def test_a_copy_with_one_shape_moved_gets_its_own_extraction(tmp_path, magic_runs):
    good = _kit_cell(tmp_path / "good" / f"{CELL}.gds")
    moved = _kit_cell(tmp_path / "moved" / f"{CELL}.gds", _vdd_rail_moved)
    cache = tmp_path / "cache"
    good_netlist = extract.extract_cached(good, CELL, cache).spice
    moved_netlist = extract.extract_cached(moved, CELL, cache).spice
    assert len(magic_runs) == 2 and moved_netlist != good_netlist
    own = extract.extract(moved, CELL, tmp_path / "alone").spice.read_text()
    assert moved_netlist.read_text() == own != good_netlist.read_text()
    # The good layout, asked for again, still reads its own entry.
    assert extract.extract_cached(good, CELL, cache).spice == good_netlist
    assert len(magic_runs) == 3   # the plain extract() above: nothing more


def test_a_failed_extraction_leaves_no_entry(tmp_path, monkeypatch):
    gds = _kit_cell(tmp_path / f"{CELL}.gds")
    cache = tmp_path / "cache"
    monkeypatch.setattr(extract, "_magic", lambda gds, cell, spice_file, log: (1, 0.0))
    with pytest.raises(extract.ExtractError, match="magic exited with 1"):
        extract.extract_cached(gds, CELL, cache)
    assert [p.suffix for p in cache.iterdir()] == [".lock"]
    monkeypatch.undo()
    assert extract.extract_cached(gds, CELL, cache).ports


# ---------------------------------------------------------------- simulations

DECK = """R1 a b 1k
C1 b 0 1p
V1 a 0 PWL(0 0 1n 0 1.01n 1)
.tran 10p 5n 0 10p
.meas tran vb FIND v(b) AT=2n
"""


@pytest.fixture
def ngspice_runs(tmp_path, monkeypatch) -> list[Path]:
    """The decks ngspice runs from here on, results shared through tmp_path/results."""
    runs, run_ngspice = [], spice._run

    def counted(deck_path, timeout):
        runs.append(deck_path)
        return run_ngspice(deck_path, timeout)
    monkeypatch.setattr(spice, "_run", counted)
    spice.share_results(tmp_path / "results")
    yield runs
    spice.share_results(None)


def test_a_deck_is_simulated_once_per_text(tmp_path, ngspice_runs):
    """The same deck under two names and run folders runs once; both folders get
    the deck and its log.  The deck with one value changed runs on its own."""
    first = spice.simulate(DECK, tmp_path / "one", name="first")
    again = spice.simulate(DECK, tmp_path / "two", name="again")
    assert len(ngspice_runs) == 1 and first == again
    assert (tmp_path / "two" / "again.sp").is_file()
    assert (tmp_path / "two" / "again.log").read_text() == (tmp_path / "one" / "first.log").read_text()
    slower = spice.simulate(DECK.replace("1p", "2p"), tmp_path / "three", name="first")
    assert len(ngspice_runs) == 2 and slower["vb"] < first["vb"]
    spice.share_results(None)
    assert spice.simulate(DECK, tmp_path / "alone") == first and len(ngspice_runs) == 3


def test_a_failed_simulation_is_run_again(tmp_path, ngspice_runs):
    broken = DECK.replace("AT=2n", "AT=9n")   # past the end of the run: no result
    for k in (1, 2):
        with pytest.raises(spice.SimulationError):
            spice.simulate(broken, tmp_path / f"run{k}")
    assert len(ngspice_runs) == 2


def test_a_deck_with_a_control_block_always_runs(tmp_path, ngspice_runs):
    """A .control block writes files of its own (wrdata), which a result read back would not."""
    deck = DECK + ".control\nrun\nwrdata b.txt v(b)\n.endc\n"
    for k in (1, 2):
        spice.simulate(deck, tmp_path / f"run{k}")
        assert (tmp_path / f"run{k}" / "b.txt").is_file()
    assert len(ngspice_runs) == 2


# ---------------------------------------------------------------- two processes

def _make_entry(folder: Path, made: Path) -> None:
    """One process's request for entry "k": the first makes it (slowly) and notes that it did."""
    with shared.locked(folder, "k") as entry:
        if not entry.is_file():
            with open(made, "a") as note:
                note.write("made\n")
            time.sleep(0.3)
            shared.write_text(entry, "result")


def test_two_processes_asking_at_once_make_one_entry(tmp_path):
    made = tmp_path / "made.txt"
    processes = [multiprocessing.get_context("fork").Process(target=_make_entry, args=(tmp_path / "cache", made))
                 for _ in range(3)]
    for process in processes:
        process.start()
    for process in processes:
        process.join(30)
        assert process.exitcode == 0
    assert made.read_text() == "made\n"
    assert (tmp_path / "cache" / "k").read_text() == "result"
    assert not [p for p in (tmp_path / "cache").iterdir() if p.name.startswith(".")], "a temporary file left"


def test_keys_of_different_parts_differ():
    """Parts are length-prefixed: ("ab", "c") and ("a", "bc") are two keys."""
    assert shared.key("ab", "c") != shared.key("a", "bc")
    assert shared.key("a", b"b") == shared.key(b"a", "b")
