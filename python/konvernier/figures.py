"""The conversion figures: code error, fitted LSB, DNL and INL by code density.

Definitions (konvernier architecture, section 8):
- code error: max over the events of |code - t/LSB + mean(t/LSB - code)|, t from the TZ edge;
- LSB fit: the fine LSB, the least-squares slope of the START lead over STOP at each Vernier stage's
  arbiter inputs against the stage index, pooled over the events with an intercept for each event
  (finding R3: the lead falls by one LSB a stage, and dozens of analogue leads resolve it where a
  few quantised codes cannot); lsb_fit_codes, the slope of interval against code with an intercept
  for each coarse segment, stays as a cross-check;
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


def lsb_fit(leads_ps):
    """Fitted fine LSB in ps from the START lead over STOP at the stages' arbiter inputs.

    leads_ps: one row per event, one column per stage (stage 1 first); NaN where an edge was not
    seen. The lead at stage k is r - k LSB (+ a constant): the fit is one common slope with an
    intercept for each event, and the LSB is minus that slope.
    """
    a = np.asarray(leads_ps, dtype=float)
    if a.ndim != 2 or a.shape[1] < 2:
        raise ValueError("leads need one row an event and at least two stages")
    rows, cols, y = [], [], []
    n_ev, n_st = a.shape
    for e in range(n_ev):
        for k in range(n_st):
            if np.isfinite(a[e, k]):
                rows.append(e)
                cols.append(k + 1)
                y.append(a[e, k])
    used = sorted(set(rows))
    if not used or len(y) < len(used) + 1:
        raise ValueError("too few leads to fit a slope")
    m = np.zeros((len(y), 1 + len(used)))
    m[:, 0] = cols
    for i, e in enumerate(rows):
        m[i, 1 + used.index(e)] = 1.0
    if np.linalg.matrix_rank(m) < m.shape[1]:
        raise ValueError("the leads leave the slope undetermined (each event needs two stages)")
    coef, *_ = np.linalg.lstsq(m, np.asarray(y), rcond=None)
    return float(-coef[0])


def lsb_fit_codes(t_ps, codes, segments=None):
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
