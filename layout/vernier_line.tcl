# vernier_line.tcl: the Vernier line (spice/vernier_line.spice) and its unit, the delay cell
# (xschem/delay_cell.sch), drawn by hand in Magic, IHP SG13G2. Run from the project's root (`make layout`):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vernier_line.tcl
# Writes build/layout/delay_cell.gds (one unit with its rails) and build/layout/vernier_line.gds, both
# flat (drawn as cells vl_half, vl_unit, vl_arbhalf, vl_arbiter, vl_stage, vl_split, vl_line).
#
# Unit (one delay_cell). Rail A (OUTP from INN) is the left half, rail B (OUTN from INP) the same half
# mirrored about the unit's axis x = 0, so both rails see the same devices and wiring. From the axis
# out each half holds: the tap buffer's first inverter (rail B: the dummy), the keeper inverter, the
# main starved inverter; the tap buffer's second inverter sits on the axis. Rows, bottom to top: VSS
# rail (y = 0) | N starving sources | VBN gate bar | N switches | gate pads | P switches | VBP gate bar |
# P starving sources | VDD rail (y = H). The keeper cross-coupling runs in M2 as two wires that are
# each other's image under a half turn about the gap's centre: OUTP above the gap, OUTN below.
#
# Line. Column k is stage k (start dummy, stages 1-10, end dummy): the slow cell above, the fast cell
# below (the slow cell's mirror image), each two units (NU) stacked (flipped in turn so that neighbours
# share a rail), the arbiter between them; odd columns are the even ones' mirror image about the
# column axis, so an edge stays on its side of the line. Every column holds the M3 buses INN, INP (the
# cell's inputs), TAP (to the arbiter) and the VBN, VBP strips, and M5 for the arbiter outputs. Each
# unit's OUTP and OUTN are stacked from its M2 wires to M4 and reach the next column's INP and INN
# buses across about one pitch: the longer of the two climbs 1.2 um to a level of its own first (the
# next column's short track runs on the stack level), the shorter runs on past its bus so that both
# carry the same metal. STARTV and STOP each enter through a splitter (gate_inv) left of the start
# dummy, the STOP one the START one's mirror image. Supplies are M1 rails along the line (taps under
# them) strapped in M2 at both ends; VBNS, VBPS, VBNF, VBPF are M3 rails above the line (VBNF, VBPF
# also below it, joined by M4 straps at the right end); a slow cell's VBP strip and the start dummy's
# slow strips hop the inner rails in M4. FT0..FT9 leave the arbiters' Q in M5 at the top.
#
# What the line adds to a unit's nets beyond the drawn delay_cell's own wiring is the DLL lines'
# estimated wire load: tools/wire_loads.py reads it from the extraction.

# ---- device sizes, um: {W L} and, for starving sources, {W L NF} (NF fingers of W/NF, on the 5 nm grid).
# Copied from xschem/delay_cell.sch (rail A's names; rail B is drawn as rail A's mirror image, keeper
# K1 as K2's, the dummy MPD/MND as the tap buffer's first inverter MPT1/MNT1), xschem/arbiter.sch and
# the splitters' gate_inv instances in spice/vernier_line.spice. A resize that keeps the topology is an
# edit of these numbers (every position below follows from them; `need` stops the script where a size
# leaves no room); LVS (signoff/vernier_line.toml) fails while layout and schematic disagree. Then
# rerun tools/wire_loads.py: the wire loads move with the drawing.
array set P {
    MAS  {8.0 0.26 4}   MAP  {2.0 0.13}   MAN  {1.0 0.13}   MANS  {4.0 0.26 2}
    MK2S {2.0 0.26 1}   MK2P {0.6 0.13}   MK2N {0.3 0.13}   MK2NS {1.0 0.26 1}
    MPT1 {0.6 0.13}     MNT1 {0.3 0.13}   MPT2 {1.2 0.13}   MNT2  {0.6 0.13}
}
array set A {
    MPA1 {1.0 0.13}   MPX1 {1.0 0.13}   MNA1 {1.0 0.13}   MNX1 {1.0 0.13}
    MPQ  {0.6 0.13}   MNQ  {0.3 0.13}
}
set SPLIT {1.0 2.0 0.13}    ;# splitter gate_inv: wn wp l
set NU 2                    ;# units a Vernier cell (xs1, xs2 and xf1, xf2 of spice/vernier_stage.spice)
set OUT build/layout/vernier_line.gds
set OUTDC build/layout/delay_cell.gds

# ---- rules used below (sg13g2 layout rules, um)
# contact 0.16, diffusion or poly around it 0.07, contact to gate 0.11
set SDE 0.34 ;# end source/drain: 0.07 + 0.16 + 0.11
set SDM 0.38 ;# shared source/drain: 0.11 + 0.16 + 0.11
set DS 0.21 ;# diffusion spacing
set GX 0.18 ;# gate end cap
set GAP 0.70 ;# N row to P row: well edge 0.31 from either diffusion, gate pads in between

