# konvernier review table

Every finding of "konvernier design review" (O1–O5, L1–L5, B1–B5) and every case of the second
review of the plan (issue 4, cases 1–4), with the test or run that keeps it, its status, and the
run that showed it. Runs: a signoff bench (`signoff sim signoff/konvernier.toml BENCH --corner tt`,
or CI's `signoff run`), a make target of the whole circuit at typical (`make review-RUN`,
tools/review.py), or a pytest test (`make check`). "Not built yet" names the issue that brings it.
Status words: **met** (the run showed it holds), **missed** (the run showed it does not; on
signoff/pending where it is a locked row), **open** (no run yet), **not built yet**.

## Findings of the design review

| finding | test or run that keeps it | status | run that showed it |
|---|---|---|---|
| O1 sampler offset sign | `make review-o1`: 16 events in 2 ps steps across the seam between coarse segments 3 and 4; codes continuous across it, δs referred to the Vernier (15.6 ± 10 ps). Every corner: next issue | missed at tt, in part: the first conversion runs showed the finding again (the sampler, clocked by the START latch, saw the taps 81 ps late against the Vernier; docs/failures.md) and the sampler is now clocked by R1's tap. review-o1 then crossed the seam (c from 3 to 4 between t = 270.6 and 272.6 ps after TZ) with codes 31, 31 before it and 30, 30, 30, 31 after: the residue right after the seam reads 9 fine codes, one more than the tap spacing allows, a step of −1 LSB (DNL ≈ −1 LSB at that seam at tt). The run's own δs figure is wrong for a sampler clocked by R1 (it printed 80.6 ps against the wrong tap edge) and is not used. On signoff/pending (review_o1_delta_s) | convert, tt (first runs); review-o1, tt |
| O2 dummies ahead of the first counted stage | convert bench: code_error_lsb ≤ 1 at tt; each event's v printed against floor(t/LSB) | missed at tt: code error 2.18 LSB (the first cut, with another cell, read 0.63); the Vernier's step falls along the line and START's path moves with the event's phase (signoff/pending, code_error_typical) | convert, tt (CI run of the gated sampler) |
| O3 one start-up rule for both DLLs | lock bench, both rails, every corner (fast_lock, slow_lock rows); masks per instance (fast: reference only; slow: both) | missed at tt from rail 1: fast 64 / 120 cycles, slow 75 / 149 cycles from rails 0 / 1 (the first cut read 45 / 75 and 61 / 91); other corners on signoff/pending | lock, tt, time step limited to 5 ps (scratch) |
| O4 model's time origin | model_agreement row at every corner | not built yet (the model, a later issue) | — |
| O5 period boundary is TZ's | `make review-o5`: events at TZ −2.5 … +2.5 LSB; codes 62, 63, 0, 1 and BORROW placing each event within 1.5 LSB of its time | missed at tt: the eight events around a TZ edge were coded 11 to 16, not 62, 63, 0, 1; the code's zero lies ~14 LSB (~219 ps) before the TZ edge, because TZ is tap 0 through an output buffer (104 ps behind the sampler's tap 0) while the code counts from the cells' edges (62 ps of tap buffer and R1's 19 ps before that tap). Codes were continuous and BORROW never set. On signoff/pending (tz_time_origin) | review-o5, tt |
| L1 loop gain at a rail | range bench: fast/slow_lock_position and fast/slow_least_gain_ns_per_v (own figures); lock rows from both rails | in part: the lock positions are met at the four corners (R2); the least-gain figures (0.13 and 0.15 ns/V near the top rail at tt) are the first cut's and were not read again; from rail 1 at tt neither DLL locks within 100 cycles (O3) | range (first cut; CI run of the gated sampler); lock, tt, 5 ps step (scratch) |
| L2 EVENT qualification | `make review-l2`: a second EVENT 1.5 ns after the first, and a 6 ns EVENT: three conversions for four EVENT edges, the first code unchanged | met at tt: 3 CAPTURE edges for 4 EVENT edges; the second EVENT had no conversion; the first, the 6 ns and a later EVENT at the same phase coded 32, 32, 33 | review-l2, tt |
| L3 metastable sampler | `make review-l3`: EVENT at the sampler's balance point in 0.5 ps steps: every code valid and the 13 codes within 2 LSB | met at tt: 13 events over 6 ps all valid, coded 42 and 43 (the sweep was placed by TZ, so it sat near a fine-code threshold rather than on the coarse decision point; see O5) | review-l3, tt |
| L4 short RSTN pulse | `make review-l4`: from rail 1, a 0.2 ns RSTN pulse after lock; both DLLs back within 4 ps in ≤ 100 cycles | met at tt: both DLLs within 4 ps 3 cycles after the restart, +1.15 ps (fast) and −0.39 ps (slow) at the end of the run. (The run's first analysis paired edges by index across the restart and read a 1000 ps slip; it now takes each line-end edge against the nearest reference edge, which cannot see a whole-period slip; none can occur inside the bounded delay range, 0.758-1.248 periods at tt by the range bench) | review-l4, tt |
| L5 dump node at ss_cold | cp bench: dump_error_mv (≤ 5 mV) and updn_mismatch_pct (≤ 3 %) over 0.25–0.95 V, own figures at every corner | met at tt: 1.64 mV, 0.59 %; ss_cold: CI's run | cp, tt (signoff run before this submission) |
| B1 seam DNL | dnl, dnl_mismatch rows (model); lock bench prints e_f and e_s | e_f −3.48 / −2.78 ps, e_s −3.68 / −3.23 ps at tt (rails 0 / 1): inside the 4 ps row, over the budget's 1 ps; DNL not built yet (model) | lock, tt, time step limited to 5 ps (scratch) |
| B2 matching sizing | delay-cell mismatch run printing σ(delay)/delay | not built yet (next issue: corners and mismatch); first-cut starving devices are 1–2 um², far below the 80–100 um² that B2 asks (see case 3) | — |
| B3 loop gain from I_cp and C_loop | lock rows, every corner, both rails; I_cp/C_loop = 50 uA / 0.25 pF = 200 V/us in dll | missed at tt: fast 120 cycles, slow 149 cycles from rail 1 (budgets 45 and 70, row 100) | lock, tt, time step limited to 5 ps (scratch) |
| B4 sampler and decoder settle against ARM | convert bench: sel_margin_ps, ARM less the last SEL edge ([[goal]] ≥ 100 ps, the plan's 400 ps against ARM at 500 ps), sel_settle_ps and arm_after_start_ps | met at tt (202.1 ps) and ff_cold (310.7 ps); missed at ss_hot (81.2 ps) and ss_cold (86.4 ps), the project's row sel_margin, on signoff/pending. The first cut read −74.3 ps at tt | convert, 4 corners (CI run of the gated sampler) |
| B5 line power counted at half | cell bench: energy_fj, power_mw of one sized delay cell (the project's row cell_power ≤ 0.13 mW); analog_power row | cell_power met at the four corners (not on signoff/pending); analog power missed at tt, 4.25 mW against 4 mW (the first cut read 3.05 mW) | cell, convert (CI run of the gated sampler) |

## Cases of the second review of the plan (issue 4)

| case | what was done | status | run |
|---|---|---|---|
| 1 BORROW makes the pixel counter 1 ns wrong before a TZ edge | Held, by reading: with the plan's rule (copy by CODE's MSB, subtract BORROW) an event 10 ps before TZ edge N reads period N−2. The rule for the pixel counter is now the second review's: the TZ copy for codes 16–47, the TH copy otherwise, one added for codes 0–15, BORROW never subtracted; both copies are latched on their own edges (TZ↑, TH↑). It belongs to the code assembly and the datasheet, which are not built yet; review-o5 shows the codes and BORROW that it uses | not built yet (on signoff/pending) | review-o5 (codes and BORROW) |
| 2 mux input skew missing from the DNL budget | Held: the error budget now carries a mux-skew term (≤ 0.6 ps σ between neighbouring inputs; worst seam 0.56 LSB). The nominal STOP latency over the eight inputs spread 0.8 ps (241.7–242.5 ps, phase-select block run at tt, ideal taps). The event-path run that converts one event in each coarse segment and takes each tap's position at the Vernier's STOP input, at every corner and sample, comes with the model | still open (on signoff/pending) | — |
| 3 starving area against lock time and power | Held, by the first cut: with 4 um / 0.26 um N and 8 um / 0.26 um P starving devices the VBN/VBP nodes carry ~1 pF and ~2 pF and the loops lock (lock bench); the plan's 90 um² devices would be ~45× that. Matching is therefore not met by area in this cut; the next issue carries it in parts that load the switched and loop nodes little (degeneration resistors, a fixed-current share on a static bias), shown on one cell for σ, range, lock and power together | still open (on signoff/pending) | lock, cell (tt) |
| 4 the LSB fit across a seam passes a 20 % wrong LSB | Held: tests/test_figures.py::test_lsb_fit_ignores_a_seam_step builds the case (true LSB +20 %, a 1.6-code seam step) and shows a single straight line reading it inside ±15 %. Fixed: lsb_fit_ps is now one common slope with an intercept for each coarse segment (the tap SEL names); the test shows it returns the true 18.75 ps. The ±15 % limit is unchanged | fixed | make check |

## Findings of the review of the first cut (issue 6, R1–R10)

Runs named here are this issue's CI run (`.ci/run` on a clean clone, `signoff run` on both
configurations) unless said otherwise.

| finding | test or run | status | run |
|---|---|---|---|
| R1 cell matching | cell bench: sigma over 10 mismatch samples of each cell's delay offset, each edge; rows dll_cell_sigma_rise/fall (≤ 1 %), vernier_cell_sigma_rise/fall (≤ 0.6 %) | missed: 6.17 / 5.44 % (DLL cell), 4.32 / 3.07 % (Vernier cell); the cells have not been resized for matching (signoff/pending) | cell, tt |
| R2 range moves with the corner | range bench, every corner: range rows and fast/slow_lock_position (0.15 … 0.85) | met: fast 0.674 … 1.222, slow 0.683 … 1.237; lock positions 0.349 … 0.734 | range, 4 corners |
| R3 LSB fit | lsb_fit from the arbiter leads; tests/test_figures.py (ideal quantizer at many placements, seam step) | met in the tests (`make check`, 39 passed); the row itself is missed at ff_cold (12.84 ps) and under mismatch (signoff/pending) | make check; convert |
| R4 short RSTN sticks the event path | an event-path run with that pulse | open: a scratch script only, not yet a bench (signoff/pending, event_bench) | — |
| R5 replica loop stability | cp bench: both loops broken by Middlebrook at 15 VCTRL points, VCTRL floating and held; row cp_buffer_stability (≥ 60°) on the worse loop | met: 71.0° (ff_cold) … 78.2° | cp, 4 corners |
| R6 dead time past 8 ns | EVENT to READY, normal and timeout paths | open: 6.2–6.5 ns at tt in a scratch event-path run only (signoff/pending, event_bench) | — |
| R7 gentle benches | wire loads from the drawn line's extraction on the DLL lines; the cp bench over the window with the loop capacitor | in part: REF and EVENT are still ideal sources | cp; lock |
| R8 schematics not drawn | every leaf in xschem/ drawn with wires: the PFD and start-up built from drawn gate leaves (gate_tg, gate_pfdflop, gate_dffr); arbiter, charge_pump, cp_buffer and out_buffer redrawn from their label grids, each netlisting to the same circuit (netgen: circuits match uniquely against the label-grid netlists, devices and properties) | met; the logic-like levels (tap_sampler, phase_select, sequencer, start_latch) stay short SPICE levels built from the gate leaves, as the issue allows | make (xschem netlisting), netgen |
| R9 review runs cannot fail | tools/review.py returns 1 when a run prints FAIL; the Makefile's review targets keep that status through `tee` | fixed in code; not run this issue; L3 not re-run at the decision point | — |
| R10 CI time | CI's wall time printed at its end | missed: 67 min on 8 cores against the 30-minute aim (clean clone of e725936, nothing else running; 109 min for the gated-sampler commit with helper studies sharing the machine) | CI |
