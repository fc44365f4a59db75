# bv_su_igen: generator start-up, two rows of release nfets, the kick, its gate and the clamps under them, the MIM beside them.
file mkdir build/layout
foreach f [glob -nocomplain build/layout/bv_su_igen*.mag] { file delete $f }   ;# start from empty cells
addpath build/layout
snap internal

source layout/cells.tcl
proc rect {layer x1 y1 x2 y2} { box values [i $x1] [i $y1] [i $x2] [i $y2]; paint $layer }
proc cut {type x y h} { box values [i [expr {$x - $h}]] [i [expr {$y - $h}]] [i [expr {$x + $h}]] [i [expr {$y + $h}]]; $type }
proc mcon {x y} { box values [i [expr {$x - 0.085}]] [i [expr {$y - 0.085}]] [i [expr {$x + 0.085}]] [i [expr {$y + 0.085}]]; paint viali }
# metal1 to metal4 on one spot (x, y), metal4 run right to x4
proc stack4 {x y x4} {
    cut sky130::via1_draw $x $y 0.13
    cut sky130::via2_draw $x $y 0.14
    rect m3 [expr {$x - 0.30}] [expr {$y - 0.30}] [expr {$x + 0.30}] [expr {$y + 0.30}]
    cut sky130::via3_draw $x $y 0.16
    rect m4 [expr {$x - 0.20}] [expr {$y - 0.30}] $x4 [expr {$y + 0.30}]
}

devcell bv_su_igen_nk sky130_fd_pr__nfet_01v8 {w 1 l 4 nf 1 m 1 topc 1 botc 0}
devcell bv_su_igen_nr sky130_fd_pr__nfet_01v8 {w 1 l 20 nf 1 m 1 topc 1 botc 0}
devcell bv_su_igen_pg sky130_fd_pr__pfet_01v8_lvt {w 0.42 l 20 nf 1 m 1 topc 1 botc 0}
devcell bv_su_igen_cc sky130_fd_pr__cap_mim_m3_1 {w 10 l 10 nx 1 ny 1}
devcell bv_su_igen_np sky130_fd_pr__nfet_01v8 {w 0.42 l 1 nf 1 m 1 topc 1 botc 0}

load bv_su_igen -force
# Row A (y 0): KICK's releases; row C above: C's releases; row B under: kick, gate, clamps.
# Guard rings shared side by side (ring side at L/2 + 0.715 from a centre), 0.4 um of field between rows.
set xr2 10.715                        ;# XMr2, L 20: VSS left, R1 right
set xr1 [expr {$xr2 + 21.43}]         ;# XMr1, L 20: R1 left, KICK right toward the MIM
set yc 2.83                           ;# row C: ring bottom (yc - 1.215) 0.4 um over row A's ring top
place bv_su_igen_nr XMr2 $xr2 0
place bv_su_igen_nr XMr1 $xr1 0
place bv_su_igen_nr XMrc2 $xr2 $yc    ;# VSS left, RC right
place bv_su_igen_nr XMrc1 $xr1 $yc    ;# RC left, C right
# MIM right of the rows, past the KICK and C stacks
set xs [expr {$xr1 + 11.44}]          ;# KICK via (row A), C stack (row C): just outside XMr1's ring
set xm [expr {$xs + 7.45}]            ;# XCc centre: its metal3 plate (5.93 um left) 1.2 um clear of the C stack
place bv_su_igen_cc XCc $xm 0
# Row B: n-well of XMg 0.55 um under row A's p-tap ring (n-well at +-1.13 from its centre)
set y2 -2.9
set xk [expr {$xr2 - 8.0}]            ;# XMk, L 4: VBP left, VSS right; ring flush with row A's left end
set xg [expr {$xk + 14.5}]            ;# XMg: KICK left, C right; n-well 0.6 um clear of XMk's ring
set xcc [expr {$xg + 13.0}]           ;# XMcc: C left, VSS right; ring 0.6 um clear of the n-well
set xc [expr {$xs - 1.215}]           ;# XMc: VSS left, KICK right, its right ring side under the KICK via
set xo [expr {$xc - 2.43}]            ;# XMo: VBN left, VSS right, next to XMc's source
place bv_su_igen_nk XMk $xk $y2
place bv_su_igen_pg XMg $xg $y2
place bv_su_igen_np XMcc $xcc $y2
place bv_su_igen_np XMo $xo $y2
place bv_su_igen_np XMc $xc $y2

# Device-local figures. W 1: S/D metal1 at L/2+0.03..0.26, y -0.655..0.345; gate metal1 at y
# 0.505..0.735 over +-(L/2-0.02); ring contact sides at L/2+0.63..0.80, ring li +-1.045..1.215.
# W 0.42 nfet: S/D metal1 y -0.365..0.055, gate y 0.215..0.445, ring li +-0.755..0.925.
# W 0.42 pfet: S/D metal1 y -0.39..0.03, gate y 0.235..0.465, n-tap ring li +-0.78..0.95.

