#!/usr/bin/env python3
"""Figures of the cell bench, from cellraw_0 .. cellraw_2 in $SIGNOFF_DIR.

Each cell's delay is the time between the tap edges of consecutive cells (cells 3..10 of each
line): the DLL line's seventh rising and falling edges (1 GHz), the Vernier line's second (an edge
pair every 8 ns, the event rate). Printed:
- dll_delay_v0_ps, dll_delay_v1_ps, vernier_delay_v0_ps, vernier_delay_v1_ps: mean cell delay
  with VCTRL at 0 and at VDD (the control range of one cell);
- at VCTRL = 0.4 VDD (near the typical lock point): dll_delay_ps, vernier_delay_ps, the scatter
  of each edge from cell to cell within this run, dll_sigma_rise_pct etc. (the sample's own
  spread, eight cells), and the offset of cell 5 from the line's mean, dll_offset_rise_pct etc.,
  whose sigma over the mismatch samples is the cell's scatter (the rows take that);
- delta_pct: the Vernier cell's mean delay less the DLL cell's, over the DLL cell's;
- energy_fj, power_mw: cell 5's supply charge per cycle at 1 GHz (both rails, keeper, tap buffer);
- vbn_settle_ns: the time VBN takes to come within 10 % of its final step after a 20 mV VCTRL step
  (the bias node's load as the loop sees it); vbnv_offset_mv: the Vernier copy VBNV less VBN
  before the step (equal at DC; the copy follows a step only over its ~0.3 us).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.environ.get("ROOT", os.getcwd()), "python"))
from konvernier import edges, raw  # noqa: E402

CELLS = range(3, 11)


def delays(w, prefix, vdd, direction, k_edge):
    t = w["time"]
    out = []
    for k in CELLS:
        a = edges.crossings(t, w[f"v({prefix}{k - 1})"], vdd / 2, direction)
        b = edges.crossings(t, w[f"v({prefix}{k})"], vdd / 2, direction)
        if len(a) <= k_edge or len(b) <= k_edge:
            raise RuntimeError(f"cell_post: {prefix}{k} has fewer than {k_edge + 1} {direction} edges")
        out.append((b[k_edge] - a[k_edge]) * 1e12)
    return np.array(out)


def settle(t, v, t_step):
    """Time after t_step until v, averaged over each 1 ns (one clock period, to drop the lines'
    ripple), stays within 10 % of its step."""
    tu = np.arange(t[0], t[-1], 5e-12)
    vu = np.interp(tu, t, v)
    n = 200
    avg = np.convolve(vu, np.ones(n) / n, mode="valid")
    ta = tu[n // 2: n // 2 + len(avg)]
    final = np.mean(avg[ta > ta[-1] - 1e-9])
    start = np.mean(avg[(ta > t_step - 2e-9) & (ta < t_step)])
    if abs(final - start) < 1e-4:
        raise RuntimeError("cell_post: the bias node did not move with the VCTRL step")
    late = np.nonzero((ta > t_step) & (np.abs(avg - final) > 0.1 * abs(final - start)))[0]
    return (ta[late[-1]] - t_step) * 1e9 if len(late) else 0.0


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    w = [raw.read(os.path.join(d, f"cellraw_{r}")) for r in range(3)]
    for r, name in ((0, "v0"), (1, "v1")):
        for line, prefix, k in (("dll", "dt", 6), ("vernier", "vt", 0)):
            dr = delays(w[r], prefix, vdd, "rise", k)
            df = delays(w[r], prefix, vdd, "fall", k)
            print(f"{line}_delay_{name}_ps = {np.mean(np.concatenate([dr, df])):.3f}")
    w2 = w[2]
    means = {}
    for line, prefix, k in (("dll", "dt", 6), ("vernier", "vt", 0)):
        dr = delays(w2, prefix, vdd, "rise", k)
        df = delays(w2, prefix, vdd, "fall", k)
        means[line] = np.mean(np.concatenate([dr, df]))
        print(f"{line}_delay_ps = {means[line]:.3f}")
        for edge, x in (("rise", dr), ("fall", df)):
            print(f"{line}_sigma_{edge}_pct = {100 * np.std(x, ddof=1) / np.mean(x):.3f}")
            print(f"{line}_offset_{edge}_pct = {100 * (x[5 - CELLS[0]] - np.mean(x)) / np.mean(x):.3f}")
    print(f"delta_pct = {100 * (means['vernier'] - means['dll']) / means['dll']:.3f}")
    t = w2["time"]
    sel = (t >= 4e-9) & (t <= 8e-9)
    q = -np.trapezoid(w2["i(vddm)"][sel], t[sel]) / 4.0
    e = q * vdd * 1e15
    print(f"energy_fj = {e:.2f}")
    print(f"power_mw = {e * 1e-3:.4f}")
    print(f"vbn_settle_ns = {settle(t, w2['v(vbn)'], 8.05e-9):.3f}")
    pre = (t > 6e-9) & (t < 8e-9)
    print(f"vbnv_offset_mv = {1e3 * (np.mean(w2['v(vbnv)'][pre]) - np.mean(w2['v(vbn)'][pre])):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
