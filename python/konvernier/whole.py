"""Whole-circuit transient runs of konvernier: one deck builder and one runner.

Used by the convert bench (inside signoff, which supplies the kit and cells through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST) and by the design-review runs of tools/review.py (which
build the same header for one corner themselves, from the kit and build/xschem/).

Every run starts from an operating point solved with RSTN low (every latch of the start-up
control and the event path cleared) and VCF, VCS held by .ic; RSTN rises at 2 ns, and the
start-up control opens the line gate on a REF falling edge three cycles later. Edges before
EDGES_FROM_S are that start-up's and are not counted.
"""
import os
import subprocess

from . import raw

LEVELS = ["dll_wire_loads", "konvernier", "konvernier_core", "dlls", "dll", "pfd", "startup", "fast_line", "slow_line", "start_latch",
          "tap_sampler", "phase_select", "sequencer", "event_path", "vernier_stage", "vernier_line"]
LEAVES = ["delay_cell", "delay_bias", "bias_mirror", "charge_pump", "cp_buffer", "arbiter",
          "out_buffer", "gate_inv", "gate_nand2", "gate_nand2s", "gate_nand3", "gate_nor2", "gate_nor2s", "gate_latch",
          "gate_tg", "gate_pfdflop", "gate_dffr"]
SEL = ["sel%d" % k for k in range(8)]
FT = ["ft%d" % k for k in range(10)]
CT = ["ct%d" % k for k in range(8)]
REF_DELAY_NS = 0.5          # first REF rising edge; REF rises at REF_DELAY_NS + k ns
EDGES_FROM_S = 5e-9         # the line gate opens after this; earlier edges are start-up's
FAILED = ("timestep too small", "simulation(s) aborted", "interrupted due to error", "singular matrix")


def kit_header(root, corner="tt", vdd=1.2, temp=27):
    """Model and cell includes for a corner, as the project's own runs use them (tt only here)."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    if corner != "tt":
        raise ValueError("the project's own runs are set up for the typical corner only")
    lines = [".lib %s/cornerMOSlv.lib mos_tt" % pdk, ".lib %s/cornerRES.lib res_typ" % pdk,
             ".lib %s/cornerCAP.lib cap_typ" % pdk, ".option method=trap reltol=1e-3",
             ".temp %g" % temp, ".param vdd=%g" % vdd]
    lines += [".include %s" % os.path.join(root, "build", "xschem", c + ".spice") for c in LEAVES]
    return "\n".join(lines)


def levels(header):
    """LEVELS, less the Vernier line's two when the netlist in the header defines vernier_line (its
    extraction, listed in signoff/konvernier.toml, then stands in for them: ngspice keeps a
    subcircuit's first definition, so the SPICE level must not be included at all)."""
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and os.path.isfile(netlist):
        with open(netlist) as f:
            if any(line.lower().startswith(".subckt vernier_line ") for line in f):
                return [n for n in LEVELS if n not in ("vernier_line", "vernier_stage")]
    return LEVELS


def pwl_pulses(node, edges_s, width_ns, vdd, name=None):
    """A PWL source with 30 ps rising edges at edges_s (s), each high for width_ns."""
    pts = ["0 0"]
    for te in edges_s:
        t = te * 1e9
        pts += ["%.5fn 0" % t, "%.5fn %g" % (t + 0.03, vdd), "%.5fn %g" % (t + width_ns, vdd),
                "%.5fn 0" % (t + width_ns + 0.03)]
    return "v%s %s 0 pwl(%s)" % (name or node, node, " ".join(pts))