proc max {args} { tcl::mathfunc::max {*}$args }
proc min {args} { tcl::mathfunc::min {*}$args }
proc f {x} { format %.3f [expr {round($x * 200.0) / 200.0}] }
proc rect {layer x1 y1 x2 y2} {
    box values [f [min $x1 $x2]] [f [min $y1 $y2]] [f [max $x1 $x2]] [f [max $y1 $y2]]
    paint $layer
}
proc sq {layer x y h} { rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }
# via between metal n and n+1 at (x,y); 0.2 drawn, metal 0.005 around it and 0.05 at the ends along
# the lower metal's direction dl and the upper's du (v: the pad runs along y, h: along x)
proc via {n x y {dl v} {du ""}} {
    if {$du eq ""} {set du $dl}
    foreach m [list m$n m[expr {$n+1}]] d [list $dl $du] {
        if {$d eq "v"} {set ex 0.105; set ey 0.15} else {set ex 0.15; set ey 0.105}
        rect $m [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
    }
    sq via$n $x $y 0.1
}
# stacked vias from metal n1 to metal n2 with landing pads of minimum area between
proc stack {n1 n2 x y} {
    for {set n $n1} {$n < $n2} {incr n} {
        via $n $x $y h
        if {$n > $n1} {sq m$n $x $y 0.19}
    }
}
# poly pad with contact, M1 over it
proc pcpad {x y} {
    sq poly $x $y 0.15
    sq pc $x $y 0.08
    rect m1 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
}
# MOS of nf fingers, gates vertical, diffusion from (x0,y0), finger width w, length l; end caps drawn.
# skip: source/drain columns left without contact (a series node). Returns the column centres.
proc mos {type x0 y0 w l nf {skip {}}} {
    global SDE SDM GX
    if {$type eq "n"} {lassign {ndiff nfet ndc} d g c} else {lassign {pdiff pfet pdc} d g c}
    set p [expr {$l + $SDM}]
    rect $d $x0 $y0 [expr {$x0 + 2*$SDE + $nf*$l + ($nf-1)*$SDM}] [expr {$y0+$w}]
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {$x0 + $SDE + $k*$p}]
        rect $g $gx $y0 [expr {$gx+$l}] [expr {$y0+$w}]
        rect poly $gx [expr {$y0-$GX}] [expr {$gx+$l}] $y0
        rect poly $gx [expr {$y0+$w}] [expr {$gx+$l}] [expr {$y0+$w+$GX}]
    }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        set cx [expr {$x0 + 0.15 + $i*$p}]
        lappend cols $cx
        if {$i in $skip} continue
        rect $c [expr {$cx-0.08}] [expr {$y0+0.07}] [expr {$cx+0.08}] [expr {$y0+$w-0.07}]
        rect m1 [expr {$cx-0.08}] [expr {$y0+0.02}] [expr {$cx+0.08}] [expr {$y0+$w-0.02}]
    }
    return $cols
}
proc vcol {x y1 y2} { rect m1 [expr {$x-0.08}] $y1 [expr {$x+0.08}] $y2 }
proc need {cond msg} { if {![uplevel 1 [list expr $cond]]} { error "vernier_line.tcl: $msg" } }
# one inverter of the switch rows: N hanging from YNT, P standing on YPB, source column at xs,
# drain at xs + l + SDM, gate through the gap
proc inv {xs wn wp l} {
    global YNT YPB SDE
    mos n [expr {$xs-0.15}] [expr {$YNT-$wn}] $wn $l 1
    mos p [expr {$xs-0.15}] $YPB $wp $l 1
    set g [expr {$xs - 0.15 + $SDE}]
    rect poly $g $YNT [expr {$g+$l}] $YPB
    return $g
}
# gate pad at (x, YG) joined to the gate g..g+l by poly
proc gpad {x g l} {
    global YG
    pcpad $x $YG
    rect poly [min [expr {$x-0.15}] $g] [expr {$YG-0.15}] [max [expr {$x+0.15}] [expr {$g+$l}]] [expr {$YG+0.15}]
}

