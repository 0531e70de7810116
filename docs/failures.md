# Design failures

Each design failure met while building konvernier, with its cause and its fix (or "open" with the
next step). Newest issue last. Figures name the run that showed them; block runs named "block
run" were one-off decks at tt, not kept in the repository, unless a file is named.

## Issue 2: first cut of the whole circuit

### delay_cell: delay hardly controlled by the starving current
Cause: with 1 um / 0.5 um starving devices and minimum switches the cell was 120 ps even at
100 uA, its unstarved delay close to the 125 ps target, so the bias had almost no range.
Fix: starving devices 4 um / 0.26 um (N) and 8 um / 0.26 um (P) in series with 0.5 um / 1 um
switches; the cell then follows delay = 69 ps + 3300 ps·uA / I (block run, a 10-cell line at tt).
Open: the starving devices are about 1 um² and 2 um², far below the 80-100 um² the plan gives for
matching (finding B2); see the second review's case 3.

### delay_bias: a linear V-to-I gives a lock point near the bottom rail
Cause: the cell's delay goes as 1/I, so a current linear in VCTRL gives a delay that bends, with
the fast lock point at 0.26 V and little gain above 0.8 V.
Fix: a near square-law N transconductor (1 um / 1 um, light degeneration) for the upper half and a
weak P transconductor (1 um / 2 um) that subtracts current at the bottom; the fast line then locks
near 0.47 V and the slow near 0.37 V (range bench, tt).

### delay_bias: one leaf for both DLLs
Cause: the slow line needs every cell current scaled by 8/9; a parameterised subcircuit is not a
leaf that xschem and signoff treat alike.
Fix: a ninth VBN diode unit switched in by a static SLOW pin: the cell current is then the bias
current × 8/9 in the slow DLL. The fast and slow DLLs differ only in that tie.

### charge_pump: replica loop unbalanced by a ramping VCTRL
Cause: the replica loop's 0.15 pF compensation cap went from its node R to VSS; as VCTRL ramps, R
must follow and the replica sink is off by C_R·dV/dt, copied ×5 into the main sink: the
acquisition slope was off by up to 2× (pump block run with an ideal follower).
Fix: the cap returns to VCTRL.

### cp_buffer: the dump node sagged during one-sided pulses; the DLL stalled
Cause: the buffer's class-A output sourced only ~17 uA, so while UP ran alone the 50 uA sink,
steered to VDUMP, dragged it to ~0.1 V; when DN then switched the sink onto VCTRL its drain
charge-shared with the loop cap. In the first DLL run VCTRL stalled at 0.31 V for 15 cycles with
a net UP of 110-125 ps a cycle.
Fix: class-AB output (the PMOS driven through a coupling cap), faster output devices, a 0.1 pF
hold cap on VDUMP. Max |VDUMP − VCTRL| during acquisition fell from 306-395 mV to 86-115 mV and
the slope became 13-18 mV/cycle against ~19 ideal (pump block run).
Open: tracking is still above the plan's 5 mV during acquisition (it holds 1.6 mV in lock, cp
bench dump_error_mv); the PMOS source runs out of headroom near 0.95 V at ss 85 C (UP/DN mismatch
17.8 %, pump block run).

### cp_buffer: offset of the first class-AB version
Cause: the mirror devices' current density did not match the output NMOS (10 against 4 uA/um):
3.4 mV dump error and −5.3 mV drift over 50 equal pulses. Fix: 1.0 um / 0.25 um mirrors.

### cp_buffer: phase margin with a small Miller cap
Cause: 9×9 um and 11×11 um Miller caps gave 57° (0.95 V) and 55° (ff, −20 C). Fix: 12×12 um:
≥ 72.6° at every corner tried (pump block run), 76.2° at tt (cp bench).

### charge_pump: mirror ratios from wide fingers
Cause: in sg13_lv the current per um depends strongly on finger width: a 40 um single-finger PMOS
gave 0.3 uA where 50 uA was meant. Fix: every matched or ratioed device uses the same finger
width; ratios are set by the finger count.

