"""PRBS generator and checker tests in Icarus."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from isspeak.prbs import prbs  # noqa: E402
from reset import build, simulate  # noqa: E402

CASES = ROOT / "tests" / "cases"
STREAM = prbs(7, 127 * 40)
CHECK_LINE = re.compile(r"^cycle (\d+) locked ([01]) word_error ([01]) errors (\d+)$")


def words_of(bits):
    """Pack bits into 16-bit words, bit 0 first."""
    return [sum(bit << i for i, bit in enumerate(bits[start:start + 16])) for start in range(0, len(bits) - 15, 16)]


@pytest.fixture(scope="module")
def checker(tmp_path_factory):
    folder = tmp_path_factory.mktemp("checker")
    executable = build([ROOT / "rtl" / "prbs_checker.sv", CASES / "prbs_checker_bench.sv"], "prbs_checker_bench",
                       folder)
    return folder, executable


def check(checker, bits, name):
    """Feed bits to the checker and return its (locked, word_error, errors) after each word."""
    folder, executable = checker
    words = words_of(bits)
    path = folder / f"{name}.hex"
    path.write_text("".join(f"{word:04x}\n" for word in words))
    output = simulate(executable, folder, [f"+words={path}", f"+count={len(words)}"])
    rows = []
    for line in output.splitlines():
        if line.strip() == "done":
            break
        match = CHECK_LINE.match(line.strip())
        assert match, f"unparsed checker line {line!r}"
        assert int(match.group(1)) == len(rows)
        rows.append((int(match.group(2)), int(match.group(3)), int(match.group(4))))
    assert len(rows) == len(words), "checker bench stopped early"
    return rows


def test_generator_matches_prbs7(tmp_path):
    print("building the generator bench")
    executable = build([ROOT / "rtl" / "prbs_generator.sv", CASES / "prbs_generator_bench.sv"],
                       "prbs_generator_bench", tmp_path)
    output = simulate(executable, tmp_path)
    words = [int(match.group(2), 16) for match in re.finditer(r"(?m)^word (\d+) ([0-9a-f]{4})$", output)]
    assert len(words) == 17
    bits = [(word >> i) & 1 for word in words for i in range(16)]
    assert bits[:254] == prbs(7, 254)


@pytest.mark.parametrize("offset", [0, 1, 5, 7, 9, 15, 16, 50, 126])
def test_checker_locks_clean_from_any_offset(checker, offset):
    print(f"feeding PRBS7 from bit {offset}")
    rows = check(checker, STREAM[offset:offset + 16 * 40], f"offset{offset}")
    assert rows[-1][2] == 0
    assert not any(error for _, error, _ in rows)
    # the first word only fills the history, then four clean words lock
    assert [locked for locked, _, _ in rows[:7]] == [0, 0, 0, 0, 0, 1, 1]
    assert all(locked for locked, _, _ in rows[5:])


@pytest.mark.parametrize("position", [100, 207, 335])
def test_one_flipped_bit_gives_three_errors(checker, position):
    print(f"flipping bit {position}")
    bits = list(STREAM[3:3 + 16 * 40])
    bits[position] ^= 1
    rows = check(checker, bits, f"flip{position}")
    assert rows[-1][2] == 3
    # the error drops the lock, which returns after four clean words
    word = position // 16
    assert rows[word][1] == 1 and rows[word + 1][0] == 0
    assert rows[-1][0] == 1


def test_two_flips_in_one_word_count_six(checker):
    bits = list(STREAM[:16 * 40])
    bits[160] ^= 1
    bits[170] ^= 1
    rows = check(checker, bits, "flip_pair")
    assert rows[-1][2] == 6


@pytest.mark.parametrize("start", [0, 1])
def test_swapped_pairs_never_lock(checker, start):
    print(f"feeding PRBS7 with each bit pair swapped, pairs starting at bit {start}")
    bits = STREAM[start:start + 16 * 60]
    swapped = [bits[n ^ 1] for n in range(len(bits))]
    rows = check(checker, swapped, f"swapped{start}")
    assert not any(locked for locked, _, _ in rows)
    assert rows[-1][2] > 100


def line_errors(bits):
    """Checker errors that the prediction alone makes, from the second word on (the first is not checked)."""
    return sum(bits[n] ^ bits[n - 7] ^ bits[n - 6] for n in range(16, len(bits)))


@pytest.mark.parametrize("level", [0, 1])
def test_constant_stream_never_locks(checker, level):
    print(f"feeding 40 words of all {'ones' if level else 'zeros'}")
    rows = check(checker, [level] * 16 * 40, f"constant{level}")
    assert not any(locked for locked, _, _ in rows)
    assert all(error for _, error, _ in rows[1:])
    # all zeros predict themselves, so each word counts once; all ones also miss every prediction.
    # The count trails the words by three cycles.
    per_word = 17 if level else 1
    assert rows[-1][2] == per_word * (len(rows) - 3)


def test_a_constant_word_adds_one_error(checker):
    print("feeding PRBS7 with word 20 all zeros")
    bits = list(STREAM[:16 * 40])
    bits[16 * 20:16 * 21] = [0] * 16
    rows = check(checker, bits, "zero_word")
    assert rows[20][1] == 1 and rows[21][0] == 0
    assert rows[-1][2] == line_errors(bits) + 1
    assert rows[-1][0] == 1


def test_missing_compiler_fails(tmp_path):
    with pytest.raises(RuntimeError, match="not found"):
        build([ROOT / "rtl" / "prbs_checker.sv"], "prbs_checker", tmp_path, compiler="iverilog-nokit")


def test_failed_compile_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a;\nendmodule\n")
    with pytest.raises(RuntimeError, match="failed"):
        build([broken], "broken", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        build([tmp_path / "absent.sv"], "absent", tmp_path)
