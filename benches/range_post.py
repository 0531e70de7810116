#!/usr/bin/env python3
"""Figures of the range bench, from the 'sweep frac fast_ps slow_ps' lines of run.log (VCTRL = frac·VDD).

Range ratio: T0-to-T8 delay at a rail over 1000 ps (fast), T0-to-S8 over 1125 ps (slow);
min is at VCTRL = VDD (most current), max at VCTRL = 0. Also (finding L1): the lock point's
position inside each delay range (share of the range from its slow end) and the least line
gain K_line between neighbouring sweep points, in ns/V.
"""
import os
import sys

N_POINTS = 9    # VCTRL = 0, VDD/8, ..., VDD (benches/range.sp)


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    vdd = float(os.environ["SIGNOFF_VDD"])
    pts = []
    for line in open(log):
        tok = line.split()
        if len(tok) == 4 and tok[0] == "sweep":
            f, fast_ps, slow_ps = (float(x) for x in tok[1:])
            pts.append((f, f * vdd, fast_ps, slow_ps))
    if len(pts) != N_POINTS:
        print(f"range_post: {len(pts)} sweep points in run.log, {N_POINTS} expected", file=sys.stderr)
        return 1
    pts.sort()
    v = [p[1] for p in pts]
    fast = [p[2] for p in pts]
    slow = [p[3] for p in pts]
    print(f"fast_min_ratio = {fast[-1] / 1000:.4f}")
    print(f"fast_max_ratio = {fast[0] / 1000:.4f}")
    print(f"slow_min_ratio = {slow[-1] / 1125:.4f}")
    print(f"slow_max_ratio = {slow[0] / 1125:.4f}")
    for name, d, target in (("fast", fast, 1000.0), ("slow", slow, 1125.0)):
        print(f"{name}_lock_position = {(d[0] - target) / (d[0] - d[-1]):.4f}")
        for k in range(N_POINTS - 1):
            if (d[k] - target) * (d[k + 1] - target) <= 0 and d[k] != d[k + 1]:
                vl = v[k] + (v[k + 1] - v[k]) * (d[k] - target) / (d[k] - d[k + 1])
                print(f"{name}_lock_vctrl_v = {vl:.4f}")
                break
        gains = [(d[k] - d[k + 1]) / (v[k + 1] - v[k]) / 1000 for k in range(N_POINTS - 1)]
        print(f"{name}_least_gain_ns_per_v = {min(gains):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
