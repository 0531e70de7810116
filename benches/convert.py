#!/usr/bin/env python3
"""convert: lock from rail 0, then 12 events across the 3->4 seam, from the control voltages reached.

A command bench (konvernier architecture, section 8). Run by signoff once for each corner and
sample, in $SIGNOFF_DIR, with the kit, corner and cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST.

Runs start from an operating point with RSTN low (konvernier.whole).
Run A, lock: the DLLs with their tap loads (dlls_loaded, as the lock bench runs them: the event path
and the Vernier idle and only load the taps), VCF and VCS from 0 V, 110 reference cycles. It gives
the control voltages reached (mean of the last 10 ns) and TZ's latency behind REF (TZ modelled by
the out_buffer on T0S).
Run B, conversion: the whole circuit again, VCF and VCS starting at the voltages run A reached and
the biases' 10 kOhm copies at their mean over run A's last 10 ns (their 10 kOhm x ~2.5 pF would
otherwise still be settling during the events: started at 10 ns, the START path's delay drifted by
19 ps over the first 50 ns with the event's phase held, in a run of this issue's failure notes);
after 40 ns (the loop's own settling from the restart, ~35 ns), 12 EVENT edges 8 ns apart, event k at 500 ps + (k - 5.5) * 0.75 LSB after the edge of
the sampler's tap 0 (TZ less its lag behind that tap, measured in run A, less a nominal 50 ps of
EVENT to START), aimed at the seam between coarse segments 3 and 4. That centring is nominal: at tt
the sweep crossed the seam between segments 4 and 5 (signoff/pending, convert_seam).
At each CAPTURE rising edge SEL[7:0] and FT[9:0] are read and coded by the code equation; t is the
EVENT crossing less the latest TZ rising edge before it.
Figures: code_error_lsb, lsb_fit_ps (the slope of the START lead over STOP at each stage's arbiter
inputs against the stage index, an intercept for each event: finding R3), lsb_fit_codes_ps (the
cross-check: interval against code, an intercept for each coarse segment),
analog_power_mw (mean VDDA power over the 12 events, bias reference included); and, as own
figures, the lock figures of run A and the number of conversions seen.
"""
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "python"))
from konvernier import code, edges, figures, whole  # noqa: E402

N_EVENTS = 12
STEP_LSB = 0.75
PERIOD_NS = 8
SEAM_PS = 500.0           # the seam between coarse segments 3 and 4, after the sampler's tap 0
LATCH_PS = 110.0          # the code's zero before the sampled tap-0 edge, nominal: START latch, splitter, tap buffer
LOCK_NS = 112
START_NS = 40            # first event: the lines' switching shifts their bias nodes' mean by ~6 mV, settled by ~35 ns
COPIES = ["xdut.vbnfv", "xdut.vbpfv", "xdut.vbnsv", "xdut.vbpsv"]
SEL, FT = whole.SEL, whole.FT