# ================= unit: one delay_cell ===================================================
foreach k [array names P] { lassign $P($k) dw($k) dl($k) dnf($k) }
foreach {a b} {MAP MAN MK2P MK2N MPT1 MNT1 MPT2 MNT2} {
    need {$dl($a) == $dl($b)} "$a/$b: P and N lengths differ (one poly line crosses the gap)"
}
foreach k {MAP MAN MK2P MK2N MPT1 MNT1 MPT2 MNT2} {
    need {$dw($k) >= 0.3} "$k: width under 0.3 um has no room for a contact"
}
foreach k {MAS MANS} {
    need {$dnf($k) % 2 == 0} "$k: starving fingers must be even (sources at both ends)"
    set wf($k) [expr {$dw($k) / $dnf($k)}]
    need {abs($wf($k)*200 - round($wf($k)*200)) < 1e-6} "$k: finger width W/NF off the 5 nm grid"
}
foreach k {MK2S MK2NS} { need {$dnf($k) == 1} "$k: the keeper source is drawn as one finger" }
set lm $dl(MAN); set lk $dl(MK2N); set lt $dl(MNT1); set l2 $dl(MNT2)
set lsn $dl(MANS); set lsp $dl(MAS); set lkn $dl(MK2NS); set lkp $dl(MK2S)
need {$lkn == $lkp} "keeper sources: N and P lengths differ (the tap buffer's source sits on both rail columns)"
# x, half A (x < 0), from the axis out
set hT [expr {$SDE + $l2/2.0}]                ;# tap buffer's second inverter (T2): half width
set xTs [expr {-($l2 + $SDM)/2.0}]            ;# T2 source (rails), its gate pad
set xTd [expr {-$xTs}]                        ;# T2 drain: TAP
set xtd [expr {-$hT - $DS - 0.15}]            ;# T1 drain (net10)
set xts [expr {$xtd - ($lt + $SDM)}]          ;# T1 source (rails) = keeper sources' rail column, T1 pad
set xks [expr {$xts - ($lkn + $SDM)}]         ;# keeper switch source = keeper source drain, keeper pad
set xkd [expr {$xks - ($lk + $SDM)}]          ;# keeper switch drain (OUT)
set xo [expr {$xkd - 0.30 - $DS}]             ;# main switch drain (OUT)
set mS [expr {$xo - ($lm + $SDM)}]            ;# main switch source = starving drain, main pad, IN bus
set pn [expr {$lsn + $SDM}]; set pp [expr {$lsp + $SDM}]
need {$xts - $xks >= 0.30 + $DS} "keeper switch and T1 closer than the diffusion spacing"
need {-2*($xts + 0.15) >= $DS} "keeper sources of the two halves closer than the diffusion spacing"
need {$xks - 0.15 - ($mS + [max $pn $pp] + 0.15) >= $DS} "main and keeper sources overlap"
set xAL [expr {$mS - ($dnf(MAS)-1)*$pp - 0.15}]     ;# MAS: its last drain column under mS
set xNL [expr {$mS - ($dnf(MANS)-1)*$pn - 0.15}]    ;# MANS likewise
set XL [f [expr {[min $xAL $xNL] - $DS/2}]]; set XR [f [expr {-$XL}]]
set W [f [expr {$XR - $XL}]]                       ;# unit width = column pitch
# y
set WSN [max $wf(MANS) $dw(MK2NS)]; set WSP [max $wf(MAS) $dw(MK2S)]
set WNS [max $dw(MAN) $dw(MK2N) $dw(MNT1) $dw(MNT2)]; set WPS [max $dw(MAP) $dw(MK2P) $dw(MPT1) $dw(MPT2)]
set YST [expr {0.48 + $WSN}]            ;# N starving sources hang from here, their bottom 0.33 from the VSS tap
set YNB [expr {$YST + 0.84}]            ;# VBN bar between (YST+0.18 .. YST+0.48)
set YNT [expr {$YNB + $WNS}]            ;# N switches hang from here
set YG [expr {$YNT + $GAP/2}]           ;# gate pads
set YPB [expr {$YNT + $GAP}]            ;# P switches stand on this
set YPT [expr {$YPB + $WPS}]
set YSP [expr {$YPT + 0.84}]            ;# P starving sources stand on this; VBP bar below
set H [f [expr {$YSP + $WSP + 0.48}]]   ;# unit height: VDD rail at y = H
set YVN [expr {$YST + 0.33}]; set YVP [expr {$YSP - 0.33}]     ;# bar contacts
set yn [expr {$YNB + 0.28}]; set yp [expr {2*$YG - $yn}]        ;# OUTN and OUTP wires in M2
# bar contacts and their M3 strips: VBN between T2's drain (TAP bus) and the dummy's rail column,
# VBP between T2's and T1's rail columns
set xvn [f [expr {(($xTd + 0.415) + (-$xts - 0.34)) / 2}]]
set xvp [f [expr {($xts + $xTs) / 2}]]
need {$xvn - 0.105 - ($xTd + 0.105) >= 0.21 && -$xts - 0.08 - ($xvn + 0.16) >= 0.18} "no room for the VBN contact"
need {$xvp - 0.16 - ($xts + 0.08) >= 0.18 && $xTs - 0.08 - ($xvp + 0.16) >= 0.18} "no room for the VBP contact"

load vl_half -silent
# starving sources (N top-aligned to the VBN bar, P bottom-aligned to the VBP bar)
set CN [mos n $xNL [expr {$YST-$wf(MANS)}] $wf(MANS) $lsn $dnf(MANS)]
set CP [mos p $xAL $YSP $wf(MAS) $lsp $dnf(MAS)]
mos n [expr {$xks-0.15}] [expr {$YST-$dw(MK2NS)}] $dw(MK2NS) $lkn 1
mos p [expr {$xks-0.15}] $YSP $dw(MK2S) $lkp 1
for {set i 0} {$i <= $dnf(MANS)} {incr i} {
    set x [lindex $CN $i]
    if {$i % 2 == 0} { vcol $x 0 [expr {$YST-$wf(MANS)+0.1}] } elseif {$i < $dnf(MANS)-1} { vcol $x [expr {$YST-0.1}] [expr {$YST+0.48}] }
}
if {$dnf(MANS) > 2} { rect m1 [expr {[lindex $CN 1]-0.08}] [expr {$YST+0.24}] [expr {$mS+0.08}] [expr {$YST+0.48}] }
for {set i 0} {$i <= $dnf(MAS)} {incr i} {
    set x [lindex $CP $i]
    if {$i % 2 == 0} { vcol $x [expr {$YSP+$wf(MAS)-0.1}] $H } elseif {$i < $dnf(MAS)-1} { vcol $x [expr {$YSP-0.48}] [expr {$YSP+0.1}] }
}
if {$dnf(MAS) > 2} { rect m1 [expr {[lindex $CP 1]-0.08}] [expr {$YSP-0.48}] [expr {$mS+0.08}] [expr {$YSP-0.24}] }
# switch rows: main, keeper (drain outward), T1 (the dummy in half B)
set gm [inv $mS $dw(MAN) $dw(MAP) $lm]
set gkk [inv $xkd $dw(MK2N) $dw(MK2P) $lk]
set gt [inv $xts $dw(MNT1) $dw(MPT1) $lt]
# drains through the gap; sources down/up to their starving drains or rails
foreach x [list $xo $xkd $xtd] { vcol $x [expr {$YNT-0.1}] [expr {$YPB+0.1}] }
vcol $mS [expr {$YST-0.1}] [expr {$YNT-$dw(MAN)+0.1}]
vcol $mS [expr {$YPB+$dw(MAP)-0.1}] [expr {$YSP+0.1}]
vcol $xks [expr {$YST-0.1}] [expr {$YNT-$dw(MK2N)+0.1}]
vcol $xks [expr {$YPB+$dw(MK2P)-0.1}] [expr {$YSP+0.1}]
vcol $xts 0 [expr {$YNT-$dw(MNT1)+0.1}]
vcol $xts [expr {$YPB+$dw(MPT1)-0.1}] $H
# pads: main (IN, stacked to the column's M3 bus), keeper (the other rail's OUT, from M2), T1 (this OUT, from M2)
gpad $mS $gm $lm
stack 1 3 $mS $YG
gpad $xks $gkk $lk
gpad $xts $gt $lt
rect m1 [expr {$xo-0.08}] [expr {$YG-0.1}] [expr {$xkd+0.08}] [expr {$YG+0.1}]   ;# OUT: main and keeper drains

