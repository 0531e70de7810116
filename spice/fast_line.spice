* fast_line: the start cell (a delay_cell of doubled width: two cells in parallel) and F1..F9.
* The start cell drives F1 and S1 (O0); F9 drives a dummy cell so it sees the same load as every
* counted cell. Taps are the cells' tap-buffer outputs. The start cell's two halves give two copies
* of tap 0: T0S, loaded like T1..T7 (sampler, mux, an output buffer), for the sampler and TZ; and
* T0, loaded like T8 (a PFD input and an output buffer), for the fast PFD. So the PFD compares two
* equally loaded taps, and the sampled taps are equally loaded among themselves.
.subckt fast_line LG O0 T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 VBN VBP VDD VSS
* start cell, half a: its tap buffer gives T0S (sampler, mux, TZ)
xs0a LG O0 T0S VBN VBP VDD VSS delay_cell
* start cell, half b: doubles the drive of O0; its tap buffer gives T0 (the fast PFD's reference)
xs0b LG O0 T0 VBN VBP VDD VSS delay_cell
xf1 O0 O1 T1 VBN VBP VDD VSS delay_cell
xf2 O1 O2 T2 VBN VBP VDD VSS delay_cell
xf3 O2 O3 T3 VBN VBP VDD VSS delay_cell
xf4 O3 O4 T4 VBN VBP VDD VSS delay_cell
xf5 O4 O5 T5 VBN VBP VDD VSS delay_cell
xf6 O5 O6 T6 VBN VBP VDD VSS delay_cell
xf7 O6 O7 T7 VBN VBP VDD VSS delay_cell
xf8 O7 O8 T8 VBN VBP VDD VSS delay_cell
xf9 O8 O9 T9 VBN VBP VDD VSS delay_cell
* dummy load cell after F9 (replica rule: every counted cell drives one cell input)
xfdum O9 ODUM TDUM VBN VBP VDD VSS delay_cell
.ends fast_line