def header():
    return ".include %s\n.include %s" % (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    th = vdd / 2
    # run A: lock from rail 0
    d = os.environ["SIGNOFF_DIR"]
    wa = whole.simulate(d, "lock", whole.lock_deck("convert run A: lock from rail 0", header(), ROOT, (0.0, 0.0), LOCK_NS,
                                                   ["ref", "xdut.lbt0s", "vcf", "vcs", "t0", "t0s", "t8", "t9", "s8"] + COPIES,
                                                   "lock.raw", vdd))
    t = wa["time"]
    tail = t > t[-1] - 10e-9
    vcf, vcs = float(np.mean(wa["v(vcf)"][tail])), float(np.mean(wa["v(vcs)"][tail]))
    # the biases' 10 kOhm copies (same net names in dlls_loaded and konvernier) at their switching mean
    copies = {n: float(np.mean(wa["v(%s)" % n][tail])) for n in COPIES}
    ref_r = edges.crossings(t, wa["v(ref)"], th)
    tz_r = edges.crossings(t, wa["v(xdut.lbt0s)"], th)
    late = tz_r[tz_r > t[-1] - 20e-9]
    lat = float(np.median([z - edges.last_before(ref_r, z)[0] for z in late]))
    t0s = edges.crossings(t, wa["v(t0s)"], th)
    tz_lag = float(np.median([z - edges.last_before(t0s, z)[0] for z in late]))
    t0, t8, t9, s8 = (e[e > whole.EDGES_FROM_S] for e in
                      (edges.crossings(t, wa["v(%s)" % n], th) for n in ("t0", "t8", "t9", "s8")))
    n = min(len(t0) - 1, len(t8))
    fast_err = (t8[:n] - t0[1:n + 1]) * 1e12
    m = min(len(t9), len(s8))
    slow_err = (s8[:m] - t9[:m]) * 1e12
    print(f"lock_vcf_v = {vcf:.4f}")
    print(f"lock_vcs_v = {vcs:.4f}")
    print(f"lock_fast_phase_error_ps = {np.mean(fast_err[-10:]):.3f}")
    print(f"lock_slow_phase_error_ps = {np.mean(slow_err[-10:]):.3f}")
    print(f"tz_latency_ps = {lat * 1e12:.2f}")
    print(f"tz_after_tap0_ps = {tz_lag * 1e12:.2f}")

    # run B: 12 events from the control voltages reached; REF rising edges at 0.5 ns + k ns
    lsb = code.LSB_PS * 1e-12
    events = []
    for k in range(N_EVENTS):
        ref_edge = (START_NS + PERIOD_NS * k + whole.REF_DELAY_NS) * 1e-9
        # centred where START meets the sampler's tap 4: TZ edge + seam - TZ's lag behind tap 0 - latch
        centre = ref_edge + lat + (SEAM_PS - LATCH_PS) * 1e-12 - tz_lag
        events.append(centre + (k - (N_EVENTS - 1) / 2) * STEP_LSB * lsb)
    stop = START_NS + PERIOD_NS * N_EVENTS + 4
    stages = range(1, 11)
    leads_nodes = ["xdut.xvl.st%d" % k for k in stages] + ["xdut.xvl.fs%d" % k for k in stages]
    saves = ["event", "tz", "capture", "xdut.xcore.xev.start", "xdut.xcore.xev.arm"] + SEL + FT + leads_nodes
    wb = whole.simulate(d, "convert", whole.deck("convert run B: 12 events across the 3->4 seam", header(), ROOT,
                                                 (vcf, vcs), stop, saves, "convert.raw", vdd, events=events,
                                                 ics=copies))
    t = wb["time"]
    ev = edges.crossings(t, wb["v(event)"], th)
    tz = edges.crossings(t, wb["v(tz)"], th)
    cap = edges.crossings(t, wb["v(capture)"], th)
    print(f"conversions = {len(cap)}")
    if len(ev) != N_EVENTS:
        sys.exit(f"convert: {len(ev)} EVENT edges seen, {N_EVENTS} sent")
    rows, codes, tps, segs = [], [], [], []
    for k, te in enumerate(ev):
        after = cap[(cap > te) & (cap < te + PERIOD_NS * 1e-9)]
        tzk = edges.last_before(tz, te)[0]
        tk = (te - tzk) * 1e12
        if len(after) != 1:
            rows.append(f"event {k + 1:2d}  t {tk:8.2f} ps  {len(after)} CAPTURE edges: no code")
            continue
        when = after[0]
        sel = [int(edges.level_at(t, wb["v(%s)" % s], when, th)[0]) for s in SEL]
        ft = [int(edges.level_at(t, wb["v(%s)" % s], when, th)[0]) for s in FT]
        c = code.code_equation(sel, ft)
        rows.append(f"event {k + 1:2d}  t {tk:8.2f} ps  SEL {''.join(map(str, sel[::-1]))}  FT {''.join(map(str, ft[::-1]))}"
                    f"  v {c.v:3d}  CODE {c.code:2d}  BORROW {c.borrow}  ERR {c.err}  ideal {code.ideal_v(tk):3d}")
        if not c.err:
            codes.append(c.v)
            tps.append(tk)
            segs.append((sel.index(1) - 7) % 8)
    print("\n".join(rows))
    # finding B4: the select lines settled against ARM, each event: START rising to the last SEL edge
    # (sel_settle_ps), and ARM less that edge (sel_margin_ps; the plan: settled 400 ps after t0, ARM at 500)
    st = edges.crossings(t, wb["v(xdut.xcore.xev.start)"], th)
    arm = edges.crossings(t, wb["v(xdut.xcore.xev.arm)"], th)
    settle, armd, margin = [], [], []
    for ts in st:
        ta = arm[(arm > ts) & (arm < ts + 2e-9)]
        if len(ta) != 1:
            continue
        last = ts
        for s in SEL:
            for direction in ("rise", "fall"):
                e = edges.crossings(t, wb["v(%s)" % s], th, direction)
                e = e[(e > ts) & (e < ta[0] + 0.3e-9)]
                if len(e):
                    last = max(last, e.max())
        settle.append((last - ts) * 1e12)
        armd.append((ta[0] - ts) * 1e12)
        margin.append((ta[0] - last) * 1e12)
    if settle:
        print(f"sel_settle_ps = {max(settle):.2f}")
        print(f"arm_after_start_ps = {min(armd):.2f}")
        print(f"sel_margin_ps = {min(margin):.2f}")
    print(f"coded_events = {len(codes)}")
    if len(codes) != N_EVENTS:
        print(f"convert: {N_EVENTS - len(codes)} of {N_EVENTS} events gave no valid code", file=sys.stderr)
        return 1
    print(f"code_error_lsb = {figures.code_error(codes, tps):.4f}")
    # finding R3: the fine LSB from the START lead over STOP at each stage's arbiter inputs (the slow
    # cell's joined tap ST_k against the fast cell's FS_k), the first rising edges after each event
    st = [edges.crossings(t, wb["v(xdut.xvl.st%d)" % k], th) for k in stages]
    fs = [edges.crossings(t, wb["v(xdut.xvl.fs%d)" % k], th) for k in stages]
    leads = np.full((N_EVENTS, len(stages)), np.nan)
    for e, te in enumerate(ev):
        for i in range(len(stages)):
            a = st[i][(st[i] > te) & (st[i] < te + 4e-9)]
            b = fs[i][(fs[i] > te) & (fs[i] < te + 4e-9)]
            if len(a) and len(b):
                leads[e, i] = (b[0] - a[0]) * 1e12
    print(f"lead_count = {int(np.isfinite(leads).sum())}")
    print(f"lsb_fit_ps = {figures.lsb_fit(leads):.3f}")
    print(f"lsb_fit_codes_ps = {figures.lsb_fit_codes(tps, codes, segs):.3f}")
    win = (t >= ev[0]) & (t <= ev[0] + N_EVENTS * PERIOD_NS * 1e-9)
    tw = t[win]
    p = -np.trapezoid(wb["i(vdda)"][win], tw) / (tw[-1] - tw[0]) * vdd
    print(f"analog_power_mw = {p * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
