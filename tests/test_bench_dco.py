# ----------------------------------------------------------------------------
# test_bench_dco.py    supply pushing and static pins of the DCO bench
# ----------------------------------------------------------------------------
import pytest

from benches import dco


# ---- pushing ----------------------------------------------------------------
def test_pushing_known_answer():
    # 1250 ps to 1240 ps for 10 mV is 6.45 MHz per 10 mV
    assert dco.pushing_hz_per_10mv(1.25e-9, 1.24e-9, 0.01) == pytest.approx(6.4516e6, rel=1e-4)


def test_pushing_scales_with_step():
    # the same change over 5 mV is twice as steep
    assert dco.pushing_hz_per_10mv(1.25e-9, 1.24e-9, 0.005) == pytest.approx(12.903e6, rel=1e-4)


def test_pushing_sign():
    # a ring that slows with supply pushes negative, and the order matters
    assert dco.pushing_hz_per_10mv(1.24e-9, 1.25e-9, 0.01) == pytest.approx(-6.4516e6, rel=1e-4)


@pytest.mark.parametrize("args", [(1.25e-9, 1.24e-9, 0.0), (0.0, 1.24e-9, 0.01),
                                  (1.25e-9, -1.0, 0.01)])
def test_pushing_refuses_bad_input(args):
    with pytest.raises(ValueError):
        dco.pushing_hz_per_10mv(*args)


# ---- 800 MHz held by a band -------------------------------------------------
def band_rows(top_mhz):
    """Sixteen bands, each 8 % wide, the fastest ending at top_mhz."""
    rows = []
    for coarse in range(16):
        high = top_mhz * 1e6 / 1.05 ** (15 - coarse)
        rows += [(coarse, 0, 1 / high), (coarse, 63, 1.08 / high)]
    return rows


def test_holds_inside_and_outside():
    assert dco.holds(band_rows(1240), 800e6)
    # a slow and cold ring whose top band ends at 709 MHz holds no 800 MHz
    assert not dco.holds(band_rows(709), 800e6)


def test_holds_needs_every_band():
    with pytest.raises(ValueError):
        dco.holds(band_rows(1240)[2:], 800e6)
