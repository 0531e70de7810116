#!/usr/bin/env python3
"""Lay out a leaf cell's device list as an xschem schematic and symbol.

Usage: spice2sch.py CELL.spice OUTDIR

It read a one-.subckt SPICE file whose device lines each follow a '* reason' comment, and
writes OUTDIR/CELL.sch (every device placed on a grid, each terminal tied to its net by a
label, the reason as text beside the device, the ports as pins in .subckt order) and
OUTDIR/CELL.sym (a box symbol with the same pins). It was used once to lay out the first
cut of each leaf cell; the schematics in xschem/ are the sources from then on, edited in
xschem, and `make` netlists them. Known devices: sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim.
"""
import os
import re
import sys

PINS = {  # symbol pin offsets, from the kit's symbols
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_lv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rppd": [("P", 0, -30), ("M", 0, 30)],
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
}
SUPPLIES = {"VDD", "VSS", "VDDA", "VSSA", "VDDD", "VSSD"}


def parse(path):
    name, ports, devices, note, header = None, [], [], None, []
    for raw in open(path):
        line = raw.rstrip("\n")
        s = line.strip()
        if not s:
            continue
        if s.startswith("*"):
            if name is None:
                header.append(s[1:].strip())
            else:
                note = s[1:].strip()
            continue
        tok = s.split()
        if tok[0].lower() == ".subckt":
            name, ports = tok[1], tok[2:]
            continue
        if tok[0].lower().startswith(".ends"):
            break
        if name is None:
            continue
        inst = tok[0]
        params = {k: v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        nodes = [t for t in tok[1:] if "=" not in t]
        model = nodes.pop()
        devices.append(dict(inst=inst, nodes=nodes, model=model, params=params, note=note or ""))
        note = None
    return name, ports, devices, header


def direction(port, outputs):
    if port in SUPPLIES:
        return "inout"
    return "out" if port in outputs else "in"


def write_sch(cell, ports, devices, header, outputs, path):
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    y = -200
    for line in header:
        out.append("T {%s} -400 %d 0 0 0.3 0.3 {}" % (line.replace("{", "(").replace("}", ")"), y))
        y += 25
    for i, p in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction(p, outputs)]
        out.append("C {%s} -400 %d 0 0 {name=p%d lab=%s}" % (sym, 40 + 30 * i, i + 1, p))
    ncol = 4
    lab = 0
    for k, d in enumerate(devices):
        col, row = k % ncol, k // ncol
        x, y = 200 + 420 * col, 60 + 200 * row
        model = d["model"]
        pins = PINS[model]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            attrs = "name=%s l=%s w=%s ng=%s m=%s model=%s spiceprefix=X" % (
                d["inst"][1:] if d["inst"][0] in "Xx" else d["inst"], d["params"]["l"], d["params"]["w"],
                d["params"].get("ng", "1"), d["params"].get("m", "1"), model)
            sym = "sg13g2_pr/%s.sym" % model
            nodes = d["nodes"]
        elif model == "rppd":
            attrs = "name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=%s m=%s" % (
                d["inst"][1:], d["params"]["w"], d["params"]["l"], d["nodes"][2], d["params"].get("b", "0"),
                d["params"].get("m", "1"))
            sym = "sg13g2_pr/rppd.sym"
            nodes = d["nodes"][:2]
        elif model == "cap_cmim":
            attrs = "name=%s model=cap_cmim w=%s l=%s m=%s spiceprefix=X" % (
                d["inst"][1:], d["params"]["w"], d["params"]["l"], d["params"].get("m", "1"))
            sym = "sg13g2_pr/cap_cmim.sym"
            nodes = d["nodes"][:2]
        else:
            raise SystemExit("%s: unknown device model %s" % (cell, model))
        out.append("C {%s} %d %d 0 0 {%s}" % (sym, x, y, attrs))
        for (pin, dx, dy), net in zip(pins, nodes):
            lab += 1
            flip = 1 if dx < 0 else 0
            out.append("C {lab_pin.sym} %d %d 0 %d {name=l%d sig_type=std_logic lab=%s}" % (x + dx, y + dy, flip, lab, net))
        if d["note"]:
            out.append("T {%s} %d %d 0 0 0.18 0.18 {}" % (d["note"].replace("{", "(").replace("}", ")"), x + 60, y - 75))
    open(path, "w").write("\n".join(out) + "\n")


def write_sym(cell, ports, outputs, path):
    left = [p for p in ports if direction(p, outputs) != "out"]
    right = [p for p in ports if direction(p, outputs) == "out"]
    h = 20 * max(len(left), len(right), 1) + 20
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}", "V {}", "S {}", "E {}",
           "B 4 -80 -20 80 %d {}" % (h - 20), "T {@symname} -70 %d 0 0 0.25 0.25 {}" % (h - 15),
           "T {@name} -70 -40 0 0 0.25 0.25 {}"]
    for side, names, x0, x1 in (("l", left, -100, -80), ("r", right, 80, 100)):
        for i, p in enumerate(names):
            y = 20 * i
            px = x0 if side == "l" else x1
            out.append("L 4 %d %d %d %d {}" % (x0, y, x1, y))
            out.append("B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}" % (px - 2.5, y - 2.5, px + 2.5, y + 2.5, p, direction(p, outputs)))
            tx = -75 if side == "l" else 75
            out.append("T {%s} %d %d 0 %d 0.2 0.2 {}" % (p, tx, y - 6, 0 if side == "l" else 1))
    # keep the .subckt order: xschem takes the pin order from the B 5 lines
    pins = [l for l in out if l.startswith("B 5")]
    order = {p: i for i, p in enumerate(ports)}
    pins.sort(key=lambda l: order[re.search(r"name=(\S+)", l).group(1)])
    rest = [l for l in out if not l.startswith("B 5")]
    open(path, "w").write("\n".join(rest[:7] + pins + rest[7:]) + "\n")


OUTPUTS = {
    "delay_cell": {"OUT", "TAP"}, "delay_bias": {"VBN", "VBP"}, "bias_mirror": set(),
    "arbiter": {"Q", "QB"}, "out_buffer": {"OUT"}, "charge_pump": {"VCTRL", "VDUMP"},
    "cp_buffer": {"OUT"}, "pfd": {"UP", "UPB", "DN", "DNB"}, "startup": {"EN", "LG", "AM", "BM", "PRST"},
    "start_latch": {"START"}, "tap_sampler": {"CT%d" % k for k in range(8)},
    "phase_select": {"SEL%d" % k for k in range(8)} | {"STOP", "STARTV"},
    "sequencer": {"CAPTURE", "CLR", "READY"},
}

if __name__ == "__main__":
    src, outdir = sys.argv[1], sys.argv[2]
    cell, ports, devices, header = parse(src)
    outs = OUTPUTS.get(cell, set())
    write_sch(cell, ports, devices, header, outs, os.path.join(outdir, cell + ".sch"))
    write_sym(cell, ports, outs, os.path.join(outdir, cell + ".sym"))
