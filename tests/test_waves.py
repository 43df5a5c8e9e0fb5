# ============================================================================
#  test_waves.py : edge pairing and lock figures on known signals
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim    # noqa: E402
import waves  # noqa: E402

T_REF = waves.T_REF


def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 10001)
    y = np.sin(2 * np.pi * 1e9 * t)
    up = waves.crossings(t, y, 0.0, True)
    down = waves.crossings(t, y, 0.0, False)
    assert np.allclose(up[:3], [1e-9, 2e-9, 3e-9], atol=1e-13)
    assert np.allclose(down[:3], [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_pair_edges_sign():
    tref = np.arange(1, 30) * T_REF
    lag = waves.pair_edges(tref, tref + 50e-12)[1]
    lead = waves.pair_edges(tref, tref - 50e-12)[1]
    assert np.allclose(lag, 50e-12) and np.allclose(lead, -50e-12)


def test_lock_figures_locked_and_not():
    tref = np.arange(1, 40) * T_REF
    assert waves.lock_figures(tref, tref + 20e-12)["locked"] == 1
    slipping = tref * (1 + 2e-3)
    assert waves.lock_figures(tref, slipping)["locked"] == 0


def test_lock_figures_too_few_edges():
    tref = np.arange(1, 10) * T_REF
    with pytest.raises(sim.SimError):
        waves.lock_figures(tref, tref)
