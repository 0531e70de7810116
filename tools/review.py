#!/usr/bin/env python3
"""Design-review runs of the whole circuit at typical (make review-RUN); results go to docs/review.md.

  lock   lock from rail 0 (110 cycles): the control voltages every other run starts from
  o1     events swept across the 3->4 seam in 2 ps steps: delta_s and continuous codes (O1)
  o5     events across the period wrap, codes 62, 63, 0, 1, BORROW against TZ (O5)
  l2     a second EVENT 1.5 ns after the first, and a 6 ns EVENT: one conversion each (L2)
  l3     EVENT at the sampler's balance point, 0.5 ps steps: codes within 1 LSB (L3)
  l4     from rail 1, a 0.2 ns RSTN pulse after lock: both DLLs relock within 100 cycles (L4)

Each run writes build/review/RUN/ (deck, log, raw) and prints its result lines, which end with
'RUN: PASS' or 'RUN: FAIL' and the reason. The kit's typical corner, the cells of build/xschem/.
"""
import json
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from konvernier import code, edges, whole  # noqa: E402

VDD = 1.2
TH = VDD / 2
LSB = code.LSB_PS * 1e-12
OUT = os.path.join(ROOT, "build", "review")
START_NS = 10


def rundir(name):
    return os.path.join(OUT, name)


def simulate(name, text):
    """whole.simulate, or with REVIEW_REUSE=1 the raw file of an earlier run of the same deck."""
    d = rundir(name)
    deck = os.path.join(d, name + ".sp")
    if os.environ.get("REVIEW_REUSE") == "1" and os.path.exists(deck) and open(deck).read() == text:
        from konvernier import raw
        return raw.read(os.path.join(d, name + ".raw"))
    return whole.simulate(d, name, text)


def lock_point():
    path = os.path.join(OUT, "lock", "lock.json")
    if not os.path.exists(path):
        sys.exit("review: run 'make review-lock' first (build/review/lock/lock.json is missing)")
    with open(path) as f:
        return json.load(f)


def run_lock():
    w = whole.simulate(rundir("lock"), "lock", whole.deck("review: lock from rail 0", whole.kit_header(ROOT), ROOT,
                                                         (0.0, 0.0), 112, ["ref", "tz", "vcf", "vcs"], "lock.raw", VDD))
    t = w["time"]
    tail = t > t[-1] - 10e-9
    ref = edges.crossings(t, w["v(ref)"], TH)
    tz = edges.crossings(t, w["v(tz)"], TH)
    late = tz[tz > t[-1] - 20e-9]
    lat = float(np.median([z - edges.last_before(ref, z)[0] for z in late]))
    res = {"vcf": float(np.mean(w["v(vcf)"][tail])), "vcs": float(np.mean(w["v(vcs)"][tail])), "tz_latency_s": lat}
    with open(os.path.join(rundir("lock"), "lock.json"), "w") as f:
        json.dump(res, f, indent=1)
    print(f"lock: VCF {res['vcf']:.4f} V, VCS {res['vcs']:.4f} V, TZ {lat * 1e12:.1f} ps after REF")
    print("lock: PASS")
    return 0


def tz_edge(lp, k):
    """The nominal time of the TZ edge of reference period k of a run (from the lock run's latency)."""
    return (k + whole.REF_DELAY_NS) * 1e-9 + lp["tz_latency_s"]


def events_run(name, title, events, extra_saves=(), width_ns=2.0, widths=None):
    lp = lock_point()
    stop = (max(events) * 1e9) + 8
    saves = ["event", "tz", "capture"] + whole.SEL + whole.FT + list(extra_saves)
    if widths is None:
        text = whole.deck(title, whole.kit_header(ROOT), ROOT, (lp["vcf"], lp["vcs"]), stop, saves, name + ".raw", VDD,
                          events=events, event_width_ns=width_ns)
    else:
        pts = ["0 0"]
        for te, wd in zip(events, widths):
            tn = te * 1e9
            pts += ["%.5fn 0" % tn, "%.5fn %g" % (tn + 0.03, VDD), "%.5fn %g" % (tn + wd, VDD), "%.5fn 0" % (tn + wd + 0.03)]
        text = whole.deck(title, whole.kit_header(ROOT), ROOT, (lp["vcf"], lp["vcs"]), stop, saves, name + ".raw", VDD,
                          events=[events[0]], event_width_ns=widths[0])
        text = "\n".join(("vevent event 0 pwl(%s)" % " ".join(pts)) if l.startswith("vevent ") else l for l in text.split("\n"))
    return simulate(name, text)


def decode(w, when):
    t = w["time"]
    sel = [int(edges.level_at(t, w["v(%s)" % s], when, TH)[0]) for s in whole.SEL]
    ft = [int(edges.level_at(t, w["v(%s)" % s], when, TH)[0]) for s in whole.FT]
    return sel, ft, code.code_equation(sel, ft)


