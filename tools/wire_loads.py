#!/usr/bin/env python3
"""Estimated wire loads for the DLL lines' SPICE, read from the extracted Vernier line.

A Vernier cell is U drawn delay_cell units in parallel (now U = 2); what its wiring adds to each unit
beyond the drawn delay_cell's own is the load that makes the Vernier cells slower than the DLL cells
(the error budget's delta, docs/error-budget.md). Until the DLL lines are drawn, their SPICE
carries these figures on every net between two cells (konvernier architecture, section 5).

Inputs, the first two written by `signoff extract signoff/vernier_line.toml delay_cell vernier_line`:
  build/extracted/vernier_line.spice   the line, flat, nets named as in spice/vernier_line.spice
  build/extracted/delay_cell.spice     one unit with its own rails
  spice/vernier_stage.spice            U: the delay_cell instances on the slow cell's inputs SP SN;
                                       the extraction must agree (a net between two stages carries
                                       U times the gates on a unit's INP and OUTP)

For the nets between stage k-1 and stage k (the true net T = SP<k> or FP<k>, its complement
C = SN<k> or FN<k>) the line's wiring capacitance (every Cw) is divided by U and the drawn cell's
own share is taken off (every Cw on its OUTP and INP, or OUTN and INN). The couplings that switch
with the net are kept apart, each less the cell's own: T-C (switched both ways at once), and T, C to
the next stage's T', C' (T-T', C-C', T-C', C-T'; one cell later). What is left of each net's load
goes to ground. Stages 2 to 9 of both sides are averaged (stage 1 takes the splitters' nets, 10 the
end dummy's); in the line, even and odd stages differ (alternate columns are mirrored).

    python3 tools/wire_loads.py              per-net table and the figures
    python3 tools/wire_loads.py --spice      a SPICE fragment with the figures as parameters

The --spice output is meant to be committed as a generated file (it says so in its first lines),
together with this script; rerun both after any change of layout/vernier_line.tcl.
"""
import collections
import os
import sys

LINE = "build/extracted/vernier_line.spice"
CELL = "build/extracted/delay_cell.spice"
STAGE = "spice/vernier_stage.spice"
STAGES = range(2, 10)


def wiring(path):
    """Cw capacitors of an extracted netlist: total per net and per pair of nets, in fF."""
    total = collections.defaultdict(float)
    pair = collections.defaultdict(float)
    found = False
    with open(path) as f:
        for line in f:
            t = line.split()
            if not t or not t[0].lower().startswith("cw"):
                continue
            a, b, v = t[1].lower(), t[2].lower(), float(t[3]) * 1e15
            total[a] += v
            total[b] += v
            pair[frozenset((a, b))] += v
            found = True
    if not found:
        sys.exit("%s holds no wiring capacitance (Cw): extract with parasitics = \"c\"" % path)
    return total, pair


def units():
    """U: the delay_cell instances on the slow cell's input pair (SP SN) in vernier_stage."""
    n, inside = 0, False
    with open(STAGE) as f:
        for line in f:
            t = line.split()
            if not t or t[0].startswith("*"):
                continue
            if t[0].lower() == ".subckt":
                inside = t[1].lower() == "vernier_stage"
            elif t[0].lower() == ".ends":
                inside = False
            elif inside and t[-1].lower() == "delay_cell" and [x.lower() for x in t[1:3]] == ["sp", "sn"]:
                n += 1
    if not n:
        sys.exit("%s: no delay_cell on SP SN in vernier_stage" % STAGE)
    return n


def gates(path):
    """MOS gate terminals per net of an extracted netlist (X lines: drain gate source bulk model)."""
    g = collections.Counter()
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) > 5 and t[0][:1] in "Xx" and t[5].startswith("sg13_"):
                g[t[2].lower()] += 1
    return g


