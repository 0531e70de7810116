* dlls_loaded: dlls with the tap loads the rest of konvernier puts on its taps, for the benches that
* run the DLLs alone (lock, and the lock half of convert): the event path and the Vernier idle in those
* runs and only load the taps and the biases' 10 kOhm copies, outside the loops' dynamics.
* T0S..T7 carry a sampler latch's input (as a 2u/3u gate), a mux NAND's input (as a 1.5u/1.5u gate)
* and an output buffer; T0 and T8 the PFD (inside dll) and an output buffer; every tap 4 fF of wire
* (estimate: 40 um of M2 at 0.1 fF/um to the sampler and mux rows).
.subckt dlls_loaded VDDA VSSA REF IBIAS RSTN VCF VCS T0 T0S T8 T9 S8
xd VDDA VSSA REF IBIAS RSTN VCF VCS T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 S8 VBNFV VBPFV VBNSV VBPSV dlls
xlsT0S T0S LST0S VDDA VSSA gate_inv wn=2u wp=3u
xlmT0S T0S LMT0S VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT1 T1 LST1 VDDA VSSA gate_inv wn=2u wp=3u
xlmT1 T1 LMT1 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT2 T2 LST2 VDDA VSSA gate_inv wn=2u wp=3u
xlmT2 T2 LMT2 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT3 T3 LST3 VDDA VSSA gate_inv wn=2u wp=3u
xlmT3 T3 LMT3 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT4 T4 LST4 VDDA VSSA gate_inv wn=2u wp=3u
xlmT4 T4 LMT4 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT5 T5 LST5 VDDA VSSA gate_inv wn=2u wp=3u
xlmT5 T5 LMT5 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT6 T6 LST6 VDDA VSSA gate_inv wn=2u wp=3u
xlmT6 T6 LMT6 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlsT7 T7 LST7 VDDA VSSA gate_inv wn=2u wp=3u
xlmT7 T7 LMT7 VDDA VSSA gate_inv wn=1.5u wp=1.5u
xlbT0S T0S LBT0S VDDA VSSA out_buffer
xlbT0 T0 LBT0 VDDA VSSA out_buffer
xlbT1 T1 LBT1 VDDA VSSA out_buffer
xlbT2 T2 LBT2 VDDA VSSA out_buffer
xlbT3 T3 LBT3 VDDA VSSA out_buffer
xlbT4 T4 LBT4 VDDA VSSA out_buffer
xlbT5 T5 LBT5 VDDA VSSA out_buffer
xlbT6 T6 LBT6 VDDA VSSA out_buffer
xlbT7 T7 LBT7 VDDA VSSA out_buffer
xlbT8 T8 LBT8 VDDA VSSA out_buffer
cwT0S T0S VSSA 4f
cwT0 T0 VSSA 4f
cwT1 T1 VSSA 4f
cwT2 T2 VSSA 4f
cwT3 T3 VSSA 4f
cwT4 T4 VSSA 4f
cwT5 T5 VSSA 4f
cwT6 T6 VSSA 4f
cwT7 T7 VSSA 4f
cwT8 T8 VSSA 4f
cwT9 T9 VSSA 4f
cwS8 S8 VSSA 4f
.ends dlls_loaded
