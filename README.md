# konvernier

konvernier is a timestamping TDC hard macro for the direct time-of-flight SPAD sensor on IHP SG13G2.
It turns a photon event into a 6-bit code with a 15.625 ps LSB inside each 1 ns reference period
and takes a new event every 8 ns. It is a dual-DLL Vernier: a fast DLL locks eight current-starved
cells to the 1 GHz reference (Tf = 125 ps) and a ninth cell extends the line to 1.125 ns; a slow
DLL locks its eight cells to that ninth tap (Ts = 140.625 ps), so LSB = Ts − Tf = Tref/64 from a
single clock. A flash sampler of the fast taps gives the coarse code; a phase selector hands the
residue to a ten-stage Vernier line of replica cells with symmetric arbiters.

Status: issue 6 (corners and mismatch) in progress. Every analog block is transistors (sg13_lv),
and every leaf schematic is drawn with wires. The Vernier line is drawn in Magic and its extraction
is simulated in every whole-circuit run. The DLL control (PFD, start-up) is built from drawn gate
leaves. The model, the code-assembly logic and the datasheet come later. What is not met or not
built is listed in `signoff/pending` with its figures and the run that made each; CI prints the
list. The results table below is still the first cut's (another delay cell): at tt this issue's
circuit reads 2.18 LSB code error and 4.25 mW (convert bench, `signoff sim`, after the sampler and
start-up stopped clocking between events), both on the list with their traced causes.

## Block diagram

```
 RSTN ─►[startup]─EN─┐
 REF ───────────────►[line gate]─►[start cell]─T0─┬─► F1 … F8 ──► F9            fast line, taps T0…T9
                                                  │   T8 │          │ T9
                                                  │ [PFD_F]◄─T0     │
                                                  │   └─► CP_F ─► VCF ─► [delay_bias_F] ─► VBNF, VBPF
                                                  └─► S1 … S8                  slow line
                                                      S8 │
                                                    [PFD_S]◄─T9
                                                      └─► CP_S ─► VCS ─► [delay_bias_S] ─► VBNS, VBPS
 EVENT ─►[START latch]─┬─► R1 ─ R2 ─ R3 ─ R4 ─ R5 ─┬─ R6 ─►[dummy mux, dummy gate]─► STARTV ─► Vernier slow cells
                       │    └ R1's tap closes    └─ ARM
                       └─►[tap sampler, T0…T7]─► CT[7:0] ─►[decode ─► select latch (ARM) ─► 8:1 mux ─► STOP gate]─► STOP ─► Vernier fast cells
                          [sequencer: DONE ─► CAPTURE ─► CLR ─► READY; timeout]        arbiters ─► FT[9:0]
 T0, T4 ─► output buffers ─► TZ, TH (the code's time origin and its half-period copy)
```

Code equation: F = ones in FT after bubble correction; c = (j − 7) mod 8 with j the tap SEL names
(the sampler is closed by R1's tap, one cell after START, so the selected tap is the last risen one plus 7);
v = 8c + 7 − F = floor(t/LSB), t the event's time after the TZ edge; CODE = v mod 64, BORROW = (v < 0).

## Results

Typical corner (tt, 1.2 V, 27 °C), schematic. Runs: `signoff run signoff/konvernier.toml` before
this submission (build/signoff/konvernier/, the same benches, corners and seeds as CI); the tt
figures are also what `make lock-tt`, `make range-tt`, `make cp-tt`, `make cell-tt` and
`make convert` print.

| figure | tt | row (limit) | run |
|---|---|---|---|
| fast DLL lock from rail 0 / 1 | 45 / 75 cycles | fast_lock (≤ 100) | lock, tt |
| slow DLL lock from rail 0 / 1 | 61 / 91 cycles | slow_lock (≤ 100) | lock, tt |
| fast static phase error, rail 0 / 1 | +0.32 / +1.17 ps | fast_phase_error (±4 ps) | lock, tt |
| slow static phase error, rail 0 / 1 | −1.32 / −0.31 ps | slow_phase_error (±4 ps) | lock, tt |
| fast line delay at the rails / 1000 ps | 0.758 … 1.248 | fast_range_min/max (0.6 … 1.4) | range, tt |
| slow line delay at the rails / 1125 ps | 0.689 … 1.178 | slow_range_min/max (0.6 … 1.4) | range, tt |
| pump buffer phase margin | 76.2° | cp_buffer_stability (≥ 60°) | cp, tt |
| code error, 12 events across a seam | 0.631 LSB | code_error_typical (≤ 1 LSB) | convert, tt |
| fitted fine LSB | 14.90 ps | lsb_fit (13.28 … 17.97 ps) | convert, tt |
| analog power, 1 GHz, 125 M events/s | 3.05 mW | analog_power (≤ 4 mW) | convert, tt |
| one delay cell, energy a cycle | 30.2 fJ (0.030 mW) | cell_power, the project's row (≤ 0.13 mW, the plan's) | cell, tt |
| SEL settled before ARM | −74.3 ps (missed) | sel_margin, the project's row (≥ 100 ps, the plan's) | convert, tt |
| model agreement, DNL, INL, rms error | not built yet | model rows | — |

Other corners and the mismatch samples are printed by every CI run and listed, where missed,
in signoff/pending. In short (same run): at ss_hot and ss_cold the lines are too slow even at
full control current (fast delay at the fast rail 1.17 and 1.14 × 1000 ps), so neither DLL locks
and no event is coded; at ff_cold both DLLs lock but take 110–141 cycles, the code error is 1.05
LSB and the fitted LSB 13.0 ps; the pump buffer's phase margin is 52.6° at ff_cold. Under
mismatch the static phase errors reach ±17 ps: the starving devices are 1–2 um², far below what
matching needs (docs/review.md, second review case 3). Corners and mismatch are the next issue.

## Use

Two commands:

    make convert      # the conversion at typical: lock, then the 12-event sweep; prints each event's t, SEL, FT and code
    make check        # the test command: the measurement scripts' tests (pytest)

`make` netlists the xschem leaf cells into build/xschem/; `make lock-tt`, `make range-tt`,
`make cp-tt` run one bench at typical; `make review` runs the design-review runs of the whole
circuit at typical (docs/review.md). CI is `.ci/run`: it installs what is missing, builds, runs
the tests and `signoff run` on every configuration in signoff/, and prints signoff/pending.

Tools: ngspice (45, with OSDI, one thread a run), xschem, Python 3 with numpy, spicelib and pytest
(requirements.txt), GNU make, the IHP SG13G2 kit under $PDK_ROOT (sg13_lv devices), and
`signoff`, the project's sign-off tool. Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means every failure is on signoff/pending.

## Where things are

| path | what |
|---|---|
| xschem/ | leaf cells (schematic and symbol each): delay_cell, delay_bias, bias_mirror, pfd, startup, charge_pump, cp_buffer, tap_sampler, phase_select, start_latch, sequencer, arbiter, out_buffer |
| spice/ | the levels above, hand-written: fast_line, slow_line, dll, event_path, vernier_stage, vernier_line, konvernier |
| benches/ | ngspice decks and command benches: lock, range, cp, cell, convert |
| python/konvernier/ | measurement scripts: raw files, edges, the code equation, the figures, whole-circuit runs |
| tools/ | review.py (design-review runs), wire_loads.py (the lines' estimated wire loads from the drawn Vernier line) |
| signoff/ | konvernier.toml (benches, cells), konvernier.limits.toml (the locked limits), pending |
| docs/ | error-budget.md, review.md, failures.md |
| tests/ | pytest tests; tests/cases/ the inputs the project writes |
