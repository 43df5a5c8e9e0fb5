# ============================================================================
#  test_plaindeck.py : deck parameters, headers and the vco decks
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import divider    # noqa: E402
import plaindeck  # noqa: E402
import sim        # noqa: E402
import vco        # noqa: E402

DECK = """* title line
.param tref    = 4n
.param e1  = 7n     r1  = {e1+edge}   v1  = {0.40*vdd}
.param e16 = 9n     r16 = {e16+edge}  v16 = 0.5
vref  ref  0  pulse(0 {vdd} 0 20p 20p {tref/2} {tref})
.include "../../netlist/vco.sp"
.end
"""


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def params(text):
    """Every NAME = VALUE of the .param lines."""
    out = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                assert name not in out, f"{name} twice"
                out[name] = value
    return out


# parameters

def test_set_params_values_as_written():
    out = plaindeck.set_params(DECK, {"tref": "2.5e-09", "r1": 7.02e-9, "v16": 3})
    p = params(out)
    assert p["tref"] == "2.5e-09"
    assert p["r1"] == "7.02e-09"
    assert p["v16"] == "3"
    assert p["e1"] == "7n" and p["r16"] == "{e16+edge}"


def test_set_params_tells_e1_from_e16():
    p = params(plaindeck.set_params(DECK, {"e1": "1n", "e16": "2n", "v1": "0.28"}))
    assert (p["e1"], p["e16"], p["v1"], p["v16"]) == ("1n", "2n", "0.28", "0.5")


@pytest.mark.parametrize("values", [{"e2": "1n"}, {"vref": "1"}, {"tre": "1n"}])
def test_set_params_unknown_name_fails(values):
    with pytest.raises(sim.SimError):
        plaindeck.set_params(DECK, values)


def test_set_params_name_twice_fails():
    with pytest.raises(sim.SimError):
        plaindeck.set_params(DECK + ".param tref = 3n\n", {"tref": "1n"})


@pytest.mark.parametrize("bad", ["1 n", "", None, True, [1]])
def test_set_params_garbled_value_fails(bad):
    with pytest.raises(sim.SimError):
        plaindeck.set_params(DECK, {"tref": bad})


def test_number_digits():
    assert plaindeck.number(1.23456789e-9, 6) == "1.23457e-09"
    assert plaindeck.number(4.8780001e-12, 4) == "4.878e-12"


# header

def test_with_header_after_the_title(signoff_env):
    out = plaindeck.with_header(DECK, root="/project")
    lines = out.splitlines()
    assert lines[0] == "* title line"
    assert lines[1] == f'.include "{signoff_env / "header.spice"}"'
    assert lines[2] == f'.include "{signoff_env / "cells.spice"}"'
    assert '.include "/project/netlist/vco.sp"' in out
    assert "../../" not in out


def test_with_header_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(sim.SimError):
        plaindeck.with_header(DECK)


def test_with_header_needs_a_title(signoff_env):
    with pytest.raises(sim.SimError):
        plaindeck.with_header("* title only")


def test_read_missing_deck(tmp_path):
    with pytest.raises(sim.SimError):
        plaindeck.read(tmp_path, "none.sp")


# the vco decks

def test_decks_run_alone_with_their_defaults():
    """Every parameter of a deck has a value, and the scripts set only names it holds."""
    for name in ("bands.sp", "step.sp", "chain.sp", "recovery.sp", "ratio.sp"):
        text = plaindeck.read(vco.DECKS, name)
        assert text.startswith("* vco "), name
        assert all(v for v in params(text).values()), name
        includes = re.findall(r'^\.include\s+"([^"]+)"', text, re.M | re.I)
        assert includes in ([], ["../../netlist/vco.sp"]), name


def band_schedule(codes):
    f_seg = lambda code, lev: 4e9  # noqa: E731
    return vco.schedule(codes, f_seg, 0.7, vco.START_SETTLE)


@pytest.mark.parametrize("codes", [(0, 1, 2, 3), (15, 14, 13, 12)])
def test_band_deck_follows_the_schedule(signoff_env, codes):
    sched, vpts, bpts, tstop = band_schedule(codes)
    p = params(vco.band_deck(codes, vpts, bpts, tstop, 2.5e-12))
    levels = len(sched)
    assert levels == (17 if 15 in codes else 16)
    for k, (code, lev, share, t0, t1, settle) in enumerate(sched, start=1):
        assert float(p[f"v{k}"]) == pytest.approx(share * 0.7, abs=1e-6)
        if k < levels:
            assert float(p[f"e{k}"]) == pytest.approx(t1, rel=1e-5)
            assert float(p[f"r{k}"]) == pytest.approx(t1 + vco.T_EDGE, rel=1e-5)
    # the code changes where the code's first level starts
    starts = [t0 for code, lev, share, t0, t1, settle in sched if lev == "pre"][1:]
    for k, t in enumerate(starts, start=2):
        assert int(p[f"code{k}"]) == codes[k - 1]
        assert float(p[f"at{k}"]) == pytest.approx(t, rel=1e-5)
        assert float(p[f"in{k}"]) == pytest.approx(t + vco.T_EDGE, rel=1e-5)
    assert float(p["tstop"]) == pytest.approx(tstop, rel=1e-3)
    if levels < vco.LEVEL_SLOTS:
        # the unused slot changes nothing and only after the run
        assert p[f"v{levels + 1}"] == p[f"v{levels}"]
        assert float(p[f"e{levels}"]) > float(p["tstop"])


def test_band_deck_wrong_level_count_fails(signoff_env):
    sched, vpts, bpts, tstop = band_schedule((0, 1, 2, 3))
    with pytest.raises(sim.SimError):
        vco.band_deck((0, 1, 2, 3), vpts[:-2], bpts, tstop, 2.5e-12)
    with pytest.raises(sim.SimError):
        vco.band_deck((0, 1, 2), vpts, bpts, tstop, 2.5e-12)


def test_step_deck(signoff_env):
    p = params(vco.step_deck(8, 0.35, 3.635e-9, 5.635e-9, 1.1191e-12))
    assert (p["code"], p["vstart"], p["vfinal"]) == ("8", "0.35", "0.36")
    assert (p["tstep"], p["trise"], p["tstop"], p["tmax"]) == ("3.635e-09", "3.645e-09", "5.635e-09", "1.119e-12")


def test_divider_decks(signoff_env):
    chain = params(divider._chain_deck({"vdd": 0.7}, 20.885e9, 10, 0.675, 0.31, 3.2e-9, 2e-12))
    assert (chain["ratio"], chain["vcm"], chain["vamp"]) == ("10", "0.4925", "0.1825")
    assert chain["measfrom"] == chain["trel"]
    clock = divider._clock_values(1.5e-10)
    assert (clock["width"], clock["period"], clock["edge"]) == ("1.05e-10", "2.5e-10", "2e-11")