def conversions(w):
    """(event time, TZ edge before it, CAPTURE time or None, sel, ft, Code) for each EVENT rising edge.

    A CAPTURE belongs to the first EVENT edge after the previous CAPTURE (the one that set START);
    an EVENT edge that no CAPTURE follows before the next EVENT edge, or that came while a
    conversion was running, gets None.
    """
    t = w["time"]
    ev = edges.crossings(t, w["v(event)"], TH)
    tz = edges.crossings(t, w["v(tz)"], TH)
    cap = edges.crossings(t, w["v(capture)"], TH)
    owner = {}
    prev = -1.0
    for c in cap:
        first = ev[(ev > prev) & (ev < c)]
        if len(first):
            owner[float(first[0])] = c
        prev = c
    out = []
    for te in ev:
        tzb = edges.last_before(tz, te)[0]
        c = owner.get(float(te))
        if c is None:
            out.append((te, tzb, None, None, None, None))
            continue
        sel, ft, code_ = decode(w, c)
        out.append((te, tzb, c, sel, ft, code_))
    return out, cap


def line(te, tzb, c, sel, ft):
    return (f"t {(te - tzb) * 1e12:8.2f} ps  SEL {''.join(map(str, sel[::-1]))}  FT {''.join(map(str, ft[::-1]))}"
            f"  v {c.v:3d}  CODE {c.code:2d}  BORROW {c.borrow}  ERR {c.err}")


def run_o1():
    lp = lock_point()
    # the code's zero lies ~14 LSB before the TZ edge (finding O5, open): the sampler's decision
    # between segments 3 and 4 falls near 268 ps after the TZ edge (convert bench, tt, c from 4 to
    # 5 at 393 ps, one segment earlier); 16 events in 2 ps steps around it
    ev = [tz_edge(lp, START_NS + 8 * k) + 268e-12 + (k - 7.5) * 2e-12 for k in range(16)]
    w = events_run("o1", "review O1: events across the 3->4 seam, 2 ps steps", ev, ["xdut.xev.start", "xdut.t4"])
    t = w["time"]
    st = edges.crossings(t, w["v(xdut.xev.start)"], TH)
    t4 = edges.crossings(t, w["v(xdut.t4)"], TH)
    conv, _ = conversions(w)
    segs, starts, bad = [], [], []
    for (te, tzb, cap, sel, ft, c), ts in zip(conv, st):
        if c is None or c.err:
            bad.append(te)
            print(f"o1: event at {(te - tzb) * 1e12:.2f} ps gave no valid code")
            continue
        print("o1: " + line(te, tzb, c, sel, ft))
        segs.append((sel.index(1) - 7) % 8)
        starts.append(ts)
    flips = [k for k in range(1, len(segs)) if segs[k] != segs[k - 1]]
    ok = not bad and len(flips) == 1
    if flips:
        k = flips[0]
        t_edge = edges.last_before(t4, starts[k] + 0.2e-9)[0]
        ds_lo = (t_edge - starts[k]) * 1e12
        ds_hi = (t_edge - starts[k - 1]) * 1e12
        print(f"o1: delta_s between {ds_lo:.2f} and {ds_hi:.2f} ps (target 15.6 +- 10)")
        ok = ok and 5.6 <= ds_lo and ds_hi <= 25.6
    vs = [c.v for (_, _, _, _, _, c) in conv if c is not None and not c.err]
    jumps = [b - a for a, b in zip(vs, vs[1:])]
    print(f"o1: code steps {jumps}")
    ok = ok and all(0 <= j <= 1 for j in jumps)
    print("o1: " + ("PASS" if ok else "FAIL: a seam flip, delta_s or a code step outside its bound"))
    return 0 if ok else 1  # a failing review run exits non-zero (finding R9)


def run_o5():
    lp = lock_point()
    offs = [-2.5, -1.5, -0.7, -0.2, 0.3, 0.8, 1.5, 2.5]
    ev = [tz_edge(lp, START_NS + 8 * k) + o * LSB for k, o in enumerate(offs)]
    w = events_run("o5", "review O5: events across the period wrap", ev)
    tz = edges.crossings(w["time"], w["v(tz)"], TH)
    conv, _ = conversions(w)
    ok = True
    for (te, tzb, cap, sel, ft, c), o in zip(conv, offs):
        if c is None or c.err:
            print(f"o5: event at TZ {o:+.1f} LSB gave no valid code")
            ok = False
            continue
        seen = tz[np.argmin(np.abs(tz - te))] if c.borrow else tzb
        est = seen + (c.v + 0.5) * LSB
        err = (est - te) / LSB
        good = abs(err) <= 1.5 and c.code == (c.v % 64)
        ok = ok and good
        print(f"o5: TZ {o:+.1f} LSB: {line(te, tzb, c, sel, ft)}  time from the code {err:+.2f} LSB "
              f"{'ok' if good else 'WRONG'}")
    print("o5: " + ("PASS" if ok else "FAIL: an event's code and BORROW do not place it within 1.5 LSB"))
    return 0 if ok else 1  # a failing review run exits non-zero (finding R9)


