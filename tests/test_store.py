"""Shared characterisation."""

from pathlib import Path

import pytest

from isspeak import parameters, store

CASES = Path(__file__).parent / "cases"


def inputs(tmp_path, corner="tt"):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(f"* {corner}\n.temp 25\n")
    netlist.write_text(".subckt bias out vdd vss\n.ends\n")
    return header, netlist


class Counted:
    """Stand-in characterisation that files a committed parameter set and counts its calls."""

    def __init__(self, fail=False):
        self.calls = 0
        self.fail = fail

    def __call__(self, header, netlist, folder, say=print):
        self.calls += 1
        folder.mkdir(parents=True, exist_ok=True)
        if self.fail:
            raise RuntimeError("stand-in failure")
        (folder / "params.txt").write_text((CASES / "params_tt.txt").read_text())
        (folder / "pulse").mkdir(exist_ok=True)
        (folder / "pulse" / "run.log").write_text("done\n")


def test_second_bench_copies_the_first(tmp_path):
    header, netlist = inputs(tmp_path)
    run = Counted()
    first, cpu_first = store.characterised(header, netlist, tmp_path / "a", run, say=print, store=tmp_path / "s")
    second, cpu_second = store.characterised(header, netlist, tmp_path / "b", run, say=print, store=tmp_path / "s")
    assert run.calls == 1
    assert first == second == parameters.read(CASES / "params_tt.txt")
    assert cpu_first == cpu_second >= 0
    assert (tmp_path / "b" / "pulse" / "run.log").read_text() == "done\n"


def test_other_corner_characterises_again(tmp_path):
    header, netlist = inputs(tmp_path)
    run = Counted()
    store.characterised(header, netlist, tmp_path / "a", run, store=tmp_path / "s")
    header.write_text("* ss\n.temp 105\n")
    store.characterised(header, netlist, tmp_path / "b", run, store=tmp_path / "s")
    netlist.write_text(".subckt bias out vdd vss\nR1 out vss 1k\n.ends\n")
    store.characterised(header, netlist, tmp_path / "c", run, store=tmp_path / "s")
    assert run.calls == 3


def test_key_follows_every_input(tmp_path):
    header, netlist = inputs(tmp_path)
    root = tmp_path / "root"
    for folder in ("hierarchy", "isspeak"):
        (root / folder).mkdir(parents=True)
    (root / "hierarchy" / "lane.sp").write_text(".subckt lane\n.ends\n")
    (root / "isspeak" / "deck.py").write_text("STEP = 0.5e-12\n")
    keys = {store.input_key(header, netlist, root)}
    (root / "hierarchy" / "lane.sp").write_text(".subckt lane a\n.ends\n")
    keys.add(store.input_key(header, netlist, root))
    (root / "isspeak" / "deck.py").write_text("STEP = 1e-12\n")
    keys.add(store.input_key(header, netlist, root))
    header.write_text("* ff\n")
    keys.add(store.input_key(header, netlist, root))
    assert len(keys) == 4


def test_failed_run_files_nothing(tmp_path):
    header, netlist = inputs(tmp_path)
    with pytest.raises(RuntimeError):
        store.characterised(header, netlist, tmp_path / "a", Counted(fail=True), store=tmp_path / "s")
    run = Counted()
    store.characterised(header, netlist, tmp_path / "b", run, store=tmp_path / "s")
    assert run.calls == 1


def test_filed_folder_without_parameters_is_redone(tmp_path):
    header, netlist = inputs(tmp_path)
    key = store.input_key(header, netlist)
    (tmp_path / "s" / key).mkdir(parents=True)
    run = Counted()
    store.characterised(header, netlist, tmp_path / "a", run, store=tmp_path / "s")
    assert run.calls == 1


def test_missing_header_fails(tmp_path):
    header, netlist = inputs(tmp_path)
    header.unlink()
    with pytest.raises(FileNotFoundError):
        store.characterised(header, netlist, tmp_path / "a", Counted(), store=tmp_path / "s")
