"""Word alignment tests."""

from pathlib import Path

import pytest

from isspeak import alignment
from isspeak.prbs import prbs

BITS = prbs(7, 16 * 140)


def words(bits):
    """Pack bits into 16-bit words, bit 0 first."""
    return [sum(bit << k for k, bit in enumerate(bits[start:start + 16])) for start in range(0, len(bits) - 15, 16)]


def delayed(shift_bits, count=120):
    """Sent words and the words received shift_bits later, from the same PRBS7 stream."""
    sent = words(BITS[40:40 + 16 * count])
    stream = [0] * shift_bits + BITS[40:40 + 16 * count]
    return sent, words(stream[:16 * count])


def test_whole_word_lag_is_found():
    print("word_shift: received three words late")
    sent, received = delayed(48)
    lag, errors, compared = alignment.word_shift(sent, received, range(1, 9))
    assert (lag, errors) == (3, 0)
    assert compared == 16 * (120 - 8)


def test_one_bit_slip_fails_in_the_window():
    print("word_shift: one bit more or less than three words")
    for shift in (47, 49):
        sent, received = delayed(shift)
        lag, errors, _ = alignment.word_shift(sent, received, range(0, 8))
        assert lag is None
        assert errors > 100


def test_a_wider_search_would_alias_the_slip():
    print("word_shift: a one-bit slip equals a whole-word lag 8 words away, so wide searches are refused")
    sent, received = delayed(49)
    # 49 bits is 3 words and a bit, and 3 + 8 words of PRBS7 are 176 = 49 + 127 bits
    assert all(received[k] == sent[k - 11] for k in range(11, len(sent)))
    with pytest.raises(ValueError, match="alias"):
        alignment.word_shift(sent, received, range(0, 12))


@pytest.mark.parametrize("lags", [[], [2, 4], [-1, 0, 1]])
def test_bad_lags_fail(lags):
    print(f"word_shift: lags {lags}")
    sent, received = delayed(48)
    with pytest.raises(ValueError):
        alignment.word_shift(sent, received, lags)


def test_short_or_uneven_records_fail():
    print("word_shift: too few words, unequal lists and a word beyond 16 bits")
    sent, received = delayed(48, count=36)
    with pytest.raises(ValueError, match="at least"):
        alignment.word_shift(sent, received, range(0, 8))
    sent, received = delayed(48)
    with pytest.raises(ValueError):
        alignment.word_shift(sent, received[:-1], range(0, 8))
    with pytest.raises(ValueError):
        alignment.word_shift(sent, received[:-1] + [1 << 16], range(0, 8))


def test_read_words(tmp_path):
    print("read_words: a good dump, a garbled row, no header and no file")
    path = tmp_path / "words.txt"
    path.write_text("sent received\n00ff ed14\nFFFF 0000\n")
    assert alignment.read_words(path) == ([0x00FF, 0xFFFF], [0xED14, 0x0000])
    path.write_text("sent received\n00ff ed1\n")
    with pytest.raises(ValueError, match="unparsed"):
        alignment.read_words(path)
    path.write_text("00ff ed14\n")
    with pytest.raises(ValueError, match="first line"):
        alignment.read_words(path)
    with pytest.raises(ValueError, match="no such"):
        alignment.read_words(Path(tmp_path / "absent.txt"))
