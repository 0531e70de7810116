* slow_line: S1..S8, driven by the fast line's start cell (O0P/O0N), on the slow DLL's bias.
* S8 drives a cell input pair (two gates) so that it sees the same load as every counted cell.
.subckt slow_line O0P O0N S1 S2 S3 S4 S5 S6 S7 S8 VBN VBP VDD VSS
xs1 O0P O0N P1P P1N S1 VBN VBP VDD VSS delay_cell
xs2 P1P P1N P2P P2N S2 VBN VBP VDD VSS delay_cell
xs3 P2P P2N P3P P3N S3 VBN VBP VDD VSS delay_cell
xs4 P3P P3N P4P P4N S4 VBN VBP VDD VSS delay_cell
xs5 P4P P4N P5P P5N S5 VBN VBP VDD VSS delay_cell
xs6 P5P P5N P6P P6N S6 VBN VBP VDD VSS delay_cell
xs7 P6P P6N P7P P7N S7 VBN VBP VDD VSS delay_cell
xs8 P7P P7N P8P P8N S8 VBN VBP VDD VSS delay_cell
* S8's load: a cell's input pair (two gate_inv of the cell's switch sizes), as after F9
xsda P8N PDP VDD VSS gate_inv wn=1u wp=2u
xsdb P8P PDN VDD VSS gate_inv wn=1u wp=2u
* estimated wire loads on each net pair between cells (spice/dll_wire_loads.spice)
xwP1 P1P P1N P2P P2N VSS dll_wire_load
xwP2 P2P P2N P3P P3N VSS dll_wire_load
xwP3 P3P P3N P4P P4N VSS dll_wire_load
xwP4 P4P P4N P5P P5N VSS dll_wire_load
xwP5 P5P P5N P6P P6N VSS dll_wire_load
xwP6 P6P P6N P7P P7N VSS dll_wire_load
xwP7 P7P P7N P8P P8N VSS dll_wire_load
xwP8 P8P P8N PDP PDN VSS dll_wire_load
.ends slow_line
