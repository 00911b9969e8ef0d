import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import ladder_design  # noqa: E402


def cell_sizes():
    """{instance: {w, l}} of licq_ladders and licq_ladders_f."""
    sizes = {}
    for line in (ROOT / "cells/licq_ladders.spice").read_text().splitlines():
        found = re.match(r"(x\w+)\s.*\bw=([\d.]+)\s+l=([\d.]+)", line)
        if found:
            sizes[found[1]] = {"w": float(found[2]), "l": float(found[3])}
    return sizes


def test_tustin_forms():
    g_num, g_den, f_num = ladder_design.tustin_lowpass()
    assert list(g_num) == pytest.approx([0.8, 0.8, 0.2])
    assert list(g_den) == pytest.approx([0.8, 0.8, 1.0])
    assert list(f_num) == pytest.approx([0.0, 0.0, 0.8])


def test_real_poles_at_damping_one_point_one():
    a, b = ladder_design.real_poles(math.sqrt(0.8), 1.1)
    assert a * b == pytest.approx(0.8)
    assert a + b == pytest.approx(2.2 * math.sqrt(0.8))
    assert (b, a) == pytest.approx((0.5740, 1.3937), abs=1e-4)


def test_ladder_reaches_its_poles():
    a, b = ladder_design.real_poles(math.sqrt(0.8), ladder_design.DAMPING)
    parts = ladder_design.ladder(a, b, 0.8)
    assert ladder_design.ladder_poles(parts) == pytest.approx([b, a], rel=1e-6)
    assert parts["C2"] / parts["C1"] == pytest.approx(0.2)
    assert parts["RG"] == pytest.approx(45e3)


def test_cell_holds_the_printed_values():
    a, b = ladder_design.real_poles(math.sqrt(0.8), ladder_design.DAMPING)
    parts = ladder_design.ladder(a, b, 0.8)
    sizes = cell_sizes()
    assert sizes["xc1"]["w"] == pytest.approx(ladder_design.mim_side(parts["C1"]), abs=0.01)
    assert sizes["xc2"]["w"] == pytest.approx(ladder_design.mim_side(parts["C2"]), abs=0.01)
    assert sizes["xr1"]["l"] == pytest.approx(ladder_design.res_length(parts["R1"]), abs=0.01)
    assert sizes["xr3"]["l"] == pytest.approx(ladder_design.res_length(parts["R3"]), abs=0.01)
    assert sizes["xg_path_pq"]["l"] == pytest.approx(ladder_design.res_length(parts["RG"]), abs=0.01)
    assert sizes["xg_path_pqb"]["l"] == sizes["xg_path_pq"]["l"]