### charge_pump: charge left by equal 40 ps pulses
Cause: clock feedthrough and charge injection of 4 um / 2 um switches: −15 mV over 50 cycles.
Fix: 6 um P / 1.5 um N switches in 5 fingers: −0.6 mV over 50 cycles (tuned at 0.6 V, tt only).

### pfd: reset pulse 164 ps, not the plan's 40 ps (open)
Cause: at tt a loaded static gate is 25-70 ps; a three-gate reset loop is ~75 ps, and the lagging
pulse needs ~150 ps to reach full swing into the pump's switch gates (at 90 ps it peaked at 0.93 V
and the PFD gain near zero skew was 1.5-1.76).
Fix taken: two inverters in the reset path; every pulse is full swing, the reset is 164 ps and
the gain near zero ~1.2. Consequence: the pump's UP/DN mismatch must stay near 0.6 % to keep the
static phase error under 1 ps (error budget, section 7). Next: a faster reset AND or a dynamic PFD.

### startup: EN low for 2.965 ns rather than 3 ns (open)
Cause: the EN flop and its buffers fall ~35 ps slower than they rise. The lines drain in ≤ 2.2 ns,
so the margin holds; a fourth shift stage would make it a strict 3 cycles.

### tap_sampler: a StrongARM sampler decided ~90 ps after START
Cause: a PMOS-input StrongARM integrates ~60 ps before it regenerates at ~1 um devices; the
NMOS variant needs a two-stage clock buffer (82 ps). A merged-reference variant always resolved
one way: a floating internal node was pumped to 1.5 V by the tap's coupling.
Fix (first cut): a fast static flop, closed by its clock's falling edge; δs = 15.4 ps (sampler
block run, 0.25 ps steps). The planned sense-amplifier flop stays open for the next issue.

### tap_sampler: slow CT and a slow decision near the balance point (open in part)
Cause: δs was tuned by a weak clock inverter, and CT waited for its slow tail (176-250 ps).
Fix: CT is enabled by its own fast inverter from START (70-110 ps).
Open: a tap within ~3 ps after the decision point resolves slowly (SEL settles 420-496 ps after
START against ARM at 500 ps); it only moves SEL before ARM and never selects two taps.

### phase_select: a wired tri-state mux shifted STOP against STARTV
Cause: eight tri-state inverters on one node, weakly held select lines and a node that charges
by leakage: STOP 3.4 ps ahead of STARTV, 5 ps different after idle.
Fix: a static tree of pin-symmetric NAND/NOR gates, the dummy path the same four gates:
|STOP − STARTV latency| ≤ 0.55 ps over 40 events (phase-select block run).

### sequencer: slow CLR edge
Cause: the CLR gate took its input from the slow long-channel delay stage (0.38 ns edge).
Fix: two minimum inverters between them (71 ps edge), a longer delay device to keep 0.81 ns.

### whole circuit: a transient of the whole circuit too slow for CI
Cause: every PSP transistor is evaluated at every Newton iteration whether it switches or not;
1,800 transistors cost ~23 us a time point, and the operating point with the latches took a
minute of gmin and source stepping before the transient began.
Fix: runs start from zero node voltages (uic) with only the control voltages set, and take
at most 20 ps steps; a 12 ns slice fell from 115 s to 55 s. The 20 ps step moves a line's delay
by +0.4 % against a converged 2 ps step (line block run), the same for every cell, which the
DLLs lock out.

### event path: the sampler saw the taps 81 ps late against the Vernier (finding O1 again)
Cause: the sampler was clocked by the START latch itself, but the taps it samples are tap-buffer
outputs (62 ps behind their cells) and R1, driven by the latch's sharp edge, is 19 ps slower than a
line cell; the Vernier's residue was therefore short by ~81 ps: 8 of 12 events of the first
conversion run coded F = 0 and the code error was 3.29 LSB (convert bench, tt, first run).
Fix: the sampler is clocked by R1's tap, the same cell and tap buffer that start the START path to
the Vernier, and the selector's decoder takes the thermometer one place on (j = c + 6 unchanged);
the sampler's own clock buffer (XMB1N 0.58 → 1.2 um) moves its decision 16 ps earlier, so that the
residue's top stays below 10 fine codes (the second conversion run had one event at F = 10, ERR).

