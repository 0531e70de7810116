* pfd: tri-state phase-frequency detector of a konvernier DLL, built from gate leaves.
* Two gate_pfdflop set on A and B rising; each flop's X node is discharged by a stack of its own
* Q and the other flop's Q, so both clear within three gate delays of the later Q (no separate
* reset gate). RST (the start-up control's PRST) holds both cleared. Each side drives its pump
* pair from Q through two equal-delay paths, INV-INV (UP, DN) and TG-INV (UPB, DNB), tied by
* weak cross-coupled inverters so each complementary pair crosses together; the pump's switch
* drivers load the four outputs alike. Reset pulse and static offset: benches/pfd.sp.
.subckt pfd A B RST UP UPB DN DNB VDD VSS
* flops: 1u/2u base (the flop scales its devices from it)
xfu A qd RST qu qbu VDD VSS gate_pfdflop wn=1u wp=2u l=0.13u
xfd B qu RST qd qbd VDD VSS gate_pfdflop wn=1u wp=2u l=0.13u
* UP side: first inverter of the INV-INV path, then the output stages (drive the pump's 4u/2u switch drivers)
xiu qu iu VDD VSS gate_inv wn=1u wp=2u l=0.13u
xou iu UP VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
* TG matched to xiu's delay (its P wider: the P half passes the rising edge)
xtu qu tu VDD VSS gate_tg wn=1u wp=1.5u l=0.13u
xbu tu UPB VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
* aligners: 1/5 of the output stages, so they pull a lagging output without fighting the driver
xau UP UPB VDD VSS gate_inv wn=0.3u wp=0.6u l=0.13u
xav UPB UP VDD VSS gate_inv wn=0.3u wp=0.6u l=0.13u
* DN side: the same
xid qd id VDD VSS gate_inv wn=1u wp=2u l=0.13u
xod id DN VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
xtd qd td VDD VSS gate_tg wn=1u wp=1.5u l=0.13u
xbd td DNB VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
xad DN DNB VDD VSS gate_inv wn=0.3u wp=0.6u l=0.13u
xae DNB DN VDD VSS gate_inv wn=0.3u wp=0.6u l=0.13u
.ends pfd
