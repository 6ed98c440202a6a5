"""Reset table, reset log reader and reset bench."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import reset  # noqa: E402

CASES = ROOT / "tests" / "cases"
TABLE = {"code": (2, 1), "flag": (1, 0)}
PHASES = [("power", 2), ("read", 2), ("scan_assert", 1)]
COMPARED = {"power", "scan_assert"}
GOOD = (CASES / "reset_table_good.rst").read_text()


def read(text):
    return reset.read_log(text, TABLE, PHASES)


def test_table_of_a_known_section():
    print("reset table: three rows, a continuation line and a later section left out")
    assert reset.reset_table(GOOD) == {"code": (2, 1), "flag": (1, 0), "word": (16, 0xA5)}


def test_datasheet_table_lists_the_outputs():
    print("reset table: the datasheet's own")
    table = reset.reset_table(reset.DATASHEET.read_text())
    assert table["clear"] == (1, 1) and table["offset_code"] == (4, 8) and table["tx_word"] == (16, 0)
    assert "rst_n" not in table and "clk" not in table


@pytest.mark.parametrize("old, new", [
    ("Reset\n-----", "Resets\n------"),
    ("Other\n-----", "Reset\n-----"),
    ("flag   1    0", "flag   1    2"),
    ("flag   1    0", "flag   one  0"),
    ("flag   1    0", "flag   1    0b0"),
    ("flag   1    0", "code   1    0"),
    ("flag   1    0", "Flag   1    0"),
    ("word   16   0x00a5", "word   16   0x00a5a"),
    ("word   16   0x00a5", "word   16   0xzz"),
    ("word   16   0x00a5", "word   0    0"),
    ("Output Bits Reset  After", "Name   Bits Reset  After"),
    ("====== ==== ====== =================\ncode", "====== ===== ===== =================\ncode"),
    ("code   2    1      the trained code,\n                   once trained\nflag   1    0\nword   16   0x00a5\n", ""),
])
def test_garbled_table_fails(old, new):
    print(f"reset table: {old!r} made {new!r}")
    assert old in GOOD
    with pytest.raises(ValueError):
        reset.reset_table(GOOD.replace(old, new, 1))


def test_table_missing_fails():
    with pytest.raises(ValueError):
        reset.reset_table("Reset\n-----\n\nNo table here.\n")
    with pytest.raises(ValueError):
        reset.reset_table("")


def test_include_declares_every_output():
    text = reset.outputs_include({"code": (2, 1), "flag": (1, 0)})
    assert "logic [1:0] code;" in text and "logic flag;" in text
    assert 'code=%b flag=%b", phase, cycle, code, flag);' in text


def test_counts_of_a_known_log():
    print("count: two unknown bits and a wrong code where compared, one unknown bit in a read")
    samples, scan, retrain = read((CASES / "reset_log_good.txt").read_text())
    assert scan == (1, 100) and retrain == (1, 0, 500)
    assert reset.count(samples, TABLE, COMPARED) == (3, 15, 3)
    # nothing compared counts no wrong value; the reads compared count theirs too
    assert reset.count(samples, TABLE, set()) == (3, 15, 0)
    assert reset.count(samples, TABLE, COMPARED | {"read"}) == (3, 15, 7)


def test_a_wrong_table_value_is_caught():
    samples, _, _ = read((CASES / "reset_log_good.txt").read_text())
    right = reset.count(samples, {"code": (2, 1), "flag": (1, 0)}, {"power"})[2]
    wrong = reset.count(samples, {"code": (2, 1), "flag": (1, 1)}, {"power"})[2]
    assert (right, wrong) == (2, 3)


@pytest.mark.parametrize("name", ["reset_log_garbled.txt", "reset_log_unfinished.txt", "reset_log_short.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(ValueError):
        read((CASES / name).read_text())


def test_missing_repeated_or_reordered_samples_fail():
    lines = (CASES / "reset_log_good.txt").read_text().splitlines()
    for broken in (lines[:1] + lines[2:], lines[:2] + lines[1:], lines[1:2] + lines[:1] + lines[2:],
                   [line for line in lines if not line.startswith("retrain")],
                   [line.replace(" flag=0", "") for line in lines],
                   [line.replace("code=01 flag=0", "flag=0 code=01") for line in lines],
                   lines + ["sample read 2 code=00 flag=0"]):
        with pytest.raises(ValueError):
            read("\n".join(broken))


def test_empty_log_fails():
    with pytest.raises(ValueError):
        read("")


def run_bench(tmp_path, monkeypatch, capsys, datasheet):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset.main(datasheet) == 0
    output = capsys.readouterr().out
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_bench_on_the_logic(tmp_path, monkeypatch, capsys):
    print("running the reset bench on rtl/")
    figures = run_bench(tmp_path, monkeypatch, capsys, reset.DATASHEET)
    samples = sum(count for _, count in reset.PHASES)
    assert figures == {"unknown_outputs": 0, "outputs_checked": 54 * samples, "wrong_reset_values": 0,
                       "retraining_failures": 0}


def test_bench_catches_a_wrong_value_in_a_copy(tmp_path, monkeypatch, capsys):
    print("running the reset bench against a datasheet whose clear resets to 0")
    text = reset.DATASHEET.read_text()
    row = "clear           1    1      falls after ``clear_cycles``"
    assert row in text
    copy = tmp_path / "datasheet.rst"
    copy.write_text(text.replace(row, row.replace("1    1", "1    0")))
    figures = run_bench(tmp_path, monkeypatch, capsys, copy)
    compared = sum(count for phase, count in reset.PHASES if phase in reset.COMPARED)
    assert figures["wrong_reset_values"] == compared


def test_bench_fails_on_a_missing_row(tmp_path, monkeypatch):
    print("running the reset bench against a datasheet without the reacquire row")
    text = reset.DATASHEET.read_text()
    row = "reacquire       1    0\n"
    assert row in text
    copy = tmp_path / "datasheet.rst"
    copy.write_text(text.replace(row, ""))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(RuntimeError, match="iverilog failed"):
        reset.main(copy)
