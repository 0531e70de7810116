# konvernier

konvernier is a timestamping TDC hard macro for the direct time-of-flight SPAD sensor on IHP SG13G2.
It turns a photon event into a 6-bit code with a 15.625 ps LSB inside each 1 ns reference period
and takes a new event every 8 ns. It is a dual-DLL Vernier: a fast DLL locks eight current-starved
cells to the 1 GHz reference (Tf = 125 ps) and a ninth cell extends the line to 1.125 ns; a slow
DLL locks its eight cells to that ninth tap (Ts = 140.625 ps), so LSB = Ts − Tf = Tref/64 from a
single clock. A flash sampler of the fast taps gives the coarse code; a phase selector hands the
residue to a ten-stage Vernier line of replica cells with symmetric arbiters.

Status: corners and mismatch are not closed. Every analog block is transistors (sg13_lv), and
every leaf schematic is drawn with wires. The Vernier line is drawn in Magic and its extraction is
simulated in every whole-circuit run. The DLL control (PFD, start-up) is built from drawn gate
leaves. The model, the code-assembly logic and the datasheet are not built yet. At tt this circuit
misses the lock row from rail 1 (fast DLL 120 cycles, slow DLL 149, against 100), the code error
(2.18 LSB against 1) and the analog power (4.25 mW against 4); at ss_hot, ss_cold and ff_cold it
misses the lock rows and codes only some of the events, and at ff, 1.08 V, 85 °C it misses the
lock rows; under mismatch it misses the phase-error, code-error and LSB rows. Every figure not met
and every part not built is listed in `signoff/pending` with the run that made it; CI prints the
list.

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

Typical corner (tt, 1.2 V, 27 °C). Runs: **CI** is `signoff run signoff/konvernier.toml` in CI on a
clean clone of the gated-sampler commit (9feb8b2: the delay cells and the Vernier line simulated
from their extraction, the other leaves from their schematics);
**lock, 5 ps** is the lock deck at tt under `signoff sim`, with its time step limited to 5 ps
(scratch runs of the same circuit, not committed). The lock deck as committed limits the step to
20 ps, which is not converged for this loop; its lock figures are in signoff/pending, marked so
(lock_deck_step).

| figure | tt | row (limit) | run |
|---|---|---|---|
| fast DLL lock from rail 0 / 1 | 64 / 120 cycles (missed from rail 1) | fast_lock (≤ 100) | lock, 5 ps |
| slow DLL lock from rail 0 / 1 | 75 / 149 cycles (missed from rail 1) | slow_lock (≤ 100) | lock, 5 ps |
| fast static phase error, rail 0 / 1 | −3.48 / −2.78 ps | fast_phase_error (±4 ps) | lock, 5 ps |
| slow static phase error, rail 0 / 1 | −3.68 / −3.23 ps | slow_phase_error (±4 ps) | lock, 5 ps |
| code error, 12 events across a seam | 2.18 LSB (missed) | code_error_typical (≤ 1 LSB) | CI |
| fitted fine LSB | 14.37 ps | lsb_fit (13.28 … 17.97 ps) | CI |
| analog power, 1 GHz, 125 M events/s | 4.25 mW (missed) | analog_power (≤ 4 mW) | CI |
| SEL settled before ARM | 202.1 ps | sel_margin, the project's row (≥ 100 ps, the plan's) | CI |
| PFD reset pulse | 122 ps (missed) | pfd_reset, the project's row (the plan's 40 ps) | CI |
| PFD and pump static offset | −1.06 ps (missed) | pfd_offset, the project's row (the error budget's 1 ps) | CI |
| line delay ranges and lock positions, pump buffer phase margin, cell power | met at the four corners (none is on signoff/pending) | range, cp, cell rows | CI |
| model agreement, DNL, INL, rms error | not built yet | model rows | — |

Other corners and the mismatch samples, the same CI run (each figure is in signoff/pending): at
ss_hot and ss_cold neither DLL locks within 100 cycles from either rail, and 8 and 4 of the 12
events are coded; at ff_cold the fast DLL takes 163 cycles from rail 0, the slow DLL 163 and 111
cycles from rails 0 and 1, and 10 of the 12 events are coded. At the crossing ff, 1.08 V, 85 °C from
rail 0 (a scratch lock run of konvernier_core with a 5 ps step) the fast DLL takes 142 cycles and
the slow DLL's error settles at −4.42 ps, outside its row (the lock deck there, with a 5 ps step:
fast 69 cycles, slow error −4.34 ps). Under mismatch at tt the code error reaches 3.20 LSB and one
of the five samples leaves an event uncoded; the fast DLL's static phase error reaches −15.8 ps
over ten samples (read with the lock deck's 20 ps step).

## Use

| pin | what |
|---|---|
| VDDA, VSSA | analog supply, 1.2 V (the corners run 1.08 and 1.32 V) |
| REF | the 1 GHz reference clock |
| IBIAS | 20 µA into the pin from the bias reference; the only value simulated |
| RSTN | reset, active low (0.2 ns or longer); the start-up control opens the lines on a REF falling edge about three cycles after RSTN rises |
| EVENT | the photon event, a rising edge; one every 8 ns |
| VCF, VCS | the fast and slow DLLs' control voltages (their loop capacitors' nodes) |
| TZ, TH | the code's time origin (tap 0 through an output buffer) and its half-period copy (tap 4) |
| SEL[7:0], CT[7:0], FT[9:0], CAPTURE | the selected tap, the sampler's thermometer, the Vernier's thermometer and the capture strobe, for the code assembly (not built yet) |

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