def main():
    spice = "--spice" in sys.argv[1:]
    for p in (LINE, CELL):
        if not os.path.exists(p):
            sys.exit("%s is missing: make layout, then signoff extract signoff/vernier_line.toml delay_cell vernier_line" % p)
    lt, lp = wiring(LINE)
    ct, cp = wiring(CELL)
    u = units()
    lg, cg = gates(LINE), gates(CELL)
    per = cg["inp"] + cg["outp"]
    for side in "sf":
        for k in STAGES:
            t = "%sp%d" % (side, k)
            if lg[t] != u * per:
                sys.exit("%s: net %s has %d gates, not %d units of %d (%s); extract the line again"
                         % (LINE, t, lg[t], u, per, STAGE))

    def own(a, b):
        return cp[frozenset((a, b))]

    # the cell's own share of each term: a line net is one cell's output and the next cell's input
    own_t, own_c = ct["outp"] + ct["inp"], ct["outn"] + ct["inn"]
    own_k = {"tc": own("outp", "outn") + own("inp", "inn"), "tt": own("inp", "outp"),
             "cc": own("inn", "outn"), "tcn": own("inp", "outn"), "ctn": own("inn", "outp")}
    net = lambda side, kind, k: "%s%s%d" % (side, kind, k)
    rows, cpl = [], collections.defaultdict(list)
    for side in "sf":
        for k in STAGES:
            t, c = net(side, "p", k), net(side, "n", k)
            if t not in lt or c not in lt:
                sys.exit("%s: no net %s or %s; is it the line of spice/vernier_line.spice?" % (LINE, t, c))
            rows.append((side, k, lt[t] / u - own_t, lt[c] / u - own_c))
        for k in list(STAGES)[:-1]:
            t, c, tn, cn = net(side, "p", k), net(side, "n", k), net(side, "p", k + 1), net(side, "n", k + 1)
            for key, a, b in (("tt", t, tn), ("cc", c, cn), ("tcn", t, cn), ("ctn", c, tn)):
                cpl[key].append(lp[frozenset((a, b))] / u - own_k[key])
        for k in STAGES:
            cpl["tc"].append(lp[frozenset((net(side, "p", k), net(side, "n", k)))] / u - own_k["tc"])
    m = {key: sum(v) / len(v) for key, v in cpl.items()}
    at = sum(r[2] for r in rows) / len(rows)
    ac = sum(r[3] for r in rows) / len(rows)
    # each net couples to the pair after it and the pair before it
    gt = at - m["tc"] - 2 * m["tt"] - m["tcn"] - m["ctn"]
    gc = ac - m["tc"] - 2 * m["cc"] - m["tcn"] - m["ctn"]
    if spice:
        print("* dll_wire_loads: the wire loads that a DLL line carries on each net pair between two delay cells,")
        print("* estimated from the drawn Vernier line (%d units a Vernier cell). Generated by" % u)
        print("* tools/wire_loads.py --spice from %s and" % LINE)
        print("* %s; do not edit: rerun after any change of layout/vernier_line.tcl." % CELL)
        print("* Per cell, in farads: wl_t, wl_c the true (OUTP/INP) and complement (OUTN/INN) nets to")
        print("* ground; wl_tc between them; wl_tt, wl_cc, wl_tcn, wl_ctn from T, C to the next pair's")
        print("* T', C' (T-T', C-C', T-C', C-T').")
        print(".param wl_t=%.3ff wl_c=%.3ff wl_tc=%.3ff wl_tt=%.3ff wl_cc=%.3ff wl_tcn=%.3ff wl_ctn=%.3ff"
              % (gt, gc, m["tc"], m["tt"], m["cc"], m["tcn"], m["ctn"]))
        print("* one instance on each net pair T C of a line, TN CN being the next pair (the next cell's outputs)")
        print(".subckt dll_wire_load T C TN CN VSS")
        print("cgt T VSS {wl_t}")
        print("cgc C VSS {wl_c}")
        print("ctc T C {wl_tc}")
        print("ctt T TN {wl_tt}")
        print("ccc C CN {wl_cc}")
        print("ctcn T CN {wl_tcn}")
        print("cctn C TN {wl_ctn}")
        print(".ends dll_wire_load")
        return
    print("drawn delay_cell, own wiring: OUTP+INP %.3f fF, OUTN+INN %.3f fF" % (own_t, own_c))
    print("per net of the line (%d units) and added per unit, fF:" % u)
    print("  net      line(T)  line(C)   add T    add C")
    for side, k, et, ec in rows:
        print("  %sp/n%-3d %8.2f %8.2f %8.3f %8.3f" % (side, k, lt[net(side, "p", k)], lt[net(side, "n", k)], et, ec))
    print("couplings added per unit, mean (even/odd stages), fF:")
    for key, name in (("tc", "T-C"), ("tt", "T-T'"), ("cc", "C-C'"), ("tcn", "T-C'"), ("ctn", "C-T'")):
        v = cpl[key]
        print("  %-5s %.3f  (%.3f to %.3f)" % (name, m[key], min(v), max(v)))
    print("added per unit: T %.3f fF, C %.3f fF in all; to ground wl_t = %.3f fF, wl_c = %.3f fF;"
          % (at, ac, gt, gc))
    print("couplings wl_tc = %.3f, wl_tt = %.3f, wl_cc = %.3f, wl_tcn = %.3f, wl_ctn = %.3f fF"
          % (m["tc"], m["tt"], m["cc"], m["tcn"], m["ctn"]))


if __name__ == "__main__":
    main()
