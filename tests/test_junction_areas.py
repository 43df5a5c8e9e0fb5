# ============================================================================
#  test_junction_areas.py : junction areas on known small netlists
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import junction_areas as ja  # noqa: E402

NAND2 = """.subckt nand2 a b y vdd vss
Np1 y a vdd vdd pmos_lvt nfin=2 l=21n
Np2 y b vdd vdd pmos_lvt nfin=2 l=21n
Nn1 y a mid vss nmos_lvt nfin=2 l=21n $ top of the stack
Nn2 mid b vss vss nmos_lvt nfin=2 l=21n
.ends nand2
"""


def params(text, name):
    for line in text.splitlines():
        if line.split() and line.split()[0] == name:
            body = line.partition("$")[0].split()
            return {k: float(v) for k, _, v in (t.partition("=") for t in body[6:]) if k in ja.JUNCTION_KEYS}
    raise KeyError(name)


def test_end_region_from_fin_count():
    area, perim = ja.region(10, shared=False)
    assert area == pytest.approx(10 * 27e-9 * 34e-9, rel=1e-12)
    assert perim == pytest.approx(10 * 27e-9 + 2 * 34e-9, rel=1e-12)


def test_shared_region_is_half_area_one_side():
    area_end, _ = ja.region(4, shared=False)
    area, perim = ja.region(4, shared=True)
    assert area == pytest.approx(area_end / 2, rel=1e-12)
    assert perim == pytest.approx(34e-9, rel=1e-12)


def test_stack_node_shared_and_output_not():
    out = ja.rewrite(NAND2)
    top, bottom = params(out, "Nn1"), params(out, "Nn2")
    end, _ = ja.region(2, False)
    half, _ = ja.region(2, True)
    # Nn1: drain on y (with two PMOS drains: not shared), source on mid (shared)
    assert top["adej"] == pytest.approx(end, rel=1e-3)
    assert top["asej"] == pytest.approx(half, rel=1e-3)
    # Nn2: drain on mid (shared), source on vss (not shared); a swapped terminal fails here
    assert bottom["adej"] == pytest.approx(half, rel=1e-3)
    assert bottom["asej"] == pytest.approx(end, rel=1e-3)
    assert params(out, "Np1")["pdej"] == pytest.approx(2 * 27e-9 + 68e-9, rel=1e-3)


def test_two_types_on_one_net_are_not_shared():
    inverter = ".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=3 l=21n\nNn y a vss vss nmos_lvt nfin=3 l=21n\n.ends\n"
    out = ja.rewrite(inverter)
    end, _ = ja.region(3, False)
    assert params(out, "Np")["adej"] == pytest.approx(end, rel=1e-3)
    assert params(out, "Nn")["adej"] == pytest.approx(end, rel=1e-3)


def test_port_is_never_shared():
    mirror = ".subckt mirror i o vss\nNd i i vss vss nmos_lvt nfin=2 l=42n\nNo o i vss vss nmos_lvt nfin=4 l=42n\n.ends\n"
    out = ja.rewrite(mirror)
    assert params(out, "Nd")["asej"] == pytest.approx(ja.region(2, False)[0], rel=1e-3)
    assert params(out, "No")["psej"] == pytest.approx(ja.region(4, False)[1], rel=1e-3)


def test_rewrite_is_stable_and_keeps_comments():
    once = ja.rewrite(NAND2)
    assert ja.rewrite(once) == once
    assert "$ top of the stack" in once


@pytest.mark.parametrize("line", [
    "Nx d g s b nmos_lvt l=21n",              # no nfin
    "Nx d g s b nmos_lvt nfin=2.5 l=21n",     # fractional fins
    "Nx d g s b nfet nfin=2 l=21n",           # unknown model
    "Nx d g s b nmos_lvt nfin=2 l=21n m=2",   # multiplier
    "Nx d g s nmos_lvt nfin=2",               # a node missing
    "Nx d g s b nmos_lvt nfin=2 l",           # garbled parameter
])
def test_garbled_device_fails(line):
    with pytest.raises(ja.NetlistError):
        ja.rewrite(f".subckt bad d g s b\n{line}\n.ends\n")


def test_check_mode_reports_a_stale_file(tmp_path):
    stale = tmp_path / "nand2.sp"
    stale.write_text(NAND2)
    assert ja.main(["--check", str(stale)]) == 1
    assert stale.read_text() == NAND2
    assert ja.main([str(stale)]) == 0
    assert ja.main(["--check", str(stale)]) == 0