load vl_unit -silent
box values 0 0 0 0
getcell vl_half child 0 0 parent 0 0
getcell vl_half h child 0 0 parent 0 0
# T2 on the axis; its gate from T1's drain (net10) in M1, its drain (TAP) stacked to the column's tap bus
set g2 [inv $xTs $dw(MNT2) $dw(MPT2) $l2]
vcol $xTd [expr {$YNT-0.1}] [expr {$YPB+0.1}]
vcol $xTs 0 [expr {$YNT-$dw(MNT2)+0.1}]
vcol $xTs [expr {$YPB+$dw(MPT2)-0.1}] $H
gpad $xTs $g2 $l2
rect m1 [expr {$xtd-0.08}] [expr {$YG-0.1}] $xTs [expr {$YG+0.1}]
stack 1 3 $xTd $YG
# bias bars across both halves, one contact each, stacked to the column's M3 strips
set xb [expr {$xNL + $SDE}]
rect poly $xb [expr {$YST+0.18}] [expr {-$xb}] [expr {$YST+0.48}]
set xb [expr {$xAL + $SDE}]
rect poly $xb [expr {$YSP-0.48}] [expr {-$xb}] [expr {$YSP-0.18}]
foreach x [list $xvn $xvp] y [list $YVN $YVP] {
    sq pc $x $y 0.08
    rect m1 [expr {$x-0.16}] [expr {$y-0.15}] [expr {$x+0.16}] [expr {$y+0.15}]
    stack 1 3 $x $y
}
# keeper cross-coupling and the tap buffer's input, M2: OUTP from rail A's drain along yp, down to
# T1's pad (A) and keeper K1's pad (B); OUTN its image under a half turn, along yn
foreach s {1 -1} y [list $yp $yn] {
    set x1 [expr {$s*$xo}]; set x2 [expr {-$s*$xks}]
    via 1 $x1 $y v h
    rect m2 [expr {[min $x1 $x2]-0.105}] [expr {$y-0.1}] [expr {[max $x1 $x2]+0.105}] [expr {$y+0.1}]
    foreach x [list [expr {$s*$xts}] $x2] {
        via 1 $x $YG v
        rect m2 [expr {$x-0.105}] $YG [expr {$x+0.105}] $y
    }
}
# M3 landings of the stacks long enough for the minimum area (the column's buses run over them)
foreach x [list $mS [expr {-$mS}] $xTd $xvn $xvp] y [list $YG $YG $YG $YVN $YVP] {
    rect m3 [expr {$x-0.105}] [expr {$y-0.35}] [expr {$x+0.105}] [expr {$y+0.35}]
}
# N-well: 0.31 round the outer P starving diffusion, 0.24 round the VDD tap (which runs 0.2 past the unit)
rect nwell [expr {$XL-0.44}] [expr {$YPB-0.31}] [expr {$XR+0.44}] [expr {$H+0.39}]