### pfd and charge_pump: 10-14 ps of net charge a cycle at zero phase error
Cause: the PFD's UP/UPB outputs drive the pump's 6 um P switches (~12 fF) and DN/DNB its 1.5 um N
switches (~3 fF); their edges differ (UP 54 ps, DN 46 ps, DNB 29 ps), and the steering pump turns
an edge-rate difference into net charge (ideal pulses with 60 ps UP and 20 ps DN edges: −36 ps of
I_cp a cycle; equal edges: +1.7 ps; pump block runs at tt). The slow DLL settled 9.7 ps off
(lock bench, tt: slow_phase_error −9.7 / −8.8 ps at rails 0 / 1), the slow line 1 % short, the
fine LSB 8 % small; the fast DLL looked right only because T0 carried more load than T8.
Tried: dummy gate loads on DN/DNB (−10.8 ps), drivers twice as strong in the PFD (−16.8 ps), a
smaller P switch (−8.7 ps): none. Fix: the pump drives its four switch gates from local inverters
sized to their loads (4u/2u for the P switches, 1u/0.5u for the N switches): +1.6 to +2.8 ps over
0.35-0.6 V (PFD and pump block run). And every tap now carries the same load (dummy output buffers
on T1-T3, T5-T8, the sampler and mux gates on T8).

### TZ is not the code's time origin (finding O5, open)
Cause: TZ is the sampler's tap 0 through an output buffer (104 ps behind that tap), while the code
counts from the cells' own edges, which lead their tap-buffer outputs by 62 ps, with R1's 19 ps on
top: the code's zero lies ~14 LSB (~219 ps) before the TZ edge. Events placed around a TZ edge were
coded 11 to 16 (review-o5, tt), and BORROW never set. Next: take TZ from a point whose delay matches
the code's zero (or move the code's zero to TZ), then rerun review-o5 and the second review's
case 1 test across the TZ edge.

### review runs: conversions and the relock paired by index
Cause: tools/review.py gave each EVENT edge the CAPTURE edges up to the next EVENT edge, so in the L2
run the first conversion was put on the second EVENT; and L4 paired T8 with T0 by edge index across
the restart, reading a 1000 ps slip. Fix: a CAPTURE belongs to the first EVENT edge after the
previous CAPTURE; each line-end edge is taken against the nearest reference edge. Both runs were
analysed again from their raw files (REVIEW_REUSE=1): L2 and L4 met.

### bench figures cannot carry a [[goal]]
Cause: signoff's goals judge the run's row figures (spec.ROW) only, so goals on cell.power_mw and
convert.sel_margin_ps had no figure, and the cell bench, which no row used, was not run at all.
Fix: the plan's two bounds are rows of the project's configuration (cell_power, sel_margin).

