#!/usr/bin/env python3
"""Figures of the lock bench, from lock.raw in $SIGNOFF_DIR (konvernier architecture, section 8).

Phase error, fast: T8 edge k minus T0 edge k+1; slow: S8 edge k minus T9 edge k, at the
tap-buffer outputs. Lock cycles: the first reference cycle after which |phase error| <= 4 ps
holds to the end of the run (a run that never settles prints its length plus one). Static
phase error: the mean over the last 20 cycles. Also printed: the control voltages reached (mean
of the last 10 ns). Cycle 0 is the first reference edge in the line after the line gate opens.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.environ.get("ROOT", os.getcwd()), "python"))
from konvernier import edges, raw  # noqa: E402

LIMIT_PS = 4.0


def lock_cycles(err_ps):
    bad = np.nonzero(np.abs(err_ps) > LIMIT_PS)[0]
    if len(bad) == 0:
        return 0
    return int(bad[-1]) + 1


def main():
    d = os.environ.get("SIGNOFF_DIR", ".")
    w = raw.read(os.path.join(d, "lock.raw"), ["v(t0)", "v(t8)", "v(t9)", "v(s8)", "v(vcf)", "v(vcs)"])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    t = w["time"]
    th = vdd / 2
    # edges before the line gate opens (5 ns) are the start-up's, not reference cycles
    first = 5e-9
    t0, t8, t9, s8 = (e[e > first] for e in (edges.crossings(t, w["v(%s)" % n], th) for n in ("t0", "t8", "t9", "s8")))
    if min(len(t0), len(t8), len(t9), len(s8)) < 40:
        print("lock_post: fewer than 40 edges on a tap; the lines did not run", file=sys.stderr)
        return 1
    n = min(len(t0) - 1, len(t8))
    fast = (t8[:n] - t0[1:n + 1]) * 1e12
    m = min(len(t9), len(s8))
    slow = (s8[:m] - t9[:m]) * 1e12
    fl, sl = lock_cycles(fast), lock_cycles(slow)
    # a run that never settles (still outside at its end) prints its length plus one
    if fl >= n:
        fl = n + 1
    if sl >= m:
        sl = m + 1
    print(f"fast_lock_cycles = {fl}")
    print(f"slow_lock_cycles = {sl}")
    print(f"fast_phase_error_ps = {np.mean(fast[-20:]):.3f}")
    print(f"slow_phase_error_ps = {np.mean(slow[-20:]):.3f}")
    print(f"fast_cycles_run = {n}")
    print(f"slow_cycles_run = {m}")
    tail = t > t[-1] - 10e-9
    print(f"vcf_final_v = {np.mean(w['v(vcf)'][tail]):.4f}")
    print(f"vcs_final_v = {np.mean(w['v(vcs)'][tail]):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