# ---- delay_cell alone: the unit with its own rails and taps, ports labelled on metal
proc rails {x0 x1 ys tapped} {
    # M1 supply rails at ys ({y VSS|VDD} pairs), taps under them from x0+0.3 to x1-0.3
    foreach {y kind} $ys {
        rect m1 $x0 [expr {$y-0.15}] $x1 [expr {$y+0.15}]
        if {!$tapped} continue
        if {$kind eq "VSS"} {lassign {psd psc} d c} else {lassign {nsd nsc} d c}
        rect $d [expr {$x0+0.3}] [expr {$y-0.15}] [expr {$x1-0.3}] [expr {$y+0.15}]
        rect $c [expr {$x0+0.38}] [expr {$y-0.08}] [expr {$x1-0.38}] [expr {$y+0.08}]
    }
}
proc pin {name layer x1 y1 x2 y2} { box values [f $x1] [f $y1] [f $x2] [f $y2]; label $name c $layer }
load dc_top -silent
box values 0 0 0 0
getcell vl_unit child 0 0 parent 0 0
rails [expr {$XL-0.5}] [expr {$XR+0.5}] [list 0 VSS $H VDD] 1
pin INN m3 [expr {$mS-0.1}] [expr {$YG-0.1}] [expr {$mS+0.1}] [expr {$YG+0.1}]
pin INP m3 [expr {-$mS-0.1}] [expr {$YG-0.1}] [expr {-$mS+0.1}] [expr {$YG+0.1}]
pin OUTP m1 [expr {$xo-0.08}] [expr {$YNB+0.4}] [expr {$xo+0.08}] [expr {$YNB+0.6}]
pin OUTN m1 [expr {-$xo-0.08}] [expr {$YNB+0.4}] [expr {-$xo+0.08}] [expr {$YNB+0.6}]
pin TAP m3 [expr {$xTd-0.1}] [expr {$YG-0.1}] [expr {$xTd+0.1}] [expr {$YG+0.1}]
pin VBN m3 [expr {$xvn-0.1}] [expr {$YVN-0.1}] [expr {$xvn+0.1}] [expr {$YVN+0.1}]
pin VBP m3 [expr {$xvp-0.1}] [expr {$YVP-0.1}] [expr {$xvp+0.1}] [expr {$YVP+0.1}]
pin VDD m1 [expr {$XL+0.1}] [expr {$H-0.1}] [expr {$XL+0.5}] [expr {$H+0.1}]
pin VSS m1 [expr {$XL+0.1}] -0.1 [expr {$XL+0.5}] 0.1
select top cell
flatten delay_cell
load delay_cell
file mkdir [file dirname $OUTDC]
gds write $OUTDC

# ================= arbiter =================================================================
# One half: the NAND of the mutex (A and the other half's output) and its output inverter, P row
# on the centre VDD rail (y = 0), N row under the VSS rail (y = HA). The other half is this one
# turned 180 degrees about (XC, 0), XC being the column's tap bus. Gate pads: the input at XC, the
# cross-coupled gate at XW2 where the other half's output arrives (M2), the output inverter at XW
# where this half's output leaves.
set XC $xTd
foreach k {MPA1 MPX1 MNA1 MNX1 MPQ MNQ} { lassign $A($k) aw($k) al($k) }
need {$aw(MPA1) == $aw(MPX1) && $aw(MNA1) == $aw(MNX1)} "arbiter: the NAND pairs share a diffusion; give them equal widths"
need {$al(MPA1) == $al(MPX1) && $al(MPA1) == $al(MNA1) && $al(MPA1) == $al(MNX1)} "arbiter: NAND lengths differ"
need {$al(MPQ) == $al(MNQ)} "arbiter: output inverter lengths differ"
set la $al(MPA1); set lq $al(MPQ)
set YAP 0.48
set WPA [max $aw(MPA1) $aw(MPQ)]; set WNA [max $aw(MNA1) $aw(MNQ)]
set YAG [expr {$YAP + $WPA + $GAP/2}]
set YAN [expr {$YAP + $WPA + $GAP}]
set HA [f [expr {$YAN + $WNA + 0.48}]]
set YP1 [expr {$YAP + $aw(MPA1) - 0.25}] ;# N1 stub, P row
set YN1 [expr {$YAN + 0.25}]            ;# N1 stub, N row
set YQS [expr {$YAP + 0.25}]            ;# Q stack to M4

load vl_arbhalf -silent
set x0 [expr {$XC - $la/2.0 - $SDE}]
set CP [mos p $x0 $YAP $aw(MPA1) $la 2]
set CN [mos n $x0 $YAN $aw(MNA1) $la 2 {1}]
set XW2 [lindex $CP 2]; set XW [expr {2*$XC - $XW2}]
set x0q [expr {$x0 - $DS - 2*$SDE - $lq}]
set QP [mos p $x0q $YAP $aw(MPQ) $lq 1]
set QN [mos n $x0q $YAN $aw(MNQ) $lq 1]
set g1 [expr {$x0 + $SDE}]; set g2 [expr {$g1 + $la + $SDM}]; set gq [expr {$x0q + $SDE}]
rect poly $g1 [expr {$YAP+$aw(MPA1)}] [expr {$g1+$la}] $YAN
rect poly $g2 [expr {$YAP+$aw(MPA1)}] [expr {$g2+$la}] $YAN
rect poly $gq [expr {$YAP+$aw(MPQ)}] [expr {$gq+$lq}] $YAN
pcpad $XC $YAG
stack 1 3 $XC $YAG
pcpad $XW2 $YAG
rect poly $g2 [expr {$YAG-0.15}] $XW2 [expr {$YAG+0.15}]
via 1 $XW2 $YAG v
pcpad $XW $YAG
rect poly $gq [expr {$YAG-0.15}] $XW [expr {$YAG+0.15}]
via 1 $XW $YAG v
set XQ [lindex $QP 0]
vcol $XQ [expr {$YAP+$aw(MPQ)-0.1}] [expr {$YAN+0.1}]
foreach c [list [lindex $CP 0] $XW2 [lindex $QP 1]] { vcol $c 0 [expr {$YAP+0.1}] }
foreach c [list $XW2 [lindex $QN 1]] w [list $aw(MNA1) $aw(MNQ)] { vcol $c [expr {$YAN+$w-0.1}] $HA }
via 1 [lindex $CP 1] $YP1 h
rect m2 [expr {$XW-0.105}] [expr {$YP1-0.105}] [expr {[lindex $CP 1]+0.15}] [expr {$YP1+0.105}]
via 1 [lindex $CN 0] $YN1 h
rect m2 [expr {$XW-0.105}] [expr {$YN1-0.105}] [expr {[lindex $CN 0]+0.15}] [expr {$YN1+0.105}]
stack 1 5 $XQ $YQS
sq m5 $XQ $YQS 0.19
rect m5 $XQ [expr {$YQS-0.105}] [expr {$XC+0.105}] [expr {$YQS+0.105}]
rect m5 [expr {$XC-0.105}] [expr {$YQS-0.105}] [expr {$XC+0.105}] $HA