### the seam between coarse segments 3 and 4 steps back one code at tt (open)
Cause (first reading): right after the seam the fine residue reads 9 codes, one more than the tap
spacing of 8 fine LSBs allows, so the code goes 31, 31, then 30 (review-o1, tt). The fitted fine
LSB is 14.9 ps at tt (convert), 5 % small: 125 ps of tap spacing is then 8.4 fine codes, and the
sampler's δs referred to the Vernier adds to it. Next: measure δs with the sampler's new clock and
close the fine LSB (the slow DLL's lock point and the Vernier cells against the DLL cells).

### corners and mismatch of the first cut (open; the next issue)
Cause: the starving current comes from a fixed IBIAS share and a VCTRL transconductor, and does not
track VDD or VT; the cell's unstarved delay moves with the corner. At ss_hot and ss_cold the lines
are too slow even at full current (fast line 1.17 and 1.14 periods at the fast rail) and neither DLL
locks; at ff_cold the range runs below 0.6 (0.525 fast, 0.476 slow) and lock takes 110-141 cycles;
the pump buffer has 52.6° at ff_cold; under mismatch the static phase errors reach 17 ps, since the
starving devices are 1-2 um² (signoff run before this submission; every miss on signoff/pending).
Next: a current range that tracks VDD and VT, matching carried as the second review's case 3 asks.

## Issue 6: corners and mismatch, the Vernier line drawn

### delay_cell: two starved inverters in series cannot hold the range at ss (R2)
Cause: in this process a minimum inverter is ~26 ps at tt (FO1), ~40 ps at ss_cold. A cell of two
starved inverters has two such unstarved delays in series: with the first cut's sizes the cell was
90 ps (tt) and 140 ps (ss) at full current; an N-only starved variant (each inverter starved on its
falling edge, its rising edge a plain P) still had 61 / 96 / 41 ps (tt / ss_cold / ff_cold) of
unstarved delay against the 125 ps it must lock to, so the current a lock needs varied 3 : 1 over the
corners (scratch runs: a ten-cell chain on an ideal bias, delay against current at each corner).
No fixed current ratio could keep 1.0 inside 0.6-1.4 at ss and ff at once.
Fix: one starved stage a cell, pseudo-differential: two starved inverters on complementary rails
(OUTP = not INN, OUTN = not INP), each starved both ways, coupled by a keeper starved at a quarter
of the cell current. The unstarved part halves (t_u ~48 / 74 / 33 ps) and at a fixed current the
delay moved +-6 % over the corners; every tap edge is one rail's P-starved rise beside the other's
N-starved fall, so duty is kept. Each line, the event path's R chain, the Vernier's STARTV/STOP and
the sequencer's delays enter through a splitter (gate_inv).

### delay_bias: a current ratio alone left the slow corners at the fast end (attempts recorded)
Cause: even the one-stage cell needs ~1.5x more current at ss than at tt for 125 ps (its unstarved
delay is 0.6 of the cell there), and ~1x at ff_cold. Attempts: (1) a fixed IBIAS ratio: ss_hot and
ss_cold could not reach 1.0 (range 1.02-1.44 at 1.5x tt's current ratio: range bench, scratch);
(2) a linear speed-sensor subtraction I = A - B S (S the current of a min-length NMOS with its gate
at VDD: 0.58x at ss, 1.5x at ff_cold): the ss boost it can give drives ff_cold's current to zero;
(3) a weak-inversion translinear divider IBIAS^2/S: weak-inversion DIBL in this kit (+45 % from
0.3 to 0.7 V of drain at L = 1 um, ss_cold) spoilt the product; ss_cold read 1.24x where 1.73x was
meant. Fix: I_T = A - S/16 + 2 max(0, I_c - 3S/8): a fixed share less a mild cut at fast corners,
plus a boost where the sensor reads slower than a knee set under its typical value (bias_mirror).
The range bench then put every lock point between 0.36 and 0.64 of its range (schematic cell).

### Pseudo-differential line: a pulse shorter than the cell's swing collapses
Cause: at 1 GHz a single starved stage must finish its swing in half a period; at low current
(~200 ps a cell) the pulses narrowed cell by cell and vanished (range runs at VCTRL = 0 with a
3.5x current ratio). Fix: a current ratio of 2.2 (the slow end ~1.2-1.35 of the lock delay).

### delay_bias: the Vernier's bias copy drifted with the Vernier's own switching
Cause: the Vernier and the event path sit on copies of VBN, VBP through a resistor, so that their
~5 pF of gates stay out of the DLL loop; through 100 kOhm the switching cells' gate-drain charge
pushed VBNV 10-12 mV above VBN within 11 ns (cell bench), a 5 % faster Vernier cell. Fix: 10 kOhm
(~50 ns with the Vernier's gates, still outside the loop's ~7 ns).

### lock bench: 17.7 minutes a run with the whole circuit
Cause: 2000 PSP transistors at ~9 us an evaluation (ngspice's accounting: 90 % of the time in the
matrix load), ~3 Newton iterations every 14 ps. Fix: the lock bench and convert's lock half run
the DLLs with their tap loads (spice/dlls_loaded.spice): 8.9 minutes; KLU 8.1 minutes. A 40 ps
step limit made the fast phase error read -14 ps: the 20 ps limit stays.

### cell bench: the Vernier line driven from the DLL line's clock
Cause: a one-shot generator appended the Vernier line to the deck before the source it was meant
to take was renamed: the first Vernier cell's INP was the 1 GHz clock, its INN the event-rate
edge's complement, and the line looked like a common-mode latch (both rails high). Fix: the
instances take the Vernier source; noted because it looked like a
circuit fault (a common-mode state of the pseudo-differential line) and took an hour to trace.

### Vernier line layout (helpers' notes)
- The kit's schematic devices default to pre_layout=1 (estimated junction and contact parasitics),
  extracted devices are pre_layout=0 plus Magic's wiring: an extracted cell ran 15 % faster than
  the schematic one. Fix: delay_cell itself is drawn and listed with its layout, so the DLL lines,
  the event path and the Vernier all simulate the same extracted unit.
- The Vernier's inter-unit wiring (1.86 fF a unit on each rail) made its cells 16 % slower than a
  bare drawn unit. Fix: tools/wire_loads.py reads the line's extraction and writes
  spice/dll_wire_loads.spice; the DLL lines carry those loads on every net pair (delta within
  -0.18 .. +0.16 % at tt, ss_cold, ff_cold in the vline bench).
- Loads to ground only overshot (delta -0.94 %): the couplings to nets that switch with them are
  kept as couplings.
- GDS implants, via enclosures, M2 notches, gate-to-tap spacing, well enclosure at the line ends:
  DRC faults met and fixed while drawing (layout/vernier_line.tcl's comments give the rules used).

### CI: xschem refused bias_mirror (exit 10)
Cause: the bias mirror's symbol declared its six current outputs (IBF IBS ICPF ICPS IBUFF IBUFS)
as inputs while the schematic drew them as output pins; xschem stops the netlist on the mismatch
and writes the reason only to its own log. Fix: the symbol's pins are outputs; the Makefile's
netlist rule keeps xschem's log (build/xschem/CELL.xlog) beside the netlist.

### Charge pump: the replica loop's pole (helper notes, cp bench)
- The replica sink's gate node carried ~0.2 pF (the main sink's gate in parallel): the replica
  loop (diode, mirror, buffer) had 8 deg of phase margin at tt and 1.5 deg at ff_cold. The
  single-VCTRL cp bench had shown only the dump-buffer loop; it measured 39 deg at ff_cold once
  both loops were broken (Middlebrook) over 15 VCTRL points. Fix: a 0 V probe splits the replica's
  own gate (VBNR) from the main sink's gate, which is fed through ~65 kOhm (rhigh 0.5/20 um), and
  an 18 x 18 um MIM capacitor with ~3 kOhm (rppd 0.5/6 um) in series to VCTRL: worst 71 deg
  (ff_cold) .. 78 deg (ss_hot) over both loops and 15 points.
- A larger compensation capacitor alone gave 33-42 deg; twice or three times the diode current
  gave 70-80 deg but doubled the UP/DN mismatch (0.49 % to 0.86 % at tt): rejected. A 14 um
  capacitor with 3-4 kOhm left 60-64 deg at ff_cold: too close to the row.
- ngspice's `if` compared a string variable to a number as a string, and `meas ... fall=2`
  failed where a pulse had one falling edge: the bench now counts its measured points and prints
  its worst margin only when all 30 were measured.

### Charge pump: a fixed sink floor (rejected)
Cause: splitting the sink into a fixed 25 uA floor and a trimmed part, to keep DN strong near
VCTRL = VDD, made the slow corners' lock from rail 1 worse (the floor's share does not follow the
replica's trim, so UP and DN part at the top of the window). Fix: none kept; the single trimmed
sink stays (signoff/pending, fast_lock and slow_lock at ss).

### PFD: reset pulse three loaded gates long
Cause: the flop's clear (Q -> X -> QB -> Q) runs through a stack of two wn/2 devices into X, which
carries the 3 um P and 2 um N of QB's driver: UP and DN pulses of 122 ps at tt (pfd bench), 200 ps
at ss. The static phase error is this width times the pump's UP/DN mismatch and switch
injection, so the error budget's 1 ps is not met at ss (pfd_offset).

### Conversion at tt: 4.76 mW, the sampler and decoder following the taps between events
Cause: the tap sampler's latches were transparent whenever R1's tap was low, that is between
events, so CT/CN followed the eight taps at 1 GHz, and behind them the decoder's NANDs, the select
latches (transparent until ARM) and the SEL outputs. A power split by supply branch (one 0 V
source a block, whole circuit at tt, schematic, 6 events) gave 4.74 mW: phase selector 0.28,
tap sampler 0.24, start-up controls 0.24 + 0.21, PFDs 0.28 + 0.28, pumps 0.17 + 0.17, buffers
0.07 + 0.07, delay biases 0.11 + 0.10, bias mirror 0.21, fast line 0.96, slow line 0.55, Vernier
0.39, output buffers 0.22, rest of the event path 0.16. The start-up controls clocked five flops
each at 1 GHz long after EN had risen.
Fix: the sampler's clock NAND opens the latches only from START's rise until R1's tap closes them
(CKB = START and not R1); the start-up's register is clocked by REF nor EN and each mask flop by
its input nor QA, so once locked only EN's flop is clocked. 4.23 mW in the same run (schematic;
the convert bench's figure is in signoff/pending). Still above the 4 mW row: the PFDs, the bias
mirror's process sensor (~66 uA) and the delay biases are the next blocks to look at.

### Conversion at tt: code error 2.04 LSB, the bench converting before the biases settled
Cause: run B restarted the whole circuit from the lock run's VCF and VCS only, and sent the first
event at 10 ns. The lines' switching moves the mean of their bias nodes by ~6 mV (VBNF 0.5629 V at
the operating point, 0.5686 V switching), which the loop settles in ~35 ns, and the 10 kOhm
copies that bias the event path and the Vernier follow with ~25 ns more (VBPFV still moving at
100 ns). With the event's phase held, START to STARTV fell by 19 ps over the first 50 ns; with it
swept, the codes ran 33..44 over 8.2 LSB of input, a slope that stayed after the fix (next note).
Fix (bench): the copies start at their mean over the lock run's last 10 ns (.ic) and the first
event comes at 40 ns; START to STARTV then held within 2.3 ps over 8 events and the residue within
1 ps (same run, schematic). Not a circuit change: a macro that has run for a microsecond has
settled. It did not lower the code error: the convert bench then read 2.18 LSB at tt (extracted
line), the cause being the one of the next note.

### Conversion: the Vernier's step shrinks along the line and START's path moves with the event's phase (open)
Cause: not settled. In the convert run at tt after the bench fix above (extracted line, code
error 2.18 LSB, codes 33..44 over 8.3 LSB of input), the START lead over STOP at the ten arbiters
falls ~14.5 ps a stage over the first stages and ~11 ps over the last (event 1: 67.3, 53.0, 38.1,
24.8, 11.8, 0.8, -10.4, -21.8, -32.1, -43.6 ps), so the fitted LSB is 14.37 ps (15.625 ps is the
code's); and START's path to the first slow cell grew by 27 ps over events 1-6 (t = 231-289 ps
after TZ) and then held within 2 ps for events 6-12, while the selected tap's path held within 8
ps. The Vernier-line bench's delta row, at fixed biases, passes. Suspect: the Vernier and event-path
cells kick their 10 kOhm bias copies as they switch (each copy swings 7-12 mV p-p; ~20 units of
~0.6 fC each on ~2.5 pF is ~5 mV), so the later stages run on a disturbed bias, and a kick's
recovery overlaps the next edges differently at each phase. Next: a buffered, decoupled copy for
the Vernier and the event path.
Attempt (rejected): ~10 pF MOS decoupling on each of the four copies, behind the existing 10 kOhm.
In a lock run at tt (schematic cells) the fast DLL no longer locked from rail 0 (VCF 0.64 V against
0.47 V, -13 ps after 169 cycles) and the slow DLL not from rail 1: through 10 kOhm the caps load the
delay bias's outputs at the loop's frequencies. A copy that is to be decoupled needs a buffer (or a
far larger resistor), not a cap on the present node.


### delay_cell: matching 6.2 / 5.4 % an edge against the 1 % budget (R1; first resizing study, not yet taken)
Cause: split by device group (cell bench at tt, 10 fixed-seed samples, mismatch switched off group
by group with the kit's per-instance mm_ok = 0): the tap buffer's first inverter (N 0.3u/0.13u,
sigma Vt ~20 mV) reading OUTP's starved ramp (7 mV/ps at its midpoint) carries ~76 % of the rising
edge's variance; the N starving devices (gm/Id ~7.7 /V) ~40 % of the falling edge's, then the tap
buffer and the switches. Every resize that loads the rails costs energy (cell_power at 0.127 of
0.13 mW at ff_cold) or slows the ss_cold fast end (116.6 ps against the 125 ps lock point); longer
starving devices run out of headroom at 1.2 V and compress the range.
Measured resizes (same runs): T1 N 0.45u, P 0.6u: rise 4.71 %, fall 5.45 %, 0.1288 mW at ff_cold;
T1 0.6u/0.6u at 0.26u with switches 0.7u/1.4u: rise 2.87 %, fall 5.47 %, but no lock at ss_cold
(fast end 145.7 ps); starving W and L doubled: rise 8.99 %, range 1.24:1; four units a Vernier cell
(with T1 0.45u/0.45u): 1.46 / 1.46 % against two units' 3.50 / 3.53 %.
Analysis: Pelgrom scaling from the split puts 1 % on both edges at roughly 50x T1's area, 40x the
starving devices', 23x T2's and 11x the switches', about 1 mW a cell at tt, ~10x the power row
(the matching, speed and power trade-off of Kinget, "Device mismatch and tradeoffs in the design of
analog circuits", IEEE JSSC 2005). Next: T1 at 0.45u and four units a Vernier cell (the layout's
unit table and the stage netlist), checked on the range bench at ss_cold; the budget's matching
share goes back to the plan (a trim or a changed allocation).

### Conversion at the other corners after the gated sampler and the settled bench (open)
Cause: not separated yet. In the CI run of that change fewer events coded than in the CI run
before it: ff_cold 10 of 12 (12 before; the first two events' residues exceed the ten stages,
F = 10), ss_hot 8 (11), ss_cold 4 (10). At ss the DLLs are still 5-21 ps off lock after the lock
run's 110 cycles, and the conversion run now sends its first event at 40 ns instead of 10 ns, so
the loop drifts longer (the sampled segment moved one tap in ~25 ps of input); the sampler's
latches also now open only at START. Next: the same runs with the sampler's old clock, to separate
the two, and lock at ss (fast_lock, slow_lock).

### lock deck: a time step that is not converged (open)
Cause: the lock deck's `.tran 20p 175n` gives no step limit, so ngspice limits the step to the
20 ps print step, too coarse for this loop. At tt from rail 1 the fast DLL read 94 cycles with it
(CI run of the gated sampler) and 120 cycles with a 5 ps limit (lock, 5 ps, scratch; no run at
a finer step was made here). A 5 ps lock run of the whole macro was stopped by
`signoff sim`'s time-out after about 95 minutes. Fix: not made yet (documents only so far); the
deck's step limit, with the lock rows read again, is on signoff/pending (lock_deck_step).
