"""Margin-scan table tests."""

from pathlib import Path

import numpy as np
import pytest

from isspeak import contours, model

CASES = Path(__file__).resolve().parent / "cases"
UI = 62.5e-12


def errors_at(offset, phase):
    """Unequal counts, so a swapped axis reads differently; the bottom-left corner never locks."""
    if offset + phase < 3:
        return None
    return 5 * offset + phase


def write_scan(path, skip=None, words=8):
    lines = [" ".join(contours.COLUMNS)]
    for launch in range(4):
        for phase in range(16):
            for offset in range(16):
                if (offset, launch, phase) == skip:
                    continue
                count = errors_at(offset, phase) if launch == 2 else 0
                instant = 300e-12 + launch * 20e-12 + phase * 4e-12
                dwelt = 0 if count is None else words
                lines.append(f"{offset} {launch} {phase} {instant:e} {dwelt} "
                             f"{0 if count is None else 3 * count} {-1 if count is None else count}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_plane_reads_offset_rows_and_phase_columns(tmp_path):
    print("plane: known counts at launch code 2")
    rows = contours.read_scan(write_scan(tmp_path / "scan.txt"))
    assert len(rows) == 1024
    result = contours.plane(rows, 2)
    assert result["errors"][3, 5] == 20
    assert result["errors"][5, 3] == 28
    assert result["errors"][15, 0] == 75
    assert np.isnan(result["errors"][0, 2]) and np.isnan(result["errors"][1, 1])
    assert result["errors"][0, 3] == 3
    assert result["bits"] == 128
    assert result["instants"][0] == pytest.approx(340e-12)
    assert result["instants"][15] == pytest.approx(400e-12)
    assert np.nansum(contours.plane(rows, 1)["errors"]) == 0


def test_plane_needs_every_point(tmp_path):
    print("plane: one point missing")
    rows = contours.read_scan(write_scan(tmp_path / "scan.txt", skip=(7, 2, 9)))
    contours.plane(rows, 1)
    with pytest.raises(ValueError, match="255 points"):
        contours.plane(rows, 2)


def test_plane_refuses_mixed_dwells(tmp_path):
    print("plane: two dwell lengths")
    path = write_scan(tmp_path / "scan.txt")
    lines = path.read_text().splitlines()
    index = next(k for k, line in enumerate(lines) if line.startswith("9 2 4 "))
    words = lines[index].split()
    words[4] = "16"
    lines[index] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="dwell lengths"):
        contours.plane(contours.read_scan(path), 2)


@pytest.mark.parametrize("name, match", [("scan_garbled.txt", "unparsed"), ("scan_repeated.txt", "repeated"),
                                         ("scan_no_header.txt", "first line"), ("scan_absent.txt", "no such")])
def test_read_scan_refuses_bad_tables(name, match):
    print(f"read_scan: {name}")
    with pytest.raises(ValueError, match=match):
        contours.read_scan(CASES / name)


@pytest.mark.parametrize("row, match", [("0 0 0 3e-10 8 0", "6 values"), ("0 4 0 3e-10 8 0 0", "out of range"),
                                        ("16 0 0 3e-10 8 0 0", "out of range"), ("0 0 0 3e-10 0 0 2", "words dwelt"),
                                        ("0 0 0 nan 8 0 0", "bad value"), ("0 0 0 3e-10 8 0 -1", "words dwelt")])
def test_read_scan_refuses_bad_rows(tmp_path, row, match):
    print(f"read_scan: row {row!r}")
    path = tmp_path / "scan.txt"
    path.write_text(" ".join(contours.COLUMNS) + "\n" + row + "\n")
    with pytest.raises(ValueError, match=match):
        contours.read_scan(path)


def smooth_bits(bits, time, delay):
    """A band-limited NRZ waveform of the bits, launched delay late, one UI a bit."""
    levels = np.array([1.0 if bit else -1.0 for bit in bits])
    position = (time - delay) / UI
    index = np.clip(np.floor(position).astype(int), 0, len(bits) - 1)
    share = position - np.floor(position)
    following = levels[np.clip(index + 1, 0, len(bits) - 1)]
    return levels[index] + (following - levels[index]) * np.clip((share - 0.7) / 0.3, 0, 1)


def test_chain_delay_finds_the_shift():
    print("chain_delay: 21 ps between two copies")
    rng = np.random.default_rng(7)
    bits = rng.integers(0, 2, 80)
    time = np.arange(0, 70 * UI, UI / 32)
    early = smooth_bits(bits, time, 0.0)
    late = 0.5 * smooth_bits(bits, time, 21e-12)
    assert contours.chain_delay(time, early, late, 2 * UI) == pytest.approx(21e-12, abs=0.2e-12)
    # the late waveform given first leads, which no shift in range matches
    with pytest.raises(ValueError, match="apart"):
        contours.chain_delay(time, late, early, 2 * UI)
    with pytest.raises(ValueError, match="too few"):
        contours.chain_delay(time[:40], early[:40], late[:40], 2 * UI)


FIGURES = ["trained = 1", "tap = 1", "launch_code = 2", "phase_code = 9", "slip = 13", "offset_code = 8",
           "scan_points = 1024", "clk_instant_s = 4.0e-10", "clkb_skew_s = 9.3e-15", "pattern_start_s = 4.5e-05"]


def fake_scan_harness(folder, lines, write=True):
    """An executable that prints lines and, if asked, writes the files named by +scan_dump and +dump."""
    path = Path(folder) / "harness.sh"
    echo = "\n".join(f"echo '{line}'" for line in lines)
    files = 'for arg in "$@"; do case "$arg" in +scan_dump=*|+dump=*) : > "${arg#*=}";; esac; done' if write else ""
    path.write_text(f"#!/bin/sh\n{files}\n{echo}\necho 'harness: done'\n")
    path.chmod(0o755)
    return path


def test_margin_scan_returns_the_tables(tmp_path):
    print("margin_scan: a run that writes both tables")
    harness = fake_scan_harness(tmp_path, FIGURES + ["scan_alignment_found = 1"])
    result = model.margin_scan(harness, CASES / "params_ss.txt", tmp_path / "run")
    assert Path(result["scan_table"]).name == "scan_points.txt"
    assert Path(result["eye_dump"]).is_file()
    assert result["launch_code"] == 2 and result["phase_code"] == 9


@pytest.mark.parametrize("lines, write, match", [
    (FIGURES + ["scan_alignment_found = 0"], True, "alignment"),
    (FIGURES[1:] + ["scan_alignment_found = 1"], True, "missing"),
    (FIGURES + ["scan_alignment_found = 1"], False, "not written"),
])
def test_margin_scan_fails_on_a_bad_run(tmp_path, lines, write, match):
    print(f"margin_scan: {match}")
    harness = fake_scan_harness(tmp_path, lines, write)
    with pytest.raises((RuntimeError, ValueError), match=match):
        model.margin_scan(harness, CASES / "params_ss.txt", tmp_path / "run")
