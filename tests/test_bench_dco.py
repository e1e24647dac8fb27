# ----------------------------------------------------------------------------
# test_bench_dco.py    supply pushing and static pins of the DCO bench
# ----------------------------------------------------------------------------
import pytest

from benches import dco


# ---- pushing ----------------------------------------------------------------
def test_pushing_known_answer():
    # 1250 ps at -30 mV and 1244 ps at +30 mV is -0.1 ps per mV
    assert dco.pushing_ps_per_mv(1.250e-9, 1.244e-9, 0.03) == pytest.approx(-0.1, rel=1e-6)


def test_pushing_scales_with_step():
    # the same change over +-15 mV is twice as steep
    assert dco.pushing_ps_per_mv(1.250e-9, 1.244e-9, 0.015) == pytest.approx(-0.2, rel=1e-6)


def test_pushing_sign():
    # a ring that slows with supply pushes positive, and the order matters
    assert dco.pushing_ps_per_mv(1.244e-9, 1.250e-9, 0.03) == pytest.approx(0.1, rel=1e-6)


def test_pushing_frequency_known_answer():
    # 800 MHz at -30 mV and 806.45 MHz at +30 mV is 1.075 MHz per 10 mV
    assert dco.pushing_hz_per_10mv(1.25e-9, 1.24e-9, 0.03) == pytest.approx(1.0753e6, rel=1e-4)
    assert dco.pushing_hz_per_10mv(1.24e-9, 1.25e-9, 0.03) == pytest.approx(-1.0753e6, rel=1e-4)


@pytest.mark.parametrize("figure", [dco.pushing_ps_per_mv, dco.pushing_hz_per_10mv])
@pytest.mark.parametrize("args", [(1.25e-9, 1.24e-9, 0.0), (0.0, 1.24e-9, 0.03),
                                  (1.25e-9, -1.0, 0.03), (1.25e-9, 1.24e-9, -0.03)])
def test_pushing_refuses_bad_input(figure, args):
    with pytest.raises(ValueError):
        figure(*args)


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
