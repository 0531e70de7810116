# konvernier

konvernier is a timestamping TDC hard macro for the direct time-of-flight SPAD sensor on IHP SG13G2.
It turns a photon event into a 6-bit code with a 15.625 ps LSB inside each 1 ns reference period
and takes a new event every 8 ns. It is a dual-DLL Vernier: a fast DLL locks eight current-starved
cells to the 1 GHz reference (Tf = 125 ps) and a ninth cell extends the line to 1.125 ns; a slow
DLL locks its eight cells to that ninth tap (Ts = 140.625 ps), so LSB = Ts − Tf = Tref/64 from a
single clock. A flash sampler of the fast taps gives the coarse code; a phase selector hands the
residue to a ten-stage Vernier line of replica cells with symmetric arbiters.

Status: first cut of the whole circuit, every analog block as transistors (sg13_lv, schematic),
simulated in ngspice. Nothing is drawn yet; the model, the code-assembly logic and the datasheet
come later. What is not met or not built is listed in `signoff/pending`, which CI prints.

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
 EVENT ─►[START latch]─┬─► R1 ─ R2 ─ R3 ─ R4 ─┬─ R5 ─►[dummy mux, dummy gate]─► STARTV ─► Vernier slow cells
                       │                      └─ ARM
                       └─►[tap sampler, T0…T7]─► CT[7:0] ─►[decode ─► select latch (ARM) ─► 8:1 mux ─► STOP gate]─► STOP ─► Vernier fast cells
                          [sequencer: DONE ─► CAPTURE ─► CLR ─► READY; timeout]        arbiters ─► FT[9:0]
 T0, T4 ─► output buffers ─► TZ, TH (the code's time origin and its half-period copy)
```

Code equation: F = ones in FT after bubble correction; c = (j − 6) mod 8 with j the tap SEL names;
v = 8c + 7 − F = floor(t/LSB), t the event's time after the TZ edge; CODE = v mod 64, BORROW = (v < 0).

## Results

Schematic (no layout yet), typical corner (tt, 1.2 V, 27 °C) unless a row says otherwise. Each
figure names the run that made it. CI runs every bench at all four corners and the mismatch
samples; those figures are in CI's log and in build/signoff/konvernier/report.json.

RESULTS_TABLE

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
| tools/ | review.py (design-review runs), spice2sch.py (laid out the first cut of each schematic) |
| signoff/ | konvernier.toml (benches, cells), konvernier.limits.toml (the locked limits), pending |
| docs/ | error-budget.md, review.md, failures.md |
| tests/ | pytest tests; tests/cases/ the inputs the project writes |