load vl_arbiter -silent
box values 0 0 0 0
getcell vl_arbhalf child 0 0 parent 0 0
getcell vl_arbhalf 180 child 0 0 parent [f [expr {2*$XC}]] 0
rect nwell [expr {$XL-0.44}] [expr {-$YAP-$WPA-0.31}] [expr {$XR+0.44}] [expr {$YAP+$WPA+0.31}]
rect m2 [expr {$XW-0.105}] [expr {-$YAG-0.15}] [expr {$XW+0.105}] [expr {$YN1+0.105}]     ;# N1 to B's gate
rect m2 [expr {$XW2-0.105}] [expr {-$YN1-0.105}] [expr {$XW2+0.105}] [expr {$YAG+0.15}]   ;# N2 to A's gate

# ================= stage: slow cell, arbiter, fast cell (the slow cell's mirror) ===========
# Odd columns are the even ones' mirror image about the column axis: an edge then stays on its side
# of the line, and each unit's OUT reaches the next column's IN bus across about one pitch.
need {$NU >= 1 && $NU % 2 == 0} "NU: a cell's units come in pairs (its top rail is VSS)"
set YT [f [expr {$HA + $NU*$H}]]        ;# top rail (VSS) of the column
set DJ 1.2                              ;# a long track's level: 1.2 um out from its stack (M4 jog)
set SPUR [expr {2*(-$xo + $mS) + $DJ}]  ;# span of long over short track (0.51 um each way) and the jog
need {$yn - $DJ >= 0.8} "OUTN's long track too near the VSS rail"
# unit i of a side: its local y maps to Y0 + s*y
proc unitframe {side i} {
    global HA H
    if {$i % 2 == 0} {return [list [expr {$side*($HA + $i*$H)}] $side]}
    return [list [expr {$side*($HA + ($i+1)*$H)}] [expr {-$side}]]
}
load vl_stage -silent
box values 0 0 0 0
getcell vl_arbiter child 0 0 parent 0 0
foreach side {1 -1} {
    set ylo {}; set yhi {}
    for {set i 0} {$i < $NU} {incr i} {
        lassign [unitframe $side $i] Y0 s
        if {$s > 0} {getcell vl_unit child 0 0 parent 0 [f $Y0]} \
        else {getcell vl_unit v child 0 0 parent 0 [f $Y0]}
        # OUTP and OUTN stacked from the unit's M2 wires to the M4 tracks (drawn by the line)
        stack 2 4 $xo [expr {$Y0+$s*$yp}]
        stack 2 4 [expr {-$xo}] [expr {$Y0+$s*$yn}]
        foreach y [list [expr {$Y0+$s*($yp+$DJ)}] [expr {$Y0+$s*($yn-$DJ)}]] {
            lappend ylo [min $y [expr {$Y0+$s*$YG}]]; lappend yhi [max $y [expr {$Y0+$s*$YG}]]
        }
    }
    # IN buses from the lowest landing to the highest (pads and either level of the tracks), the
    # bias strips the cell's full height (they climb on to the rails), TAP from the arbiter up
    set y1 [expr {[min {*}$ylo]-0.15}]; set y2 [expr {[max {*}$yhi]+0.15}]
    foreach x [list $mS [expr {-$mS}]] { rect m3 [expr {$x-0.105}] $y1 [expr {$x+0.105}] $y2 }
    foreach x [list $xvn $xvp] { rect m3 [expr {$x-0.105}] [expr {$side*$HA}] [expr {$x+0.105}] [expr {$side*$YT}] }
    lassign [unitframe $side [expr {$NU-1}]] Y0 s
    rect m3 [expr {$XC-0.105}] [expr {$side*$YAG}] [expr {$XC+0.105}] [expr {$Y0+$s*($YG+0.35)}]   ;# TAP
    rect m5 [expr {$XC-0.105}] [expr {$side*$HA}] [expr {$XC+0.105}] [expr {$side*$YT}]             ;# Q / QB
}

# ================= splitter: STARTV -> STARTN (its mirror: STOP -> STOPN) ====================
# A gate_inv left of the start dummy, in the frame of the cell's first unit. Its input (STARTV, also
# the dummy's INP) and output (STARTN, the dummy's INN) reach the dummy's buses in M4 on the levels
# where a column before it would run its tracks.
lassign $SPLIT swn swp sl
load vl_split -silent
set xsd [expr {$XL - 0.45}]; set xss [expr {$xsd - ($sl + $SDM)}]
set gs [inv $xss $swn $swp $sl]
vcol $xsd [expr {$YNT-0.1}] [expr {$YPB+0.1}]
vcol $xss 0 [expr {$YNT-$swn+0.1}]
vcol $xss [expr {$YPB+$swp-0.1}] $H
gpad $xss $gs $sl
stack 1 4 $xss $YG
set tP [expr {$yp+$DJ}]; set tN $yn
rect m4 [expr {$xss-0.105}] $YG [expr {$xss+0.105}] $tP
rect m4 [expr {$xss-0.105}] [expr {$tP-0.1}] [expr {-$mS+0.15}] [expr {$tP+0.1}]
via 3 [expr {-$mS}] $tP v h
stack 1 4 $xsd $tN
rect m4 [expr {$xsd-0.15}] [expr {$tN-0.1}] [expr {$mS+0.15}] [expr {$tN+0.1}]
via 3 $mS $tN v h
rect nwell [expr {$xss-0.15-0.31}] [expr {$YPB-0.31}] $XL [expr {$H+0.31}]

