"""Margin-scan tables of the model."""

from pathlib import Path

import numpy as np

COLUMNS = ["offset_code", "launch_code", "phase_code", "clk_instant_s", "words", "checker_errors", "line_errors"]
CODES = 16


def read_scan(path):
    """Read the harness's table of scan points; raise on a missing file, a garbled row or a repeated point."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such scan table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split() != COLUMNS:
        raise ValueError(f"{path}: the first line must name the columns {' '.join(COLUMNS)}")
    rows = []
    seen = set()
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(words)} values, {len(COLUMNS)} expected")
        try:
            row = {name: int(word) for name, word in zip(COLUMNS, words) if name != "clk_instant_s"}
            row["clk_instant_s"] = float(words[COLUMNS.index("clk_instant_s")])
        except ValueError:
            raise ValueError(f"{path}:{number}: unparsed row {line[:80]!r}") from None
        point = (row["offset_code"], row["launch_code"], row["phase_code"])
        ranges = (CODES, 4, CODES)
        if any(not 0 <= code < limit for code, limit in zip(point, ranges)):
            raise ValueError(f"{path}:{number}: code out of range in {line[:80]!r}")
        if point in seen:
            raise ValueError(f"{path}:{number}: point {point} repeated")
        if not np.isfinite(row["clk_instant_s"]) or row["words"] < 0 or row["checker_errors"] < 0:
            raise ValueError(f"{path}:{number}: bad value in {line[:80]!r}")
        # a point that never locked has no dwell, and only then no line count
        if (row["words"] == 0) != (row["line_errors"] < 0):
            raise ValueError(f"{path}:{number}: line errors {row['line_errors']} with {row['words']} words dwelt")
        seen.add(point)
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no scan points")
    return rows


def plane(rows, launch_code):
    """Line errors over offset code (rows) and phase code (columns) at one launch code.

    Returns errors (NaN where the point never locked), the clk instant of each phase code and the bits
    dwelt at each point. Raises unless all 256 points are there with one dwell length and one instant
    a phase code.
    """
    errors = np.full((CODES, CODES), np.nan)
    instants = np.full((CODES, CODES), np.nan)
    words = set()
    count = 0
    for row in rows:
        if row["launch_code"] != launch_code:
            continue
        offset, phase = row["offset_code"], row["phase_code"]
        instants[offset, phase] = row["clk_instant_s"]
        if row["words"] > 0:
            errors[offset, phase] = row["line_errors"]
            words.add(row["words"])
        count += 1
    if count != CODES * CODES:
        raise ValueError(f"{count} points at launch code {launch_code}; {CODES * CODES} expected")
    if len(words) != 1:
        raise ValueError(f"dwell lengths {sorted(words)} at launch code {launch_code}")
    spread = np.ptp(instants, axis=0)
    if spread.max() > 1e-15:
        raise ValueError("a phase code's clk instant differs between offset codes")
    phase_instants = instants[0]
    if np.any(np.diff(phase_instants) <= 0):
        raise ValueError("clk instants do not rise with the phase code")
    return {"errors": errors, "instants": phase_instants, "bits": 16 * words.pop()}


def crossings(time, level):
    """Times where a waveform crosses zero, interpolated."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    index = np.nonzero(np.sign(level[1:]) != np.sign(level[:-1]))[0]
    return time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])


def chain_delay(time, early, late, limit, step=0.05e-12):
    """Delay of the late waveform behind the early one, up to limit.

    The delay is the shift that brings the early waveform's zero crossings nearest, in the median, to
    the late one's. Raises if either has fewer than ten crossings or the best shift leaves them more
    than a tenth of limit apart.
    """
    first, second = crossings(time, early), crossings(time, late)
    if first.size < 10 or second.size < 10:
        raise ValueError(f"too few crossings ({first.size}, {second.size}) to find a delay")
    shifts = np.arange(0.0, limit + step / 2, step)
    cost = [np.median(np.abs(second[None, :] - (first[:, None] + shift)).min(axis=1)) for shift in shifts]
    best = int(np.argmin(cost))
    if cost[best] > limit / 10:
        raise ValueError(f"crossings stay {cost[best]:.3g} s apart at the best shift")
    return float(shifts[best])
