"""The code equation and the figures: known DNL back, START/STOP swap, code error, LSB fit."""
import math

import numpy as np
import pytest

from konvernier import code, edges, figures


def test_known_dnl_comes_back():
    # code widths with a known DNL: +0.4 at code 11, -0.3 at 40, -0.1 at 41; the rest share the balance
    d = np.zeros(64)
    d[11], d[40], d[41] = 0.4, -0.3, -0.1
    widths = 1.0 + d
    edges_lsb = np.concatenate([[0.0], np.cumsum(widths)])
    t = (np.arange(64 * 1000) + 0.5) / 1000.0  # a deterministic uniform sweep, 1000 points a code
    codes = np.searchsorted(edges_lsb, t, side="right") - 1
    dnl, inl = figures.dnl_inl(codes)
    assert np.allclose(dnl, d, atol=2e-3)
    assert abs(inl[11] - inl[10]) == pytest.approx(0.2 + 0.0, abs=0.01)


def test_missing_code_is_an_error():
    with pytest.raises(ValueError, match="missing codes"):
        figures.dnl_inl(np.arange(63))


def test_swapped_start_stop_flips_the_sign():
    t = np.linspace(0, 10e-9, 20001)
    start = (np.mod(t - 1e-9, 4e-9) < 2e-9) * 1.2
    stop = (np.mod(t - 1.2e-9, 4e-9) < 2e-9) * 1.2
    fwd = edges.intervals(t, start, stop, 0.6)
    rev = edges.intervals(t, stop, start, 0.6)
    assert len(fwd) >= 2
    assert np.allclose(fwd, 0.2e-9, atol=1e-12)
    assert np.allclose(rev, -fwd)


@pytest.mark.parametrize("t_ps", [0.3, 15.0, 130.0, 499.9, 560.0, 984.0, 999.0])
def test_code_equation_is_floor_of_t(t_ps):
    # an ideal converter: c from the taps, the residue r = P(c+1) - t, F = floor(r/LSB)
    lsb = code.LSB_PS
    c = int(t_ps // 125.0)
    r = (c + 1) * 125.0 - t_ps
    f = math.floor(r / lsb)
    ft = [1] * f + [0] * (10 - f)
    sel = [0] * 8
    sel[(c + 7) % 8] = 1
    got = code.code_equation(sel, ft)
    assert got.err == 0
    assert got.v == math.floor(t_ps / lsb)


def test_code_equation_borrow_and_err():
    sel = [0] * 8
    sel[7] = 1                      # c = 0 (j = c + 7)
    assert code.code_equation(sel, [1] * 9 + [0]).v == -2
    assert code.code_equation(sel, [1] * 9 + [0]).borrow == 1
    assert code.code_equation(sel, [1] * 9 + [0]).code == 62
    assert code.code_equation(sel, [1] * 10).err == 1
    assert code.code_equation([0] * 8, [0] * 10).err == 1
    two = [0] * 8
    two[1] = two[2] = 1
    assert code.code_equation(two, [0] * 10).err == 1


def test_bubble_is_corrected():
    assert code.bubble_correct([1, 1, 0, 1, 0, 0, 0, 0, 0, 0]) == [1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert code.bubble_correct([1, 1, 1, 0, 1, 1, 0, 0, 0, 0])[:6] == [1, 1, 1, 1, 1, 1]


def test_code_error_removes_the_offset():
    t = np.arange(12) * 0.75 * code.LSB_PS + 40.0
    codes = np.floor(t / code.LSB_PS) + 3          # a constant offset of 3 codes
    assert figures.code_error(codes, t) <= 0.5 + 1e-9


def test_lsb_fit_ignores_a_seam_step():
    # the fine LSB is 20 % long; the seam adds a 1.6-code step: the segment-wise fit still sees 18.75 ps
    lsb_true = 18.75
    t = 600.0 + np.arange(12) * 0.75 * code.LSB_PS
    seg = (t >= 687.5).astype(int)
    codes = np.floor((t - 600.0) / lsb_true) + seg * 1.6
    got = figures.lsb_fit_codes(t, codes, seg)
    assert abs(got - lsb_true) / lsb_true < 0.15
    # a single straight line through the same events would pass a wrong LSB (the case it guards)
    naive = figures.lsb_fit_codes(t, codes)
    assert abs(naive - code.LSB_PS) / code.LSB_PS < 0.15


def ideal_leads(r0_ps, lsb_ps, n_events=12, step_ps=0.75 * code.LSB_PS, n_stages=10):
    """The START lead over STOP at each stage for an ideal Vernier: r - k LSB, r stepping by step_ps."""
    r = r0_ps + np.arange(n_events) * step_ps
    return r[:, None] - lsb_ps * np.arange(1, n_stages + 1)[None, :]


@pytest.mark.parametrize("placement", np.linspace(0.0, 1.0, 17))
def test_lsb_fit_from_leads_reads_the_true_lsb_at_any_placement(placement):
    # finding R3: the fit from the leads must read the true fine LSB wherever the sweep falls,
    # and a 20 % wrong LSB must read outside +-15 %
    for lsb in (code.LSB_PS, 1.2 * code.LSB_PS):
        got = figures.lsb_fit(ideal_leads(40.0 + placement * lsb, lsb))
        assert got == pytest.approx(lsb, rel=1e-9)
    assert abs(figures.lsb_fit(ideal_leads(40.0 + placement * 18.75, 18.75)) - code.LSB_PS) / code.LSB_PS > 0.15


def test_lsb_fit_codes_of_an_ideal_quantizer_spreads_with_placement():
    # the cross-check figure: an ideal quantizer read through its codes, at many placements of the
    # 12-event sweep across a seam, with an intercept per segment (the review's R3 case)
    got = []
    for placement in np.linspace(0.0, 1.0, 33):
        t = 400.0 + placement * code.LSB_PS + np.arange(12) * 0.75 * code.LSB_PS
        codes = np.floor(t / code.LSB_PS)
        seg = np.floor(t / 125.0).astype(int)
        got.append(figures.lsb_fit_codes(t, codes, seg))
    got = np.array(got)
    assert got.min() < code.LSB_PS < got.max()
    assert got.max() - got.min() > 0.05 * code.LSB_PS


def test_lsb_fit_from_leads_skips_missing_stages():
    a = ideal_leads(50.0, code.LSB_PS)
    a[3, 4] = np.nan
    a[7, 0] = np.nan
    assert figures.lsb_fit(a) == pytest.approx(code.LSB_PS, rel=1e-9)


def test_lsb_fit_from_leads_needs_two_stages():
    with pytest.raises(ValueError):
        figures.lsb_fit(np.ones((12, 1)))
