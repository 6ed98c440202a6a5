"""Threshold mismatch writer."""

import math
import re

import numpy as np
import pytest

from isspeak import mismatch

CELLS = """* cells
.subckt pair in_p in_n out vss scale=1
Nin_p out in_p tail vss nmos_lvt l=20n nfin={8*scale}
Nin_n out in_n tail vss nmos_lvt l=20n nfin=32
Rload out vss 1k
.ends pair
.subckt twice a b vss
x1 a b mid vss pair scale=2
x2 a b mid vss pair
.ends twice
"""

TOP = """xfirst p n vss twice
Nswitch p n 0 0 pmos_lvt l=20n
+ nfin=4
"""


def coefficients(netlist):
    """Return {(subcircuit, device): (draw times sigma, fin expression)} of every transistor line."""
    found, current = {}, None
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        match = re.search(r"delvtrand=\{(\S+)/sqrt\((.+)\)\}$", line)
        if match:
            found[current, words[0]] = (float(match[1]), match[2])
    return found


def test_every_instance_has_its_own_copy_and_draw():
    print("writing two nested instances of one cell")
    netlist, devices = mismatch.mismatched(TOP, [CELLS], seed=3)
    assert devices == ["xfirst.x1.nin_p", "xfirst.x1.nin_n", "xfirst.x2.nin_p", "xfirst.x2.nin_n", "nswitch"]
    assert ".subckt pair__xfirst_x1 in_p in_n out vss scale=1" in netlist
    assert ".subckt pair__xfirst_x2 in_p in_n out vss scale=1" in netlist
    assert "x1 a b mid vss pair__xfirst_x1 scale=2" in netlist
    assert netlist.splitlines()[-2].startswith("xfirst p n vss twice__xfirst")
    values = coefficients(netlist)
    assert values["pair__xfirst_x1", "Nin_p"][1] == "8*scale"
    assert values["pair__xfirst_x1", "Nin_n"][1] == "32"
    draws = [values[key][0] for key in values]
    assert len(set(draws)) == len(draws) == 5


def test_draw_follows_seed_and_path_not_order():
    first, _ = mismatch.mismatched(TOP, [CELLS], seed=3)
    reordered, _ = mismatch.mismatched("\n".join(reversed(TOP.replace("\n+", " ").splitlines())), [CELLS], seed=3)
    other, _ = mismatch.mismatched(TOP, [CELLS], seed=4)
    assert coefficients(first) == coefficients(reordered)
    assert coefficients(first) != coefficients(other)
    expected = mismatch.SIGMA_ONE_FIN * mismatch.draw(3, "xfirst.x2.nin_p")
    assert coefficients(first)["pair__xfirst_x2", "Nin_p"][0] == pytest.approx(expected, rel=1e-5)


def test_draws_have_unit_spread():
    print("RMS of 4000 draws")
    draws = np.array([mismatch.draw(seed, f"x{k}.n") for seed in range(1, 5) for k in range(1000)])
    assert abs(draws.mean()) < 0.05
    assert math.sqrt(np.mean(draws ** 2)) == pytest.approx(1.0, abs=0.04)


def test_sigma_one_fin_scales_by_fins():
    offsets = [0.028 / 2, -0.028 / 4, 0.028 / 1]
    assert mismatch.sigma_one_fin(offsets, [4, 16, 1]) == pytest.approx(0.028)
    assert mismatch.sigma_one_fin(offsets, [1, 1, 1]) < 0.02
    with pytest.raises(ValueError):
        mismatch.sigma_one_fin([], [])


def test_readback_and_applied():
    lines = mismatch.readback(["xa.n1", "n2"])
    assert lines[0] == "let vt_0 = @n.xa.n1[delvtrand]"
    assert lines[4] == "let fin_1 = @n.n2[nfin]"
    log = "device 0 1.5e-03 8\nother line\ndevice 1 -2.0e-03 32\n"
    offsets, fins = mismatch.applied(log, 2)
    assert list(offsets) == [1.5e-3, -2.0e-3] and list(fins) == [8, 32]


@pytest.mark.parametrize("log", ["device 0 1e-3 8\n", "device 0 1e-3 8\ndevice 0 1e-3 8\ndevice 1 1e-3 8\n",
                                 "device 0 1e-3 8\ndevice 1 nan 8\n", "device 0 1e-3 8\ndevice 1 1e-3 0\n"])
def test_applied_refuses_a_short_repeated_or_garbled_log(log):
    with pytest.raises(ValueError):
        mismatch.applied(log, 2)


@pytest.mark.parametrize("top, cells", [
    ("xa p n vss nocell\n", CELLS),
    ("Nbare p n 0 0 nmos_lvt l=20n\n", CELLS),
    ("Ntwice p n 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n", CELLS),
    ("xa p n vss twice\n", CELLS.replace(".ends twice", "")),
    ("xa p n vss twice\n", CELLS + ".subckt pair a b\n.ends pair\n"),
])
def test_refuses_unknown_cells_missing_fins_and_broken_netlists(top, cells):
    with pytest.raises(ValueError):
        mismatch.mismatched(top, [cells], seed=1)
