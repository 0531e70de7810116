# konvernier error budget

The project's allocation of every error term against the specification's linearity and accuracy
rows ("konvernier — specification", binding rows) and the DLLs' static phase errors. It starts
from "konvernier architecture", section 5, and the design review's findings B1 (seam DNL) and B2
(matching). LSB = Tref/64 = 15.625 ps. Each term names the block it comes from and the run that
measures it; "not built yet" marks a run that a later issue brings (the model, the mismatch runs
of single blocks). No figure in this page is a measurement unless it names its run.

## 1. What each row sees

| row (limit) | what enters it |
|---|---|
| dnl, dnl_mismatch (0.6 LSB) | the worst code width: seams (section 2) and inside a segment (one Vernier stage's scatter) |
| inl, inl_mismatch (1.0 LSB) | tap positions (fast-line cell scatter, e_f) and the running sum of Vernier stages |
| rms_error (0.8 LSB; stretch 0.5) | quantization 0.29 LSB, DNL/INL spread, jitter |
| code_error (1 LSB tt, 2 LSB corners) | the 12 events around the 3→4 seam: that seam's DNL, the fine LSB's gain, arbiter offsets; the common offset is removed by the definition |
| lsb_fit (±15 %) | the fine LSB = Ts − Tf: e_s, δ (Vernier cell against DLL cell), LSB gain of the slow/fast biases; the seam step no longer enters (the fit has one intercept per coarse segment) |
| fast/slow_phase_error (±4 ps) | PFD and mask path skew, pump UP/DN mismatch × PFD reset time, dump-node error, leakage on VCTRL |

## 2. Seam DNL

At a coarse seam the code width is the tap spacing less eight consecutive Vernier stages:

    DNL_seam = (Tf_tap − Σ8 Δk + 7/8·e_s ± e_f + 8·LSB·δ) / LSB

with e_s, e_f the DLLs' static phase errors (e_f only at seams 1→2 and 7→0, where the selected
edge belongs to the next reference period) and δ the common delay offset of the Vernier cells
against the DLL cells. dnl_mismatch sees 10 samples × 8 seams: the random part is held to 3.5σ.

