* startup: anti-false-lock start-up control of a konvernier DLL, built from gate leaves.
* RSTN low (any width >= 0.2 ns) clears the shift register S1..S3 at once (gate_dffr, D of S1 = 1),
* clocked on REF falling edges while EN is low; EN is a flop on REF falling edges with D = S3, so EN
* falls and rises only on REF falling edges and stays low about three REF cycles after RSTN returns
* high. Once locked nothing here is clocked but EN's flop: the register's clock is REF nor EN (it
* stops when EN rises, S1..S3 all 1; RSTN clears them and EN's flop, still clocked, then drops EN
* on a REF falling edge, which restarts it), and each mask flop's clock is its input nor QA (it stops
* once QA is set). 1 GHz clocking of five flops is estimated at ~0.1 mW with both DLLs (not
* measured apart: with the sampler's change, 0.51 mW less at tt).
* LG = REF and EN opens the line gate; PRST = not EN holds the PFD cleared, and EN low clears the masks.
* First-edge masks: AM = A and (QA or not MASKA), QA a flop on A's falling edge (D = 1) cleared while
* EN is low, so with MASKA = 1 the first A pulse after EN rises is blocked; B, MASKB, BM the same.
* A -> AM and B -> BM are the same two gates (A on the NAND's fast input), sized alike.
.subckt startup RSTN REF A B MASKA MASKB EN LG AM BM PRST VDD VSS
* REF falling edges clock the register while EN is low: sck = REF nor EN drives three flop clocks
* (the stacked PMOS at 2u: a rising edge within ~60 ps of REF's fall; only start-up timing rides on it)
xsk REF EN sck VDD VSS gate_nor2 wn=0.5u wp=2u l=0.13u
xs1 VDD sck RSTN s1 s1b VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
xs2 s1 sck RSTN s2 s2b VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
xs3 s2 sck RSTN s3 s3b VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
* refb clocks EN's flop alone
xrb REF refb VDD VSS gate_inv wn=0.5u wp=1u l=0.13u
* EN's flop is not cleared by RSTN: EN only changes on a REF falling edge
xen s3 refb VDD enq enqb VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
* PRST drives the PFD's RST; EN drives the line gate, the masks' clears and the port
xpr enq PRST VDD VSS gate_inv wn=1u wp=2u l=0.13u
xeo PRST EN VDD VSS gate_inv wn=1.2u wp=2.4u l=0.13u
* line gate LG = REF and EN: REF on the NAND's fast input; LG drives the start cell's gate
xlg REF EN lgb VDD VSS gate_nand2 wn=1.6u wp=1.6u l=0.13u
xlo lgb LG VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
* A mask: QA set on A's falling edge, cleared while EN is low; kea = QA or not MASKA
* the mask flop's clock ab = A nor QA: A's falling edge until QA is set (0.9 um on A, as the inverter it replaced)
xia A qa ab VDD VSS gate_nor2 wn=0.3u wp=0.6u l=0.13u
xma VDD ab EN qa qab VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
xka qab MASKA kea VDD VSS gate_nand2 wn=0.5u wp=0.5u l=0.13u
* A -> AM: on the DLL's phase path, so wider than logic (2u stack, 1.5u/3u driver into the PFD's flop)
xga A kea amb VDD VSS gate_nand2 wn=2u wp=2u l=0.13u
xoa amb AM VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
* B mask and B -> BM: the same
xib B qb bb VDD VSS gate_nor2 wn=0.3u wp=0.6u l=0.13u
xmb VDD bb EN qb qbb VDD VSS gate_dffr wn=0.5u wp=1u l=0.13u
xkb qbb MASKB keb VDD VSS gate_nand2 wn=0.5u wp=0.5u l=0.13u
xgb B keb bmb VDD VSS gate_nand2 wn=2u wp=2u l=0.13u
xob bmb BM VDD VSS gate_inv wn=1.5u wp=3u l=0.13u
.ends startup
