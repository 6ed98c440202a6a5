"""Word alignment of the model's received words."""

import re
from pathlib import Path

# A PRBS7 word stream shifted by 8 words is the same stream shifted by one bit (16 * 8 = 128, one more
# than the period), so a search over more than 8 word shifts cannot tell a slip from a latency.
ALIAS_WORDS = 8
MIN_WINDOW_WORDS = 32
ROW = re.compile(r"^([0-9a-fA-F]{4})\s+([0-9a-fA-F]{4})$")


def read_words(path):
    """Read the harness's rows of sent and received words; raise on a missing file or a garbled row."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such word dump")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != ["sent", "received"]:
        raise ValueError(f"{path}: the first line must name the columns sent received")
    sent, received = [], []
    for number, line in enumerate(lines[1:], start=2):
        match = ROW.match(line)
        if not match:
            raise ValueError(f"{path}:{number}: unparsed row {line[:40]!r}")
        sent.append(int(match[1], 16))
        received.append(int(match[2], 16))
    return sent, received


def word_shift(sent, received, lags):
    """Find the whole-word lag at which every received bit equals the bit sent lag words earlier.

    lags must be consecutive and at most ALIAS_WORDS of them. Received words from max(lags) on are
    compared, at least MIN_WINDOW_WORDS of them. Returns (lag, fewest bit errors, bits compared), with
    lag None when no lag gives zero errors.
    """
    lags = list(lags)
    if not lags or lags != list(range(lags[0], lags[0] + len(lags))) or lags[0] < 0:
        raise ValueError(f"lags {lags} must be consecutive and not negative")
    if len(lags) > ALIAS_WORDS:
        raise ValueError(f"{len(lags)} lags alias a one-bit slip in PRBS7; at most {ALIAS_WORDS} can be told apart")
    if len(sent) != len(received):
        raise ValueError(f"{len(sent)} sent words against {len(received)} received")
    if any(not 0 <= word < 1 << 16 for word in sent + received):
        raise ValueError("a word lies outside 16 bits")
    first = lags[-1]
    window = len(received) - first
    if window < MIN_WINDOW_WORDS:
        raise ValueError(f"{window} words compared, at least {MIN_WINDOW_WORDS} needed")
    found, fewest = None, None
    for lag in lags:
        errors = sum(bin(received[index] ^ sent[index - lag]).count("1") for index in range(first, len(received)))
        if fewest is None or errors < fewest:
            fewest = errors
        if errors == 0:
            found = lag
    return found, fewest, 16 * window
