* fast_line: the splitter, the start cell (two delay_cells in parallel: doubled drive) and F1..F9.
* The line gate's output LG enters single-ended; a gate_inv gives its complement, so the start
* cell receives the pair every cell needs (its keeper aligns the one-inverter skew, which is common
* to every tap). The start cell drives F1 and S1 (O0P/O0N), hence its double width; F9 drives a
* cell input pair (two gates) so that it sees the same load as every counted cell. Taps are the cells' tap-buffer
* outputs. The start cell's two halves give two copies of tap 0: T0S, loaded like T1..T7 (sampler,
* mux, an output buffer), for the sampler and TZ; and T0, loaded like T8 (a PFD input and an output
* buffer), for the fast PFD. So the PFD compares two equally loaded taps, and the sampled taps are
* equally loaded among themselves.
.subckt fast_line LG O0P O0N T0 T0S T1 T2 T3 T4 T5 T6 T7 T8 T9 VBN VBP VDD VSS
* splitter: 2u/4u, drives the two start cells' INN like LG drives their INP
xsp LG LGN VDD VSS gate_inv wn=2u wp=4u
xs0a LG LGN O0P O0N T0S VBN VBP VDD VSS delay_cell
xs0b LG LGN O0P O0N T0 VBN VBP VDD VSS delay_cell
xf1 O0P O0N O1P O1N T1 VBN VBP VDD VSS delay_cell
xf2 O1P O1N O2P O2N T2 VBN VBP VDD VSS delay_cell
xf3 O2P O2N O3P O3N T3 VBN VBP VDD VSS delay_cell
xf4 O3P O3N O4P O4N T4 VBN VBP VDD VSS delay_cell
xf5 O4P O4N O5P O5N T5 VBN VBP VDD VSS delay_cell
xf6 O5P O5N O6P O6N T6 VBN VBP VDD VSS delay_cell
xf7 O6P O6N O7P O7N T7 VBN VBP VDD VSS delay_cell
xf8 O7P O7N O8P O8N T8 VBN VBP VDD VSS delay_cell
xf9 O8P O8N O9P O9N T9 VBN VBP VDD VSS delay_cell
* F9's load: a cell's input pair, that is two gate_inv of the cell's switch sizes (1u/2u) on O9N and
* O9P (replica rule: every counted cell drives one cell input pair); their outputs stand for the next
* cell's outputs in F9's wire load (a dummy cell, switching at 1 GHz, cost 0.09 mW for the same load)
xfda O9N ODP VDD VSS gate_inv wn=1u wp=2u
xfdb O9P ODN VDD VSS gate_inv wn=1u wp=2u
* estimated wire loads on each net pair between cells (spice/dll_wire_loads.spice: the drawn Vernier
* cell's inter-unit wiring, so that the line cells carry what the Vernier cells carry: delta small)
xwO0 O0P O0N O1P O1N VSS dll_wire_load
xwO1 O1P O1N O2P O2N VSS dll_wire_load
xwO2 O2P O2N O3P O3N VSS dll_wire_load
xwO3 O3P O3N O4P O4N VSS dll_wire_load
xwO4 O4P O4N O5P O5N VSS dll_wire_load
xwO5 O5P O5N O6P O6N VSS dll_wire_load
xwO6 O6P O6N O7P O7N VSS dll_wire_load
xwO7 O7P O7N O8P O8N VSS dll_wire_load
xwO8 O8P O8N O9P O9N VSS dll_wire_load
xwO9 O9P O9N ODP ODN VSS dll_wire_load
.ends fast_line
