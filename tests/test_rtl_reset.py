"""Reset test parser and run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import reset  # noqa: E402

CASES = ROOT / "tests" / "cases"
SMALL = {"width": 4, "held": 2, "released": 3}


def test_counts_x_and_z():
    text = (CASES / "reset_log_good.txt").read_text()
    assert reset.count_unknown(text, **SMALL) == (6, 20)


def test_clean_log_counts_zero():
    text = "".join(f"sample held {n} 0101\n" for n in range(2)) + \
        "".join(f"sample released {n} 1111\n" for n in range(3)) + "done\n"
    assert reset.count_unknown(text, **SMALL) == (0, 20)


@pytest.mark.parametrize("name", ["reset_log_garbled.txt", "reset_log_unfinished.txt", "reset_log_short.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        reset.count_unknown((CASES / name).read_text(), **SMALL)


def test_missing_or_repeated_cycle_fails():
    lines = (CASES / "reset_log_good.txt").read_text().splitlines()
    with pytest.raises(ValueError):
        reset.count_unknown("\n".join(lines[:3] + lines[4:]), **SMALL)
    with pytest.raises(ValueError):
        reset.count_unknown("\n".join(lines[:3] + lines[2:]), **SMALL)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset.count_unknown("", **SMALL)


def test_bench_on_the_logic(tmp_path, monkeypatch, capsys):
    print("running the reset bench on rtl/")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main() == 0
    output = capsys.readouterr().out
    assert "unknown_outputs = 0\n" in output
    assert f"outputs_checked = {53 * 48}\n" in output