# ================= line: dummy, stages 1-10, dummy; splitters, rails, straps, pins =============
set N 12
load vl_line -silent
box values 0 0 0 0
for {set k 0} {$k < $N} {incr k} {
    if {$k % 2} {getcell vl_stage h child 0 0 parent [f [expr {$k*$W}]] 0} \
    else {getcell vl_stage child 0 0 parent [f [expr {$k*$W}]] 0}
}
getcell vl_split child 0 0 parent 0 [f $HA]
getcell vl_split v child 0 0 parent 0 [f [expr {-$HA}]]
# OUT tracks, M4: unit by unit, OUTP to the next column's INP bus, OUTN to its INN bus. In each column
# one of them runs about a pitch plus 0.51 um and climbs DJ to its own level first; the other runs a
# pitch less 0.51 um on its stack's level and goes on past its bus by SPUR, so both carry equal metal.
# The end dummy's outputs land on buses where a next column's inputs would be.
for {set k 0} {$k < $N} {incr k} {
    set sg [expr {$k % 2 ? -1 : 1}]
    foreach side {1 -1} {
        for {set i 0} {$i < $NU} {incr i} {
            lassign [unitframe $side $i] Y0 s
            foreach xs [list [expr {$k*$W + $sg*$xo}] [expr {$k*$W - $sg*$xo}]] \
                    xd [list [expr {($k+1)*$W + $sg*$mS}] [expr {($k+1)*$W - $sg*$mS}]] \
                    y [list $yp $yn] dj [list $DJ [expr {-$DJ}]] {
                set ys [expr {$Y0+$s*$y}]
                if {$xd - $xs > $W} {
                    set yt [expr {$Y0+$s*($y+$dj)}]
                    rect m4 [expr {$xs-0.105}] $ys [expr {$xs+0.105}] $yt
                    rect m4 [expr {$xs-0.105}] [expr {$yt-0.1}] [expr {$xd+0.15}] [expr {$yt+0.1}]
                } else {
                    set yt $ys
                    rect m4 [expr {$xs-0.105}] [expr {$yt-0.1}] [expr {$xd+$SPUR+0.15}] [expr {$yt+0.1}]
                }
                via 3 $xd $yt v h
                if {$k == $N-1} { lappend ENDBUS $xd $yt }
            }
        }
    }
}
foreach {x y} $ENDBUS { rect m3 [expr {$x-0.105}] [expr {$y-0.15}] [expr {$x+0.105}] [expr {$y+0.15}] }
foreach x [list [expr {$N*$W+$mS}] [expr {$N*$W-$mS}]] {
    foreach side {1 -1} {
        set yy {}
        foreach {xb yb} $ENDBUS { if {abs($xb-$x) < 0.01 && $yb*$side > 0} { lappend yy $yb } }
        rect m3 [expr {$x-0.105}] [expr {[min {*}$yy]-0.15}] [expr {$x+0.105}] [expr {[max {*}$yy]+0.15}]
    }
}
set X0 $XL; set X1 [expr {($N-1)*$W + $XR}]           ;# the columns' extent
set SL [expr {$X0 - 3.2}]; set SR [expr {$N*$W - $mS + $SPUR + 0.8}]   ;# supply straps, M2: VDD outside, VSS inside
set ys {}
for {set j 0} {$j <= $NU} {incr j} {
    set y [expr {$HA + $j*$H}]
    if {$j % 2} {set kind VDD} else {set kind VSS}
    lappend ys $y $kind [expr {-$y}] $kind
}
lappend ys 0 VDD
rails $SL [expr {$SR+2.0}] $ys 0
foreach {y kind} $ys {
    if {$kind eq "VSS"} {lassign {psd psc} d c} else {lassign {nsd nsc} d c}
    rect $d [expr {$X0-0.2}] [expr {$y-0.15}] [expr {$X1+0.2}] [expr {$y+0.15}]
    rect $c [expr {$X0-0.12}] [expr {$y-0.08}] [expr {$X1+0.12}] [expr {$y+0.08}]
    if {$kind eq "VDD"} {set xs [list [expr {$SL+0.3}] [expr {$SR+1.7}]]} else {set xs [list [expr {$SL+1.3}] [expr {$SR+0.7}]]}
    foreach x $xs { via 1 $x $y h }
}
foreach xs [list $SL [expr {$SR+1.4}]] { rect m2 $xs [expr {-$YT-0.15}] [expr {$xs+0.6}] [expr {$YT+0.15}] }
foreach xs [list [expr {$SL+1.0}] $SR] { rect m2 $xs [expr {-$YT-0.15}] [expr {$xs+0.6}] [expr {$YT+0.15}] }
# bias rails (M3): above VBNS, VBPS (inner) and VBNF, VBPF; below VBNF, VBPF. VBNF and VBPF are
# joined at the right end by M4 straps.
set BR1 [expr {$SR + 3.0}]; set BR2 [expr {$BR1 + 1.4}]
array set R [list VBNS [expr {$YT+0.8}] VBPS [expr {$YT+1.7}] VBNF [expr {$YT+2.6}] VBPF [expr {$YT+3.5}] \
    VBNF- [expr {-$YT-0.8}] VBPF- [expr {-$YT-1.7}]]
