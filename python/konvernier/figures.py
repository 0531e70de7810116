"""The conversion figures: code error, fitted LSB, DNL and INL by code density.

Definitions (konvernier architecture, section 8):
- code error: max over the events of |code - t/LSB + mean(t/LSB - code)|, t from the TZ edge;
- LSB fit: the fine LSB, a least-squares slope of interval against code. One common slope is
  fitted with a separate intercept for each coarse segment (the tap that SEL names), so that a
  step at the coarse seam does not enter the fitted fine LSB;
- DNL, INL: from the code density of a uniform input; INL less its best straight line.
"""
import numpy as np

from .code import LSB_PS


def code_error(codes, t_ps, lsb_ps=LSB_PS):
    """Largest |code - t/LSB| once the mean offset is removed, in LSB."""
    codes = np.asarray(codes, dtype=float)
    x = np.asarray(t_ps, dtype=float) / lsb_ps
    if codes.size == 0 or codes.size != x.size:
        raise ValueError("codes and times must be equal, non-empty lists")
    err = codes - x + np.mean(x - codes)
    return float(np.max(np.abs(err)))


def lsb_fit(t_ps, codes, segments=None):
    """Fitted fine LSB in ps: slope of t against code, one intercept for each coarse segment.

    segments: the coarse segment of each event (e.g. the selected tap); one segment when None.
    """
    t = np.asarray(t_ps, dtype=float)
    v = np.asarray(codes, dtype=float)
    if segments is None:
        segments = np.zeros(len(v), dtype=int)
    seg = np.asarray(segments)
    labels = sorted(set(seg.tolist()))
    cols = [v] + [(seg == s).astype(float) for s in labels]
    a = np.column_stack(cols)
    if np.linalg.matrix_rank(a) < a.shape[1]:
        raise ValueError("the events leave the slope undetermined (each segment needs two codes)")
    coef, *_ = np.linalg.lstsq(a, t, rcond=None)
    return float(coef[0])


def dnl_inl(codes, n_codes=64):
    """DNL and INL (LSB) of each code from the code density of a uniform input.

    Returns (dnl, inl); INL is the running sum of DNL less its best straight line.
    """
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0:
        raise ValueError("no codes")
    hist = np.bincount(codes, minlength=n_codes)[:n_codes].astype(float)
    if np.any(hist == 0):
        missing = np.nonzero(hist == 0)[0].tolist()
        raise ValueError(f"missing codes {missing}: DNL of -1 there, the record is too short or the converter broken")
    dnl = hist / hist.mean() - 1.0
    inl = np.cumsum(dnl) - dnl / 2
    k = np.arange(n_codes)
    p = np.polyfit(k, inl, 1)
    return dnl, inl - np.polyval(p, k)
