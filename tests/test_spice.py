"""ngspice runner."""

import pytest

from isspeak import spice

BUSY = """* CPU time of a run
V1 a 0 dc 1
R1 a b 1k
C1 b 0 1p
.control
set num_threads=1
tran 1p {stop} 0 1p
echo "done = 1"
.endc
.end
"""


def test_run_reports_its_own_cpu_time(tmp_path):
    print("runner: CPU time of a short and a longer transient")
    short = spice.run(tmp_path, "short", BUSY.format(stop="20n"))
    longer = spice.run(tmp_path, "longer", BUSY.format(stop="300n"))
    assert spice.figures(short, ["done"]) == {"done": 1.0}
    assert 0 < short.cpu_s < longer.cpu_s
    assert longer.cpu_s > 5 * short.cpu_s


def test_run_all_keeps_each_run_time(tmp_path):
    logs = spice.run_all(tmp_path, {"first": BUSY.format(stop="20n"), "second": BUSY.format(stop="300n")}, 2)
    assert 0 < logs["first"].cpu_s < logs["second"].cpu_s


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(RuntimeError):
        spice.run(tmp_path, "broken", BUSY.format(stop="20n").replace("R1 a b 1k", "R1 a b"))


def test_without_klu_reruns_only_a_failed_operating_point():
    print("a KLU deck that found no operating point is rerun on the default solver")
    text = "* deck\n.options klu\n.end\n"
    error = RuntimeError("seed5_data_small: exit 0, ['Error: The operating point could not be simulated successfully.']")
    rerun = spice.without_klu(text, error)
    assert ".options klu" not in rerun and "* deck" in rerun
    assert spice.without_klu(text, RuntimeError("deck: exit 0, ['Timestep too small']")) is None
    assert spice.without_klu("* deck\n.end\n", error) is None


def test_run_reruns_a_klu_deck_without_an_operating_point(tmp_path, monkeypatch):
    print("runner: a single KLU run with no operating point is rerun on the default solver")
    real_finish = spice.finish

    def failing_first(run, process, reaped=None):
        log = real_finish(run, process, reaped)
        if run.name == "klu_deck" and ".options klu" in (run / "deck.sp").read_text():
            raise RuntimeError("klu_deck: exit 0, ['Error: The operating point could not be simulated successfully.']")
        return log

    monkeypatch.setattr(spice, "finish", failing_first)
    text = BUSY.format(stop="20n").replace(".control", ".options klu\n.control")
    log = spice.run(tmp_path, "klu_deck", text)
    assert spice.figures(log, ["done"]) == {"done": 1.0}
    assert ".options klu" not in (tmp_path / "klu_deck" / "deck.sp").read_text()
    assert ".options klu" in (tmp_path / "klu_deck" / "deck_klu.sp").read_text()
    assert (tmp_path / "klu_deck" / "run_klu.log").is_file() and (tmp_path / "klu_deck" / "run.log").is_file()
    with pytest.raises(RuntimeError):
        spice.run(tmp_path, "plain", BUSY.format(stop="20n").replace("R1 a b 1k", "R1 a b"))


def test_bench_share_defaults_to_one_run(monkeypatch):
    print("runner: a bench keeps one run going unless its share grants more")
    monkeypatch.delenv(spice.SHARE, raising=False)
    assert spice.bench_share() == 1
    monkeypatch.setenv(spice.SHARE, "3")
    assert spice.bench_share() == 3
    for wrong in ("0", "-2", "two", ""):
        monkeypatch.setenv(spice.SHARE, wrong)
        with pytest.raises(ValueError):
            spice.bench_share()


def test_spare_core_from_load_after_a_while(monkeypatch):
    print("runner: one more run only once the load average shows an idle core")
    monkeypatch.setattr(spice.os, "cpu_count", lambda: 8)
    monkeypatch.setattr(spice, "STARTED", spice.time.monotonic() - 2 * spice.SPARE_AFTER)
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (5.2, 6.0, 6.0))
    assert spice.spare_core()
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (7.6, 6.0, 6.0))
    assert not spice.spare_core()
    monkeypatch.setattr(spice.os, "getloadavg", lambda: (0.0, 0.0, 0.0))
    monkeypatch.setattr(spice, "STARTED", spice.time.monotonic())
    assert not spice.spare_core()


def test_run_all_adds_a_run_only_on_a_spare_core(tmp_path, monkeypatch):
    started = []
    real_start = spice.start

    def counting_start(folder, name, text):
        started.append(name)
        return real_start(folder, name, text)

    monkeypatch.setattr(spice, "start", counting_start)
    decks = {name: BUSY.format(stop="20n") for name in ("a", "b", "c")}

    # a fixed share never asks for a spare core
    monkeypatch.setenv(spice.SHARE, "1")
    monkeypatch.setattr(spice, "spare_core", lambda: pytest.fail("spare core asked with a fixed share"))
    assert set(spice.run_all(tmp_path / "fixed", decks)) == {"a", "b", "c"}

    # without a share the second run waits for a spare core
    monkeypatch.delenv(spice.SHARE)
    asked = []
    monkeypatch.setattr(spice, "spare_core", lambda: asked.append(1) or False)
    assert set(spice.run_all(tmp_path / "busy", decks)) == {"a", "b", "c"}
    assert asked