foreach r {VBNS VBPS} { rect m3 [expr {$X0-0.6}] [expr {$R($r)-0.2}] [expr {$X1+0.4}] [expr {$R($r)+0.2}] }
foreach r {VBNF VBNF-} { rect m3 [expr {$X0-0.6}] [expr {$R($r)-0.2}] [expr {$BR1+0.4}] [expr {$R($r)+0.2}] }
foreach r {VBPF VBPF-} { rect m3 [expr {$X0-0.6}] [expr {$R($r)-0.2}] [expr {$BR2+0.4}] [expr {$R($r)+0.2}] }
foreach x [list $BR1 $BR2] r1 {VBNF VBPF} r2 {VBNF- VBPF-} {
    rect m4 [expr {$x-0.4}] [expr {$R($r2)-0.2}] [expr {$x+0.4}] [expr {$R($r1)+0.2}]
    foreach y [list $R($r1) $R($r2)] { via 3 [expr {$x-0.21}] $y h; via 3 [expr {$x+0.21}] $y h }
}
# a strip climbs in M3 to the first rail; to a farther one it hops in M4 (side: +1 above, -1 below)
proc climb {x side rail} {
    global YT R
    set y1 [expr {$side*($YT+0.2)}]
    if {abs($R($rail)) < $YT + 1.0} {
        rect m3 [expr {$x-0.105}] [expr {$side*$YT}] [expr {$x+0.105}] $R($rail)
    } else {
        rect m3 [expr {$x-0.105}] [expr {$side*$YT}] [expr {$x+0.105}] $y1
        via 3 $x $y1 v
        rect m4 [expr {$x-0.105}] $y1 [expr {$x+0.105}] $R($rail)
        via 3 $x $R($rail) v
    }
}
for {set k 0} {$k < $N} {incr k} {
    set sg [expr {$k % 2 ? -1 : 1}]
    set xv [expr {$k*$W + $sg*$xvn}]; set xp [expr {$k*$W + $sg*$xvp}]; set xq [expr {$k*$W + $sg*$XC}]
    if {$k > 0} {
        climb $xv 1 VBNS; climb $xp 1 VBPS
    } else {   ;# start dummy: its slow cell sits on the fast rails
        climb $xv 1 VBNF; climb $xp 1 VBPF
    }
    climb $xv -1 VBNF-; climb $xp -1 VBPF-
    rect m5 [expr {$xq-0.105}] $YT [expr {$xq+0.105}] [expr {$YT+4.2}]
    rect m5 [expr {$xq-0.105}] [expr {-$YT-2.4}] [expr {$xq+0.105}] [expr {-$YT}]
    if {$k >= 1 && $k <= 10} {
        pin FT[expr {$k-1}] m5 [expr {$xq-0.1}] [expr {$YT+4.0}] [expr {$xq+0.1}] [expr {$YT+4.2}]
    }
}
set ysp [expr {$HA + ($YG + $yp + $DJ)/2}]
pin STARTV m4 [expr {$xss-0.1}] [expr {$ysp-0.1}] [expr {$xss+0.1}] [expr {$ysp+0.1}]
pin STOP m4 [expr {$xss-0.1}] [expr {-$ysp-0.1}] [expr {$xss+0.1}] [expr {-$ysp+0.1}]
set xs [expr {($N-1)*$W - $XC}]
lassign [unitframe 1 [expr {$NU-1}]] Y0 s
set yb [expr {$Y0+$s*$YG}]
pin SEND m3 [expr {$xs-0.1}] [expr {$yb-0.1}] [expr {$xs+0.1}] [expr {$yb+0.1}]
pin FEND m3 [expr {$xs-0.1}] [expr {-$yb-0.1}] [expr {$xs+0.1}] [expr {-$yb+0.1}]
foreach r {VBNS VBPS} { pin $r m3 [expr {$X0-0.6}] [expr {$R($r)-0.2}] [expr {$X0-0.2}] [expr {$R($r)+0.2}] }
pin VBNF m3 [expr {$X0-0.6}] [expr {$R(VBNF-)-0.2}] [expr {$X0-0.2}] [expr {$R(VBNF-)+0.2}]
pin VBPF m3 [expr {$X0-0.6}] [expr {$R(VBPF-)-0.2}] [expr {$X0-0.2}] [expr {$R(VBPF-)+0.2}]
pin VDD m2 $SL [expr {$YT-0.15}] [expr {$SL+0.6}] [expr {$YT+0.15}]
pin VSS m2 [expr {$SL+1.0}] [expr {$YT-0.15}] [expr {$SL+1.6}] [expr {$YT+0.15}]

# written flat: implants around devices meeting the line's tap strips come out right only so
select top cell
flatten vernier_line
load vernier_line
file mkdir [file dirname $OUT]
gds write $OUT
puts "delay_cell: unit [f $W] x $H um; wrote $OUTDC"
puts "vernier_line: column [f $W] x [f [expr {2*$YT}]] um, arbiter half $HA um; wrote $OUT"
quit -noprompt