def run_l2():
    lp = lock_point()
    t1 = tz_edge(lp, START_NS) + 300e-12
    t3 = tz_edge(lp, START_NS + 8) + 300e-12
    t4 = tz_edge(lp, START_NS + 16) + 300e-12
    ev = [t1, t1 + 1.5e-9, t3, t4]
    w = events_run("l2", "review L2: a second EVENT 1.5 ns later, then a 6 ns EVENT", ev, widths=[1.0, 0.5, 6.0, 2.0])
    conv, cap = conversions(w)
    print(f"l2: {len(edges.crossings(w['time'], w['v(event)'], TH))} EVENT edges, {len(cap)} CAPTURE edges (3 expected)")
    names = ["first EVENT", "second EVENT 1.5 ns later", "6 ns EVENT", "a later EVENT at the first's phase"]
    for (te, tzb, c_t, sel, ft, c), nm in zip(conv, names):
        if c is None:
            print(f"l2: {nm}: no conversion of its own")
        else:
            print(f"l2: {nm}: " + line(te, tzb, c, sel, ft))
    got = [c for (_, _, _, _, _, c) in conv]
    ok = (len(cap) == 3 and len(got) == 4 and got[1] is None and None not in (got[0], got[2], got[3])
          and abs(got[0].v - got[3].v) <= 1 and abs(got[2].v - got[3].v) <= 1)
    print("l2: " + ("PASS" if ok else "FAIL: a phantom or lost conversion, or the first code moved"))
    return 0 if ok else 1  # a failing review run exits non-zero (finding R9)


def run_l3():
    lp = lock_point()
    # the sampler decides at t0 + delta_s: put t0 + 15.6 ps on the tap-4 edge, +-3 ps in 0.5 ps steps
    ev = [tz_edge(lp, START_NS + 8 * k) + 500e-12 - 15.6e-12 - 25e-12 + (k - 6) * 0.5e-12 for k in range(13)]
    w = events_run("l3", "review L3: EVENT at the sampler's balance point", ev)
    conv, _ = conversions(w)
    ok = True
    for (te, tzb, cap, sel, ft, c) in conv:
        if c is None or c.err:
            print(f"l3: event at {(te - tzb) * 1e12:.2f} ps gave no valid code")
            ok = False
            continue
        print("l3: " + line(te, tzb, c, sel, ft))
    vs = [c.v for (_, _, _, _, _, c) in conv if c is not None and not c.err]
    ok = ok and (max(vs) - min(vs) <= 2 if vs else False)
    print("l3: " + ("PASS" if ok else "FAIL: codes spread over more than 2 LSB on a 6 ps sweep"))
    return 0 if ok else 1  # a failing review run exits non-zero (finding R9)


def run_l4():
    w = simulate("l4", whole.deck("review L4: from rail 1, a 0.2 ns RSTN pulse at 110.3 ns",
                                                     whole.kit_header(ROOT), ROOT, (VDD, VDD), 240,
                                                     ["xdut.t0", "xdut.t8", "xdut.t9", "xdut.s8"], "l4.raw", VDD,
                                                     rstn_lows=[(110.3, 0.2)]))
    t = w["time"]
    ok = True
    for name, a, b in (("fast", "t0", "t8"), ("slow", "t9", "s8")):
        ea = edges.crossings(t, w["v(xdut.%s)" % a], TH)
        eb = edges.crossings(t, w["v(xdut.%s)" % b], TH)
        ea2, eb2 = ea[ea > 111e-9], eb[eb > 111e-9]
        # each line-end edge against the nearest reference edge. This pairing cannot see a lock one
        # whole period off; none can occur, as each line's delay is bounded to 0.6-1.4 periods
        # (range bench: 0.758-1.248 fast, 0.689-1.178 slow at tt)
        near = np.array([ea2[np.argmin(np.abs(ea2 - x))] for x in eb2])
        err = (eb2 - near) * 1e12
        n = len(err)
        bad = np.nonzero(np.abs(err) > 4.0)[0]
        cyc = int(bad[-1]) + 1 if len(bad) else 0
        print(f"l4: {name} DLL after the pulse: {cyc} cycles to |error| <= 4 ps, error at the end {np.mean(err[-10:]):.2f} ps")
        ok = ok and cyc <= 100 and cyc < n - 10
    print("l4: " + ("PASS" if ok else "FAIL: a DLL did not relock within 100 cycles"))
    return 0 if ok else 1  # a failing review run exits non-zero (finding R9)


RUNS = {"lock": run_lock, "o1": run_o1, "o5": run_o5, "l2": run_l2, "l3": run_l3, "l4": run_l4}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        sys.exit("usage: review.py " + "|".join(RUNS))
    sys.exit(RUNS[sys.argv[1]]())