# Row A
# VSS: XMr2 source over its left ring side, tapped there by two mcons
rect m1 [expr {$xr2 - 10.90}] -0.45 [expr {$xr2 - 10.03}] 0.20
foreach y {-0.325 0.035} { mcon [expr {$xr2 - 10.715}] $y }
# R1: XMr2 drain to XMr1 source across their shared ring side
rect m1 [expr {$xr2 + 10.03}] -0.45 [expr {$xr1 - 10.03}] 0.20
# VBN: the two release gates joined over the ring side
rect m1 [expr {$xr2 + 9.90}] 0.505 [expr {$xr1 - 9.90}] 0.735
# KICK: XMr1 drain out over its ring to the via at xs
rect m1 [expr {$xr1 + 10.03}] -0.45 [expr {$xs + 0.25}] 0.20
cut sky130::via1_draw $xs -0.125 0.13

# Row C, as row A
rect m1 [expr {$xr2 - 10.90}] [expr {$yc - 0.45}] [expr {$xr2 - 10.03}] [expr {$yc + 0.20}]
foreach y {-0.325 0.035} { mcon [expr {$xr2 - 10.715}] [expr {$yc + $y}] }
# RC
rect m1 [expr {$xr2 + 10.03}] [expr {$yc - 0.45}] [expr {$xr1 - 10.03}] [expr {$yc + 0.20}]
# VBN
rect m1 [expr {$xr2 + 9.90}] [expr {$yc + 0.505}] [expr {$xr1 - 9.90}] [expr {$yc + 0.735}]
# C: XMrc1 drain out over its ring to a stack at xs, metal4 onto the top plate (5.535 um left of the centre)
rect m1 [expr {$xr1 + 10.03}] [expr {$yc - 0.45}] [expr {$xs + 0.25}] [expr {$yc + 0.20}]
stack4 $xs [expr {$yc - 0.125}] [expr {$xm - 5.0}]
# ring joined to row A's by li
rect li [expr {$xr2 - 0.17}] 1.10 [expr {$xr2 + 0.17}] [expr {$yc - 1.10}]

# VBN: one metal1 riser through the channels of XMg, XMr2 and XMrc2, gate strip to gate strip
set vx [expr {$xr2 + 3.3}]
rect m1 [expr {$vx - 0.15}] [expr {$y2 + 0.235}] [expr {$vx + 0.15}] [expr {$yc + 0.735}]