def deck(title, header, root, vstart, stop_ns, saves, rawname, vdd, events=(), event_width_ns=2.0,
         rstn_lows=(), step="20p", ics=None):
    """The whole circuit with an ideal 1 GHz REF, a 20 uA IBIAS and EVENT edges at events (s).

    rstn_lows: extra (start_ns, width_ns) pulses of RSTN low after the power-up reset.
    ics: further {node: volts} held by .ic at the operating point (the biases' 10 kOhm copies at the
    values a lock run reached, so that their 10 kOhm x ~2.5 pF do not settle during the events).
    """
    inc = "\n".join(".include %s" % os.path.join(root, "spice", n + ".spice") for n in levels(header))
    ev = pwl_pulses("event", events, event_width_ns, vdd) if events else "vevent event 0 0"
    rst = ["0 0", "2n 0", "2.03n %g" % vdd]
    for t0, w in rstn_lows:
        rst += ["%.4fn %g" % (t0, vdd), "%.4fn 0" % (t0 + 0.03), "%.4fn 0" % (t0 + w), "%.4fn %g" % (t0 + w + 0.03, vdd)]
    vf, vs = vstart
    sv = " ".join("v(%s)" % s for s in saves)
    ic = "".join(" v(%s)=%.5f" % (n, v) for n, v in (ics or {}).items())
    return f"""{title}
{header}
{inc}
vdda vdda 0 {{vdd}}
vref ref 0 pulse(0 {{vdd}} {REF_DELAY_NS}n 30p 30p 470p 1n)
vrstn rstn 0 pwl({' '.join(rst)})
{ev}
ibias vdda ibias 20u
xdut vdda 0 ref ibias rstn event vcf vcs tz th
+ {' '.join(SEL)} {' '.join(FT)}
+ {' '.join(CT)} capture konvernier
.ic v(vcf)={vf:.5f} v(vcs)={vs:.5f}{ic}
.save {sv} i(vdda)
.tran {step} {stop_ns}n
.control
run
write {rawname} {sv} i(vdda)
.endc
.end
"""


def lock_deck(title, header, root, vstart, stop_ns, saves, rawname, vdd):
    """The DLLs alone with their tap loads (spice/dlls_loaded.spice, as in benches/lock.sp): REF and
    RSTN through 50 Ohm, VCF and VCS from vstart by .ic. The out_buffer on T0S is the model of TZ
    (xdut.lbt0s)."""
    inc = "\n".join(".include %s" % os.path.join(root, "spice", n + ".spice")
                     for n in ("dll_wire_loads", "dlls_loaded", "dlls", "dll", "pfd", "startup", "fast_line", "slow_line"))
    vf, vs = vstart
    sv = " ".join("v(%s)" % s for s in saves)
    return f"""{title}
{header}
{inc}
vdda vdda 0 {{vdd}}
vrefs refs 0 pulse(0 {{vdd}} {REF_DELAY_NS}n 30p 30p 470p 1n)
rref refs ref 50
vrstns rstns 0 pwl(0 0 2n 0 2.03n {{vdd}})
rrstn rstns rstn 50
ibias vdda ibias 20u
xdut vdda 0 ref ibias rstn vcf vcs t0 t0s t8 t9 s8 dlls_loaded
.ic v(vcf)={vf:.5f} v(vcs)={vs:.5f}
.save {sv}
.tran 20p {stop_ns}n
.control
run
write {rawname} {sv}
.endc
.end
"""


def spiceinit(rundir):
    """Inside signoff, its start-up file (SPICE_USERINIT_DIR) serves; elsewhere write one beside the deck."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += ["osdi '%s'" % os.path.join(osdi, f) for f in sorted(os.listdir(osdi)) if f.endswith(".osdi")]
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def simulate(rundir, name, text):
    """Write NAME.sp in rundir, run ngspice on it, return the waveforms of NAME.raw."""
    os.makedirs(rundir, exist_ok=True)
    spiceinit(rundir)
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    log = os.path.join(rundir, name + ".log")
    with open(log, "w") as f:
        r = subprocess.run(["ngspice", "-b", path], cwd=rundir, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {r.returncode}); see {log}")
    with open(log, errors="replace") as f:
        text = f.read().lower()
    for phrase in FAILED:
        if phrase in text:
            raise RuntimeError(f"ngspice on {name}: '{phrase}'; see {log}")
    return raw.read(os.path.join(rundir, name + ".raw"))