| term | allocation | LSB at the seam | comes from | measured by |
|---|---|---|---|---|
| σ of one delay cell, switch scatter included | ≤ 0.25 % of its delay | (enters all below) | delay_cell starving devices (B2) | delay-cell mismatch run printing σ(delay)/delay: not built yet (next issue) |
| σ of one Vernier stage (two cells, arbiter offset) | ≤ 0.5 ps | ≤ 0.1 (3.5σ) inside a segment | delay_cell ×2, arbiter | Vernier-line run at the locked biases (model parameters): not built yet |
| σ of a seam (8 stages, one tap spacing, each DLL's cell mean) | ≤ 1.7 ps | ≤ 0.38 (3.5σ) | fast_line, vernier_line | model from the Vernier-line and DLL runs: not built yet |
| mux input skew, neighbouring inputs (second review, case 2) | ≤ 0.6 ps σ | ≤ 0.13 (3.5σ, root-sum-square with the seam σ: 1.8 ps total) | phase_select mux and STOP gate | event-path run converting one event in each coarse segment, tap positions taken at the Vernier's STOP input: not built yet |
| e_s | ≤ 1 ps | ≤ 0.06 | dll (slow): PFD, pump, buffer | lock bench, slow_phase_error_ps |
| e_f | ≤ 1 ps | ≤ 0.06, at seams 1→2 and 7→0 | dll (fast) | lock bench, fast_phase_error_ps |
| δ, Vernier cell against DLL cell | ≤ 0.3 % | ≤ 0.03 | wire loads of the drawn Vernier cell | extracted Vernier line against the schematic DLL cell: next issue |
| **worst seam DNL** | **≤ 0.56 LSB** | row 0.6 | | dnl, dnl_mismatch (model) |

The plan's 0.53 LSB worst seam grows to 0.56 LSB once the mux-skew term of the second review
(case 2) is counted; it still closes under the 0.6 LSB row, with 0.04 LSB left. If the first
mux-skew run shows σ above 0.6 ps, the seam σ target of 1.7 ps must shrink with it.

## 3. The sampler offset δs

δs, the sampler's decision time after the START latch's edge, referred to the Vernier: 15.6 ± 10 ps
at every corner and 3σ. Inside the overlap (fine codes 9 and 10 absorb δs ∈ [0, 2 LSB]) it costs
no code error; outside it a code jumps by 8 LSB. Comes from tap_sampler's clock buffer and the
START latch. Measured by the O1 run (an event swept across a tap edge, docs/review.md).

## 4. Noise and ripple

| term | allocation | LSB (rms) | comes from | measured by |
|---|---|---|---|---|
| Vernier and START jitter, tap jitter | ≤ 1.5 ps rms | ≤ 0.1 | delay_cell, start_latch, arbiter | .noise of one delay cell, labelled an estimate: not built yet (model) |
| control ripple at any tap | ≤ 0.3 ps | ≤ 0.02 | charge_pump, cp_buffer, loop cap | lock bench (tap-edge spread over the last 20 cycles): not built yet as its own figure |
| **total rms, quantization (0.29) included** | **≈ 0.35 LSB** | row 0.8, stretch 0.5 | | rms_error (model) |

## 5. INL

Tap positions (each fast cell's scatter, e_f) and the partial Vernier sums inside a segment: ≤ 0.4
LSB against the row's 1.0 LSB. Comes from fast_line and vernier_line; measured by the model from
the DLL lock run's tap positions and the Vernier-line run (not built yet).

## 6. LSB fit and code error

The fitted fine LSB takes one common slope with an intercept for each coarse segment, so a seam
step does not move it (second review, case 4: with a single straight line a +20 % fine LSB read
−9 %). What is left is the fine LSB's own gain:

| term | allocation | comes from | measured by |
|---|---|---|---|
| e_s: slow DLL's lag behind tap 9 | ≤ 1 ps → LSB gain ≤ 0.8 % | dll (slow) | lock bench |
| slow/fast bias ratio (8/9 by the delay_bias's ninth diode unit) | ≤ 2 % | delay_bias | range bench (locked points) and convert's lsb_fit_ps |
| δ (extracted Vernier cell against schematic DLL cell) | ≤ 0.3 % | Vernier layout | next issue |
| events disturbing the shared bias nodes | ≤ 3 % | delay_bias, VBN/VBP decoupling | convert's lsb_fit_ps (whole circuit) |
| **fine LSB error** | **≤ 6 %** | row ±15 % | lsb_fit, lsb_fit_mismatch |

Code error at typical (row 1 LSB; the ideal quantizer gives 0.5 after the offset is removed): the
3→4 seam's DNL (≤ 0.3 LSB for one seam at 2σ), the fine LSB's gain over the eight codes of the
sweep (≤ 0.5 LSB for 6 %), arbiter resolution near a threshold (≤ 0.1 LSB).

## 7. Static phase error of each DLL (row ±4 ps, allocation ≤ 1 ps each)

| term | allocation | comes from | measured by |
|---|---|---|---|
| PFD UP/DN path skew and mask-path skew (AM against BM) | ≤ 0.3 ps | pfd, startup | pfd and startup block runs at tt with ideal inputs (0.00 ps and 0.14 ps); lock bench |
| pump UP/DN mismatch × PFD reset time | ≤ 0.5 ps (3 % × 164 ps = 4.9 ps worst: see below) | charge_pump | cp bench updn_mismatch_pct |
| dump-node error | ≤ 5 mV | cp_buffer | cp bench dump_error_mv |
| tap-buffer load difference T0 against T8 (S8 against T9) | ≤ 0.3 ps | fast_line, konvernier (dummy loads) | lock bench |

The PFD's reset pulse came out at 164 ps (the plan's target was 40 ps): both pump currents then
run 164 ps a cycle in lock, so the pump's UP/DN mismatch must stay under 0.6 % (1 ps) rather than
the plan's 3 %; the cp bench gives 0.59 % at tt (17.8 % at ss_hot near 0.95 V: open).

## 8. Power (row 4 mW at typical)

| block | allocation (mW) | measured by |
|---|---|---|
| fast line: start cell, 9 cells, tap buffers and their loads | 1.3 | delay-cell energy per cycle (B5 run), convert's analog_power_mw |
| slow line (8 cells) | 1.1 | as above |
| delay_bias ×2, bias_mirror | 0.3 | convert's analog_power_mw |
| PFD, pump and buffer ×2 | 0.4 | convert's analog_power_mw |
| event path, sampler, selector, sequencer; Vernier per event | 0.5 | convert's analog_power_mw |
| total (row 4.0) | 3.6 | convert, analog_power_mw at tt |