# Row B
# VBP: XMk drain out over its ring to the left end
rect m1 [expr {$xk - 3.0}] [expr {$y2 - 0.45}] [expr {$xk - 2.03}] [expr {$y2 + 0.20}]
# VSS: XMk source over its right ring side, two mcons; ring joined to row A's by li
rect m1 [expr {$xk + 2.03}] [expr {$y2 - 0.45}] [expr {$xk + 2.90}] [expr {$y2 + 0.20}]
foreach y {-0.325 0.035} { mcon [expr {$xk + 2.715}] [expr {$y2 + $y}] }
rect li [expr {$xk - 0.17}] [expr {$y2 + 1.10}] [expr {$xk + 0.17}] -1.10
# KICK: XMk gate over its ring to a riser left of XMg, down onto XMg's drain
rect m1 [expr {$xk + 1.90}] [expr {$y2 + 0.505}] [expr {$xg - 10.37}] [expr {$y2 + 0.735}]
rect m1 [expr {$xg - 10.60}] [expr {$y2 - 0.39}] [expr {$xg - 10.37}] [expr {$y2 + 0.735}]
rect m1 [expr {$xg - 10.60}] [expr {$y2 - 0.39}] [expr {$xg - 10.03}] [expr {$y2 + 0.03}]
# KICK on metal2: up from XMg's drain across row A, along row A's top to xs, down to XMc's drain
set xkv [expr {$xg - 10.485}]
cut sky130::via1_draw $xkv [expr {$y2 - 0.19}] 0.13
rect m2 [expr {$xkv - 0.15}] [expr {$y2 - 0.34}] [expr {$xkv + 0.15}] 1.75
rect m2 [expr {$xkv - 0.15}] 1.45 [expr {$xs + 0.15}] 1.75
rect m2 [expr {$xs - 0.15}] [expr {$y2 - 0.335}] [expr {$xs + 0.15}] 1.75
# C: XMg source to XMcc drain, a stack between them, metal4 onto the top plate
rect m1 [expr {$xg + 10.03}] [expr {$y2 - 0.365}] [expr {$xcc - 0.53}] [expr {$y2 + 0.03}]
stack4 [expr {$xg + 11.35}] [expr {$y2 - 0.17}] [expr {$xm - 5.0}]
# EN: XMg's n-tap ring from its bottom side, metal2 under row B, metal3 onto the bottom plate
set ex [expr {$xg + 8.0}]
set ey [expr {$y2 - 0.865}]
set xe [expr {$xs + 0.85}]
mcon $ex $ey
rect m1 [expr {$ex - 0.2}] [expr {$ey - 0.2}] [expr {$ex + 0.2}] [expr {$ey + 0.2}]
cut sky130::via1_draw $ex $ey 0.13
rect m2 [expr {$ex - 0.15}] [expr {$ey - 0.15}] [expr {$xe + 0.15}] [expr {$ey + 0.15}]
cut sky130::via2_draw $xe $ey 0.14
rect m3 [expr {$xe - 0.30}] [expr {$ey - 0.30}] [expr {$xm - 5.5}] [expr {$ey + 0.30}]
# VSS: XMcc source over its right ring side, one mcon; ring joined to row A's by li
rect m1 [expr {$xcc + 0.53}] [expr {$y2 - 0.365}] [expr {$xcc + 1.36}] [expr {$y2 + 0.055}]
mcon [expr {$xcc + 1.215}] [expr {$y2 - 0.155}]
rect li [expr {$xcc - 0.17}] [expr {$y2 + 0.80}] [expr {$xcc + 0.17}] -1.10
# PDV: XMcc gate over the VBN via to XMo's gate
rect m1 [expr {$xcc - 0.48}] [expr {$y2 + 0.215}] [expr {$xo - 0.40}] [expr {$y2 + 0.445}]
# VSS: XMo and XMc sources across their shared ring side, one mcon; rings joined to row A's by li
rect m1 [expr {$xo + 0.53}] [expr {$y2 - 0.365}] [expr {$xc - 0.53}] [expr {$y2 + 0.055}]
mcon [expr {$xo + 1.215}] [expr {$y2 - 0.155}]
foreach x [list $xo $xc] { rect li [expr {$x - 0.17}] [expr {$y2 + 0.80}] [expr {$x + 0.17}] -1.10 }
# PDV: the two power-down gates joined over the shared ring side
rect m1 [expr {$xo + 0.48}] [expr {$y2 + 0.215}] [expr {$xc - 0.48}] [expr {$y2 + 0.445}]
# VBN: XMo drain out over its ring, up on metal2 across XMr1 to a via on XMr1's gate strip
set xv [expr {$xo - 1.55}]
rect m1 [expr {$xv - 0.18}] [expr {$y2 - 0.365}] [expr {$xo - 0.53}] [expr {$y2 + 0.055}]
cut sky130::via1_draw $xv [expr {$y2 - 0.155}] 0.13
rect m2 [expr {$xv - 0.15}] [expr {$y2 - 0.335}] [expr {$xv + 0.15}] 0.815
cut sky130::via1_draw $xv 0.635 0.13
# KICK: XMc drain out over its ring side to the metal2 at xs
rect m1 [expr {$xc + 0.53}] [expr {$y2 - 0.365}] [expr {$xs + 0.18}] [expr {$y2 + 0.055}]
cut sky130::via1_draw $xs [expr {$y2 - 0.155}] 0.13

# EN: top-cell metal4 over the bottom plate's metal4 contact strip
rect m4 [expr {$xm + 5.43}] -5.14 [expr {$xm + 5.91}] 5.14

# Ports, labelled on top-cell metal, in the schematic's order
proc pin {name n layer x1 y1 x2 y2} {
    box values [i $x1] [i $y1] [i $x2] [i $y2]
    label $name c $layer
    port make $n
}
pin EN 1 metal4 [expr {$xm + 5.43}] -1.0 [expr {$xm + 5.91}] 1.0
pin VSS 2 metal1 [expr {$xr2 - 10.90}] -0.45 [expr {$xr2 - 10.03}] 0.20
pin VBN 3 metal1 [expr {$xr2 + 9.90}] 0.505 [expr {$xr1 - 9.90}] 0.735
pin VBP 4 metal1 [expr {$xk - 3.0}] [expr {$y2 - 0.45}] [expr {$xk - 2.03}] [expr {$y2 + 0.20}]
pin PDV 5 metal1 [expr {$xo + 0.48}] [expr {$y2 + 0.215}] [expr {$xc - 0.48}] [expr {$y2 + 0.445}]
# KICK and C named too (no ports): benches probe xdut.kick
box values [i [expr {$xr1 + 10.8}]] [i -0.45] [i [expr {$xr1 + 11.0}]] [i 0.20]
label KICK c metal1
box values [i [expr {$xr1 + 10.8}]] [i [expr {$yc - 0.45}]] [i [expr {$xr1 + 11.0}]] [i [expr {$yc + 0.20}]]
label C c metal1

gds write build/layout/bv_su_igen.gds
save build/layout/bv_su_igen.mag
quit -noprompt
